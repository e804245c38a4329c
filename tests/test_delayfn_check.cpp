#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <optional>

#include "check/delayfn_check.h"
#include "error.h"
#include "fit/judge.h"
#include "text.h"
#include "write/delay_model.h"
#include "write/receivers.h"

namespace {

using namespace cuvol;

// fixed delays per direction, whatever T
class SteadyChannel : public fit::Channel {
public:
    SteadyChannel(double rise, double fall, double pure) : rise_(rise), fall_(fall), pure_(pure) {}
    std::optional<double> delay(int direction, double) const override { return direction > 0 ? rise_ : fall_; }
    double settled(int direction) const override { return direction > 0 ? rise_ : fall_; }
    double delay_pure() const override { return pure_; }

private:
    double rise_;
    double fall_;
    double pure_;
};

// δ↑ of one exp channel and δ↓ of another, which is no involution
class MixedChannel : public fit::Channel {
public:
    MixedChannel(const fit::ExpParameters& up, const fit::ExpParameters& down) : up_(up), down_(down) {}
    std::optional<double> delay(int direction, double time) const override
    {
        return direction > 0 ? up_.delay(direction, time) : down_.delay(direction, time);
    }
    double settled(int direction) const override { return direction > 0 ? up_.settled(1) : down_.settled(-1); }
    double delay_pure() const override { return up_.delay_pure(); }

private:
    fit::ExpChannel up_;
    fit::ExpChannel down_;
};

// an exp channel whose delays of one direction are shifted by a constant, so that going there and back misses T by
// exactly that constant
class ShiftedChannel : public fit::Channel {
public:
    ShiftedChannel(const fit::ExpParameters& parameters, int shifted, double shift)
        : exp_(parameters), shifted_(shifted), shift_(shift)
    {
    }
    std::optional<double> delay(int direction, double time) const override { return delay_function(direction, time); }
    std::optional<double> delay_function(int direction, double time) const override
    {
        std::optional<double> delay = exp_.delay_function(direction, time);
        if (delay && direction == shifted_)
            *delay += shift_;
        return delay;
    }
    double settled(int direction) const override { return exp_.settled(direction); }
    double delay_pure() const override { return exp_.delay_pure(); }

private:
    fit::ExpChannel exp_;
    int shifted_;
    double shift_;
};

fit::Direct direct(std::vector<fit::TrainingPoint> held_out, double settled)
{
    fit::Direct made;
    made.held_out = std::move(held_out);
    made.settled = settled;
    made.edge_time = -1;
    made.settled_time = 60;
    return made;
}

TEST(DelayfnJudge, HeldOutTakesTheWorstPointInEitherOrder)
{
    SteadyChannel channel(10, 10, 1);
    fit::Direct small = direct({{5, 10.5}}, 10);
    fit::Direct large = direct({{5, 11.5}}, 10);

    fit::HeldOut first = fit::held_out_error(channel, small, large);
    fit::HeldOut second = fit::held_out_error(channel, large, small);
    EXPECT_NEAR(first.error, 1.5, 1e-12);
    EXPECT_EQ(first.direction, -1);
    EXPECT_NEAR(second.error, 1.5, 1e-12);
    EXPECT_EQ(second.direction, 1);
}

TEST(DelayfnJudge, HeldOutBoundIsFivePercentOrTwoPicoseconds)
{
    // 2 ps holds up to 40 ps, 5% above
    SteadyChannel channel(10, 62.9, 1);
    fit::Figures inside = fit::judge_channel(channel, direct({{5, 12.0}}, 10), direct({{5, 60.0}}, 62.9));
    EXPECT_LE(inside.held_out.ratio, 1.0);
    EXPECT_NEAR(inside.held_out.bound, 2.0, 1e-12);

    fit::Figures outside = fit::judge_channel(channel, direct({{5, 12.01}}, 10), direct({{5, 60.0}}, 62.9));
    EXPECT_GT(outside.held_out.ratio, 1.0);
    EXPECT_FALSE(fit::passes(outside));

    SteadyChannel wide(10, 63.1, 1);
    EXPECT_GT(fit::judge_channel(wide, direct({{5, 10}}, 10), direct({{5, 60.0}}, 62.9)).held_out.ratio, 1.0);
}

TEST(DelayfnJudge, SettledTakesTheWorseEdgeInEitherOrder)
{
    // 1.5 ps off a 10 ps edge is 0.75 of its bound, 2.4 ps off a 60 ps edge only 0.8 of 3 ps
    SteadyChannel first(11.5, 62.4, 1);
    fit::Figures a = fit::judge_channel(first, direct({{5, 11.5}}, 10), direct({{5, 62.4}}, 60));
    EXPECT_NEAR(a.settled_error, 2.4, 1e-9);
    EXPECT_NEAR(a.settled_bound, 3.0, 1e-9);

    SteadyChannel second(62.4, 11.5, 1);
    fit::Figures b = fit::judge_channel(second, direct({{5, 62.4}}, 60), direct({{5, 11.5}}, 10));
    EXPECT_NEAR(b.settled_error, 2.4, 1e-9);
    EXPECT_NEAR(b.settled_bound, 3.0, 1e-9);

    SteadyChannel past(12.01, 10, 1);
    EXPECT_GT(fit::judge_channel(past, direct({{5, 12.01}}, 10), direct({{5, 10}}, 10)).settled_ratio, 1.0);
    SteadyChannel inside(11.99, 10, 1);
    EXPECT_LE(fit::judge_channel(inside, direct({{5, 11.99}}, 10), direct({{5, 10}}, 10)).settled_ratio, 1.0);
}

TEST(DelayfnJudge, CancelledHeldOutPointIsAMiss)
{
    fit::ExpChannel channel({3, 3, 1});
    fit::HeldOut worst = fit::held_out_error(channel, direct({{-5, 2}}, 3), direct({{5, 3}}, 3));
    EXPECT_TRUE(std::isinf(worst.error));
}

TEST(DelayfnJudge, NonInvolutivePairFailsTheResidual)
{
    fit::ExpChannel exp({4, 3, 1});
    EXPECT_LT(fit::involution_residual(exp, 1, -0.9, 40, 400).worst, 1e-9);
    EXPECT_LT(fit::involution_residual(exp, -1, -0.9, 40, 400).worst, 1e-9);

    MixedChannel mixed({4, 3, 1}, {4, 6, 1});
    EXPECT_GT(fit::involution_residual(mixed, 1, -0.9, 40, 400).worst, 1.0);
}

TEST(DelayfnJudge, InvolutionResidualJustPastOnePicosecondFails)
{
    ShiftedChannel past({4, 3, 1}, -1, 1.01);
    ShiftedChannel inside({4, 3, 1}, -1, 0.99);
    EXPECT_NEAR(fit::involution_residual(past, 1, -0.9, 40, 400).worst, 1.01, 1e-9);
    EXPECT_NEAR(fit::involution_residual(inside, 1, -0.9, 40, 400).worst, 0.99, 1e-9);

    // the judgement takes the worse order, whichever direction carries the shift
    for (int shifted : {1, -1}) {
        ShiftedChannel channel({4, 3, 1}, shifted, 1.01);
        fit::Direct rise = direct({{5, 6}}, 4);
        fit::Direct fall = direct({{5, 6}}, 4);
        rise.settled_time = fall.settled_time = 40;
        double forward = fit::involution_residual(channel, 1, -1, 40, fit::involution_samples).worst;
        double backward = fit::involution_residual(channel, -1, -1, 40, fit::involution_samples).worst;
        fit::Figures figures = fit::judge_channel(channel, rise, fall);
        EXPECT_DOUBLE_EQ(figures.involution, std::max(forward, backward));
        EXPECT_GT(figures.involution, fit::involution_bound);
    }
}

TEST(DelayfnJudge, SettledTailIsSkippedRatherThanInvertedFromRounding)
{
    // by T = 400 ps the delay equals its settled value in double precision, and its inverse would be infinite
    fit::ExpChannel exp({4, 3, 1});
    fit::Residual residual = fit::involution_residual(exp, 1, -0.9, 400, 400);
    EXPECT_GT(residual.skipped, 0);
    EXPECT_LT(residual.worst, 1e-6);
}

TEST(DelayfnJudge, FixedPointJustPastOnePicosecondFails)
{
    EXPECT_NEAR(fit::fixed_point_residual(1.0, -2.01, -1.2), 1.01, 1e-12);
    EXPECT_NEAR(fit::fixed_point_residual(1.0, -1.2, -2.01), 1.01, 1e-12);
    EXPECT_LE(fit::fixed_point_residual(1.0, -1.99, -0.5), fit::fixed_point_bound);

    SteadyChannel channel(10, 10, 1.0);
    fit::Direct rise = direct({{5, 10}}, 10);
    fit::Direct fall = direct({{5, 10}}, 10);
    rise.edge_time = -2.01;
    EXPECT_GT(fit::judge_channel(channel, rise, fall).fixed_point, fit::fixed_point_bound);
}

TEST(DelayfnJudge, GarbledDirectPointsFail)
{
    SteadyChannel channel(10, 10, 1);
    EXPECT_THROW(fit::held_out_error(channel, direct({}, 10), direct({}, 10)), Error);
    EXPECT_THROW(fit::held_out_error(channel, direct({{NAN, 10}}, 10), direct({{5, 10}}, 10)), Error);
    EXPECT_THROW(fit::involution_residual(channel, 1, 5, 5, 400), Error);
}

// parameters that move linearly with slew and load, so bilinear interpolation is exact for them
fit::ExpParameters parameters_at(double slew, double load)
{
    return {2 + 0.1 * slew + 3 * load, 1.8 + 0.12 * slew + 2.6 * load, 0.5 + 0.02 * slew + 0.1 * load};
}

// the settled edge and the cancellation edge of a channel's direction, before any point
measure::DirectionPoints settled_of(const fit::Channel& channel, int direction)
{
    measure::DirectionPoints points;
    points.edge = direction > 0 ? "rise" : "fall";
    points.polarity = -direction;
    points.settled_delay = channel.settled(direction);
    points.output_slew = 1.5 * channel.settled(direction);
    points.edge_time = -channel.delay_pure();
    points.settled_edges = 4;
    return points;
}

measure::DirectionPoints direction_points(const fit::ExpChannel& channel, int direction)
{
    measure::DirectionPoints points = settled_of(channel, direction);
    double tau = direction > 0 ? channel.parameters().tau_rise : channel.parameters().tau_fall;
    double other = direction > 0 ? channel.parameters().tau_fall : channel.parameters().tau_rise;
    for (int i = 0; i < 12; ++i) {
        double time = -channel.delay_pure() + 0.05 * std::pow(1.8, i);
        double held = -channel.delay_pure() + 0.05 * std::pow(1.8, i + 0.5);
        points.training.push_back({0, 0, time, *channel.delay(direction, time)});
        if (i < 11)
            points.held_out.push_back({0, 0, held, *channel.delay(direction, held)});
        if (time > 8 * other)
            break;
    }
    points.minimum_delay = points.training.front().delay;
    for (double level : measure::waveform_levels)
        points.waveform.push_back(channel.delay_pure() - tau * std::log(1 - level));
    return points;
}

measure::ConditionPoints condition_points(const std::string& role, double slew, double load)
{
    fit::ExpChannel channel(parameters_at(slew, load));
    measure::ConditionPoints condition;
    condition.role = role;
    condition.slew = slew;
    condition.load = load;
    condition.load_rise = load - 0.01;
    condition.load_fall = load + 0.01;
    condition.rise = direction_points(channel, 1);
    condition.fall = direction_points(channel, -1);
    return condition;
}

// a channel that switches on ramp-like waveforms while its recorded settled waveforms are exp-shaped with the same
// 1/2 times, as a gate's partial swings differ from its settled ones: exp and waveform miss it, fitted follows it
fit::Waveform ramp(double pure, double half)
{
    fit::Waveform waveform;
    for (double level : measure::waveform_levels) {
        waveform.levels.push_back(level);
        waveform.times.push_back(pure + (half - pure) * (1.6 * level - 0.3 * std::log(1 - level)) /
                                            (0.8 + 0.3 * std::log(2.0)));
    }
    return waveform;
}

measure::DirectionPoints ramp_points(const fit::WaveformChannel& channel, int direction, double tau)
{
    measure::DirectionPoints points = settled_of(channel, direction);
    for (int i = 0; i < 16; ++i) {
        double time = -channel.delay_pure() + 0.05 * std::pow(1.8, i);
        double held = -channel.delay_pure() + 0.05 * std::pow(1.8, i + 0.5);
        points.training.push_back({0, 0, time, *channel.delay(direction, time)});
        if (points.settled_delay - points.training.back().delay < 0.05)
            break;
        points.held_out.push_back({0, 0, held, *channel.delay(direction, held)});
    }
    points.minimum_delay = points.training.front().delay;
    for (double level : measure::waveform_levels)
        points.waveform.push_back(channel.delay_pure() - tau * std::log(1 - level));
    return points;
}

measure::ConditionPoints ramp_condition(const std::string& role, double slew, double load)
{
    fit::ExpParameters at = parameters_at(slew, load);
    double rise_half = at.delay_pure + 4 * at.tau_rise * std::log(2.0);
    double fall_half = at.delay_pure + 4 * at.tau_fall * std::log(2.0);
    fit::WaveformChannel channel(ramp(at.delay_pure, rise_half), ramp(at.delay_pure, fall_half), at.delay_pure);
    measure::ConditionPoints condition;
    condition.role = role;
    condition.slew = slew;
    condition.load = load;
    condition.load_rise = load - 0.01;
    condition.load_fall = load + 0.01;
    condition.rise = ramp_points(channel, 1, 4 * at.tau_rise);
    condition.fall = ramp_points(channel, -1, 4 * at.tau_fall);
    return condition;
}

measure::CellPoints synthetic_cell(const std::string& name = "INVx2_ASAP7_75t_R", bool exp = true)
{
    measure::CellPoints cell;
    cell.cell = name;
    cell.output = "Y";
    cell.corner = "tt";
    cell.pins = {{"A", 0.81, 0.82}};
    measure::ArcPoints arc;
    arc.arc.pin = "A";
    arc.arc.sense = "negative_unate";
    arc.slews = {3, 25};
    arc.loads = {0.2, 3.3};
    auto make = exp ? condition_points : ramp_condition;
    for (double slew : arc.slews) {
        for (double load : arc.loads)
            arc.conditions.push_back(make("grid", slew, load));
    }
    arc.off_grid.push_back(make("last cell centre", 14, 1.75));
    arc.off_grid.push_back(make("cases", 6, 0.81));
    cell.arcs.push_back(arc);
    return cell;
}

// the time constants as the planted writer fault stores them
void in_femtoseconds(write::ArcModel& arc)
{
    for (write::Values* table : {&arc.tau_rise, &arc.tau_fall}) {
        for (auto& row : *table) {
            for (double& value : row)
                value *= 1000;
        }
    }
}

int failing(const std::vector<check::Item>& items, const std::string& kind)
{
    int count = 0;
    for (const check::Item& item : items) {
        if (!item.pass && item.key.size() >= kind.size() && item.key.compare(item.key.size() - kind.size(), kind.size(), kind) == 0)
            ++count;
    }
    return count;
}

TEST(DelayfnCheck, ExpChannelPointsGiveAnExpArcThatPassesEveryItem)
{
    measure::CellPoints cell = synthetic_cell();
    write::DelayModels models = write::model_cell(cell, {"tt", "tt", 0.7, 25}, "test");
    ASSERT_EQ(models.file.arcs.size(), 1u) << models.arcs.front().failure;
    EXPECT_EQ(models.file.arcs.front().family, "exp");
    EXPECT_TRUE(models.file.arcs.front().exp_for_replay);

    std::vector<check::Item> items = check::delayfn_cell_items(cell, models.file);
    ASSERT_GT(items.size(), 30u);
    for (const check::Item& item : items)
        EXPECT_TRUE(item.pass) << item.key << " " << item.figure << " " << item.note;
}

TEST(DelayfnCheck, TimeConstantsInFemtosecondsFailTheSettledLimit)
{
    measure::CellPoints cell = synthetic_cell();
    write::DelayModels models = write::model_cell(cell, {"tt", "tt", 0.7, 25}, "test");
    ASSERT_EQ(models.file.arcs.size(), 1u);
    in_femtoseconds(models.file.arcs[0]);
    std::vector<check::Item> items = check::delayfn_cell_items(cell, models.file);
    EXPECT_EQ(failing(items, "/settled-exp"), 6);
    EXPECT_EQ(failing(items, "/held-out"), 6);
}

TEST(DelayfnCheck, SwappedEdgesFailTheSettledTables)
{
    measure::CellPoints cell = synthetic_cell();
    write::DelayModels models = write::model_cell(cell, {"tt", "tt", 0.7, 25}, "test");
    ASSERT_EQ(models.file.arcs.size(), 1u);
    write::ArcModel& arc = models.file.arcs[0];
    std::swap(arc.settled_rise, arc.settled_fall);
    std::swap(arc.slew_rise, arc.slew_fall);
    std::vector<check::Item> items = check::delayfn_cell_items(cell, models.file);
    EXPECT_EQ(failing(items, "/table"), 4) << "on the grid, where the bound is 0.1 ps";
}

TEST(DelayfnCheck, RampChannelPointsGiveAFittedArcThatPassesEveryItem)
{
    measure::CellPoints cell = synthetic_cell("NOR2xp33_ASAP7_75t_R", false);
    write::DelayModels models = write::model_cell(cell, {"tt", "tt", 0.7, 25}, "test");
    ASSERT_EQ(models.file.arcs.size(), 1u) << models.arcs.front().failure;
    EXPECT_EQ(models.file.arcs.front().family, "fitted");
    EXPECT_FALSE(models.file.arcs.front().exp_for_replay);
    EXPECT_FALSE(models.arcs.front().passes("exp"));
    EXPECT_FALSE(models.arcs.front().passes("waveform"));
    EXPECT_EQ(models.file.arcs.front().delay_pure, models.file.arcs.front().fitted_delay_pure);

    std::vector<check::Item> items = check::delayfn_cell_items(cell, models.file);
    ASSERT_GT(items.size(), 30u);
    for (const check::Item& item : items)
        EXPECT_TRUE(item.pass) << item.key << " " << item.figure << " " << item.note;
    std::cout << "exp worst held-out " << models.arcs.front().worst("exp").second << " ps, waveform "
              << models.arcs.front().worst("waveform").second << " ps, fitted " << models.arcs.front().worst("fitted").second
              << " ps\n";
}

TEST(DelayfnCheck, TimeConstantsInFemtosecondsFailTheExpParametersOfAFittedArc)
{
    measure::CellPoints cell = synthetic_cell("NOR2xp33_ASAP7_75t_R", false);
    write::DelayModels models = write::model_cell(cell, {"tt", "tt", 0.7, 25}, "test");
    ASSERT_EQ(models.file.arcs.size(), 1u);
    in_femtoseconds(models.file.arcs[0]);
    std::vector<check::Item> items = check::delayfn_cell_items(cell, models.file);
    EXPECT_EQ(failing(items, "/exp-parameters"), 4);
    EXPECT_EQ(failing(items, "/held-out"), 0) << "the fitted family does not read the time constants";
}

TEST(DelayfnCheck, SwappedEdgesOfAFittedArcFailTheSettledTables)
{
    measure::CellPoints cell = synthetic_cell("NOR2xp33_ASAP7_75t_R", false);
    write::DelayModels models = write::model_cell(cell, {"tt", "tt", 0.7, 25}, "test");
    ASSERT_EQ(models.file.arcs.size(), 1u);
    write::ArcModel& arc = models.file.arcs[0];
    std::swap(arc.settled_rise, arc.settled_fall);
    std::swap(arc.slew_rise, arc.slew_fall);
    std::swap(arc.fitted_rise, arc.fitted_fall);
    std::swap(arc.edge_rise, arc.edge_fall);
    std::vector<check::Item> items = check::delayfn_cell_items(cell, models.file);
    EXPECT_GE(failing(items, "/table"), 4) << "every grid condition, where the bound is 0.1 ps";
    EXPECT_GT(failing(items, "/held-out"), 0);
}

TEST(DelayfnCheck, ExpParametersJustPastTheirBoundFailAndTheWorstIsTakenInEitherOrder)
{
    measure::CellPoints cell = synthetic_cell();
    write::DelayModels models = write::model_cell(cell, {"tt", "tt", 0.7, 25}, "test");
    ASSERT_EQ(models.file.arcs.size(), 1u);
    const write::ArcModel fresh = models.file.arcs[0];
    const measure::ConditionPoints& corner = cell.arcs[0].conditions[0];

    write::ArcModel arc = fresh;
    arc.tau_rise[0][0] += 1.1e-6;
    check::ParameterFigure past = check::exp_parameter_figure(arc, fresh, corner);
    EXPECT_GT(past.error, check::exp_parameter_bound_ps);
    EXPECT_EQ(past.which, "tau_rise");
    arc.tau_rise[0][0] = fresh.tau_rise[0][0] + 0.9e-6;
    EXPECT_LE(check::exp_parameter_figure(arc, fresh, corner).error, check::exp_parameter_bound_ps);

    arc = fresh;
    arc.tau_rise[0][0] += 0.5e-6;
    arc.tau_fall[0][0] -= 0.8e-6;
    EXPECT_EQ(check::exp_parameter_figure(arc, fresh, corner).which, "tau_fall");
    arc = fresh;
    arc.tau_rise[0][0] -= 0.8e-6;
    arc.tau_fall[0][0] += 0.5e-6;
    EXPECT_EQ(check::exp_parameter_figure(arc, fresh, corner).which, "tau_rise");

    // a condition off the grid, a grid that differs and a garbled value cannot be compared
    EXPECT_THROW(check::exp_parameter_figure(fresh, fresh, cell.arcs[0].off_grid[0]), Error);
    arc = fresh;
    arc.index_2[1] += 0.1;
    EXPECT_THROW(check::exp_parameter_figure(arc, fresh, corner), Error);
    arc = fresh;
    arc.exp_delay_pure[0][0] = NAN;
    EXPECT_THROW(check::exp_parameter_figure(arc, fresh, corner), Error);
}

TEST(DelayfnCheck, ArcMissingFromTheFileIsAMiss)
{
    measure::CellPoints cell = synthetic_cell();
    write::DelayModels models = write::model_cell(cell, {"tt", "tt", 0.7, 25}, "test");
    models.file.arcs.clear();
    std::vector<check::Item> items = check::delayfn_cell_items(cell, models.file);
    ASSERT_EQ(items.size(), 1u);
    EXPECT_EQ(items.front().key, "delayfn:INVx2_ASAP7_75t_R/A");
    EXPECT_FALSE(items.front().pass);
    EXPECT_NE(items.front().note.find("missing from the file"), std::string::npos);
}

// a direction that did not settle, on the grid or off it, leaves its arc out and names its figures
TEST(DelayfnCheck, UnsettledDirectionLeavesItsArcOut)
{
    for (bool on_grid : {true, false}) {
        measure::CellPoints cell = synthetic_cell();
        measure::ConditionPoints& condition = on_grid ? cell.arcs[0].conditions[1] : cell.arcs[0].off_grid[1];
        condition.rise.settles = false;
        condition.rise.training.back().delay -= 0.2;
        write::DelayModels models = write::model_cell(cell, {"tt", "tt", 0.7, 25}, "test");
        EXPECT_TRUE(models.file.arcs.empty()) << on_grid;
        ASSERT_EQ(models.arcs.size(), 1u);
        EXPECT_FALSE(models.arcs[0].complete);
        EXPECT_NE(models.arcs[0].failure.find("the rise delay is"), std::string::npos) << models.arcs[0].failure;
        char shortfall[64];
        std::snprintf(shortfall, sizeof shortfall, "%.3f ps short of the settled %.3f ps",
                      condition.rise.settled_delay - condition.rise.training.back().delay, condition.rise.settled_delay);
        EXPECT_NE(models.arcs[0].failure.find(shortfall), std::string::npos) << models.arcs[0].failure;

        std::vector<check::Item> items = check::delayfn_cell_items(cell, models.file);
        ASSERT_EQ(items.size(), 1u);
        EXPECT_FALSE(items.front().pass);
        EXPECT_NE(items.front().note.find("short of the settled"), std::string::npos) << items.front().note;
    }
}

TEST(DelayfnCheck, TableFigurePicksTheWorstOfFourAndHoldsPointOnePicosecondOnTheGrid)
{
    measure::CellPoints cell = synthetic_cell();
    write::DelayModels models = write::model_cell(cell, {"tt", "tt", 0.7, 25}, "test");
    ASSERT_EQ(models.file.arcs.size(), 1u);
    measure::ConditionPoints direct = cell.arcs[0].conditions[0];

    direct.rise.settled_delay += 0.09;
    direct.fall.output_slew -= 0.05;
    check::TableFigure inside = check::table_figure(models.file.arcs[0], direct, true);
    EXPECT_NEAR(inside.error, 0.09, 1e-9);
    EXPECT_EQ(inside.which, "settled_rise");

    direct.fall.output_slew -= 0.06;
    check::TableFigure past = check::table_figure(models.file.arcs[0], direct, true);
    EXPECT_NEAR(past.error, 0.11, 1e-9);
    EXPECT_EQ(past.which, "slew_fall");
    EXPECT_GT(past.error, past.bound);
}

// the writer and reader between the fits and the check, on an exp arc and a fitted arc: every item of a written
// file passes, and the worst figure of each kind is printed so a planted fault shows its margin over this clean run
TEST(DelayfnWriter, WrittenFileOfSyntheticPointsPassesItsCheck)
{
    // no shared test support here, so a planted fault's build compiles this file alone
    std::string pattern = (std::filesystem::temp_directory_path() / "cuvol-writer-XXXXXX").string();
    ASSERT_NE(mkdtemp(pattern.data()), nullptr);
    std::filesystem::path folder = pattern;
    for (const std::string name : {"INVx2_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"}) {
        measure::CellPoints cell = synthetic_cell(name, name == "INVx2_ASAP7_75t_R");
        write::DelayModels models = write::model_cell(cell, {"tt", "tt", 0.7, 25}, "test");
        ASSERT_EQ(models.file.arcs.size(), 1u);
        std::filesystem::path path = folder / (name + ".json");
        write::write_delay_file(models.file, path);
        std::vector<check::Item> items = check::delayfn_cell_items(cell, write::read_delay_file(path));

        std::map<std::string, const check::Item*> worst;
        for (const check::Item& item : items) {
            EXPECT_TRUE(item.pass) << "fails " << item.key << ": " << item.figure << " " << item.unit << " against "
                                   << item.bound << " (" << item.note << ")";
            std::string kind = item.key.substr(item.key.rfind('/') + 1);
            auto found = worst.find(kind);
            double share = item.bound > 0 ? item.figure / item.bound : item.figure;
            if (found == worst.end() || share > (found->second->bound > 0 ? found->second->figure / found->second->bound
                                                                           : found->second->figure))
                worst[kind] = &item;
        }
        for (const auto& [kind, item] : worst)
            std::cout << name << " worst " << kind << ": " << item->figure << " " << item->unit << " against " << item->bound
                      << "\n";
    }
    std::filesystem::remove_all(folder);
}

// whole receivers against a top-up capacitor

struct Repeated {
    measure::CellPoints cell;
    write::DelayModels models;
    measure::ConditionPoints whole;
};

Repeated repeated()
{
    Repeated made;
    made.cell = synthetic_cell();
    for (measure::ConditionPoints& condition : made.cell.arcs[0].conditions) {
        condition.receivers = 1;
        condition.top_up = condition.load - 0.815;
    }
    made.models = write::model_cell(made.cell, {"tt", "tt", 0.7, 25}, "test");
    made.whole = made.cell.arcs[0].at(1, 1);
    made.whole.receivers = 4;
    made.whole.top_up = 0;
    return made;
}

TEST(WholeReceivers, DifferenceIsWholeLessTopUpInEitherOrder)
{
    Repeated made = repeated();
    made.whole.rise.settled_delay += 0.2;
    made.whole.fall.settled_delay -= 0.3;
    const measure::ConditionPoints& grid = made.cell.arcs[0].at(1, 1);
    write::ReceiverComparison comparison = write::compare_receivers("INVx2_ASAP7_75t_R", made.cell.arcs[0], made.whole, nullptr);
    EXPECT_EQ(comparison.top_up, &grid);
    std::string text = write::receivers_report("test", comparison);
    EXPECT_NE(text.find("| δ∞↑ | " + cuvol::format("%.3f", grid.rise.settled_delay) + " | " +
                        cuvol::format("%.3f", grid.rise.settled_delay + 0.2) + " | +0.200 |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| δ∞↓ | " + cuvol::format("%.3f", grid.fall.settled_delay) + " | " +
                        cuvol::format("%.3f", grid.fall.settled_delay - 0.3) + " | -0.300 |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| receivers | 1 | 4 | +3 |"), std::string::npos) << text;
    EXPECT_NE(text.find("left out"), std::string::npos) << text;
    EXPECT_TRUE(comparison.fitted_afresh);
    EXPECT_EQ(comparison.family, "fitted");
}

TEST(WholeReceivers, WrittenChannelScoresEveryPointOfTheWholeRun)
{
    Repeated made = repeated();
    ASSERT_EQ(made.models.file.arcs.size(), 1u);
    const write::ArcModel* written = &made.models.file.arcs[0];
    write::ReceiverComparison same = write::compare_receivers("INVx2_ASAP7_75t_R", made.cell.arcs[0], made.whole, written);
    EXPECT_EQ(same.family, "exp");
    EXPECT_LT(same.worst, 1e-6);
    const measure::ConditionPoints& whole = made.whole;
    EXPECT_EQ(same.points, static_cast<int>(whole.rise.training.size() + whole.rise.held_out.size() +
                                            whole.fall.training.size() + whole.fall.held_out.size()));

    // a training point moved by half a picosecond is seen too, on its own edge
    made.whole.fall.training[3].delay += 0.5;
    write::ReceiverComparison moved = write::compare_receivers("INVx2_ASAP7_75t_R", made.cell.arcs[0], made.whole, written);
    EXPECT_NEAR(moved.worst, 0.5, 1e-6);
    EXPECT_EQ(moved.worst_direction, -1);
    EXPECT_NEAR(moved.worst_time, made.whole.fall.training[3].time, 1e-12);
}

TEST(WholeReceivers, ConditionOffTheGridOrBuiltAlikeIsRefused)
{
    Repeated made = repeated();
    measure::ConditionPoints off = made.whole;
    off.load = 2.0;
    EXPECT_THROW(write::compare_receivers("INVx2_ASAP7_75t_R", made.cell.arcs[0], off, nullptr), Error);
    measure::ConditionPoints alike = made.cell.arcs[0].at(1, 1);
    EXPECT_THROW(write::compare_receivers("INVx2_ASAP7_75t_R", made.cell.arcs[0], alike, nullptr), Error);
}

}
