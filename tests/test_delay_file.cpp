#include <gtest/gtest.h>

#include <cmath>
#include <functional>

#include "error.h"
#include "write/delay_file.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;
using nlohmann::json;
namespace fs = std::filesystem;

// values over a grid from a function, so that each table differs
write::Values table(const std::vector<double>& index_1, const std::vector<double>& index_2, double offset)
{
    write::Values values;
    for (double slew : index_1) {
        values.emplace_back();
        for (double load : index_2)
            values.back().push_back(offset + 0.37 * slew + 1.9 * load + 0.011 * slew * load * load);
    }
    return values;
}

std::vector<std::vector<std::vector<double>>> waveform(const write::ArcModel& arc, double offset)
{
    std::vector<std::vector<std::vector<double>>> times(arc.index_1.size(),
                                                        std::vector<std::vector<double>>(arc.index_2.size()));
    for (std::size_t i = 0; i < arc.index_1.size(); ++i)
        for (std::size_t j = 0; j < arc.index_2.size(); ++j)
            for (double level : arc.waveform_levels)
                times[i][j].push_back(offset + level * (arc.index_1[i] / 3 + 7 * arc.index_2[j]) + 0.1 * i * j);
    return times;
}

std::vector<std::vector<std::vector<double>>> fitted(const write::ArcModel& arc, double offset)
{
    std::vector<std::vector<std::vector<double>>> times(arc.index_1.size(),
                                                        std::vector<std::vector<double>>(arc.index_2.size()));
    for (std::size_t i = 0; i < arc.index_1.size(); ++i)
        for (std::size_t j = 0; j < arc.index_2.size(); ++j)
            for (double level : {0.5, 0.6, 0.8})
                times[i][j].push_back(offset + 0.37 * arc.index_1[i] + 1.9 * arc.index_2[j] + 20 * level * level + 0.1 * i * j);
    return times;
}

write::ArcModel arc(const std::string& pin, const std::string& family, double offset)
{
    write::ArcModel arc;
    arc.pin = pin;
    arc.output = "Y";
    arc.when = pin == "A" ? "" : "!A";
    arc.timing_sense = "negative_unate";
    arc.family = family;
    arc.index_1 = {5, 10.25, 40 + offset};
    arc.index_2 = {0.5, 1.2345678901234567, 3.7};
    for (double load : arc.index_2) {
        arc.load_rise.push_back(load - 0.0625);
        arc.load_fall.push_back(load + 0.0625);
    }
    arc.settled_rise = table(arc.index_1, arc.index_2, offset + 1);
    arc.settled_fall = table(arc.index_1, arc.index_2, offset + 2);
    arc.slew_rise = table(arc.index_1, arc.index_2, offset + 3);
    arc.slew_fall = table(arc.index_1, arc.index_2, offset + 4);
    arc.delay_pure = table(arc.index_1, arc.index_2, offset + 5);
    arc.tau_rise = table(arc.index_1, arc.index_2, offset + 6);
    arc.tau_fall = table(arc.index_1, arc.index_2, offset + 7);
    arc.exp_delay_pure = table(arc.index_1, arc.index_2, offset + 8);
    arc.exp_for_replay = family == "waveform";
    arc.waveform_levels = {0.1, 0.3, 0.5, 0.7, 0.9};
    arc.waveform_rise = waveform(arc, offset + 9);
    arc.waveform_fall = waveform(arc, offset + 10);
    arc.waveform_delay_pure = table(arc.index_1, arc.index_2, offset + 11);

    // the fitted tables start after their pure delay, whose edge is the earlier of the two
    arc.fitted_levels = {0.5, 0.6, 0.8};
    arc.fitted_delay_pure = table(arc.index_1, arc.index_2, offset + 0.5);
    arc.fitted_rise = fitted(arc, offset + 12);
    arc.fitted_fall = fitted(arc, offset + 13);
    arc.edge_rise = arc.edge_fall = arc.fitted_delay_pure;
    for (std::size_t i = 0; i < arc.index_1.size(); ++i) {
        for (std::size_t j = 0; j < arc.index_2.size(); ++j) {
            arc.edge_rise[i][j] = -arc.fitted_delay_pure[i][j] + 0.1 * ((i + j) % 2);
            arc.edge_fall[i][j] = -arc.fitted_delay_pure[i][j] + 0.1 * ((i + j + 1) % 2);
        }
    }
    arc.worst_error = 0.123456789012345;
    arc.points = 42;
    return arc;
}

write::DelayFile sample()
{
    write::DelayFile file;
    file.cell = "NAND2x1_ASAP7_75t_R";
    file.corner = {"tt_0p7v_25c", "TT", 0.7, 25};
    file.generator = "cuvol delayfn --config config/ci.toml";
    file.pins = {{"A", 0.6123456789, 0.5987654321}, {"B", 0.64, 0.61}};
    file.arcs = {arc("A", "exp", 0), arc("B", "waveform", 0.1), arc("C", "fitted", 0.2)};
    return file;
}

TEST(DelayFile, RoundTripIsExact)
{
    ScratchFolder scratch;
    fs::path path = scratch.path() / "deeper" / "tt" / "NAND2.json";
    write::DelayFile original = sample();
    write::write_delay_file(original, path);
    write::DelayFile read = write::read_delay_file(path);

    EXPECT_EQ(write::delay_file_json(read), write::delay_file_json(original));
    EXPECT_EQ(read.corner.process, "TT");
    EXPECT_EQ(read.pins[0].rise, 0.6123456789);
    ASSERT_EQ(read.arcs.size(), 3u);
    EXPECT_EQ(read.arcs[0].family, "exp");
    EXPECT_EQ(read.arcs[1].family, "waveform");
    EXPECT_EQ(read.arcs[2].family, "fitted");
    EXPECT_EQ(read.arcs[2].fitted_rise, original.arcs[2].fitted_rise);
    EXPECT_EQ(read.arcs[2].fitted_levels, original.arcs[2].fitted_levels);
    EXPECT_EQ(read.arcs[1].when, "!A");
    EXPECT_EQ(read.arcs[1].index_2, original.arcs[1].index_2);
    EXPECT_EQ(read.arcs[1].waveform_fall, original.arcs[1].waveform_fall);
    EXPECT_TRUE(read.arcs[1].exp_for_replay);

    // each member lands under its own key
    json data = json::parse(slurp(path));
    const write::ArcModel& arc = original.arcs[1];
    for (auto [key, table] : {std::pair{"settled_rise", &arc.settled_rise}, {"settled_fall", &arc.settled_fall},
                              {"slew_rise", &arc.slew_rise}, {"slew_fall", &arc.slew_fall},
                              {"delay_pure", &arc.delay_pure}, {"tau_rise", &arc.tau_rise},
                              {"tau_fall", &arc.tau_fall}, {"exp_delay_pure", &arc.exp_delay_pure},
                              {"waveform_delay_pure", &arc.waveform_delay_pure},
                              {"fitted_delay_pure", &arc.fitted_delay_pure}, {"edge_rise", &arc.edge_rise},
                              {"edge_fall", &arc.edge_fall}})
        EXPECT_EQ(data["arcs"][1][key].get<write::Values>(), *table) << key;
    EXPECT_NE(arc.edge_rise, arc.edge_fall);
    EXPECT_EQ(data["corner"]["voltage"], 0.7);
    EXPECT_EQ(data["pins"]["B"]["fall"], 0.61);
    EXPECT_EQ(data["arcs"][0]["worst_error_ps"], 0.123456789012345);

    // writing what was read gives the same text
    fs::path again = scratch.path() / "again.json";
    write::write_delay_file(read, again);
    EXPECT_EQ(slurp(again), slurp(path));
}

// a 3x3 grid on uneven axes with values that no plane or bilinear surface holds
const std::vector<double> slews = {5, 10, 40};
const std::vector<double> loads = {0.5, 1, 3};
const write::Values grid = {{10, 13, 21}, {14, 19, 33}, {30, 45, 100}};

double at(double slew, double load)
{
    return write::Lookup(slews, loads, slew, load)(grid);
}

TEST(DelayFileLookup, OffTheGridInBothAxes)
{
    // slew 6: 0.2 of 5..10; load 0.6: 0.2 of 0.5..1
    EXPECT_NEAR(at(6, 0.6), 0.8 * (0.8 * 10 + 0.2 * 13) + 0.2 * (0.8 * 14 + 0.2 * 19), 1e-12);
    EXPECT_NEAR(at(6, 0.6), 11.48, 1e-12);
}

TEST(DelayFileLookup, LastIntervalOfEachAxis)
{
    // slew 34: 0.8 of 10..40; load 1.5: 0.25 of 1..3
    EXPECT_NEAR(at(34, 1.5), 0.2 * (0.75 * 19 + 0.25 * 33) + 0.8 * (0.75 * 45 + 0.25 * 100), 1e-12);
    EXPECT_NEAR(at(34, 1.5), 51.5, 1e-12);
    // last interval of one axis, first of the other
    EXPECT_NEAR(at(34, 0.6), 0.2 * (0.8 * 14 + 0.2 * 19) + 0.8 * (0.8 * 30 + 0.2 * 45), 1e-12);
    EXPECT_NEAR(at(6, 1.5), 0.8 * (0.75 * 13 + 0.25 * 21) + 0.2 * (0.75 * 19 + 0.25 * 33), 1e-12);
}

TEST(DelayFileLookup, ExactlyOnGridPoints)
{
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < loads.size(); ++j)
            EXPECT_EQ(at(slews[i], loads[j]), grid[i][j]) << i << " " << j;
}

TEST(DelayFileLookup, UpperEdge)
{
    EXPECT_EQ(at(40, 3), 100);
    EXPECT_NEAR(at(40, 2), 0.5 * 45 + 0.5 * 100, 1e-12);
    EXPECT_NEAR(at(25, 3), 0.5 * 33 + 0.5 * 100, 1e-12);
}

TEST(DelayFileLookup, ClampsWithinShareOfSpan)
{
    double slew_out = 0.004 * (40 - 5);
    double load_out = 0.004 * (3 - 0.5);
    EXPECT_EQ(at(5 - slew_out, 1), 13);
    EXPECT_EQ(at(40 + slew_out, 1), 45);
    EXPECT_EQ(at(10, 0.5 - load_out), 14);
    EXPECT_EQ(at(10, 3 + load_out), 33);
    EXPECT_EQ(at(40 + slew_out, 3 + load_out), 100);
}

TEST(DelayFileLookup, RefusesBeyondShareOfSpan)
{
    double slew_out = 0.006 * (40 - 5);
    double load_out = 0.006 * (3 - 0.5);
    std::string message = error_of([&] { at(5 - slew_out, 1); });
    EXPECT_TRUE(contains(message, "4.79")) << message;
    EXPECT_TRUE(contains(message, "index_1 5 to 40")) << message;
    message = error_of([&] { at(40 + slew_out, 1); });
    EXPECT_TRUE(contains(message, "40.21")) << message;
    message = error_of([&] { at(10, 0.5 - load_out); });
    EXPECT_TRUE(contains(message, "0.485")) << message;
    EXPECT_TRUE(contains(message, "index_2 0.5 to 3")) << message;
    message = error_of([&] { at(10, 3 + load_out); });
    EXPECT_TRUE(contains(message, "3.015")) << message;
    EXPECT_FALSE(error_of([&] { write::Lookup({5, 5}, loads, 5, 1); }).empty());
    EXPECT_FALSE(error_of([&] { write::Lookup({5}, loads, 5, 1); }).empty());
}

class DelayFileErrors : public ::testing::Test {
protected:
    // the message of reading the sample after a change to its JSON
    std::string failure(const std::function<void(json&)>& change)
    {
        json data = write::delay_file_json(sample());
        change(data);
        spill(path, data.dump(1));
        return message();
    }

    std::string message()
    {
        std::string text = error_of([&] { write::read_delay_file(path); });
        EXPECT_TRUE(contains(text, path.string())) << text;
        return text;
    }

    ScratchFolder scratch;
    fs::path path = scratch.path() / "NAND2.json";
};

TEST_F(DelayFileErrors, GarbledJson)
{
    spill(path, "{\"format\": cuvol-delayfn 1}");
    message();
}

TEST_F(DelayFileErrors, TruncatedFile)
{
    std::string text = write::delay_file_json(sample()).dump(1);
    spill(path, text.substr(0, text.size() / 2));
    message();
}

TEST_F(DelayFileErrors, MissingKey)
{
    std::string text = failure([](json& data) { data["arcs"][1].erase("tau_rise"); });
    EXPECT_TRUE(contains(text, "arcs[1] lacks tau_rise")) << text;
    text = failure([](json& data) { data.erase("generator"); });
    EXPECT_TRUE(contains(text, "generator")) << text;
}

TEST_F(DelayFileErrors, WrongFormat)
{
    std::string text = failure([](json& data) { data["format"] = "cuvol-delayfn 1"; });
    EXPECT_TRUE(contains(text, "format")) << text;
}

TEST_F(DelayFileErrors, WrongRowCount)
{
    std::string text = failure([](json& data) { data["arcs"][0]["slew_fall"].erase(2); });
    EXPECT_TRUE(contains(text, "arcs[0].slew_fall")) << text;
    text = failure([](json& data) { data["arcs"][1]["waveform_rise"][1][2].erase(0); });
    EXPECT_TRUE(contains(text, "arcs[1].waveform_rise[1][2]")) << text;
}

TEST_F(DelayFileErrors, EdgeLoadsMissingOrOffTheirMean)
{
    std::string text = failure([](json& data) { data["arcs"][1].erase("load_fall"); });
    EXPECT_TRUE(contains(text, "arcs[1] lacks load_fall")) << text;
    text = failure([](json& data) { data["arcs"][0]["load_rise"].erase(2); });
    EXPECT_TRUE(contains(text, "arcs[0].load_rise")) << text;
    text = failure([](json& data) { data["arcs"][2]["load_rise"][1] = data["arcs"][2]["load_rise"][1].get<double>() + 0.001; });
    EXPECT_TRUE(contains(text, "do not average")) << text;
    text = failure([](json& data) {
        data["arcs"][0]["load_rise"][1] = 0.3;
        data["arcs"][0]["load_fall"][1] = 2 * data["arcs"][0]["index_2"][1].get<double>() - 0.3;
    });
    EXPECT_TRUE(contains(text, "strictly increasing")) << text;
    text = failure([](json& data) { data["arcs"][0]["load_fall"][0] = "0.5"; });
    EXPECT_TRUE(contains(text, "arcs[0].load_fall")) << text;
}

TEST_F(DelayFileErrors, UnknownFamily)
{
    std::string text = failure([](json& data) { data["arcs"][1]["family"] = "spline"; });
    EXPECT_TRUE(contains(text, "arcs[1].family")) << text;
}

TEST_F(DelayFileErrors, NonIncreasingIndex)
{
    std::string text = failure([](json& data) { data["arcs"][0]["index_2"][1] = 0.5; });
    EXPECT_TRUE(contains(text, "arcs[0].index_2")) << text;
}

TEST_F(DelayFileErrors, WrongTypeAndNonFinite)
{
    std::string text = failure([](json& data) { data["arcs"][0]["points"] = 4.5; });
    EXPECT_TRUE(contains(text, "arcs[0].points")) << text;
    text = failure([](json& data) { data["arcs"][0]["tau_fall"][1][1] = "7"; });
    EXPECT_TRUE(contains(text, "arcs[0].tau_fall[1][1]")) << text;
    text = failure([](json& data) { data["units"]["time"] = "1ns"; });
    EXPECT_TRUE(contains(text, "units.time")) << text;
    write::DelayFile file = sample();
    file.arcs[0].delay_pure[0][0] = std::nan("");
    fs::path unwritten = scratch.path() / "unwritten.json";
    text = error_of([&] { write::write_delay_file(file, unwritten); });
    EXPECT_TRUE(contains(text, unwritten.string()) && contains(text, "arcs[0].delay_pure")) << text;
    EXPECT_FALSE(fs::exists(unwritten));
}

TEST_F(DelayFileErrors, FittedArcWithAMissingOrGarbledWaveformTable)
{
    std::string text = failure([](json& data) { data["arcs"][2].erase("fitted_fall"); });
    EXPECT_TRUE(contains(text, "arcs[2] lacks fitted_fall")) << text;
    text = failure([](json& data) { data["arcs"][2]["fitted_rise"][1][2][1] = "late"; });
    EXPECT_TRUE(contains(text, "arcs[2].fitted_rise[1][2]")) << text;
    text = failure([](json& data) { data["arcs"][2]["fitted_rise"][1][2].erase(1); });
    EXPECT_TRUE(contains(text, "arcs[2].fitted_rise[1][2]")) << text;
    text = failure([](json& data) { data["arcs"][2]["fitted_fall"][0][1][2] = data["arcs"][2]["fitted_fall"][0][1][1]; });
    EXPECT_TRUE(contains(text, "arcs[2].fitted_fall[0][1] times do not increase")) << text;
    text = failure([](json& data) { data["arcs"][2]["fitted_delay_pure"][2][0] = 1000.0; });
    EXPECT_TRUE(contains(text, "arcs[2].fitted_rise[2][0] times do not increase")) << text;
    text = failure([](json& data) { data["arcs"][2]["fitted_levels"][0] = 0.45; });
    EXPECT_TRUE(contains(text, "arcs[2].fitted_levels")) << text;
    text = failure([](json& data) { data["arcs"][2]["fitted_levels"][2] = 1.0; });
    EXPECT_TRUE(contains(text, "arcs[2].fitted_levels")) << text;
}

TEST_F(DelayFileErrors, FittedArcWhoseEdgesAreMissingOrMissThePureDelay)
{
    std::string text = failure([](json& data) { data["arcs"][2].erase("edge_rise"); });
    EXPECT_TRUE(contains(text, "arcs[2] lacks edge_rise")) << text;

    // both edges after -delta_p, and one before it, in either direction
    text = failure([](json& data) { data["arcs"][2]["edge_rise"][1][1] = data["arcs"][2]["edge_fall"][1][1].get<double>() + 0.01; });
    EXPECT_TRUE(contains(text, "arcs[2] edges[1][1]")) << text;
    for (const char* edge : {"edge_rise", "edge_fall"}) {
        text = failure([&](json& data) {
            data["arcs"][2][edge][0][2] = -data["arcs"][2]["fitted_delay_pure"][0][2].get<double>() - 0.01;
        });
        EXPECT_TRUE(contains(text, "arcs[2] edges[0][2]")) << text;
    }
}

TEST_F(DelayFileErrors, MissingFile)
{
    message();
}

TEST(DelayFileArcAt, WaveformLevelByLevel)
{
    write::ArcModel model = arc("A", "waveform", 0);
    model.index_1 = {5, 10, 40};
    model.index_2 = {0.5, 1, 3};
    model.load_rise = {0.4, 0.9, 2.9};
    model.load_fall = {0.6, 1.1, 3.1};
    model.waveform_levels = {0.2, 0.5, 0.8};
    model.waveform_rise = model.waveform_fall = std::vector<std::vector<std::vector<double>>>(
        3, std::vector<std::vector<double>>(3, {0.0, 0.0, 0.0}));
    // level 0.5 of the rising waveform carries the 3x3 grid above; the other levels differ
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j) {
            model.waveform_rise[i][j] = {grid[i][j] - 1 - i, grid[i][j], grid[i][j] * 2 + j};
            model.waveform_fall[i][j] = {1.0 + i, 2.0 + j, 3.0 + i * j};
        }
    model.tau_rise = grid;
    model.tau_fall = grid;
    model.delay_pure = grid;

    // a rising load 0.25 of the way along its last interval, a falling one halfway, and their mean 0.375
    write::ArcAt at = write::arc_at(model, 34, 1.4, 2.1);
    ASSERT_EQ(at.waveform_rise.levels, model.waveform_levels);
    ASSERT_EQ(at.waveform_rise.times.size(), 3u);
    EXPECT_NEAR(at.waveform_rise.times[1], 51.5, 1e-12);
    // level 0.2: grid - 1 - i; 0.8 of the way to row 2 -> 51.5 - 1 - (0.2 * 1 + 0.8 * 2)
    EXPECT_NEAR(at.waveform_rise.times[0], 51.5 - 1 - 1.8, 1e-12);
    // level 0.8: 2 * grid + j; 0.25 of the way to column 2 -> 103 + 1.25
    EXPECT_NEAR(at.waveform_rise.times[2], 103 + 1.25, 1e-12);
    EXPECT_NEAR(at.exp.tau_rise, 51.5, 1e-12);

    // the falling edge halfway along its last load interval: 0.2 * (19 + 33) / 2 + 0.8 * (45 + 100) / 2
    EXPECT_NEAR(at.exp.tau_fall, 63.2, 1e-12);
    EXPECT_NEAR(at.waveform_fall.times[2], 3.0 + 0.2 * 1.5 + 0.8 * 3, 1e-12);
    // the shared pure delay at the mean load: 0.2 * (0.625 * 19 + 0.375 * 33) + 0.8 * (0.625 * 45 + 0.375 * 100)
    EXPECT_NEAR(at.delay_pure, 0.2 * 24.25 + 0.8 * 65.625, 1e-12);

    write::Lookup rise(model.index_1, model.load_rise, 34, 1.4);
    write::Lookup fall(model.index_1, model.load_fall, 34, 2.1);
    write::Lookup both(model.index_1, model.index_2, 34, 1.75);
    EXPECT_EQ(at.settled_rise, rise(model.settled_rise));
    EXPECT_EQ(at.settled_fall, fall(model.settled_fall));
    EXPECT_EQ(at.slew_rise, rise(model.slew_rise));
    EXPECT_EQ(at.slew_fall, fall(model.slew_fall));
    EXPECT_EQ(at.exp.delay_pure, both(model.exp_delay_pure));
    EXPECT_EQ(at.waveform_delay_pure, both(model.waveform_delay_pure));
    EXPECT_EQ(at.fitted_rise.times, rise(model.fitted_rise));
    EXPECT_EQ(at.fitted_fall.times, fall(model.fitted_fall));
    EXPECT_EQ(at.fitted_fall.levels, model.fitted_levels);
    EXPECT_EQ(at.fitted_delay_pure, both(model.fitted_delay_pure));
    EXPECT_EQ(at.edge_rise, rise(model.edge_rise));
    EXPECT_EQ(at.edge_fall, fall(model.edge_fall));

    // a falling load past its own axis is refused by that axis's name
    std::string past = error_of([&] { write::arc_at(model, 34, 1.4, 3.2); });
    EXPECT_TRUE(contains(past, "load_fall 0.6 to 3.1")) << past;

    // the same loads with the edges exchanged read other values, so a swapped axis shows
    write::ArcAt swapped = write::arc_at(model, 34, 2.1, 1.4);
    EXPECT_GT(std::abs(swapped.exp.tau_rise - at.exp.tau_rise), 1);
    EXPECT_GT(std::abs(swapped.exp.tau_fall - at.exp.tau_fall), 1);
}

}
