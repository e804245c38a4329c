#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <regex>

#include "measure/delay_function.h"
#include "measure/pin_load.h"
#include "session/worker.h"
#include "write/delay_model.h"
#include "write/points.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;
namespace fs = std::filesystem;

measure::Setup delay_setup(const fs::path& build)
{
    measure::Setup setup = ci_setup(build);
    measure::Config config = measure::read_config(fs::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    setup.max_step = config.delay_functions.max_step;
    return setup;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("deck has no line " + from);
    return text.replace(at, from.size(), to);
}

// a run's deck for the ngspice program: its capacitors and source written in, and a transient to its stop
std::string program_deck(const session::Job& job, double input_capacitance, double load, const std::string& measures)
{
    std::string pwl;
    for (const auto& [target, value] : job.alters) {
        if (target == "@vsource[pwl]")
            pwl = value.substr(1, value.size() - 2);
    }
    if (pwl.empty())
        throw std::runtime_error(job.label + " alters no source");
    std::string deck = replaced(job.deck, "cin drive 0 1f", "cin drive 0 " + number(input_capacitance) + "f");
    deck = replaced(deck, "cload out 0 1f", "cload out 0 " + number(load) + "f");
    deck = replaced(deck, "vsource source 0 pwl(0 0 1p 0)", "vsource source 0 pwl(" + pwl + ")");
    return replaced(deck, "\n.end", "\n.tran " + number(job.max_step) + "p " + number(job.stop) + "p 0 " +
                                        number(job.max_step) + "p\n" + measures + ".end");
}

// a settled step of each input direction, as cuvol lays it out
std::vector<session::Job> step_jobs(const measure::Setup& setup, const measure::DelayPlan& plan, const measure::ArcPlan& arc,
                                    const measure::PulseBench& bench, double window)
{
    std::vector<session::Job> jobs;
    for (int polarity : {1, -1}) {
        measure::Layout layout = measure::lay_out(measure::SegmentKind::step, polarity, 0, window, setup.corner.vdd, {setup.max_step});
        jobs.push_back(measure::pulse_job(setup, plan, arc, bench, layout, setup.max_step,
                                          polarity > 0 ? "rising step" : "falling step"));
        jobs.back().use_cache = false;
        jobs.back().stops.clear();
    }
    return jobs;
}

// the settled delays of one condition, from the session and from the ngspice program on the same deck
TEST(DelayFunctionSpice, SettledDelayMatchesTheProgramOnTheSameDeck)
{
    ScratchFolder folder;
    measure::Setup setup = delay_setup(folder.path() / "build");
    measure::Config config = measure::read_config(fs::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    measure::DelayPlan plan = measure::plan_delay_function(setup, "NOR2xp33_ASAP7_75t_R", config.delay_functions);
    const measure::ArcPlan& arc = plan.cell.arcs.front();

    measure::PulseBench bench;
    bench.shapers = 1;
    bench.input_capacitance = 1.3;
    bench.load = 0.9;
    std::vector<session::Job> jobs = step_jobs(setup, plan, arc, bench, 150);
    session::PoolOptions options = measure::pool_options(setup, CUVOL_EXECUTABLE);
    options.workers = 1;
    std::vector<session::Result> results = session::run_jobs(jobs, options);
    std::vector<double> session_delays;
    std::vector<double> program_delays;
    for (std::size_t i = 0; i < jobs.size(); ++i) {
        ASSERT_TRUE(results[i].ok) << results[i].failure;
        measure::Layout layout = measure::lay_out(measure::SegmentKind::step, i == 0 ? 1 : -1, 0, 150, setup.corner.vdd,
                                                  {setup.max_step});
        measure::RunMeasure measure =
            measure::measure_run(layout, measure::thresholds(plan.cell.kit_cell.header), arc.arc.sense, results[i]);
        ASSERT_TRUE(measure.complete) << measure.shortfall;
        session_delays.push_back(measure.step.delay);

        // the input rises first, so the first step gives the falling output of this inverting arc
        std::string input = i == 0 ? "rise" : "fall";
        std::string output = i == 0 ? "fall" : "rise";
        std::string deck = program_deck(jobs[i], 1.3, 0.9,
                                        ".meas tran input when v(drive)=0.35 " + input + "=1\n"
                                        ".meas tran output when v(out)=0.35 " + output + "=1\n");
        std::string transcript = run_program(setup, folder.path(), "step" + std::to_string(i), deck);
        program_delays.push_back((printed(transcript, "output") - printed(transcript, "input")) * 1e12);
    }
    EXPECT_NEAR(session_delays[0], program_delays[0], 0.05);
    EXPECT_NEAR(session_delays[1], program_delays[1], 0.05);
    EXPECT_GT(std::abs(program_delays[0] - program_delays[1]), 0.1) << "the edges are too close to tell a swap";
}

// the delay-equivalent load of INVx2_R, and the driver delay it gives in the ngspice program
TEST(DelayFunctionSpice, DelayEquivalentLoadOfAnInverterMatchesItsReceiver)
{
    ScratchFolder folder;
    measure::Setup setup = delay_setup(folder.path() / "build");
    std::map<std::string, std::vector<measure::PinLoad>> loads =
        measure::measure_pin_loads(setup, {"INVx2_ASAP7_75t_R"}, 10.0, CUVOL_EXECUTABLE);
    const measure::PinLoad& pin = loads.at("INVx2_ASAP7_75t_R").front();
    EXPECT_NEAR(pin.rise, 0.81, 0.081);
    EXPECT_NEAR(pin.fall, 0.81, 0.081);
    EXPECT_NEAR(pin.rise_charge, 1.174, 0.02);

    measure::PinTestbench bench = measure::plan_pin_testbench(setup, "INVx2_ASAP7_75t_R");
    auto delays = [&](const std::string& name, double capacitance) {
        session::Job job = measure::pin_job(setup, bench, "A", capacitance, 10.0);
        std::string deck = replaced(job.deck, "cload pin 0 1f", "cload pin 0 " + number(std::max(capacitance, 0.0)) + "f");
        deck = replaced(deck, "vsource source 0 pwl(0 0 1p 0)",
                        "vsource source 0 pwl(" + job.alters[1].second.substr(1, job.alters[1].second.size() - 2) + ")");
        deck = replaced(deck, "\n.end", "\n.tran 0.25p " + number(job.stop) + "p 0 0.25p\n"
                                         ".meas tran source_rise when v(source)=0.35 rise=1\n"
                                         ".meas tran drive_fall when v(drive)=0.35 fall=1\n"
                                         ".meas tran source_fall when v(source)=0.35 fall=1\n"
                                         ".meas tran drive_rise when v(drive)=0.35 rise=1\n.end");
        std::string transcript = run_program(setup, folder.path(), name, deck);
        return std::make_pair((printed(transcript, "drive_rise") - printed(transcript, "source_fall")) * 1e12,
                              (printed(transcript, "drive_fall") - printed(transcript, "source_rise")) * 1e12);
    };
    auto real = delays("real", -1);
    auto rising = delays("linear_rise", pin.rise);
    auto falling = delays("linear_fall", pin.fall);
    EXPECT_NEAR(rising.first, real.first, 0.1);
    EXPECT_NEAR(falling.second, real.second, 0.1);

    // the full-swing charge as a load is what the delay-equivalent load corrects
    auto full = delays("full_swing", pin.rise_charge);
    EXPECT_GT(full.first - real.first, 0.5);
}

// the time constants that the fits give, at the condition of the sample's fitted arcs where the settled edges
// differ most, against (δ∞ - δ_p) / ln 2 with δ∞ from the ngspice program on that condition's settled edges; the
// points come from the sample's own extraction in this build folder
TEST(DelayFunctionSpice, TimeConstantsAgreeWithSettledEdgesOfTheProgram)
{
    fs::path build = fs::path(CUVOL_EXECUTABLE).parent_path();
    measure::Config config = measure::read_config(fs::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    ASSERT_FALSE(config.delay_functions.cells.empty());

    std::vector<measure::CellPoints> cells;
    std::vector<write::DelayModels> models;
    for (const std::string& cell : config.delay_functions.cells) {
        cells.push_back(write::read_points(build / "delayfn" / "points" / config.corner.name / (cell + ".json")));
        models.push_back(write::model_cell(cells.back(), config.corner, "test"));
    }
    std::size_t chosen_cell = 0;
    std::size_t chosen_arc = 0;
    const measure::ConditionPoints* chosen = nullptr;
    for (std::size_t c = 0; c < cells.size(); ++c) {
        for (std::size_t a = 0; a < cells[c].arcs.size(); ++a) {
            if (!models[c].arcs.at(a).complete)
                continue;
            for (const measure::ConditionPoints& condition : cells[c].arcs[a].conditions) {
                double apart = std::abs(condition.rise.settled_delay - condition.fall.settled_delay);
                if (!chosen || apart > std::abs(chosen->rise.settled_delay - chosen->fall.settled_delay)) {
                    chosen = &condition;
                    chosen_cell = c;
                    chosen_arc = a;
                }
            }
        }
    }
    ASSERT_NE(chosen, nullptr) << "no arc of the sample is fitted";
    const measure::CellPoints& cell = cells[chosen_cell];
    const write::ArcVerdict& verdict = models[chosen_cell].arcs.at(chosen_arc);
    write::ArcAt at = write::arc_at(verdict.model, chosen->slew, chosen->load);

    ScratchFolder folder;
    measure::Setup setup = delay_setup(folder.path() / "build");
    measure::DelayPlan plan = measure::plan_delay_function(setup, cell.cell, config.delay_functions);
    const measure::ArcPlan& arc = plan.cell.arcs.at(chosen_arc);
    measure::PulseBench bench{chosen->shapers, chosen->input_capacitance, chosen->load};
    std::vector<session::Job> jobs = step_jobs(setup, plan, arc, bench, 4 * (chosen->rise.waveform.back() + chosen->fall.waveform.back()));
    ASSERT_EQ(arc.arc.sense, "negative_unate");
    std::vector<double> settled;
    for (std::size_t i = 0; i < jobs.size(); ++i) {
        std::string input = i == 0 ? "rise" : "fall";
        std::string output = i == 0 ? "fall" : "rise";
        std::string deck = program_deck(jobs[i], chosen->input_capacitance, chosen->load,
                                        ".meas tran input when v(drive)=0.35 " + input + "=1\n"
                                        ".meas tran output when v(out)=0.35 " + output + "=1\n");
        std::string transcript = run_program(setup, folder.path(), "settled" + std::to_string(i), deck);
        settled.push_back((printed(transcript, "output") - printed(transcript, "input")) * 1e12);
    }
    double settled_fall = settled[0];
    double settled_rise = settled[1];

    double tau_rise = (settled_rise - at.exp.delay_pure) / std::log(2.0);
    double tau_fall = (settled_fall - at.exp.delay_pure) / std::log(2.0);
    std::cout << cell.cell << " " << arc.arc.pin << " at " << chosen->slew << " ps, " << chosen->load << " fF: fitted tau "
              << at.exp.tau_rise << " / " << at.exp.tau_fall << " ps, from the program's settled edges " << tau_rise
              << " / " << tau_fall << " ps\n";
    EXPECT_NEAR(at.exp.tau_rise, tau_rise, 0.25 * tau_rise);
    EXPECT_NEAR(at.exp.tau_fall, tau_fall, 0.25 * tau_fall);
    EXPECT_EQ(at.exp.tau_rise > at.exp.tau_fall, settled_rise > settled_fall);
}

// a training point of each output edge of INVx2_R, from the points file and from the ngspice program on one pulse
TEST(DelayFunctionSpice, TrainingPointsMatchTheProgramOnOnePulse)
{
    fs::path build = fs::path(CUVOL_EXECUTABLE).parent_path();
    measure::Config config = measure::read_config(fs::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    const std::string name = "INVx2_ASAP7_75t_R";
    fs::path file = build / "delayfn" / "points" / config.corner.name / (name + ".json");
    ASSERT_TRUE(fs::exists(file)) << file << " is missing; make library writes it";
    measure::CellPoints cell = write::read_points(file);
    ASSERT_EQ(cell.arcs.size(), 1u);
    const measure::ArcPoints& points = cell.arcs.front();

    // condition where the settled edges differ most
    const measure::ConditionPoints* chosen = nullptr;
    for (const measure::ConditionPoints& condition : points.conditions) {
        double apart = std::abs(condition.rise.settled_delay - condition.fall.settled_delay);
        if (!chosen || apart > std::abs(chosen->rise.settled_delay - chosen->fall.settled_delay))
            chosen = &condition;
    }
    ASSERT_NE(chosen, nullptr);

    // take the first training point 2 ps or more above the edge in T, because at the edge the step moves T
    auto moderate = [](const measure::DirectionPoints& direction) -> const measure::Point* {
        for (const measure::Point& point : direction.training) {
            if (point.time >= direction.edge_time + 2.0)
                return &point;
        }
        return nullptr;
    };
    const measure::Point* rise = moderate(chosen->rise);
    const measure::Point* fall = moderate(chosen->fall);
    ASSERT_NE(rise, nullptr);
    ASSERT_NE(fall, nullptr);
    ASSERT_GT(std::abs(rise->delay - fall->delay), 0.1) << "the edges are too close to tell a swap";

    ScratchFolder folder;
    measure::Setup setup = delay_setup(folder.path() / "build");
    setup.max_step = cell.max_step;
    measure::DelayPlan plan = measure::plan_delay_function(setup, name, config.delay_functions);
    ASSERT_EQ(plan.cell.arcs.size(), 1u);
    const measure::ArcPlan& arc = plan.cell.arcs.front();
    ASSERT_EQ(arc.arc.pin, points.arc.pin);
    measure::PulseBench bench{chosen->shapers, chosen->input_capacitance, chosen->load};
    std::string middle = number(cell.vdd / 2);

    // T and δ of the second edge of one pulse, and the delay of its first edge
    struct Crossings {
        double time = 0;
        double delay = 0;
        double first_delay = 0;
        bool first_settled = false;
    };
    auto program = [&](int edge, const measure::DirectionPoints& direction, const measure::Point& point) {
        EXPECT_EQ(direction.edge, edge > 0 ? "rise" : "fall");
        int polarity = 0;
        for (int candidate : {1, -1}) {
            if (-measure::first_output(candidate, arc.arc.sense) == edge)
                polarity = candidate;
        }
        EXPECT_EQ(direction.polarity, polarity) << direction.edge << " points come from the other pulse";

        double window = direction.input_lag + direction.waveform.back() + measure::tail_steps * setup.max_step;
        measure::Layout layout = measure::lay_out(measure::SegmentKind::pulse, polarity, point.width, window,
                                                  setup.corner.vdd, {setup.max_step, setup.max_step / 10});
        session::Job job = measure::pulse_job(setup, plan, arc, bench, layout, setup.max_step, direction.edge + " pulse");
        auto when = [&](const std::string& label, const std::string& node, int direction) {
            return ".meas tran " + label + " when v(" + node + ")=" + middle + " " + (direction > 0 ? "rise=1" : "fall=1") +
                   "\n";
        };
        int output = measure::first_output(polarity, arc.arc.sense);
        std::string deck = program_deck(job, chosen->input_capacitance, chosen->load,
                                        when("input_first", "drive", polarity) + when("input_second", "drive", -polarity) +
                                            when("output_first", "out", output) + when("output_second", "out", -output));
        std::string transcript = run_program(setup, folder.path(), direction.edge + number(point.width), deck);

        std::map<std::string, double> times;
        for (const char* label : {"input_first", "input_second", "output_first", "output_second"}) {
            times[label] = printed(transcript, label) * 1e12;
            EXPECT_GT(times[label], layout.segment.start) << direction.edge << " " << label;
            EXPECT_LT(times[label], layout.stop) << direction.edge << " " << label << " lies past the window";
        }
        EXPECT_LT(times["input_first"], times["input_second"]) << direction.edge;
        EXPECT_LT(times["output_first"], times["output_second"]) << direction.edge;
        Crossings found;
        found.time = times["input_second"] - times["output_first"];
        found.delay = times["output_second"] - times["input_second"];
        found.first_delay = times["output_first"] - times["input_first"];
        found.first_settled = times["output_first"] < layout.segment.turn;
        return found;
    };
    Crossings rise_program = program(1, chosen->rise, *rise);
    Crossings fall_program = program(-1, chosen->fall, *fall);

    // the first edge of the widest training pulse starts from the operating point, so it is a settled edge
    // of the other output edge
    Crossings rise_first = program(1, chosen->rise, chosen->rise.training.back());
    Crossings fall_first = program(-1, chosen->fall, chosen->fall.training.back());
    ASSERT_TRUE(rise_first.first_settled && fall_first.first_settled) << "the widest pulses turn before their first output edge";
    std::cout << "  settled edges: the program's first edges " << fall_first.first_delay << " ps rising and "
              << rise_first.first_delay << " ps falling; points file " << chosen->rise.settled_delay << " and "
              << chosen->fall.settled_delay << " ps\n";
    EXPECT_NEAR(fall_first.first_delay, chosen->rise.settled_delay, 0.01);
    EXPECT_NEAR(rise_first.first_delay, chosen->fall.settled_delay, 0.01);

    std::cout << name << " " << points.arc.pin << " at " << chosen->slew << " ps, " << chosen->load << " fF, "
              << chosen->shapers << " shapers, " << chosen->input_capacitance << " fF at the input\n"
              << "  rise, width " << rise->width << " ps (offset " << rise->offset << "): points file T " << rise->time
              << " ps, delay " << rise->delay << " ps; program T " << rise_program.time << " ps, delay "
              << rise_program.delay << " ps\n"
              << "  fall, width " << fall->width << " ps (offset " << fall->offset << "): points file T " << fall->time
              << " ps, delay " << fall->delay << " ps; program T " << fall_program.time << " ps, delay "
              << fall_program.delay << " ps\n";
    EXPECT_NEAR(rise->time, rise_program.time, 0.05);
    EXPECT_NEAR(rise->delay, rise_program.delay, 0.05);
    EXPECT_NEAR(fall->time, fall_program.time, 0.05);
    EXPECT_NEAR(fall->delay, fall_program.delay, 0.05);
}

}
