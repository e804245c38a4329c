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
constexpr int most_shapers = 8;
constexpr int calibration_limit = 12;
constexpr double unsettled_share = 0.005;
constexpr int pulses_per_run = 8;

// slope of the input slew against the added capacitor for one shaping INVx2, a first guess only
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
    std::vector<double> offsets;
    std::vector<Pending> pending;
    std::vector<Point> training;
    std::vector<Point> held_out;
    int extensions = 0;
};

class ConditionRun {
public:
    ConditionRun(const Setup& setup, const DelayPlan& plan, std::size_t arc, const std::string& role, double slew,
                 double load, unsigned tag)
        : setup_(setup), plan_(plan), arc_(arc), tag_(tag)
    {
        points_.role = role;
        points_.slew = slew;
        points_.load = load;
        train_.load = load;
        levels_ = thresholds(plan.cell.kit_cell.header);
        window_ = 40.0 + 3.0 * slew + 25.0 * load;
        sides_[0].polarity = 1;
        sides_[1].polarity = -1;
    }

    bool done() const { return phase_ == Phase::done; }
    const ConditionPoints& points() const { return points_; }
    std::string name() const
    {
        return plan_.cell.cell + "/" + arc().arc.pin + " slew=" + number(points_.slew) + " load=" + number(points_.load);
    }

    session::Job next()
    {
        Train train;
        if (phase_ == Phase::calibrate) {
            train.gap = window_;
        } else {
            train.gap = points_.gap;
            for (Side& side : sides_) {
                std::vector<Pulse>& list = side.polarity > 0 ? train.positive : train.negative;
                if (phase_ == Phase::search) {
                    for (double width : side.search->widths())
                        list.push_back({side.polarity, width});
                } else {
                    for (std::size_t i = 0; i < side.pending.size() && i < static_cast<std::size_t>(pulses_per_run); ++i)
                        list.push_back({side.polarity, side.pending[i].width});
                }
            }
        }
        layout_ = lay_out(train, setup_.corner.vdd, {setup_.max_step, setup_.max_step / 10});
        return train_job(setup_, plan_, arc(), train_, layout_, setup_.max_step,
                         name() + " run " + std::to_string(points_.runs + 1));
    }

    void take(const session::Result& result)
    {
        ++points_.runs;
        points_.seconds += result.seconds;
        points_.time_points += result.points;
        if (result.retried)
            ++points_.retried;
        if (!result.ok)
            throw Error(name() + ": " + result.failure);
        try {
            absorb(measure_train(layout_, levels_, arc().arc.sense, result));
        } catch (const Error& failure) {
            throw Error(name() + " run " + std::to_string(points_.runs) + ": " + failure.what());
        }
    }

private:
    enum class Phase { calibrate, search, place, done };

    void absorb(const TrainMeasure& measure)
    {
        if (phase_ == Phase::calibrate) {
            calibrate(measure);
            return;
        }
        if (measure.worst_unsettled > unsettled_share * levels_.vdd)
            throw Error("the output is " + number(measure.worst_unsettled) +
                        " V from its rail before a pulse, so the pulses are not settled");
        keep_steps(measure);

        std::size_t counted = 0;
        for (Side& side : sides_) {
            std::vector<PulseMeasure> mine;
            for (const PulseMeasure& pulse : measure.pulses) {
                if (pulse.polarity == side.polarity)
                    mine.push_back(pulse);
            }
            counted += mine.size();
            if (phase_ == Phase::search)
                take_search(side, mine);
            else
                take_placement(side, mine);
        }
        if (counted != measure.pulses.size())
            throw Error("a pulse of the train belongs to no direction");

        if (phase_ == Phase::search && sides_[0].search->done() && sides_[1].search->done())
            start_placement();
        else if (phase_ == Phase::place && sides_[0].pending.empty() && sides_[1].pending.empty())
            finish_placement();
    }

    const ArcPlan& arc() const { return plan_.cell.arcs[arc_]; }

    int edge_of(int polarity) const { return -first_output(polarity, arc().arc.sense); }

    void keep_steps(const TrainMeasure& measure)
    {
        for (const StepMeasure& step : measure.steps) {
            int output = first_output(step.input_direction, arc().arc.sense);
            Settled& settled = output > 0 ? rise_ : fall_;
            settled.delays.push_back(step.delay);
            settled.output_slews.push_back(step.output_slew);
            settled.input_slews.push_back(step.input_slew);
            settled.waveforms.push_back(step.waveform);
        }
    }

    double settled_estimate() const
    {
        return std::max(median(rise_.delays), median(fall_.delays));
    }

    double input_slew_estimate() const
    {
        return std::max(median(rise_.input_slews), median(fall_.input_slews));
    }

    void calibrate(const TrainMeasure& measure)
    {
        ++points_.calibration_runs;
        if (points_.calibration_runs > calibration_limit)
            throw Error("input slew not calibrated within " + std::to_string(calibration_limit) + " runs");
        if (measure.worst_unsettled > unsettled_share * levels_.vdd) {
            window_ *= 2;
            return;
        }
        double rise = 0;
        double fall = 0;
        for (const StepMeasure& step : measure.steps)
            (step.input_direction > 0 ? rise : fall) = step.input_slew;
        double slew = (rise + fall) / 2;
        double target = points_.slew;

        if (train_.input_capacitance == 0 && slew > target * (1 + slew_tolerance)) {
            if (train_.shapers >= most_shapers)
                throw Error(std::to_string(most_shapers) + " shaping stages give " + number(slew) +
                            " ps, slower than the condition");
            ++train_.shapers;
            samples_.clear();
            return;
        }
        samples_.push_back({train_.input_capacitance, slew});
        if (std::abs(slew - target) <= slew_tolerance * target) {
            points_.shapers = train_.shapers;
            points_.input_capacitance = train_.input_capacitance;
            points_.input_rise_slew = rise;
            points_.input_fall_slew = fall;
            keep_steps(measure);
            points_.gap = std::ceil(10 * settled_estimate() + 2.5 * input_slew_estimate());
            start_search();
            return;
        }

        double slope = slew_per_femtofarad / train_.shapers;
        if (samples_.size() >= 2) {
            const auto& a = samples_[samples_.size() - 2];
            const auto& b = samples_.back();
            if (std::abs(b.first - a.first) > 1e-9 && (b.second - a.second) / (b.first - a.first) > 0)
                slope = (b.second - a.second) / (b.first - a.first);
        }
        train_.input_capacitance = std::max(0.0, train_.input_capacitance + (target - slew) / slope);
    }

    void start_search()
    {
        phase_ = Phase::search;
        double first = 3 * (settled_estimate() + input_slew_estimate());
        for (Side& side : sides_)
            side.search.emplace(first);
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
            probe.survived = pulse.survived;
            probe.time = pulse.time;
            probe.output_width = pulse.output_width;
            probes.push_back(probe);
            if (pulse.survived)
                side.search_points.push_back({pulse.width, 0, pulse.time, pulse.delay});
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
        if (pulses.size() > side.pending.size())
            throw Error("more placement pulses measured than queued");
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
        side.pending.erase(side.pending.begin(), side.pending.begin() + static_cast<long>(pulses.size()));

        // extend the training widths until the widest is settled
        if (side.pending.empty()) {
            double settled = median(edge_of(side.polarity) > 0 ? rise_.delays : fall_.delays);
            bool reached = false;
            for (const Point& point : side.training)
                reached = reached || std::abs(point.delay - settled) <= settled_within;
            if (!reached) {
                if (++side.extensions > 4)
                    throw Error("delay not settled within " + number(settled_within) + " ps at " +
                                number(side.offsets.back()) + " ps above the edge");
                std::size_t first = side.offsets.size();
                std::vector<double> longer = training_offsets(side.offsets.back() * 4);
                side.offsets = longer;
                queue(side, first);
            }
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
            std::size_t kept = side.training.size();
            for (std::size_t i = 0; i < side.training.size(); ++i) {
                if (std::abs(side.training[i].delay - selection.settled) <= settled_within) {
                    kept = i + 1;
                    break;
                }
            }
            if (kept == side.training.size() && std::abs(side.training.back().delay - selection.settled) > settled_within)
                throw Error("no training point settles within " + number(settled_within) + " ps");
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
            direction.output_slew = median(own.output_slews);
            direction.input_slew = median(own.input_slews);
            direction.minimum_delay = selection.minimum;
            direction.edge_time = side.search->edge().time;
            direction.bracket_low = side.search->low();
            direction.bracket_high = side.search->high();
            direction.bracket_span = side.search->span();
            direction.edge_output_width = side.search->edge().output_width;
            direction.search_runs = side.search->runs();
            direction.search_noise = side.search->noise();
            direction.search = side.search_points;
            direction.training = side.training;
            direction.held_out = side.held_out;
            direction.waveform = median_waveform(own.waveforms);
        }
        phase_ = Phase::done;
    }

    struct Settled {
        std::vector<double> delays;
        std::vector<double> output_slews;
        std::vector<double> input_slews;
        std::vector<std::vector<double>> waveforms;
    };

    const Setup& setup_;
    const DelayPlan& plan_;
    std::size_t arc_;
    unsigned tag_;
    Phase phase_ = Phase::calibrate;
    Thresholds levels_;
    TrainSetup train_;
    ConditionPoints points_;
    double window_ = 0;
    std::vector<std::pair<double, double>> samples_;
    Layout layout_;
    Settled rise_;
    Settled fall_;
    Side sides_[2];
};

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
        CellPoints cell;
        cell.cell = plan.cell.cell;
        cell.output = plan.cell.kit_cell.output;
        cell.corner = setup.corner.name;
        cell.vdd = setup.corner.vdd;
        cell.temperature = setup.corner.temperature;
        cell.max_step = setup.max_step;
        cell.shaper = plan.shaper;
        cell.held_out_seed = plan.held_out_seed;
        auto found = pins.find(plan.cell.cell);
        if (found == pins.end())
            throw Error(plan.cell.cell + " has no delay-equivalent pin loads");
        cell.pins = found->second;

        for (std::size_t a = 0; a < plan.cell.arcs.size(); ++a) {
            ArcPoints arc;
            arc.arc = plan.cell.arcs[a].arc;
            arc.slews = plan.slews;
            arc.loads = plan.loads;
            cell.arcs.push_back(arc);

            // the heaviest and the lightest condition go first
            std::vector<std::pair<std::size_t, std::size_t>> order = {{plan.slews.size() - 1, plan.loads.size() - 1}, {0, 0}};
            for (std::size_t s = 0; s < plan.slews.size(); ++s) {
                for (std::size_t l = 0; l < plan.loads.size(); ++l) {
                    if (std::find(order.begin(), order.end(), std::make_pair(s, l)) == order.end())
                        order.push_back({s, l});
                }
            }
            for (const auto& [s, l] : order) {
                unsigned tag = static_cast<unsigned>((c * 64 + a) * 4096 + s * 64 + l);
                runs.push_back(std::make_unique<ConditionRun>(setup, plan, a, "grid", plan.slews[s], plan.loads[l], tag));
                owners.push_back({c, a, true});
            }
            if (plan.off_grid.size() != plan.cell.arcs.size())
                throw Error(plan.cell.cell + ": the off-grid conditions do not match its arcs");
            for (std::size_t o = 0; o < plan.off_grid[a].size(); ++o) {
                const OffGridCondition& off = plan.off_grid[a][o];
                unsigned tag = static_cast<unsigned>((c * 64 + a) * 4096 + 63 * 64 + o);
                runs.push_back(std::make_unique<ConditionRun>(setup, plan, a, off.role, off.slew, off.load, tag));
                owners.push_back({c, a, false});
            }
        }
        cells.push_back(cell);
    }

    session::PoolOptions options = pool_options(setup, executable);
    for (;;) {
        std::vector<std::size_t> active;
        std::vector<session::Job> jobs;
        for (std::size_t i = 0; i < runs.size(); ++i) {
            if (runs[i]->done())
                continue;
            active.push_back(i);
            jobs.push_back(runs[i]->next());
        }
        if (jobs.empty())
            break;
        std::vector<session::Result> results = session::run_jobs(jobs, options);
        for (std::size_t j = 0; j < active.size(); ++j)
            runs[active[j]]->take(results[j]);
    }

    for (std::size_t i = 0; i < runs.size(); ++i) {
        ArcPoints& arc = cells[owners[i].cell].arcs[owners[i].arc];
        (owners[i].grid ? arc.conditions : arc.off_grid).push_back(runs[i]->points());
    }
    return cells;
}

}
