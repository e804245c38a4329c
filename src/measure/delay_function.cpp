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
std::vector<std::pair<double, double>> shape(const Segment& segment)
{
    // the source is inverted by the shaping stage, so a positive pulse at the DUT is a low pulse here
    double base = segment.polarity > 0 ? 1.0 : 0.0;
    double away = 1.0 - base;
    if (segment.kind == SegmentKind::step)
        return {{0, base}, {source_ramp, away}};
    if (segment.width > source_ramp)
        return {{0, base}, {source_ramp, away}, {segment.width, away}, {segment.width + source_ramp, base}};

    // narrower than the ramp: the source turns back before it reaches the other rail
    double reached = base + (away - base) * segment.width / source_ramp;
    return {{0, base}, {segment.width, reached}, {2 * segment.width, base}};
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

Layout lay_out(const Train& train, double vdd, const std::vector<double>& steps)
{
    if (!(train.gap > 0))
        throw Error("pulse train has no gap between its pulses");

    std::vector<Segment> order;
    auto add = [&](SegmentKind kind, int polarity, double width) {
        if (kind == SegmentKind::pulse && !(width > 0))
            throw Error("pulse width " + deck_number(width) + " ps is not positive");
        Segment segment;
        segment.kind = kind;
        segment.polarity = polarity;
        segment.width = width;
        order.push_back(segment);
    };
    for (const Pulse& pulse : train.positive)
        add(SegmentKind::pulse, 1, pulse.width);
    add(SegmentKind::step, 1, 0);
    for (const Pulse& pulse : train.negative)
        add(SegmentKind::pulse, -1, pulse.width);
    add(SegmentKind::step, -1, 0);

    Layout layout;
    std::vector<std::string> corners_text = {"0 " + deck_number(vdd)};
    double earliest = 5.0;
    for (Segment& segment : order) {
        std::vector<std::pair<double, double>> corners = shape(segment);
        bool placed = false;
        for (double offset : start_offsets) {
            double start = std::ceil(earliest) + offset;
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
            throw Error("no start off the step grid for a pulse of " + deck_number(segment.width) + " ps");
        for (const auto& corner : corners)
            corners_text.push_back(seconds(segment.start + corner.first) + " " + deck_number(corner.second * vdd));
        layout.marks.push_back(segment.start - 0.5);
        layout.segments.push_back(segment);
        earliest = segment.end + train.gap;
    }
    double last_step = *std::max_element(steps.begin(), steps.end());
    layout.stop = earliest + 20 * last_step;
    layout.marks.push_back(layout.stop - 10 * last_step);
    // written into the deck as continuation lines, since an alter this long would pass libngspice's command limit
    std::string pwl;
    for (std::size_t i = 0; i < corners_text.size(); ++i)
        pwl += (i % 6 == 0 ? "\n+ " : " ") + corners_text[i];
    layout.pwl = pwl;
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

TrainMeasure measure_train(const Layout& layout, const Thresholds& levels, const std::string& sense,
                           const session::Result& result)
{
    if (!result.ok)
        throw Error("pulse-train run failed: " + result.failure);
    const session::Trace& input = result.trace("v(drive)", levels.middle);
    const session::Trace& input_lower = result.trace("v(drive)", levels.lower);
    const session::Trace& input_upper = result.trace("v(drive)", levels.upper);
    const session::Trace& output = result.trace("v(out)", levels.middle);
    const session::Trace& output_lower = result.trace("v(out)", levels.lower);
    const session::Trace& output_upper = result.trace("v(out)", levels.upper);
    if (result.levels.empty() || result.levels.front().size() != layout.marks.size())
        throw Error("pulse-train run returned no output level before each segment");
    const std::vector<double>& marks = result.levels.front();

    auto slew_of = [&](const session::Trace& lower, const session::Trace& upper, int direction, double from, double to,
                       const std::string& what) {
        const session::Crossing* low = lower.first(direction, from, to);
        const session::Crossing* high = upper.first(direction, from, to);
        if (!low || !high)
            throw Error(what + " misses a slew threshold at the step from " + deck_number(from) + " ps");
        return std::abs(high->time - low->time) * levels.derate;
    };

    TrainMeasure measure;
    int input_level = -1;
    for (std::size_t i = 0; i < layout.segments.size(); ++i) {
        const Segment& segment = layout.segments[i];
        double from = segment.start;
        double to = i + 1 < layout.segments.size() ? layout.segments[i + 1].start : layout.stop;
        std::string where = (segment.kind == SegmentKind::step ? "step" : "pulse of " + deck_number(segment.width) + " ps") +
                            " at " + deck_number(segment.start) + " ps";

        // the output must sit at its rail before every segment
        int output_level = first_output(input_level, sense);
        double rail = output_level > 0 ? levels.vdd : 0.0;
        measure.worst_unsettled = std::max(measure.worst_unsettled, std::abs(marks[i] - rail));

        std::vector<const session::Crossing*> in = crossings_in(input, from, to);
        std::vector<const session::Crossing*> out = crossings_in(output, from, to);
        int in_first = segment.polarity;
        int out_first = first_output(segment.polarity, sense);

        if (segment.kind == SegmentKind::step) {
            if (in.size() != 1 || out.size() != 1 || in[0]->direction != in_first || out[0]->direction != out_first)
                throw Error("settled " + where + " gives " + std::to_string(in.size()) + " input and " +
                            std::to_string(out.size()) + " output crossings, not one each in its direction");
            StepMeasure step;
            step.input_direction = in_first;
            step.delay = out[0]->time - in[0]->time;
            step.input_slew = slew_of(input_lower, input_upper, in_first, from, to, "input of " + where);
            step.output_slew = slew_of(output_lower, output_upper, out_first, from, to, "output of " + where);

            // levels before the threshold take their last crossing ahead of it, later levels their first
            // after it, so a kick the wrong way at the start or a slow tail still gives one time a level
            double middle_time = out[0]->time;
            for (double level : waveform_levels) {
                double volts = (out_first > 0 ? level : 1 - level) * levels.vdd;
                const session::Trace& trace = result.trace("v(out)", volts);
                const session::Crossing* found = level < 0.5 ? trace.last(out_first, from, middle_time)
                                                             : trace.first(out_first, middle_time, to);
                if (!found)
                    throw Error("output of " + where + " does not reach " + deck_number(level) + " of its swing");
                step.waveform.push_back(found->time - in[0]->time);
            }
            measure.steps.push_back(step);
            input_level = segment.polarity;
            continue;
        }

        PulseMeasure pulse;
        pulse.polarity = segment.polarity;
        pulse.width = segment.width;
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
            pulse.time = in[1]->time - out[0]->time;
            pulse.delay = out[1]->time - in[1]->time;
            pulse.output_width = out[1]->time - out[0]->time;
        } else if (!out.empty()) {
            throw Error(where + " crosses the output threshold " + std::to_string(out.size()) + " times");
        }
        measure.pulses.push_back(pulse);
    }
    return measure;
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
        if (!probe.survived)
            low_ = std::max(low_, probe.width);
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
    // offset or beyond; closer pairs give slopes of numerical noise, since T near the edge scatters by
    // up to 0.2 ps from one train to the next
    double slope = 1;
    for (const Probe& probe : survivors_) {
        if (probe.width >= edge_.width + first_offset - 1e-12) {
            slope = std::max(slope, (probe.time - edge_.time) / (probe.width - edge_.width));
            break;
        }
    }
    span_ = (high_ - low_) * slope;
    done_ = span_ < search_span_limit;
    if (!done_ && runs_ >= search_run_limit)
        throw Error("cancellation edge not within " + deck_number(search_span_limit) + " ps in T after " +
                    std::to_string(runs_) + " runs (bracket " + deck_number(low_) + " to " + deck_number(high_) +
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

DelayPlan plan_delay_function(const Setup& setup, const std::string& cell, const DelayFunctionConfig& config)
{
    DelayPlan plan;
    plan.cell = plan_cell(setup, cell, {});
    kit::CellName name = kit::parse_cell_name(setup.kit, cell);
    plan.shaper = "INVx2_" + cell.substr(cell.find('_') + 1);
    kit::CellName shaper = kit::parse_cell_name(setup.kit, plan.shaper);
    if (shaper.flavour != name.flavour)
        throw Error(cell + ": its shaping stage " + plan.shaper + " is of another flavour");
    plan.shaper_netlist = kit::write_netlist(kit::spice_netlist(setup.location, setup.kit, name.flavour), plan.shaper,
                                             setup.build / "netlists");
    plan.shaper_ports = subckt_ports(read_text(plan.shaper_netlist), plan.shaper);
    plan.slews = config.slews;
    auto loads = config.loads.find(cell);
    if (loads == config.loads.end())
        throw Error(cell + " has no load grid for its delay functions");
    plan.loads = loads->second;
    plan.off_grid.assign(plan.cell.arcs.size(), {last_cell_centre(plan.slews, plan.loads)});
    plan.held_out_seed = config.held_out_seed;
    return plan;
}

session::Job train_job(const Setup& setup, const DelayPlan& plan, const ArcPlan& arc, const TrainSetup& train,
                       const Layout& layout, double max_step, const std::string& label)
{
    double vdd = setup.corner.vdd;
    if (train.shapers < 1)
        throw Error(label + ": a pulse train needs one shaping stage at least");

    std::map<std::string, std::string> shaper_nodes = {{"A", "source"}, {"Y", "drive"}, {"VDD", "supply"}, {"VSS", "ground"}};
    std::string shaper_ports = port_nodes(plan.shaper_ports, shaper_nodes, plan.shaper);
    std::string shaping;
    for (int i = 1; i <= train.shapers; ++i)
        shaping += "xshape" + std::to_string(i) + " " + shaper_ports + " " + plan.shaper + "\n";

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

    std::set<std::string> netlists = {fs::absolute(plan.cell.netlist).string(), fs::absolute(plan.shaper_netlist).string()};
    std::string includes;
    for (const std::string& netlist : netlists)
        includes += ".include \"" + netlist + "\"\n";

    std::string deck = session::fill_deck(session::read_deck(setup.root / "decks" / "delay_function.sp"),
                                          {{"cell", plan.cell.cell},
                                           {"pin", arc.arc.pin},
                                           {"shapers", std::to_string(train.shapers)},
                                           {"shaper", plan.shaper},
                                           {"models", kit::model_card(setup.location, setup.kit, setup.corner.process).string()},
                                           {"netlists", includes},
                                           {"temperature", deck_number(setup.corner.temperature)},
                                           {"vdd", deck_number(vdd)},
                                           {"shaping", shaping},
                                           {"pwl", layout.pwl},
                                           {"sides", sides},
                                           {"ports", ports}});

    Thresholds levels = thresholds(plan.cell.kit_cell.header);
    session::Job job;
    job.label = label;
    job.deck = deck;
    job.alters = {{"cin", deck_number(train.input_capacitance * 1e-15)}, {"cload", deck_number(train.load * 1e-15)}};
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
    return job;
}

}
