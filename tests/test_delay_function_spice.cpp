#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>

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

// the extraction's files in the build folder of this test binary
fs::path extraction_folder()
{
    return fs::path(CUVOL_EXECUTABLE).parent_path() / "delayfn";
}

std::map<std::string, std::vector<measure::PinLoad>> extracted_pins(const measure::Config& config)
{
    return write::read_pin_loads(extraction_folder() / "pins" / (config.corner.name + ".json"));
}

// each arc's receiver and driver as the points file records them: the given condition's for the chosen arc, the first
// condition's for the others
std::vector<measure::ArcContext> recorded_contexts(const measure::CellPoints& cell, std::size_t arc,
                                                   const measure::ConditionPoints& condition)
{
    std::vector<measure::ArcContext> contexts;
    for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
        const measure::ArcPoints& points = cell.arcs[a];
        if (points.conditions.empty())
            throw std::runtime_error(cell.cell + "/" + points.arc.pin + " has no condition");
        contexts.push_back(measure::recorded_context(points, a == arc ? condition : points.conditions.front()));
    }
    return contexts;
}

void expect_same_arcs(const measure::DelayPlan& plan, const measure::CellPoints& cell)
{
    ASSERT_EQ(plan.cell.arcs.size(), cell.arcs.size());
    for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
        EXPECT_EQ(plan.cell.arcs[a].arc.pin, cell.arcs[a].arc.pin);
        EXPECT_EQ(plan.cell.arcs[a].arc.when, cell.arcs[a].arc.when);
        EXPECT_EQ(plan.benches[a].receiver.name(), cell.arcs[a].receiver);
    }
}

double apart(const measure::ConditionPoints& condition)
{
    return std::abs(condition.rise.settled_delay - condition.fall.settled_delay);
}

const measure::ConditionPoints* widest_apart(const std::vector<measure::ConditionPoints>& conditions)
{
    const measure::ConditionPoints* chosen = nullptr;
    for (const measure::ConditionPoints& condition : conditions) {
        if (!chosen || apart(condition) > apart(*chosen))
            chosen = &condition;
    }
    return chosen;
}

// take the first training point 2 ps or more above the edge in T, because at the edge the step moves T
const measure::Point* moderate_point(const measure::DirectionPoints& direction)
{
    for (const measure::Point& point : direction.training) {
        if (point.time >= direction.edge_time + 2.0)
            return &point;
    }
    return nullptr;
}

// the DUT input polarity of the pulse whose second edge gives this output edge
int polarity_of(int edge, const std::string& sense)
{
    for (int candidate : {1, -1}) {
        if (-measure::first_output(candidate, sense) == edge)
            return candidate;
    }
    throw std::runtime_error("no pulse gives that edge");
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("deck has no line " + from);
    return text.replace(at, from.size(), to);
}

// a run's deck for the ngspice program: its capacitors and source written in, and a transient to its stop
std::string program_deck(const session::Job& job, double input_capacitance, double top_up, const std::string& measures)
{
    std::string pwl;
    for (const auto& [target, value] : job.alters) {
        if (target == "@vsource[pwl]")
            pwl = value.substr(1, value.size() - 2);
    }
    if (pwl.empty())
        throw std::runtime_error(job.label + " alters no source");
    std::string deck = replaced(job.deck, "cin drive 0 1f", "cin drive 0 " + number(input_capacitance) + "f");
    deck = replaced(deck, "cload out 0 1f", "cload out 0 " + number(top_up) + "f");
    deck = replaced(deck, "vsource source 0 pwl(0 0 1p 0)", "vsource source 0 pwl(" + pwl + ")");
    return replaced(deck, "\n.end", "\n.tran " + number(job.max_step) + "p " + number(job.stop) + "p 0 " +
                                        number(job.max_step) + "p\n" + measures + ".end");
}

std::string when(const std::string& label, const std::string& node, double level, int direction)
{
    return ".meas tran " + label + " when v(" + node + ")=" + number(level) + " " + (direction > 0 ? "rise=1" : "fall=1") + "\n";
}

struct StepRun {
    measure::Layout layout;
    session::Job job;
};

// a settled step of each input direction, as cuvol lays it out
std::vector<StepRun> step_runs(const measure::Setup& setup, const measure::DelayPlan& plan, std::size_t arc,
                               const measure::PulseBench& bench, double window)
{
    int sense = measure::source_sense(plan, plan.benches.at(arc), bench.rung);
    std::vector<StepRun> runs;
    for (int polarity : {1, -1}) {
        StepRun run;
        run.layout = measure::lay_out(measure::SegmentKind::step, polarity, 0, window, setup.corner.vdd, {setup.max_step}, sense);
        run.job = measure::pulse_job(setup, plan, arc, bench, run.layout, setup.max_step,
                                     polarity > 0 ? "rising step" : "falling step");
        run.job.use_cache = false;
        run.job.stops.clear();
        runs.push_back(run);
    }
    return runs;
}

// the settled delays of one condition, from the session and from the ngspice program on the same deck
TEST(DelayFunctionSpice, SettledDelayMatchesTheProgramOnTheSameDeck)
{
    ScratchFolder folder;
    measure::Setup setup = delay_setup(folder.path() / "build");
    measure::Config config = measure::read_config(fs::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    const std::string receiver = "NAND2xp33_ASAP7_75t_R";
    std::map<std::string, std::vector<measure::PinLoad>> pins =
        measure::measure_pin_loads(setup, {receiver}, config.delay_functions.driver_slew, CUVOL_EXECUTABLE);
    measure::ArcContext context{{receiver, "A"}, {receiver, "B"}};
    measure::DelayPlan plan =
        measure::plan_delay_function(setup, "NOR2xp33_ASAP7_75t_R", config.delay_functions, {context, context}, pins);
    ASSERT_EQ(plan.cell.arcs.size(), 2u);
    EXPECT_EQ(plan.cell.arcs[0].arc.pin, "A");
    EXPECT_EQ(plan.cell.arcs[1].arc.pin, "B");
    const measure::ArcPlan& arc = plan.cell.arcs.front();

    // two receivers' load on one whole receiver, so the top-up capacitor is in the deck too
    measure::LoadMakeup makeup = measure::load_makeup(plan.benches[0].receiver_load, plan.benches[0].loads.at(1), 1);
    measure::PulseBench bench;
    bench.rung = {0, 1, 1};
    bench.input_capacitance = 1.3;
    bench.receivers = makeup.receivers;
    bench.top_up = makeup.top_up;
    ASSERT_EQ(bench.receivers, 1);
    ASSERT_GT(bench.top_up, 0);
    ASSERT_EQ(plan.benches[0].drivers[0].name(), receiver + "/A");

    std::vector<StepRun> runs = step_runs(setup, plan, 0, bench, 150);
    std::vector<session::Job> jobs;
    for (const StepRun& run : runs)
        jobs.push_back(run.job);
    session::PoolOptions options = measure::pool_options(setup, CUVOL_EXECUTABLE);
    options.workers = 1;
    std::vector<session::Result> results = session::run_jobs(jobs, options);
    std::vector<double> session_delays;
    std::vector<double> program_delays;
    for (std::size_t i = 0; i < runs.size(); ++i) {
        ASSERT_TRUE(results[i].ok) << results[i].failure;
        measure::RunMeasure measure =
            measure::measure_run(runs[i].layout, measure::thresholds(plan.cell.kit_cell.header), arc.arc.sense, results[i]);
        ASSERT_TRUE(measure.complete) << measure.shortfall;
        session_delays.push_back(measure.step.delay);

        // the input rises first, so the first step gives the falling output of this inverting arc
        int input = i == 0 ? 1 : -1;
        std::string deck = program_deck(jobs[i], bench.input_capacitance, bench.top_up,
                                        when("input", "drive", 0.35, input) + when("output", "out", 0.35, -input));
        std::string transcript = run_program(setup, folder.path(), "step" + std::to_string(i), deck);
        program_delays.push_back((printed(transcript, "output") - printed(transcript, "input")) * 1e12);
    }
    std::cout << "NOR2xp33_R A settled output fall / rise: session " << session_delays[0] << " / " << session_delays[1]
              << " ps, program " << program_delays[0] << " / " << program_delays[1] << " ps\n";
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
    measure::Config config = measure::read_config(fs::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    ASSERT_FALSE(config.delay_functions.cells.empty());

    std::vector<measure::CellPoints> cells;
    std::vector<write::DelayModels> models;
    for (const std::string& cell : config.delay_functions.cells) {
        cells.push_back(write::read_points(extraction_folder() / "points" / config.corner.name / (cell + ".json")));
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
                if (!chosen || apart(condition) > apart(*chosen)) {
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
    write::ArcAt at = write::arc_at(verdict.model, chosen->slew, chosen->load_rise, chosen->load_fall);

    ScratchFolder folder;
    measure::Setup setup = delay_setup(folder.path() / "build");
    setup.max_step = cell.max_step;
    measure::DelayPlan plan = measure::plan_delay_function(setup, cell.cell, config.delay_functions,
                                                           recorded_contexts(cell, chosen_arc, *chosen), extracted_pins(config));
    ASSERT_NO_FATAL_FAILURE(expect_same_arcs(plan, cell));
    const measure::ArcPlan& arc = plan.cell.arcs.at(chosen_arc);
    ASSERT_EQ(arc.arc.sense, "negative_unate");
    measure::PulseBench bench = measure::recorded_bench(plan, chosen_arc, *chosen);
    std::vector<StepRun> runs =
        step_runs(setup, plan, chosen_arc, bench, 4 * (chosen->rise.waveform.back() + chosen->fall.waveform.back()));
    std::vector<double> settled;
    for (std::size_t i = 0; i < runs.size(); ++i) {
        int input = i == 0 ? 1 : -1;
        std::string deck = program_deck(runs[i].job, bench.input_capacitance, bench.top_up,
                                        when("input", "drive", 0.35, input) + when("output", "out", 0.35, -input));
        std::string transcript = run_program(setup, folder.path(), "settled" + std::to_string(i), deck);
        settled.push_back((printed(transcript, "output") - printed(transcript, "input")) * 1e12);
    }
    double settled_fall = settled[0];
    double settled_rise = settled[1];

    double tau_rise = (settled_rise - at.exp.delay_pure) / std::log(2.0);
    double tau_fall = (settled_fall - at.exp.delay_pure) / std::log(2.0);
    std::cout << cell.cell << " " << arc.arc.pin << " at " << chosen->slew << " ps, " << chosen->load << " fF ("
              << chosen->load_rise << " / " << chosen->load_fall << " fF): fitted tau " << at.exp.tau_rise << " / "
              << at.exp.tau_fall << " ps, from the program's settled edges " << tau_rise << " / " << tau_fall << " ps\n";
    EXPECT_NEAR(at.exp.tau_rise, tau_rise, 0.25 * tau_rise);
    EXPECT_NEAR(at.exp.tau_fall, tau_fall, 0.25 * tau_fall);
    EXPECT_EQ(at.exp.tau_rise > at.exp.tau_fall, settled_rise > settled_fall);
}

// INVx2_R's condition whose settled edges differ most, its first training points 2 ps above each edge, and the
// testbench that the points file records for it
struct InverterPoints {
    measure::CellPoints cell;
    const measure::ConditionPoints* chosen = nullptr;
    const measure::Point* rise = nullptr;
    const measure::Point* fall = nullptr;
    measure::DelayPlan plan;
    measure::PulseBench bench;
};

void read_inverter_points(const measure::Config& config, measure::Setup& setup, InverterPoints& read)
{
    const std::string name = "INVx2_ASAP7_75t_R";
    fs::path file = extraction_folder() / "points" / config.corner.name / (name + ".json");
    ASSERT_TRUE(fs::exists(file)) << file << " is missing; make library writes it";
    read.cell = write::read_points(file);
    ASSERT_EQ(read.cell.arcs.size(), 1u);

    read.chosen = widest_apart(read.cell.arcs.front().conditions);
    ASSERT_NE(read.chosen, nullptr);
    read.rise = moderate_point(read.chosen->rise);
    read.fall = moderate_point(read.chosen->fall);
    ASSERT_NE(read.rise, nullptr);
    ASSERT_NE(read.fall, nullptr);

    setup.max_step = read.cell.max_step;
    read.plan = measure::plan_delay_function(setup, name, config.delay_functions,
                                             recorded_contexts(read.cell, 0, *read.chosen), extracted_pins(config));
    ASSERT_NO_FATAL_FAILURE(expect_same_arcs(read.plan, read.cell));
    read.bench = measure::recorded_bench(read.plan, 0, *read.chosen);
}

// a training point of each output edge of INVx2_R, from the points file and from the ngspice program on one pulse
TEST(DelayFunctionSpice, TrainingPointsMatchTheProgramOnOnePulse)
{
    measure::Config config = measure::read_config(fs::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    ScratchFolder folder;
    measure::Setup setup = delay_setup(folder.path() / "build");
    InverterPoints read;
    ASSERT_NO_FATAL_FAILURE(read_inverter_points(config, setup, read));
    const std::string& name = read.cell.cell;
    const measure::CellPoints& cell = read.cell;
    const measure::ArcPoints& points = cell.arcs.front();
    const measure::ConditionPoints* chosen = read.chosen;
    const measure::Point* rise = read.rise;
    const measure::Point* fall = read.fall;
    ASSERT_GT(std::abs(rise->delay - fall->delay), 0.1) << "the edges are too close to tell a swap";
    const measure::DelayPlan& plan = read.plan;
    const measure::ArcPlan& arc = plan.cell.arcs.front();
    const measure::PulseBench& bench = read.bench;
    int sense = measure::source_sense(plan, plan.benches.front(), bench.rung);
    double middle = cell.vdd / 2;

    // T and δ of the second edge of one pulse, and the delay of its first edge
    struct Crossings {
        double time = 0;
        double delay = 0;
        double first_delay = 0;
        bool first_settled = false;
    };
    auto program = [&](int edge, const measure::DirectionPoints& direction, const measure::Point& point) {
        EXPECT_EQ(direction.edge, edge > 0 ? "rise" : "fall");
        int polarity = polarity_of(edge, arc.arc.sense);
        EXPECT_EQ(direction.polarity, polarity) << direction.edge << " points come from the other pulse";

        double window = direction.input_lag + direction.waveform.back() + measure::tail_steps * setup.max_step;
        measure::Layout layout = measure::lay_out(measure::SegmentKind::pulse, polarity, point.width, window,
                                                  setup.corner.vdd, {setup.max_step, setup.max_step / 10}, sense);
        session::Job job = measure::pulse_job(setup, plan, 0, bench, layout, setup.max_step, direction.edge + " pulse");
        int output = measure::first_output(polarity, arc.arc.sense);
        std::string deck = program_deck(job, bench.input_capacitance, bench.top_up,
                                        when("input_first", "drive", middle, polarity) +
                                            when("input_second", "drive", middle, -polarity) +
                                            when("output_first", "out", middle, output) +
                                            when("output_second", "out", middle, -output));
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
              << chosen->pre_drivers << " " << cell.pre_driver << " into " << chosen->drivers << " " << chosen->driver
              << ", " << chosen->input_capacitance << " fF at the input, " << chosen->receivers << " receivers and "
              << chosen->top_up << " fF at the output\n"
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

// one instance line, its nodes in the order of the cell's subcircuit ports
std::string instance(const std::string& name, const measure::CellPlan& cell, const std::map<std::string, std::string>& nodes)
{
    std::string line = name;
    for (const std::string& port : cell.ports) {
        auto node = nodes.find(port);
        if (node == nodes.end())
            throw std::runtime_error(cell.cell + " port " + port + " has no node in the deck");
        line += " " + node->second;
    }
    return line + " " + cell.cell + "\n";
}

// a driver or receiver, with its other inputs on the rails of its pin's first arc
std::string stage_instance(const std::string& name, const measure::Stage& stage, const std::string& input,
                           const std::string& output)
{
    std::map<std::string, std::string> nodes = {{"VDD", "supply"}, {"VSS", "ground"}};
    for (const auto& [pin, high] : stage.arc.side)
        nodes[pin] = high ? "supply" : "ground";
    nodes[stage.pin] = input;
    nodes[stage.cell.kit_cell.output] = output;
    return instance(name, stage.cell, nodes);
}

// the source's corners in ps and volts, from where the layout places the segment
std::vector<std::pair<double, double>> source_corners(const measure::Layout& layout, double vdd)
{
    const measure::Segment& segment = layout.segment;
    double base = segment.polarity * layout.source_sense > 0 ? 0.0 : vdd;
    double away = vdd - base;
    double start = segment.start;
    double width = segment.width;
    double ramp = measure::source_ramp;
    if (width > ramp)
        return {{0, base}, {start, base}, {start + ramp, away}, {start + width, away}, {start + width + ramp, base}};
    double reached = base + (away - base) * width / ramp;
    return {{0, base}, {start, base}, {start + width, reached}, {start + 2 * width, base}};
}

// the numbers of a layout's source, "[ t v t v ... ]" with times in seconds
std::vector<double> pwl_numbers(const std::string& pwl)
{
    std::istringstream words(pwl);
    std::vector<double> numbers;
    std::string word;
    while (words >> word) {
        if (word != "[" && word != "]")
            numbers.push_back(std::stod(word));
    }
    return numbers;
}

// one training point of INVx2_R in the ngspice program, on a deck that the test writes itself with the circuit
// context of its condition, against the points file
TEST(DelayFunctionSpice, TrainingPointMatchesTheProgramOnAnOwnDeck)
{
    measure::Config config = measure::read_config(fs::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    ScratchFolder folder;
    measure::Setup setup = delay_setup(folder.path() / "build");
    InverterPoints read;
    ASSERT_NO_FATAL_FAILURE(read_inverter_points(config, setup, read));
    const std::string& name = read.cell.cell;
    const measure::CellPoints& cell = read.cell;
    const measure::ArcPoints& points = cell.arcs.front();
    const measure::ConditionPoints* chosen = read.chosen;
    const measure::Point* rise = read.rise;
    const measure::Point* fall = read.fall;
    const measure::DelayPlan& plan = read.plan;
    const measure::ArcPlan& arc = plan.cell.arcs.front();
    const measure::ArcBench& context = plan.benches.front();
    const measure::PulseBench& bench = read.bench;
    const measure::Stage& driver = context.drivers.at(bench.rung.driver);
    int sense = measure::source_sense(plan, context, bench.rung);
    double vdd = setup.corner.vdd;
    ASSERT_NEAR(cell.vdd, vdd, 1e-12);
    double middle = vdd / 2;

    // the circuit context without its source
    std::set<std::string> netlists;
    for (const measure::CellPlan* used :
         std::initializer_list<const measure::CellPlan*>{&plan.cell, &plan.pre_driver.cell, &driver.cell, &context.receiver.cell})
        netlists.insert(fs::absolute(used->netlist).string());
    std::string circuit = "* " + name + " " + arc.arc.pin + " in its circuit context\n";
    circuit += ".include \"" + kit::model_card(setup.location, setup.kit, setup.corner.process).string() + "\"\n";
    for (const std::string& netlist : netlists)
        circuit += ".include \"" + netlist + "\"\n";
    circuit += ".temp " + number(setup.corner.temperature) + "\n.options tnom=" + number(setup.corner.temperature) + "\n";
    circuit += "vsupply supply 0 " + number(vdd) + "\nvground ground 0 0\n";
    for (int i = 1; i <= bench.rung.pre_drivers; ++i)
        circuit += stage_instance("xpre" + std::to_string(i), plan.pre_driver, "source", "pre");
    for (int i = 1; i <= bench.rung.drivers; ++i)
        circuit += stage_instance("xdriver" + std::to_string(i), driver, "pre", "drive");
    circuit += "cin drive 0 " + number(bench.input_capacitance) + "f\n";
    std::map<std::string, std::string> dut = {{arc.arc.pin, "drive"},
                                              {plan.cell.kit_cell.output, "out"},
                                              {"VDD", "supply"},
                                              {"VSS", "ground"}};
    for (const auto& [pin, high] : arc.arc.side) {
        dut[pin] = "side_" + pin;
        circuit += "vside_" + pin + " side_" + pin + " 0 " + number(high ? vdd : 0.0) + "\n";
    }
    circuit += instance("xdut", plan.cell, dut);
    for (int i = 1; i <= bench.receivers; ++i) {
        std::string own = std::to_string(i);
        circuit += stage_instance("xreceiver" + own, context.receiver, "out", "receiver" + own);
        circuit += stage_instance("xload" + own, context.receiver, "receiver" + own, "load" + own);
    }
    circuit += "cload out 0 " + number(bench.top_up) + "f\n";

    struct Crossings {
        double time = 0;
        double delay = 0;
    };
    auto program = [&](int edge, const measure::DirectionPoints& direction, const measure::Point& point) {
        int polarity = polarity_of(edge, arc.arc.sense);
        EXPECT_EQ(direction.polarity, polarity) << direction.edge << " points come from the other pulse";
        double window = direction.input_lag + direction.waveform.back() + measure::tail_steps * setup.max_step;
        measure::Layout layout = measure::lay_out(measure::SegmentKind::pulse, polarity, point.width, window, vdd,
                                                  {setup.max_step, setup.max_step / 10}, sense);

        // own corners, checked against the layout's source
        std::vector<std::pair<double, double>> corners = source_corners(layout, vdd);
        std::vector<double> laid = pwl_numbers(layout.pwl);
        EXPECT_EQ(laid.size(), 2 * corners.size()) << layout.pwl;
        std::string pwl;
        for (std::size_t c = 0; c < corners.size(); ++c) {
            if (2 * c + 1 < laid.size()) {
                EXPECT_NEAR(corners[c].first, laid[2 * c] * 1e12, 1e-6) << layout.pwl;
                EXPECT_NEAR(corners[c].second, laid[2 * c + 1], 1e-9) << layout.pwl;
            }
            pwl += (c ? " " : "") + number(corners[c].first) + "p " + number(corners[c].second);
        }

        int output = measure::first_output(polarity, arc.arc.sense);
        std::string deck = circuit + "vsource source 0 pwl(" + pwl + ")\n" + ".tran " + number(setup.max_step) + "p " +
                           number(layout.stop) + "p 0 " + number(setup.max_step) + "p\n" +
                           when("input_first", "drive", middle, polarity) + when("input_second", "drive", middle, -polarity) +
                           when("output_first", "out", middle, output) + when("output_second", "out", middle, -output) +
                           ".end\n";
        std::string transcript = run_program(setup, folder.path(), "own_" + direction.edge, deck);

        std::map<std::string, double> times;
        for (const char* label : {"input_first", "input_second", "output_first", "output_second"})
            times[label] = printed(transcript, label) * 1e12;
        EXPECT_LT(times["input_first"], times["output_first"]) << direction.edge;
        EXPECT_LT(times["output_first"], times["output_second"]) << direction.edge;
        EXPECT_LT(times["output_second"], layout.stop) << direction.edge << " lies past the window";
        return Crossings{times["input_second"] - times["output_first"], times["output_second"] - times["input_second"]};
    };
    Crossings rise_program = program(1, chosen->rise, *rise);
    Crossings fall_program = program(-1, chosen->fall, *fall);

    std::ostringstream figures;
    figures.precision(8);
    figures << name << " " << points.arc.pin << " at " << chosen->slew << " ps, " << chosen->load << " fF ("
            << chosen->load_rise << " / " << chosen->load_fall << " fF), " << bench.rung.pre_drivers << " "
            << plan.pre_driver.name() << " into " << bench.rung.drivers << " " << driver.name() << ", "
            << bench.input_capacitance << " fF at the input, " << bench.receivers << " " << context.receiver.name()
            << " and " << bench.top_up << " fF at the output\n"
            << "  rise, width " << rise->width << " ps: points file T " << rise->time << " ps, delay " << rise->delay
            << " ps; program T " << rise_program.time << " ps, delay " << rise_program.delay << " ps\n"
            << "  fall, width " << fall->width << " ps: points file T " << fall->time << " ps, delay " << fall->delay
            << " ps; program T " << fall_program.time << " ps, delay " << fall_program.delay << " ps\n";
    std::cout << figures.str();
    EXPECT_NEAR(rise->time, rise_program.time, 0.05);
    EXPECT_NEAR(rise->delay, rise_program.delay, 0.05);
    EXPECT_NEAR(fall->time, fall_program.time, 0.05);
    EXPECT_NEAR(fall->delay, fall_program.delay, 0.05);
    EXPECT_GT(std::abs(rise_program.delay - fall_program.delay), 0.1) << "the edges are too close to tell a swap";
}

// lines of a deck that start with an instance prefix and a number
std::vector<std::string> instances(const std::string& deck, const std::string& prefix)
{
    std::vector<std::string> found;
    std::istringstream lines(deck);
    std::string line;
    std::regex pattern("^" + prefix + "[0-9]+ .*");
    while (std::getline(lines, line)) {
        if (std::regex_match(line, pattern))
            found.push_back(line);
    }
    return found;
}

// a stage's rails: its own supply pins and the side inputs of its pin's first arc
void expect_rails(const std::string& line, const measure::Stage& stage, const std::string& where)
{
    int high = 1;
    int low = 1;
    for (const auto& [pin, level] : stage.arc.side)
        ++(level ? high : low);
    std::map<std::string, int> seen;
    std::istringstream words(line);
    std::string word;
    while (words >> word)
        ++seen[word];
    EXPECT_EQ(seen["supply"], high) << where << ": " << line;
    EXPECT_EQ(seen["ground"], low) << where << ": " << line;
}

double altered(const session::Job& job, const std::string& target)
{
    for (const auto& [name, value] : job.alters) {
        if (name == target)
            return std::stod(value);
    }
    throw std::runtime_error(job.label + " alters no " + target);
}

// pin loads with unequal edges, so that no test here needs a simulation
std::map<std::string, std::vector<measure::PinLoad>> fixed_pins()
{
    return {{"INVx2_ASAP7_75t_R", {{"A", 0.808, 0.819, 1.174, 1.174, 6.5, 6.0, 10}}},
            {"NAND2xp33_ASAP7_75t_R",
             {{"A", 0.230, 0.274, 0.325, 0.325, 4.9, 4.6, 13}, {"B", 0.218, 0.241, 0.354, 0.354, 4.9, 4.5, 13}}}};
}

std::vector<measure::ArcContext> fixed_contexts(const std::string& cell)
{
    if (cell == "INVx2_ASAP7_75t_R")
        return {{{cell, "A"}, {cell, "A"}}};
    measure::ArcContext nand{{"NAND2xp33_ASAP7_75t_R", "A"}, {"NAND2xp33_ASAP7_75t_R", "B"}};
    return {nand, nand};
}

TEST(DelayFunctionDeck, BuildsEveryReceiverAndTopsUpOnlyAboveTheLastWholeOne)
{
    ScratchFolder folder;
    measure::Setup setup = delay_setup(folder.path() / "build");
    measure::Config config = measure::read_config(fs::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    std::map<std::string, std::vector<measure::PinLoad>> pins = fixed_pins();
    const double input_capacitance = 0.4;
    int checked = 0;

    for (std::string name : {"INVx2_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"}) {
        for (int whole : {1, 4}) {
            measure::DelayFunctionConfig delay = config.delay_functions;
            delay.whole_receivers = whole;
            measure::DelayPlan plan = measure::plan_delay_function(setup, name, delay, fixed_contexts(name), pins);
            ASSERT_EQ(plan.whole_receivers, whole);
            ASSERT_EQ(plan.benches.size(), plan.cell.arcs.size());
            ASSERT_EQ(plan.load_receivers, config.delay_functions.load_receivers.at(name));

            for (std::size_t a = 0; a < plan.benches.size(); ++a) {
                const measure::ArcBench& context = plan.benches[a];
                const measure::PinLoad& receiver = context.receiver_load;
                double single = (receiver.rise + receiver.fall) / 2;
                ASSERT_EQ(context.loads.size(), plan.load_receivers.size());

                for (std::size_t l = 0; l < context.loads.size(); ++l) {
                    double count = plan.load_receivers[l];
                    double load = context.loads[l];
                    std::string where = name + "/" + plan.cell.arcs[a].arc.pin + " at " + number(count) +
                                        " receivers, " + std::to_string(whole) + " whole";
                    EXPECT_NEAR(load, count * single, 1e-12) << where;

                    // load makeup
                    measure::LoadMakeup makeup = measure::load_makeup(receiver, load, whole);
                    int built = std::min(whole, static_cast<int>(std::floor(count + 1e-9)));
                    EXPECT_EQ(makeup.receivers, built) << where;
                    EXPECT_NEAR(makeup.top_up, (count - built) * single, 1e-12) << where;
                    EXPECT_NEAR(makeup.rise, makeup.receivers * receiver.rise + makeup.top_up, 1e-12) << where;
                    EXPECT_NEAR(makeup.fall, makeup.receivers * receiver.fall + makeup.top_up, 1e-12) << where;
                    bool whole_within = std::abs(count - std::round(count)) < 1e-9 && count <= whole + 1e-9;
                    EXPECT_EQ(makeup.top_up == 0, whole_within) << where << ": top-up " << makeup.top_up << " fF";

                    for (const measure::Rung& rung : measure::driver_rungs(context)) {
                        measure::PulseBench bench{rung, input_capacitance, makeup.receivers, makeup.top_up};
                        const measure::Stage& driver = context.drivers.at(rung.driver);
                        measure::Layout layout = measure::lay_out(measure::SegmentKind::pulse, 1, 5.0, 40.0, setup.corner.vdd,
                                                                  {setup.max_step, setup.max_step / 10},
                                                                  measure::source_sense(plan, context, rung));
                        session::Job job = measure::pulse_job(setup, plan, a, bench, layout, setup.max_step, where);
                        std::string stages = where + ", " + std::to_string(rung.pre_drivers) + " pre-drivers into " +
                                             std::to_string(rung.drivers) + " " + driver.name();

                        // stages around the DUT
                        std::vector<std::string> pre = instances(job.deck, "xpre");
                        std::vector<std::string> drivers = instances(job.deck, "xdriver");
                        std::vector<std::string> receivers = instances(job.deck, "xreceiver");
                        std::vector<std::string> loads = instances(job.deck, "xload");
                        ASSERT_EQ(pre.size(), static_cast<std::size_t>(rung.pre_drivers)) << stages;
                        ASSERT_EQ(drivers.size(), static_cast<std::size_t>(rung.drivers)) << stages;
                        ASSERT_EQ(receivers.size(), static_cast<std::size_t>(makeup.receivers)) << stages;
                        ASSERT_EQ(loads.size(), static_cast<std::size_t>(makeup.receivers)) << stages;
                        for (const std::string& line : pre) {
                            EXPECT_TRUE(contains(line, " " + plan.pre_driver.cell.cell) && contains(line, " source ") &&
                                        contains(line, " pre "))
                                << stages << ": " << line;
                            expect_rails(line, plan.pre_driver, stages);
                        }
                        for (const std::string& line : drivers) {
                            EXPECT_TRUE(contains(line, " " + driver.cell.cell) && contains(line, " pre ") &&
                                        contains(line, " drive "))
                                << stages << ": " << line;
                            expect_rails(line, driver, stages);
                        }
                        for (int k = 1; k <= makeup.receivers; ++k) {
                            std::string own = std::to_string(k);
                            const std::string& received = receivers[k - 1];
                            const std::string& loaded = loads[k - 1];
                            EXPECT_TRUE(contains(received, " " + context.receiver.cell.cell) && contains(received, " out ") &&
                                        contains(received, " receiver" + own + " "))
                                << stages << ": " << received;
                            EXPECT_TRUE(contains(loaded, " " + context.receiver.cell.cell) &&
                                        contains(loaded, " receiver" + own + " ") && contains(loaded, " load" + own + " "))
                                << stages << ": " << loaded;
                            expect_rails(received, context.receiver, stages);
                            expect_rails(loaded, context.receiver, stages);
                        }
                        EXPECT_EQ(contains(job.deck, "\nvside_"), !plan.cell.arcs[a].arc.side.empty()) << stages;
                        for (const auto& [pin, high] : plan.cell.arcs[a].arc.side) {
                            std::string source = "\nvside_" + pin + " side_" + pin + " 0 " + number(high ? setup.corner.vdd : 0.0);
                            EXPECT_TRUE(contains(job.deck, source + "\n")) << stages << ": side input " << pin;
                        }

                        // the nodeset starts every receiver and its loaded copy at its own rail; a positive pulse
                        // starts with the DUT input low
                        double output = plan.cell.arcs[a].arc.sense == "negative_unate" ? setup.corner.vdd : 0.0;
                        double received = context.receiver.sense > 0 ? output : setup.corner.vdd - output;
                        double copied = context.receiver.sense > 0 ? received : setup.corner.vdd - received;
                        EXPECT_TRUE(contains(job.deck, " v(drive)=0 v(out)=" + number(output))) << stages;
                        for (int k = 1; k <= makeup.receivers; ++k) {
                            std::string own = std::to_string(k);
                            EXPECT_TRUE(contains(job.deck, " v(receiver" + own + ")=" + number(received) + " v(load" + own +
                                                               ")=" + number(copied)))
                                << stages;
                        }

                        // capacitors
                        EXPECT_NEAR(altered(job, "cin"), input_capacitance * 1e-15, 1e-24) << stages;
                        double top_up = altered(job, "cload");
                        EXPECT_NEAR(top_up, makeup.top_up * 1e-15, 1e-24) << stages;
                        EXPECT_EQ(top_up == 0, whole_within) << stages << ": cload " << top_up;
                        EXPECT_EQ(top_up > 0, count > makeup.receivers + 1e-9) << stages << ": cload " << top_up;
                        ++checked;
                    }
                }
            }
        }
    }
    // one inverter arc of 4 rungs and two nor arcs of 8, at 3 loads and 2 limits
    EXPECT_EQ(checked, (4 + 2 * 8) * 3 * 2);
}

TEST(DelayFunctionDeck, RefusesAGridLoadBelowOneReceiver)
{
    ScratchFolder folder;
    measure::Setup setup = delay_setup(folder.path() / "build");
    measure::Config config = measure::read_config(fs::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    std::map<std::string, std::vector<measure::PinLoad>> pins = fixed_pins();

    for (std::string name : {"INVx2_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"}) {
        for (int whole : {1, 4}) {
            measure::DelayFunctionConfig delay = config.delay_functions;
            delay.whole_receivers = whole;
            delay.load_receivers[name] = {0.5, 1, 2};
            std::string refused = error_of([&] { measure::plan_delay_function(setup, name, delay, fixed_contexts(name), pins); });
            EXPECT_TRUE(contains(refused, "below one receiver")) << name << ": " << refused;

            delay.load_receivers[name] = {1, 2, 4};
            measure::DelayPlan plan = measure::plan_delay_function(setup, name, delay, fixed_contexts(name), pins);
            for (const measure::ArcBench& context : plan.benches) {
                double single = (context.receiver_load.rise + context.receiver_load.fall) / 2;
                std::string below = error_of([&] { measure::load_makeup(context.receiver_load, 0.5 * single, whole); });
                EXPECT_TRUE(contains(below, "below one receiver")) << name << ": " << below;
                EXPECT_NO_THROW(measure::load_makeup(context.receiver_load, single, whole)) << name;
            }
        }
    }
}

}
