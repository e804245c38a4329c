#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <memory>
#include <regex>
#include <sstream>

#include "devices/sweep.h"
#include "kit/kit.h"
#include "measure/config.h"
#include "session/worker.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;
namespace fs = std::filesystem;


// the ngspice program on decks of the test's own

std::string deck_head(const measure::Setup& setup, const std::string& title)
{
    std::string temperature = number(setup.corner.temperature);
    return "* " + title + "\n.include \"" + kit::model_card(setup.location, setup.kit, setup.corner.process).string() +
           "\"\n.temp " + temperature + "\n.options tnom=" + temperature + "\n";
}

// vectors of a real ascii raw file by name
std::map<std::string, std::vector<double>> read_raw(const fs::path& path)
{
    std::istringstream text(slurp(path));
    std::vector<std::string> names;
    std::size_t count = 0;
    long points = 0;
    bool real = false;
    for (std::string line; std::getline(text, line);) {
        if (line.rfind("Flags:", 0) == 0) {
            real = contains(line, "real");
        } else if (line.rfind("No. Variables:", 0) == 0) {
            count = std::stoul(line.substr(14));
        } else if (line.rfind("No. Points:", 0) == 0) {
            points = std::stol(line.substr(11));
        } else if (line.rfind("Variables:", 0) == 0) {
            for (std::size_t i = 0; i < count && std::getline(text, line); ++i) {
                std::istringstream words(line);
                std::string index;
                std::string name;
                words >> index >> name;
                names.push_back(name);
            }
        } else if (line.rfind("Values:", 0) == 0) {
            break;
        }
    }
    if (!real || names.size() != count || points < 1)
        throw std::runtime_error("raw file " + path.string() + " is not a real ascii sweep");

    std::map<std::string, std::vector<double>> vectors;
    for (long point = 0; point < points; ++point) {
        long index = -1;
        text >> index;
        if (index != point)
            throw std::runtime_error("raw file " + path.string() + " loses point " + std::to_string(point));
        for (const std::string& name : names) {
            double value = 0;
            text >> value;
            vectors[name].push_back(value);
        }
    }
    if (!text)
        throw std::runtime_error("raw file " + path.string() + " ends early");
    return vectors;
}

// source and bulk at 0 V, the drain at a fixed voltage and the gate driven by the given source value
std::string conventional(const kit::DeviceName& device, const std::string& gate, double drain)
{
    return "vdrain drain 0 " + number(drain) + "\nvgate gate 0 " + gate + "\nndevice drain gate 0 0 " + device.full +
           " l=20n nfin=1\n";
}

// drain current in mA at one bias, parsed by the test from the raw file of a DC sweep
double raw_drain_current(const measure::Setup& setup, const fs::path& folder, const kit::DeviceName& device,
                         double vgs, double vds)
{
    double sign = device.polarity;
    std::string sweep = " 0 " + number(sign * setup.corner.vdd) + " " + number(sign * 0.1);
    std::string deck = deck_head(setup, "drain current of " + device.full) + ".options filetype=ascii\n" +
                       conventional(device, "0", 0) + ".dc vdrain" + sweep + " vgate" + sweep + "\n.end\n";
    std::string name = "current_" + device.full;
    run_program(setup, folder, name, deck, "-r " + name + ".raw");

    auto vectors = read_raw(folder / (name + ".raw"));
    const std::vector<double>& gate = vectors.at("v(gate)");
    const std::vector<double>& drain = vectors.at("v(drain)");
    const std::vector<double>& current = vectors.at("i(vdrain)");
    for (std::size_t i = 0; i < current.size(); ++i) {
        if (std::abs(gate[i] - sign * vgs) < 1e-6 && std::abs(drain[i] - sign * vds) < 1e-6)
            return std::abs(current[i]) * 1e3;
    }
    throw std::runtime_error("the sweep of " + device.full + " misses vgs=" + number(vgs) + " vds=" + number(vds));
}

struct GateStep {
    double capacitance = 0;
    double charge = 0;
    double leakage = 0;
    double tail = 0;
};

// gate capacitance in fF from the charge that a 10 mV gate step centred on vgs draws
GateStep stepped_capacitance(const measure::Setup& setup, const fs::path& folder, const kit::DeviceName& device,
                             double vgs, double vds)
{
    double sign = device.polarity;
    double low = sign * (vgs - 0.005);
    double high = sign * (vgs + 0.005);
    std::string ramp = "pwl(0 " + number(low) + " 20p " + number(low) + " 30p " + number(high) + ")";
    std::string deck = deck_head(setup, "gate step of " + device.full) + conventional(device, ramp, sign * vds) +
                       ".control\ntran 0.01p 100p 0 0.1p\n"
                       "meas tran charge integ i(vgate) from=0 to=100p\n"
                       "meas tran leakage avg i(vgate) from=0 to=20p\n"
                       "meas tran tail avg i(vgate) from=80p to=100p\n"
                       ".endc\n.end\n";
    std::string transcript = run_program(setup, folder, "step_" + device.full, deck, "");

    // the source's branch current flows into its positive node, so the gate takes minus the integral
    GateStep step;
    step.charge = -printed(transcript, "charge");
    step.leakage = printed(transcript, "leakage");
    step.tail = printed(transcript, "tail");
    step.capacitance = step.charge / (high - low) * 1e15;
    return step;
}

// off current of nmos_rvt at vds = 0.5255 V for vgs from 0 to 20 mV, as printed to 16 digits
std::vector<double> off_currents(const std::string& transcript)
{
    std::vector<double> currents;
    std::istringstream lines(transcript);
    std::regex row(R"(^\d+\s+\S+\s+(\S+)\s*$)");
    std::smatch match;
    for (std::string line; std::getline(lines, line);) {
        if (std::regex_match(line, match, row))
            currents.push_back(std::stod(match[1].str()));
    }
    if (currents.size() != 11)
        throw std::runtime_error("ngspice printed " + std::to_string(currents.size()) + " currents:\n" + transcript);
    return currents;
}

const std::string off_sweep = "set numdgt=16\ndc vgate 0 0.0205 0.002\nlet id = -i(vdrain)\nprint id\n.endc\n";

TEST(DeviceTestbench, DrainAtZeroVoltsResolvesTheOffCurrent)
{
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    kit::DeviceName device = kit::parse_device_name(setup.kit, "nmos_rvt");
    std::string plain = deck_head(setup, "nmos_rvt with its source at ground") + conventional(device, "0", 0.5255) +
                        ".control\n" + off_sweep + ".end\n";
    std::string testbench = devices::device_job(setup, device, 1).deck;
    testbench.insert(testbench.rfind(".end"), ".control\nalter vsource = -0.5255\n" + off_sweep);

    std::vector<double> stepped = off_currents(run_program(setup, folder.path(), "plain", plain, ""));
    std::vector<double> resolved = off_currents(run_program(setup, folder.path(), "testbench", testbench, ""));

    // with the source at ground every current is a whole number of 2^-43 A
    double quantum = std::ldexp(1.0, -43);
    for (double current : stepped)
        EXPECT_NEAR(current / quantum, std::round(current / quantum), 1e-6) << current;

    // the exponential rise shows in increments that grow at every step
    for (std::size_t i = 0; i < resolved.size(); ++i) {
        EXPECT_NEAR(resolved[i], stepped[i], 2 * quantum) << i;
        if (i >= 2) {
            EXPECT_GT(resolved[i] - resolved[i - 1], resolved[i - 1] - resolved[i - 2]) << i;
        }
    }
}

// one sweep of both devices for the whole suite

class DeviceSpice : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        folder = std::make_unique<ScratchFolder>("cuvol-devices");
        setup = ci_setup(folder->path() / "build");
        try {
            tables = devices::sweep_devices(setup, {"nmos_rvt", "pmos_rvt"}, CUVOL_EXECUTABLE).tables;
        } catch (const std::exception& failure) {
            sweep_failure = failure.what();
        }
    }

    static void TearDownTestSuite() { folder.reset(); }

    void SetUp() override { ASSERT_TRUE(sweep_failure.empty()) << sweep_failure; }

    static const devices::DeviceTables& tables_of(const std::string& device)
    {
        for (const devices::DeviceTables& table : tables) {
            if (table.device == device)
                return table;
        }
        throw std::runtime_error("no tables of " + device);
    }

    inline static std::unique_ptr<ScratchFolder> folder;
    inline static measure::Setup setup;
    inline static std::vector<devices::DeviceTables> tables;
    inline static std::string sweep_failure;
};

TEST_F(DeviceSpice, DrainCurrentAgreesWithARawFileOfTheNgspiceProgram)
{
    ScratchFolder own;
    for (std::string device : {"nmos_rvt", "pmos_rvt"}) {
        double expected = raw_drain_current(setup, own.path(), kit::parse_device_name(setup.kit, device), 0.5, 0.3);
        double table = tables_of(device).current(0.5, 0.3, 1);
        EXPECT_GT(table, 0) << device;
        EXPECT_NEAR(table, expected, 1e-3 * expected) << device;
    }
}

TEST_F(DeviceSpice, GateCapacitanceAgreesWithAStepInTheNgspiceProgram)
{
    ScratchFolder own;
    for (std::string device : {"nmos_rvt", "pmos_rvt"}) {
        GateStep step = stepped_capacitance(setup, own.path(), kit::parse_device_name(setup.kit, device), 0.4, 0.7);
        double table = tables_of(device).capacitance(0.4, 0.7, 1);
        EXPECT_GT(step.capacitance, 0) << device;
        EXPECT_NEAR(table, step.capacitance, 0.03 * step.capacitance) << device;

        // the 100 ps window collects leakage as well, and the current must have settled by its end
        EXPECT_LT(std::abs(step.leakage) * 100e-12, 1e-3 * std::abs(step.charge)) << device;
        EXPECT_LT(std::abs(step.tail - step.leakage) * 100e-12, 1e-3 * std::abs(step.charge)) << device;
    }
}

TEST_F(DeviceSpice, SweptCurrentAgreesWithDirectOperatingPoints)
{
    ScratchFolder own;
    measure::Setup direct = ci_setup(own.path() / "build");

    // one drain voltage in each span
    devices::Grid grid = devices::standard_grid(direct.corner.vdd);
    std::vector<double> drains = {0.005, 0.03, 0.3};
    ASSERT_EQ(grid.drain_spans.size(), drains.size());
    for (std::size_t i = 0; i < drains.size(); ++i) {
        EXPECT_GT(drains[i], i == 0 ? 0 : grid.drain_spans[i - 1].end);
        EXPECT_LE(drains[i], grid.drain_spans[i].end);
    }

    std::vector<kit::DeviceName> names;
    std::vector<session::Job> jobs;
    for (std::string device : {"nmos_rvt", "pmos_rvt"}) {
        kit::DeviceName name = kit::parse_device_name(direct.kit, device);
        session::Job base = devices::device_job(direct, name, 1);
        for (double vds : drains) {
            names.push_back(name);
            jobs.push_back(devices::operating_point(base, name, 0.5, vds));
        }
    }

    session::PoolOptions pool;
    pool.executable = CUVOL_EXECUTABLE;
    pool.build = direct.build;
    pool.osdi = kit::osdi_library(direct.location, direct.kit);
    std::vector<session::Result> results = session::run_jobs(jobs, pool);

    for (std::size_t i = 0; i < jobs.size(); ++i) {
        ASSERT_TRUE(results[i].ok) << results[i].failure;
        double vds = drains[i % drains.size()];
        double point = devices::drain_current_of(results[i], names[i]);
        double table = tables_of(names[i].full).current(0.5, vds, 1);
        EXPECT_GT(point, 0) << jobs[i].label;
        EXPECT_NEAR(table, point, 1e-6 * point) << jobs[i].label;
    }
}

}
