#include "check/own_checks.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>

#include "error.h"
#include "measure/delay_function.h"
#include "write/points.h"
#include "session/worker.h"

namespace cuvol::check {

namespace fs = std::filesystem;

namespace {

constexpr double step_bound_ps = 0.05;
constexpr double finer = 10.0;

}

std::map<int, double> worst_shifts(const std::vector<session::Trace>& coarse, const std::vector<session::Trace>& fine,
                                   const std::string& name)
{
    if (coarse.size() != fine.size() || coarse.empty())
        throw Error(name + ": the two steps watch different crossings");
    std::map<int, double> worst;
    for (std::size_t t = 0; t < coarse.size(); ++t) {
        const session::Trace& a = coarse[t];
        const session::Trace& b = fine[t];
        if (a.crossings.size() != b.crossings.size() || a.crossings.empty())
            throw Error(name + ": the two steps give " + std::to_string(a.crossings.size()) + " and " +
                        std::to_string(b.crossings.size()) + " crossings of " + a.vector);
        for (std::size_t c = 0; c < a.crossings.size(); ++c) {
            if (a.crossings[c].direction != b.crossings[c].direction)
                throw Error(name + ": the two steps cross in different directions");
            double shift = std::abs(a.crossings[c].time - b.crossings[c].time);
            auto found = worst.find(a.crossings[c].direction);
            if (found == worst.end())
                worst[a.crossings[c].direction] = shift;
            else
                found->second = std::max(found->second, shift);
        }
    }
    return worst;
}

std::vector<Item> steps_items(const measure::Setup& setup, const measure::Config& config, const fs::path& executable)
{
    // the fastest corner of each arc, at the settled step and ten times finer, both run directly
    std::vector<session::Job> jobs;
    std::vector<std::string> names;
    std::vector<const measure::CellPlan*> owners;
    std::vector<measure::CellPlan> plans;
    plans.reserve(config.settled_cells.size());
    for (const std::string& cell : config.settled_cells) {
        auto added = config.added.find(cell);
        plans.push_back(measure::plan_cell(setup, cell, added == config.added.end() ? measure::AddedPoints{} : added->second));
    }
    for (const measure::CellPlan& plan : plans) {
        for (const measure::ArcPlan& arc : plan.arcs) {
            double slew = arc.slews.front();
            double load = arc.loads.front();
            for (double step : {setup.max_step, setup.max_step / finer}) {
                // the same window at both steps, so only the step differs
                measure::Stimulus shape = measure::stimulus(plan.kit_cell.header, slew, load,
                                                            measure::first_settle(load), setup.max_step);
                session::Job job = measure::settled_job(setup, plan, arc, shape, step);
                job.use_cache = false;
                jobs.push_back(job);
            }
            names.push_back("steps:settled/" + plan.cell + "/" + arc.arc.pin + (arc.arc.when.empty() ? "" : "[" + arc.arc.when + "]"));
            owners.push_back(&plan);
        }
    }

    std::vector<session::Result> results = session::run_jobs(jobs, measure::pool_options(setup, executable));
    std::vector<Item> items;
    for (std::size_t i = 0; i < names.size(); ++i) {
        const session::Result& coarse = results[2 * i];
        const session::Result& fine = results[2 * i + 1];
        if (!coarse.ok || !fine.ok)
            throw Error(names[i] + ": " + (coarse.ok ? fine.failure : coarse.failure));
        const kit::Header& header = owners[i]->kit_cell.header;
        double vdd = header.voltage;

        std::vector<session::Trace> coarse_traces;
        std::vector<session::Trace> fine_traces;
        for (double share : {header.slew_lower_rise, header.delay_threshold_rise, header.slew_upper_rise}) {
            coarse_traces.push_back(coarse.trace("v(out)", share / 100 * vdd));
            fine_traces.push_back(fine.trace("v(out)", share / 100 * vdd));
        }
        std::map<int, double> worst = worst_shifts(coarse_traces, fine_traces, names[i]);
        for (const auto& [direction, shift] : worst) {
            Item item;
            item.key = names[i] + (direction > 0 ? "/rise" : "/fall");
            item.figure = shift;
            item.bound = step_bound_ps;
            item.unit = "ps";
            item.pass = shift <= step_bound_ps;
            item.note = "output crossings at 1 and 0.1 ps maximum step";
            items.push_back(item);
        }
    }
    return items;
}

std::vector<Item> delay_step_items(const measure::Setup& settled_setup, const measure::Config& config,
                                   const fs::path& executable)
{
    // the narrowest surviving pulse of each direction at each arc's heaviest condition
    measure::Setup setup = settled_setup;
    setup.max_step = config.delay_functions.max_step;
    std::map<std::string, std::vector<measure::PinLoad>> pins =
        write::read_pin_loads(setup.build / "delayfn" / "pins" / (setup.corner.name + ".json"));
    std::vector<measure::DelayPlan> plans;
    std::vector<session::Job> jobs;
    std::vector<std::string> names;
    plans.reserve(config.delay_functions.cells.size());
    for (const std::string& cell : config.delay_functions.cells) {
        measure::CellPoints points = write::read_points(setup.build / "delayfn" / "points" / setup.corner.name / (cell + ".json"));

        // the testbench of each arc's heaviest condition, as the points file records it
        measure::CellPlan cell_plan = measure::plan_cell(setup, cell, {});
        std::vector<measure::ArcContext> contexts;
        std::vector<const measure::ConditionPoints*> heaviest;
        for (const measure::ArcPlan& planned : cell_plan.arcs) {
            const measure::ArcPoints* found = nullptr;
            for (const measure::ArcPoints& arc : points.arcs) {
                if (arc.arc.pin == planned.arc.pin && arc.arc.when == planned.arc.when)
                    found = &arc;
            }
            if (!found)
                throw Error(cell + ": the points file holds no arc of " + planned.arc.pin);
            heaviest.push_back(&found->at(found->slews.size() - 1, found->loads.size() - 1));
            contexts.push_back(measure::recorded_context(*found, *heaviest.back()));
        }
        plans.push_back(measure::plan_delay_function(setup, cell, config.delay_functions, contexts, pins));
        const measure::DelayPlan& plan = plans.back();

        for (std::size_t index = 0; index < plan.cell.arcs.size(); ++index) {
            const measure::ConditionPoints& condition = *heaviest[index];
            measure::PulseBench bench = measure::recorded_bench(plan, index, condition);
            int sense = measure::source_sense(plan, plan.benches[index], bench.rung);
            std::string arc_name = cell + "/" + plan.cell.arcs[index].arc.pin;
            for (const measure::DirectionPoints* direction : {&condition.rise, &condition.fall}) {
                double window = direction->input_lag + direction->waveform.back() + measure::tail_steps * setup.max_step;
                measure::Layout layout = measure::lay_out(measure::SegmentKind::pulse, direction->polarity,
                                                          direction->bracket_high, window, setup.corner.vdd,
                                                          {setup.max_step, setup.max_step / finer}, sense);
                for (double step : {setup.max_step, setup.max_step / finer}) {
                    session::Job job = measure::pulse_job(setup, plan, index, bench, layout, step,
                                                          arc_name + " narrowest " + direction->edge + " survivor");
                    job.use_cache = false;
                    jobs.push_back(job);
                }
            }
            const kit::Arc& arc = plan.cell.arcs[index].arc;
            names.push_back("steps:delayfn/" + cell + "/" + arc.pin + (arc.when.empty() ? "" : "[" + arc.when + "]"));
        }
    }

    std::vector<session::Result> results = session::run_jobs(jobs, measure::pool_options(setup, executable));
    for (std::size_t j = 0; j < results.size(); ++j) {
        if (!results[j].ok)
            throw Error(names[j / 4] + ": " + results[j].failure);
    }
    std::vector<Item> items;
    for (std::size_t i = 0; i < names.size(); ++i) {
        double middle = setup.corner.vdd / 2;
        Item item;
        item.key = names[i];
        item.bound = step_bound_ps;
        item.unit = "ps";
        item.note = "crossings of the narrowest surviving pulses at " + std::to_string(setup.max_step).substr(0, 4) +
                    " ps and a ten times finer step";
        try {
            for (std::size_t edge = 0; edge < 2; ++edge) {
                const session::Result& coarse = results[4 * i + 2 * edge];
                const session::Result& fine = results[4 * i + 2 * edge + 1];
                std::map<int, double> worst =
                    worst_shifts({coarse.trace("v(drive)", middle), coarse.trace("v(out)", middle)},
                                 {fine.trace("v(drive)", middle), fine.trace("v(out)", middle)}, names[i]);
                for (const auto& [direction, shift] : worst)
                    item.figure = std::max(item.figure, shift);
            }
            item.pass = item.figure <= step_bound_ps;
        } catch (const Error& mismatch) {
            // a pulse that one step keeps and the other cancels is a miss, not an error of the check
            item.figure = std::numeric_limits<double>::infinity();
            item.pass = false;
            item.note = mismatch.what();
        }
        items.push_back(item);
    }
    return items;
}

std::vector<session::Job> worker_jobs(const measure::Setup& setup, const measure::Config& config)
{
    auto added = config.added.find(config.workers_cell);
    measure::CellPlan plan = measure::plan_cell(setup, config.workers_cell,
                                                added == config.added.end() ? measure::AddedPoints{} : added->second);
    const measure::ArcPlan& arc = plan.arcs.front();
    std::vector<session::Job> jobs;
    for (int i = 0; i < config.workers_runs; ++i) {
        double slew = arc.slews[static_cast<std::size_t>(i) % arc.slews.size()];
        double load = arc.loads.back();
        measure::Stimulus shape = measure::stimulus(plan.kit_cell.header, slew, load, measure::first_settle(load), setup.max_step);
        session::Job job = measure::settled_job(setup, plan, arc, shape, setup.max_step);
        job.use_cache = false;
        jobs.push_back(job);
    }
    return jobs;
}

std::vector<WorkerTimes> time_workers(const std::vector<session::Job>& jobs, int workers, const session::PoolOptions& options)
{
    session::PoolOptions own = options;
    own.workers = workers;
    std::vector<session::Job> all;
    for (int copy = 0; copy < workers; ++copy)
        all.insert(all.end(), jobs.begin(), jobs.end());
    std::vector<session::Result> results = session::run_jobs(all, own);

    std::vector<WorkerTimes> times(static_cast<std::size_t>(workers));
    for (int w = 0; w < workers; ++w)
        times[static_cast<std::size_t>(w)].workers = workers;
    for (const session::Result& result : results) {
        if (!result.ok)
            throw Error("worker timing run failed: " + result.failure);
        if (result.worker < 0 || result.worker >= workers)
            throw Error("worker timing run came from an unknown worker");
        WorkerTimes& slot = times[static_cast<std::size_t>(result.worker)];
        ++slot.jobs;
        slot.seconds += result.seconds;
    }
    for (WorkerTimes& slot : times) {
        if (slot.jobs == 0)
            throw Error("a worker ran no job, so its time cannot be judged");
        slot.per_job = slot.seconds / slot.jobs;
    }
    return times;
}

std::vector<Item> worker_items(const WorkerTimes& alone, const std::vector<WorkerTimes>& together, double bound)
{
    if (alone.jobs == 0 || !(alone.per_job > 0))
        throw Error("the single worker has no time to compare with");
    std::vector<Item> items;
    for (std::size_t w = 0; w < together.size(); ++w) {
        Item item;
        item.key = "workers:w" + std::to_string(w);
        item.figure = together[w].per_job / alone.per_job;
        item.bound = bound;
        item.unit = "x";
        item.pass = item.figure <= bound;
        char note[160];
        std::snprintf(note, sizeof note, "%d runs, %.3f s a run, alone %.3f s a run", together[w].jobs,
                      together[w].per_job, alone.per_job);
        item.note = note;
        items.push_back(item);
    }
    return items;
}

}
