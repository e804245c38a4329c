#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <vector>

#include "error.h"
#include "fit/fitted.h"
#include "fit/judge.h"
#include "write/delay_file.h"
#include "support.h"

namespace cuvol {
namespace {

using namespace fit;
using testing::contains;
using testing::error_of;

const double nan = std::numeric_limits<double>::quiet_NaN();

// the direction's points of a delay function at offsets above its edge, growing by a factor until settled
DirectionData sampled(const std::function<double(double)>& delay, double edge, double settled, double first = 0.01,
                      double factor = 1.25)
{
    DirectionData data;
    data.edge_time = edge;
    data.settled = settled;
    for (double offset = first;; offset *= factor) {
        double time = edge + offset;
        data.points.push_back({time, delay(time)});
        if (settled - delay(time) < 1e-4)
            break;
    }
    data.minimum = data.points.front().delay;
    return data;
}

DirectionData sampled_exp(const ExpChannel& channel, int direction)
{
    return sampled([&](double time) { return *channel.delay(direction, time); }, -channel.delay_pure(),
                   channel.settled(direction));
}

// monotone interpolant

// expected values from a separate Fritsch-Carlson evaluation: harmonic-mean inner slopes, secant end slopes
TEST(FittedInterpolant, MatchesFritschCarlsonOnUnequalStepsAndInTheLastInterval)
{
    MonotoneDelay delay(1.0, {{0, 3}, {0.5, 3.6}, {2, 4.5}, {2.7, 4.6}}, 4.6);
    EXPECT_NEAR(delay(-0.4), 2.277837837837838, 1e-12);
    EXPECT_NEAR(delay(1.25), 4.168557802730637, 1e-12);
    EXPECT_NEAR(delay(2.35), 4.556290672451193, 1e-12);
    EXPECT_DOUBLE_EQ(delay(-1), 1.0);
    EXPECT_DOUBLE_EQ(delay(0.5), 3.6);
    EXPECT_DOUBLE_EQ(delay(2.7), 4.6);
    EXPECT_DOUBLE_EQ(delay(50), 4.6);
    EXPECT_NEAR(delay.time_of(4.168557802730637), 1.25, 1e-9);
    EXPECT_NEAR(delay.time_of(2.277837837837838), -0.4, 1e-9);
    EXPECT_DOUBLE_EQ(delay.time_of(1.0), -1.0);
}

TEST(FittedInterpolant, DecreasingPointIsHeldAtTheRunningMaximum)
{
    MonotoneDelay delay(1.0, {{0, 3}, {1, 2.9}, {0.5, 2.8}, {2, 4}, {3, 4.4}}, 4.2);
    EXPECT_EQ(delay.delays(), (std::vector<double>{1, 3, 3, 3, 4, 4.2}));
    EXPECT_EQ(delay.times(), (std::vector<double>{-1, 0, 0.5, 1, 2, 3}));
    EXPECT_DOUBLE_EQ(delay(0.25), 3.0);
    EXPECT_DOUBLE_EQ(delay(0.75), 3.0);
    EXPECT_NEAR(delay.time_of(3.0), 0.0, 1e-6);
    EXPECT_GT(delay.time_of(3.0001), 1.0);
    for (double time = -1; time < 3; time += 0.01)
        EXPECT_LE(delay(time), delay(time + 0.01) + 1e-12) << "T = " << time;
}

TEST(FittedInterpolant, FewPointsAndGarbledPointsFail)
{
    std::vector<TrainingPoint> points = {{0, 3}, {1, 4}, {2, 4.5}};
    EXPECT_TRUE(contains(error_of([&] { MonotoneDelay(1, {}, 5); }), "3 training points"));
    EXPECT_TRUE(contains(error_of([&] { MonotoneDelay(1, {{0, 3}}, 5); }), "3 training points"));
    EXPECT_TRUE(contains(error_of([&] { MonotoneDelay(1, {{0, 3}, {1, 4}}, 5); }), "3 training points"));
    EXPECT_NO_THROW(MonotoneDelay(1, points, 5));

    EXPECT_TRUE(contains(error_of([&] { MonotoneDelay(1, {{0, 3}, {1, nan}, {2, 4.5}}, 5); }), "not finite"));
    EXPECT_TRUE(contains(error_of([&] { MonotoneDelay(1, {{-1, 3}, {1, 4}, {2, 4.5}}, 5); }), "not after the edge"));
    EXPECT_TRUE(contains(error_of([&] { MonotoneDelay(1, {{0, 3}, {1, 4}, {1, 4.5}}, 5); }), "share T"));
    EXPECT_TRUE(contains(error_of([&] { MonotoneDelay(1, points, 1); }), "not after the pure delay"));
    EXPECT_TRUE(contains(error_of([&] { MonotoneDelay(1, points, nan); }), "not finite"));

    MonotoneDelay delay(1, points, 5);
    EXPECT_TRUE(contains(error_of([&] { delay(-1.001); }), "before the edge"));
    EXPECT_TRUE(contains(error_of([&] { delay.time_of(5.001); }), "outside"));
    EXPECT_TRUE(contains(error_of([&] { delay.time_of(0.999); }), "outside"));
}

// pure delay

TEST(FittedDelayPure, EarlierEdgeInEitherOrder)
{
    EXPECT_DOUBLE_EQ(fitted_delay_pure(-1.02, -0.59), 1.02);
    EXPECT_DOUBLE_EQ(fitted_delay_pure(-0.59, -1.02), 1.02);
    EXPECT_TRUE(contains(error_of([] { fitted_delay_pure(nan, -0.59); }), "edge"));
    EXPECT_TRUE(contains(error_of([] { fitted_delay_pure(-1.02, nan); }), "edge"));
}

TEST(FittedFamily, MissingEdgeFailsTheConstruction)
{
    ExpChannel exp({6, 4, 1.5});
    DirectionData rise = sampled_exp(exp, rising);
    DirectionData fall = sampled_exp(exp, falling);
    fall.edge_time = nan;
    FittedFit fit = fit_fitted(rise, fall);
    EXPECT_FALSE(fit.converged);
    EXPECT_TRUE(contains(fit.failure, "edge")) << fit.failure;
}

// construction

TEST(FittedFamily, SampledExpChannelComesBackFromItsTables)
{
    ExpChannel exp({6, 4, 1.5});
    DirectionData rise = sampled_exp(exp, rising);
    DirectionData fall = sampled_exp(exp, falling);
    FittedFit fit = fit_fitted(rise, fall);
    ASSERT_TRUE(fit.converged) << fit.failure;
    EXPECT_DOUBLE_EQ(fit.delay_pure, 1.5);
    EXPECT_EQ(fit.rise.levels, fitted_levels);
    EXPECT_DOUBLE_EQ(fit.rise.times.front(), rise.settled);
    EXPECT_DOUBLE_EQ(fit.fall.times.front(), fall.settled);

    WaveformChannel channel(fit.rise, fit.fall, fit.delay_pure);
    double worst = 0;
    for (int direction : {rising, falling}) {
        EXPECT_NEAR(channel.settled(direction), exp.settled(direction), 1e-12);
        const DirectionData& data = direction > 0 ? rise : fall;
        for (std::size_t i = 0; i + 1 < data.points.size(); ++i) {
            double between = std::sqrt((data.points[i].time + 1.5) * (data.points[i + 1].time + 1.5)) - 1.5;
            std::optional<double> model = channel.delay(direction, between);
            ASSERT_TRUE(model.has_value()) << "T = " << between;
            worst = std::max(worst, std::abs(*model - *exp.delay(direction, between)));
        }
        Residual residual = involution_residual(channel, direction, -1.5, data.points.back().time, involution_samples);
        EXPECT_LT(residual.worst, 1e-6);
    }
    EXPECT_LT(worst, 0.01);
    std::cout << "worst error between the samples " << worst << " ps\n";
}

TEST(FittedFamily, SharedLevelsBlendToSettledDelaysBetweenTwoConditions)
{
    ExpChannel light({3, 2.5, 0.8});
    ExpChannel heavy({14, 11, 2.1});
    FittedFit low = fit_fitted(sampled_exp(light, rising), sampled_exp(light, falling));
    FittedFit high = fit_fitted(sampled_exp(heavy, rising), sampled_exp(heavy, falling));
    ASSERT_TRUE(low.converged && high.converged);
    ASSERT_EQ(low.rise.levels, high.rise.levels);

    using Tables = std::vector<std::vector<std::vector<double>>>;
    Tables rise = {{low.rise.times, low.rise.times}, {high.rise.times, high.rise.times}};
    Tables fall = {{low.fall.times, low.fall.times}, {high.fall.times, high.fall.times}};
    write::Values pure = {{low.delay_pure, low.delay_pure}, {high.delay_pure, high.delay_pure}};
    write::Lookup middle({3, 25}, {0.2, 3.3}, 14, 1.1);
    WaveformChannel blend({fitted_levels, middle(rise)}, {fitted_levels, middle(fall)}, middle(pure));
    for (int direction : {rising, falling}) {
        EXPECT_GT(blend.settled(direction), light.settled(direction));
        EXPECT_LT(blend.settled(direction), heavy.settled(direction));
        EXPECT_NEAR(blend.settled(direction), (light.settled(direction) + heavy.settled(direction)) / 2, 1e-9);
    }
    EXPECT_DOUBLE_EQ(blend.delay_pure(), (0.8 + 2.1) / 2);
}

// the rising direction's edge lies 1.02 ps after the falling one's, so delta_rise is held at delta_p for about
// 1.8 ps, as at NOR2xp33_R A at 25 ps and 0.5 fF
TEST(FittedFamily, FlatStretchAtThePureDelayKeepsTheHeldOutBound)
{
    auto rise_delay = [](double time) { return 6 - 5.069 * std::exp(-(time + 0.931) / 8); };
    auto fall_delay = [](double time) { return 7 - 5.05 * std::exp(-(time + 1.95) / 5); };
    DirectionData rise = sampled(rise_delay, -0.931, 6, 0.01, 1.4);
    DirectionData fall = sampled(fall_delay, -1.95, 7, 0.01, 1.4);
    FittedFit fit = fit_fitted(rise, fall);
    ASSERT_TRUE(fit.converged) << fit.failure;
    EXPECT_DOUBLE_EQ(fit.delay_pure, 1.95);

    // the tables hold the interpolant within one level step, flat stretch included
    WaveformChannel channel(fit.rise, fit.fall, fit.delay_pure);
    MonotoneDelay interpolant(1.95, rise.points, 6);
    double level_step = (6 - 1.95) * 2 * (fitted_levels[1] - fitted_levels[0]);
    int flat = 0;
    for (double time = -0.92; time < 3; time += 0.05) {
        std::optional<double> model = channel.delay(rising, time);
        ASSERT_TRUE(model.has_value()) << "T = " << time;
        EXPECT_LE(std::abs(*model - rise_delay(time)), delay_bound(rise_delay(time))) << "T = " << time;
        EXPECT_LE(std::abs(*model - interpolant(time)), level_step) << "T = " << time;
        flat += interpolant(time) == 1.95;
    }
    EXPECT_GT(flat, 25);
    for (int direction : {rising, falling}) {
        const DirectionData& data = direction > 0 ? rise : fall;
        EXPECT_LT(involution_residual(channel, direction, data.edge_time, data.points.back().time, involution_samples).worst,
                  1e-6);
    }
}

}
}
