#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "error.h"
#include "kit/kit.h"
#include "measure/config.h"
#include "measure/settled.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;
namespace fs = std::filesystem;


kit::Header plain_header(double derate)
{
    kit::Header header;
    header.library_name = "plain";
    header.voltage = 0.7;
    header.temperature = 25;
    header.delay_threshold_rise = 50;
    header.delay_threshold_fall = 50;
    header.slew_lower_rise = 10;
    header.slew_upper_rise = 90;
    header.slew_lower_fall = 10;
    header.slew_upper_fall = 90;
    header.slew_derate = derate;
    return header;
}

measure::ArcPlan inverting_arc()
{
    measure::ArcPlan arc;
    arc.arc.pin = "A";
    arc.arc.sense = "negative_unate";
    arc.slews = {10};
    arc.loads = {1};
    return arc;
}

// a settled run of an inverter, built from chosen output crossing times after each input edge
struct Edges {
    double fall_at_90 = 2;
    double fall_at_50 = 5;
    double fall_at_10 = 9;
    double rise_at_10 = 3;
    double rise_at_50 = 7;
    double rise_at_90 = 13;
    double before_fall = 0.0005;
    double at_end = 0.6995;
};

session::Trace trace(const std::string& vector, double threshold, std::vector<session::Crossing> crossings)
{
    std::vector<session::Segment> segments(crossings.size() + 1, session::Segment{0, 0.7});
    return {vector, threshold, crossings, segments};
}

session::Result inverter_run(const measure::Stimulus& shape, const Edges& edges)
{
    double input_up = shape.rise_start + shape.ramp / 2;
    double input_down = shape.fall_start + shape.ramp / 2;
    session::Result result;
    result.ok = true;
    result.traces = {
        trace("v(drive)", 0.35, {{input_up, 1}, {input_down, -1}}),
        trace("v(out)", 0.07, {{input_up + edges.fall_at_10, -1}, {input_down + edges.rise_at_10, 1}}),
        trace("v(out)", 0.35, {{input_up + edges.fall_at_50, -1}, {input_down + edges.rise_at_50, 1}}),
        trace("v(out)", 0.63, {{input_up + edges.fall_at_90, -1}, {input_down + edges.rise_at_90, 1}}),
    };
    result.integrals = {{0.0, -0.80, 0.10}, {0.0, 12.0}};
    result.levels = {{0.0, 0.0, 0.0}, {edges.before_fall, edges.at_end}};
    result.points = 300;
    result.max_step = 1;
    return result;
}

session::Result buffer_run(const measure::Stimulus& shape, const Edges& edges)
{
    double input_up = shape.rise_start + shape.ramp / 2;
    double input_down = shape.fall_start + shape.ramp / 2;
    session::Result result;
    result.ok = true;
    result.traces = {
        trace("v(drive)", 0.35, {{input_up, 1}, {input_down, -1}}),
        trace("v(out)", 0.07, {{input_up + edges.rise_at_10, 1}, {input_down + edges.fall_at_10, -1}}),
        trace("v(out)", 0.35, {{input_up + edges.rise_at_50, 1}, {input_down + edges.fall_at_50, -1}}),
        trace("v(out)", 0.63, {{input_up + edges.rise_at_90, 1}, {input_down + edges.fall_at_90, -1}}),
    };
    result.integrals = {{0.0, -0.80, 0.10}, {0.0, 12.0}};
    result.levels = {{0.0, 0.0, 0.0}, {edges.before_fall, edges.at_end}};
    result.points = 300;
    result.max_step = 1;
    return result;
}

// measurement of one settled run

TEST(SettledMeasure, InverterEdgesComeFromTheirOwnInputEdges)
{
    kit::Header header = plain_header(1);
    measure::Stimulus shape = measure::stimulus(header, 10, 1, 100, 1);
    measure::PointMeasure point = measure::measure_point(header, inverting_arc(), shape, inverter_run(shape, Edges{}));

    EXPECT_TRUE(point.settled) << point.problem;
    EXPECT_NEAR(point.fall_delay, 5, 1e-9);
    EXPECT_NEAR(point.rise_delay, 7, 1e-9);
    EXPECT_NEAR(point.fall_slew, 7, 1e-9);
    EXPECT_NEAR(point.rise_slew, 10, 1e-9);
    EXPECT_NEAR(point.input_rise_charge, 0.80, 1e-12);
    EXPECT_NEAR(point.input_fall_charge, 0.90, 1e-12);
}

TEST(SettledMeasure, BufferEdgesFollowTheirInputEdges)
{
    kit::Header header = plain_header(1);
    measure::ArcPlan arc = inverting_arc();
    arc.arc.sense = "positive_unate";
    measure::Stimulus shape = measure::stimulus(header, 10, 1, 100, 1);
    Edges edges;
    edges.before_fall = 0.6995;
    edges.at_end = 0.0005;
    measure::PointMeasure point = measure::measure_point(header, arc, shape, buffer_run(shape, edges));

    EXPECT_TRUE(point.settled) << point.problem;
    EXPECT_NEAR(point.rise_delay, 7, 1e-9);
    EXPECT_NEAR(point.fall_delay, 5, 1e-9);
    EXPECT_NEAR(point.rise_slew, 10, 1e-9);
    EXPECT_NEAR(point.fall_slew, 7, 1e-9);

    // an inverter's waveform does not pass for a buffer's
    error_of([&] { measure::measure_point(header, arc, shape, inverter_run(shape, edges)); });
}

TEST(SettledMeasure, SlewsScaleByTheDerate)
{
    kit::Header header = plain_header(0.5);
    measure::Stimulus shape = measure::stimulus(header, 10, 1, 100, 1);
    measure::PointMeasure point = measure::measure_point(header, inverting_arc(), shape, inverter_run(shape, Edges{}));

    EXPECT_NEAR(point.fall_slew, 3.5, 1e-9);
    EXPECT_NEAR(point.rise_slew, 5, 1e-9);
    EXPECT_NEAR(point.fall_delay, 5, 1e-9);
    EXPECT_NEAR(point.rise_delay, 7, 1e-9);
}

TEST(SettledMeasure, OutputOffItsRailIsNotSettled)
{
    kit::Header header = plain_header(1);
    measure::Stimulus shape = measure::stimulus(header, 10, 1, 100, 1);

    Edges low_not_reached;
    low_not_reached.before_fall = 0.02;
    measure::PointMeasure early = measure::measure_point(header, inverting_arc(), shape, inverter_run(shape, low_not_reached));
    EXPECT_FALSE(early.settled);
    EXPECT_FALSE(early.problem.empty());

    Edges high_not_reached;
    high_not_reached.at_end = 0.68;
    measure::PointMeasure late = measure::measure_point(header, inverting_arc(), shape, inverter_run(shape, high_not_reached));
    EXPECT_FALSE(late.settled);

    // the rails as a buffer would leave them are wrong for an inverter
    Edges swapped;
    swapped.before_fall = 0.6995;
    swapped.at_end = 0.0005;
    EXPECT_FALSE(measure::measure_point(header, inverting_arc(), shape, inverter_run(shape, swapped)).settled);
}

TEST(SettledMeasure, MissingCrossingThrows)
{
    kit::Header header = plain_header(1);
    measure::Stimulus shape = measure::stimulus(header, 10, 1, 100, 1);

    session::Result no_rise_at_90 = inverter_run(shape, Edges{});
    no_rise_at_90.traces[3].crossings.pop_back();
    no_rise_at_90.traces[3].segments.pop_back();
    std::string message = error_of([&] { measure::measure_point(header, inverting_arc(), shape, no_rise_at_90); });
    EXPECT_NE(message.find("rising"), std::string::npos) << message;

    session::Result one_input_edge = inverter_run(shape, Edges{});
    one_input_edge.traces[0].crossings.pop_back();
    one_input_edge.traces[0].segments.pop_back();
    error_of([&] { measure::measure_point(header, inverting_arc(), shape, one_input_edge); });

    session::Result no_trace = inverter_run(shape, Edges{});
    no_trace.traces.erase(no_trace.traces.begin() + 1);
    error_of([&] { measure::measure_point(header, inverting_arc(), shape, no_trace); });

    session::Result failed = inverter_run(shape, Edges{});
    failed.ok = false;
    failed.failure = "Timestep too small";
    error_of([&] { measure::measure_point(header, inverting_arc(), shape, failed); });
}

// input stimulus

bool on_multiple(double time, double step)
{
    double cells = time / step;
    return std::abs(cells - std::round(cells)) < 1e-3;
}

TEST(SettledStimulus, RampCoversTheFullSwing)
{
    kit::Header header = plain_header(1);
    for (double slew : {5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0}) {
        measure::Stimulus shape = measure::stimulus(header, slew, 1.44, 66, 1);
        EXPECT_NEAR(shape.ramp, slew / 0.8, 1e-12) << slew;
        EXPECT_GE(shape.rise_start, 5.0);
        EXPECT_GE(shape.fall_start, shape.rise_start + shape.ramp + 66);
        EXPECT_GE(shape.stop, shape.fall_start + shape.ramp + 66);
        EXPECT_DOUBLE_EQ(shape.slew, slew);
        EXPECT_DOUBLE_EQ(shape.load, 1.44);
    }
    EXPECT_NEAR(measure::stimulus(plain_header(0.5), 10, 1, 50, 1).ramp, 25, 1e-12);
}

TEST(SettledStimulus, CornersLieOffTheStepGrids)
{
    kit::Header header = plain_header(1);
    for (double max_step : {1.0, 0.5, 0.25, 0.1}) {
        for (double slew : {5.0, 7.3, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0}) {
            for (double settle : {30.0, 66.0, 132.5}) {
                measure::Stimulus shape = measure::stimulus(header, slew, 1, settle, max_step);
                for (double corner : {shape.rise_start, shape.rise_start + shape.ramp, shape.fall_start,
                                      shape.fall_start + shape.ramp}) {
                    EXPECT_FALSE(on_multiple(corner, max_step))
                        << "corner " << corner << " at step " << max_step << ", slew " << slew;
                    EXPECT_FALSE(on_multiple(corner, 0.97 * max_step))
                        << "corner " << corner << " at step " << 0.97 * max_step << ", slew " << slew;
                }
            }
        }
    }
}

TEST(SettledStimulus, UnequalThresholdsThrow)
{
    kit::Header header = plain_header(1);
    header.slew_upper_fall = 80;
    error_of([&] { measure::stimulus(header, 10, 1, 30, 1); });
    error_of([&] { measure::stimulus(plain_header(0), 10, 1, 30, 1); });
}

// against the ngspice program

TEST(SettledPinCapacitance, AgreesWithTheNgspiceProgram)
{
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    measure::CellPlan plan = measure::plan_cell(setup, "INVx2_ASAP7_75t_R", {});
    ASSERT_EQ(plan.arcs.size(), 1u);
    plan.arcs[0].slews = {5};
    plan.arcs[0].loads = {1.44};

    std::vector<measure::CellTables> tables = measure::characterise_cells(setup, {plan}, CUVOL_EXECUTABLE);
    ASSERT_EQ(tables.size(), 1u);
    ASSERT_EQ(tables[0].model.inputs.size(), 1u);
    const write::InputPin& pin = tables[0].model.inputs[0];
    EXPECT_EQ(pin.name, "A");

    // the same window and ramp in a deck of its own
    const kit::Header& header = plan.kit_cell.header;
    measure::Stimulus shape = measure::stimulus(header, 5, 1.44, measure::first_settle(1.44), setup.max_step);
    double vdd = setup.corner.vdd;
    auto ps = [](double value) { return number(value) + "p"; };
    std::map<std::string, std::string> nodes = {{"A", "drive"}, {"Y", "out"}, {"VDD", "supply"}, {"VSS", "ground"}};
    std::string ports;
    for (const std::string& port : plan.ports)
        ports += " " + nodes.at(port);

    std::ostringstream deck;
    deck << "* pin charge of INVx2_ASAP7_75t_R input A\n"
         << ".include \"" << kit::model_card(setup.location, setup.kit, setup.corner.process).string() << "\"\n"
         << ".include \"" << fs::absolute(plan.netlist).string() << "\"\n"
         << ".temp 25\n.options tnom=25\n"
         << "vsupply supply 0 " << number(vdd) << "\n"
         << "vground ground 0 0\n"
         << "vpin drive 0 pwl(0 0 " << ps(shape.rise_start) << " 0 " << ps(shape.rise_start + shape.ramp) << " "
         << number(vdd) << " " << ps(shape.fall_start) << " " << number(vdd) << " "
         << ps(shape.fall_start + shape.ramp) << " 0)\n"
         << "xdut" << ports << " INVx2_ASAP7_75t_R\n"
         << "cload out 0 1.44f\n"
         << ".control\n"
         << "tran 1p " << ps(shape.stop) << " 0 1p\n"
         << "meas tran qrise integ i(vpin) from=0 to=" << ps(shape.fall_start) << "\n"
         << "meas tran qfall integ i(vpin) from=" << ps(shape.fall_start) << " to=" << ps(shape.stop - 10) << "\n"
         << ".endc\n.end\n";
    std::string transcript = run_program(setup, folder.path(), "pin", deck.str());
    double rise = -printed(transcript, "qrise") / vdd * 1e15;
    double fall = printed(transcript, "qfall") / vdd * 1e15;

    EXPECT_NEAR(pin.rise_capacitance, rise, 0.02 * rise);
    EXPECT_NEAR(pin.fall_capacitance, fall, 0.02 * fall);
    EXPECT_NEAR(rise, 1.17, 0.15);
    EXPECT_NEAR(fall, 1.17, 0.15);
}

}
