#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace cuvol::measure {

std::string deck_number(double value);
std::string read_text(const std::filesystem::path& path);

// within a thousandth of a step of the step grid, or of the grid of the repeat at 0.97 times the step
bool on_step_grid(double time, double step);

// ngspice was seen to stop with a too small step at PWL corners on the step grid, so ramps start off it
double off_grid_start(double earliest, double ramp, double step);

// the testbench node of every subcircuit port, in port order
std::string port_nodes(const std::vector<std::string>& ports, const std::map<std::string, std::string>& nodes,
                       const std::string& cell);

}
