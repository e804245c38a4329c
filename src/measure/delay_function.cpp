#include "measure/delay_function.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <random>
#include <set>
#include <sstream>

#include "error.h"
#include "kit/netlist.h"
#include "measure/testbench.h"
#include "session/deck.h"
#include "session/worker.h"

namespace cuvol::measure {

namespace fs = std::filesystem;

namespace {

std::string seconds(double picoseconds)
{
    return deck_number(picoseconds * 1e-12);
}

bool off_grids(const std::vector<double>& corners, const std::vector<double>& steps)
{
    for (double corner : corners) {
        for (double step : steps) {
            if (on_step_grid(corner, step))
                return false;
        }
    }
    return true;
}

// corners of the source relative to a segment's start, as (time, level in units of VDD)
std::vector<std::pair<double, double>> shape(SegmentKind kind, int polarity, double width)
{
    double base = polarity > 0 ? 0.0 : 1.0;
    double away = 1.0 - base;
    if (kind == SegmentKind::step)
        return {{0, base}, {source_ramp, away}};
    if (width > source_ramp)
        return {{0, base}, {source_ramp, away}, {width, away}, {width + source_ramp, base}};

    // narrower than the ramp: the source turns back before it reaches the other rail
    double reached = base + (away - base) * width / source_ramp;
    return {{0, base}, {width, reached}, {2 * width, base}};
}

const double start_offsets[] = {0.013, 0.029, 0.047, 0.071, 0.089, 0.107, 0.131, 0.163, 0.187, 0.211, 0.239};

std::vector<const session::Crossing*> crossings_in(const session::Trace& trace, double from, double to)
{
    std::vector<const session::Crossing*> found;
    for (const session::Crossing& crossing : trace.crossings) {
        if (crossing.time >= from && crossing.time < to)
            found.push_back(&crossing);
    }
    return found;
}

}

const std::vector<double> waveform_levels = {0.01, 0.02, 0.03, 0.05, 0.075, 0.1,  0.15, 0.2,  0.25,
                                             0.3,  0.35, 0.4,  0.45, 0.5,   0.55, 0.6,  0.65, 0.7,
                                             0.75, 0.8,  0.85, 0.9,  0.925, 0.95, 0.97, 0.98, 0.99};

Layout lay_out(SegmentKind kind, int polarity, double width, double window, double vdd, const std::vector<double>& steps,
               int source_sense)
{
    if (kind == SegmentKind::pulse && !(width > 0))
        throw Error("pulse width " + deck_number(width) + " ps is not positive");
    if (polarity != 1 && polarity != -1)
        throw Error("a segment's polarity must be +1 or -1");
    if (source_sense != 1 && source_sense != -1)
        throw Error("the stages before the DUT must invert the source (-1) or not (+1)");
    double last_step = steps.empty() ? 0 : *std::max_element(steps.begin(), steps.end());
    if (!(window >= tail_steps * last_step) || !std::isfinite(window))
        throw Error("a window of " + deck_number(window) + " ps after the source's last turn is shorter than " +
                    std::to_string(tail_steps) + " maximum steps");

    Layout layout;
    Segment& segment = layout.segment;
    segment.kind = kind;
    segment.polarity = polarity;
    segment.width = kind == SegmentKind::step ? 0 : width;
    layout.source_sense = source_sense;
    std::vector<std::pair<double, double>> corners = shape(kind, polarity * source_sense, width);
    bool placed = false;
    for (double offset : start_offsets) {
        double start = std::ceil(lead_in) + offset;
        std::vector<double> times;
        for (const auto& corner : corners)
            times.push_back(start + corner.first);
        if (!off_grids(times, steps))
            continue;
        segment.start = start;
        segment.end = times.back();
        placed = true;
        break;
    }
    if (!placed)
        throw Error("no start off the step grid for a pulse of " + deck_number(width) + " ps");
    segment.turn = kind == SegmentKind::step ? segment.start : segment.start + width;
    layout.stop = segment.turn + window;
    layout.marks.push_back(segment.start - 0.5);

    std::string pwl = "[ 0 " + deck_number(corners.front().second * vdd);
    for (const auto& corner : corners)
        pwl += " " + seconds(segment.start + corner.first) + " " + deck_number(corner.second * vdd);
    layout.pwl = pwl + " ]";
    return layout;
}

Thresholds thresholds(const kit::Header& header)
{
    if (std::abs(header.delay_threshold_rise - header.delay_threshold_fall) > 1e-9 ||
        std::abs(header.slew_lower_rise - header.slew_lower_fall) > 1e-9 ||
        std::abs(header.slew_upper_rise - header.slew_upper_fall) > 1e-9)
        throw Error("rise and fall thresholds differ in " + header.library_name);
    Thresholds levels;
    levels.vdd = header.voltage;
    levels.middle = header.delay_threshold_rise / 100 * header.voltage;
    levels.lower = header.slew_lower_rise / 100 * header.voltage;
    levels.upper = header.slew_upper_rise / 100 * header.voltage;
    levels.derate = header.slew_derate;
    if (!(levels.upper > levels.lower) || !(levels.derate > 0))
        throw Error("slew thresholds or derate of " + header.library_name + " are not usable");
    return levels;
}

int first_output(int polarity, const std::string& sense)
{
    if (sense == "negative_unate")
        return -polarity;
    if (sense == "positive_unate")
        return polarity;
    throw Error("timing sense " + sense + " has no single output direction");
}

RunMeasure measure_run(const Layout& layout, const Thresholds& levels, const std::string& sense,
                       const session::Result& result)
{
    if (!result.ok)
        throw Error("run failed: " + result.failure);
    const session::Trace& input = result.trace("v(drive)", levels.middle);
    const session::Trace& input_lower = result.trace("v(drive)", levels.lower);
    const session::Trace& input_upper = result.trace("v(drive)", levels.upper);
    const session::Trace& output = result.trace("v(out)", levels.middle);
    const session::Trace& output_lower = result.trace("v(out)", levels.lower);
    const session::Trace& output_upper = result.trace("v(out)", levels.upper);
    if (result.levels.empty() || result.levels.front().size() != layout.marks.size())
        throw Error("run returned no output level before its segment");
    if (output.segments.size() != output.crossings.size() + 1)
        throw Error("run returned " + std::to_string(output.segments.size()) + " output segments for " +
                    std::to_string(output.crossings.size()) + " crossings");

    const Segment& segment = layout.segment;
    double from = segment.start;
    double to = layout.stop;
    std::string where = (segment.kind == SegmentKind::step ? "step" : "pulse of " + deck_number(segment.width) + " ps");

    RunMeasure measure;
    measure.kind = segment.kind;
    auto incomplete = [&](const std::string& why) {
        measure.complete = false;
        measure.shortfall = where + ": " + why + " at the window's end, " + deck_number(layout.stop) + " ps";
        return measure;
    };

    // the output must sit at its rail before the segment
    int output_level = first_output(-segment.polarity, sense);
    double rail = output_level > 0 ? levels.vdd : 0.0;
    measure.unsettled = std::abs(result.levels.front().front() - rail);

    std::vector<const session::Crossing*> in = crossings_in(input, from, to);
    std::vector<const session::Crossing*> out = crossings_in(output, from, to);
    int in_first = segment.polarity;
    int out_first = first_output(segment.polarity, sense);

    if (segment.kind == SegmentKind::step) {
        if (in.size() > 1 || out.size() > 1 || (!in.empty() && in[0]->direction != in_first) ||
            (!out.empty() && out[0]->direction != out_first))
            throw Error("settled " + where + " gives " + std::to_string(in.size()) + " input and " +
                        std::to_string(out.size()) + " output crossings, not one each in its direction");
        if (in.empty())
            return incomplete("the input has not crossed");
        if (out.empty())
            return incomplete("the output has not crossed");
        // a strong driver kicks the DUT input towards its near threshold before the swing, so the near
        // threshold takes its last crossing ahead of VDD/2 and the far one its first after it
        auto slew_of = [&](const session::Trace& lower, const session::Trace& upper, int direction, double middle) {
            const session::Trace& near = direction > 0 ? lower : upper;
            const session::Trace& far = direction > 0 ? upper : lower;
            const session::Crossing* start = near.last(direction, from, middle);
            const session::Crossing* end = far.first(direction, middle, to);
            return start && end ? (end->time - start->time) * levels.derate : -1.0;
        };
        StepMeasure& step = measure.step;
        step.input_slew = slew_of(input_lower, input_upper, in_first, in[0]->time);
        if (step.input_slew < 0)
            return incomplete("the input has not reached both slew thresholds");
        step.output_slew = slew_of(output_lower, output_upper, out_first, out[0]->time);
        if (step.output_slew < 0)
            return incomplete("the output has not reached both slew thresholds");
        step.input_direction = in_first;
        step.lag = in[0]->time - segment.start;
        step.delay = out[0]->time - in[0]->time;

        // levels before the threshold take their last crossing ahead of it, later levels their first
        // after it, so a kick the wrong way at the start or a slow tail still gives one time a level
        double middle_time = out[0]->time;
        for (double level : waveform_levels) {
            double volts = (out_first > 0 ? level : 1 - level) * levels.vdd;
            const session::Trace& trace = result.trace("v(out)", volts);
            const session::Crossing* found = level < 0.5 ? trace.last(out_first, from, middle_time)
                                                         : trace.first(out_first, middle_time, to);
            if (!found) {
                if (level > 0.5)
                    return incomplete("the output has not reached " + deck_number(level) + " of its swing");
                throw Error("output of the " + where + " does not reach " + deck_number(level) + " of its swing");
            }
            step.waveform.push_back(found->time - in[0]->time);
        }
        return measure;
    }

    PulseMeasure& pulse = measure.pulse;
    pulse.polarity = segment.polarity;
    pulse.width = segment.width;
    if (in.size() == 1)
        return incomplete("the input is mid-swing");
    if (in.size() == 2 && in[0]->direction == in_first && in[1]->direction == -in_first) {
        pulse.input_crossed = true;
        pulse.input_width = in[1]->time - in[0]->time;
    } else if (!in.empty()) {
        throw Error(where + " crosses the input threshold " + std::to_string(in.size()) + " times");
    }

    if (out.size() == 2 && out[0]->direction == out_first && out[1]->direction == -out_first) {
        if (!pulse.input_crossed)
            throw Error(where + " switches the output with no input crossing");
        pulse.survived = true;
        pulse.first_delay = out[0]->time - in[0]->time;
        pulse.settled_first = out[0]->time < segment.turn;
        pulse.time = in[1]->time - out[0]->time;
        pulse.delay = out[1]->time - in[1]->time;
        pulse.output_width = out[1]->time - out[0]->time;
        return measure;
    }
    if (out.size() == 1 && out[0]->direction == out_first)
        return incomplete("the output is mid-swing");
    if (!out.empty())
        throw Error(where + " crosses the output threshold " + std::to_string(out.size()) + " times");

    // cancelled only once the output is back near its rail and its extreme lies inside the window
    const session::Segment& span = output.segments.front();
    double extreme_time = output_level > 0 ? span.minimum_time : span.maximum_time;
    if (std::abs(output.end_value - rail) > rail_band * levels.vdd)
        return incomplete("the output is " + deck_number(std::abs(output.end_value - rail)) + " V from its rail");
    if (!(extreme_time < output.end_time))
        return incomplete("the output's extreme is its last sample");
    return measure;
}

double repeat_window(const RunMeasure& measure, double window, bool repeated)
{
    if (measure.complete)
        return 0;
    if (repeated)
        throw Error(measure.shortfall + ", after a doubled window");
    return 2 * window;
}

double median(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("no settled edge to take the settled value from");
    std::vector<double> sorted = values;
    std::sort(sorted.begin(), sorted.end());
    std::size_t middle = sorted.size() / 2;
    return sorted.size() % 2 ? sorted[middle] : (sorted[middle - 1] + sorted[middle]) / 2;
}

Selection select(const std::vector<double>& settled, const std::vector<double>& surviving)
{
    if (settled.empty())
        throw Error("no settled edge to take the settled delay from");
    if (surviving.empty())
        throw Error("no surviving pulse to take the minimum delay from");
    Selection selection;
    selection.settled = median(settled);
    selection.spread = *std::max_element(settled.begin(), settled.end()) - *std::min_element(settled.begin(), settled.end());
    selection.minimum = *std::min_element(surviving.begin(), surviving.end());
    return selection;
}

EdgeSearch::EdgeSearch(double first_bracket) : first_bracket_(first_bracket)
{
    if (!(first_bracket > 0))
        throw Error("the first search bracket must be positive");
}

std::vector<double> EdgeSearch::widths() const
{
    if (done_)
        return {};
    double from = low_;
    double to = high_;
    if (runs_ == 0) {
        from = 0;
        to = first_bracket_ * (search_widths + 1) / search_widths;
    } else if (double edge = predicted(); edge > low_ && edge < high_) {
        // near the edge the squared output width grows linearly with the width, so the next run
        // looks at a ninth of the bracket around the edge that this predicts
        double half = (high_ - low_) / (search_widths + 1);
        from = std::max(low_, edge - half);
        to = std::min(high_, edge + half);
    }
    std::vector<double> widths;
    for (int i = 1; i <= search_widths; ++i)
        widths.push_back(from + (to - from) * i / (search_widths + 1));
    return widths;
}

double EdgeSearch::predicted() const
{
    if (survivors_.size() < 2)
        return -1;
    const Probe& a = survivors_[0];
    const Probe& b = survivors_[1];
    double slope = (b.output_width * b.output_width - a.output_width * a.output_width) / (b.width - a.width);
    if (!(slope > 0) || !std::isfinite(slope))
        return -1;
    return a.width - a.output_width * a.output_width / slope;
}

void EdgeSearch::take(const std::vector<Probe>& probes)
{
    if (done_)
        throw Error("edge search has already converged");
    if (probes.size() != static_cast<std::size_t>(search_widths))
        throw Error("edge search expects " + std::to_string(search_widths) + " pulses a run, got " +
                    std::to_string(probes.size()));
    for (const Probe& probe : probes) {
        if (runs_ > 0 && (probe.width <= low_ || probe.width >= high_))
            throw Error("pulse of " + deck_number(probe.width) + " ps lies outside the bracket");
    }

    std::vector<Probe> sorted = probes;
    for (const Probe& probe : survivors_)
        sorted.push_back(probe);
    std::sort(sorted.begin(), sorted.end(), [](const Probe& a, const Probe& b) { return a.width < b.width; });

    // a survivor narrower than a cancelled pulse is numerical noise at the edge; it is counted, and the
    // bracket keeps the widest cancelled pulse and the narrowest survivor above it
    for (const Probe& probe : probes) {
        if (!probe.survived && probe.width > low_) {
            low_ = probe.width;
            low_reached_ = probe.reached;
        }
    }
    survivors_.clear();
    for (const Probe& probe : sorted) {
        if (probe.survived && probe.width > low_)
            survivors_.push_back(probe);
        else if (probe.survived)
            ++noise_;
    }
    if (survivors_.empty())
        throw Error("no pulse up to " + deck_number(runs_ == 0 ? first_bracket_ : high_) +
                    " ps survives: the cancellation edge lies outside the first bracket");
    high_ = survivors_.front().width;
    edge_ = survivors_.front();
    ++runs_;

    // T moves with the width at the rate measured from the narrowest survivor to one at the first training
    // offset or beyond; closer pairs give slopes of numerical noise, since near the edge T carries the
    // step's error, up to about 0.2 ps at 0.25 ps
    double slope = 1;
    for (const Probe& probe : survivors_) {
        if (probe.width >= edge_.width + first_offset - 1e-12) {
            slope = std::max(slope, (probe.time - edge_.time) / (probe.width - edge_.width));
            break;
        }
    }
    span_ = (high_ - low_) * slope;
    done_ = span_ < search_span_limit;
    if (done_ && !low_reached_)
        throw Error("the widest cancelled pulse, " + deck_number(low_) + " ps at the source, never crossed VDD/2 at the "
                    "DUT input: the driver cancels pulses that the DUT would pass, so the edge is the driver's");
    if (!done_ && runs_ >= search_run_limit)
        throw Error("cancellation edge not within " + deck_number(search_span_limit) + " ps in T after " +
                    std::to_string(runs_) + " rounds (bracket " + deck_number(low_) + " to " + deck_number(high_) +
                    " ps, span " + deck_number(span_) + " ps)");
}

std::vector<double> training_offsets(double limit)
{
    if (!(limit > 0))
        throw Error("training offsets need a positive limit");
    std::vector<double> offsets;
    const double steps[] = {1, 2, 5};
    for (double decade = 0.001;; decade *= 10) {
        for (double step : steps) {
            double offset = step * decade;
            if (offset < first_offset - 1e-12)
                continue;
            offsets.push_back(offset);
            if (offset >= limit)
                return offsets;
        }
    }
}

std::vector<double> held_out_offsets(const std::vector<double>& training, unsigned seed, unsigned seed_tag)
{
    std::vector<double> held;
    for (std::size_t i = 0; i < training.size(); ++i) {
        double low = i == 0 ? training[0] / 10 : training[i - 1];
        double high = training[i];
        if (!(high > low) || !(low > 0))
            throw Error("training offsets must be positive and strictly increasing");

        // one draw per interval with its own seed, so a longer training list keeps the earlier draws
        std::seed_seq sequence{seed, seed_tag, static_cast<unsigned>(i)};
        std::mt19937_64 generator(sequence);
        double unit = static_cast<double>(generator() >> 11) * 0x1.0p-53;
        double offset = std::exp(std::log(low) + unit * (std::log(high) - std::log(low)));
        if (offset <= low || offset >= high)
            offset = std::sqrt(low * high);
        held.push_back(offset);
    }
    return held;
}

const ConditionPoints& ArcPoints::at(std::size_t slew, std::size_t load) const
{
    for (const ConditionPoints& condition : conditions) {
        if (std::abs(condition.slew - slews.at(slew)) < 1e-9 && std::abs(condition.load - loads.at(load)) < 1e-9)
            return condition;
    }
    throw Error("arc " + arc.pin + " has no condition at slew " + deck_number(slews.at(slew)) + " ps and load " +
                deck_number(loads.at(load)) + " fF");
}

std::vector<double> ArcPoints::loads_of(int edge) const
{
    std::vector<double> axis;
    for (std::size_t l = 0; l < loads.size(); ++l) {
        double first = edge > 0 ? at(0, l).load_rise : at(0, l).load_fall;
        for (std::size_t s = 1; s < slews.size(); ++s) {
            double other = edge > 0 ? at(s, l).load_rise : at(s, l).load_fall;
            if (std::abs(other - first) > 1e-9)
                throw Error("arc " + arc.pin + ": the load column " + deck_number(loads[l]) + " fF has other " +
                            (edge > 0 ? "rise" : "fall") + " loads at " + deck_number(slews[s]) + " ps");
        }
        axis.push_back(first);
    }
    return axis;
}

const PinLoad* find_pin_load(const std::map<std::string, std::vector<PinLoad>>& pins, const CellPin& pin)
{
    auto cell = pins.find(pin.cell);
    if (cell == pins.end())
        return nullptr;
    for (const PinLoad& load : cell->second) {
        if (load.pin == pin.pin)
            return &load;
    }
    return nullptr;
}

OffGridCondition last_cell_centre(const std::vector<double>& slews, const std::vector<double>& loads)
{
    if (slews.size() < 2 || loads.size() < 2)
        throw Error("a grid needs two slews and two loads to have a last cell");
    OffGridCondition centre;
    centre.role = "last cell centre";
    centre.slew = (slews[slews.size() - 2] + slews.back()) / 2;
    centre.load = (loads[loads.size() - 2] + loads.back()) / 2;
    return centre;
}

CellPin parse_cell_pin(const std::string& text)
{
    std::size_t slash = text.find('/');
    if (slash == std::string::npos || slash == 0 || slash + 1 == text.size() || text.find('/', slash + 1) != std::string::npos)
        throw Error("'" + text + "' is not CELL/PIN");
    return {text.substr(0, slash), text.substr(slash + 1)};
}

Stage plan_stage(const Setup& setup, const CellPin& cell_pin)
{
    Stage stage;
    stage.cell = plan_cell(setup, cell_pin.cell, {});
    stage.pin = cell_pin.pin;
    bool found = false;
    for (const ArcPlan& arc : stage.cell.arcs) {
        if (arc.arc.pin == cell_pin.pin && !found) {
            stage.arc = arc.arc;
            found = true;
        }
    }
    if (!found)
        throw Error(cell_pin.name() + " has no timing arc, so it can neither drive nor load a testbench");
    if (stage.arc.sense == "positive_unate")
        stage.sense = 1;
    else if (stage.arc.sense == "negative_unate")
        stage.sense = -1;
    else
        throw Error(cell_pin.name() + ": its first arc has no single sense");
    return stage;
}

DelayPlan plan_delay_function(const Setup& setup, const std::string& cell, const DelayFunctionConfig& config,
                              const std::vector<ArcContext>& contexts,
                              const std::map<std::string, std::vector<PinLoad>>& pins)
{
    DelayPlan plan;
    plan.cell = plan_cell(setup, cell, {});
    std::string inverter = "INVx2_" + cell.substr(cell.find('_') + 1);
    if (kit::parse_cell_name(setup.kit, inverter).flavour != kit::parse_cell_name(setup.kit, cell).flavour)
        throw Error(cell + ": its pre-driver " + inverter + " is of another flavour");
    plan.pre_driver = plan_stage(setup, {inverter, "A"});
    if (plan.pre_driver.sense != -1)
        throw Error(inverter + " does not invert");
    if (contexts.size() != plan.cell.arcs.size())
        throw Error(cell + ": " + std::to_string(contexts.size()) + " testbench contexts for " +
                    std::to_string(plan.cell.arcs.size()) + " arcs");

    plan.slews = config.slews;
    auto counts = config.load_receivers.find(cell);
    if (counts == config.load_receivers.end())
        throw Error(cell + " has no load grid for its delay functions (delayfn.load_receivers)");
    plan.load_receivers = counts->second;
    if (plan.load_receivers.empty() || plan.load_receivers.front() < 1 - 1e-9)
        throw Error(cell + ": its lightest load is " + deck_number(plan.load_receivers.empty() ? 0 : plan.load_receivers.front()) +
                    " receivers, below one receiver");
    plan.whole_receivers = config.whole_receivers;
    plan.held_out_seed = config.held_out_seed;

    for (const ArcContext& context : contexts) {
        ArcBench bench;
        bench.drivers.push_back(plan_stage(setup, context.driver));
        if (context.driver.cell != inverter)
            bench.drivers.push_back(plan_stage(setup, {inverter, "A"}));
        bench.receiver = plan_stage(setup, context.receiver);
        const PinLoad* load = find_pin_load(pins, context.receiver);
        if (!load)
            throw Error(cell + ": no delay-equivalent load of its receiver " + context.receiver.name());
        bench.receiver_load = *load;
        double receiver = (bench.receiver_load.rise + bench.receiver_load.fall) / 2;
        for (double count : plan.load_receivers)
            bench.loads.push_back(count * receiver);
        plan.benches.push_back(bench);
        plan.off_grid.push_back({last_cell_centre(plan.slews, bench.loads)});
    }
    return plan;
}

std::vector<Rung> driver_rungs(const ArcBench& bench)
{
    // each rung doubles the pre-drivers, which keeps the drivers' own input fast as they are added
    static const int pre_drivers[] = {1, 2, 4, 8};
    static const int drivers[] = {1, 2, 3, 4};
    std::vector<Rung> rungs;
    for (std::size_t d = 0; d < bench.drivers.size(); ++d) {
        for (std::size_t i = 0; i < 4; ++i)
            rungs.push_back({d, pre_drivers[i], drivers[i]});
    }
    return rungs;
}

LoadMakeup load_makeup(const PinLoad& receiver, double load, int whole_receivers)
{
    if (!(receiver.rise > 0) || !(receiver.fall > 0))
        throw Error("receiver pin " + receiver.pin + " has no positive delay-equivalent load");
    if (whole_receivers < 1)
        throw Error("a testbench needs one whole receiver at least");
    double single = (receiver.rise + receiver.fall) / 2;
    double count = load / single;
    if (!std::isfinite(count) || count < 1 - 1e-9)
        throw Error("a load of " + deck_number(load) + " fF lies below one receiver of pin " + receiver.pin + " (" +
                    deck_number(single) + " fF)");
    LoadMakeup makeup;
    makeup.receivers = std::min(whole_receivers, static_cast<int>(std::floor(count + 1e-9)));
    makeup.top_up = std::max(0.0, load - makeup.receivers * single);
    makeup.rise = makeup.receivers * receiver.rise + makeup.top_up;
    makeup.fall = makeup.receivers * receiver.fall + makeup.top_up;
    return makeup;
}

OnlyCondition parse_only(const std::string& text, const std::vector<std::string>& cells)
{
    std::size_t first = text.find('/');
    std::size_t second = first == std::string::npos ? first : text.find('/', first + 1);
    std::size_t times = second == std::string::npos ? second : text.find('x', second + 1);
    if (times == std::string::npos || text.find('/', second + 1) != std::string::npos)
        throw Error("--only " + text + " is not CELL/PIN/SLEWxLOAD, such as INVx2_ASAP7_75t_R/A/8.7x0.8");

    OnlyCondition only;
    only.cell = text.substr(0, first);
    only.pin = text.substr(first + 1, second - first - 1);
    auto value = [&](const std::string& part, const std::string& what) {
        std::size_t used = 0;
        double number = 0;
        try {
            number = std::stod(part, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (part.empty() || used != part.size() || !std::isfinite(number) || !(number > 0))
            throw Error("--only " + text + ": the " + what + " '" + part + "' is not a positive number");
        return number;
    };
    only.slew = value(text.substr(second + 1, times - second - 1), "slew");
    only.load = value(text.substr(times + 1), "load");

    auto found = std::find(cells.begin(), cells.end(), only.cell);
    if (found == cells.end()) {
        std::string known;
        for (const std::string& cell : cells)
            known += " " + cell;
        throw Error("--only names the cell " + only.cell + ", which the configuration does not measure (it measures" +
                    known + ")");
    }
    only.cell_index = static_cast<std::size_t>(found - cells.begin());
    if (only.pin.empty())
        throw Error("--only " + text + " names no pin");
    return only;
}

ConditionChoice choose_condition(const DelayPlan& plan, const OnlyCondition& only)
{
    ConditionChoice choice;
    choice.cell_index = only.cell_index;
    std::vector<std::size_t> arcs;
    std::string pins;
    for (std::size_t a = 0; a < plan.cell.arcs.size(); ++a) {
        pins += " " + plan.cell.arcs[a].arc.pin;
        if (plan.cell.arcs[a].arc.pin == only.pin)
            arcs.push_back(a);
    }
    if (arcs.empty())
        throw Error(only.cell + " has no arc of pin " + only.pin + " (its arcs are of" + pins + ")");
    if (arcs.size() > 1)
        throw Error(only.cell + " has " + std::to_string(arcs.size()) + " arcs of pin " + only.pin +
                    ", and --only takes a pin with one arc");
    choice.arc = arcs.front();

    // the load is written in receivers, as the configuration writes the grid
    const std::vector<double>& counts = plan.load_receivers;
    const std::vector<double>& loads = plan.benches.at(choice.arc).loads;
    auto same = [](double a, double b) { return std::abs(a - b) <= 1e-9 * std::max(1.0, std::abs(b)); };
    std::string known;
    for (std::size_t s = 0; s < plan.slews.size(); ++s) {
        for (std::size_t l = 0; l < counts.size(); ++l) {
            known += " " + deck_number(plan.slews[s]) + "x" + deck_number(counts[l]);
            if (same(only.slew, plan.slews[s]) && same(only.load, counts[l])) {
                choice.slew_index = s;
                choice.load_index = l;
                choice.slew = plan.slews[s];
                choice.load = loads[l];
                return choice;
            }
        }
    }
    OffGridCondition centre = last_cell_centre(plan.slews, counts);
    known += " " + deck_number(centre.slew) + "x" + deck_number(centre.load);
    if (same(only.slew, centre.slew) && same(only.load, centre.load)) {
        // the centre is the first off-grid condition of the arc, with the tag it has there
        choice.slew_index = 63;
        choice.load_index = 0;
        choice.role = centre.role;
        choice.slew = centre.slew;
        choice.load = last_cell_centre(plan.slews, loads).load;
        return choice;
    }
    throw Error(only.cell + "/" + only.pin + " has no condition " + deck_number(only.slew) + "x" +
                deck_number(only.load) + "; --only takes a grid condition or the centre of the last cell, with the "
                "load in receivers:" + known);
}

namespace {

std::string stage_line(const std::string& name, const Stage& stage, const std::string& input, const std::string& output)
{
    std::map<std::string, std::string> nodes = {{"VDD", "supply"}, {"VSS", "ground"}};
    for (const auto& [pin, level] : stage.arc.side)
        nodes[pin] = level ? "supply" : "ground";
    nodes[stage.pin] = input;
    nodes[stage.cell.kit_cell.output] = output;
    return name + " " + port_nodes(stage.cell.ports, nodes, stage.cell.cell) + " " + stage.cell.cell + "\n";
}

}

ArcContext recorded_context(const ArcPoints& arc, const ConditionPoints& condition)
{
    return {parse_cell_pin(condition.driver), parse_cell_pin(arc.receiver)};
}

PulseBench recorded_bench(const DelayPlan& plan, std::size_t arc, const ConditionPoints& condition)
{
    const ArcBench& context = plan.benches.at(arc);
    PulseBench bench;
    bench.rung = {context.drivers.size(), condition.pre_drivers, condition.drivers};
    for (std::size_t d = 0; d < context.drivers.size(); ++d) {
        if (context.drivers[d].name() == condition.driver)
            bench.rung.driver = d;
    }
    if (bench.rung.driver == context.drivers.size())
        throw Error(plan.cell.cell + " has no driver " + condition.driver + " in its testbench");
    bench.input_capacitance = condition.input_capacitance;
    bench.receivers = condition.receivers;
    bench.top_up = condition.top_up;
    return bench;
}

int source_sense(const DelayPlan& plan, const ArcBench& bench, const Rung& rung)
{
    return plan.pre_driver.sense * bench.drivers.at(rung.driver).sense;
}

session::Job pulse_job(const Setup& setup, const DelayPlan& plan, std::size_t arc_index, const PulseBench& bench,
                       const Layout& layout, double max_step, const std::string& label)
{
    double vdd = setup.corner.vdd;
    if (arc_index >= plan.cell.arcs.size() || arc_index >= plan.benches.size())
        throw Error(label + ": " + plan.cell.cell + " has no arc " + std::to_string(arc_index));
    const ArcPlan& arc = plan.cell.arcs[arc_index];
    const ArcBench& context = plan.benches[arc_index];
    if (bench.rung.driver >= context.drivers.size() || bench.rung.pre_drivers < 1 || bench.rung.drivers < 1)
        throw Error(label + ": a testbench needs one pre-driver and one driver at least");
    if (bench.receivers < 1)
        throw Error(label + ": a testbench needs one receiver at least, and a load below it is refused");
    if (!(bench.top_up >= 0) || !(bench.input_capacitance >= 0))
        throw Error(label + ": a capacitor of the testbench is negative");
    const Stage& driver = context.drivers[bench.rung.driver];
    if (layout.source_sense != source_sense(plan, context, bench.rung))
        throw Error(label + ": the run's source is laid out for stages of the other sense");

    std::string pre_driving;
    for (int i = 1; i <= bench.rung.pre_drivers; ++i)
        pre_driving += stage_line("xpre" + std::to_string(i), plan.pre_driver, "source", "pre");
    std::string driving;
    for (int i = 1; i <= bench.rung.drivers; ++i)
        driving += stage_line("xdriver" + std::to_string(i), driver, "pre", "drive");

    // every receiver drives one more input of its own cell, whose output is open, as in a circuit
    std::string receiving;
    for (int i = 1; i <= bench.receivers; ++i) {
        std::string own = std::to_string(i);
        receiving += stage_line("xreceiver" + own, context.receiver, "out", "receiver" + own);
        receiving += stage_line("xload" + own, context.receiver, "receiver" + own, "load" + own);
    }

    std::map<std::string, std::string> nodes;
    std::string sides;
    for (const auto& [pin, level] : arc.arc.side) {
        nodes[pin] = "side_" + pin;
        sides += "vside_" + pin + " side_" + pin + " 0 " + deck_number(level ? vdd : 0.0) + "\n";
    }
    nodes[arc.arc.pin] = "drive";
    nodes[plan.cell.kit_cell.output] = "out";
    nodes["VDD"] = "supply";
    nodes["VSS"] = "ground";
    std::string ports = port_nodes(plan.cell.ports, nodes, plan.cell.cell);

    std::set<std::string> netlists;
    for (const CellPlan* used : {&plan.cell, &plan.pre_driver.cell, &driver.cell, &context.receiver.cell})
        netlists.insert(fs::absolute(used->netlist).string());
    std::string includes;
    for (const std::string& netlist : netlists)
        includes += ".include \"" + netlist + "\"\n";

    // the operating point starts from the rails that the segment starts at; from nothing it takes
    // dynamic gmin stepping, about 250 Newton iterations, which is more than a short run's transient
    const Segment& segment = layout.segment;
    double input = segment.polarity > 0 ? 0.0 : vdd;
    double pre = driver.sense > 0 ? input : vdd - input;
    double source = vdd - pre;
    double output = first_output(-segment.polarity, arc.arc.sense) > 0 ? vdd : 0.0;
    std::string nodeset = ".nodeset v(source)=" + deck_number(source) + " v(pre)=" + deck_number(pre) +
                          " v(drive)=" + deck_number(input) + " v(out)=" + deck_number(output);

    // without the receivers' outputs the operating point falls back on gmin stepping, about 250 iterations
    auto through = [&](double level, const Stage& stage) { return stage.sense > 0 ? level : vdd - level; };
    double received = through(output, context.receiver);
    for (int i = 1; i <= bench.receivers; ++i) {
        nodeset += " v(receiver" + std::to_string(i) + ")=" + deck_number(received) + " v(load" + std::to_string(i) +
                   ")=" + deck_number(through(received, context.receiver));
    }

    std::string deck = session::fill_deck(session::read_deck(setup.root / "decks" / "delay_function.sp"),
                                          {{"cell", plan.cell.cell},
                                           {"pin", arc.arc.pin},
                                           {"pre_drivers", std::to_string(bench.rung.pre_drivers)},
                                           {"pre_driver", plan.pre_driver.name()},
                                           {"drivers", std::to_string(bench.rung.drivers)},
                                           {"driver", driver.name()},
                                           {"receivers", std::to_string(bench.receivers)},
                                           {"receiver", context.receiver.name()},
                                           {"models", kit::model_card(setup.location, setup.kit, setup.corner.process).string()},
                                           {"netlists", includes},
                                           {"temperature", deck_number(setup.corner.temperature)},
                                           {"vdd", deck_number(vdd)},
                                           {"pre_driving", pre_driving},
                                           {"driving", driving},
                                           {"sides", sides},
                                           {"ports", ports},
                                           {"receiving", receiving},
                                           {"nodeset", nodeset}});

    Thresholds levels = thresholds(plan.cell.kit_cell.header);
    session::Job job;
    job.label = label;
    job.deck = deck;
    job.alters = {{"cin", deck_number(bench.input_capacitance * 1e-15)},
                  {"cload", deck_number(bench.top_up * 1e-15)},
                  {"@vsource[pwl]", layout.pwl}};
    job.step = max_step;
    job.stop = layout.stop;
    job.max_step = max_step;
    std::vector<double> watched = {levels.lower, levels.middle, levels.upper};
    std::vector<double> output_levels = watched;
    for (double level : waveform_levels) {
        double volts = level * vdd;
        bool known = false;
        for (double present : output_levels)
            known = known || std::abs(present - volts) < 1e-12;
        if (!known)
            output_levels.push_back(volts);
    }
    job.watches = {{"v(drive)", watched}, {"v(out)", output_levels}};
    job.integrals = {{"v(out)", layout.marks}};

    // the run ends 20 maximum steps after its last crossing: a step once its input has passed the far slew
    // threshold and its output the last waveform level, a pulse once its output is back across VDD/2 or
    // within 1% of its rail after the input's second crossing
    double after = tail_steps * max_step;
    double low_band = waveform_levels.front() * vdd;
    double high_band = waveform_levels.back() * vdd;
    if (segment.kind == SegmentKind::step) {
        int towards = first_output(segment.polarity, arc.arc.sense);
        session::Count input_done{"v(drive)", segment.polarity > 0 ? levels.upper : levels.lower, 1, segment.polarity};
        session::Count output_done{"v(out)", towards > 0 ? high_band : low_band, 1, towards};
        job.stops = {{{input_done, output_done}, after}, {{output_done, input_done}, after}};
    } else {
        int back = output > 0 ? 1 : -1;
        session::Count input_done{"v(drive)", levels.middle, 2, 0};
        job.stops = {{{input_done, {"v(out)", levels.middle, 1, back}}, after},
                     {{input_done, {"v(out)", output > 0 ? high_band : low_band, 1, back}}, after}};
    }
    return job;
}

}
