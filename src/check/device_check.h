#pragma once

#include <cstdint>
#include <filesystem>
#include <string>
#include <vector>

#include "check/judge.h"
#include "devices/device.h"
#include "measure/config.h"

namespace cuvol::check {

constexpr double device_bound_pct = 2.0;
constexpr double leakage_bound_pa = 1.0;

struct BiasPoint {
    double vgs = 0;
    double vds = 0;
    int fins = 1;
};

struct Comparison {
    BiasPoint bias;
    double table = 0;
    double direct = 0;
};

struct DevicePoints {
    std::vector<BiasPoint> current;
    std::vector<BiasPoint> fins;
    std::vector<BiasPoint> capacitance;
};

struct DeviceComparisons {
    std::vector<Comparison> current;
    std::vector<Comparison> fins;
    std::vector<Comparison> capacitance;
};

DevicePoints device_points(const devices::DeviceTables& tables, std::uint64_t seed);
std::vector<Item> device_items(const std::string& device, const DeviceComparisons& comparisons);
std::vector<Item> devices_items(const measure::Setup& setup, const std::vector<std::string>& devices,
                                const std::filesystem::path& executable);

}
