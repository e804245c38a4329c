#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "measure/delay_function.h"

namespace cuvol::measure {

constexpr double pin_match = 0.002;
constexpr int pin_round_limit = 12;

struct PinTestbench {
    CellPlan cell;
    std::string driver;
    std::filesystem::path driver_netlist;
    std::vector<std::string> driver_ports;
};

PinTestbench plan_pin_testbench(const Setup& setup, const std::string& cell);

// a real receiver (the pin's cell driving its own copy) when capacitance is negative, else a linear capacitor
session::Job pin_job(const Setup& setup, const PinTestbench& bench, const std::string& pin, double capacitance,
                     double driver_slew);

struct DriverDelays {
    double rise = 0;
    double fall = 0;
    double rise_charge = 0;
    double fall_charge = 0;
};

DriverDelays driver_delays(const Setup& setup, const PinTestbench& bench, const session::Result& result);

// next capacitor of a secant search from the two latest (capacitance, delay) samples
double next_capacitance(const std::vector<std::pair<double, double>>& samples, double target);

std::map<std::string, std::vector<PinLoad>> measure_pin_loads(const Setup& setup, const std::vector<std::string>& cells,
                                                              double driver_slew, const std::filesystem::path& executable);

}
