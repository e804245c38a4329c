#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "check/judge.h"
#include "measure/config.h"
#include "write/delay_file.h"

namespace cuvol::check {

struct GateCondition {
    std::string key;
    double slew = 0;
    double rise_load = 0;
    double fall_load = 0;
};

// each output edge's load against its own axis
Item grid_item(const GateCondition& gate, const std::vector<double>& slews, const std::vector<double>& rise_loads,
               const std::vector<double>& fall_loads);

struct CaseGrid {
    std::vector<Item> items;
    std::vector<std::string> not_measured;
};

CaseGrid case_grid_items(const measure::Setup& setup, const measure::Config& config,
                         const std::filesystem::path& cases, const std::filesystem::path& executable);

}
