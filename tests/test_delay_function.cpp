#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>

#include "check/case_grid.h"
#include "circuits/operating.h"
#include "measure/delay_function.h"
#include "measure/pin_load.h"
#include "session/crossing.h"
#include "support.h"
#include "write/points.h"

namespace cuvol {
namespace {

using testing::contains;
using testing::error_of;
using testing::ScratchFolder;

// selection

TEST(DelaySelection, SettledIsTheMedianAndMinimumTheLeastInEitherOrder)
{
    std::vector<double> settled = {10.02, 10.00, 10.05};
    std::vector<double> surviving = {3.5, 1.25, 7.0, 1.5};
    measure::Selection forward = measure::select(settled, surviving);
    std::reverse(settled.begin(), settled.end());
    std::reverse(surviving.begin(), surviving.end());
    measure::Selection backward = measure::select(settled, surviving);

    EXPECT_DOUBLE_EQ(forward.settled, 10.02);
    EXPECT_DOUBLE_EQ(backward.settled, 10.02);
    EXPECT_DOUBLE_EQ(forward.minimum, 1.25);
    EXPECT_DOUBLE_EQ(backward.minimum, 1.25);
    EXPECT_NEAR(forward.spread, 0.05, 1e-12);
    EXPECT_NEAR(backward.spread, 0.05, 1e-12);
}

TEST(DelaySelection, EvenCountTakesTheMiddlePairInEitherOrder)
{
    EXPECT_DOUBLE_EQ(measure::select({4.0, 2.0}, {1.0}).settled, 3.0);
    EXPECT_DOUBLE_EQ(measure::select({2.0, 4.0}, {1.0}).settled, 3.0);
    EXPECT_DOUBLE_EQ(measure::select({1.0}, {2.0, 0.5}).minimum, 0.5);
    EXPECT_DOUBLE_EQ(measure::select({1.0}, {0.5, 2.0}).minimum, 0.5);
}

TEST(DelaySelection, NoSettledEdgeOrNoSurvivorFails)
{
    EXPECT_TRUE(contains(error_of([] { measure::select({}, {1.0}); }), "no settled edge"));
    EXPECT_TRUE(contains(error_of([] { measure::select({1.0}, {}); }), "no surviving pulse"));
}

// a gate whose output pulse width grows with the square root of the width above its edge

struct SyntheticGate {
    double edge = 0;
    double rate = 3.0;
    double edge_time = -1.2;

    measure::Probe operator()(double width) const
    {
        measure::Probe probe;
        probe.width = width;
        probe.survived = width > edge;
        if (probe.survived) {
            probe.output_width = rate * std::sqrt(width - edge);
            probe.time = edge_time + probe.output_width / 2 + (width - edge);
        }
        return probe;
    }
};

int search(measure::EdgeSearch& search, const std::function<measure::Probe(double)>& gate)
{
    int runs = 0;
    while (!search.done()) {
        std::vector<measure::Probe> probes;
        for (double width : search.widths())
            probes.push_back(gate(width));
        search.take(probes);
        ++runs;
    }
    return runs;
}

TEST(EdgeSearch, ConvergesOnAKnownEdgeWithinTheRunLimit)
{
    for (double edge : {0.7, 5.3, 17.9, 29.95}) {
        SyntheticGate gate{edge};
        measure::EdgeSearch edge_search(30.0);
        int runs = search(edge_search, gate);
        EXPECT_LE(runs, measure::search_run_limit) << edge;
        EXPECT_LT(edge_search.low(), edge + 1e-12) << edge;
        EXPECT_GT(edge_search.high(), edge) << edge;
        EXPECT_LT(edge_search.span(), measure::search_span_limit) << edge;
        EXPECT_NEAR(edge_search.edge().time, gate.edge_time, 0.1) << edge;
        EXPECT_FALSE(gate(edge_search.low()).survived);
        EXPECT_TRUE(gate(edge_search.high()).survived);
    }
}

TEST(EdgeSearch, FirstRunSpreadsEightWidthsOverTheFirstBracket)
{
    measure::EdgeSearch edge_search(16.0);
    std::vector<double> widths = edge_search.widths();
    ASSERT_EQ(widths.size(), 8u);
    EXPECT_DOUBLE_EQ(widths.front(), 2.0);
    EXPECT_DOUBLE_EQ(widths.back(), 16.0);
}

TEST(EdgeSearch, EdgeOutsideTheFirstBracketFails)
{
    SyntheticGate gate{31.0};
    measure::EdgeSearch edge_search(30.0);
    EXPECT_TRUE(contains(error_of([&] { search(edge_search, gate); }), "outside the first bracket"));
}

TEST(EdgeSearch, EdgeJustInsideTheFirstBracketConverges)
{
    SyntheticGate gate{29.99};
    measure::EdgeSearch edge_search(30.0);
    EXPECT_LE(search(edge_search, gate), measure::search_run_limit);
}

TEST(EdgeSearch, SearchThatCannotNarrowFailsAtTheRunLimit)
{
    // T leaps by a picosecond between neighbouring widths, so no bracket spans under the limit
    auto steep = [](double width) {
        measure::Probe probe;
        probe.width = width;
        probe.survived = width > 3.0;
        probe.output_width = 0.1;
        probe.time = probe.survived ? 1e6 * (width - 3.0) : 0;
        return probe;
    };
    measure::EdgeSearch edge_search(30.0);
    std::string message = error_of([&] { search(edge_search, steep); });
    EXPECT_TRUE(contains(message, "after 8 rounds")) << message;
    EXPECT_EQ(edge_search.runs(), measure::search_run_limit);
}

TEST(EdgeSearch, SurvivorBelowACancelledWidthIsCountedAsNoise)
{
    measure::EdgeSearch edge_search(8.0);
    std::vector<measure::Probe> probes;
    for (double width : edge_search.widths()) {
        measure::Probe probe;
        probe.width = width;
        // 2 ps survives, 3 ps does not, and from 4 ps on every pulse survives
        probe.survived = width == 2.0 || width >= 4.0;
        probe.output_width = probe.survived ? 1.0 : 0;
        probe.time = probe.survived ? width - 5 : 0;
        probes.push_back(probe);
    }
    edge_search.take(probes);
    EXPECT_EQ(edge_search.noise(), 1);
    EXPECT_DOUBLE_EQ(edge_search.low(), 3.0);
    EXPECT_DOUBLE_EQ(edge_search.high(), 4.0);
    for (double width : edge_search.widths()) {
        EXPECT_GT(width, 3.0);
        EXPECT_LT(width, 4.0);
    }
}

TEST(EdgeSearch, EdgeOfADriverThatCancelsFirstFails)
{
    // every pulse below the edge dies in the driver and never crosses VDD/2 at the DUT, which passes the rest
    SyntheticGate gate{5.3};
    auto behind_a_driver = [&](double width) {
        measure::Probe probe = gate(width);
        probe.reached = probe.survived;
        return probe;
    };
    measure::EdgeSearch edge_search(30.0);
    std::string message = error_of([&] { search(edge_search, behind_a_driver); });
    EXPECT_TRUE(contains(message, "the edge is the driver's")) << message;

    // the same search converges where the cancelled pulses reached the DUT
    measure::EdgeSearch reached(30.0);
    EXPECT_LE(search(reached, gate), measure::search_run_limit);
}

TEST(EdgeSearch, WrongNumberOfPulsesFails)
{
    measure::EdgeSearch edge_search(8.0);
    EXPECT_TRUE(contains(error_of([&] { edge_search.take({}); }), "expects 8 pulses"));
}

// placement

TEST(Placement, TrainingOffsetsIncreaseFromTheFirstOffsetToPastTheLimit)
{
    std::vector<double> offsets = measure::training_offsets(30.0);
    std::vector<double> expected = {0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50};
    ASSERT_EQ(offsets.size(), expected.size());
    for (std::size_t i = 0; i < offsets.size(); ++i)
        EXPECT_NEAR(offsets[i], expected[i], 1e-12);
    for (std::size_t i = 1; i < offsets.size(); ++i)
        EXPECT_GT(offsets[i], offsets[i - 1]);
    EXPECT_NEAR(measure::training_offsets(20.0).back(), 20.0, 1e-12);
    EXPECT_NEAR(measure::training_offsets(20.001).back(), 50.0, 1e-12);
}

TEST(Placement, OneHeldOutWidthInEveryIntervalAndNoneOnATrainingWidth)
{
    std::vector<double> training = measure::training_offsets(100.0);
    for (unsigned tag : {0u, 1u, 77u}) {
        std::vector<double> held = measure::held_out_offsets(training, 2, tag);
        ASSERT_EQ(held.size(), training.size());
        EXPECT_GT(held[0], training[0] / 10);
        EXPECT_LT(held[0], training[0]);
        for (std::size_t i = 1; i < held.size(); ++i) {
            EXPECT_GT(held[i], training[i - 1]);
            EXPECT_LT(held[i], training[i]);
        }
        for (double offset : held) {
            for (double train : training)
                EXPECT_NE(offset, train);
        }
    }
}

TEST(Placement, HeldOutDrawsAreFixedAndKeptWhenTheTrainingGrows)
{
    std::vector<double> short_list = measure::training_offsets(5.0);
    std::vector<double> long_list = measure::training_offsets(50.0);
    std::vector<double> first = measure::held_out_offsets(short_list, 2, 3);
    std::vector<double> again = measure::held_out_offsets(short_list, 2, 3);
    std::vector<double> longer = measure::held_out_offsets(long_list, 2, 3);
    std::vector<double> other = measure::held_out_offsets(short_list, 2, 4);
    EXPECT_EQ(first, again);
    for (std::size_t i = 0; i < first.size(); ++i)
        EXPECT_EQ(first[i], longer[i]);
    EXPECT_NE(first, other);

    // another seed draws every interval afresh, still one width inside each
    std::vector<double> fresh = measure::held_out_offsets(short_list, 7, 3);
    ASSERT_EQ(fresh.size(), first.size());
    for (std::size_t i = 0; i < fresh.size(); ++i) {
        EXPECT_NE(fresh[i], first[i]);
        EXPECT_LT(fresh[i], short_list[i]);
        EXPECT_GT(fresh[i], i == 0 ? short_list[0] / 10 : short_list[i - 1]);
    }
}

TEST(Placement, OffsetsThatDoNotIncreaseFail)
{
    EXPECT_TRUE(contains(error_of([] { measure::held_out_offsets({0.1, 0.1}, 2, 0); }), "strictly increasing"));
    EXPECT_TRUE(contains(error_of([] { measure::training_offsets(0); }), "positive limit"));
}

// run layout

TEST(RunLayout, OnePulseFromTheOperatingPoint)
{
    measure::Layout layout = measure::lay_out(measure::SegmentKind::pulse, 1, 4.0, 10.0, 0.7, {0.25, 0.025}, 1);
    const measure::Segment& segment = layout.segment;
    EXPECT_GE(segment.start, measure::lead_in);
    EXPECT_LT(segment.start, measure::lead_in + 1);
    EXPECT_NEAR(segment.turn - segment.start, 4.0, 1e-12);
    EXPECT_NEAR(segment.end - segment.start, 4.0 + measure::source_ramp, 1e-12);
    EXPECT_NEAR(layout.stop, segment.turn + 10.0, 1e-12);
    ASSERT_EQ(layout.marks.size(), 1u);
    EXPECT_NEAR(layout.marks[0], segment.start - 0.5, 1e-12);

    // an inverting pre-driver into an inverting driver passes the source's sense, so the source starts low
    EXPECT_EQ(layout.pwl.substr(0, 6), "[ 0 0 ") << layout.pwl;
    EXPECT_EQ(layout.source_sense, 1);
    EXPECT_EQ(layout.pwl.back(), ']');
    std::istringstream words(layout.pwl.substr(1, layout.pwl.size() - 2));
    std::vector<double> values;
    for (double value; words >> value;)
        values.push_back(value);
    ASSERT_EQ(values.size(), 10u) << layout.pwl;
    EXPECT_NEAR(values[2] * 1e12, segment.start, 1e-9);
    EXPECT_NEAR(values[8] * 1e12, segment.end, 1e-9);
    EXPECT_EQ(values[5], 0.7);
}

TEST(RunLayout, SourceMovesTheOtherWayBehindAnInvertingPair)
{
    measure::Layout same = measure::lay_out(measure::SegmentKind::pulse, -1, 4.0, 10.0, 0.7, {0.25}, 1);
    measure::Layout inverted = measure::lay_out(measure::SegmentKind::pulse, -1, 4.0, 10.0, 0.7, {0.25}, -1);
    EXPECT_EQ(same.pwl.substr(0, 8), "[ 0 0.7 ") << same.pwl;
    EXPECT_EQ(inverted.pwl.substr(0, 6), "[ 0 0 ") << inverted.pwl;
    EXPECT_EQ(inverted.segment.polarity, -1);
    EXPECT_EQ(inverted.source_sense, -1);
    EXPECT_DOUBLE_EQ(same.segment.start, inverted.segment.start);
}

TEST(RunLayout, NarrowPulseTurnsBackBeforeTheRail)
{
    measure::Layout layout = measure::lay_out(measure::SegmentKind::pulse, 1, 0.5, 5.0, 0.7, {0.25, 0.025}, 1);
    const measure::Segment& segment = layout.segment;
    EXPECT_NEAR(segment.turn - segment.start, 0.5, 1e-12);
    EXPECT_NEAR(segment.end - segment.start, 1.0, 1e-12);
    EXPECT_TRUE(contains(layout.pwl, " 0.35 ")) << layout.pwl;
}

TEST(RunLayout, StepTurnsAtItsStart)
{
    measure::Layout layout = measure::lay_out(measure::SegmentKind::step, -1, 0, 8.0, 0.7, {0.25}, 1);
    const measure::Segment& segment = layout.segment;
    EXPECT_EQ(layout.pwl.substr(0, 8), "[ 0 0.7 ") << layout.pwl;
    EXPECT_NEAR(segment.turn, segment.start, 1e-12);
    EXPECT_NEAR(segment.end - segment.start, measure::source_ramp, 1e-12);
    EXPECT_NEAR(layout.stop, segment.start + 8.0, 1e-12);
    EXPECT_EQ(segment.width, 0.0);
}

TEST(RunLayout, EveryCornerLiesOffTheStepGrids)
{
    for (double width : {0.25, 0.5, 0.987, 1.0, 2.25, 10.0, 37.75}) {
        measure::Layout layout = measure::lay_out(measure::SegmentKind::pulse, -1, width, 6.0, 0.7, {0.25, 0.025}, 1);
        const measure::Segment& segment = layout.segment;
        for (double corner : {segment.start, segment.turn, segment.end}) {
            for (double step : {0.25, 0.25 * 0.97, 0.025, 0.025 * 0.97}) {
                double fraction = corner / step - std::floor(corner / step);
                EXPECT_GT(fraction, 1e-3) << corner << " on " << step;
                EXPECT_LT(fraction, 1 - 1e-3) << corner << " on " << step;
            }
        }
    }
}

TEST(RunLayout, RefusesWhatCannotRun)
{
    using measure::SegmentKind;
    EXPECT_TRUE(contains(error_of([] { measure::lay_out(SegmentKind::pulse, 1, 0.0, 10, 0.7, {0.25}, 1); }), "not positive"));
    EXPECT_TRUE(contains(error_of([] { measure::lay_out(SegmentKind::pulse, 0, 1.0, 10, 0.7, {0.25}, 1); }), "+1 or -1"));
    EXPECT_TRUE(contains(error_of([] { measure::lay_out(SegmentKind::pulse, 1, 1.0, 10, 0.7, {0.25}, 0); }), "invert"));

    // a window of exactly 20 maximum steps runs, one just shorter does not
    EXPECT_NO_THROW(measure::lay_out(SegmentKind::pulse, 1, 1.0, 5.0, 0.7, {0.25}, 1));
    EXPECT_TRUE(contains(error_of([] { measure::lay_out(SegmentKind::pulse, 1, 1.0, 5.0 - 1e-9, 0.7, {0.25}, 1); }),
                         "shorter than 20"));
}

// measurement of one run from its crossings

measure::Thresholds unit_levels()
{
    measure::Thresholds levels;
    levels.vdd = 1;
    levels.middle = 0.5;
    levels.lower = 0.1;
    levels.upper = 0.9;
    levels.derate = 1;
    return levels;
}

using Corners = std::vector<std::pair<double, double>>;

double level_at(const Corners& corners, double time)
{
    if (time <= corners.front().first)
        return corners.front().second;
    for (std::size_t i = 1; i < corners.size(); ++i) {
        if (time <= corners[i].first) {
            const auto& [t0, v0] = corners[i - 1];
            const auto& [t1, v1] = corners[i];
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
        }
    }
    return corners.back().second;
}

// a piecewise-linear waveform sampled every 0.01 ps through the engine's own detector
session::Trace sampled(const std::string& vector, double threshold, const Corners& corners, double until)
{
    std::vector<double> times;
    for (long i = 0; i * 0.01 < until; ++i)
        times.push_back(i * 0.01);
    for (const auto& corner : corners) {
        if (corner.first > 0 && corner.first < until)
            times.push_back(corner.first);
    }
    times.push_back(until);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end(), [](double a, double b) { return b - a < 1e-9; }), times.end());
    session::CrossingDetector detector(threshold);
    for (double time : times)
        detector.add(time, level_at(corners, time));
    return {vector, threshold, detector.crossings(), detector.segments(), detector.end_time(), detector.end_value()};
}

session::Result run_result(const measure::Layout& layout, const Corners& input, const Corners& output)
{
    session::Result result;
    result.ok = true;
    for (double threshold : {0.1, 0.5, 0.9})
        result.traces.push_back(sampled("v(drive)", threshold, input, layout.stop));
    std::vector<double> levels = {0.1, 0.5, 0.9};
    for (double level : measure::waveform_levels) {
        if (std::abs(level - 0.1) > 1e-9 && std::abs(level - 0.5) > 1e-9 && std::abs(level - 0.9) > 1e-9)
            levels.push_back(level);
    }
    for (double threshold : levels)
        result.traces.push_back(sampled("v(out)", threshold, output, layout.stop));
    result.levels = {{level_at(output, layout.marks[0])}};
    return result;
}

// a positive pulse of 10 ps at an inverter whose input ramps in 0.8 ps; the run stops 20 ps after the turn
struct PulseCase {
    measure::Layout layout;
    Corners input;
    double in_first = 0;
    double in_second = 0;
};

PulseCase positive_pulse(double width = 10)
{
    PulseCase c;
    c.layout = measure::lay_out(measure::SegmentKind::pulse, 1, width, 20, 1.0, {0.25}, 1);
    double start = c.layout.segment.start + 1;
    double turn = c.layout.segment.turn + 1;
    c.input = {{0, 0}, {start, 0}, {start + 0.8, 1}, {turn, 1}, {turn + 0.8, 0}};
    c.in_first = start + 0.4;
    c.in_second = turn + 0.4;
    return c;
}

measure::RunMeasure measured(const PulseCase& c, const Corners& output, const std::string& sense = "negative_unate")
{
    return measure::measure_run(c.layout, unit_levels(), sense, run_result(c.layout, c.input, output));
}

TEST(RunMeasure, SurvivorOfAnInverter)
{
    PulseCase c = positive_pulse();
    Corners output = {{0, 1}, {c.in_first + 2.5, 1}, {c.in_first + 3.5, 0}, {c.in_second + 2.5, 0}, {c.in_second + 3.5, 1}};
    measure::RunMeasure measure = measured(c, output);
    ASSERT_TRUE(measure.complete) << measure.shortfall;
    const measure::PulseMeasure& pulse = measure.pulse;
    EXPECT_TRUE(pulse.survived);
    EXPECT_NEAR(pulse.first_delay, 3.0, 1e-6);
    EXPECT_NEAR(pulse.delay, 3.0, 1e-6);
    EXPECT_NEAR(pulse.time, 7.0, 1e-6);
    EXPECT_NEAR(pulse.output_width, 10.0, 1e-6);
    EXPECT_TRUE(pulse.settled_first);
    EXPECT_NEAR(measure.unsettled, 0, 1e-12);
}

TEST(RunMeasure, CrossingJustInsideTheWindowIsASurvivor)
{
    PulseCase c = positive_pulse();
    double last = c.layout.stop - 0.02;
    Corners output = {{0, 1}, {c.in_first + 2.5, 1}, {c.in_first + 3.5, 0}, {last - 0.5, 0}, {last + 0.5, 1}};
    measure::RunMeasure measure = measured(c, output);
    ASSERT_TRUE(measure.complete) << measure.shortfall;
    EXPECT_TRUE(measure.pulse.survived);
    EXPECT_EQ(measure::repeat_window(measure, 20, false), 0.0);

    // half way back at the window's end, the output is mid-swing
    Corners late = {{0, 1}, {c.in_first + 2.5, 1}, {c.in_first + 3.5, 0}, {c.layout.stop - 1, 0}, {c.layout.stop + 2, 1}};
    measure::RunMeasure cut = measured(c, late);
    EXPECT_FALSE(cut.complete);
    EXPECT_TRUE(contains(cut.shortfall, "mid-swing")) << cut.shortfall;
}

TEST(RunMeasure, CancelledPulseBackNearItsRail)
{
    PulseCase c = positive_pulse(2);
    Corners output = {{0, 1}, {c.in_first + 2, 1}, {c.in_second + 2, 0.6}, {c.in_second + 6, 0.995}};
    measure::RunMeasure measure = measured(c, output);
    ASSERT_TRUE(measure.complete) << measure.shortfall;
    EXPECT_FALSE(measure.pulse.survived);
    EXPECT_TRUE(measure.pulse.input_crossed);
}

TEST(RunMeasure, RailBandIsOnePercentOfTheSwing)
{
    PulseCase c = positive_pulse(2);
    Corners inside = {{0, 1}, {c.in_first + 2, 1}, {c.in_second + 2, 0.6}, {c.in_second + 6, 0.991}};
    Corners outside = {{0, 1}, {c.in_first + 2, 1}, {c.in_second + 2, 0.6}, {c.in_second + 6, 0.989}};
    EXPECT_TRUE(measured(c, inside).complete);
    measure::RunMeasure far = measured(c, outside);
    EXPECT_FALSE(far.complete);
    EXPECT_TRUE(contains(far.shortfall, "from its rail")) << far.shortfall;
}

TEST(RunMeasure, ExtremeAtTheWindowsEndIsRepeatedWithADoubledWindow)
{
    PulseCase c = positive_pulse(2);
    Corners falling = {{0, 1}, {c.in_first + 2, 1}, {c.layout.stop + 10, 0.9905}};
    measure::RunMeasure measure = measured(c, falling);
    EXPECT_FALSE(measure.complete);
    EXPECT_TRUE(contains(measure.shortfall, "extreme")) << measure.shortfall;
    EXPECT_DOUBLE_EQ(measure::repeat_window(measure, 20, false), 40);
}

TEST(RunMeasure, OutputThatNeverReturnsFailsItsJob)
{
    PulseCase c = positive_pulse(2);
    Corners stuck = {{0, 1}, {c.in_first + 2, 1}, {c.in_second + 2, 0.7}};
    measure::RunMeasure measure = measured(c, stuck);
    EXPECT_FALSE(measure.complete);
    EXPECT_DOUBLE_EQ(measure::repeat_window(measure, 20, false), 40);
    std::string failure = error_of([&] { measure::repeat_window(measure, 40, true); });
    EXPECT_TRUE(contains(failure, "after a doubled window")) << failure;
    EXPECT_TRUE(contains(failure, "0.3 V from its rail")) << failure;
}

// a negative pulse starts with the output low, so its extreme is a maximum
TEST(RunMeasure, NegativePulseTakesTheMaximumAsItsExtreme)
{
    measure::Layout layout = measure::lay_out(measure::SegmentKind::pulse, -1, 2, 20, 1.0, {0.25}, 1);
    double start = layout.segment.start + 1;
    double turn = layout.segment.turn + 1;
    Corners input = {{0, 1}, {start, 1}, {start + 0.8, 0}, {turn, 0}, {turn + 0.8, 1}};
    Corners back = {{0, 0}, {start + 2, 0}, {turn + 2, 0.4}, {turn + 6, 0.005}};
    Corners rising = {{0, 0}, {start + 2, 0}, {layout.stop + 10, 0.0095}};
    measure::RunMeasure cancelled = measure::measure_run(layout, unit_levels(), "negative_unate", run_result(layout, input, back));
    ASSERT_TRUE(cancelled.complete) << cancelled.shortfall;
    EXPECT_FALSE(cancelled.pulse.survived);
    measure::RunMeasure open = measure::measure_run(layout, unit_levels(), "negative_unate", run_result(layout, input, rising));
    EXPECT_FALSE(open.complete);
    EXPECT_TRUE(contains(open.shortfall, "extreme")) << open.shortfall;
}

TEST(RunMeasure, FirstEdgeAfterTheTurnIsNoSettledEdge)
{
    PulseCase c = positive_pulse(1.5);
    double turn = c.layout.segment.turn;
    Corners output = {{0, 1}, {turn + 0.5, 1}, {turn + 1.5, 0}, {turn + 2.5, 0}, {turn + 3.5, 1}};
    measure::RunMeasure measure = measured(c, output);
    ASSERT_TRUE(measure.complete) << measure.shortfall;
    EXPECT_TRUE(measure.pulse.survived);
    EXPECT_FALSE(measure.pulse.settled_first);
}

TEST(RunMeasure, OutputOfTheWrongSenseFails)
{
    PulseCase c = positive_pulse();
    Corners output = {{0, 1}, {c.in_first + 2.5, 1}, {c.in_first + 3.5, 0}, {c.in_second + 2.5, 0}, {c.in_second + 3.5, 1}};
    EXPECT_FALSE(error_of([&] { measured(c, output, "positive_unate"); }).empty());
}

TEST(RunMeasure, GarbledOrFailedRunFails)
{
    PulseCase c = positive_pulse();
    Corners output = {{0, 1}, {c.in_first + 2.5, 1}, {c.in_first + 3.5, 0}, {c.in_second + 2.5, 0}, {c.in_second + 3.5, 1}};
    session::Result result = run_result(c.layout, c.input, output);
    session::Result failed = result;
    failed.ok = false;
    failed.failure = "Timestep too small";
    EXPECT_TRUE(contains(error_of([&] { measure::measure_run(c.layout, unit_levels(), "negative_unate", failed); }),
                         "Timestep too small"));

    session::Result garbled = result;
    for (session::Trace& trace : garbled.traces) {
        if (trace.vector == "v(out)" && trace.threshold == 0.5)
            trace.segments.pop_back();
    }
    EXPECT_TRUE(contains(error_of([&] { measure::measure_run(c.layout, unit_levels(), "negative_unate", garbled); }),
                         "segments"));

    session::Result unlevelled = result;
    unlevelled.levels.clear();
    EXPECT_FALSE(error_of([&] { measure::measure_run(c.layout, unit_levels(), "negative_unate", unlevelled); }).empty());
}

// a rising step at an inverter: the output falls 1 V in 1.5 ps, 3 ps after the input crossing
struct StepCase {
    measure::Layout layout;
    Corners input;
    Corners output;
};

StepCase rising_step(double output_end = 0)
{
    StepCase c;
    c.layout = measure::lay_out(measure::SegmentKind::step, 1, 0, 20, 1.0, {0.25}, 1);
    double start = c.layout.segment.start + 1;
    c.input = {{0, 0}, {start, 0}, {start + 0.8, 1}};
    double cross = start + 0.4 + 3;
    c.output = {{0, 1}, {cross - 0.75, 1}, {cross + 0.75, output_end}};
    return c;
}

TEST(RunMeasure, SettledStepOfAnInverter)
{
    StepCase c = rising_step();
    measure::RunMeasure measure =
        measure::measure_run(c.layout, unit_levels(), "negative_unate", run_result(c.layout, c.input, c.output));
    ASSERT_TRUE(measure.complete) << measure.shortfall;
    const measure::StepMeasure& step = measure.step;
    EXPECT_EQ(step.input_direction, 1);
    EXPECT_NEAR(step.delay, 3.0, 1e-6);
    EXPECT_NEAR(step.lag, 1.4, 1e-6);
    EXPECT_NEAR(step.input_slew, 0.64, 1e-6);
    EXPECT_NEAR(step.output_slew, 1.2, 1e-6);
    ASSERT_EQ(step.waveform.size(), measure::waveform_levels.size());
    for (std::size_t i = 0; i < measure::waveform_levels.size(); ++i)
        EXPECT_NEAR(step.waveform[i], 3 + (measure::waveform_levels[i] - 0.5) * 1.5, 1e-6) << measure::waveform_levels[i];
}

TEST(RunMeasure, KickTowardsTheNearThresholdBeforeTheSwingIsNotItsStart)
{
    // strong drivers couple the source's edge into the DUT input through their Miller capacitance
    StepCase c = rising_step();
    double start = c.input[1].first;
    c.input = {{0, 0}, {start - 0.8, 0}, {start - 0.6, 0.15}, {start - 0.4, 0}, {start, 0}, {start + 0.8, 1}};
    measure::RunMeasure measure =
        measure::measure_run(c.layout, unit_levels(), "negative_unate", run_result(c.layout, c.input, c.output));
    ASSERT_TRUE(measure.complete) << measure.shortfall;
    EXPECT_NEAR(measure.step.input_slew, 0.64, 1e-6);
    EXPECT_NEAR(measure.step.delay, 3.0, 1e-6);
}

TEST(RunMeasure, StepShortOfItsLastLevelIsIncomplete)
{
    StepCase c = rising_step(0.0101);
    measure::RunMeasure measure =
        measure::measure_run(c.layout, unit_levels(), "negative_unate", run_result(c.layout, c.input, c.output));
    EXPECT_FALSE(measure.complete);
    EXPECT_TRUE(contains(measure.shortfall, "0.99 of its swing")) << measure.shortfall;
}

TEST(RunMeasure, StepThatMovesTheWrongWayFails)
{
    StepCase c = rising_step();
    c.output = {{0, 1}, {c.layout.segment.start + 3, 1}, {c.layout.segment.start + 4, 0}, {c.layout.segment.start + 5, 1}};
    std::string message = error_of(
        [&] { measure::measure_run(c.layout, unit_levels(), "negative_unate", run_result(c.layout, c.input, c.output)); });
    EXPECT_TRUE(contains(message, "settled step")) << message;
}

// one condition alone

measure::DelayPlan small_plan()
{
    measure::DelayPlan plan;
    plan.cell.cell = "NOR2xp33_ASAP7_75t_R";
    for (const char* pin : {"A", "B"}) {
        measure::ArcPlan arc;
        arc.arc.pin = pin;
        plan.cell.arcs.push_back(arc);
    }
    plan.slews = {3, 8.7, 25};
    plan.load_receivers = {1, 2, 4};
    plan.benches.resize(2);
    plan.benches[0].loads = {0.25, 0.5, 1.0};
    plan.benches[1].loads = {0.23, 0.46, 0.92};
    return plan;
}

TEST(OnlyCondition, GridConditionAndCentreOfTheLastCell)
{
    std::vector<std::string> cells = {"INVx2_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"};
    measure::OnlyCondition only = measure::parse_only("NOR2xp33_ASAP7_75t_R/B/8.7x2", cells);
    EXPECT_EQ(only.cell_index, 1u);
    EXPECT_EQ(only.pin, "B");
    measure::ConditionChoice grid = measure::choose_condition(small_plan(), only);
    EXPECT_EQ(grid.arc, 1u);
    EXPECT_EQ(grid.slew_index, 1u);
    EXPECT_EQ(grid.load_index, 1u);
    EXPECT_EQ(grid.role, "grid");
    EXPECT_DOUBLE_EQ(grid.load, 0.46) << "two receivers of pin B's own receiver";

    measure::ConditionChoice centre =
        measure::choose_condition(small_plan(), measure::parse_only("NOR2xp33_ASAP7_75t_R/A/16.85x3", cells));
    EXPECT_EQ(centre.role, "last cell centre");
    EXPECT_DOUBLE_EQ(centre.slew, 16.85);
    EXPECT_DOUBLE_EQ(centre.load, 0.75);
}

TEST(OnlyCondition, UnknownCellPinOrConditionFailsWithTheName)
{
    std::vector<std::string> cells = {"INVx2_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"};
    std::string cell = error_of([&] { measure::parse_only("INVx2_nokit/A/8.7x0.8", cells); });
    EXPECT_TRUE(contains(cell, "INVx2_nokit")) << cell;
    std::string pin = error_of([&] { measure::choose_condition(small_plan(), measure::parse_only("NOR2xp33_ASAP7_75t_R/C/8.7x0.5", cells)); });
    EXPECT_TRUE(contains(pin, "pin C")) << pin;
    std::string condition =
        error_of([&] { measure::choose_condition(small_plan(), measure::parse_only("NOR2xp33_ASAP7_75t_R/A/8.7x0.5", cells)); });
    EXPECT_TRUE(contains(condition, "8.7x0.5")) << condition;
    EXPECT_TRUE(contains(condition, "8.7x2")) << condition;
    EXPECT_TRUE(contains(condition, "in receivers")) << condition;
}

TEST(OnlyCondition, GarbledTextFails)
{
    std::vector<std::string> cells = {"INVx2_ASAP7_75t_R"};
    for (const char* text : {"INVx2_ASAP7_75t_R", "INVx2_ASAP7_75t_R/A", "INVx2_ASAP7_75t_R/A/8.7", "INVx2_ASAP7_75t_R/A/8.7x",
                             "INVx2_ASAP7_75t_R/A/x0.8", "INVx2_ASAP7_75t_R/A/8.7x0.8x", "INVx2_ASAP7_75t_R/A/-8.7x0.8",
                             "INVx2_ASAP7_75t_R//8.7x0.8", "INVx2_ASAP7_75t_R/A/8.7x0.8/B"}) {
        EXPECT_FALSE(error_of([&] { measure::parse_only(text, cells); }).empty()) << text;
    }
}

// testbench loads and drivers

TEST(LoadMakeup, WholeReceiversThenATopUpCapacitor)
{
    measure::PinLoad receiver{"A", 0.808, 0.819, 1.17, 1.17, 5, 4, 9};
    double single = (0.808 + 0.819) / 2;

    measure::LoadMakeup one = measure::load_makeup(receiver, single, 4);
    EXPECT_EQ(one.receivers, 1);
    EXPECT_NEAR(one.top_up, 0, 1e-12);
    EXPECT_NEAR(one.rise, 0.808, 1e-12);
    EXPECT_NEAR(one.fall, 0.819, 1e-12);

    measure::LoadMakeup four = measure::load_makeup(receiver, 4 * single, 4);
    EXPECT_EQ(four.receivers, 4);
    EXPECT_NEAR(four.top_up, 0, 1e-12);
    EXPECT_NEAR(four.rise, 3.232, 1e-12);
    EXPECT_NEAR(four.fall, 3.276, 1e-12);

    // above the last whole receiver a capacitor makes up the rest, on both edges alike
    measure::LoadMakeup between = measure::load_makeup(receiver, 2.5 * single, 4);
    EXPECT_EQ(between.receivers, 2);
    EXPECT_NEAR(between.top_up, 0.5 * single, 1e-12);
    EXPECT_NEAR(between.rise, 2 * 0.808 + 0.5 * single, 1e-12);
    EXPECT_NEAR(between.fall, 2 * 0.819 + 0.5 * single, 1e-12);
    EXPECT_NEAR((between.rise + between.fall) / 2, 2.5 * single, 1e-12);

    // a testbench limited to one receiver builds the rest as a capacitor
    measure::LoadMakeup limited = measure::load_makeup(receiver, 4 * single, 1);
    EXPECT_EQ(limited.receivers, 1);
    EXPECT_NEAR(limited.top_up, 3 * single, 1e-12);
    EXPECT_NEAR(limited.rise, 0.808 + 3 * single, 1e-12);
}

TEST(LoadMakeup, LoadJustBelowOneReceiverIsRefused)
{
    measure::PinLoad receiver{"A", 0.230, 0.274, 0.33, 0.33, 5, 4, 9};
    double single = (0.230 + 0.274) / 2;
    EXPECT_NO_THROW(measure::load_makeup(receiver, single, 1));
    std::string below = error_of([&] { measure::load_makeup(receiver, single * 0.999, 1); });
    EXPECT_TRUE(contains(below, "below one receiver")) << below;
    EXPECT_FALSE(error_of([&] { measure::load_makeup(receiver, 0.2, 4); }).empty());
    EXPECT_FALSE(error_of([&] { measure::load_makeup(receiver, single, 0); }).empty());
    measure::PinLoad unmeasured{"A", 0, 0.274, 0.33, 0.33, 5, 4, 9};
    EXPECT_FALSE(error_of([&] { measure::load_makeup(unmeasured, single, 1); }).empty());
    EXPECT_FALSE(error_of([&] { measure::load_makeup(receiver, std::nan(""), 1); }).empty());
}

TEST(DriverRungs, EachDriversRungsInTurnWithPreDriversDoubling)
{
    measure::ArcBench bench;
    bench.drivers.resize(2);
    std::vector<measure::Rung> rungs = measure::driver_rungs(bench);
    ASSERT_EQ(rungs.size(), 8u);
    int pre[] = {1, 2, 4, 8};
    int driving[] = {1, 2, 3, 4};
    for (std::size_t i = 0; i < rungs.size(); ++i) {
        EXPECT_EQ(rungs[i].driver, i / 4);
        EXPECT_EQ(rungs[i].pre_drivers, pre[i % 4]);
        EXPECT_EQ(rungs[i].drivers, driving[i % 4]);
    }
    EXPECT_TRUE(measure::driver_rungs(measure::ArcBench{}).empty());
}

TEST(RecordedBench, DriverAndCountsAsThePointsRecordThem)
{
    measure::DelayPlan plan;
    plan.cell.cell = "NOR2xp33_ASAP7_75t_R";
    plan.benches.resize(1);
    for (const char* cell : {"NAND2xp33_ASAP7_75t_R", "INVx2_ASAP7_75t_R"}) {
        measure::Stage stage;
        stage.cell.cell = cell;
        stage.pin = "A";
        plan.benches[0].drivers.push_back(stage);
    }
    measure::ConditionPoints condition;
    condition.driver = "INVx2_ASAP7_75t_R/A";
    condition.pre_drivers = 4;
    condition.drivers = 3;
    condition.input_capacitance = 0.27;
    condition.receivers = 1;
    condition.top_up = 0.69;
    measure::PulseBench bench = measure::recorded_bench(plan, 0, condition);
    EXPECT_EQ(bench.rung.driver, 1u);
    EXPECT_EQ(bench.rung.pre_drivers, 4);
    EXPECT_EQ(bench.rung.drivers, 3);
    EXPECT_DOUBLE_EQ(bench.input_capacitance, 0.27);
    EXPECT_EQ(bench.receivers, 1);
    EXPECT_DOUBLE_EQ(bench.top_up, 0.69);

    measure::ArcPoints arc;
    arc.receiver = "NAND2xp33_ASAP7_75t_R/B";
    measure::ArcContext context = measure::recorded_context(arc, condition);
    EXPECT_EQ(context.driver.name(), "INVx2_ASAP7_75t_R/A");
    EXPECT_EQ(context.receiver.name(), "NAND2xp33_ASAP7_75t_R/B");

    condition.driver = "NOR2xp33_ASAP7_75t_R/A";
    std::string message = error_of([&] { measure::recorded_bench(plan, 0, condition); });
    EXPECT_TRUE(contains(message, "no driver NOR2xp33_ASAP7_75t_R/A")) << message;
}

TEST(PinLoadLookup, FindsThePinOfItsCellOrNone)
{
    std::map<std::string, std::vector<measure::PinLoad>> pins = {
        {"NAND2xp33_ASAP7_75t_R", {{"A", 0.230, 0.274, 0.33, 0.33, 5, 4, 9}, {"B", 0.218, 0.241, 0.35, 0.35, 5, 4, 9}}}};
    const measure::PinLoad* found = measure::find_pin_load(pins, {"NAND2xp33_ASAP7_75t_R", "B"});
    ASSERT_NE(found, nullptr);
    EXPECT_DOUBLE_EQ(found->fall, 0.241);
    EXPECT_EQ(measure::find_pin_load(pins, {"NAND2xp33_ASAP7_75t_R", "C"}), nullptr);
    EXPECT_EQ(measure::find_pin_load(pins, {"INVx2_ASAP7_75t_R", "A"}), nullptr);
}

TEST(CellPin, ReadsCellSlashPinAndRefusesTheRest)
{
    measure::CellPin pin = measure::parse_cell_pin("NAND2xp33_ASAP7_75t_R/B");
    EXPECT_EQ(pin.cell, "NAND2xp33_ASAP7_75t_R");
    EXPECT_EQ(pin.pin, "B");
    EXPECT_EQ(pin.name(), "NAND2xp33_ASAP7_75t_R/B");
    for (const char* text : {"", "NAND2xp33_ASAP7_75t_R", "/B", "NAND2xp33_ASAP7_75t_R/", "a/b/c"})
        EXPECT_FALSE(error_of([&] { measure::parse_cell_pin(text); }).empty()) << text;
}

// points file

measure::CellPoints small_points()
{
    measure::CellPoints cell;
    cell.cell = "INVx2_ASAP7_75t_R";
    cell.corner = "tt";
    cell.vdd = 0.7;
    cell.temperature = 25;
    cell.max_step = 0.25;
    cell.pre_driver = "INVx2_ASAP7_75t_R/A";
    cell.whole_receivers = 1;
    cell.pins = {{"A", 0.81, 0.82, 1.17, 1.17, 5.0, 4.0, 9}};
    measure::ArcPoints arc;
    arc.arc.pin = "A";
    arc.arc.sense = "negative_unate";
    arc.receiver = "INVx2_ASAP7_75t_R/A";
    arc.slews = {3, 25};
    arc.loads = {0.815, 3.26};
    for (double slew : arc.slews) {
        for (double load : arc.loads) {
            measure::ConditionPoints condition;
            condition.slew = slew;
            condition.load = load;
            condition.load_rise = load - 0.0055;
            condition.load_fall = load + 0.0055;
            condition.driver = "INVx2_ASAP7_75t_R/A";
            condition.pre_drivers = 1;
            condition.drivers = 1;
            condition.receivers = 1;
            condition.top_up = load - 0.815;
            for (measure::DirectionPoints* direction : {&condition.rise, &condition.fall}) {
                direction->edge = direction == &condition.rise ? "rise" : "fall";
                direction->settled_delay = 5 + load;
                direction->settled_edges = 4;
                direction->bracket_low = 3;
                direction->bracket_high = 3.001;
                direction->training = {{3.006, 0.005, -0.5, 1.0}};
                direction->held_out = {{3.003, 0.002, -0.6, 0.9}};
                for (std::size_t i = 0; i < measure::waveform_levels.size(); ++i)
                    direction->waveform.push_back(1.0 + 0.5 * static_cast<double>(i));
            }
            arc.conditions.push_back(condition);
        }
    }
    cell.arcs = {arc};
    return cell;
}

TEST(PointsFile, WrittenPointsReadBack)
{
    measure::CellPoints cell = small_points();
    measure::CellPoints back = write::points_from_json(write::points_json(cell), "memory");
    ASSERT_EQ(back.arcs.size(), 1u);
    ASSERT_EQ(back.arcs[0].conditions.size(), 4u);
    const measure::ConditionPoints& heavy = back.arcs[0].at(1, 1);
    EXPECT_DOUBLE_EQ(heavy.rise.settled_delay, 8.26);
    EXPECT_DOUBLE_EQ(heavy.fall.training[0].time, -0.5);
    EXPECT_DOUBLE_EQ(heavy.load_rise, 3.2545);
    EXPECT_DOUBLE_EQ(heavy.load_fall, 3.2655);
    EXPECT_DOUBLE_EQ(heavy.top_up, 3.26 - 0.815);
    EXPECT_EQ(heavy.driver, "INVx2_ASAP7_75t_R/A");
    EXPECT_EQ(back.arcs[0].receiver, "INVx2_ASAP7_75t_R/A");
    EXPECT_EQ(back.whole_receivers, 1);
    EXPECT_DOUBLE_EQ(back.pins[0].fall, 0.82);
}

TEST(PointsFile, EachEdgeHasOneLoadAColumnAtEverySlew)
{
    measure::ArcPoints arc = small_points().arcs[0];
    EXPECT_EQ(arc.loads_of(1), std::vector<double>({0.815 - 0.0055, 3.26 - 0.0055}));
    EXPECT_EQ(arc.loads_of(-1), std::vector<double>({0.815 + 0.0055, 3.26 + 0.0055}));
    for (measure::ConditionPoints& condition : arc.conditions) {
        if (condition.slew == 25 && condition.load == 3.26)
            condition.load_fall += 0.01;
    }
    EXPECT_NO_THROW(arc.loads_of(1));
    std::string message = error_of([&] { arc.loads_of(-1); });
    EXPECT_TRUE(contains(message, "other fall loads at 25 ps")) << message;
}

TEST(PointsFile, GarbledFilesFail)
{
    nlohmann::json good = write::points_json(small_points());
    auto broken = [&](const std::function<void(nlohmann::json&)>& change) {
        nlohmann::json copy = good;
        change(copy);
        return error_of([&] { write::points_from_json(copy, "garbled"); });
    };
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["format"] = "cuvol-delayfn-points 0"; }), "format"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["conditions"].erase(3); }), "3 of its 4"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["conditions"][0]["rise"].erase("training"); }),
                         "lacks training"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["conditions"][1]["fall"]["edge"] = "rise"; }),
                         "holds the rise edge"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["conditions"][2]["slew"] = 4; }), "off the arc's grid"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["index_1"] = {25, 3}; }), "strictly increasing"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["conditions"][0]["rise"]["waveform"][4] = 0.1; }),
                         "waveform is not strictly increasing"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["conditions"][0]["fall"]["waveform"].erase(0); }),
                         "26 levels"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["conditions"][1]["role"] = "cases"; }),
                         "among the grid conditions"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0].erase("off_grid"); }), "lacks off_grid"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d.erase("held_out_seed"); }), "held_out_seed"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["held_out_seed"] = -2; }), "held_out_seed"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["pins"][0]["rise"] = "0.8"; }), "not a finite number"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["conditions"][0]["rise"]["held_out"] =
                                                            nlohmann::json::array(); }),
                         "no training or no held-out"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["conditions"][1]["load_rise"] = 0.8; }),
                         "do not average to its load"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["conditions"][2]["receivers"] = 0; }),
                         "no pre-driver, driver or receiver"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0]["conditions"][3]["top_up"] = -0.1; }),
                         "negative capacitor"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["arcs"][0].erase("receiver"); }), "lacks receiver"));
    EXPECT_TRUE(contains(broken([](nlohmann::json& d) { d["whole_receivers"] = 0; }), "whole_receivers"));

    ScratchFolder folder;
    testing::spill(folder.path() / "cut.json", good.dump().substr(0, 200));
    EXPECT_TRUE(contains(error_of([&] { write::read_points(folder.path() / "cut.json"); }), "cut.json"));
    EXPECT_TRUE(contains(error_of([&] { write::read_points(folder.path() / "missing.json"); }), "cannot read"));
}

}
}

namespace cuvol {
namespace {

TEST(PinLoad, SecantStepsToTheTargetDelay)
{
    // delay 2 + 3 C, so 5.5 ps needs 1.1666 fF
    EXPECT_NEAR(measure::next_capacitance({{0.5, 3.5}, {1.5, 6.5}}, 5.5), 3.5 / 3, 1e-12);
    EXPECT_NEAR(measure::next_capacitance({{1.5, 6.5}, {0.5, 3.5}}, 5.5), 3.5 / 3, 1e-12);
}

TEST(PinLoad, DelayThatFallsWithLoadOrTooFewSamplesFails)
{
    EXPECT_TRUE(contains(error_of([] { measure::next_capacitance({{0.5, 3.5}, {1.5, 3.0}}, 5.5); }), "does not grow"));
    EXPECT_TRUE(contains(error_of([] { measure::next_capacitance({{0.5, 3.5}}, 5.5); }), "two samples"));
}

TEST(PinLoad, PinLoadFileReadsBackAndRefusesAZeroLoad)
{
    measure::Corner corner{"tt", "tt", 0.7, 25};
    std::map<std::string, std::vector<measure::PinLoad>> loads = {
        {"NAND2xp33_ASAP7_75t_R", {{"A", 0.23, 0.27, 0.33, 0.33, 3, 4, 13}, {"B", 0.22, 0.24, 0.35, 0.35, 3, 4, 13}}}};
    ScratchFolder folder;
    testing::spill(folder.path() / "pins.json", write::pin_loads_json(loads, corner, 10).dump());
    auto back = write::read_pin_loads(folder.path() / "pins.json");
    ASSERT_EQ(back.at("NAND2xp33_ASAP7_75t_R").size(), 2u);
    EXPECT_DOUBLE_EQ(back.at("NAND2xp33_ASAP7_75t_R")[1].fall, 0.24);

    loads["NAND2xp33_ASAP7_75t_R"][0].rise = 0;
    testing::spill(folder.path() / "zero.json", write::pin_loads_json(loads, corner, 10).dump());
    EXPECT_TRUE(contains(error_of([&] { write::read_pin_loads(folder.path() / "zero.json"); }), "not positive"));
}

}
}

namespace cuvol {
namespace {

// slews 3 to 25 ps (span 22), and loads of a rising output 0.2 to 3.3 fF and of a falling one 0.3 to 3.4 fF
// (span 3.1 each)
const std::vector<double> grid_slews = {3, 8.7, 25};
const std::vector<double> rise_loads = {0.2, 0.8, 3.3};
const std::vector<double> fall_loads = {0.3, 0.9, 3.4};

check::Item gate_item(double slew, double rise_load, double fall_load)
{
    return check::grid_item({"cases:chain/g1", slew, rise_load, fall_load}, grid_slews, rise_loads, fall_loads);
}

TEST(CaseGrid, GateInsideTheGridPasses)
{
    check::Item item = gate_item(7.5, 0.81, 0.82);
    EXPECT_TRUE(item.pass);
    EXPECT_DOUBLE_EQ(item.figure, 0);
}

TEST(CaseGrid, JustInsideTheClampPassesAndJustPastItFailsOnEachSide)
{
    EXPECT_TRUE(gate_item(3 - 0.004 * 22, 1, 1).pass);
    EXPECT_FALSE(gate_item(3 - 0.006 * 22, 1, 1).pass);
    EXPECT_TRUE(gate_item(25 + 0.004 * 22, 1, 1).pass);
    EXPECT_FALSE(gate_item(25 + 0.006 * 22, 1, 1).pass);
    EXPECT_TRUE(gate_item(10, 0.2 - 0.004 * 3.1, 1).pass);
    EXPECT_FALSE(gate_item(10, 0.2 - 0.006 * 3.1, 1).pass);
    EXPECT_TRUE(gate_item(10, 1, 3.4 + 0.004 * 3.1).pass);
    EXPECT_FALSE(gate_item(10, 1, 3.4 + 0.006 * 3.1).pass);
}

TEST(CaseGrid, EachEdgeIsHeldToItsOwnAxis)
{
    // 0.25 fF lies on the rising axis and below the falling one, 3.35 fF the other way round
    EXPECT_TRUE(gate_item(10, 0.25, 1).pass);
    EXPECT_FALSE(gate_item(10, 1, 0.25).pass);
    EXPECT_TRUE(gate_item(10, 1, 3.35).pass);
    EXPECT_FALSE(gate_item(10, 3.35, 1).pass);
}

TEST(CaseGrid, WorstEdgeDecidesInEitherOrder)
{
    check::Item rise_out = gate_item(10, 3.3 + 0.1 * 3.1, 1.0);
    check::Item fall_out = gate_item(10, 1.0, 3.4 + 0.1 * 3.1);
    check::Item both = gate_item(10, 3.3 + 0.1 * 3.1, 3.4 + 0.2 * 3.1);
    check::Item swapped = gate_item(10, 3.3 + 0.2 * 3.1, 3.4 + 0.1 * 3.1);
    EXPECT_NEAR(rise_out.figure, 0.1, 1e-12);
    EXPECT_NEAR(fall_out.figure, 0.1, 1e-12);
    EXPECT_NEAR(both.figure, 0.2, 1e-12);
    EXPECT_NEAR(swapped.figure, 0.2, 1e-12);
    EXPECT_FALSE(rise_out.pass);
    EXPECT_FALSE(fall_out.pass);
}

TEST(CaseGrid, NonFiniteConditionOrFlatAxisFails)
{
    EXPECT_TRUE(contains(error_of([] { gate_item(std::nan(""), 1, 1); }), "not a finite number"));
    EXPECT_TRUE(contains(error_of([] { check::grid_item({"k", 5, 1, 1}, {3}, rise_loads, fall_loads); }), "two increasing"));
    EXPECT_TRUE(contains(error_of([] { check::grid_item({"k", 5, 1, 1}, grid_slews, rise_loads, {1}); }), "two increasing"));
}

}
}

namespace {

using namespace cuvol;
using namespace cuvol::testing;

circuits::GateOperation gate(const std::string& cell, const std::string& pin, double slew, double load)
{
    circuits::GateOperation made;
    made.cell = cell;
    made.pin = pin;
    made.slew = slew;
    made.rise_load = load - 0.01;
    made.fall_load = load + 0.01;
    return made;
}

TEST(OffGrid, LastCellCentreOfUnevenAxes)
{
    measure::OffGridCondition centre = measure::last_cell_centre({3, 8.7, 25}, {0.2, 0.8, 3.3});
    EXPECT_DOUBLE_EQ(centre.slew, 16.85);
    EXPECT_DOUBLE_EQ(centre.load, 2.05);
    EXPECT_THROW(measure::last_cell_centre({3}, {0.2, 0.8}), Error);
}

TEST(OffGrid, CasesConditionIsTheMedianOfThePinsGatesInEitherOrder)
{
    std::vector<circuits::GateOperation> gates = {gate("NOR2", "A", 12, 0.2), gate("NOR2", "A", 14, 0.3),
                                                  gate("NOR2", "A", 20, 0.25), gate("NOR2", "B", 30, 0.9),
                                                  gate("INV", "A", 5, 0.8)};
    measure::OffGridCondition forward = circuits::most_used(gates, "NOR2", "A");
    std::reverse(gates.begin(), gates.end());
    measure::OffGridCondition backward = circuits::most_used(gates, "NOR2", "A");
    for (const measure::OffGridCondition& condition : {forward, backward}) {
        EXPECT_EQ(condition.role, "cases");
        EXPECT_DOUBLE_EQ(condition.slew, 14);
        EXPECT_DOUBLE_EQ(condition.load, 0.25);
    }
    EXPECT_DOUBLE_EQ(circuits::most_used(gates, "NOR2", "B").slew, 30);
}

TEST(OffGrid, PinWithNoGateTakesTheCellsGatesAndACellWithNoneFails)
{
    std::vector<circuits::GateOperation> gates = {gate("NOR2", "A", 12, 0.2), gate("NOR2", "A", 16, 0.4)};
    EXPECT_DOUBLE_EQ(circuits::most_used(gates, "NOR2", "B").slew, 14);
    EXPECT_TRUE(contains(error_of([&] { circuits::most_used(gates, "AOI22", "A1"); }), "no case uses AOI22"));
}

}
