#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <utility>
#include <vector>

#include "devices/device.h"
#include "devices/sweep.h"
#include "devices/table.h"
#include "error.h"
#include "kit/kit.h"
#include "measure/config.h"
#include "session/job.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;
namespace fs = std::filesystem;

const fs::path source = CUVOL_SOURCE_DIR;
const fs::path device_cases = source / "tests" / "cases" / "devices";

constexpr double pi = 3.14159265358979323846;

double geometric(double a, double b, double fraction)
{
    return std::pow(a, 1 - fraction) * std::pow(b, fraction);
}

double linear(double a, double b, double fraction)
{
    return a * (1 - fraction) + b * fraction;
}

void expect_close(double actual, double expected)
{
    EXPECT_NEAR(actual, expected, 1e-12 * std::abs(expected)) << "expected " << expected;
}

// gate {0, 0.3, 0.7} by drain {0, 0.2, 0.7}
devices::Table three_by_three(devices::Scale along_gate = devices::Scale::logarithmic)
{
    return devices::Table({0, 0.3, 0.7}, {0, 0.2, 0.7},
                          {1, 2, 3,
                           10, 30, 50,
                           100, 500, 700},
                          along_gate);
}

devices::DeviceTables awkward_tables()
{
    devices::DeviceTables tables;
    tables.device = "pmos_slvt";
    tables.kit = "asap7";
    tables.corner = {"tt", "tt", 0.7, 25};
    tables.length_nm = 20;
    tables.frequency = 1e6;
    tables.drain_current = devices::Table({0, 0.1, 0.7}, {0, 0.0005, 0.7},
                                          {1.0 / 3, 1e-13 / 7, 0.1,
                                           pi * 1e-5, 2.0 / 3 * 1e-3, 1e-9 / 3,
                                           0.123456789012345678, std::sqrt(2.0) * 1e-2, 0.047},
                                          devices::Scale::logarithmic);
    tables.gate_capacitance = devices::Table({0, 0.1, 0.7}, {0, 0.7},
                                             {0.041 / 3, 0.036,
                                              std::exp(-3.0), 0.04,
                                              0.062, 0.057 / 11},
                                             devices::Scale::linear);
    return tables;
}

void expect_same_table(const devices::Table& read, const devices::Table& written)
{
    EXPECT_EQ(read.gate(), written.gate());
    EXPECT_EQ(read.drain(), written.drain());
    EXPECT_EQ(read.along_gate(), written.along_gate());
    for (std::size_t g = 0; g < written.gate().size(); ++g) {
        for (std::size_t d = 0; d < written.drain().size(); ++d)
            EXPECT_EQ(read.value(g, d), written.value(g, d)) << "at " << g << ", " << d;
    }
}

void expect_same_tables(const devices::DeviceTables& read, const devices::DeviceTables& written)
{
    EXPECT_EQ(read.device, written.device);
    EXPECT_EQ(read.kit, written.kit);
    EXPECT_EQ(read.corner.name, written.corner.name);
    EXPECT_EQ(read.corner.process, written.corner.process);
    EXPECT_EQ(read.corner.vdd, written.corner.vdd);
    EXPECT_EQ(read.corner.temperature, written.corner.temperature);
    EXPECT_EQ(read.length_nm, written.length_nm);
    EXPECT_EQ(read.frequency, written.frequency);
    expect_same_table(read.drain_current, written.drain_current);
    expect_same_table(read.gate_capacitance, written.gate_capacitance);
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("case file holds no '" + from + "'");
    return text.replace(at, from.size(), to);
}

session::Record record(const std::string& vector, std::vector<double> real, std::vector<double> imaginary = {})
{
    return {vector, std::move(real), std::move(imaginary)};
}

session::Result result_of(std::vector<session::Record> records)
{
    session::Result result;
    result.ok = true;
    result.records = std::move(records);
    return result;
}

// drain {0, 0.05, 0.1, 0.4, 0.7} by gate {0, 0.7}
devices::Grid tiny_grid()
{
    devices::Grid grid;
    grid.gate_spans = {{0.7, 0.7}};
    grid.drain_spans = {{0.05, 0.1}, {0.3, 0.7}};
    grid.capacitance_drains = {0, 0.7};
    grid.gate = devices::span_points(grid.gate_spans);
    grid.drain = devices::span_points(grid.drain_spans);
    return grid;
}

double current_at(double vgs, double vds)
{
    return 0.5 * vgs * vgs + 0.1 * vds + 0.001;
}

double capacitance_at(double vgs, double vds)
{
    return 0.04 + 0.03 * vgs - 0.01 * vds;
}

using Bias = std::pair<double, double>;

// samples as the testbench records them: the drain at 0 V, the source and gate moved
session::Result dc_result(const kit::DeviceName& device, const std::vector<Bias>& points)
{
    std::vector<double> gate, source_voltage, drain;
    for (const auto& [vgs, vds] : points) {
        double source_at = -device.polarity * vds;
        source_voltage.push_back(source_at);
        gate.push_back(source_at + device.polarity * vgs);
        drain.push_back(-device.polarity * current_at(vgs, vds) * 1e-3);
    }
    return result_of({record("v(gate)", gate), record("v(source)", source_voltage), record("i(vdrain)", drain)});
}

session::Result ac_result(double capacitance)
{
    return result_of({record("i(vgate)", {0.0}, {-2 * pi * devices::capacitance_frequency * capacitance * 1e-15})});
}

struct Tiny {
    devices::Grid grid = tiny_grid();
    std::vector<Bias> first_span;
    std::vector<Bias> second_span;
};

Tiny tiny_samples()
{
    Tiny tiny;
    for (double vgs : tiny.grid.gate) {
        for (double vds : {0.0, 0.05, 0.1})
            tiny.first_span.push_back({vgs, vds});
        for (double vds : {0.4, 0.7})
            tiny.second_span.push_back({vgs, vds});
    }
    return tiny;
}

devices::DeviceTables assembled(const kit::DeviceName& device, const Tiny& tiny)
{
    measure::Setup setup = ci_setup({});
    devices::Sweep sweep = devices::sweep_jobs(setup, device, tiny.grid);
    if (sweep.current_jobs.size() != 2 || sweep.capacitance_jobs.size() != 4)
        throw std::runtime_error("the tiny grid should give two DC sweeps and four AC runs");

    std::vector<session::Result> results(sweep.jobs.size());
    results[sweep.current_jobs[0]] = dc_result(device, tiny.first_span);
    results[sweep.current_jobs[1]] = dc_result(device, tiny.second_span);
    std::size_t next = 0;
    for (double vds : tiny.grid.capacitance_drains) {
        for (double vgs : tiny.grid.gate)
            results[sweep.capacitance_jobs[next++]] = ac_result(capacitance_at(vgs, vds));
    }
    return devices::assemble(setup, device, tiny.grid, sweep, results);
}

}

// interpolation table

TEST(Table, ReadsGeometricAlongGateThenLinearAlongDrain)
{
    devices::Table table = three_by_three();

    double near = geometric(1, 10, 0.5);
    double far = geometric(2, 30, 0.5);
    expect_close(table.at(0.15, 0.1), linear(near, far, 0.5));

    near = geometric(10, 100, 0.75);
    far = geometric(30, 500, 0.75);
    expect_close(table.at(0.6, 0.1), linear(near, far, 0.5));

    near = geometric(2, 30, 0.5);
    far = geometric(3, 50, 0.5);
    expect_close(table.at(0.15, 0.45), linear(near, far, 0.5));

    near = geometric(30, 500, 0.75);
    far = geometric(50, 700, 0.75);
    expect_close(table.at(0.6, 0.45), linear(near, far, 0.5));
}

TEST(Table, LinearScaleReadsBilinear)
{
    devices::Table table = three_by_three(devices::Scale::linear);
    expect_close(table.at(0.6, 0.45), linear(linear(30, 500, 0.75), linear(50, 700, 0.75), 0.5));
}

TEST(Table, OppositeSignsOrZeroAlongGateFallBackToLinear)
{
    devices::Table table({0, 1}, {0, 1},
                         {-2, 0,
                          8, 6},
                         devices::Scale::logarithmic);
    expect_close(table.at(0.25, 0), linear(-2, 8, 0.25));
    expect_close(table.at(0.25, 1), linear(0, 6, 0.25));
    expect_close(table.at(0.25, 0.5), linear(linear(-2, 8, 0.25), linear(0, 6, 0.25), 0.5));
}

TEST(Table, EdgesAreReadAndPointsBeyondAreRefused)
{
    devices::Table table = three_by_three();

    expect_close(table.at(0, 0.1), linear(1, 2, 0.5));
    expect_close(table.at(0.7, 0.1), linear(100, 500, 0.5));
    expect_close(table.at(0.15, 0), geometric(1, 10, 0.5));
    expect_close(table.at(0.15, 0.7), geometric(3, 50, 0.5));

    EXPECT_TRUE(contains(error_of([&] { table.at(-1e-9, 0.1); }), "gate voltage"));
    EXPECT_TRUE(contains(error_of([&] { table.at(0.7 + 1e-9, 0.1); }), "gate voltage"));
    EXPECT_TRUE(contains(error_of([&] { table.at(0.15, -1e-9); }), "drain voltage"));
    EXPECT_TRUE(contains(error_of([&] { table.at(0.15, 0.7 + 1e-9); }), "drain voltage"));
    error_of([&] { table.at(std::nan(""), 0.1); });
}

TEST(Table, ConstructorRefusesBadAxesAndValues)
{
    using devices::Scale;
    std::vector<double> nine(9, 1.0);
    double nan = std::numeric_limits<double>::quiet_NaN();

    EXPECT_TRUE(contains(error_of([&] { devices::Table({0, 0.5, 0.3}, {0, 0.2, 0.7}, nine, Scale::linear); }),
                         "does not rise"));
    EXPECT_TRUE(contains(error_of([&] { devices::Table({0, 0.3, 0.7}, {0}, {1, 2, 3}, Scale::linear); }),
                         "fewer than two"));
    EXPECT_TRUE(contains(
        error_of([&] { devices::Table({0, 0.3, 0.7}, {0, 0.2, 0.7}, std::vector<double>(8, 1.0), Scale::linear); }),
        "8 values"));
    EXPECT_TRUE(contains(error_of([&] {
                             devices::Table({0, 0.3, 0.7}, {0, 0.2, 0.7}, {1, 2, 3, 4, nan, 6, 7, 8, 9},
                                            Scale::logarithmic);
                         }),
                         "not a number"));
    error_of([&] { devices::Table({0, nan, 0.7}, {0, 0.2, 0.7}, nine, Scale::linear); });
    error_of([] { devices::Table().at(0, 0); });
}

// device tables and their file

TEST(DeviceTables, JsonRoundTripKeepsEveryValue)
{
    devices::DeviceTables written = awkward_tables();
    expect_same_tables(devices::tables_from_json(devices::to_json(written)), written);

    ScratchFolder folder;
    spill(folder.path() / "pmos_slvt.json", devices::to_json(written).dump(2));
    expect_same_tables(devices::read_tables(folder.path() / "pmos_slvt.json"), written);
}

TEST(DeviceTables, CaseFileReads)
{
    devices::DeviceTables tables = devices::read_tables(device_cases / "nmos_rvt.json");
    EXPECT_EQ(tables.device, "nmos_rvt");
    EXPECT_EQ(tables.kit, "asap7");
    EXPECT_EQ(tables.corner.vdd, 0.7);
    EXPECT_EQ(tables.drain_current.along_gate(), devices::Scale::logarithmic);
    EXPECT_EQ(tables.gate_capacitance.along_gate(), devices::Scale::linear);
    EXPECT_EQ(tables.drain_current.value(1, 2), 0.0094);
    EXPECT_EQ(tables.gate_capacitance.value(2, 1), 0.057);
    EXPECT_EQ(tables.frequency, 1e6);
}

TEST(DeviceTables, BrokenFilesFail)
{
    ScratchFolder folder;
    std::string valid = slurp(device_cases / "nmos_rvt.json");
    ASSERT_FALSE(valid.empty());

    auto failure = [&](const std::string& name, const std::string& text) {
        spill(folder.path() / name, text);
        return error_of([&] { devices::read_tables(folder.path() / name); });
    };

    EXPECT_TRUE(contains(failure("garbled.json", "vgs 0 0.35 0.7\nvds 0 0.05 0.7\n"), "garbled.json"));
    EXPECT_TRUE(contains(failure("truncated.json", valid.substr(0, valid.size() / 2)), "truncated.json"));
    EXPECT_TRUE(contains(error_of([&] { devices::read_tables(folder.path() / "absent.json"); }), "absent.json"));
    EXPECT_TRUE(contains(failure("format.json", replaced(valid, "cuvol-devices 1", "cuvol-devices 2")), "format"));
    EXPECT_TRUE(contains(failure("row.json", replaced(valid, "[0, 0.0031, 0.0094]", "[0, 0.0031]")), "row"));
    EXPECT_TRUE(contains(failure("units.json", replaced(valid, "\"1mA\"", "\"1uA\"")), "units"));
}

TEST(DeviceTables, CurrentAndCapacitanceScaleWithFins)
{
    devices::DeviceTables tables = awkward_tables();
    double current = tables.drain_current.at(0.4, 0.3);
    double capacitance = tables.gate_capacitance.at(0.4, 0.3);

    EXPECT_DOUBLE_EQ(tables.current(0.4, 0.3, 1), current);
    EXPECT_DOUBLE_EQ(tables.current(0.4, 0.3, 3), 3 * current);
    EXPECT_DOUBLE_EQ(tables.capacitance(0.4, 0.3, 1), capacitance);
    EXPECT_DOUBLE_EQ(tables.capacitance(0.4, 0.3, 4), 4 * capacitance);

    EXPECT_TRUE(contains(error_of([&] { tables.current(0.4, 0.3, 0); }), "fin"));
    EXPECT_TRUE(contains(error_of([&] { tables.capacitance(0.4, 0.3, 0); }), "fin"));
}

// sweep grid

TEST(DeviceGrid, StandardGridStartsFineAndEndsOnTheSupply)
{
    devices::Grid grid = devices::standard_grid(0.7);

    EXPECT_EQ(grid.gate.front(), 0.0);
    EXPECT_EQ(grid.drain.front(), 0.0);
    EXPECT_EQ(grid.gate.back(), 0.7);
    EXPECT_EQ(grid.drain.back(), 0.7);
    EXPECT_EQ(grid.capacitance_drains.back(), 0.7);

    for (std::size_t i = 1; i < grid.gate.size(); ++i)
        EXPECT_GT(grid.gate[i], grid.gate[i - 1]) << "at " << i;
    for (std::size_t i = 1; i < grid.drain.size(); ++i)
        EXPECT_GT(grid.drain[i], grid.drain[i - 1]) << "at " << i;

    std::size_t fine = 0;
    while (grid.drain[fine + 1] <= 0.01) {
        EXPECT_LE(grid.drain[fine + 1] - grid.drain[fine], 1.5e-3 + 1e-12) << "at " << grid.drain[fine];
        ++fine;
    }
    EXPECT_GE(fine, 5u);
}

TEST(DeviceGrid, SpansGiveTheirPoints)
{
    EXPECT_EQ(devices::span_points({{0.05, 0.1}, {0.3, 0.7}}), std::vector<double>({0, 0.05, 0.1, 0.4, 0.7}));
    EXPECT_EQ(devices::span_points({{0.7, 0.7}}), std::vector<double>({0, 0.7}));
}

TEST(DeviceGrid, SpanOffItsEndIsRefused)
{
    EXPECT_TRUE(contains(error_of([] { devices::span_points({{0.03, 0.1}}); }), "does not end on"));
    EXPECT_TRUE(contains(error_of([] { devices::span_points({{0.05, 0.1}, {0.07, 0.3}}); }), "does not end on"));
    error_of([] { devices::span_points({{0.05, 0.1}, {0.01, 0.05}}); });
    error_of([] { devices::span_points({{0, 0.1}}); });
}

// device names

TEST(DeviceName, GivesPolarityAndFlavour)
{
    kit::DeviceName nmos = kit::parse_device_name("asap7", "nmos_rvt");
    EXPECT_EQ(nmos.full, "nmos_rvt");
    EXPECT_EQ(nmos.polarity, 1);
    EXPECT_EQ(nmos.flavour, "rvt");

    kit::DeviceName pmos = kit::parse_device_name("asap7", "pmos_slvt");
    EXPECT_EQ(pmos.polarity, -1);
    EXPECT_EQ(pmos.flavour, "slvt");
}

TEST(DeviceName, UnknownKitIsRefused)
{
    EXPECT_TRUE(contains(error_of([] { kit::parse_device_name("nokit", "nmos_rvt"); }), "nokit"));
}

TEST(DeviceName, UnknownDevicesAreRefused)
{
    EXPECT_TRUE(contains(error_of([] { kit::parse_device_name("asap7", "nmos_sram"); }), "nmos_sram"));
    EXPECT_TRUE(contains(error_of([] { kit::parse_device_name("asap7", "nfet"); }), "nfet"));
}

// readings of one run

TEST(DeviceReadings, DrainCurrentIsPositiveForBothPolarities)
{
    kit::DeviceName nmos = kit::parse_device_name("asap7", "nmos_rvt");
    kit::DeviceName pmos = kit::parse_device_name("asap7", "pmos_rvt");
    EXPECT_DOUBLE_EQ(devices::drain_current_of(result_of({record("i(vdrain)", {-2e-5})}), nmos), 0.02);
    EXPECT_DOUBLE_EQ(devices::drain_current_of(result_of({record("i(vdrain)", {2e-5})}), pmos), 0.02);
}

TEST(DeviceReadings, GateCapacitanceFromImaginaryCurrent)
{
    session::Result result = result_of({record("i(vgate)", {0.0}, {-2 * pi * 1e6 * 5e-17})});
    EXPECT_DOUBLE_EQ(devices::gate_capacitance_of(result), 0.05);
}

TEST(DeviceReadings, MissingOrRepeatedSamplesFail)
{
    kit::DeviceName nmos = kit::parse_device_name("asap7", "nmos_rvt");
    session::Result two_currents = result_of({record("i(vdrain)", {-2e-5, -3e-5})});
    session::Result no_current = result_of({record("v(gate)", {0.7})});
    session::Result two_gate_currents = result_of({record("i(vgate)", {0, 0}, {-1e-10, -1e-10})});

    EXPECT_TRUE(contains(error_of([&] { devices::drain_current_of(two_currents, nmos); }), "2 drain current samples"));
    EXPECT_TRUE(contains(error_of([&] { devices::drain_current_of(no_current, nmos); }), "i(vdrain)"));
    EXPECT_TRUE(contains(error_of([&] { devices::gate_capacitance_of(two_gate_currents); }), "2 gate current samples"));
    EXPECT_TRUE(contains(error_of([] { devices::gate_capacitance_of(result_of({})); }), "i(vgate)"));
}

// assembly of a sweep

TEST(DeviceAssemble, FillsEveryGridPointOnce)
{
    for (const char* name : {"nmos_rvt", "pmos_rvt"}) {
        kit::DeviceName device = kit::parse_device_name("asap7", name);
        Tiny tiny = tiny_samples();
        devices::DeviceTables tables = assembled(device, tiny);

        EXPECT_EQ(tables.device, name);
        EXPECT_EQ(tables.drain_current.gate(), tiny.grid.gate);
        EXPECT_EQ(tables.drain_current.drain(), tiny.grid.drain);
        for (std::size_t g = 0; g < tiny.grid.gate.size(); ++g) {
            for (std::size_t d = 0; d < tiny.grid.drain.size(); ++d)
                EXPECT_DOUBLE_EQ(tables.drain_current.value(g, d), current_at(tiny.grid.gate[g], tiny.grid.drain[d]))
                    << name << " at " << g << ", " << d;
            for (std::size_t d = 0; d < tiny.grid.capacitance_drains.size(); ++d)
                EXPECT_NEAR(tables.gate_capacitance.value(g, d),
                            capacitance_at(tiny.grid.gate[g], tiny.grid.capacitance_drains[d]), 1e-15)
                    << name << " at " << g << ", " << d;
        }
    }
}

TEST(DeviceAssemble, PointNoSampleReachesFails)
{
    kit::DeviceName device = kit::parse_device_name("asap7", "nmos_rvt");
    Tiny tiny = tiny_samples();
    tiny.second_span.pop_back();
    EXPECT_TRUE(contains(error_of([&] { assembled(device, tiny); }), "swept 0 times"));
}

TEST(DeviceAssemble, PointSweptTwiceFails)
{
    kit::DeviceName device = kit::parse_device_name("asap7", "pmos_rvt");
    Tiny tiny = tiny_samples();
    tiny.second_span.push_back({0.7, 0.1});
    EXPECT_TRUE(contains(error_of([&] { assembled(device, tiny); }), "swept 2 times"));
}

TEST(DeviceAssemble, SampleOffTheGridFails)
{
    kit::DeviceName device = kit::parse_device_name("asap7", "nmos_rvt");
    Tiny tiny = tiny_samples();
    tiny.first_span.push_back({0.7, 0.075});
    EXPECT_TRUE(contains(error_of([&] { assembled(device, tiny); }), "off the grid"));

    tiny = tiny_samples();
    tiny.first_span.front().first += 2e-6;
    EXPECT_TRUE(contains(error_of([&] { assembled(device, tiny); }), "off the grid"));
}
