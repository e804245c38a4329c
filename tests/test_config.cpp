#include <gtest/gtest.h>

#include "measure/config.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;

const std::string complete = R"(kit = "asap7"

[corner]
name = "tt"
process = "tt"
vdd = 0.7
temperature = 25

[settled]
cells = ["INVx2_ASAP7_75t_R"]
max_step_ps = 1.0

[settled.added.INVx2_ASAP7_75t_R]
slews = [240.0]
loads = [69.12, 0.72]

[workers]
cell = "INVx2_ASAP7_75t_R"
runs = 6
)";

}

TEST(Config, ReadsCornerCellsAndAddedPoints)
{
    ScratchFolder folder;
    spill(folder.path() / "ci.toml", complete);
    measure::Config config = measure::read_config(folder.path() / "ci.toml");

    EXPECT_EQ(config.kit, "asap7");
    EXPECT_EQ(config.corner.name, "tt");
    EXPECT_DOUBLE_EQ(config.corner.vdd, 0.7);
    EXPECT_DOUBLE_EQ(config.corner.temperature, 25);
    ASSERT_EQ(config.settled_cells.size(), 1u);
    EXPECT_DOUBLE_EQ(config.settled_max_step, 1.0);
    const measure::AddedPoints& added = config.added.at("INVx2_ASAP7_75t_R");
    EXPECT_EQ(added.slews, std::vector<double>({240.0}));
    EXPECT_EQ(added.loads, std::vector<double>({69.12, 0.72}));
    EXPECT_EQ(config.workers_runs, 6);
}

TEST(Config, MissingOrGarbledEntriesFail)
{
    ScratchFolder folder;

    std::string no_step = complete;
    no_step.replace(no_step.find("max_step_ps = 1.0"), 17, "");
    spill(folder.path() / "no_step.toml", no_step);
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(folder.path() / "no_step.toml"); }), "settled.max_step_ps"));

    std::string text_load = complete;
    text_load.replace(text_load.find("69.12"), 5, "\"69\"");
    spill(folder.path() / "text_load.toml", text_load);
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(folder.path() / "text_load.toml"); }), "non-number"));

    spill(folder.path() / "garbled.toml", complete.substr(0, complete.find("[settled]") + 5));
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(folder.path() / "garbled.toml"); }), "garbled.toml"));

    EXPECT_TRUE(contains(error_of([&] { measure::read_config(folder.path() / "absent.toml"); }), "absent.toml"));
}

TEST(Config, ProjectConfigurationsLoad)
{
    for (const char* name : {"ci.toml", "release.toml"}) {
        measure::Config config = measure::read_config(std::filesystem::path(CUVOL_SOURCE_DIR) / "config" / name);
        EXPECT_FALSE(config.settled_cells.empty()) << name;
        EXPECT_EQ(config.kit, "asap7") << name;
    }
}

TEST(Config, DevicesAreListedByName)
{
    ScratchFolder folder;
    spill(folder.path() / "devices.toml", complete + "\n[devices]\nnames = [\"nmos_rvt\", \"pmos_rvt\"]\n");
    measure::Config config = measure::read_config(folder.path() / "devices.toml");
    EXPECT_EQ(config.devices, std::vector<std::string>({"nmos_rvt", "pmos_rvt"}));

    spill(folder.path() / "none.toml", complete);
    EXPECT_TRUE(measure::read_config(folder.path() / "none.toml").devices.empty());

    spill(folder.path() / "empty.toml", complete + "\n[devices]\nnames = []\n");
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(folder.path() / "empty.toml"); }), "lists no devices.names"));

    spill(folder.path() / "number.toml", complete + "\n[devices]\nnames = [\"nmos_rvt\", 7]\n");
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(folder.path() / "number.toml"); }), "non-string"));
}

TEST(Config, CiHoldsTheRvtDevicesAndReleaseAllSix)
{
    const std::filesystem::path folder = std::filesystem::path(CUVOL_SOURCE_DIR) / "config";
    EXPECT_EQ(measure::read_config(folder / "ci.toml").devices, std::vector<std::string>({"nmos_rvt", "pmos_rvt"}));
    EXPECT_EQ(measure::read_config(folder / "release.toml").devices.size(), 6u);
}

namespace {

const std::string delay_section = R"(
[delayfn]
cells = ["INVx2_ASAP7_75t_R"]
receivers = ["NAND2xp33_ASAP7_75t_R"]
max_step_ps = 0.25
driver_slew_ps = 10.0
slews_ps = [3.0, 8.7, 25.0]

whole_receivers = 1

[delayfn.load_receivers]
INVx2_ASAP7_75t_R = [1, 2, 4]
)";

}

TEST(Config, DelayFunctionGridIsRead)
{
    ScratchFolder folder;
    spill(folder.path() / "delay.toml", complete + delay_section);
    measure::Config config = measure::read_config(folder.path() / "delay.toml");
    const measure::DelayFunctionConfig& delay = config.delay_functions;
    EXPECT_EQ(delay.cells, std::vector<std::string>({"INVx2_ASAP7_75t_R"}));
    EXPECT_EQ(delay.receivers, std::vector<std::string>({"NAND2xp33_ASAP7_75t_R"}));
    EXPECT_DOUBLE_EQ(delay.max_step, 0.25);
    EXPECT_EQ(delay.slews, std::vector<double>({3.0, 8.7, 25.0}));
    EXPECT_EQ(delay.load_receivers.at("INVx2_ASAP7_75t_R"), std::vector<double>({1, 2, 4}));
    EXPECT_EQ(delay.whole_receivers, 1);
    EXPECT_EQ(delay.held_out_seed, 2u);
}

TEST(Config, HeldOutSeedIsReadAndRefusedOutsideItsRange)
{
    ScratchFolder folder;
    auto with = [&](const std::string& seed) {
        std::string text = complete + delay_section;
        text.replace(text.find("max_step_ps = 0.25"), 18, "max_step_ps = 0.25\nheld_out_seed = " + seed);
        spill(folder.path() / "seed.toml", text);
        return folder.path() / "seed.toml";
    };
    EXPECT_EQ(measure::read_config(with("7")).delay_functions.held_out_seed, 7u);
    EXPECT_EQ(measure::read_config(with("2147483647")).delay_functions.held_out_seed, 2147483647u);
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(with("-1")); }), "held_out_seed"));
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(with("2147483648")); }), "held_out_seed"));
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(with("\"two\"")); }), "held_out_seed"));
}

TEST(Config, DelayFunctionGridThatDoesNotIncreaseOrLacksALoadAxisFails)
{
    ScratchFolder folder;
    auto fails = [&](const std::string& from, const std::string& to, const std::string& expected) {
        std::string text = complete + delay_section;
        text.replace(text.find(from), from.size(), to);
        spill(folder.path() / "bad.toml", text);
        std::string message = error_of([&] { measure::read_config(folder.path() / "bad.toml"); });
        EXPECT_TRUE(contains(message, expected)) << message;
    };
    fails("[3.0, 8.7, 25.0]", "[3.0, 25.0, 8.7]", "strictly increasing");
    fails("[3.0, 8.7, 25.0]", "[3.0]", "two values at least");
    fails("[1, 2, 4]", "[0, 2, 4]", "positive");
    fails("[1, 2, 4]", "[0.999, 2, 4]", "below one receiver");
    fails("INVx2_ASAP7_75t_R = [1", "NAND2xp33_ASAP7_75t_R = [1", "delayfn.load_receivers.INVx2_ASAP7_75t_R");
    fails("whole_receivers = 1", "whole_receivers = 0", "whole_receivers");
    fails("whole_receivers = 1", "whole_receivers = 1.5", "whole_receivers");
    fails("whole_receivers = 1", "", "whole_receivers");
    fails("max_step_ps = 0.25", "max_step_ps = 0.0", "must be positive");
}

TEST(Config, CircuitStepsRunCoarsestFirst)
{
    ScratchFolder folder;
    std::string circuits = "\n[circuits]\ncases = [\"inv_chain_r\"]\nsteps_ps = [0.25, 0.125]\nedges = [\"inv_chain_r/g5\"]\n";
    spill(folder.path() / "circuits.toml", complete + circuits);
    measure::Config config = measure::read_config(folder.path() / "circuits.toml");
    EXPECT_EQ(config.circuits.cases, std::vector<std::string>({"inv_chain_r"}));
    EXPECT_EQ(config.circuits.steps, std::vector<double>({0.25, 0.125}));
    EXPECT_EQ(config.circuits.edges, std::vector<std::string>({"inv_chain_r/g5"}));

    spill(folder.path() / "rising.toml", complete + "\n[circuits]\ncases = [\"inv_chain_r\"]\nsteps_ps = [0.125, 0.25]\n");
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(folder.path() / "rising.toml"); }), "strictly decreasing"));
    spill(folder.path() / "zero.toml", complete + "\n[circuits]\ncases = [\"inv_chain_r\"]\nsteps_ps = [0.25, 0]\n");
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(folder.path() / "zero.toml"); }), "strictly decreasing"));
    spill(folder.path() / "none.toml", complete + "\n[circuits]\ncases = [\"inv_chain_r\"]\nsteps_ps = []\n");
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(folder.path() / "none.toml"); }), "circuits.steps_ps"));
    spill(folder.path() / "stage.toml",
          complete + "\n[circuits]\ncases = [\"inv_chain_r\"]\nsteps_ps = [0.25]\nedges = [\"g5\"]\n");
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(folder.path() / "stage.toml"); }), "CASE/INSTANCE"));
    spill(folder.path() / "cases.toml", complete + "\n[circuits]\nsteps_ps = [0.25]\n");
    EXPECT_TRUE(contains(error_of([&] { measure::read_config(folder.path() / "cases.toml"); }), "circuits.cases"));

    EXPECT_TRUE(measure::read_config(std::filesystem::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml").circuits.steps.size() > 0);
}
