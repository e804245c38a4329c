#pragma once

#include <filesystem>
#include <string>

#include <nlohmann/json.hpp>

#include "devices/table.h"
#include "measure/config.h"

namespace cuvol::devices {

constexpr const char* tables_format = "cuvol-devices 1";

// currents in mA and capacitances in fF, for one fin; a pfet's voltages and current are stored as magnitudes
struct DeviceTables {
    std::string device;
    std::string kit;
    measure::Corner corner;
    double length_nm = 0;
    double frequency = 0;
    Table drain_current;
    Table gate_capacitance;

    double current(double vgs, double vds, int fins) const;
    double capacitance(double vgs, double vds, int fins) const;
};

nlohmann::json to_json(const DeviceTables& tables);
DeviceTables tables_from_json(const nlohmann::json& data);
DeviceTables read_tables(const std::filesystem::path& path);

}
