#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "circuits/case.h"
#include "kit/kit_library.h"
#include "measure/config.h"
#include "session/job.h"

namespace cuvol::circuits {

// a net within this share of the supply counts as settled at its rail
constexpr double settled_share = 0.005;
constexpr int settle_rounds = 4;

struct Circuit {
    Case source;
    CellLibrary cells;
    NetView view;
    kit::Header header;
    double vdd = 0;
    // filled except for {sources}, which each job fills with its own stimulus
    std::string deck;
    std::map<std::string, std::string> nodes;
};

Circuit prepare_circuit(const measure::Setup& setup, const Case& source);

std::string node_vector(const Circuit& circuit, const std::string& net);
std::vector<double> thresholds(const Circuit& circuit);
double middle_threshold(const Circuit& circuit);
double input_ramp(const Circuit& circuit, double slew);
double first_window(const Circuit& circuit);

// the case's glitch train; crossing times of its run are shifted off the step grid
double train_shift(const Circuit& circuit, double max_step);
session::Job case_job(const measure::Setup& setup, const Case& source, double max_step);
session::Job case_job(const Circuit& circuit, double max_step);

struct NetTrace {
    std::string net;
    std::vector<session::Crossing> crossings;
    std::vector<session::Segment> segments;
};

// how many of the crossings lie within [from, to)
int crossings_within(const std::vector<session::Crossing>& crossings, double from, double to);

// VDD/2 crossings of every net in the case's own time
std::vector<NetTrace> case_traces(const Circuit& circuit, double max_step, const session::Result& result);

// each primary input in turn rises and falls once, the others held at their initial levels
struct SettledEdge {
    std::string input;
    int level = 0;
    double start = 0;
};

struct SettledPlan {
    double window = 0;
    double ramp_end = 0;
    std::vector<SettledEdge> edges;
    double stop = 0;
};

SettledPlan settled_plan(const Circuit& circuit, double window, double max_step);
session::Job settled_job(const measure::Setup& setup, const Case& source, double max_step);
session::Job settled_job(const Circuit& circuit, double window, double max_step);

struct NetSlew {
    std::string net;
    std::string input;
    double rise = 0;
    double fall = 0;
};

// settled delay of a gate from its one switching input, per output edge
struct GateDelay {
    std::string instance;
    std::string pin;
    double rise = 0;
    double fall = 0;
};

struct SettledMeasure {
    bool settled = false;
    std::string problem;
    std::vector<NetSlew> slews;
    std::vector<GateDelay> delays;
};

SettledMeasure measure_settled(const Circuit& circuit, double window, double max_step, const session::Result& result);

std::vector<SettledMeasure> settled_runs(const measure::Setup& setup, const std::vector<Circuit>& circuits,
                                         const std::filesystem::path& executable, std::vector<double> windows = {});
std::vector<NetSlew> settled_slews(const measure::Setup& setup, const Case& source,
                                   const std::filesystem::path& executable);
std::vector<std::vector<NetSlew>> settled_slews(const measure::Setup& setup, const std::vector<Circuit>& circuits,
                                                const std::filesystem::path& executable,
                                                std::vector<double> windows = {});

}
