#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "session/worker.h"

namespace cuvol::measure {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temperature = 0;
};

struct AddedPoints {
    std::vector<double> slews;
    std::vector<double> loads;
};

struct DelayFunctionConfig {
    std::vector<std::string> cells;
    std::vector<std::string> receivers;
    double max_step = 0;
    double driver_slew = 0;
    std::vector<double> slews;
    // the load axis of each cell in receivers of the pin that its fanout in the cases uses
    std::map<std::string, std::vector<double>> load_receivers;
    // receivers that a testbench builds; the rest of a load is a capacitor
    int whole_receivers = 1;
    // seed of the held-out widths; another value draws a fresh held-out set for the same training points
    unsigned held_out_seed = 2;
};

struct CircuitsConfig {
    std::vector<std::string> cases;
    // candidate maximum steps of the glitch runs, coarsest first
    std::vector<double> steps;
    // CASE/INSTANCE of the stages whose own cancellation edge is bisected
    std::vector<std::string> edges;
};

struct Config {
    std::filesystem::path path;
    std::string kit;
    Corner corner;
    std::vector<std::string> settled_cells;
    double settled_max_step = 0;
    std::map<std::string, AddedPoints> added;
    std::string workers_cell;
    int workers_runs = 0;
    std::vector<std::string> devices;
    DelayFunctionConfig delay_functions;
    CircuitsConfig circuits;
};

struct Setup {
    kit::Location location;
    std::string kit;
    Corner corner;
    std::filesystem::path root;
    std::filesystem::path build;
    double max_step = 1.0;
};

Config read_config(const std::filesystem::path& path);
session::PoolOptions pool_options(const Setup& setup, const std::filesystem::path& executable);

}
