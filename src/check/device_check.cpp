#include "check/device_check.h"

#include <cmath>
#include <cstdio>
#include <random>

#include "devices/sweep.h"
#include "error.h"
#include "session/worker.h"

namespace cuvol::check {

namespace fs = std::filesystem;

namespace {

constexpr std::uint64_t device_seed = 1;

// a draw in [0, 1) from the top 53 bits, the same on every standard library
double uniform(std::mt19937_64& random)
{
    return static_cast<double>(random() >> 11) * 0x1.0p-53;
}

double within(std::mt19937_64& random, double low, double high)
{
    return low + (high - low) * uniform(random);
}

double last_start(const std::vector<double>& axis)
{
    return axis[axis.size() - 2];
}

std::string where(const BiasPoint& bias)
{
    char text[96];
    std::snprintf(text, sizeof text, "vgs=%.4f vds=%.4f", bias.vgs, bias.vds);
    return text + (bias.fins == 1 ? std::string() : " nfin=" + std::to_string(bias.fins));
}

struct Worst {
    double error = -1;
    const Comparison* at = nullptr;
};

Item worst_item(const std::string& key, const std::vector<Comparison>& comparisons, bool relative, double bound,
                const std::string& unit, const std::string& what)
{
    if (comparisons.empty())
        throw Error(key + ": no points to judge");
    Worst worst;
    for (const Comparison& comparison : comparisons) {
        double error;
        if (relative) {
            if (!(std::abs(comparison.direct) > 0))
                throw Error(key + ": the direct run at " + where(comparison.bias) + " gave no " + what);
            error = std::abs(comparison.table - comparison.direct) / std::abs(comparison.direct) * 100;
        } else {
            error = std::abs(comparison.table - comparison.direct) * 1e9;
        }
        if (!std::isfinite(error))
            throw Error(key + ": the error at " + where(comparison.bias) + " is not a number");
        if (error > worst.error)
            worst = {error, &comparison};
    }
    Item item;
    item.key = key;
    item.figure = worst.error;
    item.bound = bound;
    item.unit = unit;
    item.pass = worst.error <= bound;
    char note[200];
    std::snprintf(note, sizeof note, "%zu point%s, worst at %s: table %.6g, direct %.6g", comparisons.size(),
                  comparisons.size() == 1 ? "" : "s", where(worst.at->bias).c_str(), worst.at->table, worst.at->direct);
    item.note = note;
    if (!relative && std::abs(worst.at->direct) > 0) {
        std::snprintf(note, sizeof note, ", %.3g%% of the direct value",
                      std::abs(worst.at->table - worst.at->direct) / std::abs(worst.at->direct) * 100);
        item.note += note;
    }
    return item;
}

}

DevicePoints device_points(const devices::DeviceTables& tables, std::uint64_t seed)
{
    const std::vector<double>& gate = tables.drain_current.gate();
    const std::vector<double>& drain = tables.drain_current.drain();
    double vgs_top = gate.back();
    double vds_top = drain.back();
    std::mt19937_64 random(seed);
    DevicePoints points;

    // half of the current points in the last interval of one axis or the other
    for (int i = 0; i < 50; ++i)
        points.current.push_back({within(random, last_start(gate), vgs_top), within(random, 0, vds_top), 1});
    for (int i = 0; i < 50; ++i)
        points.current.push_back({within(random, 0, vgs_top), within(random, last_start(drain), vds_top), 1});
    for (int i = 0; i < 80; ++i)
        points.current.push_back({within(random, 0, vgs_top), within(random, 0, vds_top), 1});
    for (int i = 0; i < 10; ++i)
        points.current.push_back({within(random, 0, vgs_top), within(random, 0, drain[1]), 1});
    for (int i = 0; i < 10; ++i)
        points.current.push_back({within(random, 0, vgs_top), 0.0, 1});

    for (int i = 0; i < 10; ++i)
        points.fins.push_back({within(random, 0, vgs_top), within(random, 0, vds_top), 2 + i % 3});

    const std::vector<double>& cv_gate = tables.gate_capacitance.gate();
    for (double vds : tables.gate_capacitance.drain()) {
        for (int i = 0; i < 5; ++i)
            points.capacitance.push_back({within(random, last_start(cv_gate), cv_gate.back()), vds, 1});
        for (int i = 0; i < 5; ++i)
            points.capacitance.push_back({within(random, 0, cv_gate.back()), vds, 1});
    }
    return points;
}

std::vector<Item> device_items(const std::string& device, const DeviceComparisons& comparisons)
{
    std::vector<Comparison> conducting;
    std::vector<Comparison> leaking;
    for (const Comparison& comparison : comparisons.current)
        (comparison.bias.vds == 0 ? leaking : conducting).push_back(comparison);

    std::string prefix = "devices:" + device + "/";
    return {
        worst_item(prefix + "id", conducting, true, device_bound_pct, "%", "drain current"),
        worst_item(prefix + "id-vds0", leaking, false, leakage_bound_pa, "pA", "drain current"),
        worst_item(prefix + "id-fins", comparisons.fins, true, device_bound_pct, "%", "drain current"),
        worst_item(prefix + "cgg", comparisons.capacitance, true, device_bound_pct, "%", "gate capacitance"),
    };
}

std::vector<Item> devices_items(const measure::Setup& setup, const std::vector<std::string>& devices,
                                const fs::path& executable)
{
    if (devices.empty())
        throw Error("the configuration names no device to check");

    struct Plan {
        kit::DeviceName name;
        devices::DeviceTables tables;
        DevicePoints points;
        std::size_t first = 0;
    };
    std::vector<Plan> plans;
    std::vector<session::Job> jobs;
    for (const std::string& device : devices) {
        Plan plan;
        plan.name = kit::parse_device_name(setup.kit, device);
        plan.tables = devices::read_tables(setup.build / "devices" / (device + ".json"));
        if (plan.tables.device != device || plan.tables.corner.name != setup.corner.name)
            throw Error("tables of " + device + " hold " + plan.tables.device + " at " + plan.tables.corner.name);
        plan.points = device_points(plan.tables, device_seed);
        plan.first = jobs.size();

        // the check's own runs never come from the cache
        session::Job single = devices::device_job(setup, plan.name, 1);
        single.use_cache = false;
        for (const BiasPoint& bias : plan.points.current)
            jobs.push_back(devices::operating_point(single, plan.name, bias.vgs, bias.vds));
        for (const BiasPoint& bias : plan.points.fins) {
            session::Job several = devices::device_job(setup, plan.name, bias.fins);
            several.use_cache = false;
            jobs.push_back(devices::operating_point(several, plan.name, bias.vgs, bias.vds));
        }
        for (const BiasPoint& bias : plan.points.capacitance)
            jobs.push_back(devices::capacitance_run(single, plan.name, bias.vgs, bias.vds));
        plans.push_back(std::move(plan));
    }

    std::vector<session::Result> results = session::run_jobs(jobs, measure::pool_options(setup, executable));

    std::vector<Item> items;
    for (const Plan& plan : plans) {
        std::size_t next = plan.first;
        auto direct = [&]() -> const session::Result& {
            const session::Result& result = results.at(next++);
            if (!result.ok)
                throw Error(plan.name.full + ": " + result.failure);
            return result;
        };
        DeviceComparisons comparisons;
        for (const BiasPoint& bias : plan.points.current)
            comparisons.current.push_back({bias, plan.tables.current(bias.vgs, bias.vds, 1),
                                           devices::drain_current_of(direct(), plan.name)});
        for (const BiasPoint& bias : plan.points.fins)
            comparisons.fins.push_back({bias, plan.tables.current(bias.vgs, bias.vds, bias.fins),
                                        devices::drain_current_of(direct(), plan.name)});
        for (const BiasPoint& bias : plan.points.capacitance)
            comparisons.capacitance.push_back({bias, plan.tables.capacitance(bias.vgs, bias.vds, 1),
                                               devices::gate_capacitance_of(direct())});
        std::vector<Item> own = device_items(plan.name.full, comparisons);
        items.insert(items.end(), own.begin(), own.end());
    }
    return items;
}

}
