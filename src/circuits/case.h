#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "kit/kit_library.h"

namespace cuvol::circuits {

// tied inputs are written as these two nets
inline const std::string tied_low = "1'b0";
inline const std::string tied_high = "1'b1";

struct Connection {
    std::string pin;
    std::string net;
};

struct Instance {
    std::string cell;
    std::string name;
    std::vector<Connection> connections;
    int line = 0;
};

struct Module {
    std::string name;
    std::string source;
    std::vector<std::string> ports;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<std::string> wires;
    std::vector<Instance> instances;

    bool declared(const std::string& net) const;
};

Module parse_verilog(const std::string& text, const std::string& source);

struct Edge {
    double time = 0;
    int level = 0;
};

struct Stimulus {
    std::string input;
    double slew = 0;
    int initial = 0;
    std::vector<Edge> edges;
};

// a row of load cells, the first on the output and each next one on the previous one's output
struct LoadCell {
    std::string output;
    std::string cell;
    std::string pin;
    int stages = 2;
};

struct Case {
    std::string name;
    std::filesystem::path path;
    std::filesystem::path verilog;
    Module module;
    std::vector<Stimulus> stimuli;
    std::vector<LoadCell> loads;

    const Stimulus& stimulus(const std::string& input) const;
    std::vector<std::string> cells() const;
};

// 0 to 100% time of a ramp whose 10 to 90% time is the slew
double full_ramp(double slew);

Case read_case(const std::filesystem::path& path);
std::vector<Case> read_cases(const std::filesystem::path& folder);

struct Pin {
    std::string instance;
    std::string cell;
    std::string pin;
    bool load = false;
};

struct Net {
    std::string name;
    bool primary_input = false;
    bool primary_output = false;
    int depth = 0;
    Pin driver;
    std::vector<Pin> receivers;
};

struct Tie {
    Pin pin;
    int level = 0;
};

using CellLibrary = std::map<std::string, kit::KitCell>;

struct NetView {
    std::vector<Net> nets;
    std::vector<Tie> ties;
    int depth = 0;

    const Net& net(const std::string& name) const;
};

// instance name of a stage of the load row, counted from 1, and the side inputs at the levels that let its pin
// switch the output
std::string load_instance(const LoadCell& load, int stage = 1);
std::map<std::string, int> load_sides(const LoadCell& load, const kit::KitCell& cell);

CellLibrary read_cells(const Case& source, const kit::Location& location, const std::string& kit,
                       const std::string& process);
NetView net_view(const Case& source, const CellLibrary& cells);

// steady level of every net for the given input levels
std::map<std::string, int> evaluate(const Case& source, const NetView& view, const CellLibrary& cells,
                                    const std::map<std::string, int>& inputs);

}
