#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "measure/config.h"
#include "measure/delay_function.h"

namespace cuvol::write {

constexpr const char* points_format = "cuvol-delayfn-points 3";

nlohmann::json points_json(const measure::CellPoints& cell);
measure::CellPoints points_from_json(const nlohmann::json& data, const std::string& source);
measure::CellPoints read_points(const std::filesystem::path& path);

constexpr const char* condition_format = "cuvol-delayfn-condition 2";

// one condition measured alone, with every run it made and its testbench deck
nlohmann::json condition_runs_json(const measure::CellPoints& cell, const kit::Arc& arc, const measure::ConditionRuns& runs,
                                   const std::string& generator);

constexpr const char* pin_loads_format = "cuvol-pin-loads 1";

nlohmann::json pin_loads_json(const std::map<std::string, std::vector<measure::PinLoad>>& cells,
                              const measure::Corner& corner, double driver_slew);
std::map<std::string, std::vector<measure::PinLoad>> read_pin_loads(const std::filesystem::path& path);

std::string points_report(const std::string& config, const measure::Corner& corner,
                          const std::vector<measure::CellPoints>& cells, double wall_seconds, int workers);

}
