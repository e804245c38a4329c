#pragma once

#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "check/judge.h"
#include "circuits/operating.h"
#include "circuits/pairs.h"
#include "circuits/reference.h"
#include "measure/config.h"
#include "measure/delay_function.h"
#include "write/delay_file.h"

namespace cuvol::circuits {

// a glitch run's step holds when every crossing of its slice lies this close to a ten times finer step
constexpr double step_bound = 0.05;
constexpr int step_ratio = 10;

// a stage's own edge is bisected until the replayer-frame T of its narrowest passed and widest cancelled
// pulses lie this close
constexpr double edge_bound = 0.02;
constexpr int edge_widths_per_run = 8;
constexpr int edge_run_limit = 8;

inline constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

// two edges of one input closer than the settle window, with a settled gap on either side
struct CasePulse {
    std::string input;
    int direction = 0;
    double first = 0;
    double second = 0;
    // the next edge of any input after the pulse, or the end of the run
    double end = 0;

    double width() const { return second - first; }
};

std::vector<CasePulse> case_pulses(const Circuit& circuit, double end);

const NetTrace& trace_of(const std::vector<NetTrace>& traces, const std::string& net);

// whether a pulse reaches every primary output: two crossings on each, none on any, or an error
bool reaches_outputs(const Circuit& circuit, const std::vector<NetTrace>& traces, const CasePulse& pulse);

// per input and direction, the narrowest pulse that reaches the outputs and the widest that does not
std::vector<CasePulse> slice_pulses(const Circuit& circuit, const std::vector<NetTrace>& traces,
                                    const std::vector<CasePulse>& pulses);

// pulses of the template's input and direction with the given widths, one settle window apart, the other
// inputs at their levels before the template
Case pulse_case(const Circuit& circuit, const CasePulse& pulse, const std::vector<double>& widths);
double pulse_spacing(const Circuit& circuit);
constexpr double pulse_start = 50.0;

struct StepComparison {
    bool holds = false;
    double worst = 0;
    std::string worst_net;
    double worst_time = 0;
    int crossings = 0;
    std::string failure;
};

StepComparison compare_steps(const std::vector<NetTrace>& coarse, const std::vector<NetTrace>& fine);
StepComparison worse(const StepComparison& a, const StepComparison& b);

// what one pulse of a bisection run did at the stage
struct PulseOutcome {
    bool reached = false;
    bool passed = false;
    double time = not_a_number;
    double replayer_time = not_a_number;
    double output_width = not_a_number;
    // the input's extreme between its two crossings, in volts
    double peak = not_a_number;
};

using PulseRunner = std::function<std::vector<PulseOutcome>(const std::vector<double>& widths)>;

struct EdgeSearch {
    double cancelled_width = 0;
    double passed_width = 0;
    PulseOutcome cancelled;
    PulseOutcome passed;
    int runs = 0;
    int noise = 0;
};

// runs of several widths each between the widest cancelled and the narrowest passed pulse; a pulse that passes
// below a cancelled one is counted as noise
class EdgeBisection {
public:
    EdgeBisection(double cancelled_width, double passed_width, int widths_per_run = edge_widths_per_run,
                  int run_limit = edge_run_limit);

    bool done() const;
    std::vector<double> widths() const;
    void take(const std::vector<double>& widths, const std::vector<PulseOutcome>& outcomes);
    const EdgeSearch& result() const { return result_; }

private:
    struct Seen {
        double width;
        PulseOutcome outcome;
    };

    int widths_per_run_;
    int run_limit_;
    EdgeSearch result_;
    std::vector<Seen> seen_;
};

EdgeSearch bisect_edge(double cancelled_width, double passed_width, const PulseRunner& run,
                       int widths_per_run = edge_widths_per_run, int run_limit = edge_run_limit);

// the pulses of a run of pulse_case at one stage
std::vector<PulseOutcome> stage_outcomes(const Circuit& circuit, const std::vector<NetTrace>& traces,
                                         const std::string& input_net, const std::string& output_net, int sense,
                                         const GateSettled& settled, std::size_t pulses);

// a gate of a measured cell, with its nets, sense and static condition
struct CircuitGate {
    GateOperation operation;
    std::string input_net;
    std::string output_net;
    int sense = 0;
    std::string when;
};

std::vector<CircuitGate> circuit_gates(const Circuit& circuit, const std::vector<GateOperation>& operated);

// the channel that a gate's pairs are compared with
struct GateReference {
    std::string source;
    std::string family;
    std::shared_ptr<PairReference> reference;
    double settled_rise = 0;
    double settled_fall = 0;
};

// the file's arc at the gate's condition, each edge at its own load
GateReference written_reference(const write::ArcModel& arc, const GateOperation& operation);
// a left-out arc: the fitted channel of its measured cases condition, each edge's delays moved by the gate's
// settled delay less the condition's
GateReference shifted_reference(const measure::ConditionPoints& condition, const GateOperation& operation);
GateReference gate_reference(const CircuitGate& gate, const std::filesystem::path& build, const std::string& corner);

struct GateResult {
    CircuitGate gate;
    std::string source;
    std::string family;
    std::shared_ptr<PairReference> reference;
    double reference_settled_rise = 0;
    double reference_settled_fall = 0;
    GatePairs pairs;
    PairComparison comparison;
};

struct StepTrial {
    double step = 0;
    StepComparison comparison;
};

struct StageEdge {
    std::string gate;
    std::string cell;
    std::string pin;
    int direction = 0;
    EdgeSearch search;
    double reference_edge = 0;
    std::string failure;
};

struct CaseResult {
    std::string name;
    std::vector<CasePulse> slice;
    std::vector<StepTrial> trials;
    double step = 0;
    long points = 0;
    double seconds = 0;
    std::vector<NetTrace> traces;
    std::vector<GateResult> gates;
    std::vector<std::string> not_measured;
    std::vector<StageEdge> edges;
};

std::vector<CaseResult> run_circuits(const measure::Setup& setup, const measure::Config& config,
                                     const std::filesystem::path& executable);

// a gate's pairs stay within this of its reference at every T
constexpr double pair_bound = 2.0;

// one item a gate, circuits:CASE/GATE/pairs: its worst pair error over both T ranges, or a miss where the reference
// cancels a pulse that the gate passes or where the gate has no pair to judge
check::Item pair_item(const std::string& case_name, const GateResult& gate);
std::vector<check::Item> pair_items(const std::vector<CaseResult>& cases);

std::string crossings_csv(const CaseResult& result);
std::string pairs_csv(const CaseResult& result);
std::string circuits_report(const std::string& config, const std::vector<CaseResult>& cases, double wall_seconds);

}
