#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "error.h"
#include "kit/function.h"
#include "kit/kit.h"
#include "kit/kit_library.h"
#include "kit/liberty_syntax.h"
#include "write/liberty_writer.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;

const std::filesystem::path cases = std::filesystem::path(CUVOL_SOURCE_DIR) / "tests" / "cases";

std::filesystem::path on_path(const std::string& program)
{
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        std::filesystem::path candidate = std::filesystem::path(folder.empty() ? "." : folder) / program;
        if (std::filesystem::is_regular_file(candidate) && access(candidate.c_str(), X_OK) == 0)
            return candidate;
    }
    return {};
}

struct Outcome {
    int status = -1;
    std::string output;
};

Outcome run(const std::string& command, const std::filesystem::path& log)
{
    Outcome result;
    result.status = std::system((command + " > '" + log.string() + "' 2>&1").c_str());
    result.output = slurp(log);
    return result;
}

write::Table made_up_table(const std::vector<double>& index_1, const std::vector<double>& index_2, double base)
{
    write::Table table;
    table.index_1 = index_1;
    table.index_2 = index_2;
    for (size_t row = 0; row < index_1.size(); ++row) {
        table.values.emplace_back();
        for (size_t column = 0; column < index_2.size(); ++column)
            table.values.back().push_back(base + 12.5 * row + 0.25 * column);
    }
    return table;
}

// made-up model on the kit grids
write::CellModel made_up_model(const kit::KitCell& kit_cell)
{
    write::CellModel model;
    model.name = kit_cell.name;
    model.area = 0.0875;
    model.output = kit_cell.output;
    model.function = kit_cell.function;
    model.max_capacitance = 46.08;
    double capacitance = 0.5;
    for (const std::string& pin : kit_cell.inputs) {
        model.inputs.push_back({pin, capacitance, capacitance + 0.125});
        capacitance += 0.25;
    }
    double base = 3;
    for (const kit::Arc& arc : kit::arcs_of(kit::Expression::parse(kit_cell.function), kit_cell.inputs)) {
        const kit::Grid& grid = kit_cell.grid(arc.pin, arc.when);
        write::TimingArc timing;
        timing.related_pin = arc.pin;
        timing.when = arc.when;
        timing.sense = arc.sense;
        timing.template_name = grid.template_name;
        timing.cell_rise = made_up_table(grid.index_1, grid.index_2, base);
        timing.rise_transition = made_up_table(grid.index_1, grid.index_2, base + 1);
        timing.cell_fall = made_up_table(grid.index_1, grid.index_2, base + 2);
        timing.fall_transition = made_up_table(grid.index_1, grid.index_2, base + 3);
        model.arcs.push_back(std::move(timing));
        base += 5;
    }
    return model;
}

void expect_table(const liberty::Group& timing, const std::string& kind, const write::Table& expected,
                  const std::string& template_name)
{
    std::vector<const liberty::Group*> found = timing.children(kind);
    ASSERT_EQ(found.size(), 1u) << kind;
    EXPECT_EQ(found.front()->name(), template_name);
    EXPECT_EQ(liberty::numbers(*found.front()->attribute("index_1")), expected.index_1) << kind;
    EXPECT_EQ(liberty::numbers(*found.front()->attribute("index_2")), expected.index_2) << kind;
    EXPECT_EQ(liberty::rows(*found.front()->attribute("values")), expected.values) << kind;
}

void expect_round_trip(const write::CellModel& model, const std::string& text)
{
    liberty::Group top = liberty::parse(text, "written.lib");
    const liberty::Group* cell = top.child("cell", model.name);
    ASSERT_NE(cell, nullptr);
    EXPECT_DOUBLE_EQ(cell->attribute("area")->number(), model.area);

    const liberty::Group* output = cell->child("pin", model.output);
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(output->attribute("direction")->unquoted(), "output");
    EXPECT_EQ(output->attribute("function")->unquoted(), model.function);
    EXPECT_DOUBLE_EQ(output->attribute("max_capacitance")->number(), model.max_capacitance);

    std::vector<const liberty::Group*> timings = output->children("timing");
    ASSERT_EQ(timings.size(), model.arcs.size());
    for (size_t i = 0; i < timings.size(); ++i) {
        const write::TimingArc& arc = model.arcs[i];
        EXPECT_EQ(timings[i]->attribute("related_pin")->unquoted(), arc.related_pin);
        EXPECT_EQ(timings[i]->attribute("timing_sense")->unquoted(), arc.sense);
        EXPECT_EQ(timings[i]->attribute("timing_type")->unquoted(), "combinational");
        if (arc.when.empty()) {
            EXPECT_EQ(timings[i]->attribute("when"), nullptr);
            EXPECT_EQ(timings[i]->attribute("sdf_cond"), nullptr);
        } else {
            ASSERT_NE(timings[i]->attribute("when"), nullptr);
            EXPECT_EQ(timings[i]->attribute("when")->unquoted(), arc.when);
            ASSERT_NE(timings[i]->attribute("sdf_cond"), nullptr);
        }
        expect_table(*timings[i], "cell_rise", arc.cell_rise, arc.template_name);
        expect_table(*timings[i], "rise_transition", arc.rise_transition, arc.template_name);
        expect_table(*timings[i], "cell_fall", arc.cell_fall, arc.template_name);
        expect_table(*timings[i], "fall_transition", arc.fall_transition, arc.template_name);
    }

    for (const write::InputPin& pin : model.inputs) {
        const liberty::Group* input = cell->child("pin", pin.name);
        ASSERT_NE(input, nullptr) << pin.name;
        EXPECT_EQ(input->attribute("direction")->unquoted(), "input");
        EXPECT_DOUBLE_EQ(input->attribute("rise_capacitance")->number(), pin.rise_capacitance);
        EXPECT_DOUBLE_EQ(input->attribute("fall_capacitance")->number(), pin.fall_capacitance);
        EXPECT_DOUBLE_EQ(input->attribute("capacitance")->number(),
                         (pin.rise_capacitance + pin.fall_capacitance) / 2);
    }
}

kit::KitCell kit_cell(const std::string& name)
{
    return kit::read_kit_cell(kit::Location::from_environment(), "asap7", name, "tt");
}

TEST(LibertyWriter, RoundTripThroughOwnParser)
{
    kit::KitCell demo = kit::read_kit_cell(cases / "liberty" / "mini.lib", "DEMO_NAND2");
    write::CellModel model = made_up_model(demo);
    ASSERT_EQ(model.arcs.size(), 2u);
    std::string text = write::liberty_text("demo_out", demo.header, model);

    liberty::Group top = liberty::parse(text, "written.lib");
    EXPECT_EQ(top.name(), "demo_out");
    EXPECT_EQ(top.children("cell").size(), 1u);
    EXPECT_EQ(top.attribute("time_unit")->value(), "\"1ps\"");
    EXPECT_EQ(top.attribute("capacitive_load_unit")->values, (std::vector<std::string>{"1", "ff"}));
    EXPECT_EQ(top.attribute("default_operating_conditions")->unquoted(), "demo_typical");
    EXPECT_LT(top.child("operating_conditions", "demo_typical")->line,
              top.attribute("default_operating_conditions")->line);
    EXPECT_NE(top.child("lu_table_template", "delay_2x2"), nullptr);
    EXPECT_NE(top.child("input_voltage", "demo_input"), nullptr);
    EXPECT_NE(top.child("output_voltage", "demo_output"), nullptr);
    EXPECT_TRUE(top.children("power_lut_template").empty());
    EXPECT_EQ(top.attribute("comment"), nullptr);

    const liberty::Group* cell = top.child("cell", "DEMO_NAND2");
    ASSERT_NE(cell, nullptr);
    ASSERT_EQ(cell->children("pg_pin").size(), 2u);
    EXPECT_EQ(cell->child("pg_pin", "VDD")->attribute("pg_type")->unquoted(), "primary_power");
    EXPECT_EQ(cell->child("pg_pin", "VSS")->attribute("pg_type")->unquoted(), "primary_ground");
    EXPECT_EQ(cell->child("pin", "Y")->attribute("output_voltage")->unquoted(), "demo_output");
    EXPECT_EQ(cell->child("pin", "A")->attribute("input_voltage")->unquoted(), "demo_input");
    EXPECT_EQ(cell->child("pin", "A")->attribute("related_power_pin")->unquoted(), "VDD");
    EXPECT_EQ(cell->child("pin", "B")->attribute("related_ground_pin")->unquoted(), "VSS");

    expect_round_trip(model, text);
    for (const char* absent : {"internal_power", "leakage_power (", "cell_leakage_power", "normalized_driver_waveform", "driver_waveform"})
        EXPECT_EQ(text.find(absent), std::string::npos) << absent;
}

TEST(LibertyWriter, ConditionalArcsRoundTrip)
{
    kit::KitCell xnor = kit_cell("XNOR2xp5_ASAP7_75t_R");
    write::CellModel model = made_up_model(xnor);
    ASSERT_EQ(model.arcs.size(), 4u);
    std::string text = write::liberty_text("xnor_out", xnor.header, model);
    expect_round_trip(model, text);
    EXPECT_NE(text.find("sdf_cond : \"~B\";"), std::string::npos);
}

TEST(LibertyWriter, OpenStaReadsQuietly)
{
    std::filesystem::path sta = on_path("sta");
    ASSERT_FALSE(sta.empty()) << "OpenSTA (sta) is not on PATH";

    ScratchFolder scratch;
    for (const char* name : {"INVx2_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_R", "AOI22xp33_ASAP7_75t_R"}) {
        kit::KitCell source = kit_cell(name);
        std::filesystem::path library = scratch.path() / (std::string(name) + ".lib");
        spill(library, write::liberty_text(std::string("cuvol_") + name, source.header, made_up_model(source)));
        std::filesystem::path script = scratch.path() / "read.tcl";
        spill(script, "read_liberty " + library.string() + "\n");
        Outcome result = run("'" + sta.string() + "' -no_init -no_splash -exit '" + script.string() + "'",
                         scratch.path() / "sta.log");
        EXPECT_EQ(result.status, 0) << name;
        EXPECT_EQ(result.output, "") << name;
    }
}

TEST(LibertyWriter, YosysReads)
{
    std::filesystem::path yosys = on_path("yosys");
    ASSERT_FALSE(yosys.empty()) << "yosys is not on PATH";

    ScratchFolder scratch;
    for (const char* name : {"INVx2_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_R"}) {
        kit::KitCell source = kit_cell(name);
        std::filesystem::path library = scratch.path() / (std::string(name) + ".lib");
        spill(library, write::liberty_text(std::string("cuvol_") + name, source.header, made_up_model(source)));
        Outcome result = run("'" + yosys.string() + "' -q -p 'read_liberty -lib " + library.string() + "'",
                         scratch.path() / "yosys.log");
        EXPECT_EQ(result.status, 0) << name << "\n" << result.output;
        EXPECT_EQ(result.output.find("ERROR"), std::string::npos) << result.output;
        EXPECT_EQ(result.output.find("Warning"), std::string::npos) << result.output;
    }
}

TEST(LibertyWriter, RejectsBadTables)
{
    kit::KitCell demo = kit::read_kit_cell(cases / "liberty" / "mini.lib", "DEMO_NAND2");
    const write::CellModel good = made_up_model(demo);
    ASSERT_NO_THROW(write::liberty_text("demo_out", demo.header, good));

    write::CellModel short_row = good;
    short_row.arcs[0].cell_fall.values[1].pop_back();
    EXPECT_THROW(write::liberty_text("demo_out", demo.header, short_row), Error);

    write::CellModel missing_row = good;
    missing_row.arcs[1].rise_transition.values.pop_back();
    EXPECT_THROW(write::liberty_text("demo_out", demo.header, missing_row), Error);

    write::CellModel long_index = good;
    long_index.arcs[0].fall_transition.index_2.push_back(1000);
    EXPECT_THROW(write::liberty_text("demo_out", demo.header, long_index), Error);

    write::CellModel empty = good;
    empty.arcs[0].cell_rise = write::Table{};
    EXPECT_THROW(write::liberty_text("demo_out", demo.header, empty), Error);

    write::CellModel not_finite = good;
    not_finite.arcs[0].cell_rise.values[0][0] = std::nan("");
    EXPECT_THROW(write::liberty_text("demo_out", demo.header, not_finite), Error);
}

TEST(LibertyWriter, RejectsInconsistentCells)
{
    kit::KitCell demo = kit::read_kit_cell(cases / "liberty" / "mini.lib", "DEMO_NAND2");
    const write::CellModel good = made_up_model(demo);

    write::CellModel unknown_template = good;
    unknown_template.arcs[0].template_name = "unused_2x2";
    EXPECT_THROW(write::liberty_text("demo_out", demo.header, unknown_template), Error);

    write::CellModel unknown_pin = good;
    unknown_pin.arcs[0].related_pin = "C";
    EXPECT_THROW(write::liberty_text("demo_out", demo.header, unknown_pin), Error);

    write::CellModel bad_sense = good;
    bad_sense.arcs[0].sense = "sideways";
    EXPECT_THROW(write::liberty_text("demo_out", demo.header, bad_sense), Error);

    write::CellModel bad_function = good;
    bad_function.function = "(!A) + (!C)";
    EXPECT_THROW(write::liberty_text("demo_out", demo.header, bad_function), Error);

    kit::Header no_output_voltage = demo.header;
    no_output_voltage.groups.erase(
        std::remove_if(no_output_voltage.groups.begin(), no_output_voltage.groups.end(),
                       [](const liberty::Group& group) { return group.type == "output_voltage"; }),
        no_output_voltage.groups.end());
    EXPECT_THROW(write::liberty_text("demo_out", no_output_voltage, good), Error);
}

}
