#include <gtest/gtest.h>

#include <limits>
#include <cmath>
#include <optional>
#include <vector>

#include "circuits/pairs.h"
#include "error.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;
using circuits::GatePair;
using circuits::GatePairs;

constexpr double vdd = 0.7;
constexpr double threshold = 0.35;
constexpr int inverting = -1;

struct Step {
    double time;
    int direction;
    double peak = std::numeric_limits<double>::quiet_NaN();
};

// an input net that swings rail to rail unless a step gives its peak
session::Trace input_net(const std::vector<Step>& steps)
{
    session::Trace trace;
    trace.vector = "v(a)";
    trace.threshold = threshold;
    double start = !steps.empty() && steps[0].direction < 0 ? vdd : 0;
    trace.segments.push_back({start, start});
    for (const Step& step : steps) {
        trace.crossings.push_back({step.time, step.direction});
        double peak = std::isnan(step.peak) ? (step.direction > 0 ? vdd : 0) : step.peak;
        trace.segments.push_back(step.direction > 0 ? session::Segment{threshold, peak}
                                                    : session::Segment{peak, threshold});
    }
    return trace;
}

GatePairs pair(const std::vector<Step>& input, const std::vector<session::Crossing>& output, int sense = inverting)
{
    return circuits::pair_crossings(input_net(input), output, sense, threshold, vdd);
}

void expect_passed(const GatePair& pair, double output_time, double time)
{
    EXPECT_FALSE(pair.cancelled) << pair.input_time;
    EXPECT_DOUBLE_EQ(pair.output_time, output_time) << pair.input_time;
    EXPECT_DOUBLE_EQ(pair.delay, output_time - pair.input_time) << pair.input_time;
    if (std::isnan(time))
        EXPECT_TRUE(std::isnan(pair.time)) << pair.input_time;
    else
        EXPECT_DOUBLE_EQ(pair.time, time) << pair.input_time;
}

void expect_cancelled(const GatePair& pair, double time)
{
    EXPECT_TRUE(pair.cancelled) << pair.input_time;
    EXPECT_TRUE(std::isnan(pair.output_time)) << pair.input_time;
    EXPECT_TRUE(std::isnan(pair.delay)) << pair.input_time;
    EXPECT_DOUBLE_EQ(pair.time, time) << pair.input_time;
}

// pairing

TEST(CircuitPairs, CancelledPulseAfterALongGapStaysOffTheNextEdge)
{
    // the pulse's falling crossing would make the 215 ps rise, but the input rises and falls again first
    GatePairs found = pair({{100, 1}, {200, -1, 0.3}, {203, 1}, {206, -1}}, {{110, -1}, {215, 1}});

    ASSERT_EQ(found.pairs.size(), 4u);
    expect_passed(found.pairs[0], 110, std::nan(""));
    expect_cancelled(found.pairs[1], 90);
    expect_cancelled(found.pairs[2], 93);
    expect_passed(found.pairs[3], 215, 96);
    EXPECT_EQ(found.pairs[3].output_direction, 1);

    ASSERT_EQ(found.cancelled.size(), 1u);
    EXPECT_DOUBLE_EQ(found.cancelled[0].first, 200);
    EXPECT_DOUBLE_EQ(found.cancelled[0].second, 203);
    EXPECT_EQ(found.cancelled[0].direction, -1);
    EXPECT_DOUBLE_EQ(found.cancelled[0].time, 90);
    EXPECT_DOUBLE_EQ(found.cancelled[0].peak, 0.3);
}

TEST(CircuitPairs, CancelledPulseBeforeALongGapStaysOffTheNextEdge)
{
    GatePairs found = pair({{100, 1}, {112, -1}, {114, 1}, {300, -1}}, {{110, -1}, {310, 1}});

    ASSERT_EQ(found.pairs.size(), 4u);
    expect_passed(found.pairs[0], 110, std::nan(""));
    expect_cancelled(found.pairs[1], 2);
    expect_cancelled(found.pairs[2], 4);
    expect_passed(found.pairs[3], 310, 190);

    ASSERT_EQ(found.cancelled.size(), 1u);
    EXPECT_DOUBLE_EQ(found.cancelled[0].first, 112);
    EXPECT_DOUBLE_EQ(found.cancelled[0].second, 114);
    EXPECT_DOUBLE_EQ(found.cancelled[0].time, 2);
    EXPECT_DOUBLE_EQ(found.cancelled[0].peak, 0);
}

TEST(CircuitPairs, OutputAfterTheNextInputCrossingGivesANegativeTime)
{
    GatePairs found = pair({{100, 1}, {200, -1}, {204, 1}}, {{110, -1}, {209, 1}, {215, -1}});

    ASSERT_EQ(found.pairs.size(), 3u);
    EXPECT_TRUE(found.cancelled.empty());
    expect_passed(found.pairs[1], 209, 90);
    expect_passed(found.pairs[2], 215, -5);
    EXPECT_DOUBLE_EQ(found.pairs[2].delay, 11);
}

TEST(CircuitPairs, PositiveUnateArc)
{
    GatePairs found = pair({{100, 1}, {200, -1}}, {{107, 1}, {209, -1}}, 1);

    ASSERT_EQ(found.pairs.size(), 2u);
    EXPECT_EQ(found.pairs[0].output_direction, 1);
    EXPECT_EQ(found.pairs[1].output_direction, -1);
    expect_passed(found.pairs[1], 209, 93);
}

TEST(CircuitPairs, MissingOrExtraOutputCrossingsFail)
{
    EXPECT_NE(error_of([] { pair({{100, 1}}, {}); }).find("100 ps"), std::string::npos);
    EXPECT_NE(error_of([] { pair({{100, 1}, {200, -1}}, {{110, -1}}); }).find("200 ps"), std::string::npos);
    EXPECT_NE(error_of([] { pair({{100, 1}}, {{110, -1}, {150, 1}}); }).find("150 ps"), std::string::npos);
    EXPECT_NE(error_of([] { pair({{100, 1}}, {{50, -1}, {110, 1}}); }).find("50 ps"), std::string::npos);
    EXPECT_NE(error_of([] { pair({{100, 1}}, {{110, 1}}); }).find("110 ps"), std::string::npos);
}

TEST(CircuitPairs, GarbledNetsFail)
{
    EXPECT_NE(error_of([] { pair({{100, 1}, {200, 1}}, {}); }).find("200 ps"), std::string::npos);
    EXPECT_NE(error_of([] { pair({{100, 1}, {90, -1}}, {}); }).find("90 ps"), std::string::npos);
    EXPECT_NE(error_of([] { pair({{100, 1}}, {{110, -1}, {120, -1}}); }).find("120 ps"), std::string::npos);
    EXPECT_NE(error_of([] { pair({{100, 1}, {200, -1}}, {{110, -1}, {105, 1}}); }).find("105 ps"),
              std::string::npos);
    error_of([] { pair({{100, 1}, {std::nan(""), -1}}, {}); });
    error_of([] { pair({{100, 1}}, {{std::numeric_limits<double>::infinity(), -1}}); });
    error_of([] { pair({{100, 0}}, {}); });

    session::Trace short_of_one = input_net({{100, 1}, {200, -1}});
    short_of_one.segments.pop_back();
    EXPECT_NE(error_of([&] { circuits::pair_crossings(short_of_one, {}, inverting, threshold, vdd); })
                  .find("segments"),
              std::string::npos);

    EXPECT_NE(error_of([] { pair({{100, 1}}, {{110, -1}}, 0); }).find("sense"), std::string::npos);
    error_of([] { pair({{100, 1}}, {{110, 1}}, 2); });
}

TEST(CircuitPairs, RuntsAreMarkedWithinAFifthOfTheSupply)
{
    // the bound is 0.14 V from the 0.35 V threshold
    GatePairs found = pair({{100, 1, 0.489}, {120, -1, 0.211}, {140, 1, 0.491}, {160, -1, 0.209}},
                           {{110, -1}, {130, 1}, {150, -1}, {170, 1}});

    ASSERT_EQ(found.pairs.size(), 4u);
    EXPECT_TRUE(found.pairs[0].runt);
    EXPECT_TRUE(found.pairs[1].runt);
    EXPECT_FALSE(found.pairs[2].runt);
    EXPECT_FALSE(found.pairs[3].runt);
    EXPECT_DOUBLE_EQ(found.pairs[0].peak, 0.489);
    EXPECT_DOUBLE_EQ(found.pairs[3].peak, 0.209);
}

// comparison

// rises 5 + 0.1 T above an edge of -1 ps, falls 7 + 0.1 T above -2 ps
class LineReference : public circuits::PairReference {
public:
    std::optional<double> delay(int direction, double time) const override
    {
        if (time < edge(direction))
            return std::nullopt;
        return (direction > 0 ? 5.0 : 7.0) + 0.1 * time;
    }
    double edge(int direction) const override { return direction > 0 ? -1.0 : -2.0; }
};

const circuits::GateSettled settled{6, 8};

GatePair passed(double input_time, int output_direction, double time, double delay, bool runt = false)
{
    GatePair pair;
    pair.input_time = input_time;
    pair.input_direction = inverting * output_direction;
    pair.output_direction = output_direction;
    pair.time = time;
    pair.output_time = input_time + delay;
    pair.delay = delay;
    pair.runt = runt;
    return pair;
}

GatePair cancelled(double input_time, int output_direction, double time)
{
    GatePair pair;
    pair.input_time = input_time;
    pair.input_direction = inverting * output_direction;
    pair.output_direction = output_direction;
    pair.time = time;
    pair.cancelled = true;
    return pair;
}

TEST(CircuitPairs, ErrorsOfBothTimeRanges)
{
    GatePairs pairs;
    pairs.pairs = {
        passed(0, -1, std::nan(""), 9),
        passed(1000, -1, 20, 12),     // 9 - 12 = -3
        passed(2000, 1, 10, 5),       // 6 - 5 = +1
        passed(3000, 1, 5, 5),        // 5.5 - 5 = +0.5, at the bound so above
        passed(4000, -1, -1, 6.5),    // 6.9 - 6.5 = +0.4
        passed(5000, 1, 4.9, 3.49),   // 5.49 - 3.49 = +2
        passed(6000, 1, -1.5, 4),     // the reference cancels
        passed(7000, -1, 3, 20, true),
        cancelled(8000, 1, 2),
        cancelled(8001, -1, 3),
    };
    pairs.cancelled = {{8000, 8001, -1, 2, 0}};

    circuits::PairComparison found = circuits::compare_pairs(pairs, LineReference(), settled);

    EXPECT_EQ(found.above.count, 3);
    EXPECT_NEAR(found.above.worst, -3, 1e-12);
    EXPECT_DOUBLE_EQ(found.above.worst_time, 20);
    EXPECT_NEAR(found.above.rms, std::sqrt((9 + 1 + 0.25) / 3), 1e-12);

    EXPECT_EQ(found.below.count, 2);
    EXPECT_NEAR(found.below.worst, 2, 1e-12);
    EXPECT_DOUBLE_EQ(found.below.worst_time, 4.9);
    EXPECT_NEAR(found.below.rms, std::sqrt((0.16 + 4) / 2), 1e-12);

    EXPECT_EQ(found.reference_cancels, 1);
    EXPECT_EQ(found.runts, 1);
    EXPECT_DOUBLE_EQ(found.runt_excess, 12);
    EXPECT_EQ(found.cancelled, 1);
}

TEST(CircuitPairs, WorstErrorIsTheLargestInMagnitudeInEitherOrder)
{
    GatePairs pairs;
    pairs.pairs = {passed(1000, 1, 10, 7), passed(2000, 1, 20, 5)};   // -1 then +2
    GatePairs reversed;
    reversed.pairs = {pairs.pairs[1], pairs.pairs[0]};

    for (const GatePairs& order : {pairs, reversed}) {
        circuits::PairComparison found = circuits::compare_pairs(order, LineReference(), settled);
        EXPECT_EQ(found.above.count, 2);
        EXPECT_NEAR(found.above.worst, 2, 1e-12);
        EXPECT_DOUBLE_EQ(found.above.worst_time, 20);
        EXPECT_NEAR(found.above.rms, std::sqrt(2.5), 1e-12);
    }

    pairs.pairs = {passed(1000, 1, 10, 3), passed(2000, 1, 20, 8.5)};   // +3 then -1.5
    reversed.pairs = {pairs.pairs[1], pairs.pairs[0]};
    for (const GatePairs& order : {pairs, reversed}) {
        circuits::PairComparison found = circuits::compare_pairs(order, LineReference(), settled);
        EXPECT_NEAR(found.above.worst, 3, 1e-12);
        EXPECT_DOUBLE_EQ(found.above.worst_time, 10);
    }
}

TEST(CircuitPairs, CancelledPulsesInTheWindow)
{
    // a positive pulse at 100 ps and a negative one at 400 ps, both cancelled; the first edge of each is placed
    // at the settled fall (8 ps) and rise (6 ps), and the edges are -1 ps for the rise and -2 ps for the fall
    auto count = [](double positive_end, double negative_end) {
        GatePairs found = pair({{100, 1}, {positive_end, -1}, {300, 1}, {400, -1}, {negative_end, 1}, {500, -1}},
                               {{308, -1}, {506, 1}});
        EXPECT_EQ(found.cancelled.size(), 2u);
        return circuits::compare_pairs(found, LineReference(), settled);
    };

    circuits::PairComparison inside = count(107.01, 404.01);
    EXPECT_EQ(inside.cancelled, 2);
    EXPECT_EQ(inside.in_window, 2);
    ASSERT_EQ(inside.replayer_times.size(), 2u);
    EXPECT_NEAR(inside.replayer_times[0], -0.99, 1e-9);
    EXPECT_NEAR(inside.replayer_times[1], -1.99, 1e-9);

    circuits::PairComparison outside = count(106.99, 403.99);
    EXPECT_EQ(outside.cancelled, 2);
    EXPECT_EQ(outside.in_window, 0);
    ASSERT_EQ(outside.replayer_times.size(), 2u);
    EXPECT_NEAR(outside.replayer_times[0], -1.01, 1e-9);
    EXPECT_NEAR(outside.replayer_times[1], -2.01, 1e-9);

    EXPECT_EQ(circuits::compare_pairs(pair({{100, 1}, {107.01, -1}}, {}), LineReference(), settled).in_window, 1);
    EXPECT_EQ(circuits::compare_pairs(pair({{100, 1}, {106.99, -1}}, {}), LineReference(), settled).in_window, 0);

    // exactly on the edge counts
    EXPECT_EQ(circuits::compare_pairs(pair({{100, 1}, {107, -1}}, {}), LineReference(), settled).in_window, 1);
}

TEST(CircuitPairs, KeptPulsesBelowTheEdge)
{
    // the fall lands at the settled 8 ps, so the replayer's T of the second crossing is its own T
    auto kept = [](double second) {
        GatePairs found = pair({{100, 1}, {second, -1}, {300, 1}}, {{108, -1}, {second + 7, 1}, {306, -1}});
        EXPECT_TRUE(found.cancelled.empty());
        return circuits::compare_pairs(found, LineReference(), settled).kept_below;
    };

    EXPECT_EQ(kept(106.9), 1);
    EXPECT_EQ(kept(107.1), 0);
}

TEST(CircuitPairs, RuntExcessIsTheLargestInEitherOrder)
{
    // 7.9 - 6 = 1.9 over the settled rise, 8.7 - 8 = 0.7 over the settled fall
    GatePair rise = passed(1000, 1, 10, 7.9, true);
    GatePair fall = passed(2000, -1, 10, 8.7, true);

    for (const std::vector<GatePair>& order : {std::vector<GatePair>{rise, fall}, std::vector<GatePair>{fall, rise}}) {
        GatePairs pairs;
        pairs.pairs = order;
        circuits::PairComparison found = circuits::compare_pairs(pairs, LineReference(), settled);
        EXPECT_EQ(found.runts, 2);
        EXPECT_NEAR(found.runt_excess, 1.9, 1e-12);
        EXPECT_EQ(found.above.count, 0);
        EXPECT_EQ(found.below.count, 0);
    }
}

class BrokenReference : public LineReference {
public:
    explicit BrokenReference(bool delay, bool edge) : delay_(delay), edge_(edge) {}
    std::optional<double> delay(int direction, double time) const override
    {
        return delay_ ? std::nan("") : *LineReference::delay(direction, time);
    }
    double edge(int direction) const override { return edge_ ? std::nan("") : LineReference::edge(direction); }

private:
    bool delay_;
    bool edge_;
};

TEST(CircuitPairs, NotANumberNeverReachesAFigure)
{
    GatePairs one;
    one.pairs = {passed(1000, 1, 10, 6)};
    error_of([&] { circuits::compare_pairs(one, BrokenReference(true, false), settled); });

    GatePairs pulse = pair({{100, 1}, {107, -1}}, {});
    error_of([&] { circuits::compare_pairs(pulse, BrokenReference(false, true), settled); });

    GatePairs no_delay;
    no_delay.pairs = {passed(1000, 1, 10, std::nan(""))};
    error_of([&] { circuits::compare_pairs(no_delay, LineReference(), settled); });

    error_of([&] { circuits::compare_pairs(one, LineReference(), {std::nan(""), 8}); });

    GatePairs lost = pulse;
    lost.cancelled.clear();
    error_of([&] { circuits::compare_pairs(lost, LineReference(), settled); });
}

}
