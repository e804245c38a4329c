#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <utility>
#include <vector>

#include "error.h"
#include "fit/channel.h"
#include "support.h"

namespace cuvol {
namespace {

using namespace fit;
using testing::contains;
using testing::error_of;

const double ln2 = std::log(2.0);
const double nan = std::numeric_limits<double>::quiet_NaN();

// a settled exp waveform starting pure after the input crossing, on levels 1 - exp(-k step): times uniform
Waveform sampled_exp(double tau, double pure, double step = 0.01, double last = 0.999)
{
    Waveform waveform;
    for (int k = 1;; ++k) {
        double level = -std::expm1(-k * step);
        if (level > last)
            return waveform;
        waveform.levels.push_back(level);
        waveform.times.push_back(pure + k * step * tau);
    }
}

// a measured-like waveform that is no exp: early levels before the input crossing, a slower end
Waveform table(double offset, double linear, double log)
{
    Waveform waveform;
    waveform.levels = {0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98};
    for (double level : waveform.levels)
        waveform.times.push_back(offset + linear * level - log * std::log(1 - level));
    return waveform;
}

Waveform rise_table() { return table(-1.5, 8, 5); }
Waveform fall_table() { return table(-0.5, 5, 4); }

// training points of a known channel at these offsets above its edge T = -delta_p
DirectionData points_of(const Channel& channel, int direction,
                        const std::vector<double>& offsets = {0.05, 0.2, 0.5, 1, 2, 4, 8, 15, 25, 40, 70})
{
    DirectionData data;
    data.minimum = std::numeric_limits<double>::infinity();
    for (double offset : offsets) {
        double time = -channel.delay_pure() + offset;
        auto delay = channel.delay(direction, time);
        EXPECT_TRUE(delay.has_value()) << "T = " << time;
        if (!delay)
            continue;
        data.points.push_back({time, *delay});
        data.minimum = std::min(data.minimum, *delay);
    }
    data.settled = channel.settled(direction);
    return data;
}

// -delta_other(-delta_direction(T)) through the uncancelled delay function
double round_trip(const Channel& channel, int direction, double time)
{
    auto first = channel.delay_function(direction, time);
    EXPECT_TRUE(first.has_value()) << "T = " << time;
    auto second = channel.delay_function(-direction, -first.value_or(0));
    EXPECT_TRUE(second.has_value()) << "T = " << time;
    return -second.value_or(0);
}

// exp channel

TEST(FitExpChannel, InvolutionHoldsInBothOrders)
{
    ExpChannel channel({12, 9, 1.1});
    for (int direction : {rising, falling}) {
        double edge = -channel.settled(-direction);
        for (double time : {edge + 1e-3, edge + 0.5, -1.1, 0.0, 3.0, 10.0, 30.0, 60.0, 90.0})
            EXPECT_NEAR(round_trip(channel, direction, time), time, 1e-9) << direction << " T = " << time;
    }
}

TEST(FitExpChannel, SettledIsPureDelayPlusTauLn2)
{
    ExpChannel channel({12, 9, 1.1});
    EXPECT_NEAR(channel.settled(rising), 1.1 + 12 * ln2, 1e-12);
    EXPECT_NEAR(channel.settled(falling), 1.1 + 9 * ln2, 1e-12);
    EXPECT_NEAR(*channel.delay(rising, 1000), channel.settled(rising), 1e-12);
    EXPECT_NEAR(*channel.delay(falling, 1000), channel.settled(falling), 1e-12);
}

TEST(FitExpChannel, FixedPointAtMinusPureDelay)
{
    ExpChannel channel({12, 9, 1.1});
    for (int direction : {rising, falling}) {
        EXPECT_NEAR(*channel.delay_function(direction, -1.1), 1.1, 1e-12);
        EXPECT_NEAR(*channel.delay(direction, -1.1 + 1e-9), 1.1, 1e-8);
    }
}

TEST(FitExpChannel, CancelsWellBelowMinusPureDelay)
{
    ExpChannel channel({12, 9, 1.1});
    for (int direction : {rising, falling}) {
        // inside the function's domain, but the output would come before the previous crossing
        EXPECT_FALSE(channel.delay(direction, -1.6).has_value());
        EXPECT_TRUE(channel.delay_function(direction, -1.6).has_value());
        // outside the domain: the inner progress argument is negative
        double outside = -channel.settled(-direction) - 1;
        EXPECT_FALSE(channel.delay(direction, outside).has_value());
        EXPECT_FALSE(channel.delay_function(direction, outside).has_value());
    }
}

TEST(FitExpChannel, RiseDelayByHand)
{
    // delta_inf_fall = 1.1 + 9 ln 2 = 7.338325, x = (5 + 7.338325) / 9 = 1.370925, exp(-x) = 0.253875,
    // delta_rise = 1.1 + 12 ln 2 + 12 ln(1 - 0.253875) = 9.417766 - 3.514298 = 5.903468
    ExpChannel channel({12, 9, 1.1});
    EXPECT_NEAR(*channel.delay(rising, 5), 5.903468, 1e-6);
}

TEST(FitExpChannel, BadParametersAreRefused)
{
    EXPECT_TRUE(contains(error_of([] { ExpChannel({0, 9, 1}); }), "tau rise"));
    EXPECT_TRUE(contains(error_of([] { ExpChannel({-1, 9, 1}); }), "tau rise"));
    EXPECT_TRUE(contains(error_of([] { ExpChannel({12, nan, 1}); }), "tau fall"));
    EXPECT_TRUE(contains(error_of([] { ExpChannel({12, std::numeric_limits<double>::infinity(), 1}); }),
                         "tau fall"));
    EXPECT_TRUE(contains(error_of([] { ExpChannel({12, 9, nan}); }), "pure delay"));
}

// waveform channel

TEST(FitWaveformChannel, SampledExpWaveformsAgreeWithExpChannel)
{
    ExpChannel exp({12, 9, 1.1});
    WaveformChannel waveform(sampled_exp(12, 1.1), sampled_exp(9, 1.1), 1.1);
    for (int direction : {rising, falling}) {
        // level 1/2 is interpolated between grid levels
        EXPECT_NEAR(waveform.settled(direction), exp.settled(direction), 1e-3);
        for (double time = -1.1 + 0.01; time < 150; time += 0.37) {
            auto expected = exp.delay(direction, time);
            auto got = waveform.delay(direction, time);
            ASSERT_TRUE(expected && got) << "T = " << time;
            EXPECT_NEAR(*got, *expected, 1e-3) << direction << " T = " << time;
        }
        EXPECT_FALSE(waveform.delay(direction, -1.2).has_value());
    }
}

TEST(FitWaveformChannel, InvolutionFromTablesInBothOrders)
{
    // far out the first delay sits within an ulp-sized share of the tail's remainder of settled, and the second
    // magnifies that ulp by 1/delta': about 1e-9 at T = 57 with these tails, so the span stops at 50
    WaveformChannel channel(rise_table(), fall_table(), 3.0);
    for (int direction : {rising, falling}) {
        double edge = -channel.settled(-direction);
        for (double time = edge + 1e-3; time < 50; time += 0.29)
            EXPECT_NEAR(round_trip(channel, direction, time), time, 1e-9) << direction << " T = " << time;
        // from where the delay runs off to minus infinity to where it is settled
        EXPECT_LT(*channel.delay_function(direction, edge + 1e-3), -10);
        EXPECT_NEAR(*channel.delay_function(direction, 50), channel.settled(direction), 1e-3);
    }
}

TEST(FitWaveformChannel, ProgressAndTimeAreExactInversesThroughTheTail)
{
    WaveformChannel channel(rise_table(), fall_table(), 3.0);
    for (int direction : {rising, falling}) {
        // through progress alone the tail's remainder 1 - P keeps only an ulp of 1: exact while it is above 1e-6
        for (double time = 0.01; time < 40; time += 0.13)
            EXPECT_NEAR(channel.time_at(direction, channel.progress(direction, time)), time, 1e-9)
                << direction << " t = " << time;
        for (double progress : {1e-6, 0.01, 0.3, 0.5, 0.77, 0.98, 0.99, 0.999, 0.99999})
            EXPECT_NEAR(channel.progress(direction, channel.time_at(direction, progress)), progress, 1e-12);
        EXPECT_EQ(channel.progress(direction, 0), 0);
        EXPECT_EQ(channel.time_at(direction, 0), 0);
        EXPECT_EQ(channel.time_at(direction, 1), std::numeric_limits<double>::infinity());
    }
    // the tail goes on with the time constant of the last segment
    Waveform rise = rise_table();
    double tail = (rise.times[11] - rise.times[10]) / std::log(0.05 / 0.02);
    double last = rise.times[11] - 3.0;
    EXPECT_NEAR(channel.progress(rising, last + 2 * tail), 1 - 0.02 * std::exp(-2), 1e-12);
}

TEST(FitWaveformChannel, LevelsBeforePureDelayAreDroppedAndSettledStays)
{
    Waveform rise{{0.1, 0.3, 0.6, 0.9}, {0.5, 2, 4, 7}};
    Waveform fall{{0.2, 0.5, 0.8}, {1, 3, 6}};
    double half = 2 + 2 * 0.2 / 0.3;
    for (double pure : {-1.0, 0.0, 1.0, 2.5, 2.9}) {
        WaveformChannel channel(rise, fall, pure);
        EXPECT_NEAR(channel.settled(rising), half, 1e-12) << pure;
        EXPECT_NEAR(channel.settled(falling), 3, 1e-12) << pure;
        EXPECT_NEAR(channel.progress(rising, 4 - pure), 0.6, 1e-12) << pure;
    }
    // with delta_p 2.5 the levels 0.1 and 0.3 are gone: linear from (0, 0) to (1/2, half - 2.5)
    WaveformChannel channel(rise, fall, 2.5);
    EXPECT_NEAR(channel.progress(rising, (half - 2.5) / 2), 0.25, 1e-12);
    EXPECT_NEAR(channel.time_at(rising, 0.1), (half - 2.5) / 5, 1e-12);
}

TEST(FitWaveformChannel, MalformedInputFails)
{
    Waveform good{{0.2, 0.5, 0.8}, {1, 3, 6}};
    auto fails = [&](Waveform rise, Waveform fall, double pure, const std::string& part) {
        std::string error = error_of([&] { WaveformChannel(rise, fall, pure); });
        EXPECT_TRUE(contains(error, part)) << "'" << error << "' lacks '" << part << "'";
    };
    fails({{0.2, 0.5, 0.8}, {1, 3}}, good, 0, "rise waveform: 3 levels but 2 times");
    fails(good, {{0.2, 0.8}, {1, 3}}, 0, "fall waveform: needs at least 3 points");
    fails({{0.2, 0.5, 0.5, 0.8}, {1, 2, 3, 6}}, good, 0, "rise waveform: levels are not strictly increasing");
    fails(good, {{0.2, 0.5, 0.8}, {1, 3, 3}}, 0, "fall waveform: times are not strictly increasing");
    fails({{0, 0.5, 0.8}, {1, 3, 6}}, good, 0, "outside (0, 1)");
    fails(good, {{0.2, 0.5, 1}, {1, 3, 6}}, 0, "outside (0, 1)");
    fails({{0.6, 0.7, 0.8}, {1, 3, 6}}, good, 0, "rise waveform: needs a level at or below 1/2");
    fails(good, {{0.2, 0.3, 0.5}, {1, 3, 6}}, 0, "fall waveform: needs a level at or below 1/2 and one above");
    fails(good, good, 3, "rise waveform: pure delay 3 is not before the time of level 1/2, 3");
    fails({{0.2, 0.5, 0.8}, {1, 4, 6}}, good, 3.5, "fall waveform: pure delay 3.5 is not before");
    fails({{0.2, nan, 0.8}, {1, 3, 6}}, good, 0, "rise waveform: point 1 is not finite");
    fails(good, {{0.2, 0.5, 0.8}, {1, 3, nan}}, 0, "fall waveform: point 2 is not finite");
    fails(good, good, nan, "pure delay nan is not finite");
}

// fits

void expect_within(double got, double expected, double share)
{
    EXPECT_NEAR(got, expected, share * std::abs(expected));
}

ExpFit fit_known(const ExpParameters& known)
{
    ExpChannel channel(known);
    return fit_exp(points_of(channel, rising), points_of(channel, falling));
}

TEST(FitExp, RecoversKnownParameters)
{
    ExpFit fit = fit_known({12, 9, 1.1});
    ASSERT_TRUE(fit.converged) << fit.failure;
    EXPECT_EQ(fit.failure, "");
    expect_within(fit.parameters.tau_rise, 12, 0.01);
    expect_within(fit.parameters.tau_fall, 9, 0.01);
    expect_within(fit.parameters.delay_pure, 1.1, 0.01);
    EXPECT_LT(fit.worst_ratio, 1e-3);
    EXPECT_LT(fit.worst_error, 1e-3);
    EXPECT_GT(fit.iterations, 0);
    EXPECT_GE(fit.rounds, 1);
}

TEST(FitExp, RecoversSwappedParametersTheOtherWayRound)
{
    ExpFit fit = fit_known({9, 12, 1.1});
    ASSERT_TRUE(fit.converged) << fit.failure;
    expect_within(fit.parameters.tau_rise, 9, 0.01);
    expect_within(fit.parameters.tau_fall, 12, 0.01);
    expect_within(fit.parameters.delay_pure, 1.1, 0.01);
}

TEST(FitExp, StartThatCancelsEdgePointsMovesAway)
{
    // least delays given too low: the start delta_p 0.3 cancels the points at T = -1.05 and -0.9
    ExpChannel channel({12, 9, 1.1});
    DirectionData rise = points_of(channel, rising);
    DirectionData fall = points_of(channel, falling);
    rise.minimum = fall.minimum = 0.3;
    ExpFit fit = fit_exp(rise, fall);
    ASSERT_TRUE(fit.converged) << fit.failure;
    expect_within(fit.parameters.tau_rise, 12, 0.01);
    expect_within(fit.parameters.tau_fall, 9, 0.01);
    expect_within(fit.parameters.delay_pure, 1.1, 0.01);
}

TEST(FitExp, NoTrainingPointIsDropped)
{
    // the fall points come from a later edge (delta_p 2): a shared delta_p below 1.95 would cancel one of them
    ExpChannel early({12, 9, 1.1});
    ExpChannel late({10, 8, 2.0});
    DirectionData rise = points_of(early, rising);
    DirectionData fall = points_of(late, falling);
    ExpFit fit = fit_exp(rise, fall);
    ASSERT_TRUE(fit.converged) << fit.failure;
    EXPECT_GT(fit.parameters.delay_pure, 1.95);
    ExpChannel fitted(fit.parameters);
    double worst = 0;
    for (const auto& [direction, data] : {std::pair{rising, rise}, std::pair{falling, fall}})
        for (const auto& point : data.points) {
            auto delay = fitted.delay(direction, point.time);
            ASSERT_TRUE(delay.has_value()) << direction << " T = " << point.time;
            worst = std::max(worst, std::abs(*delay - point.delay) / delay_bound(point.delay));
        }
    EXPECT_DOUBLE_EQ(fit.worst_ratio, worst);
    EXPECT_EQ(fit.rounds, 25);
}

TEST(FitExp, IterationLimitHitFails)
{
    ExpChannel channel({12, 9, 1.1});
    ExpFit fit = fit_exp(points_of(channel, rising), points_of(channel, falling), 1);
    EXPECT_FALSE(fit.converged);
    EXPECT_TRUE(contains(fit.failure, "round 1: Levenberg-Marquardt stopped at its limit of 1 iterations"))
        << fit.failure;
    EXPECT_EQ(fit.iterations, 1);
}

TEST(FitExp, GarbledInputFails)
{
    ExpChannel channel({12, 9, 1.1});
    DirectionData rise = points_of(channel, rising);
    DirectionData fall = points_of(channel, falling);

    ExpFit none = fit_exp(rise, DirectionData{});
    EXPECT_FALSE(none.converged);
    EXPECT_EQ(none.failure, "no fall training points");

    DirectionData garbled = rise;
    garbled.points[3].delay = nan;
    ExpFit not_finite = fit_exp(garbled, fall);
    EXPECT_FALSE(not_finite.converged);
    EXPECT_TRUE(contains(not_finite.failure, "rise: training point")) << not_finite.failure;

    garbled = fall;
    garbled.settled = garbled.minimum - 1;
    ExpFit below = fit_exp(rise, garbled);
    EXPECT_FALSE(below.converged);
    EXPECT_TRUE(contains(below.failure, "fall: settled delay")) << below.failure;
    EXPECT_TRUE(contains(below.failure, "is not positive")) << below.failure;
}

TEST(FitWaveform, RecoversKnownPureDelay)
{
    for (double pure : {3.0, 0.7}) {
        WaveformChannel channel(rise_table(), fall_table(), pure);
        WaveformFit fit = fit_waveform(rise_table(), fall_table(), points_of(channel, rising),
                                       points_of(channel, falling));
        ASSERT_TRUE(fit.converged) << fit.failure;
        expect_within(fit.delay_pure, pure, 0.01);
        EXPECT_LT(fit.worst_ratio, 0.01);
    }
}

TEST(FitWaveform, IterationLimitAndGarbledInputFail)
{
    WaveformChannel channel(rise_table(), fall_table(), 3.0);
    DirectionData rise = points_of(channel, rising);
    DirectionData fall = points_of(channel, falling);

    WaveformFit limited = fit_waveform(rise_table(), fall_table(), rise, fall, 1);
    EXPECT_FALSE(limited.converged);
    EXPECT_TRUE(contains(limited.failure, "limit of 1 iterations")) << limited.failure;

    WaveformFit none = fit_waveform(rise_table(), fall_table(), DirectionData{}, fall);
    EXPECT_FALSE(none.converged);
    EXPECT_EQ(none.failure, "no rise training points");

    Waveform short_fall{{0.2, 0.8}, {1, 3}};
    WaveformFit bad_shape = fit_waveform(rise_table(), short_fall, rise, fall);
    EXPECT_FALSE(bad_shape.converged);
    EXPECT_TRUE(contains(bad_shape.failure, "fall waveform: needs at least 3 points")) << bad_shape.failure;
}

TEST(FitDelayBound, TwoPicosecondsUpToFortyThenFivePercent)
{
    EXPECT_DOUBLE_EQ(delay_bound(40), 2);
    EXPECT_DOUBLE_EQ(delay_bound(39), 2);
    EXPECT_DOUBLE_EQ(delay_bound(41), 2.05);
    EXPECT_DOUBLE_EQ(delay_bound(-60), 3);
    EXPECT_DOUBLE_EQ(delay_bound(0), 2);
}

}
}
