#include <gtest/gtest.h>
#include <zlib.h>

#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "error.h"
#include "kit/function.h"
#include "kit/kit.h"
#include "kit/kit_library.h"
#include "kit/liberty_syntax.h"
#include "kit/netlist.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;

const std::filesystem::path cases = std::filesystem::path(CUVOL_SOURCE_DIR) / "tests" / "cases";

kit::Location kit_location()
{
    return kit::Location::from_environment();
}

const liberty::Attribute* header_attribute(const kit::Header& header, const std::string& name)
{
    for (const liberty::Attribute& attribute : header.attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

// liberty syntax

TEST(LibertySyntax, SnippetGroupsAndAttributes)
{
    const std::string text = R"(/* leading comment */
library (demo) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  nom_voltage : 0.7 // trailing comment, no semicolon
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 ("5, 10");
  }
  cell (DEMO) {
    area : 0.05
    pin (A) { direction : input; }
    pin ("Y") {
      function : "!A";
      timing () {
        values ( \
          "1, 2", \
          "3, 4" \
        );
      }
    }
  }
}
)";
    liberty::Group top = liberty::parse(text, "snippet");
    EXPECT_EQ(top.type, "library");
    EXPECT_EQ(top.name(), "demo");
    EXPECT_EQ(top.line, 2);
    ASSERT_EQ(top.attributes.size(), 4u);

    const liberty::Attribute* time_unit = top.attribute("time_unit");
    ASSERT_NE(time_unit, nullptr);
    EXPECT_FALSE(time_unit->complex);
    EXPECT_EQ(time_unit->value(), "\"1ps\"");
    EXPECT_EQ(time_unit->unquoted(), "1ps");
    EXPECT_EQ(time_unit->line, 3);

    const liberty::Attribute* load = top.attribute("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    EXPECT_TRUE(load->complex);
    EXPECT_EQ(load->values, (std::vector<std::string>{"1", "ff"}));
    EXPECT_DOUBLE_EQ(top.attribute("nom_voltage")->number(), 0.7);

    const liberty::Group* shape = top.child("lu_table_template", "delay_2x2");
    ASSERT_NE(shape, nullptr);
    EXPECT_EQ(liberty::numbers(*shape->attribute("index_1")), (std::vector<double>{5, 10}));

    const liberty::Group* cell = top.child("cell", "DEMO");
    ASSERT_NE(cell, nullptr);
    EXPECT_DOUBLE_EQ(cell->attribute("area")->number(), 0.05);
    ASSERT_EQ(cell->children("pin").size(), 2u);
    const liberty::Group* output = cell->child("pin", "Y");
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(output->names.front(), "\"Y\"");
    EXPECT_EQ(output->attribute("function")->unquoted(), "!A");

    const liberty::Attribute* values = output->children("timing").front()->attribute("values");
    ASSERT_NE(values, nullptr);
    EXPECT_EQ(liberty::rows(*values), (std::vector<std::vector<double>>{{1, 2}, {3, 4}}));
    EXPECT_EQ(top.attribute("missing"), nullptr);
    EXPECT_EQ(top.child("cell", "OTHER"), nullptr);

    liberty::Group lean = liberty::parse(text, "snippet", {"values"});
    const liberty::Group* timing = lean.child("cell", "DEMO")->child("pin", "Y")->children("timing").front();
    EXPECT_TRUE(timing->attributes.empty());
    EXPECT_EQ(lean.attributes.size(), 4u);
}

TEST(LibertySyntax, GarbledFileThrowsWithSourceAndLine)
{
    std::filesystem::path path = cases / "liberty" / "garbled.lib";
    std::string message = error_of([&] { liberty::parse(liberty::read_text(path), path.string()); });
    EXPECT_TRUE(contains(message, "garbled.lib:6:")) << message;
    EXPECT_TRUE(contains(message, "direction")) << message;
}

TEST(LibertySyntax, TruncatedFileThrows)
{
    std::filesystem::path path = cases / "liberty" / "truncated.lib";
    std::string message = error_of([&] { liberty::parse(liberty::read_text(path), path.string()); });
    EXPECT_TRUE(contains(message, "truncated.lib:")) << message;
    EXPECT_TRUE(contains(message, "end of text")) << message;
}

TEST(LibertySyntax, BrokenSnippetsThrow)
{
    const std::vector<std::pair<std::string, std::string>> broken = {
        {"library (x) {\n  a : 1;\n", "end of text"},
        {"library (x) {\n  a : 1;\n}\n}\n", "unexpected '}'"},
        {"library (x) {\n  index_1 (\"1, 2\";\n}\n", "expected ',' or ')'"},
        {"library (x) {\n  cell (y {\n  }\n}\n", "expected ',' or ')'"},
        {"library (x) {\n  a : \"open\n  b : 1;\n}\n", "unterminated string"},
        {"library (x) {\n  /* open\n  b : 1;\n}\n", "unterminated comment"},
        {"library (x) {\n  a : 1 b : 2;\n}\n", "expected ';' after a"},
        {"library (x) {\n  a (1, 2) b : 3;\n}\n", "expected ';' after a"},
        {"library (x) {\n  a : ;\n}\n", "has no value"},
        {"", "no library group"},
        {"library (x) {\n}\nlibrary (y) {\n}\n", "after the end of group library"},
    };
    for (const auto& [text, expected] : broken) {
        std::string message = error_of([&] { liberty::parse(text, "broken.lib"); });
        EXPECT_TRUE(contains(message, "broken.lib:")) << text;
        EXPECT_TRUE(contains(message, expected)) << text << " gave " << message;
    }
}

TEST(LibertySyntax, NumbersRejectNonNumbers)
{
    liberty::Attribute attribute;
    attribute.name = "index_1";
    attribute.complex = true;
    attribute.values = {"\"5, 10, 2e1\""};
    EXPECT_EQ(liberty::numbers(attribute), (std::vector<double>{5, 10, 20}));

    for (const char* bad : {"\"5, ten\"", "\"5,, 10\"", "\"5 10\"", "\"\"", "\"5, 10,\""}) {
        attribute.values = {bad};
        EXPECT_THROW(liberty::numbers(attribute), Error) << bad;
    }
    attribute.values = {"\"1ps\""};
    EXPECT_THROW(attribute.number(), Error);
}

TEST(LibertySyntax, ReadsGzipAndRejectsCutGzip)
{
    ScratchFolder scratch;
    std::string text = slurp(cases / "liberty" / "mini.lib");
    std::filesystem::path packed = scratch.path() / "mini.lib.gz";
    gzFile file = gzopen(packed.c_str(), "wb");
    ASSERT_NE(file, nullptr);
    ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
    gzclose(file);
    EXPECT_EQ(liberty::read_text(packed), text);

    std::string bytes = slurp(packed);
    std::filesystem::path cut = scratch.path() / "cut.lib.gz";
    spill(cut, bytes.substr(0, bytes.size() / 2));
    EXPECT_THROW(liberty::read_text(cut), Error);

    std::string message = error_of([&] { liberty::read_text(scratch.path() / "absent.lib"); });
    EXPECT_TRUE(contains(message, "absent.lib")) << message;
}

TEST(LibertySyntax, ParsesEveryKitLibraryOfOneCorner)
{
    kit::Location location = kit_location();
    for (const auto& path : kit::liberty_files(location, "asap7", "RVT", "tt")) {
        liberty::Group top = liberty::parse(liberty::read_text(path), path.string());
        EXPECT_EQ(top.type, "library") << path;
        EXPECT_FALSE(top.children("cell").empty()) << path;
    }
}

// kit names and paths

TEST(KitNames, ParsesFlavours)
{
    kit::CellName slvt = kit::parse_cell_name("asap7", "INVx2_ASAP7_75t_SL");
    EXPECT_EQ(slvt.full, "INVx2_ASAP7_75t_SL");
    EXPECT_EQ(slvt.base, "INVx2");
    EXPECT_EQ(slvt.flavour, "SL");
    EXPECT_EQ(slvt.liberty_flavour, "SLVT");

    kit::CellName lvt = kit::parse_cell_name("asap7", "NAND2xp33_ASAP7_75t_L");
    EXPECT_EQ(lvt.base, "NAND2xp33");
    EXPECT_EQ(lvt.flavour, "L");
    EXPECT_EQ(lvt.liberty_flavour, "LVT");

    kit::CellName rvt = kit::parse_cell_name("asap7", "AOI22xp33_ASAP7_75t_R");
    EXPECT_EQ(rvt.base, "AOI22xp33");
    EXPECT_EQ(rvt.liberty_flavour, "RVT");
}

TEST(KitNames, RejectsForeignNames)
{
    for (const char* bad : {"INVx2", "INVx2_ASAP7_75t_X", "_ASAP7_75t_R", "INVx2_ASAP7_75t_R2", ""})
        EXPECT_THROW(kit::parse_cell_name("asap7", bad), Error) << bad;
}

TEST(KitNames, UnknownKitThrows)
{
    kit::Location location = kit_location();
    EXPECT_TRUE(contains(error_of([] { kit::parse_cell_name("nokit", "INVx2_ASAP7_75t_R"); }), "nokit"));
    EXPECT_THROW(kit::spice_netlist(location, "nokit", "R"), Error);
    EXPECT_THROW(kit::lef_file(location, "nokit", "R"), Error);
    EXPECT_THROW(kit::liberty_files(location, "nokit", "RVT", "tt"), Error);
    EXPECT_THROW(kit::model_card(location, "nokit", "tt"), Error);
    EXPECT_THROW(kit::osdi_library(location, "nokit"), Error);
    EXPECT_THROW(kit::read_kit_cell(location, "nokit", "INVx2_ASAP7_75t_R", "tt"), Error);
}

TEST(KitPaths, FindsKitFiles)
{
    kit::Location location = kit_location();
    EXPECT_EQ(kit::spice_netlist(location, "asap7", "SL").filename(), "asap7sc7p5t_28_SL.sp");
    EXPECT_EQ(kit::lef_file(location, "asap7", "R").filename(), "asap7sc7p5t_28_R_1x_220121a.lef");
    EXPECT_EQ(kit::model_card(location, "asap7", "ss").filename(), "7nm_SS.pm");
    EXPECT_EQ(kit::osdi_library(location, "asap7").filename(), "bsimcmg.osdi");

    std::vector<std::filesystem::path> libraries = kit::liberty_files(location, "asap7", "RVT", "tt");
    std::set<std::string> names;
    for (const auto& path : libraries) {
        names.insert(path.filename().string());
        EXPECT_TRUE(std::regex_match(path.filename().string(),
                                     std::regex("asap7sc7p5t_.+_RVT_TT_nldm_.+\\.lib(\\.gz)?")))
            << path;
    }
    EXPECT_TRUE(names.count("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"));
    EXPECT_TRUE(names.count("asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"));
    EXPECT_TRUE(names.count("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"));

    EXPECT_THROW(kit::liberty_files(location, "asap7", "RVT", "xx"), Error);
    EXPECT_THROW(kit::liberty_files(location, "asap7", "HVT", "tt"), Error);
    EXPECT_THROW(kit::spice_netlist(location, "asap7", "HV"), Error);
}

TEST(KitPaths, MissingFilesNameThePath)
{
    ScratchFolder scratch;
    kit::Location empty{scratch.path() / "pdk", scratch.path() / "flow"};
    std::string message = error_of([&] { kit::spice_netlist(empty, "asap7", "R"); });
    EXPECT_TRUE(contains(message, (scratch.path() / "pdk" / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp").string()))
        << message;
    message = error_of([&] { kit::model_card(empty, "asap7", "tt"); });
    EXPECT_TRUE(contains(message, "7nm_TT.pm")) << message;
    message = error_of([&] { kit::liberty_files(empty, "asap7", "RVT", "tt"); });
    EXPECT_TRUE(contains(message, (scratch.path() / "flow").string())) << message;
}

TEST(KitPaths, EnvironmentIsRequired)
{
    std::string saved = std::getenv("FLOW_HOME") ? std::getenv("FLOW_HOME") : "";
    ASSERT_FALSE(saved.empty()) << "FLOW_HOME must be set for the kit tests";
    unsetenv("FLOW_HOME");
    std::string message = error_of([] { kit::Location::from_environment(); });
    setenv("FLOW_HOME", saved.c_str(), 1);
    EXPECT_TRUE(contains(message, "FLOW_HOME")) << message;

    kit::Location location = kit::Location::from_environment();
    EXPECT_EQ(location.flow_home, saved);
    EXPECT_FALSE(location.pdk_root.empty());
}

// kit liberty

TEST(KitLibrary, InverterHeaderAndGrid)
{
    kit::KitCell cell = kit::read_kit_cell(kit_location(), "asap7", "INVx2_ASAP7_75t_R", "tt");
    const kit::Header& header = cell.header;
    EXPECT_EQ(header.path.filename(), "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz");
    EXPECT_FALSE(header.library_name.empty());

    ASSERT_NE(header_attribute(header, "time_unit"), nullptr);
    EXPECT_EQ(header_attribute(header, "time_unit")->value(), "\"1ps\"");
    ASSERT_NE(header_attribute(header, "capacitive_load_unit"), nullptr);
    EXPECT_EQ(header_attribute(header, "capacitive_load_unit")->values, (std::vector<std::string>{"1", "ff"}));
    EXPECT_EQ(header.attributes.back().name, "default_operating_conditions");
    EXPECT_EQ(header_attribute(header, "comment"), nullptr);
    EXPECT_EQ(header_attribute(header, "default_max_transition"), nullptr);
    int maps = 0;
    for (const auto& attribute : header.attributes)
        maps += attribute.name == "voltage_map";
    EXPECT_EQ(maps, 3);

    EXPECT_DOUBLE_EQ(header.voltage, 0.7);
    EXPECT_DOUBLE_EQ(header.temperature, 25);
    EXPECT_DOUBLE_EQ(header.delay_threshold_rise, 50);
    EXPECT_DOUBLE_EQ(header.delay_threshold_fall, 50);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 10);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 10);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 90);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 90);
    EXPECT_DOUBLE_EQ(header.slew_derate, 1);

    std::vector<std::string> groups;
    for (const auto& group : header.groups)
        groups.push_back(group.type + " " + group.name());
    EXPECT_EQ(groups, (std::vector<std::string>{"operating_conditions PVT_0P7V_25C",
                                                "lu_table_template delay_template_7x7_x1",
                                                "input_voltage default_VDD_VSS_input",
                                                "output_voltage default_VDD_VSS_output"}));

    EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A"}));
    EXPECT_EQ(cell.output, "Y");
    EXPECT_EQ(cell.function, "!A");
    ASSERT_EQ(cell.grids.size(), 1u);
    const kit::Grid& grid = cell.grid("A", "");
    EXPECT_EQ(grid.template_name, "delay_template_7x7_x1");
    EXPECT_TRUE(grid.when.empty());
    ASSERT_EQ(grid.index_1.size(), 7u);
    ASSERT_EQ(grid.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(grid.index_1.front(), 5);
    EXPECT_DOUBLE_EQ(grid.index_1.back(), 320);
    EXPECT_DOUBLE_EQ(grid.index_2.front(), 1.44);
    EXPECT_DOUBLE_EQ(grid.index_2.back(), 92.16);
    EXPECT_THROW(cell.grid("B", ""), Error);
}

TEST(KitLibrary, NandHeaderAndGrids)
{
    kit::KitCell cell = kit::read_kit_cell(kit_location(), "asap7", "NAND2xp33_ASAP7_75t_R", "tt");
    EXPECT_EQ(cell.header.path.filename(), "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz");
    EXPECT_NE(header_attribute(cell.header, "time_unit"), nullptr);
    EXPECT_NE(header_attribute(cell.header, "capacitive_load_unit"), nullptr);
    EXPECT_DOUBLE_EQ(cell.header.voltage, 0.7);
    EXPECT_DOUBLE_EQ(cell.header.temperature, 25);
    EXPECT_DOUBLE_EQ(cell.header.delay_threshold_rise, 50);
    EXPECT_DOUBLE_EQ(cell.header.slew_lower_fall, 10);
    EXPECT_DOUBLE_EQ(cell.header.slew_upper_rise, 90);

    EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(cell.function, "(!A) + (!B)");
    ASSERT_EQ(cell.grids.size(), 2u);
    EXPECT_EQ(cell.grids[0].related_pin, "A");
    EXPECT_EQ(cell.grids[1].related_pin, "B");
    for (const auto& group : cell.header.groups) {
        EXPECT_NE(group.type, "power_lut_template");
        EXPECT_NE(group.type, "normalized_driver_waveform");
        if (group.type == "lu_table_template") {
            EXPECT_EQ(group.name(), cell.grids[0].template_name);
        }
    }
}

TEST(KitLibrary, ConditionalArcsFindTheirGrids)
{
    kit::KitCell cell = kit::read_kit_cell(kit_location(), "asap7", "AOI22xp33_ASAP7_75t_R", "tt");
    std::vector<kit::Arc> arcs = kit::arcs_of(kit::Expression::parse(cell.function), cell.inputs);
    ASSERT_EQ(arcs.size(), 12u);
    for (const kit::Arc& arc : arcs) {
        const kit::Grid& grid = cell.grid(arc.pin, arc.when);
        EXPECT_EQ(grid.related_pin, arc.pin);
        EXPECT_FALSE(grid.when.empty()) << arc.pin << " " << arc.when;
    }
}

TEST(KitLibrary, MiniLibraryOverridesTemplateIndices)
{
    kit::KitCell cell = kit::read_kit_cell(cases / "liberty" / "mini.lib", "DEMO_NAND2");
    EXPECT_EQ(cell.header.library_name, "demo_lib");
    EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "B"}));
    ASSERT_EQ(cell.grids.size(), 2u);
    EXPECT_EQ(cell.grid("A", "").index_2, (std::vector<double>{2, 8}));
    EXPECT_EQ(cell.grid("B", "").index_2, (std::vector<double>{1, 4}));
    for (const auto& group : cell.header.groups)
        EXPECT_NE(group.name(), "unused_2x2");
    EXPECT_THROW(kit::read_kit_cell(cases / "liberty" / "mini.lib", "DEMO_NOR2"), Error);
}

TEST(KitLibrary, MissingHeaderAttributeIsNamed)
{
    const std::vector<std::string> required = {
        "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
        "capacitive_load_unit", "delay_model", "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature", "voltage_map",
        "default_operating_conditions"};

    ScratchFolder scratch;
    std::string text = slurp(cases / "liberty" / "mini.lib");
    ASSERT_NO_THROW(kit::read_kit_cell(cases / "liberty" / "mini.lib", "DEMO_NAND2"));
    for (const std::string& name : required) {
        std::regex line("\n *" + name + " *[:(][^\n]*");
        std::string without = std::regex_replace(text, line, "");
        ASSERT_NE(without, text) << name;
        std::filesystem::path copy = scratch.path() / ("without_" + name + ".lib");
        spill(copy, without);
        std::string message = error_of([&] { kit::read_kit_cell(copy, "DEMO_NAND2"); });
        EXPECT_TRUE(contains(message, name)) << message;
        EXPECT_TRUE(contains(message, copy.string())) << message;
    }
}

TEST(KitLibrary, MissingHeaderGroupIsNamed)
{
    ScratchFolder scratch;
    std::string text = slurp(cases / "liberty" / "mini.lib");
    for (const std::string group : {"input_voltage", "output_voltage", "operating_conditions"}) {
        std::regex block("\n *" + group + " \\([^)]*\\) \\{[^}]*\\}");
        std::string without = std::regex_replace(text, block, "");
        ASSERT_NE(without, text) << group;
        std::filesystem::path copy = scratch.path() / ("without_" + group + ".lib");
        spill(copy, without);
        std::string message = error_of([&] { kit::read_kit_cell(copy, "DEMO_NAND2"); });
        EXPECT_TRUE(contains(message, group)) << message;
    }

    std::string without_template = std::regex_replace(
        text, std::regex("\n *lu_table_template \\(delay_2x2\\) \\{[^}]*\\}"), "");
    std::filesystem::path copy = scratch.path() / "without_template.lib";
    spill(copy, without_template);
    EXPECT_TRUE(contains(error_of([&] { kit::read_kit_cell(copy, "DEMO_NAND2"); }), "delay_2x2"));
}

TEST(KitLibrary, UnknownCellThrows)
{
    kit::Location location = kit_location();
    std::string message = error_of([&] { kit::read_kit_cell(location, "asap7", "NOPEx1_ASAP7_75t_R", "tt"); });
    EXPECT_TRUE(contains(message, "NOPEx1_ASAP7_75t_R")) << message;
}

// boolean functions

TEST(KitFunction, Operators)
{
    std::map<std::string, bool> values{{"A", true}, {"B", false}, {"C", true}};
    EXPECT_FALSE(kit::Expression::parse("!A").evaluate(values));
    EXPECT_FALSE(kit::Expression::parse("A'").evaluate(values));
    EXPECT_TRUE(kit::Expression::parse("A''").evaluate(values));
    EXPECT_FALSE(kit::Expression::parse("A * B").evaluate(values));
    EXPECT_FALSE(kit::Expression::parse("A & B").evaluate(values));
    EXPECT_TRUE(kit::Expression::parse("A C").evaluate(values));
    EXPECT_TRUE(kit::Expression::parse("A !B").evaluate(values));
    EXPECT_TRUE(kit::Expression::parse("A + B").evaluate(values));
    EXPECT_TRUE(kit::Expression::parse("B | C").evaluate(values));
    EXPECT_TRUE(kit::Expression::parse("A ^ B").evaluate(values));
    EXPECT_FALSE(kit::Expression::parse("A ^ C").evaluate(values));
    EXPECT_TRUE(kit::Expression::parse("1").evaluate(values));
    EXPECT_FALSE(kit::Expression::parse("0 + B").evaluate(values));
    EXPECT_FALSE(kit::Expression::parse("(A + B)'").evaluate(values));

    // precedence
    EXPECT_TRUE(kit::Expression::parse("B * A + C").evaluate(values));
    EXPECT_FALSE(kit::Expression::parse("B * (A + C)").evaluate(values));
    EXPECT_FALSE(kit::Expression::parse("B * A ^ C").evaluate(values));

    EXPECT_EQ(kit::Expression::parse("(B1 * A2) + !A1").variables(),
              (std::vector<std::string>{"B1", "A2", "A1"}));
    EXPECT_THROW(kit::Expression::parse("A * D").evaluate(values), Error);
}

TEST(KitFunction, GarbledThrows)
{
    for (const char* bad : {"A * (B", "A + ", "(A", "A)", "A ** B", "", "  ", "A # B", "2A", "!", "A +* B"})
        EXPECT_THROW(kit::Expression::parse(bad), Error) << bad;
}

TEST(KitFunction, NandArcs)
{
    std::vector<kit::Arc> arcs = kit::arcs_of(kit::Expression::parse("(!A) + (!B)"), {"A", "B"});
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].pin, "A");
    EXPECT_EQ(arcs[1].pin, "B");
    for (const kit::Arc& arc : arcs) {
        EXPECT_EQ(arc.sense, "negative_unate");
        EXPECT_TRUE(arc.when.empty());
    }
    EXPECT_EQ(arcs[0].side, (std::map<std::string, bool>{{"B", true}}));
    EXPECT_EQ(arcs[1].side, (std::map<std::string, bool>{{"A", true}}));

    std::vector<kit::Arc> nor = kit::arcs_of(kit::Expression::parse("!(A + B)"), {"A", "B"});
    ASSERT_EQ(nor.size(), 2u);
    EXPECT_EQ(nor[0].side, (std::map<std::string, bool>{{"B", false}}));
    EXPECT_TRUE(nor[0].when.empty());
}

TEST(KitFunction, Aoi22Arcs)
{
    std::vector<std::string> inputs{"A1", "A2", "B1", "B2"};
    std::vector<kit::Arc> arcs = kit::arcs_of(kit::Expression::parse("!((A1 A2) + (B1 B2))"), inputs);
    ASSERT_EQ(arcs.size(), 12u);
    for (const std::string& pin : inputs) {
        std::set<std::string> conditions;
        for (const kit::Arc& arc : arcs) {
            if (arc.pin != pin)
                continue;
            EXPECT_EQ(arc.sense, "negative_unate");
            EXPECT_FALSE(arc.when.empty());
            EXPECT_EQ(arc.side.size(), 3u);
            conditions.insert(arc.when);
        }
        EXPECT_EQ(conditions.size(), 3u) << pin;
    }
    EXPECT_EQ(arcs[0].pin, "A1");
    EXPECT_EQ(arcs[0].when, "A2 & !B1 & !B2");
    EXPECT_EQ(arcs[1].when, "A2 & !B1 & B2");
    EXPECT_EQ(arcs[2].when, "A2 & B1 & !B2");
}

TEST(KitFunction, XnorArcs)
{
    std::vector<kit::Arc> arcs = kit::arcs_of(kit::Expression::parse("(A * B) + (!A * !B)"), {"A", "B"});
    ASSERT_EQ(arcs.size(), 4u);
    for (const std::string pin : {"A", "B"}) {
        int positive = 0;
        int negative = 0;
        for (const kit::Arc& arc : arcs) {
            if (arc.pin != pin)
                continue;
            positive += arc.sense == "positive_unate";
            negative += arc.sense == "negative_unate";
            EXPECT_EQ(arc.when, arc.side.begin()->second ? arc.side.begin()->first : "!" + arc.side.begin()->first);
            EXPECT_EQ(arc.sense == "positive_unate", arc.side.begin()->second);
        }
        EXPECT_EQ(positive, 1) << pin;
        EXPECT_EQ(negative, 1) << pin;
    }
}

TEST(KitFunction, ArcsNeedKnownInputs)
{
    EXPECT_THROW(kit::arcs_of(kit::Expression::parse("A * C"), {"A", "B"}), Error);
    EXPECT_THROW(kit::arcs_of(kit::Expression::parse("A"), {"A", "A"}), Error);

    std::vector<kit::Arc> buffer = kit::arcs_of(kit::Expression::parse("A"), {"A", "B"});
    ASSERT_EQ(buffer.size(), 2u);
    EXPECT_EQ(buffer[0].when, "!B");
    EXPECT_EQ(buffer[1].when, "B");
}

// netlists

TEST(KitNetlist, InverterFromKit)
{
    std::filesystem::path spice = kit::spice_netlist(kit_location(), "asap7", "R");
    std::string text = kit::prepare_netlist(spice, "INVx2_ASAP7_75t_R");

    size_t parasitic_a = text.find(".subckt PM_INVx2_ASAP7_75t_R%A ");
    size_t parasitic_y = text.find(".subckt PM_INVx2_ASAP7_75t_R%Y ");
    size_t cell = text.find(".subckt INVx2_ASAP7_75t_R ");
    ASSERT_NE(parasitic_a, std::string::npos);
    ASSERT_NE(parasitic_y, std::string::npos);
    ASSERT_NE(cell, std::string::npos);
    EXPECT_LT(parasitic_a, cell);
    EXPECT_LT(parasitic_y, cell);
    EXPECT_FALSE(contains(text, "INVx3_ASAP7_75t_R"));
    EXPECT_FALSE(contains(text, "PM_INVx1_ASAP7_75t_R"));

    std::istringstream lines(text);
    std::string line;
    int transistors = 0;
    int ends = 0;
    while (std::getline(lines, line)) {
        EXPECT_FALSE(!line.empty() && (line[0] == 'M' || line[0] == 'm')) << line;
        if (line.rfind("NM", 0) == 0) {
            ++transistors;
            EXPECT_FALSE(contains(line, " W=")) << line;
            EXPECT_TRUE(contains(line, " nfin=3")) << line;
            EXPECT_TRUE(contains(line, " L=2e-08")) << line;
        }
        ends += line.rfind(".ends", 0) == 0;
    }
    EXPECT_EQ(transistors, 4);
    EXPECT_EQ(ends, 3);
    EXPECT_TRUE(contains(text, "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3"));
    EXPECT_TRUE(contains(text, "r1 7 9 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1"));
    EXPECT_TRUE(contains(text, "+ PM_INVx2_ASAP7_75t_R%A"));
}

TEST(KitNetlist, MissingCellIsNamed)
{
    std::filesystem::path spice = kit::spice_netlist(kit_location(), "asap7", "R");
    std::string message = error_of([&] { kit::prepare_netlist(spice, "NOPEx1_ASAP7_75t_R"); });
    EXPECT_TRUE(contains(message, "subcircuit NOPEx1_ASAP7_75t_R not found in " + spice.string())) << message;
}

TEST(KitNetlist, MissingParasiticsIsNamed)
{
    std::filesystem::path spice = cases / "spice" / "demo_cells.sp";
    std::string message = error_of([&] { kit::prepare_netlist(spice, "DEMO_INV"); });
    EXPECT_TRUE(contains(message, "PM_DEMO_INV%Y")) << message;

    std::string text = kit::prepare_netlist(spice, "DEMO_BUF");
    EXPECT_TRUE(contains(text, "NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=1 $X=0.071 $Y=0.027\n")) << text;
    EXPECT_TRUE(contains(text, "NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=1\n")) << text;
    EXPECT_TRUE(contains(text, "r1 5 3 10.5 $w=1e-08 $layer=M1\n"));
    EXPECT_FALSE(contains(text, "W="));
}

TEST(KitNetlist, WritesAtomically)
{
    ScratchFolder scratch;
    std::filesystem::path spice = cases / "spice" / "demo_cells.sp";
    std::filesystem::path folder = scratch.path() / "netlists";
    std::filesystem::path written = kit::write_netlist(spice, "DEMO_BUF", folder);
    EXPECT_EQ(written, folder / "DEMO_BUF.sp");
    EXPECT_EQ(slurp(written), kit::prepare_netlist(spice, "DEMO_BUF"));

    int entries = 0;
    for ([[maybe_unused]] const auto& entry : std::filesystem::directory_iterator(folder))
        ++entries;
    EXPECT_EQ(entries, 1);
    EXPECT_THROW(kit::write_netlist(spice, "DEMO_INV", folder), Error);
    EXPECT_FALSE(std::filesystem::exists(folder / "DEMO_INV.sp"));
}

// lef

TEST(KitLef, InverterArea)
{
    std::filesystem::path lef = kit::lef_file(kit_location(), "asap7", "R");
    EXPECT_NEAR(kit::lef_area(lef, "INVx2_ASAP7_75t_R"), 0.216 * 0.27, 1e-9);

    std::string message = error_of([&] { kit::lef_area(lef, "NOPEx1_ASAP7_75t_R"); });
    EXPECT_TRUE(contains(message, "NOPEx1_ASAP7_75t_R")) << message;
}

TEST(KitLef, GarbledSizeIsNamed)
{
    std::filesystem::path lef = cases / "lef" / "garbled_size.lef";
    EXPECT_NEAR(kit::lef_area(lef, "DEMO_BUF"), 0.162 * 0.27, 1e-12);
    std::string message = error_of([&] { kit::lef_area(lef, "DEMO_INV"); });
    EXPECT_TRUE(contains(message, "DEMO_INV")) << message;
    EXPECT_TRUE(contains(message, "SIZE")) << message;
    EXPECT_THROW(kit::lef_area(cases / "lef" / "absent.lef", "DEMO_BUF"), Error);
}

}
