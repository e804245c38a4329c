#include "circuits/glitch.h"

#include <algorithm>
#include <cstdio>
#include <limits>
#include <set>
#include <sstream>

#include "error.h"
#include "fit/fitted.h"
#include "kit/function.h"
#include "measure/testbench.h"
#include "session/worker.h"
#include "text.h"
#include "write/delay_file.h"
#include "write/delay_model.h"
#include "write/points.h"

namespace cuvol::circuits {

namespace fs = std::filesystem;

namespace {

std::string number(double value, int decimals = 3)
{
    if (std::isnan(value))
        return "n/a";
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

int level_before(const Stimulus& stimulus, double time)
{
    int level = stimulus.initial;
    for (const Edge& edge : stimulus.edges) {
        if (edge.time >= time)
            break;
        level = edge.level;
    }
    return level;
}

}

double pulse_spacing(const Circuit& circuit)
{
    return first_window(circuit);
}

std::vector<CasePulse> case_pulses(const Circuit& circuit, double end)
{
    double window = pulse_spacing(circuit);
    std::vector<double> all;
    for (const Stimulus& stimulus : circuit.source.stimuli) {
        for (const Edge& edge : stimulus.edges)
            all.push_back(edge.time);
    }
    std::sort(all.begin(), all.end());

    std::vector<CasePulse> pulses;
    for (const Stimulus& stimulus : circuit.source.stimuli) {
        const std::vector<Edge>& edges = stimulus.edges;
        for (std::size_t k = 0; k + 1 < edges.size(); ++k) {
            bool close = edges[k + 1].time - edges[k].time < window;
            bool clear_before = k == 0 || edges[k].time - edges[k - 1].time >= window;
            bool clear_after = k + 2 == edges.size() || edges[k + 2].time - edges[k + 1].time >= window;
            if (!close || !clear_before || !clear_after)
                continue;
            CasePulse pulse;
            pulse.input = stimulus.input;
            pulse.direction = edges[k].level ? 1 : -1;
            pulse.first = edges[k].time;
            pulse.second = edges[k + 1].time;
            auto next = std::upper_bound(all.begin(), all.end(), pulse.second);
            pulse.end = next == all.end() ? end : *next;
            pulses.push_back(pulse);
        }
    }
    return pulses;
}

const NetTrace& trace_of(const std::vector<NetTrace>& traces, const std::string& net)
{
    for (const NetTrace& trace : traces) {
        if (trace.net == net)
            return trace;
    }
    throw Error("the run holds no crossings of net " + net);
}

bool reaches_outputs(const Circuit& circuit, const std::vector<NetTrace>& traces, const CasePulse& pulse)
{
    bool all = true;
    for (const Net& net : circuit.view.nets) {
        if (!net.primary_output)
            continue;
        int count = crossings_within(trace_of(traces, net.name).crossings, pulse.first, pulse.end);
        if (count != 0 && count != 2)
            throw Error("case " + circuit.source.name + ": output " + net.name + " crosses VDD/2 " +
                        std::to_string(count) + " times after the pulse of " + pulse.input + " at " +
                        number(pulse.first) + " ps, not twice or never");
        all = all && count == 2;
    }
    return all;
}

std::vector<CasePulse> slice_pulses(const Circuit& circuit, const std::vector<NetTrace>& traces,
                                    const std::vector<CasePulse>& pulses)
{
    std::map<std::pair<std::string, int>, std::vector<const CasePulse*>> groups;
    for (const CasePulse& pulse : pulses)
        groups[{pulse.input, pulse.direction}].push_back(&pulse);
    if (groups.empty())
        throw Error("case " + circuit.source.name + " has no pulse to slice");

    std::vector<CasePulse> slice;
    for (const auto& [key, members] : groups) {
        const CasePulse* narrowest = nullptr;
        const CasePulse* widest = nullptr;
        for (const CasePulse* pulse : members) {
            if (reaches_outputs(circuit, traces, *pulse)) {
                if (!narrowest || pulse->width() < narrowest->width())
                    narrowest = pulse;
            } else if (!widest || pulse->width() > widest->width()) {
                widest = pulse;
            }
        }
        std::string what = std::string(key.second > 0 ? "positive" : "negative") + " pulse of " + key.first;
        if (!narrowest)
            throw Error("case " + circuit.source.name + ": no " + what + " reaches the outputs, so a slice holds no surviving pulse");
        slice.push_back(*narrowest);
        if (widest && widest->width() < narrowest->width())
            slice.push_back(*widest);
    }
    return slice;
}

Case pulse_case(const Circuit& circuit, const CasePulse& pulse, const std::vector<double>& widths)
{
    if (widths.empty())
        throw Error("a pulse slice of case " + circuit.source.name + " needs one width at least");
    Case slice = circuit.source;
    slice.name = circuit.source.name + "_slice";
    bool found = false;
    for (Stimulus& stimulus : slice.stimuli) {
        int level = level_before(stimulus, pulse.first);
        stimulus.edges.clear();
        stimulus.initial = level;
        if (stimulus.input != pulse.input)
            continue;
        found = true;
        if (level != (pulse.direction > 0 ? 0 : 1))
            throw Error("case " + circuit.source.name + ": input " + pulse.input + " is not at the level a " +
                        (pulse.direction > 0 ? "positive" : "negative") + " pulse starts from");
        double time = pulse_start;
        for (double width : widths) {
            if (!(width > 0))
                throw Error("a pulse slice of case " + circuit.source.name + " has a width of " + number(width) + " ps");
            stimulus.edges.push_back({time, 1 - level});
            stimulus.edges.push_back({time + width, level});
            time += width + pulse_spacing(circuit);
        }
    }
    if (!found)
        throw Error("case " + circuit.source.name + " has no input " + pulse.input);
    return slice;
}

StepComparison compare_steps(const std::vector<NetTrace>& coarse, const std::vector<NetTrace>& fine)
{
    StepComparison comparison;
    if (coarse.size() != fine.size()) {
        comparison.failure = "the two steps watch " + std::to_string(coarse.size()) + " and " +
                             std::to_string(fine.size()) + " nets";
        return comparison;
    }
    for (const NetTrace& trace : coarse) {
        const NetTrace* other = nullptr;
        for (const NetTrace& candidate : fine) {
            if (candidate.net == trace.net)
                other = &candidate;
        }
        if (!other) {
            comparison.failure = "net " + trace.net + " is missing at the finer step";
            return comparison;
        }
        if (trace.crossings.size() != other->crossings.size()) {
            comparison.failure = "net " + trace.net + " crosses VDD/2 " + std::to_string(trace.crossings.size()) +
                                 " times at the step and " + std::to_string(other->crossings.size()) +
                                 " times at a ten times finer one";
            return comparison;
        }
        for (std::size_t i = 0; i < trace.crossings.size(); ++i) {
            const session::Crossing& a = trace.crossings[i];
            const session::Crossing& b = other->crossings[i];
            if (a.direction != b.direction || !std::isfinite(a.time) || !std::isfinite(b.time)) {
                comparison.failure = "net " + trace.net + " crossing " + std::to_string(i) + " differs in direction";
                return comparison;
            }
            double difference = std::abs(a.time - b.time);
            if (comparison.crossings == 0 || difference > comparison.worst) {
                comparison.worst = difference;
                comparison.worst_net = trace.net;
                comparison.worst_time = a.time;
            }
            ++comparison.crossings;
        }
    }
    if (comparison.crossings == 0) {
        comparison.failure = "no crossing to compare";
        return comparison;
    }
    comparison.holds = comparison.worst <= step_bound;
    return comparison;
}

StepComparison worse(const StepComparison& a, const StepComparison& b)
{
    StepComparison result = a.worst >= b.worst ? a : b;
    result.crossings = a.crossings + b.crossings;
    result.failure = !a.failure.empty() ? a.failure : b.failure;
    result.holds = a.holds && b.holds;
    return result;
}

EdgeBisection::EdgeBisection(double cancelled_width, double passed_width, int widths_per_run, int run_limit)
    : widths_per_run_(widths_per_run), run_limit_(run_limit)
{
    if (!(cancelled_width > 0) || !(passed_width > cancelled_width))
        throw Error("an edge bisection needs a cancelled width below a passed one, not " + number(cancelled_width) +
                    " and " + number(passed_width) + " ps");
    if (widths_per_run < 3)
        throw Error("an edge bisection needs three widths a run at least");
    result_.cancelled_width = cancelled_width;
    result_.passed_width = passed_width;
}

bool EdgeBisection::done() const
{
    return result_.runs > 0 && result_.passed.replayer_time - result_.cancelled.replayer_time <= edge_bound;
}

std::vector<double> EdgeBisection::widths() const
{
    double low = result_.cancelled_width;
    double high = result_.passed_width;
    std::vector<double> widths;
    if (result_.runs == 0) {
        for (int i = 0; i < widths_per_run_; ++i)
            widths.push_back(low + (high - low) * i / (widths_per_run_ - 1));
    } else {
        for (int i = 1; i <= widths_per_run_; ++i)
            widths.push_back(low + (high - low) * i / (widths_per_run_ + 1));
    }
    return widths;
}

void EdgeBisection::take(const std::vector<double>& widths, const std::vector<PulseOutcome>& outcomes)
{
    if (widths.size() != outcomes.size())
        throw Error("an edge bisection run gave " + std::to_string(outcomes.size()) + " outcomes for " +
                    std::to_string(widths.size()) + " widths");
    for (std::size_t i = 0; i < widths.size(); ++i) {
        if (!outcomes[i].reached)
            throw Error("the pulse of " + number(widths[i], 5) + " ps dies before it reaches the stage");
        if (outcomes[i].passed && !std::isfinite(outcomes[i].replayer_time))
            throw Error("the pulse of " + number(widths[i], 5) + " ps passed the stage without a T");
        seen_.push_back({widths[i], outcomes[i]});
    }
    ++result_.runs;

    // the widest cancelled pulse and the narrowest passed one above it
    const Seen* cancelled = nullptr;
    for (const Seen& entry : seen_) {
        if (!entry.outcome.passed && (!cancelled || entry.width > cancelled->width))
            cancelled = &entry;
    }
    const Seen* passed = nullptr;
    int noise = 0;
    for (const Seen& entry : seen_) {
        if (!entry.outcome.passed)
            continue;
        if (cancelled && entry.width < cancelled->width) {
            ++noise;
            continue;
        }
        if (!passed || entry.width < passed->width)
            passed = &entry;
    }
    if (!passed)
        throw Error("no pulse of the slice passes the stage");
    if (!cancelled)
        throw Error("no pulse of the slice is cancelled at the stage");
    result_.cancelled_width = cancelled->width;
    result_.cancelled = cancelled->outcome;
    result_.passed_width = passed->width;
    result_.passed = passed->outcome;
    result_.noise = noise;

    if (!done() && result_.runs >= run_limit_)
        throw Error("the stage's edge is not bracketed within " + number(edge_bound) + " ps after " +
                    std::to_string(run_limit_) + " runs: widths " + number(result_.cancelled_width, 5) + " to " +
                    number(result_.passed_width, 5) + " ps");
}

EdgeSearch bisect_edge(double cancelled_width, double passed_width, const PulseRunner& run, int widths_per_run,
                       int run_limit)
{
    EdgeBisection bisection(cancelled_width, passed_width, widths_per_run, run_limit);
    while (!bisection.done()) {
        std::vector<double> widths = bisection.widths();
        bisection.take(widths, run(widths));
    }
    return bisection.result();
}

std::vector<PulseOutcome> stage_outcomes(const Circuit& slice, const std::vector<NetTrace>& traces,
                                         const std::string& input_net, const std::string& output_net, int sense,
                                         const GateSettled& settled, std::size_t pulses)
{
    const NetTrace& input = trace_of(traces, input_net);
    const NetTrace& output = trace_of(traces, output_net);
    std::vector<Edge> edges;
    for (const Stimulus& stimulus : slice.source.stimuli)
        edges.insert(edges.end(), stimulus.edges.begin(), stimulus.edges.end());
    if (edges.size() != 2 * pulses)
        throw Error("case " + slice.source.name + " holds " + std::to_string(edges.size()) + " edges for " +
                    std::to_string(pulses) + " pulses");

    std::vector<PulseOutcome> outcomes;
    for (std::size_t i = 0; i < pulses; ++i) {
        double from = edges[2 * i].time;
        double to = i + 1 < pulses ? edges[2 * i + 2].time : INFINITY;
        std::vector<session::Crossing> in;
        std::vector<session::Crossing> out;
        std::size_t first_index = 0;
        for (std::size_t k = 0; k < input.crossings.size(); ++k) {
            const session::Crossing& crossing = input.crossings[k];
            if (crossing.time >= from && crossing.time < to) {
                if (in.empty())
                    first_index = k;
                in.push_back(crossing);
            }
        }
        for (const session::Crossing& crossing : output.crossings) {
            if (crossing.time >= from && crossing.time < to)
                out.push_back(crossing);
        }
        std::string where = "pulse " + std::to_string(i + 1) + " of " + slice.source.name + " at net " + input_net;
        PulseOutcome outcome;
        if (in.empty()) {
            if (!out.empty())
                throw Error(where + ": the output crosses without its input");
            outcomes.push_back(outcome);
            continue;
        }
        if (in.size() != 2)
            throw Error(where + ": the input crosses VDD/2 " + std::to_string(in.size()) + " times, not twice or never");
        outcome.reached = true;
        if (input.segments.size() != input.crossings.size() + 1)
            throw Error(where + ": the input has " + std::to_string(input.segments.size()) + " segments for " +
                        std::to_string(input.crossings.size()) + " crossings");
        const session::Segment& between = input.segments[first_index + 1];
        outcome.peak = in[0].direction > 0 ? between.maximum : between.minimum;
        double first_delay = settled.of(sense * in[0].direction);
        outcome.replayer_time = in[1].time - (in[0].time + first_delay);
        if (out.size() == 2) {
            if (out[0].direction != sense * in[0].direction)
                throw Error(where + ": the output's first crossing has the wrong direction");
            outcome.passed = true;
            outcome.time = in[1].time - out[0].time;
            outcome.output_width = out[1].time - out[0].time;
        } else if (!out.empty()) {
            throw Error(where + ": the output crosses VDD/2 " + std::to_string(out.size()) + " times, not twice or never");
        }
        outcomes.push_back(outcome);
    }
    return outcomes;
}

}

namespace cuvol::circuits {

namespace {

int sense_of(const std::string& sense, const std::string& where)
{
    if (sense == "negative_unate")
        return -1;
    if (sense == "positive_unate")
        return 1;
    throw Error(where + " is " + sense + "; in-circuit pairs take unate arcs only");
}

class FileReference : public PairReference {
public:
    FileReference(std::unique_ptr<fit::Channel> channel, double edge_rise, double edge_fall)
        : channel_(std::move(channel)), edge_rise_(edge_rise), edge_fall_(edge_fall)
    {
    }

    std::optional<double> delay(int direction, double time) const override { return channel_->delay(direction, time); }

    double edge(int direction) const override { return direction > 0 ? edge_rise_ : edge_fall_; }

private:
    std::unique_ptr<fit::Channel> channel_;
    double edge_rise_;
    double edge_fall_;
};

// delays move by the difference of settled delays; the edges stay where they were measured
class ShiftedReference : public PairReference {
public:
    ShiftedReference(std::unique_ptr<fit::Channel> channel, double shift_rise, double shift_fall, double edge_rise,
                     double edge_fall)
        : channel_(std::move(channel)), shift_rise_(shift_rise), shift_fall_(shift_fall), edge_rise_(edge_rise),
          edge_fall_(edge_fall)
    {
    }

    std::optional<double> delay(int direction, double time) const override
    {
        std::optional<double> delay = channel_->delay(direction, time);
        if (!delay)
            return delay;
        return *delay + (direction > 0 ? shift_rise_ : shift_fall_);
    }

    double edge(int direction) const override { return direction > 0 ? edge_rise_ : edge_fall_; }

private:
    std::unique_ptr<fit::Channel> channel_;
    double shift_rise_;
    double shift_fall_;
    double edge_rise_;
    double edge_fall_;
};

session::Trace as_trace(const NetTrace& net)
{
    session::Trace trace;
    trace.vector = net.net;
    trace.crossings = net.crossings;
    trace.segments = net.segments;
    return trace;
}

Circuit with_source(const Circuit& circuit, const Case& source)
{
    Circuit copy = circuit;
    copy.source = source;
    return copy;
}

GateSettled settled_of(const CircuitGate& gate)
{
    return {gate.operation.settled_rise, gate.operation.settled_fall};
}

}

std::vector<CircuitGate> circuit_gates(const Circuit& circuit, const std::vector<GateOperation>& operated)
{
    std::vector<CircuitGate> gates;
    for (const GateOperation& operation : operated) {
        if (operation.case_name != circuit.source.name)
            continue;
        std::string where = "case " + circuit.source.name + ", gate " + operation.instance;
        const Instance* instance = nullptr;
        for (const Instance& candidate : circuit.source.module.instances) {
            if (candidate.name == operation.instance)
                instance = &candidate;
        }
        if (!instance)
            throw Error(where + " is not an instance of the case");
        const kit::KitCell& cell = circuit.cells.at(instance->cell);

        CircuitGate gate;
        gate.operation = operation;
        std::map<std::string, bool> side;
        for (const Connection& connection : instance->connections) {
            if (connection.pin == cell.output) {
                gate.output_net = connection.net;
            } else if (connection.pin == operation.pin) {
                gate.input_net = connection.net;
            } else if (connection.net == tied_low || connection.net == tied_high) {
                side[connection.pin] = connection.net == tied_high;
            } else {
                throw Error(where + ": pin " + connection.pin + " is driven by net " + connection.net +
                            "; in-circuit pairs take gates with one switching input");
            }
        }
        if (gate.input_net.empty() || gate.output_net.empty())
            throw Error(where + " has no net on pin " + operation.pin + " or on its output");
        if (!(operation.settled_rise > 0) || !(operation.settled_fall > 0))
            throw Error(where + " has no settled delay of both edges from the case's settled run");

        bool found = false;
        for (const kit::Arc& arc : kit::arcs_of(kit::Expression::parse(cell.function), cell.inputs)) {
            if (arc.pin == operation.pin && arc.side == side) {
                gate.sense = sense_of(arc.sense, where + ", arc " + arc.pin);
                gate.when = arc.when;
                found = true;
            }
        }
        if (!found)
            throw Error(where + ": " + instance->cell + " has no arc from pin " + operation.pin +
                        " with its side inputs at their tied levels");
        gates.push_back(gate);
    }
    return gates;
}

GateReference written_reference(const write::ArcModel& arc, const GateOperation& operation)
{
    write::ArcAt at = write::arc_at(arc, operation.slew, operation.rise_load, operation.fall_load);
    GateReference result;
    result.source = "written channel";
    result.family = arc.family;
    result.settled_rise = at.settled_rise;
    result.settled_fall = at.settled_fall;
    result.reference = std::make_shared<FileReference>(write::family_channel(at, arc.family), at.edge_rise, at.edge_fall);
    return result;
}

GateReference shifted_reference(const measure::ConditionPoints& condition, const GateOperation& operation)
{
    fit::FittedFit fit = fit::fit_fitted(write::training_of(condition.rise), write::training_of(condition.fall));
    if (!fit.converged)
        throw Error("the fitted channel of the cases condition fails: " + fit.failure);
    GateReference result;
    result.source = "cases condition (" + number(condition.slew, 2) + " ps, " + number(condition.load, 3) +
                    " fF), shifted";
    result.family = "fitted";
    result.settled_rise = operation.settled_rise;
    result.settled_fall = operation.settled_fall;
    result.reference = std::make_shared<ShiftedReference>(
        std::make_unique<fit::WaveformChannel>(fit.rise, fit.fall, fit.delay_pure),
        operation.settled_rise - condition.rise.settled_delay, operation.settled_fall - condition.fall.settled_delay,
        condition.rise.edge_time, condition.fall.edge_time);
    return result;
}

GateReference gate_reference(const CircuitGate& gate, const fs::path& build, const std::string& corner)
{
    const GateOperation& operation = gate.operation;
    std::string arc_name = operation.cell + "/" + operation.pin + (gate.when.empty() ? "" : "[" + gate.when + "]");

    fs::path file = build / "delayfn" / corner / (operation.cell + ".json");
    if (fs::exists(file)) {
        for (const write::ArcModel& arc : write::read_delay_file(file).arcs) {
            if (arc.pin == operation.pin && arc.when == gate.when)
                return written_reference(arc, operation);
        }
    }

    fs::path points_path = build / "delayfn" / "points" / corner / (operation.cell + ".json");
    if (!fs::exists(points_path))
        throw Error("no delay-function arc " + arc_name + " in " + file.string() + " and no points in " +
                    points_path.string());
    for (const measure::ArcPoints& arc : write::read_points(points_path).arcs) {
        if (arc.arc.pin != operation.pin || arc.arc.when != gate.when)
            continue;
        for (const measure::ConditionPoints& condition : arc.off_grid) {
            if (condition.role == "cases")
                return shifted_reference(condition, operation);
        }
        throw Error("the points of " + arc_name + " hold no cases condition");
    }
    throw Error("no delay-function arc " + arc_name + " in " + file.string() + " or in " + points_path.string());
}

namespace {

struct StageTemplate {
    CasePulse passed;
    CasePulse cancelled;
};

// the case's own pulses at one stage, grouped by the edge that the stage cancels
std::map<int, StageTemplate> stage_templates(const Circuit& circuit, const std::vector<NetTrace>& traces,
                                             const CircuitGate& gate, const std::vector<CasePulse>& pulses)
{
    const NetTrace& input = trace_of(traces, gate.input_net);
    const NetTrace& output = trace_of(traces, gate.output_net);
    std::map<int, std::pair<const CasePulse*, const CasePulse*>> found;
    for (const CasePulse& pulse : pulses) {
        int in = crossings_within(input.crossings, pulse.first, pulse.end);
        if (in == 0)
            continue;
        if (in != 2)
            throw Error("case " + circuit.source.name + ": net " + gate.input_net + " crosses " + std::to_string(in) +
                        " times after the pulse at " + number(pulse.first) + " ps");
        int out = crossings_within(output.crossings, pulse.first, pulse.end);
        if (out != 0 && out != 2)
            throw Error("case " + circuit.source.name + ": net " + gate.output_net + " crosses " + std::to_string(out) +
                        " times after the pulse at " + number(pulse.first) + " ps");
        int first = 0;
        for (const session::Crossing& crossing : input.crossings) {
            if (crossing.time >= pulse.first) {
                first = crossing.direction;
                break;
            }
        }
        int direction = -gate.sense * first;
        auto& [passed, cancelled] = found[direction];
        if (out == 2) {
            if (!passed || pulse.width() < passed->width())
                passed = &pulse;
        } else if (!cancelled || pulse.width() > cancelled->width()) {
            cancelled = &pulse;
        }
    }

    std::map<int, StageTemplate> templates;
    for (int direction : {1, -1}) {
        auto entry = found.find(direction);
        std::string edge = direction > 0 ? "rising" : "falling";
        if (entry == found.end() || !entry->second.first || !entry->second.second)
            throw Error("case " + circuit.source.name + " has no pulse that " + gate.operation.instance +
                        " both passes and cancels for its " + edge + " edge");
        if (!(entry->second.second->width() < entry->second.first->width()))
            throw Error("case " + circuit.source.name + ": at " + gate.operation.instance + " the widest cancelled pulse " +
                        "is not narrower than the narrowest passed one for its " + edge + " edge");
        templates[direction] = {*entry->second.first, *entry->second.second};
    }
    return templates;
}

void account(CaseResult& result, const session::Result& run)
{
    result.points += run.points;
    result.seconds += run.seconds;
}

// whole runs at the coarsest step find the slices; a case whose slice needs a finer step runs whole again at it
void choose_steps(const std::vector<Circuit>& circuits, const std::vector<double>& steps,
                  const session::PoolOptions& pool, std::vector<CaseResult>& results)
{
    std::vector<session::Job> jobs;
    for (const Circuit& circuit : circuits)
        jobs.push_back(case_job(circuit, steps.front()));
    std::vector<session::Result> runs = session::run_jobs(jobs, pool);
    for (std::size_t i = 0; i < circuits.size(); ++i) {
        results[i].name = circuits[i].source.name;
        results[i].traces = case_traces(circuits[i], steps.front(), runs[i]);
        account(results[i], runs[i]);
        results[i].slice = slice_pulses(circuits[i], results[i].traces, case_pulses(circuits[i], INFINITY));
    }

    // each step against a ten times finer one on the slice, coarsest first
    for (double step : steps) {
        std::vector<std::pair<std::size_t, Circuit>> slices;
        jobs.clear();
        for (std::size_t i = 0; i < circuits.size(); ++i) {
            if (results[i].step > 0)
                continue;
            for (const CasePulse& pulse : results[i].slice) {
                Circuit slice = with_source(circuits[i], pulse_case(circuits[i], pulse, {pulse.width()}));
                jobs.push_back(case_job(slice, step));
                jobs.push_back(case_job(slice, step / step_ratio));
                slices.push_back({i, slice});
            }
        }
        if (jobs.empty())
            break;
        runs = session::run_jobs(jobs, pool);
        std::map<std::size_t, StepComparison> comparisons;
        for (std::size_t k = 0; k < slices.size(); ++k) {
            auto& [i, slice] = slices[k];
            account(results[i], runs[2 * k]);
            account(results[i], runs[2 * k + 1]);
            StepComparison comparison = compare_steps(case_traces(slice, step, runs[2 * k]),
                                                      case_traces(slice, step / step_ratio, runs[2 * k + 1]));
            auto known = comparisons.find(i);
            comparisons[i] = known == comparisons.end() ? comparison : worse(known->second, comparison);
        }
        for (const auto& [i, comparison] : comparisons) {
            results[i].trials.push_back({step, comparison});
            if (comparison.holds)
                results[i].step = step;
        }
    }
    for (const CaseResult& result : results) {
        if (!(result.step > 0)) {
            const StepComparison& last = result.trials.back().comparison;
            throw Error("case " + result.name + ": no step of circuits.steps_ps holds its slice within " +
                        number(step_bound, 2) + " ps of a ten times finer step; at " + number(result.trials.back().step, 4) +
                        " ps " + (last.failure.empty() ? "the worst crossing moves " + number(last.worst) + " ps on net " + last.worst_net
                                                       : last.failure));
        }
    }

    std::vector<std::size_t> again;
    jobs.clear();
    for (std::size_t i = 0; i < circuits.size(); ++i) {
        if (results[i].step != steps.front()) {
            again.push_back(i);
            jobs.push_back(case_job(circuits[i], results[i].step));
        }
    }
    runs = session::run_jobs(jobs, pool);
    for (std::size_t k = 0; k < again.size(); ++k) {
        std::size_t i = again[k];
        results[i].traces = case_traces(circuits[i], results[i].step, runs[k]);
        account(results[i], runs[k]);
    }
}

// every gate of a measured cell against its reference
void pair_gates(const Circuit& circuit, const CaseOperation& operation, const fs::path& build,
                const std::string& corner, CaseResult& result)
{
    for (const std::string& skipped : operation.not_measured) {
        if (skipped.rfind(circuit.source.name + "/", 0) == 0)
            result.not_measured.push_back(skipped);
    }
    for (const CircuitGate& gate : circuit_gates(circuit, operation.gates)) {
        GateResult entry;
        entry.gate = gate;
        try {
            GateReference reference = gate_reference(gate, build, corner);
            entry.source = reference.source;
            entry.family = reference.family;
            entry.reference = reference.reference;
            entry.reference_settled_rise = reference.settled_rise;
            entry.reference_settled_fall = reference.settled_fall;
            entry.pairs = pair_crossings(as_trace(trace_of(result.traces, gate.input_net)),
                                         trace_of(result.traces, gate.output_net).crossings, gate.sense,
                                         middle_threshold(circuit), circuit.vdd);
            entry.comparison = compare_pairs(entry.pairs, *entry.reference, settled_of(gate));
        } catch (const Error& failure) {
            throw Error("case " + result.name + ", gate " + gate.operation.instance + ": " + failure.what());
        }
        result.gates.push_back(entry);
    }
}

// the stages' own edges, every search one run a round
void find_stage_edges(const std::vector<Circuit>& circuits, const measure::CircuitsConfig& settings,
                      const session::PoolOptions& pool, std::vector<CaseResult>& results)
{
    struct Search {
        std::size_t circuit;
        const GateResult* gate;
        CasePulse pulse;
        int direction;
        EdgeBisection bisection;
    };
    std::vector<Search> searches;
    for (const std::string& entry : settings.edges) {
        std::string case_name = entry.substr(0, entry.find('/'));
        std::string instance = entry.substr(entry.find('/') + 1);
        auto at = std::find(settings.cases.begin(), settings.cases.end(), case_name);
        if (at == settings.cases.end())
            throw Error("circuits.edges names " + entry + ", but case " + case_name + " is not in circuits.cases");
        std::size_t i = static_cast<std::size_t>(at - settings.cases.begin());
        const GateResult* gate = nullptr;
        for (const GateResult& candidate : results[i].gates) {
            if (candidate.gate.operation.instance == instance)
                gate = &candidate;
        }
        if (!gate)
            throw Error("circuits.edges names " + entry + ", which is not a gate of a measured cell in this run");
        std::vector<CasePulse> pulses = case_pulses(circuits[i], INFINITY);
        for (const auto& [direction, bracket] : stage_templates(circuits[i], results[i].traces, gate->gate, pulses))
            searches.push_back({i, gate, bracket.passed, direction,
                                EdgeBisection(bracket.cancelled.width(), bracket.passed.width())});
    }

    for (;;) {
        std::vector<std::size_t> active;
        std::vector<std::vector<double>> widths;
        std::vector<Circuit> slices;
        std::vector<session::Job> jobs;
        for (std::size_t s = 0; s < searches.size(); ++s) {
            if (searches[s].bisection.done())
                continue;
            active.push_back(s);
            widths.push_back(searches[s].bisection.widths());
            const Circuit& circuit = circuits[searches[s].circuit];
            slices.push_back(with_source(circuit, pulse_case(circuit, searches[s].pulse, widths.back())));
            jobs.push_back(case_job(slices.back(), results[searches[s].circuit].step));
        }
        if (jobs.empty())
            break;
        std::vector<session::Result> runs = session::run_jobs(jobs, pool);
        for (std::size_t k = 0; k < active.size(); ++k) {
            Search& search = searches[active[k]];
            double step = results[search.circuit].step;
            account(results[search.circuit], runs[k]);
            const CircuitGate& gate = search.gate->gate;
            std::vector<PulseOutcome> outcomes =
                stage_outcomes(slices[k], case_traces(slices[k], step, runs[k]), gate.input_net, gate.output_net,
                               gate.sense, settled_of(gate), widths[k].size());
            try {
                search.bisection.take(widths[k], outcomes);
            } catch (const Error& failure) {
                throw Error("case " + results[search.circuit].name + ", stage " + gate.operation.instance + ", " +
                            (search.direction > 0 ? "rising" : "falling") + " edge: " + failure.what());
            }
        }
    }

    for (const Search& search : searches) {
        StageEdge edge;
        edge.gate = search.gate->gate.operation.instance;
        edge.cell = search.gate->gate.operation.cell;
        edge.pin = search.gate->gate.operation.pin;
        edge.direction = search.direction;
        edge.search = search.bisection.result();
        edge.reference_edge = search.gate->reference->edge(search.direction);
        results[search.circuit].edges.push_back(edge);
    }
}

}

std::vector<CaseResult> run_circuits(const measure::Setup& setup, const measure::Config& config,
                                     const fs::path& executable)
{
    const measure::CircuitsConfig& settings = config.circuits;
    if (settings.cases.empty())
        throw Error(config.path.string() + " names no circuit case");
    fs::path folder = setup.root / "tests" / "cases" / "circuits";
    std::vector<Circuit> circuits;
    for (const std::string& name : settings.cases)
        circuits.push_back(prepare_circuit(setup, read_case(folder / (name + ".toml"))));

    // gate conditions, from the settled runs at the delay functions' step
    std::map<std::string, std::vector<measure::PinLoad>> pins =
        write::read_pin_loads(setup.build / "delayfn" / "pins" / (config.corner.name + ".json"));
    measure::Setup settled_setup = setup;
    settled_setup.max_step = config.delay_functions.max_step;
    CaseOperation operation =
        operate_circuits(settled_setup, config.delay_functions.cells, pins, circuits, executable);

    session::PoolOptions pool = measure::pool_options(setup, executable);
    std::vector<CaseResult> results(circuits.size());
    choose_steps(circuits, settings.steps, pool, results);
    for (std::size_t i = 0; i < circuits.size(); ++i)
        pair_gates(circuits[i], operation, setup.build, config.corner.name, results[i]);
    find_stage_edges(circuits, settings, pool, results);
    return results;
}

check::Item pair_item(const std::string& case_name, const GateResult& gate)
{
    const PairComparison& comparison = gate.comparison;
    check::Item item;
    item.key = "circuits:" + case_name + "/" + gate.gate.operation.instance + "/pairs";
    item.bound = pair_bound;
    item.unit = "ps";
    int pairs = comparison.below.count + comparison.above.count;
    std::string figures;
    for (const ErrorFigures* range : {&comparison.below, &comparison.above}) {
        if (range->count > 0)
            item.figure = std::max(item.figure, std::abs(range->worst));
        figures += (figures.empty() ? "T < 5 ps: " : "; T >= 5 ps: ") + std::to_string(range->count) + " pairs" +
                   (range->count > 0 ? ", worst " + number(range->worst) + " ps at T " + number(range->worst_time) : "");
    }
    item.note = gate.gate.operation.cell + "/" + gate.gate.operation.pin + " against the " + gate.source + "; " + figures;
    if (comparison.reference_cancels > 0) {
        item.figure = std::numeric_limits<double>::infinity();
        item.note += "; the reference cancels " + std::to_string(comparison.reference_cancels) +
                     " pulses that the gate passes";
    }
    if (pairs == 0) {
        item.figure = std::numeric_limits<double>::infinity();
        item.note += "; no pair to judge";
    }
    item.pass = item.figure <= item.bound;
    return item;
}

std::vector<check::Item> pair_items(const std::vector<CaseResult>& cases)
{
    std::vector<check::Item> items;
    for (const CaseResult& result : cases) {
        for (const GateResult& gate : result.gates)
            items.push_back(pair_item(result.name, gate));
    }
    return items;
}

std::string crossings_csv(const CaseResult& result)
{
    std::string text = "net,time_ps,direction\n";
    for (const NetTrace& trace : result.traces) {
        for (const session::Crossing& crossing : trace.crossings)
            text += trace.net + "," + number(crossing.time, 4) + "," + (crossing.direction > 0 ? "rise" : "fall") + "\n";
    }
    return text;
}

std::string pairs_csv(const CaseResult& result)
{
    std::string text = "gate,cell,pin,input_time_ps,input_edge,T_ps,delay_ps,reference_delay_ps,error_ps,runt,input_peak_v,"
                       "cancelled\n";
    for (const GateResult& gate : result.gates) {
        for (const GatePair& pair : gate.pairs.pairs) {
            double reference = not_a_number;
            if (!pair.cancelled && std::isfinite(pair.time)) {
                std::optional<double> delay = gate.reference->delay(pair.output_direction, pair.time);
                if (delay)
                    reference = *delay;
            }
            text += gate.gate.operation.instance + "," + gate.gate.operation.cell + "," + gate.gate.operation.pin + "," +
                    number(pair.input_time, 4) + "," + (pair.input_direction > 0 ? "rise" : "fall") + "," +
                    number(pair.time, 4) + "," + number(pair.delay, 4) + "," + number(reference, 4) + "," +
                    number(reference - pair.delay, 4) + "," + (pair.runt ? "yes" : "no") + "," +
                    number(pair.peak, 4) + "," + (pair.cancelled ? "yes" : "no") + "\n";
        }
    }
    return text;
}

}

namespace cuvol::circuits {

std::string circuits_report(const std::string& config, const std::vector<CaseResult>& cases, double wall_seconds)
{
    std::ostringstream out;
    out << "# Circuits at transistor level\n\n";
    out << "Written by `cuvol circuits --config " << config << "` in " << number(wall_seconds, 1)
        << " s. Times are in ps. An error is the reference's delay less the gate's, so a positive error means "
        << "that the reference is slower than the gate in the circuit.\n\n";

    out << "## Glitch runs\n\n";
    out << "A step holds when every crossing of the case's slice lies within " << number(step_bound, 2)
        << " ps of a ten times finer step.\n\n";
    out << "| case | slice pulses (ps) | steps tried: worst difference (ps) | step | time points | core-s |\n";
    out << "|---|---|---|---|---|---|\n";
    for (const CaseResult& result : cases) {
        std::string slice;
        for (const CasePulse& pulse : result.slice)
            slice += (slice.empty() ? "" : ", ") + std::string(pulse.direction > 0 ? "+" : "-") + number(pulse.width(), 2);
        std::string trials;
        for (const StepTrial& trial : result.trials) {
            trials += (trials.empty() ? "" : "; ") + number(trial.step, 4) + ": " +
                      (trial.comparison.failure.empty() ? number(trial.comparison.worst, 4) + " on " + trial.comparison.worst_net
                                                        : trial.comparison.failure);
        }
        out << "| " << result.name << " | " << slice << " | " << trials << " | " << number(result.step, 4) << " | "
            << result.points << " | " << number(result.seconds, 1) << " |\n";
    }

    out << "\n## Pairs against the reference\n\n";
    out << "Each gate is compared with the written channel of its arc at its own condition (input slew from the "
        << "case's settled run, each edge at its own delay-equivalent load), or, for an arc that the file leaves "
        << "out, with the fitted channel of the arc's cases condition, its delays moved by the difference of settled "
        << "delays. Runt first edges are left out of the error figures and given apart, as their delay beyond the "
        << "gate's settled delay. A cancelled pulse is in the window when its T in the replayer's frame (first edge "
        << "at the gate's settled delay) is at or above the reference's edge, so a replayer would keep it.\n\n";
    out << "| case | gate | cell | pin | slew | load ↑/↓ (fF) | reference | δ∞ gate ↑/↓ | δ∞ reference ↑/↓ | "
           "T < 5: n, worst, rms | T ≥ 5: n, worst, rms | reference cancels | runts: n, worst beyond settled | "
           "cancelled | in window | kept below edge |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    auto figures = [](const ErrorFigures& error) {
        if (error.count == 0)
            return std::string("0");
        return std::to_string(error.count) + ", " + number(error.worst) + ", " + number(error.rms);
    };
    for (const CaseResult& result : cases) {
        for (const GateResult& gate : result.gates) {
            const GateOperation& operation = gate.gate.operation;
            const PairComparison& c = gate.comparison;
            out << "| " << result.name << " | " << operation.instance << " | " << operation.cell << " | " << operation.pin
                << " | " << number(operation.slew, 2) << " | " << number(operation.rise_load) << "/"
                << number(operation.fall_load) << " | " << gate.source << " (" << gate.family << ") | "
                << number(operation.settled_rise) << "/" << number(operation.settled_fall) << " | "
                << number(gate.reference_settled_rise) << "/" << number(gate.reference_settled_fall) << " | "
                << figures(c.below) << " | " << figures(c.above) << " | " << c.reference_cancels << " | " << c.runts
                << (c.runts ? ", " + number(c.runt_excess) : std::string()) << " | " << c.cancelled << " | "
                << c.in_window << " | " << c.kept_below << " |\n";
        }
    }

    out << "\n## Cancelled pulses in the window\n\n";
    out << "The nearest cancelled pulse is the one whose replayer-frame T lies highest above the reference's edge, or "
        << "least below it where the figure is negative.\n\n";
    out << "| case | cancelled at its stages | in the window | kept below the edge | nearest cancelled pulse |\n"
        << "|---|---|---|---|---|\n";
    for (const CaseResult& result : cases) {
        int cancelled = 0;
        int window = 0;
        int kept = 0;
        double nearest = not_a_number;
        std::string where;
        for (const GateResult& gate : result.gates) {
            cancelled += gate.comparison.cancelled;
            window += gate.comparison.in_window;
            kept += gate.comparison.kept_below;
            for (std::size_t k = 0; k < gate.pairs.cancelled.size(); ++k) {
                int direction = -gate.gate.sense * gate.pairs.cancelled[k].direction;
                double margin = gate.comparison.replayer_times.at(k) - gate.reference->edge(direction);
                if (std::isnan(nearest) || margin > nearest) {
                    nearest = margin;
                    where = gate.gate.operation.instance;
                }
            }
        }
        out << "| " << result.name << " | " << cancelled << " | " << window << " | " << kept << " | "
            << (where.empty() ? std::string("none") : number(nearest) + " at " + where) << " |\n";
    }

    out << "\n## Stage edges\n\n";
    out << "The source width is bisected on pulses alone until the replayer-frame T of the narrowest passed and the "
        << "widest cancelled pulse lie within " << number(edge_bound, 2) << " ps. The measured T is that of the "
        << "narrowest passed pulse, from the stage's previous output crossing; the reference's edge is in the same "
        << "frame.\n\n";
    out << "| case | stage | cell | pin | edge | measured T | its output width | its input peak (V) | "
           "first edge beyond settled | replayer frame: cancelled / passed | reference edge | "
           "measured T less reference edge | runs | noise |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const CaseResult& result : cases) {
        for (const StageEdge& edge : result.edges) {
            const EdgeSearch& search = edge.search;
            out << "| " << result.name << " | " << edge.gate << " | " << edge.cell << " | " << edge.pin << " | "
                << (edge.direction > 0 ? "rise" : "fall") << " | " << number(search.passed.time) << " | "
                << number(search.passed.output_width) << " | " << number(search.passed.peak) << " | "
                << number(search.passed.replayer_time - search.passed.time) << " | "
                << number(search.cancelled.replayer_time) << " / "
                << number(search.passed.replayer_time) << " | " << number(edge.reference_edge) << " | "
                << number(search.passed.time - edge.reference_edge) << " | " << search.runs << " | " << search.noise
                << " |\n";
        }
    }

    std::set<std::string> skipped;
    for (const CaseResult& result : cases)
        skipped.insert(result.not_measured.begin(), result.not_measured.end());
    if (!skipped.empty()) {
        out << "\n## Not measured in this run\n\n";
        out << "These gates are of cells whose delay functions the configuration does not measure.\n\n";
        for (const std::string& gate : skipped)
            out << "- " << gate << "\n";
    }
    return out.str();
}

}
