#include <cmath>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "circuits/glitch.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;
namespace fs = std::filesystem;

const fs::path circuit_cases = fs::path(CUVOL_SOURCE_DIR) / "tests" / "cases" / "circuits";

circuits::NetTrace net(const std::string& name, const std::vector<double>& times, int first_direction = 1)
{
    circuits::NetTrace trace;
    trace.net = name;
    int direction = first_direction;
    for (double time : times) {
        trace.crossings.push_back({time, direction});
        direction = -direction;
    }
    trace.segments.assign(times.size() + 1, session::Segment{0, 0.7});
    return trace;
}

TEST(GlitchSteps, WorstDifferenceDecidesAndCountsMustAgree)
{
    std::vector<circuits::NetTrace> coarse = {net("a", {10, 20}), net("n1", {15, 26})};

    // just inside and just past the bound
    std::vector<circuits::NetTrace> inside = {net("a", {10, 20}), net("n1", {15.0499, 26})};
    circuits::StepComparison held = circuits::compare_steps(coarse, inside);
    EXPECT_TRUE(held.holds);
    EXPECT_NEAR(held.worst, 0.0499, 1e-9);
    EXPECT_EQ(held.worst_net, "n1");
    EXPECT_EQ(held.crossings, 4);
    std::vector<circuits::NetTrace> past = {net("a", {10, 20}), net("n1", {15, 26.0501})};
    circuits::StepComparison missed = circuits::compare_steps(coarse, past);
    EXPECT_FALSE(missed.holds);
    EXPECT_NEAR(missed.worst, 0.0501, 1e-9);
    EXPECT_TRUE(missed.failure.empty());

    // the larger of two unequal differences, in both orders of the nets
    std::vector<circuits::NetTrace> first = {net("a", {10.03, 20}), net("n1", {15.01, 26})};
    std::vector<circuits::NetTrace> second = {net("a", {10.01, 20}), net("n1", {15.03, 26})};
    EXPECT_EQ(circuits::compare_steps(coarse, first).worst_net, "a");
    EXPECT_EQ(circuits::compare_steps(coarse, second).worst_net, "n1");
    EXPECT_NEAR(circuits::compare_steps(coarse, first).worst, 0.03, 1e-9);
    EXPECT_NEAR(circuits::compare_steps(coarse, second).worst, 0.03, 1e-9);

    // a pulse that one step keeps and the other cancels
    std::vector<circuits::NetTrace> cancelled = {net("a", {10, 20}), net("n1", {})};
    circuits::StepComparison lost = circuits::compare_steps(coarse, cancelled);
    EXPECT_FALSE(lost.holds);
    EXPECT_NE(lost.failure.find("net n1 crosses VDD/2 2 times"), std::string::npos) << lost.failure;

    // a net missing, a swapped direction, nothing to compare
    EXPECT_FALSE(circuits::compare_steps(coarse, {net("a", {10, 20}), net("n2", {15, 26})}).holds);
    EXPECT_FALSE(circuits::compare_steps(coarse, {net("a", {10, 20}), net("n1", {15, 26}, -1)}).holds);
    EXPECT_FALSE(circuits::compare_steps({net("a", {})}, {net("a", {})}).holds);
    EXPECT_FALSE(circuits::compare_steps(coarse, {net("a", {10, 20})}).holds);

    // two slices combine into the worse one, in both orders
    circuits::StepComparison small = circuits::compare_steps(coarse, first);
    for (bool reversed : {false, true}) {
        circuits::StepComparison both = reversed ? circuits::worse(missed, small) : circuits::worse(small, missed);
        EXPECT_FALSE(both.holds) << reversed;
        EXPECT_NEAR(both.worst, 0.0501, 1e-9) << reversed;
        EXPECT_EQ(both.crossings, 8) << reversed;
    }
}

// a stage whose pulses pass at a replayer-frame T of 1.1 ps or more, with T measured from a first output edge
// that slows near the edge
struct KnownEdge {
    double settled = 5.3;
    double edge = 1.1;
    int runs = 0;

    std::vector<circuits::PulseOutcome> operator()(const std::vector<double>& widths)
    {
        ++runs;
        std::vector<circuits::PulseOutcome> outcomes;
        for (double width : widths) {
            circuits::PulseOutcome outcome;
            outcome.reached = true;
            outcome.replayer_time = width - settled;
            if (outcome.replayer_time >= edge) {
                outcome.passed = true;
                double above = outcome.replayer_time - edge;
                outcome.time = -0.7 + 2 * std::sqrt(above);
                outcome.output_width = 4 * std::sqrt(above);
            }
            outcomes.push_back(outcome);
        }
        return outcomes;
    }
};

TEST(GlitchEdges, BisectionBracketsAKnownEdge)
{
    KnownEdge stage;
    circuits::EdgeSearch search = circuits::bisect_edge(2.0, 13.0, std::ref(stage));
    double width = stage.settled + stage.edge;
    EXPECT_LT(search.cancelled_width, width);
    EXPECT_GE(search.passed_width, width);
    EXPECT_LE(search.passed.replayer_time - search.cancelled.replayer_time, circuits::edge_bound);
    EXPECT_GT(search.passed.replayer_time - search.cancelled.replayer_time, 0);
    EXPECT_NEAR(search.passed.replayer_time, stage.edge, circuits::edge_bound);
    EXPECT_EQ(search.runs, stage.runs);
    EXPECT_LE(search.runs, circuits::edge_run_limit);
    EXPECT_EQ(search.noise, 0);

    // the same edge from a bracket on the other side of the first guesses
    KnownEdge again;
    circuits::EdgeSearch other = circuits::bisect_edge(6.0, 40.0, std::ref(again));
    EXPECT_NEAR(other.passed.replayer_time, again.edge, circuits::edge_bound);
}

TEST(GlitchEdges, SliceWithoutASurvivorOrACancelFails)
{
    auto never = [](const std::vector<double>& widths) {
        std::vector<circuits::PulseOutcome> outcomes(widths.size());
        for (circuits::PulseOutcome& outcome : outcomes) {
            outcome.reached = true;
            outcome.replayer_time = -3;
        }
        return outcomes;
    };
    std::string message = error_of([&] { circuits::bisect_edge(2, 13, never); });
    EXPECT_NE(message.find("no pulse of the slice passes"), std::string::npos) << message;

    auto always = [](const std::vector<double>& widths) {
        std::vector<circuits::PulseOutcome> outcomes(widths.size());
        for (std::size_t i = 0; i < widths.size(); ++i) {
            outcomes[i].reached = true;
            outcomes[i].passed = true;
            outcomes[i].replayer_time = widths[i];
            outcomes[i].time = widths[i];
        }
        return outcomes;
    };
    message = error_of([&] { circuits::bisect_edge(2, 13, always); });
    EXPECT_NE(message.find("no pulse of the slice is cancelled"), std::string::npos) << message;

    auto upstream = [](const std::vector<double>& widths) { return std::vector<circuits::PulseOutcome>(widths.size()); };
    message = error_of([&] { circuits::bisect_edge(2, 13, upstream); });
    EXPECT_NE(message.find("dies before it reaches the stage"), std::string::npos) << message;

    auto short_run = [](const std::vector<double>&) { return std::vector<circuits::PulseOutcome>(1); };
    message = error_of([&] { circuits::bisect_edge(2, 13, short_run); });
    EXPECT_NE(message.find("outcomes for"), std::string::npos) << message;

    EXPECT_FALSE(error_of([] { circuits::EdgeBisection(5, 5); }).empty());
    EXPECT_FALSE(error_of([] { circuits::EdgeBisection(0, 5); }).empty());

    // a step too coarse to close the bracket in the runs allowed
    KnownEdge stage;
    message = error_of([&] { circuits::bisect_edge(2, 13, std::ref(stage), 3, 2); });
    EXPECT_NE(message.find("not bracketed within"), std::string::npos) << message;
}

TEST(GlitchEdges, PassBelowACancelIsNoise)
{
    KnownEdge stage;
    int calls = 0;
    auto noisy = [&](const std::vector<double>& widths) {
        std::vector<circuits::PulseOutcome> outcomes = stage(widths);
        if (calls++ == 0) {
            // the narrowest pulse of the first run passes, below every cancelled one
            outcomes.front().passed = true;
            outcomes.front().time = -2;
        }
        return outcomes;
    };
    circuits::EdgeSearch search = circuits::bisect_edge(2, 13, noisy);
    EXPECT_EQ(search.noise, 1);
    EXPECT_NEAR(search.passed.replayer_time, stage.edge, circuits::edge_bound);
}

TEST(GlitchCases, PulsesOfTheInverterChain)
{
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    circuits::Circuit circuit = circuits::prepare_circuit(setup, circuits::read_case(circuit_cases / "inv_chain_r.toml"));
    std::vector<circuits::CasePulse> pulses = circuits::case_pulses(circuit, 9000);

    // the settled edges are no pulses
    std::map<int, int> counts;
    for (const circuits::CasePulse& pulse : pulses)
        ++counts[pulse.direction];
    EXPECT_EQ(counts[1], 12);
    EXPECT_EQ(counts[-1], 12);
    EXPECT_DOUBLE_EQ(pulses.front().first, 650);
    EXPECT_DOUBLE_EQ(pulses.front().width(), 100);
    EXPECT_DOUBLE_EQ(pulses.front().end, 1050);
    EXPECT_DOUBLE_EQ(pulses.back().width(), 7);
    EXPECT_DOUBLE_EQ(pulses.back().end, 8736);

    // a slice of three negative pulses starts high and keeps its widths
    circuits::Case slice = circuits::pulse_case(circuit, pulses.back(), {5, 6.5, 8});
    ASSERT_EQ(slice.stimuli.size(), 1u);
    const circuits::Stimulus& stimulus = slice.stimuli.front();
    EXPECT_EQ(stimulus.initial, 1);
    ASSERT_EQ(stimulus.edges.size(), 6u);
    double spacing = circuits::pulse_spacing(circuit);
    EXPECT_DOUBLE_EQ(stimulus.edges[0].time, circuits::pulse_start);
    EXPECT_EQ(stimulus.edges[0].level, 0);
    EXPECT_DOUBLE_EQ(stimulus.edges[1].time - stimulus.edges[0].time, 5);
    EXPECT_EQ(stimulus.edges[1].level, 1);
    EXPECT_DOUBLE_EQ(stimulus.edges[2].time - stimulus.edges[1].time, spacing);
    EXPECT_DOUBLE_EQ(stimulus.edges[5].time - stimulus.edges[4].time, 8);
    EXPECT_FALSE(error_of([&] { circuits::pulse_case(circuit, pulses.back(), {}); }).empty());
    EXPECT_FALSE(error_of([&] { circuits::pulse_case(circuit, pulses.back(), {2, -1}); }).empty());
}

TEST(GlitchCases, SliceHoldsTheNarrowestSurvivorAndTheWidestLoss)
{
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    circuits::Case source = circuits::read_case(circuit_cases / "inv_chain_r.toml");
    source.stimuli[0].edges = {{50, 1}, {350, 0}, {650, 1}, {664, 0}, {964, 1}, {975, 0}, {1275, 1}, {1284, 0}};
    circuits::Circuit circuit = circuits::prepare_circuit(setup, source);
    std::vector<circuits::CasePulse> pulses = circuits::case_pulses(circuit, 1600);
    ASSERT_EQ(pulses.size(), 3u);

    // the 14 ps pulse reaches y, the 11 and 9 ps pulses do not
    std::vector<circuits::NetTrace> traces;
    for (const circuits::Net& view : circuit.view.nets) {
        std::vector<double> times = {60, 360, 660, 674};
        if (view.name != "y" && view.name != "n6")
            times.insert(times.end(), {974, 985});
        traces.push_back(net(view.name, times));
    }
    std::vector<circuits::CasePulse> slice = circuits::slice_pulses(circuit, traces, pulses);
    ASSERT_EQ(slice.size(), 2u);
    EXPECT_DOUBLE_EQ(slice[0].width(), 14);
    EXPECT_DOUBLE_EQ(slice[1].width(), 11);

    // nothing reaches the output
    for (circuits::NetTrace& trace : traces) {
        if (trace.net == "y")
            trace = net("y", {60, 360});
    }
    std::string message = error_of([&] { circuits::slice_pulses(circuit, traces, pulses); });
    EXPECT_NE(message.find("a slice holds no surviving pulse"), std::string::npos) << message;

    // an odd count at the output
    for (circuits::NetTrace& trace : traces) {
        if (trace.net == "y")
            trace = net("y", {60, 360, 660});
    }
    message = error_of([&] { circuits::slice_pulses(circuit, traces, pulses); });
    EXPECT_NE(message.find("not twice or never"), std::string::npos) << message;
}

TEST(GlitchCases, StageOutcomesInBothFrames)
{
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    circuits::Circuit circuit = circuits::prepare_circuit(setup, circuits::read_case(circuit_cases / "inv_chain_r.toml"));
    circuits::CasePulse pulse{"a", 1, 650, 664, 964};
    circuits::Circuit slice = circuit;
    slice.source = circuits::pulse_case(circuit, pulse, {9, 12});
    double start = circuits::pulse_start;
    double next = start + 9 + circuits::pulse_spacing(circuit);

    // stage g3 sees a positive pulse: it cancels the first and passes the second
    circuits::GateSettled settled{5.5, 4.8};
    std::vector<circuits::NetTrace> traces = {net("n2", {start + 11, start + 19, next + 11, next + 22}),
                                              net("n3", {next + 16, next + 24}, -1)};
    std::vector<circuits::PulseOutcome> outcomes =
        circuits::stage_outcomes(slice, traces, "n2", "n3", -1, settled, 2);
    ASSERT_EQ(outcomes.size(), 2u);
    EXPECT_TRUE(outcomes[0].reached);
    EXPECT_FALSE(outcomes[0].passed);
    // the first edge falls at the output, so its settled delay is the falling one
    EXPECT_NEAR(outcomes[0].replayer_time, 8 - 4.8, 1e-9);
    EXPECT_TRUE(outcomes[1].passed);
    EXPECT_NEAR(outcomes[1].time, 22 - 16, 1e-9);
    EXPECT_NEAR(outcomes[1].replayer_time, 11 - 4.8, 1e-9);
    EXPECT_NEAR(outcomes[1].output_width, 8, 1e-9);
    EXPECT_DOUBLE_EQ(outcomes[1].peak, 0.7);

    // a pulse that never reached the stage, and an odd count
    traces[0] = net("n2", {next + 11, next + 22});
    EXPECT_FALSE(circuits::stage_outcomes(slice, traces, "n2", "n3", -1, settled, 2)[0].reached);
    traces[0] = net("n2", {start + 11, next + 11, next + 22});
    EXPECT_FALSE(error_of([&] { circuits::stage_outcomes(slice, traces, "n2", "n3", -1, settled, 2); }).empty());
}

// a 2 x 2 grid on which every table is linear in its column's mean load, so a lookup is a hand calculation; each
// edge's own loads lie 0.1 fF below (rising) or above (falling) the mean
write::ArcModel linear_arc()
{
    write::ArcModel arc;
    arc.pin = "A";
    arc.output = "Y";
    arc.timing_sense = "negative_unate";
    arc.family = "exp";
    arc.index_1 = {5, 10};
    arc.index_2 = {0.5, 1.5};
    arc.load_rise = {0.4, 1.4};
    arc.load_fall = {0.6, 1.6};
    auto linear = [&](double base, double slope) {
        write::Values values;
        for (std::size_t i = 0; i < 2; ++i) {
            values.emplace_back();
            for (double load : arc.index_2)
                values.back().push_back(base + slope * load);
        }
        return values;
    };
    arc.settled_rise = linear(4, 2);
    arc.settled_fall = linear(5, 3);
    arc.slew_rise = arc.slew_fall = linear(6, 1);
    arc.tau_rise = linear(1, 1);
    arc.tau_fall = linear(2, 1);
    arc.exp_delay_pure = arc.delay_pure = arc.waveform_delay_pure = arc.fitted_delay_pure = linear(0.5, 0);
    arc.edge_rise = linear(-0.6, -0.1);
    arc.edge_fall = linear(-0.4, -0.2);
    arc.waveform_levels = arc.fitted_levels = {0.5, 0.9};
    std::vector<std::vector<std::vector<double>>> times(2, std::vector<std::vector<double>>(2, {1, 2}));
    arc.waveform_rise = arc.waveform_fall = arc.fitted_rise = arc.fitted_fall = times;
    return arc;
}

TEST(GlitchReference, WrittenChannelTakesEachEdgeAtItsOwnLoad)
{
    circuits::GateOperation gate;
    gate.slew = 7.5;
    gate.rise_load = 0.7;
    gate.fall_load = 1.3;
    circuits::GateReference reference = circuits::written_reference(linear_arc(), gate);
    EXPECT_EQ(reference.family, "exp");
    // 0.7 fF is 0.3 of the rising axis, a mean load of 0.8 fF; 1.3 fF is 0.7 of the falling axis, 1.2 fF
    EXPECT_NEAR(reference.settled_rise, 4 + 2 * 0.8, 1e-12);
    EXPECT_NEAR(reference.settled_fall, 5 + 3 * 1.2, 1e-12);
    EXPECT_NEAR(reference.reference->edge(1), -0.6 - 0.1 * 0.8, 1e-12);
    EXPECT_NEAR(reference.reference->edge(-1), -0.4 - 0.2 * 1.2, 1e-12);

    // the exp channel settles at its pure delay plus tau ln 2
    std::optional<double> rise = reference.reference->delay(1, 1e4);
    std::optional<double> fall = reference.reference->delay(-1, 1e4);
    ASSERT_TRUE(rise && fall);
    EXPECT_NEAR(*rise, 0.5 + (1 + 0.8) * std::log(2.0), 1e-9);
    EXPECT_NEAR(*fall, 0.5 + (2 + 1.2) * std::log(2.0), 1e-9);
}

measure::DirectionPoints direction(double settled, double edge, const std::vector<std::pair<double, double>>& points)
{
    measure::DirectionPoints data;
    data.settled_delay = settled;
    data.minimum_delay = points.front().second;
    data.edge_time = edge;
    for (const auto& [time, delay] : points)
        data.training.push_back({0, 0, time, delay});
    return data;
}

TEST(GlitchReference, CasesConditionMovesEachEdgeByItsSettledDifference)
{
    measure::ConditionPoints condition;
    condition.role = "cases";
    condition.slew = 7.5;
    condition.load = 0.8;
    condition.rise = direction(5, -0.6, {{-0.5, 1.2}, {0, 2.5}, {1, 3.6}, {3, 4.5}, {8, 4.95}, {20, 5}});
    condition.fall = direction(6, -0.4, {{-0.3, 1.5}, {0.5, 3.2}, {2, 4.6}, {5, 5.6}, {20, 6}});

    circuits::GateOperation gate;
    gate.settled_rise = 5.5;
    gate.settled_fall = 5.8;
    circuits::GateReference reference = circuits::shifted_reference(condition, gate);
    EXPECT_EQ(reference.family, "fitted");
    EXPECT_DOUBLE_EQ(reference.settled_rise, 5.5);
    EXPECT_DOUBLE_EQ(reference.settled_fall, 5.8);
    EXPECT_DOUBLE_EQ(reference.reference->edge(1), -0.6);
    EXPECT_DOUBLE_EQ(reference.reference->edge(-1), -0.4);

    // settled, each edge lands on the gate's own delay
    std::optional<double> rise = reference.reference->delay(1, 1e4);
    std::optional<double> fall = reference.reference->delay(-1, 1e4);
    ASSERT_TRUE(rise && fall);
    EXPECT_NEAR(*rise, 5.5, 1e-6);
    EXPECT_NEAR(*fall, 5.8, 1e-6);
}

// pair items

circuits::GateResult judged_gate(double below, int below_count, double above, int above_count)
{
    circuits::GateResult gate;
    gate.gate.operation.instance = "g4";
    gate.gate.operation.cell = "NOR2xp33_ASAP7_75t_R";
    gate.gate.operation.pin = "B";
    gate.source = "written channel";
    gate.comparison.below = {below_count, below, 1.5, std::abs(below)};
    gate.comparison.above = {above_count, above, 12.0, std::abs(above) / 2};
    return gate;
}

TEST(PairItems, JustPastTwoPicosecondsIsAMissAndJustInsidePasses)
{
    check::Item inside = circuits::pair_item("nand_nor_chain_r", judged_gate(1.999, 2, -0.4, 30));
    check::Item past = circuits::pair_item("nand_nor_chain_r", judged_gate(0.3, 2, -2.001, 30));
    EXPECT_EQ(inside.key, "circuits:nand_nor_chain_r/g4/pairs");
    EXPECT_TRUE(inside.pass);
    EXPECT_NEAR(inside.figure, 1.999, 1e-12);
    EXPECT_FALSE(past.pass);
    EXPECT_NEAR(past.figure, 2.001, 1e-12);
    EXPECT_DOUBLE_EQ(past.bound, 2.0);
    EXPECT_TRUE(contains(past.note, "T >= 5 ps: 30 pairs, worst -2.001")) << past.note;
}

TEST(PairItems, WorstOfBothRangesInEitherOrder)
{
    EXPECT_NEAR(circuits::pair_item("c", judged_gate(-1.2, 3, 0.7, 20)).figure, 1.2, 1e-12);
    EXPECT_NEAR(circuits::pair_item("c", judged_gate(0.7, 3, -1.2, 20)).figure, 1.2, 1e-12);

    // a range without pairs holds no figure, whatever its fields say
    EXPECT_NEAR(circuits::pair_item("c", judged_gate(5.0, 0, 0.7, 20)).figure, 0.7, 1e-12);
}

TEST(PairItems, ReferenceThatCancelsAPassedPulseOrAGateWithoutPairsIsAMiss)
{
    circuits::GateResult cancels = judged_gate(0.2, 2, 0.1, 10);
    cancels.comparison.reference_cancels = 1;
    check::Item item = circuits::pair_item("c", cancels);
    EXPECT_FALSE(item.pass);
    EXPECT_TRUE(contains(item.note, "cancels 1 pulses")) << item.note;

    check::Item empty = circuits::pair_item("c", judged_gate(0, 0, 0, 0));
    EXPECT_FALSE(empty.pass);
    EXPECT_TRUE(contains(empty.note, "no pair to judge")) << empty.note;
    EXPECT_TRUE(circuits::pair_items({}).empty());
}

}
