#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <optional>

#include "error.h"
#include "measure/delay_function.h"
#include "session/worker.h"

namespace cuvol::measure {

namespace {

constexpr double slew_tolerance = 0.01;
constexpr int calibration_limit = 12;
constexpr double unsettled_share = 0.005;

// slope of the input slew against the added capacitor for one driving INVx2, a first guess only
constexpr double slew_per_femtofarad = 3.5;

std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// the median time of each level over the settled edges, kept strictly increasing
std::vector<double> median_waveform(const std::vector<std::vector<double>>& waveforms)
{
    if (waveforms.empty())
        throw Error("no settled edge to take the output waveform from");
    std::vector<double> times;
    for (std::size_t level = 0; level < waveform_levels.size(); ++level) {
        std::vector<double> values;
        for (const std::vector<double>& waveform : waveforms) {
            if (waveform.size() != waveform_levels.size())
                throw Error("a settled waveform has " + std::to_string(waveform.size()) + " levels, not " +
                            std::to_string(waveform_levels.size()));
            values.push_back(waveform[level]);
        }
        double time = median(values);
        if (!times.empty())
            time = std::max(time, times.back() + 1e-6);
        times.push_back(time);
    }
    return times;
}

std::string edge_name(int direction)
{
    return direction > 0 ? "rise" : "fall";
}

struct Pending {
    double width = 0;
    double offset = 0;
    bool training = true;
};

struct Side {
    int polarity = 1;
    std::optional<EdgeSearch> search;
    std::vector<Point> search_points;
    std::vector<double> cancelled;
    std::vector<double> offsets;
    std::vector<Pending> pending;
    std::vector<Point> training;
    std::vector<Point> held_out;
    int extensions = 0;
};

struct Wanted {
    SegmentKind kind = SegmentKind::pulse;
    int polarity = 1;
    double width = 0;
    double window = 0;
    bool doubled = false;
    bool done = false;
    Layout layout;
    RunMeasure measure;
};

// the latest crossing of the DUT's input or output threshold inside the run
double last_crossing(const session::Result& result, const Thresholds& levels)
{
    double last = 0;
    for (const char* vector : {"v(drive)", "v(out)"}) {
        for (const session::Crossing& crossing : result.trace(vector, levels.middle).crossings)
            last = std::max(last, crossing.time);
    }
    return last;
}

class ConditionRun {
public:
    ConditionRun(const Setup& setup, const DelayPlan& plan, std::size_t arc, const std::string& role, double slew,
                 double load, unsigned tag)
        : setup_(setup), plan_(plan), arc_(arc), tag_(tag), rungs_(driver_rungs(plan.benches.at(arc)))
    {
        points_.role = role;
        points_.slew = slew;
        points_.load = load;
        LoadMakeup makeup = load_makeup(plan.benches[arc].receiver_load, load, plan.whole_receivers);
        bench_.receivers = makeup.receivers;
        bench_.top_up = makeup.top_up;
        bench_.rung = rungs_.front();
        points_.receivers = makeup.receivers;
        points_.top_up = makeup.top_up;
        points_.load_rise = makeup.rise;
        points_.load_fall = makeup.fall;
        levels_ = thresholds(plan.cell.kit_cell.header);
        sides_[0].polarity = 1;
        sides_[1].polarity = -1;
        double first_window = 40.0 + 3.0 * slew + 25.0 * load;
        want_steps(first_window, first_window);
    }

    bool done() const { return phase_ == Phase::done; }
    const ConditionPoints& points() const { return points_; }
    const std::vector<RunRecord>& records() const { return records_; }
    const std::string& positive_deck() const { return positive_deck_; }
    const std::string& negative_deck() const { return negative_deck_; }
    std::string name() const
    {
        return plan_.cell.cell + "/" + arc().arc.pin + " slew=" + number(points_.slew) + " load=" + number(points_.load);
    }

    std::vector<session::Job> next()
    {
        std::vector<session::Job> jobs;
        sent_.clear();
        double max_step = setup_.max_step;
        for (std::size_t i = 0; i < wanted_.size(); ++i) {
            Wanted& run = wanted_[i];
            if (run.done)
                continue;
            run.layout = lay_out(run.kind, run.polarity, run.width, run.window, setup_.corner.vdd, {max_step, max_step / 10},
                                 source_sense(plan_, plan_.benches[arc_], bench_.rung));
            std::string what = run.kind == SegmentKind::step
                                   ? std::string(run.polarity > 0 ? "rising" : "falling") + " step"
                                   : std::string(run.polarity > 0 ? "positive" : "negative") + " pulse " + number(run.width) + " ps";
            jobs.push_back(pulse_job(setup_, plan_, arc_, bench_, run.layout, max_step,
                                     name() + " " + what + (run.doubled ? " (window doubled)" : "")));

            // a repeat runs its whole doubled window, so that a stop rule met too soon cannot end it again
            if (run.doubled)
                jobs.back().stops.clear();
            sent_.push_back(i);
        }
        for (std::size_t j = 0; j < jobs.size(); ++j) {
            const Wanted& run = wanted_[sent_[j]];
            if (run.kind == SegmentKind::pulse)
                (run.polarity > 0 ? positive_deck_ : negative_deck_) = jobs[j].deck;
        }
        return jobs;
    }

    void take(const std::vector<session::Result>& results)
    {
        if (results.size() != sent_.size())
            throw Error(name() + ": " + std::to_string(results.size()) + " results for " + std::to_string(sent_.size()) +
                        " runs");
        for (std::size_t j = 0; j < results.size(); ++j) {
            const session::Result& result = results[j];
            Wanted& run = wanted_[sent_[j]];
            ++points_.runs;
            points_.seconds += result.seconds;
            points_.time_points += result.points;
            if (result.retried)
                ++points_.retried;
            if (!result.ok)
                throw Error(name() + ": " + result.failure);

            RunMeasure measure;
            try {
                measure = measure_run(run.layout, levels_, arc().arc.sense, result);
            } catch (const Error& failure) {
                throw Error(name() + " run " + std::to_string(points_.runs) + ": " + failure.what());
            }
            records_.push_back({result.key, run.kind, run.polarity, run.width, run.window, run.layout.stop, run.layout.pwl,
                                result.points, result.seconds, run.doubled, measure.complete,
                                last_crossing(result, levels_)});
            if (measure.unsettled > unsettled_share * levels_.vdd)
                throw Error(name() + ": the output is " + number(measure.unsettled) +
                            " V from its rail before the segment, so the run does not start settled");
            double repeat = 0;
            try {
                repeat = repeat_window(measure, run.window, run.doubled);
            } catch (const Error& failure) {
                throw Error(name() + ": " + failure.what());
            }
            if (repeat > 0) {
                run.window = repeat;
                run.doubled = true;
                ++points_.doubled;
                continue;
            }
            run.measure = measure;
            run.done = true;
        }
        for (const Wanted& run : wanted_) {
            if (!run.done)
                return;
        }
        try {
            advance();
        } catch (const Error& failure) {
            throw Error(name() + ": " + failure.what());
        }
    }

private:
    enum class Phase { calibrate, search, place, done };

    struct Settled {
        std::vector<double> delays;
        std::vector<double> output_slews;
        std::vector<double> input_slews;
        std::vector<double> lags;
        std::vector<std::vector<double>> waveforms;
    };

    const ArcPlan& arc() const { return plan_.cell.arcs[arc_]; }

    int edge_of(int polarity) const { return -first_output(polarity, arc().arc.sense); }

    Settled& settled_of(int edge) { return edge > 0 ? rise_ : fall_; }

    void want_steps(double rise_window, double fall_window)
    {
        wanted_.clear();
        for (int polarity : {1, -1}) {
            Wanted run;
            run.kind = SegmentKind::step;
            run.polarity = polarity;
            run.window = polarity > 0 ? rise_window : fall_window;
            wanted_.push_back(run);
        }
    }

    void want_pulse(int polarity, double width)
    {
        // the second input edge crosses one lag after the source turns, and the output reaches
        // the last waveform level by the settled waveform's time after that
        int edge = edge_of(polarity);
        const Settled& settled = edge > 0 ? rise_ : fall_;
        Wanted run;
        run.polarity = polarity;
        run.width = width;
        run.window = median(settled.lags) + median_waveform(settled.waveforms).back() + tail_steps * setup_.max_step;
        wanted_.push_back(run);
    }

    std::vector<PulseMeasure> pulses_of(int polarity) const
    {
        std::vector<PulseMeasure> pulses;
        for (const Wanted& run : wanted_) {
            if (run.kind == SegmentKind::pulse && run.polarity == polarity)
                pulses.push_back(run.measure.pulse);
        }
        return pulses;
    }

    // a pulse whose first output crossing comes before its source turns back is a settled edge too
    void keep_first_edges()
    {
        for (const Wanted& run : wanted_) {
            const PulseMeasure& pulse = run.measure.pulse;
            if (run.kind == SegmentKind::pulse && pulse.survived && pulse.settled_first)
                settled_of(first_output(pulse.polarity, arc().arc.sense)).delays.push_back(pulse.first_delay);
        }
    }

    void advance()
    {
        if (phase_ == Phase::calibrate) {
            calibrate();
            return;
        }
        keep_first_edges();
        if (phase_ == Phase::search) {
            for (Side& side : sides_)
                take_search(side, pulses_of(side.polarity));
            wanted_.clear();
            if (sides_[0].search->done() && sides_[1].search->done())
                start_placement();
            else
                want_search();
            return;
        }
        for (Side& side : sides_)
            take_placement(side, pulses_of(side.polarity));
        if (sides_[0].pending.empty() && sides_[1].pending.empty())
            finish_placement();
        else
            want_placement();
    }

    double settled_estimate() const
    {
        return std::max(median(rise_.delays), median(fall_.delays));
    }

    double input_slew_estimate() const
    {
        return std::max(median(rise_.input_slews), median(fall_.input_slews));
    }

    void calibrate()
    {
        ++points_.calibration_runs;
        int limit = calibration_limit + static_cast<int>(rungs_.size());
        if (points_.calibration_runs > limit)
            throw Error("input slew not calibrated within " + std::to_string(limit) + " rounds");
        double rise = 0;
        double fall = 0;
        double rise_reach = 0;
        double fall_reach = 0;
        for (const Wanted& run : wanted_) {
            const StepMeasure& step = run.measure.step;
            double reach = step.lag + step.waveform.back();
            if (step.input_direction > 0) {
                rise = step.input_slew;
                rise_reach = reach;
            } else {
                fall = step.input_slew;
                fall_reach = reach;
            }
        }
        double slew = (rise + fall) / 2;
        double target = points_.slew;
        double tail = tail_steps * setup_.max_step;

        // the fewest pre-drivers and drivers that are fast enough, then a capacitor for the rest
        if (bench_.input_capacitance == 0 && slew > target * (1 + slew_tolerance)) {
            if (rung_ + 1 >= rungs_.size())
                throw Error("the fastest driver, " + std::to_string(bench_.rung.pre_drivers) + " " +
                            plan_.pre_driver.name() + " into " + std::to_string(bench_.rung.drivers) + " " +
                            plan_.benches[arc_].drivers[bench_.rung.driver].name() + ", gives " + number(slew) +
                            " ps, slower than the condition");
            bench_.rung = rungs_[++rung_];
            samples_.clear();
            want_steps(2 * rise_reach + tail, 2 * fall_reach + tail);
            return;
        }
        samples_.push_back({bench_.input_capacitance, slew});
        if (std::abs(slew - target) <= slew_tolerance * target) {
            points_.driver = plan_.benches[arc_].drivers[bench_.rung.driver].name();
            points_.pre_drivers = bench_.rung.pre_drivers;
            points_.drivers = bench_.rung.drivers;
            points_.input_capacitance = bench_.input_capacitance;
            points_.input_rise_slew = rise;
            points_.input_fall_slew = fall;
            keep_steps();
            start_search();
            return;
        }

        double slope = slew_per_femtofarad / bench_.rung.drivers;
        if (samples_.size() >= 2) {
            const auto& a = samples_[samples_.size() - 2];
            const auto& b = samples_.back();
            if (std::abs(b.first - a.first) > 1e-9 && (b.second - a.second) / (b.first - a.first) > 0)
                slope = (b.second - a.second) / (b.first - a.first);
        }
        bench_.input_capacitance = std::max(0.0, bench_.input_capacitance + (target - slew) / slope);
        want_steps(2 * rise_reach + tail, 2 * fall_reach + tail);
    }

    void keep_steps()
    {
        for (const Wanted& run : wanted_) {
            const StepMeasure& step = run.measure.step;
            Settled& settled = settled_of(first_output(step.input_direction, arc().arc.sense));
            settled.delays.push_back(step.delay);
            settled.output_slews.push_back(step.output_slew);
            settled.input_slews.push_back(step.input_slew);
            settled.lags.push_back(step.lag);
            settled.waveforms.push_back(step.waveform);
        }
    }

    void start_search()
    {
        phase_ = Phase::search;
        double first = 3 * (settled_estimate() + input_slew_estimate());
        for (Side& side : sides_)
            side.search.emplace(first);
        want_search();
    }

    void want_search()
    {
        wanted_.clear();
        for (Side& side : sides_) {
            for (double width : side.search->widths())
                want_pulse(side.polarity, width);
        }
    }

    void take_search(Side& side, const std::vector<PulseMeasure>& pulses)
    {
        if (side.search->done()) {
            if (!pulses.empty())
                throw Error("pulses after the search converged");
            return;
        }
        std::vector<Probe> probes;
        for (const PulseMeasure& pulse : pulses) {
            Probe probe;
            probe.width = pulse.width;
            probe.reached = pulse.input_crossed;
            probe.survived = pulse.survived;
            probe.time = pulse.time;
            probe.output_width = pulse.output_width;
            probes.push_back(probe);
            if (pulse.survived)
                side.search_points.push_back({pulse.width, 0, pulse.time, pulse.delay});
            else
                side.cancelled.push_back(pulse.width);
        }
        side.search->take(probes);
    }

    void start_placement()
    {
        phase_ = Phase::place;
        double limit = 6 * settled_estimate();
        for (Side& side : sides_) {
            side.offsets = training_offsets(limit);
            queue(side, 0);
        }
        want_placement();
    }

    void want_placement()
    {
        wanted_.clear();
        for (Side& side : sides_) {
            for (const Pending& pending : side.pending)
                want_pulse(side.polarity, pending.width);
        }
    }

    // queue the training offsets from index first on, with one held-out width in each new interval
    void queue(Side& side, std::size_t first)
    {
        unsigned tag = tag_ * 2 + (side.polarity > 0 ? 0 : 1);
        std::vector<double> held = held_out_offsets(side.offsets, plan_.held_out_seed, tag);
        double edge = side.search->high();
        for (std::size_t i = first; i < side.offsets.size(); ++i) {
            side.pending.push_back({edge + side.offsets[i], side.offsets[i], true});
            side.pending.push_back({edge + held[i], held[i], false});
        }
    }

    void take_placement(Side& side, const std::vector<PulseMeasure>& pulses)
    {
        if (pulses.size() != side.pending.size())
            throw Error(std::to_string(pulses.size()) + " placement pulses measured for " +
                        std::to_string(side.pending.size()) + " queued");
        for (std::size_t i = 0; i < pulses.size(); ++i) {
            const Pending& pending = side.pending[i];
            const PulseMeasure& pulse = pulses[i];
            if (std::abs(pulse.width - pending.width) > 1e-9)
                throw Error("placement pulses came back out of order");
            if (!pulse.survived)
                throw Error("a pulse at " + number(pending.offset) + " ps above the narrowest survivor is cancelled");
            Point point{pulse.width, pending.offset, pulse.time, pulse.delay};
            (pending.training ? side.training : side.held_out).push_back(point);
        }
        side.pending.clear();

        // extend the training widths until the widest is settled
        double settled = median(settled_of(edge_of(side.polarity)).delays);
        bool reached = false;
        for (const Point& point : side.training)
            reached = reached || std::abs(point.delay - settled) <= settled_within;
        if (!reached && side.extensions < extension_limit) {
            ++side.extensions;
            std::size_t first = side.offsets.size();
            side.offsets = training_offsets(side.offsets.back() * 4);
            queue(side, first);
        }
    }

    void finish_placement()
    {
        for (Side& side : sides_) {
            int edge = edge_of(side.polarity);
            const Settled& own = edge > 0 ? rise_ : fall_;
            std::vector<double> surviving;
            for (const std::vector<Point>* list : {&side.search_points, &side.training, &side.held_out}) {
                for (const Point& point : *list)
                    surviving.push_back(point.delay);
            }
            Selection selection = select(own.delays, surviving);

            // training stops at the first settled point, and held-out widths end with it
            std::sort(side.training.begin(), side.training.end(), [](const Point& a, const Point& b) { return a.offset < b.offset; });
            std::sort(side.held_out.begin(), side.held_out.end(), [](const Point& a, const Point& b) { return a.offset < b.offset; });
            // a direction that has not settled by the last extension keeps every point and says so
            std::size_t kept = side.training.size();
            bool settles = false;
            for (std::size_t i = 0; i < side.training.size() && !settles; ++i) {
                if (std::abs(side.training[i].delay - selection.settled) <= settled_within) {
                    kept = i + 1;
                    settles = true;
                }
            }
            side.training.resize(kept);
            double last = side.training.back().offset;
            side.held_out.erase(std::remove_if(side.held_out.begin(), side.held_out.end(),
                                               [last](const Point& point) { return point.offset > last; }),
                                side.held_out.end());

            DirectionPoints& direction = edge > 0 ? points_.rise : points_.fall;
            direction.edge = edge_name(edge);
            direction.polarity = side.polarity;
            direction.settled_delay = selection.settled;
            direction.settled_spread = selection.spread;
            direction.settled_edges = static_cast<int>(own.delays.size());
            direction.settles = settles;
            direction.output_slew = median(own.output_slews);
            direction.input_slew = median(own.input_slews);
            direction.input_lag = median(own.lags);
            direction.minimum_delay = selection.minimum;
            direction.edge_time = side.search->edge().time;
            direction.bracket_low = side.search->low();
            direction.bracket_high = side.search->high();
            direction.bracket_span = side.search->span();
            direction.edge_output_width = side.search->edge().output_width;
            direction.search_runs = side.search->runs();
            direction.search_noise = side.search->noise();
            direction.search = side.search_points;
            direction.cancelled = side.cancelled;
            std::sort(direction.cancelled.begin(), direction.cancelled.end());
            direction.training = side.training;
            direction.held_out = side.held_out;
            direction.waveform = median_waveform(own.waveforms);
        }
        wanted_.clear();
        phase_ = Phase::done;
    }

    const Setup& setup_;
    const DelayPlan& plan_;
    std::size_t arc_;
    unsigned tag_;
    Phase phase_ = Phase::calibrate;
    Thresholds levels_;
    std::vector<Rung> rungs_;
    std::size_t rung_ = 0;
    PulseBench bench_;
    ConditionPoints points_;
    std::vector<std::pair<double, double>> samples_;
    std::vector<Wanted> wanted_;
    std::vector<std::size_t> sent_;
    std::vector<RunRecord> records_;
    std::string positive_deck_;
    std::string negative_deck_;
    Settled rise_;
    Settled fall_;
    Side sides_[2];
};

// every condition advances one round at a time, and the runs of a round share the pool
void run_conditions(std::vector<std::unique_ptr<ConditionRun>>& runs, const session::PoolOptions& options)
{
    session::Pool pool(options);
    for (;;) {
        std::vector<session::Job> jobs;
        std::vector<std::pair<std::size_t, std::size_t>> spans;
        for (std::size_t i = 0; i < runs.size(); ++i) {
            if (runs[i]->done())
                continue;
            std::vector<session::Job> own = runs[i]->next();
            if (own.empty())
                throw Error(runs[i]->name() + " has no run to make and is not done");
            spans.push_back({i, jobs.size()});
            jobs.insert(jobs.end(), own.begin(), own.end());
        }
        if (jobs.empty())
            break;
        std::vector<session::Result> results = pool.run(jobs);
        for (std::size_t s = 0; s < spans.size(); ++s) {
            std::size_t from = spans[s].second;
            std::size_t to = s + 1 < spans.size() ? spans[s + 1].second : results.size();
            runs[spans[s].first]->take(std::vector<session::Result>(results.begin() + static_cast<long>(from),
                                                                    results.begin() + static_cast<long>(to)));
        }
    }
}

unsigned condition_tag(std::size_t cell, std::size_t arc, std::size_t slew, std::size_t load)
{
    return static_cast<unsigned>((cell * 64 + arc) * 4096 + slew * 64 + load);
}

}

CellPoints cell_points(const Setup& setup, const DelayPlan& plan)
{
    CellPoints cell;
    cell.cell = plan.cell.cell;
    cell.output = plan.cell.kit_cell.output;
    cell.corner = setup.corner.name;
    cell.vdd = setup.corner.vdd;
    cell.temperature = setup.corner.temperature;
    cell.max_step = setup.max_step;
    cell.pre_driver = plan.pre_driver.name();
    cell.whole_receivers = plan.whole_receivers;
    cell.held_out_seed = plan.held_out_seed;
    return cell;
}

std::vector<CellPoints> extract_cells(const Setup& setup, const std::vector<DelayPlan>& plans,
                                      const std::map<std::string, std::vector<PinLoad>>& pins,
                                      const std::filesystem::path& executable)
{
    std::vector<CellPoints> cells;
    std::vector<std::unique_ptr<ConditionRun>> runs;
    struct Owner {
        std::size_t cell;
        std::size_t arc;
        bool grid;
    };
    std::vector<Owner> owners;

    for (std::size_t c = 0; c < plans.size(); ++c) {
        const DelayPlan& plan = plans[c];
        CellPoints cell = cell_points(setup, plan);
        auto found = pins.find(plan.cell.cell);
        if (found == pins.end())
            throw Error(plan.cell.cell + " has no delay-equivalent pin loads");
        cell.pins = found->second;

        for (std::size_t a = 0; a < plan.cell.arcs.size(); ++a) {
            const std::vector<double>& loads = plan.benches.at(a).loads;
            ArcPoints arc;
            arc.arc = plan.cell.arcs[a].arc;
            arc.receiver = plan.benches[a].receiver.name();
            arc.slews = plan.slews;
            arc.loads = loads;
            cell.arcs.push_back(arc);

            // the heaviest and the lightest condition go first
            std::vector<std::pair<std::size_t, std::size_t>> order = {{plan.slews.size() - 1, loads.size() - 1}, {0, 0}};
            for (std::size_t s = 0; s < plan.slews.size(); ++s) {
                for (std::size_t l = 0; l < loads.size(); ++l) {
                    if (std::find(order.begin(), order.end(), std::make_pair(s, l)) == order.end())
                        order.push_back({s, l});
                }
            }
            for (const auto& [s, l] : order) {
                runs.push_back(std::make_unique<ConditionRun>(setup, plan, a, "grid", plan.slews[s], loads[l],
                                                              condition_tag(c, a, s, l)));
                owners.push_back({c, a, true});
            }
            if (plan.off_grid.size() != plan.cell.arcs.size())
                throw Error(plan.cell.cell + ": the off-grid conditions do not match its arcs");
            for (std::size_t o = 0; o < plan.off_grid[a].size(); ++o) {
                const OffGridCondition& off = plan.off_grid[a][o];
                runs.push_back(std::make_unique<ConditionRun>(setup, plan, a, off.role, off.slew, off.load,
                                                              condition_tag(c, a, 63, o)));
                owners.push_back({c, a, false});
            }
        }
        cells.push_back(cell);
    }

    run_conditions(runs, pool_options(setup, executable));
    for (std::size_t i = 0; i < runs.size(); ++i) {
        ArcPoints& arc = cells[owners[i].cell].arcs[owners[i].arc];
        (owners[i].grid ? arc.conditions : arc.off_grid).push_back(runs[i]->points());
    }
    return cells;
}

ConditionRuns extract_condition(const Setup& setup, const DelayPlan& plan, const ConditionChoice& choice,
                                const std::filesystem::path& executable)
{
    if (choice.arc >= plan.cell.arcs.size())
        throw Error(plan.cell.cell + " has no arc " + std::to_string(choice.arc));

    // the same seed tag as in the whole extraction, so the held-out widths agree
    unsigned tag = condition_tag(choice.cell_index, choice.arc, choice.slew_index, choice.load_index);
    std::vector<std::unique_ptr<ConditionRun>> runs;
    runs.push_back(std::make_unique<ConditionRun>(setup, plan, choice.arc, choice.role, choice.slew, choice.load, tag));
    session::PoolOptions options = pool_options(setup, executable);
    run_conditions(runs, options);

    ConditionRuns result;
    result.points = runs.front()->points();
    result.runs = runs.front()->records();
    result.positive_deck = runs.front()->positive_deck();
    result.negative_deck = runs.front()->negative_deck();
    return result;
}

}
