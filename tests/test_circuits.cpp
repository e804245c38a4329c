#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "circuits/case.h"
#include "circuits/reference.h"
#include "error.h"
#include "kit/kit.h"
#include "kit/kit_library.h"
#include "kit/netlist.h"
#include "measure/settled.h"
#include "session/worker.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;
namespace fs = std::filesystem;

const fs::path circuit_cases = fs::path(CUVOL_SOURCE_DIR) / "tests" / "cases" / "circuits";

const std::string two_inverters = R"(// two stages
module pair (a, y);
  input a;
  output y;
  wire mid;   /* between
                 the stages */
  INVx2_ASAP7_75t_R first (.A(a), .Y(mid));
  INVx2_ASAP7_75t_R second (.A(mid), .Y(y));
endmodule
)";

// a case folder of its own, with the Verilog above and the given TOML
fs::path write_case(const ScratchFolder& folder, const std::string& toml, const std::string& verilog = two_inverters)
{
    spill(folder.path() / "pair.v", verilog);
    spill(folder.path() / "pair.toml", toml);
    return folder.path() / "pair.toml";
}

const std::string inverter_load = "[outputs.y]\nload_cell = \"INVx2_ASAP7_75t_R\"\nload_pin = \"A\"\nload_stages = 2\n";

std::string case_text(const std::string& edges, const std::string& outputs = inverter_load)
{
    return "verilog = \"pair.v\"\ntop = \"pair\"\n\n[inputs.a]\nslew_ps = 5.0\ninitial = 0\nedges = [" + edges +
           "]\n\n" + outputs;
}

kit::KitCell plain_cell(const std::string& name, std::vector<std::string> inputs, const std::string& function)
{
    kit::KitCell cell;
    cell.name = name;
    cell.inputs = std::move(inputs);
    cell.output = "Y";
    cell.function = function;
    return cell;
}

circuits::CellLibrary plain_library()
{
    return {{"INVx2_ASAP7_75t_R", plain_cell("INVx2_ASAP7_75t_R", {"A"}, "!A")},
            {"NAND2xp33_ASAP7_75t_R", plain_cell("NAND2xp33_ASAP7_75t_R", {"A", "B"}, "!(A * B)")}};
}

circuits::Case plain_case(const std::string& verilog, const std::string& load_cell = "INVx2_ASAP7_75t_R")
{
    circuits::Case source;
    source.name = "plain";
    source.module = circuits::parse_verilog(verilog, "plain.v");
    for (const std::string& input : source.module.inputs)
        source.stimuli.push_back({input, 5, 0, {{50, 1}}});
    for (const std::string& output : source.module.outputs)
        source.loads.push_back({output, load_cell, "A"});
    return source;
}

// verilog

TEST(CaseVerilog, ReadsTheStructuralSubset)
{
    circuits::Module module = circuits::parse_verilog(R"(module m (a, b, y, z);
  input a, b; // two inputs
  output y,
         z;
  wire n1;
  NAND2xp33_ASAP7_75t_R g1 (.A(a), .B(1'b1), .Y(n1));
  NAND2xp33_ASAP7_75t_R g2 ( .A ( n1 ) , .B(b), .Y(y) );
  INVx2_ASAP7_75t_R g3 (.A(1'b0), .Y(z));
endmodule
)",
                                                      "m.v");
    EXPECT_EQ(module.name, "m");
    EXPECT_EQ(module.ports, (std::vector<std::string>{"a", "b", "y", "z"}));
    EXPECT_EQ(module.inputs, (std::vector<std::string>{"a", "b"}));
    EXPECT_EQ(module.outputs, (std::vector<std::string>{"y", "z"}));
    EXPECT_EQ(module.wires, (std::vector<std::string>{"n1"}));
    ASSERT_EQ(module.instances.size(), 3u);
    EXPECT_EQ(module.instances[0].cell, "NAND2xp33_ASAP7_75t_R");
    EXPECT_EQ(module.instances[0].name, "g1");
    EXPECT_EQ(module.instances[0].line, 6);
    ASSERT_EQ(module.instances[0].connections.size(), 3u);
    EXPECT_EQ(module.instances[0].connections[1].pin, "B");
    EXPECT_EQ(module.instances[0].connections[1].net, circuits::tied_high);
    EXPECT_EQ(module.instances[1].connections[0].net, "n1");
    EXPECT_EQ(module.instances[2].connections[0].net, circuits::tied_low);
}

TEST(CaseVerilog, GarbledTextFailsWithItsLine)
{
    auto broken = [](const std::string& from, const std::string& to) {
        std::string text = two_inverters;
        std::size_t at = text.find(from);
        if (at == std::string::npos)
            throw std::runtime_error("no " + from + " in the Verilog");
        return error_of([&] { circuits::parse_verilog(text.replace(at, from.size(), to), "pair.v"); });
    };

    std::string unknown = broken("  wire mid;", "  wire mid;\n  reg hold;");
    EXPECT_TRUE(contains(unknown, "pair.v:6:")) << unknown;
    EXPECT_TRUE(contains(unknown, "reg")) << unknown;

    std::string undeclared = broken(".A(mid), .Y(y)", ".A(middle), .Y(y)");
    EXPECT_TRUE(contains(undeclared, "pair.v:8:")) << undeclared;
    EXPECT_TRUE(contains(undeclared, "middle")) << undeclared;

    std::string semicolon = broken("  output y;", "  output y");
    EXPECT_TRUE(contains(semicolon, "pair.v:4:")) << semicolon;

    std::string positional = broken("(.A(a), .Y(mid))", "(a, mid)");
    EXPECT_TRUE(contains(positional, "pair.v:7:")) << positional;

    std::string vector = broken("  wire mid;", "  wire [1:0] mid;");
    EXPECT_TRUE(contains(vector, "pair.v:5:")) << vector;

    std::string constant = broken(".A(a), .Y(mid)", ".A(1'bx), .Y(mid)");
    EXPECT_TRUE(contains(constant, "pair.v:7:")) << constant;

    std::string comment = broken("the stages */", "the stages");
    EXPECT_TRUE(contains(comment, "pair.v:5:")) << comment;

    std::string unported = broken("  output y;", "  output y;\n  input b;");
    EXPECT_TRUE(contains(unported, "pair.v:5:")) << unported;

    std::string trailing = broken("endmodule\n", "endmodule\nwire extra;\n");
    EXPECT_TRUE(contains(trailing, "pair.v:10:")) << trailing;

    std::string unended = broken("endmodule\n", "");
    EXPECT_TRUE(contains(unended, "endmodule")) << unended;
}

// case files

TEST(CaseFile, ReadsItsStimulusAndLoads)
{
    ScratchFolder folder;
    circuits::Case source = circuits::read_case(write_case(folder, case_text("[50, 1], [350.5, 0], [656.75, 1]")));
    EXPECT_EQ(source.name, "pair");
    EXPECT_EQ(source.module.name, "pair");
    ASSERT_EQ(source.stimuli.size(), 1u);
    const circuits::Stimulus& stimulus = source.stimulus("a");
    EXPECT_DOUBLE_EQ(stimulus.slew, 5);
    EXPECT_EQ(stimulus.initial, 0);
    ASSERT_EQ(stimulus.edges.size(), 3u);
    EXPECT_DOUBLE_EQ(stimulus.edges[1].time, 350.5);
    EXPECT_EQ(stimulus.edges[1].level, 0);
    ASSERT_EQ(source.loads.size(), 1u);
    EXPECT_EQ(source.loads[0].output, "y");
    EXPECT_EQ(source.loads[0].cell, "INVx2_ASAP7_75t_R");
    EXPECT_EQ(source.loads[0].pin, "A");
    EXPECT_EQ(source.loads[0].stages, 2);
    EXPECT_EQ(source.cells(), std::vector<std::string>{"INVx2_ASAP7_75t_R"});

    // pulses narrower than their ramp are read; the deck cuts their ramps
    circuits::Case narrow = circuits::read_case(write_case(folder, case_text("[50, 1], [53, 0], [55, 1]")));
    EXPECT_EQ(narrow.stimulus("a").edges.size(), 3u);

    circuits::Case longer = circuits::read_case(
        write_case(folder, case_text("[50, 1]", "[outputs.y]\nload_cell = \"INVx2_ASAP7_75t_R\"\nload_pin = "
                                                "\"A\"\nload_stages = 4\n")));
    EXPECT_EQ(longer.loads[0].stages, 4);
}

TEST(CaseFile, BrokenCasesFail)
{
    ScratchFolder folder;
    auto message = [&](const std::string& toml, const std::string& verilog = two_inverters) {
        return error_of([&] { circuits::read_case(write_case(folder, toml, verilog)); });
    };

    std::string unloaded = message(case_text("[50, 1]", ""));
    EXPECT_TRUE(contains(unloaded, "output y has no stated load cell")) << unloaded;

    std::string backwards = message(case_text("[50, 1], [350, 0], [340, 1]"));
    EXPECT_TRUE(contains(backwards, "edges[2]")) << backwards;
    EXPECT_TRUE(contains(backwards, "does not follow")) << backwards;

    std::string equal = message(case_text("[50, 1], [50, 0]"));
    EXPECT_TRUE(contains(equal, "does not follow")) << equal;

    std::string flat = message(case_text("[50, 1], [350, 1]"));
    EXPECT_TRUE(contains(flat, "does not change the level")) << flat;

    std::string unstimulated = message("verilog = \"pair.v\"\ntop = \"pair\"\n" + inverter_load);
    EXPECT_TRUE(contains(unstimulated, "input a has no stimulus")) << unstimulated;

    std::string undeclared = message(case_text("[50, 1]"), std::regex_replace(two_inverters, std::regex("\\.A\\(mid\\)"),
                                                                               ".A(middle)"));
    EXPECT_TRUE(contains(undeclared, "pair.v:8:")) << undeclared;

    std::string level = message(case_text("[50, 2]"));
    EXPECT_TRUE(contains(level, "level 0 or 1")) << level;

    std::string stranger = message(case_text("[50, 1]") + "[outputs.z]\nload_cell = \"INVx2_ASAP7_75t_R\"\n");
    EXPECT_TRUE(contains(stranger, "outputs.z is not an output")) << stranger;

    std::string typo = message(case_text("[50, 1]") + "[inputs.a.extra]\n");
    EXPECT_TRUE(contains(typo, "unknown key 'extra'")) << typo;

    std::string missing = error_of([&] { circuits::read_case(folder.path() / "absent.toml"); });
    EXPECT_TRUE(contains(missing, "absent.toml")) << missing;

    spill(folder.path() / "pair.toml", case_text("[50, 1]"));
    fs::remove(folder.path() / "pair.v");
    std::string no_verilog = error_of([&] { circuits::read_case(folder.path() / "pair.toml"); });
    EXPECT_TRUE(contains(no_verilog, "pair.v")) << no_verilog;

    std::string empty = error_of([&] { circuits::read_cases(folder.path() / "nothing"); });
    EXPECT_TRUE(contains(empty, "nothing")) << empty;
}

TEST(CaseFile, LoadStagesAreRequired)
{
    ScratchFolder folder;
    auto message = [&](const std::string& stages) {
        std::string outputs = "[outputs.y]\nload_cell = \"INVx2_ASAP7_75t_R\"\nload_pin = \"A\"\n" + stages;
        return error_of([&] { circuits::read_case(write_case(folder, case_text("[50, 1]", outputs))); });
    };
    std::string file = (folder.path() / "pair.toml").string();

    std::string missing = message("");
    EXPECT_TRUE(contains(missing, file + ": outputs.y lacks load_stages")) << missing;

    for (std::string text : {"2.0", "\"2\"", "2.5"}) {
        std::string fraction = message("load_stages = " + text + "\n");
        EXPECT_TRUE(contains(fraction, file + ": outputs.y: load_stages is not an integer")) << text << ": " << fraction;
    }

    for (std::string count : {"1", "0", "-2"}) {
        std::string single = message("load_stages = " + count + "\n");
        EXPECT_TRUE(contains(single, file + ": outputs.y: load_stages is " + count)) << single;
        EXPECT_TRUE(contains(single, "at least 2")) << single;
    }
}

// the committed cases

TEST(CaseFiles, EveryCommittedCaseReads)
{
    std::vector<circuits::Case> cases = circuits::read_cases(circuit_cases);
    std::vector<std::string> names;
    for (const circuits::Case& source : cases)
        names.push_back(source.name);
    EXPECT_EQ(names, (std::vector<std::string>{"inv_chain_clear_r", "inv_chain_l", "inv_chain_r", "inv_chain_sl",
                                               "nand_nor_chain_r"}));

    std::map<std::string, std::string> flavours = {
        {"inv_chain_clear_r", "R"}, {"inv_chain_l", "L"}, {"inv_chain_r", "R"}, {"inv_chain_sl", "SL"}};
    for (const circuits::Case& source : cases) {
        SCOPED_TRACE(source.name);
        EXPECT_EQ(source.module.name, source.name);
        EXPECT_EQ(source.module.inputs, std::vector<std::string>{"a"});
        EXPECT_EQ(source.module.outputs, std::vector<std::string>{"y"});
        EXPECT_EQ(source.module.instances.size(), 7u);
        ASSERT_EQ(source.loads.size(), 1u);
        EXPECT_EQ(source.loads[0].stages, 2);
        std::string stage = flavours.count(source.name) ? "INVx2_ASAP7_75t_" + flavours[source.name]
                                                        : "NAND2xp33_ASAP7_75t_R";
        EXPECT_EQ(source.loads[0].cell, stage);
        for (const circuits::Instance& instance : source.module.instances) {
            if (flavours.count(source.name)) {
                EXPECT_EQ(instance.cell, stage);
            }
        }
    }
}

TEST(CaseFiles, StimuliAreDecayingGlitchTrains)
{
    // a pulse is narrower than this, and the gaps around it are at least this wide
    const double settled_width = 300;
    for (const circuits::Case& source : circuits::read_cases(circuit_cases)) {
        SCOPED_TRACE(source.name);
        if (source.name == "inv_chain_clear_r")
            continue;
        const circuits::Stimulus& stimulus = source.stimulus("a");
        EXPECT_DOUBLE_EQ(stimulus.slew, 5);
        EXPECT_EQ(stimulus.initial, 0);
        const std::vector<circuits::Edge>& edges = stimulus.edges;
        ASSERT_GE(edges.size(), 4u);
        EXPECT_GE(edges[1].time - edges[0].time, settled_width);

        std::map<int, std::vector<double>> widths;
        for (std::size_t i = 1; i < edges.size(); ++i) {
            double gap = edges[i].time - edges[i - 1].time;
            if (gap >= settled_width)
                continue;
            EXPECT_GE(gap, circuits::full_ramp(stimulus.slew)) << "at " << edges[i].time;
            EXPECT_GE(edges[i - 1].time - (i >= 2 ? edges[i - 2].time : 0), settled_width) << "at " << edges[i].time;
            if (i + 1 < edges.size()) {
                EXPECT_GE(edges[i + 1].time - edges[i].time, settled_width) << "at " << edges[i].time;
            }
            widths[edges[i - 1].level].push_back(gap);
        }
        for (int polarity : {0, 1}) {
            const std::vector<double>& list = widths[1 - polarity];
            ASSERT_GE(list.size(), 8u) << (polarity ? "negative" : "positive");
            EXPECT_GE(list.front(), 100);
            for (std::size_t i = 1; i < list.size(); ++i)
                EXPECT_LT(list[i], list[i - 1]);
        }
    }
}

TEST(CaseFiles, ClearChainKeepsItsPulsesApart)
{
    circuits::Case source = circuits::read_case(circuit_cases / "inv_chain_clear_r.toml");
    const std::vector<circuits::Edge>& edges = source.stimulus("a").edges;
    std::map<int, std::vector<double>> widths;
    for (std::size_t i = 1; i < edges.size(); ++i) {
        double gap = edges[i].time - edges[i - 1].time;
        if (gap < 300)
            widths[edges[i - 1].level].push_back(gap);
    }

    // wide pulses that every stage passes and narrow ones that the first stage cancels, nothing between
    for (int level : {0, 1}) {
        SCOPED_TRACE(level ? "positive" : "negative");
        EXPECT_EQ(widths[level], (std::vector<double>{100, 40, 20, 2.5, 1.5}));
    }
    EXPECT_EQ(source.loads.at(0).stages, 2);
}

// net view

class CaseKit : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        location = kit::Location::from_environment();
        nand_nor = circuits::read_case(circuit_cases / "nand_nor_chain_r.toml");
        cells = circuits::read_cells(nand_nor, location, "asap7", "tt");
    }

    inline static kit::Location location;
    inline static circuits::Case nand_nor;
    inline static circuits::CellLibrary cells;
};

TEST_F(CaseKit, NandNorChainNetView)
{
    ASSERT_EQ(cells.size(), 2u);
    circuits::NetView view = circuits::net_view(nand_nor, cells);
    ASSERT_EQ(view.nets.size(), 8u);
    EXPECT_EQ(view.depth, 7);

    std::vector<std::string> chain = {"a", "n1", "n2", "n3", "n4", "n5", "n6", "y"};
    std::vector<std::string> pins = {"A", "A", "B", "B", "A", "A", "B"};
    for (std::size_t i = 0; i < chain.size(); ++i) {
        SCOPED_TRACE(chain[i]);
        const circuits::Net& net = view.net(chain[i]);
        EXPECT_EQ(view.nets[i].name, chain[i]);
        EXPECT_EQ(net.depth, static_cast<int>(i));
        EXPECT_EQ(net.primary_input, i == 0);
        EXPECT_EQ(net.primary_output, i + 1 == chain.size());
        if (i == 0) {
            EXPECT_TRUE(net.driver.instance.empty());
        } else {
            EXPECT_EQ(net.driver.instance, "g" + std::to_string(i));
            EXPECT_EQ(net.driver.cell, i % 2 ? "NAND2xp33_ASAP7_75t_R" : "NOR2xp33_ASAP7_75t_R");
            EXPECT_EQ(net.driver.pin, "Y");
        }
        ASSERT_EQ(net.receivers.size(), 1u);
        const circuits::Pin& receiver = net.receivers[0];
        if (i + 1 < chain.size()) {
            EXPECT_EQ(receiver.instance, "g" + std::to_string(i + 1));
            EXPECT_EQ(receiver.pin, pins[i]);
            EXPECT_FALSE(receiver.load);
        } else {
            EXPECT_EQ(receiver.instance, "load_y");
            EXPECT_EQ(receiver.cell, "NAND2xp33_ASAP7_75t_R");
            EXPECT_EQ(receiver.pin, "A");
            EXPECT_TRUE(receiver.load);
        }
    }

    // side inputs at the non-controlling value, the load cell's own side included
    std::map<std::string, int> ties;
    for (const circuits::Tie& tie : view.ties)
        ties[tie.pin.instance + "." + tie.pin.pin + (tie.pin.load ? " load" : "")] = tie.level;
    std::map<std::string, int> expected = {{"g1.B", 1}, {"g2.B", 0}, {"g3.A", 1}, {"g4.A", 0},
                                           {"g5.B", 1}, {"g6.B", 0}, {"g7.A", 1}, {"load_y.B load", 1}};
    EXPECT_EQ(ties, expected);

    // seven inverting stages
    for (int a : {0, 1}) {
        std::map<std::string, int> levels = circuits::evaluate(nand_nor, view, cells, {{"a", a}});
        for (std::size_t i = 0; i < chain.size(); ++i)
            EXPECT_EQ(levels.at(chain[i]), (a + static_cast<int>(i)) % 2) << chain[i];
    }
}

TEST_F(CaseKit, EveryPinOfBothCellsCarriesTheChain)
{
    std::set<std::string> used;
    for (const circuits::Net& net : circuits::net_view(nand_nor, cells).nets) {
        for (const circuits::Pin& pin : net.receivers) {
            if (!pin.load)
                used.insert(pin.cell + "." + pin.pin);
        }
    }
    EXPECT_EQ(used, (std::set<std::string>{"NAND2xp33_ASAP7_75t_R.A", "NAND2xp33_ASAP7_75t_R.B",
                                           "NOR2xp33_ASAP7_75t_R.A", "NOR2xp33_ASAP7_75t_R.B"}));
}

TEST(CaseNetView, BadWiringFails)
{
    circuits::CellLibrary cells = plain_library();

    std::string two = error_of([&] {
        circuits::net_view(plain_case(R"(module m (a, y);
  input a;
  output y;
  INVx2_ASAP7_75t_R g1 (.A(a), .Y(y));
  INVx2_ASAP7_75t_R g2 (.A(a), .Y(y));
endmodule
)"),
                           cells);
    });
    EXPECT_TRUE(contains(two, "net y has 2 drivers")) << two;

    std::string driven_input = error_of([&] {
        circuits::net_view(plain_case(R"(module m (a, y);
  input a;
  output y;
  INVx2_ASAP7_75t_R g1 (.A(y), .Y(a));
  INVx2_ASAP7_75t_R g2 (.A(a), .Y(y));
endmodule
)"),
                           cells);
    });
    EXPECT_TRUE(contains(driven_input, "net a has 2 drivers")) << driven_input;

    std::string undriven = error_of([&] {
        circuits::net_view(plain_case(R"(module m (a, y);
  input a;
  output y;
  wire floating;
  NAND2xp33_ASAP7_75t_R g1 (.A(a), .B(floating), .Y(y));
endmodule
)"),
                           cells);
    });
    EXPECT_TRUE(contains(undriven, "net floating has no driver")) << undriven;

    std::string pin = error_of([&] {
        circuits::net_view(plain_case(R"(module m (a, y);
  input a;
  output y;
  INVx2_ASAP7_75t_R g1 (.A(a), .Z(y));
endmodule
)"),
                           cells);
    });
    EXPECT_TRUE(contains(pin, "plain.v:4:")) << pin;
    EXPECT_TRUE(contains(pin, "has no pin Z")) << pin;

    std::string open = error_of([&] {
        circuits::net_view(plain_case(R"(module m (a, y);
  input a;
  output y;
  NAND2xp33_ASAP7_75t_R g1 (.A(a), .Y(y));
endmodule
)"),
                           cells);
    });
    EXPECT_TRUE(contains(open, "input B of g1 is not connected")) << open;

    std::string loop = error_of([&] {
        circuits::net_view(plain_case(R"(module m (a, y);
  input a;
  output y;
  wire back;
  NAND2xp33_ASAP7_75t_R g1 (.A(a), .B(back), .Y(y));
  INVx2_ASAP7_75t_R g2 (.A(y), .Y(back));
endmodule
)"),
                           cells);
    });
    EXPECT_TRUE(contains(loop, "loop")) << loop;

    std::string unknown = error_of([&] {
        circuits::net_view(plain_case(R"(module m (a, y);
  input a;
  output y;
  INVx2_ASAP7_75t_R g1 (.A(a), .Y(y));
endmodule
)",
                                      "BUFx2_ASAP7_75t_R"),
                           cells);
    });
    EXPECT_TRUE(contains(unknown, "BUFx2_ASAP7_75t_R")) << unknown;

    std::string clash = error_of([&] {
        circuits::net_view(plain_case(R"(module m (a, y);
  input a;
  output y;
  INVx2_ASAP7_75t_R load_y_2 (.A(a), .Y(y));
endmodule
)"),
                           cells);
    });
    EXPECT_TRUE(contains(clash, "load cell load_y_2 of output y clashes")) << clash;
}

// transistor level

bool on_multiple(double time, double step)
{
    double cells = time / step;
    return std::abs(cells - std::round(cells)) < 1e-3;
}

struct PwlCorner {
    double time = 0;
    double level = 0;
};

// PWL corners of the source of input a, times in ps
std::vector<PwlCorner> input_corners(const std::string& deck)
{
    std::size_t start = deck.find("vin_a net_a 0 pwl(");
    std::size_t end = deck.find(")", start);
    if (start == std::string::npos || end == std::string::npos)
        throw std::runtime_error("no source of input a in the deck:\n" + deck);
    std::string text = deck.substr(start + 18, end - start - 18);
    std::replace(text.begin(), text.end(), '+', ' ');
    std::istringstream words(text);
    std::vector<PwlCorner> corners;
    for (std::string time, level; words >> time >> level;) {
        if (time.back() != 'p')
            throw std::runtime_error("corner time " + time + " is not in ps");
        corners.push_back({std::stod(time.substr(0, time.size() - 1)), std::stod(level)});
    }
    return corners;
}

std::vector<double> corner_times(const std::string& deck)
{
    std::vector<double> times;
    for (const PwlCorner& corner : input_corners(deck))
        times.push_back(corner.time);
    return times;
}

// crossings of a level by the PWL, interpolated between its corners
std::vector<session::Crossing> pwl_crossings(const std::vector<PwlCorner>& corners, double level)
{
    std::vector<session::Crossing> crossings;
    for (std::size_t i = 1; i < corners.size(); ++i) {
        const PwlCorner& from = corners[i - 1];
        const PwlCorner& to = corners[i];
        bool up = from.level < level && to.level >= level;
        bool down = from.level > level && to.level <= level;
        if (up || down)
            crossings.push_back({from.time + (level - from.level) * (to.time - from.time) / (to.level - from.level),
                                 up ? 1 : -1});
    }
    return crossings;
}

TEST(CircuitDeck, InverterChainDeckAndJobs)
{
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    circuits::Case source = circuits::read_case(circuit_cases / "inv_chain_r.toml");
    circuits::Circuit circuit = circuits::prepare_circuit(setup, source);

    std::string deck = circuits::case_job(circuit, 1.0).deck;
    EXPECT_EQ(deck.rfind("* circuit inv_chain_r", 0), 0u) << deck;
    EXPECT_TRUE(session::declared_alters(deck).empty());
    EXPECT_TRUE(contains(deck, "7nm_TT.pm")) << deck;
    EXPECT_TRUE(contains(deck, "netlists/INVx2_ASAP7_75t_R.sp\"")) << deck;
    EXPECT_TRUE(contains(deck, ".temp 25\n.options tnom=25\n")) << deck;
    EXPECT_TRUE(contains(deck, "xg_g1 ground supply net_a net_n1 INVx2_ASAP7_75t_R\n")) << deck;
    EXPECT_TRUE(contains(deck, "xg_g7 ground supply net_n6 net_y INVx2_ASAP7_75t_R\n")) << deck;
    EXPECT_TRUE(contains(deck, "xload_y ground supply net_y out_load_y INVx2_ASAP7_75t_R\n")) << deck;
    EXPECT_TRUE(contains(deck, "xload_y_2 ground supply out_load_y out_load_y_2 INVx2_ASAP7_75t_R\n")) << deck;
    EXPECT_FALSE(contains(deck, "xload_y_3")) << deck;
    EXPECT_FALSE(contains(deck, "v(out_load")) << deck;
    EXPECT_FALSE(contains(deck, "{")) << deck;

    // longer and shorter rows
    circuits::Case longer = source;
    longer.loads[0].stages = 3;
    std::string three = circuits::prepare_circuit(setup, longer).deck;
    EXPECT_TRUE(contains(three, "xload_y_3 ground supply out_load_y_2 out_load_y_3 INVx2_ASAP7_75t_R\n")) << three;
    circuits::Case single = source;
    single.loads[0].stages = 1;
    std::string refused = error_of([&] { circuits::prepare_circuit(setup, single); });
    EXPECT_TRUE(contains(refused, "load row of output y needs at least 2 stages, not 1")) << refused;

    double ramp = circuits::input_ramp(circuit, 5);
    EXPECT_NEAR(ramp, 6.25, 1e-12);
    const std::vector<circuits::Edge>& edges = source.stimulus("a").edges;
    for (double max_step : {1.0, 0.25, 0.1}) {
        SCOPED_TRACE(max_step);
        session::Job job = circuits::case_job(circuit, max_step);
        session::check_alters(job);
        EXPECT_TRUE(job.alters.empty());
        std::vector<double> corners = corner_times(job.deck);
        double shift = circuits::train_shift(circuit, max_step);
        EXPECT_LT(shift, 0.2);
        ASSERT_EQ(corners.size(), 2 * edges.size() + 1);
        for (std::size_t i = 1; i < corners.size(); ++i) {
            EXPECT_FALSE(on_multiple(corners[i], max_step)) << corners[i];
            EXPECT_FALSE(on_multiple(corners[i], 0.97 * max_step)) << corners[i];
        }
        EXPECT_NEAR(corners[1], edges[0].time + shift - ramp / 2, 1e-6);
        EXPECT_NEAR(corners.back(), edges.back().time + shift + ramp / 2, 1e-6);
        EXPECT_GE(job.stop, corners.back() + 20 * max_step);
        EXPECT_EQ(job.max_step, max_step);
        ASSERT_EQ(job.watches.size(), 8u);
        EXPECT_EQ(job.watches[3].vector, "v(net_n3)");
        EXPECT_EQ(job.watches[3].thresholds.size(), 3u);
    }

    // the settled run differs only in its source
    session::Job settled = circuits::settled_job(circuit, 100, 1.0);
    session::check_alters(settled);
    EXPECT_EQ(settled.deck.substr(0, settled.deck.find("vin_a")), deck.substr(0, deck.find("vin_a")));
    std::vector<double> corners = corner_times(settled.deck);
    ASSERT_EQ(corners.size(), 5u);
    EXPECT_GE(corners[1], 5.0);
    EXPECT_GE(corners[3], corners[2] + 100);
    EXPECT_GE(settled.stop, corners[4] + 100 + 20);
    EXPECT_EQ(settled.integrals.size(), 8u);
    EXPECT_EQ(settled.integrals[0].marks.size(), 3u);
}

TEST(CircuitDeck, CutRampsKeepTheirCrossings)
{
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    circuits::Circuit circuit = circuits::prepare_circuit(setup, circuits::read_case(circuit_cases / "inv_chain_r.toml"));
    double vdd = circuit.vdd;
    double ramp = circuits::input_ramp(circuit, 5);
    double slope = vdd / ramp;

    struct Train {
        std::string name;
        int initial = 0;
        std::vector<circuits::Edge> edges;
    };
    std::vector<Train> trains = {
        {"rising then falling", 0, {{50, 1}, {350, 0}, {650, 1}, {653, 0}, {953, 1}}},
        {"falling then rising", 1, {{50, 0}, {350, 1}, {650, 0}, {654.5, 1}, {954.5, 0}}},
        {"three edges", 0, {{50, 1}, {350, 0}, {650, 1}, {652, 0}, {654.5, 1}, {954.5, 0}}},
        {"four edges from the start", 1, {{50, 0}, {51, 1}, {53, 0}, {56, 1}}},
        {"pulse as wide as its ramp", 0, {{50, 1}, {56.25, 0}, {356.25, 1}}},
    };

    for (const Train& train : trains) {
        circuit.source.stimuli[0].initial = train.initial;
        circuit.source.stimuli[0].edges = train.edges;
        for (double max_step : {1.0, 0.25}) {
            SCOPED_TRACE(train.name + " at " + number(max_step) + " ps");
            session::Job job = circuits::case_job(circuit, max_step);
            double shift = circuits::train_shift(circuit, max_step);
            std::vector<PwlCorner> corners = input_corners(job.deck);
            ASSERT_GE(corners.size(), 2u);
            EXPECT_EQ(corners.front().time, 0);
            EXPECT_EQ(corners.front().level, train.initial * vdd);

            // each segment is flat or a part of a full ramp, and no corner lies on the step grid
            for (std::size_t i = 1; i < corners.size(); ++i) {
                double rate = (corners[i].level - corners[i - 1].level) / (corners[i].time - corners[i - 1].time);
                EXPECT_GT(corners[i].time, corners[i - 1].time) << "corner " << i;
                EXPECT_TRUE(std::abs(rate) < 1e-9 || std::abs(std::abs(rate) - slope) < 1e-6 * slope)
                    << "corner " << i << " at " << corners[i].time << " ps: " << rate << " V/ps";
                EXPECT_GE(corners[i].level, 0);
                EXPECT_LE(corners[i].level, vdd);
                EXPECT_FALSE(on_multiple(corners[i].time, max_step)) << corners[i].time;
                EXPECT_FALSE(on_multiple(corners[i].time, 0.97 * max_step)) << corners[i].time;
            }
            EXPECT_GE(corners[1].time, 5.0);

            // every 50% crossing on its edge's time
            std::vector<session::Crossing> crossings = pwl_crossings(corners, vdd / 2);
            ASSERT_EQ(crossings.size(), train.edges.size());
            for (std::size_t i = 0; i < crossings.size(); ++i) {
                EXPECT_NEAR(crossings[i].time - shift, train.edges[i].time, 1e-6) << "edge " << i;
                EXPECT_EQ(crossings[i].direction, train.edges[i].level ? 1 : -1) << "edge " << i;
            }

            // a cut pulse turns back where the two ramps meet, short of the rail
            for (std::size_t i = 1; i < train.edges.size(); ++i) {
                double gap = train.edges[i].time - train.edges[i - 1].time;
                if (gap >= ramp)
                    continue;
                double middle = (train.edges[i].time + train.edges[i - 1].time) / 2 + shift;
                double turn = vdd / 2 * (1 + (train.edges[i - 1].level ? 1 : -1) * gap / ramp);
                auto corner = std::find_if(corners.begin(), corners.end(),
                                           [&](const PwlCorner& c) { return std::abs(c.time - middle) < 1e-6; });
                ASSERT_NE(corner, corners.end()) << "no corner between the edges at " << train.edges[i - 1].time
                                                 << " and " << train.edges[i].time << " ps";
                EXPECT_NEAR(corner->level, turn, 1e-9);
                EXPECT_GT(corner->level, 0);
                EXPECT_LT(corner->level, vdd);
            }
        }
    }
}

TEST(CircuitDeck, BadRampsAreRefused)
{
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    circuits::Case source = circuits::read_case(circuit_cases / "inv_chain_r.toml");

    circuits::Case early = source;
    early.stimuli[0].edges.front().time = 6;
    circuits::Circuit circuit = circuits::prepare_circuit(setup, early);
    std::string message = error_of([&] { circuits::case_job(circuit, 1.0); });
    EXPECT_TRUE(contains(message, "before 5 ps")) << message;

    circuit.source.stimuli[0].edges = {{50, 1}, {50, 0}};
    message = error_of([&] { circuits::case_job(circuit, 1.0); });
    EXPECT_TRUE(contains(message, "does not follow")) << message;

    circuit.source.stimuli[0].edges = {{50, 1}, {53, 1}};
    message = error_of([&] { circuits::case_job(circuit, 1.0); });
    EXPECT_TRUE(contains(message, "does not change its level")) << message;
}

// the 10% and 90% crossings of one net, measured by the ngspice program
struct ProgramSlews {
    double rise = 0;
    double fall = 0;
};

ProgramSlews program_chain_slews(const measure::Setup& setup, const fs::path& folder, int stage)
{
    std::string cell = "INVx2_ASAP7_75t_R";
    fs::path netlist = kit::write_netlist(kit::spice_netlist(setup.location, setup.kit, "R"), cell, folder / "netlists");
    std::vector<std::string> ports = measure::subckt_ports(slurp(netlist), cell);

    auto stage_line = [&](const std::string& name, const std::string& in, const std::string& out) {
        std::map<std::string, std::string> nodes = {{"VSS", "0"}, {"VDD", "vdd"}, {"A", in}, {"Y", out}};
        std::string line = name;
        for (const std::string& port : ports)
            line += " " + nodes.at(port);
        return line + " " + cell + "\n";
    };

    std::ostringstream deck;
    deck << "* seven INVx2_ASAP7_75t_R stages and their load row\n"
         << ".include \"" << kit::model_card(setup.location, setup.kit, setup.corner.process).string() << "\"\n"
         << ".include \"" << fs::absolute(netlist).string() << "\"\n"
         << ".temp 25\n.options tnom=25\n"
         << "vdd vdd 0 0.7\n"
         << "va s0 0 pwl(0 0 20.0137p 0 26.2637p 0.7 320.0137p 0.7 326.2637p 0)\n";
    for (int i = 1; i <= 7; ++i)
        deck << stage_line("xs" + std::to_string(i), "s" + std::to_string(i - 1), "s" + std::to_string(i));
    deck << stage_line("xload", "s7", "sl") << stage_line("xload_2", "sl", "sl2");
    std::string node = "v(s" + std::to_string(stage) + ")";
    deck << ".control\n"
         << "tran 0.25p 640p 0 0.25p\n"
         << "meas tran rising trig " << node << " val=0.07 rise=1 targ " << node << " val=0.63 rise=1\n"
         << "meas tran falling trig " << node << " val=0.63 fall=1 targ " << node << " val=0.07 fall=1\n"
         << ".endc\n.end\n";

    std::string transcript = run_program(setup, folder, "chain", deck.str());
    return {printed(transcript, "rising") * 1e12, printed(transcript, "falling") * 1e12};
}

class CircuitSettled : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        folder = std::make_unique<ScratchFolder>("cuvol-circuits");
        setup = ci_setup(folder->path() / "build");
        try {
            circuit = circuits::prepare_circuit(setup, circuits::read_case(circuit_cases / "inv_chain_r.toml"));
            slews = circuits::settled_slews(setup, {circuit}, CUVOL_EXECUTABLE).front();
        } catch (const std::exception& failure) {
            run_failure = failure.what();
        }
    }

    static void TearDownTestSuite() { folder.reset(); }

    void SetUp() override { ASSERT_TRUE(run_failure.empty()) << run_failure; }

    static const circuits::NetSlew& slew_of(const std::string& net)
    {
        for (const circuits::NetSlew& slew : slews) {
            if (slew.net == net)
                return slew;
        }
        throw std::runtime_error("no settled slew of " + net);
    }

    inline static std::unique_ptr<ScratchFolder> folder;
    inline static measure::Setup setup;
    inline static circuits::Circuit circuit;
    inline static std::vector<circuits::NetSlew> slews;
    inline static std::string run_failure;
};

TEST_F(CircuitSettled, EveryNetRisesAndFalls)
{
    ASSERT_EQ(slews.size(), 8u);
    for (const circuits::NetSlew& slew : slews) {
        SCOPED_TRACE(slew.net);
        EXPECT_EQ(slew.input, "a");
        EXPECT_GT(slew.rise, 2);
        EXPECT_LT(slew.rise, 20);
        EXPECT_GT(slew.fall, 2);
        EXPECT_LT(slew.fall, 20);
    }

    // the input is the stimulus ramp itself
    EXPECT_NEAR(slew_of("a").rise, 5, 0.05);
    EXPECT_NEAR(slew_of("a").fall, 5, 0.05);
}

TEST_F(CircuitSettled, InnerNetAgreesWithTheNgspiceProgram)
{
    ScratchFolder own;
    ProgramSlews program = program_chain_slews(setup, own.path(), 3);
    const circuits::NetSlew& n3 = slew_of("n3");
    EXPECT_NEAR(n3.rise, program.rise, 0.02 * program.rise);
    EXPECT_NEAR(n3.fall, program.fall, 0.02 * program.fall);
}

TEST_F(CircuitSettled, ShortWindowIsNotSettledAndDoubles)
{
    session::Job job = circuits::settled_job(circuit, 8, setup.max_step);
    std::vector<session::Result> results = session::run_jobs({job}, measure::pool_options(setup, CUVOL_EXECUTABLE));
    ASSERT_EQ(results.size(), 1u);
    circuits::SettledMeasure early = circuits::measure_settled(circuit, 8, setup.max_step, results[0]);
    EXPECT_FALSE(early.settled);
    EXPECT_TRUE(contains(early.problem, "net ")) << early.problem;

    std::vector<circuits::NetSlew> doubled =
        circuits::settled_slews(setup, {circuit}, CUVOL_EXECUTABLE, std::vector<double>{25}).front();
    ASSERT_EQ(doubled.size(), slews.size());
    for (std::size_t i = 0; i < slews.size(); ++i) {
        EXPECT_NEAR(doubled[i].rise, slews[i].rise, 0.02) << slews[i].net;
        EXPECT_NEAR(doubled[i].fall, slews[i].fall, 0.02) << slews[i].net;
    }

    // a run that failed gives no slews
    session::Result failed;
    failed.failure = "Timestep too small";
    std::string message = error_of([&] { circuits::measure_settled(circuit, 100, setup.max_step, failed); });
    EXPECT_TRUE(contains(message, "Timestep too small")) << message;
}

}

TEST_F(CircuitSettled, MissedCrossingNamesTheNet)
{
    double window = circuits::first_window(circuit);
    session::Job job = circuits::settled_job(circuit, window, setup.max_step);
    std::vector<session::Result> results = session::run_jobs({job}, measure::pool_options(setup, CUVOL_EXECUTABLE));
    ASSERT_EQ(results.size(), 1u);
    ASSERT_TRUE(circuits::measure_settled(circuit, window, setup.max_step, results[0]).settled);

    double upper = circuit.header.slew_upper_rise / 100 * circuit.vdd;
    session::Result cut = results[0];
    bool found = false;
    for (session::Trace& trace : cut.traces) {
        if (trace.vector == "v(net_n3)" && std::abs(trace.threshold - upper) < 1e-12) {
            trace.crossings.erase(trace.crossings.begin());
            found = true;
        }
    }
    ASSERT_TRUE(found);
    std::string message = error_of([&] { circuits::measure_settled(circuit, window, setup.max_step, cut); });
    EXPECT_TRUE(contains(message, "net n3 misses its upper slew threshold")) << message;

    session::Result glitch = results[0];
    for (session::Trace& trace : glitch.traces) {
        if (trace.vector == "v(net_n5)" && std::abs(trace.threshold - circuits::middle_threshold(circuit)) < 1e-12)
            trace.crossings.push_back(trace.crossings.back());
    }
    message = error_of([&] { circuits::measure_settled(circuit, window, setup.max_step, glitch); });
    EXPECT_TRUE(contains(message, "net n5 crosses VDD/2 2 times")) << message;
}

TEST(CircuitTransistors, InputsOfANandTakeTurns)
{
    ScratchFolder folder;
    spill(folder.path() / "nand.v", R"(module nand (a, b, y);
  input a, b;
  output y;
  NAND2xp33_ASAP7_75t_R g1 (.A(a), .B(b), .Y(y));
endmodule
)");
    spill(folder.path() / "nand.toml", R"(verilog = "nand.v"
top = "nand"

[inputs.a]
slew_ps = 5.0
initial = 1
edges = [[50, 0]]

[inputs.b]
slew_ps = 10.0
initial = 1
edges = [[50, 0]]

[outputs.y]
load_cell = "INVx2_ASAP7_75t_R"
load_pin = "A"
load_stages = 2
)");
    measure::Setup setup = ci_setup(folder.path() / "build");
    circuits::Circuit circuit = circuits::prepare_circuit(setup, circuits::read_case(folder.path() / "nand.toml"));
    std::vector<circuits::NetSlew> slews = circuits::settled_slews(setup, {circuit}, CUVOL_EXECUTABLE).front();

    std::map<std::string, circuits::NetSlew> found;
    for (const circuits::NetSlew& slew : slews)
        found[slew.net + " from " + slew.input] = slew;
    ASSERT_EQ(found.size(), 4u);
    EXPECT_NEAR(found.at("a from a").rise, 5, 0.05);
    EXPECT_NEAR(found.at("b from b").fall, 10, 0.05);
    for (std::string input : {"a", "b"}) {
        const circuits::NetSlew& y = found.at("y from " + input);
        EXPECT_GT(y.rise, 3) << input;
        EXPECT_LT(y.rise, 60) << input;
        EXPECT_GT(y.fall, 3) << input;
        EXPECT_LT(y.fall, 60) << input;
    }
}

TEST(CircuitTransistors, NarrowPulseDiesInsideTheChain)
{
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    circuits::Case source = circuits::read_case(circuit_cases / "inv_chain_r.toml");
    source.stimuli[0].edges = {{50, 1}, {350, 0}, {650, 1}, {664, 0}, {964, 1}, {975, 0}};
    circuits::Circuit circuit = circuits::prepare_circuit(setup, source);

    const double max_step = 0.25;
    session::Job job = circuits::case_job(circuit, max_step);
    std::vector<session::Result> results = session::run_jobs({job}, measure::pool_options(setup, CUVOL_EXECUTABLE));
    ASSERT_EQ(results.size(), 1u);
    std::vector<circuits::NetTrace> traces = circuits::case_traces(circuit, max_step, results[0]);
    ASSERT_EQ(traces.size(), 8u);

    // the input crossings come back in the case's own time
    ASSERT_EQ(traces[0].net, "a");
    ASSERT_EQ(traces[0].crossings.size(), 6u);
    for (std::size_t i = 0; i < 6; ++i) {
        EXPECT_NEAR(traces[0].crossings[i].time, source.stimuli[0].edges[i].time, 0.01);
        EXPECT_EQ(traces[0].crossings[i].direction, source.stimuli[0].edges[i].level ? 1 : -1);
    }

    // the 14 ps pulse reaches y, the 11 ps pulse dies after the fifth stage
    std::map<std::string, std::size_t> counts;
    for (const circuits::NetTrace& trace : traces)
        counts[trace.net] = trace.crossings.size();
    std::map<std::string, std::size_t> expected = {{"a", 6},  {"n1", 6}, {"n2", 6}, {"n3", 6},
                                                   {"n4", 6},  {"n5", 6}, {"n6", 4}, {"y", 4}};
    EXPECT_EQ(counts, expected);
    EXPECT_EQ(traces.back().crossings.back().direction, 1);
}

TEST(CircuitTransistors, CutPulsesCrossOnTheirTimes)
{
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    circuits::Case source = circuits::read_case(circuit_cases / "inv_chain_r.toml");
    source.stimuli[0].edges = {{50, 1}, {350, 0}, {650, 1}, {654, 0}, {954, 1}, {957.5, 0}, {960, 1}, {1260, 0}};
    circuits::Circuit circuit = circuits::prepare_circuit(setup, source);

    const double max_step = 0.25;
    session::Job job = circuits::case_job(circuit, max_step);
    std::vector<session::Result> results = session::run_jobs({job}, measure::pool_options(setup, CUVOL_EXECUTABLE));
    ASSERT_EQ(results.size(), 1u);
    std::vector<circuits::NetTrace> traces = circuits::case_traces(circuit, max_step, results[0]);
    ASSERT_FALSE(traces.empty());
    ASSERT_EQ(traces[0].net, "a");

    const std::vector<circuits::Edge>& edges = source.stimuli[0].edges;
    ASSERT_EQ(traces[0].crossings.size(), edges.size());
    for (std::size_t i = 0; i < edges.size(); ++i) {
        EXPECT_NEAR(traces[0].crossings[i].time, edges[i].time, 0.01) << "edge " << i;
        EXPECT_EQ(traces[0].crossings[i].direction, edges[i].level ? 1 : -1) << "edge " << i;
    }

    // cut pulses turn back where their ramps meet
    double vdd = circuit.vdd;
    double ramp = circuits::input_ramp(circuit, 5);
    ASSERT_EQ(traces[0].segments.size(), edges.size() + 1);
    EXPECT_NEAR(traces[0].segments[3].maximum, vdd / 2 * (1 + 4 / ramp), 0.001 * vdd);
    EXPECT_NEAR(traces[0].segments[5].maximum, vdd / 2 * (1 + 3.5 / ramp), 0.001 * vdd);
    EXPECT_NEAR(traces[0].segments[6].minimum, vdd / 2 * (1 - 2.5 / ramp), 0.001 * vdd);
}
