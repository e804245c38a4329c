#include <gtest/gtest.h>

#include <functional>
#include <vector>

#include "check/device_check.h"
#include "devices/device.h"
#include "devices/sweep.h"
#include "devices/table.h"
#include "error.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;

const std::string prefix = "devices:nmos_rvt/";

check::Comparison compared(double vgs, double vds, double table, double direct, int fins = 1)
{
    return {{vgs, vds, fins}, table, direct};
}

// one point of each item, every table value on its direct value
check::DeviceComparisons agreeing()
{
    check::DeviceComparisons comparisons;
    comparisons.current = {compared(0.5, 0.4, 0.02, 0.02), compared(0.3, 0, 3e-9, 3e-9)};
    comparisons.fins = {compared(0.5, 0.4, 0.06, 0.06, 3)};
    comparisons.capacitance = {compared(0.5, 0, 0.05, 0.05)};
    return comparisons;
}

const check::Item& item_of(const std::vector<check::Item>& items, const std::string& key)
{
    for (const check::Item& item : items) {
        if (item.key == prefix + key)
            return item;
    }
    throw std::runtime_error("no item " + prefix + key);
}

using Pick = std::function<check::Comparison&(check::DeviceComparisons&)>;

// whether the item passes with the picked comparison's table value moved; the other three must pass
bool passes(const std::string& key, const Pick& pick, double table)
{
    check::DeviceComparisons comparisons = agreeing();
    pick(comparisons).table = table;
    std::vector<check::Item> items = check::device_items("nmos_rvt", comparisons);
    EXPECT_EQ(items.size(), 4u);
    for (const check::Item& item : items) {
        if (item.key != prefix + key) {
            EXPECT_TRUE(item.pass) << item.key << " " << item.figure;
        }
    }
    return item_of(items, key).pass;
}

check::Comparison& conducting(check::DeviceComparisons& comparisons)
{
    return comparisons.current[0];
}

check::Comparison& leaking(check::DeviceComparisons& comparisons)
{
    return comparisons.current[1];
}

check::Comparison& several_fins(check::DeviceComparisons& comparisons)
{
    return comparisons.fins[0];
}

check::Comparison& gate(check::DeviceComparisons& comparisons)
{
    return comparisons.capacitance[0];
}

devices::DeviceTables standard_tables()
{
    devices::Grid grid = devices::standard_grid(0.7);
    std::vector<double> currents;
    for (double vgs : grid.gate) {
        for (double vds : grid.drain)
            currents.push_back(1e-9 + vgs * vgs * vds);
    }
    std::vector<double> capacitances;
    for (double vgs : grid.gate) {
        for (double vds : grid.capacitance_drains)
            capacitances.push_back(0.04 + 0.03 * vgs - 0.01 * vds);
    }

    devices::DeviceTables tables;
    tables.device = "nmos_rvt";
    tables.kit = "asap7";
    tables.corner = {"tt", "tt", 0.7, 25};
    tables.length_nm = devices::length_nm;
    tables.frequency = devices::capacitance_frequency;
    tables.drain_current = devices::Table(grid.gate, grid.drain, currents, devices::Scale::logarithmic);
    tables.gate_capacitance = devices::Table(grid.gate, grid.capacitance_drains, capacitances, devices::Scale::linear);
    return tables;
}

bool same_points(const std::vector<check::BiasPoint>& a, const std::vector<check::BiasPoint>& b)
{
    if (a.size() != b.size())
        return false;
    for (std::size_t i = 0; i < a.size(); ++i) {
        if (a[i].vgs != b[i].vgs || a[i].vds != b[i].vds || a[i].fins != b[i].fins)
            return false;
    }
    return true;
}

}

// items of the device check

TEST(DeviceItems, AgreeingTablesPassEveryItem)
{
    std::vector<check::Item> items = check::device_items("nmos_rvt", agreeing());
    ASSERT_EQ(items.size(), 4u);
    for (const char* key : {"id", "id-vds0", "id-fins", "cgg"}) {
        const check::Item& item = item_of(items, key);
        EXPECT_TRUE(item.pass) << key;
        EXPECT_EQ(item.figure, 0) << key;
    }
    EXPECT_EQ(item_of(items, "id").unit, "%");
    EXPECT_EQ(item_of(items, "id").bound, 2.0);
    EXPECT_EQ(item_of(items, "id-vds0").unit, "pA");
    EXPECT_EQ(item_of(items, "id-vds0").bound, 1.0);
}

TEST(DeviceItems, DrainCurrentJustPastTwoPercentFails)
{
    EXPECT_FALSE(passes("id", conducting, 0.02 * 1.0201));
    EXPECT_TRUE(passes("id", conducting, 0.02 * 1.0199));
    EXPECT_FALSE(passes("id", conducting, 0.02 * 0.9799));
    EXPECT_TRUE(passes("id", conducting, 0.02 * 0.9801));
}

TEST(DeviceItems, LeakageJustPastOnePicoampereFails)
{
    EXPECT_FALSE(passes("id-vds0", leaking, 3e-9 + 1.01e-9));
    EXPECT_TRUE(passes("id-vds0", leaking, 3e-9 + 0.99e-9));
    EXPECT_FALSE(passes("id-vds0", leaking, 3e-9 - 1.01e-9));
    EXPECT_TRUE(passes("id-vds0", leaking, 3e-9 - 0.99e-9));
}

TEST(DeviceItems, SeveralFinsJustPastTwoPercentFails)
{
    EXPECT_FALSE(passes("id-fins", several_fins, 0.06 * 1.0201));
    EXPECT_TRUE(passes("id-fins", several_fins, 0.06 * 1.0199));
}

TEST(DeviceItems, GateCapacitanceJustPastTwoPercentFails)
{
    EXPECT_FALSE(passes("cgg", gate, 0.05 * 0.9799));
    EXPECT_TRUE(passes("cgg", gate, 0.05 * 0.9801));
}

TEST(DeviceItems, WorstPointInBothOrders)
{
    check::Comparison small = compared(0.3, 0.2, 0.0201, 0.02);
    check::Comparison large = compared(0.6, 0.4, 0.02955, 0.03);
    check::Comparison quiet = compared(0.2, 0, 2.2e-9, 2e-9);
    check::Comparison loud = compared(0.65, 0, 1.3e-9, 2e-9);

    for (bool swapped : {false, true}) {
        check::DeviceComparisons comparisons = agreeing();
        comparisons.current = swapped ? std::vector<check::Comparison>{large, small, loud, quiet}
                                      : std::vector<check::Comparison>{small, large, quiet, loud};
        std::vector<check::Item> items = check::device_items("nmos_rvt", comparisons);

        const check::Item& id = item_of(items, "id");
        EXPECT_NEAR(id.figure, 1.5, 1e-9) << swapped;
        EXPECT_TRUE(contains(id.note, "2 points")) << id.note;
        EXPECT_TRUE(contains(id.note, "vgs=0.6000 vds=0.4000")) << id.note;

        const check::Item& leakage = item_of(items, "id-vds0");
        EXPECT_NEAR(leakage.figure, 0.7, 1e-9) << swapped;
        EXPECT_TRUE(contains(leakage.note, "vgs=0.6500 vds=0.0000")) << leakage.note;
    }
}

TEST(DeviceItems, OnlyZeroDrainVoltageIsJudgedAbsolutely)
{
    check::DeviceComparisons comparisons = agreeing();
    comparisons.current.push_back(compared(0.3, 0.0005, 1.5e-9, 1e-9));
    std::vector<check::Item> items = check::device_items("nmos_rvt", comparisons);
    EXPECT_FALSE(item_of(items, "id").pass);
    EXPECT_NEAR(item_of(items, "id").figure, 50, 1e-6);
    EXPECT_TRUE(item_of(items, "id-vds0").pass);
    EXPECT_TRUE(contains(item_of(items, "id-vds0").note, "vgs=0.3000 vds=0.0000")) << item_of(items, "id-vds0").note;
}

TEST(DeviceItems, EmptyListsFail)
{
    check::DeviceComparisons comparisons = agreeing();
    comparisons.fins.clear();
    EXPECT_TRUE(contains(error_of([&] { check::device_items("nmos_rvt", comparisons); }), "id-fins"));

    comparisons = agreeing();
    comparisons.capacitance.clear();
    EXPECT_TRUE(contains(error_of([&] { check::device_items("nmos_rvt", comparisons); }), "cgg"));

    comparisons = agreeing();
    comparisons.current.pop_back();
    EXPECT_TRUE(contains(error_of([&] { check::device_items("nmos_rvt", comparisons); }), "id-vds0"));

    comparisons = agreeing();
    comparisons.current.erase(comparisons.current.begin());
    EXPECT_TRUE(contains(error_of([&] { check::device_items("nmos_rvt", comparisons); }), "/id:"));
}

TEST(DeviceItems, ZeroDirectValueFailsOnlyWhereRelative)
{
    check::DeviceComparisons comparisons = agreeing();
    conducting(comparisons).direct = 0;
    EXPECT_TRUE(contains(error_of([&] { check::device_items("nmos_rvt", comparisons); }), "no drain current"));

    comparisons = agreeing();
    several_fins(comparisons).direct = 0;
    EXPECT_TRUE(contains(error_of([&] { check::device_items("nmos_rvt", comparisons); }), "no drain current"));

    comparisons = agreeing();
    gate(comparisons).direct = 0;
    EXPECT_TRUE(contains(error_of([&] { check::device_items("nmos_rvt", comparisons); }), "no gate capacitance"));

    comparisons = agreeing();
    leaking(comparisons) = compared(0.3, 0, 0.5e-9, 0);
    EXPECT_TRUE(item_of(check::device_items("nmos_rvt", comparisons), "id-vds0").pass);
}

// points of the device check

TEST(DevicePoints, StandardGridPointsCoverTheLastIntervals)
{
    devices::DeviceTables tables = standard_tables();
    check::DevicePoints points = check::device_points(tables, 1);
    const std::vector<double>& gate = tables.drain_current.gate();
    const std::vector<double>& drain = tables.drain_current.drain();
    double last_gate = gate[gate.size() - 2];
    double last_drain = drain[drain.size() - 2];

    ASSERT_EQ(points.current.size(), 200u);
    int in_last = 0;
    int at_zero = 0;
    for (const check::BiasPoint& bias : points.current) {
        EXPECT_EQ(bias.fins, 1);
        EXPECT_NO_THROW(tables.current(bias.vgs, bias.vds, bias.fins)) << bias.vgs << " " << bias.vds;
        if (bias.vgs >= last_gate || bias.vds >= last_drain)
            ++in_last;
        if (bias.vds == 0)
            ++at_zero;
    }
    EXPECT_GE(in_last, 100);
    EXPECT_EQ(at_zero, 10);

    ASSERT_EQ(points.fins.size(), 10u);
    for (const check::BiasPoint& bias : points.fins) {
        EXPECT_GT(bias.fins, 1);
        EXPECT_NO_THROW(tables.current(bias.vgs, bias.vds, bias.fins)) << bias.vgs << " " << bias.vds;
    }

    ASSERT_EQ(points.capacitance.size(), 20u);
    int in_last_gate = 0;
    for (const check::BiasPoint& bias : points.capacitance) {
        EXPECT_EQ(bias.fins, 1);
        EXPECT_NO_THROW(tables.capacitance(bias.vgs, bias.vds, bias.fins)) << bias.vgs << " " << bias.vds;
        EXPECT_TRUE(bias.vds == 0 || bias.vds == 0.7) << bias.vds;
        if (bias.vgs >= last_gate)
            ++in_last_gate;
    }
    EXPECT_GE(in_last_gate, 10);
}

TEST(DevicePoints, SameSeedSamePointsOtherSeedOthers)
{
    devices::DeviceTables tables = standard_tables();
    check::DevicePoints first = check::device_points(tables, 1);
    check::DevicePoints again = check::device_points(tables, 1);
    check::DevicePoints other = check::device_points(tables, 2);

    EXPECT_TRUE(same_points(first.current, again.current));
    EXPECT_TRUE(same_points(first.fins, again.fins));
    EXPECT_TRUE(same_points(first.capacitance, again.capacitance));

    EXPECT_FALSE(same_points(first.current, other.current));
    EXPECT_FALSE(same_points(first.fins, other.fins));
    EXPECT_FALSE(same_points(first.capacitance, other.capacitance));
}

TEST(DeviceItems, ConfigurationWithoutDevicesFails)
{
    measure::Setup setup;
    setup.kit = "asap7";
    std::string message = error_of([&] { check::devices_items(setup, {}, CUVOL_EXECUTABLE); });
    EXPECT_TRUE(contains(message, "names no device")) << message;
}
