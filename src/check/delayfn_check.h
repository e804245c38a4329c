#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "check/judge.h"
#include "measure/config.h"
#include "measure/delay_function.h"
#include "write/delay_file.h"

namespace cuvol::check {

constexpr double table_bound_ps = 0.1;

// the file's settled delay and slew tables at a condition against the direct runs there, worst of the four
struct TableFigure {
    double error = 0;
    double bound = 0;
    std::string which;
};
TableFigure table_figure(const write::ArcModel& arc, const measure::ConditionPoints& direct, bool on_grid);

// the most that the file's exp parameters may differ from a fresh fit of its points; the fit is deterministic, so
// anything past rounding is a fault of the writer
constexpr double exp_parameter_bound_ps = 1e-6;

struct ParameterFigure {
    double error = 0;
    std::string which;
};
ParameterFigure exp_parameter_figure(const write::ArcModel& arc, const write::ArcModel& refit,
                                     const measure::ConditionPoints& direct);

// left_out, where given, gains a line per condition and family of every arc that the file leaves out
std::vector<Item> delayfn_cell_items(const measure::CellPoints& points, const write::DelayFile& file,
                                     std::vector<std::string>* left_out = nullptr);
std::vector<Item> delayfn_items(const measure::Config& config, const std::filesystem::path& build,
                                std::vector<std::string>* left_out = nullptr);

}
