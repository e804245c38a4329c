#include "devices/device.h"

#include <cmath>
#include <fstream>
#include <sstream>

#include "error.h"

namespace cuvol::devices {

namespace {

int checked_fins(int fins)
{
    if (fins < 1)
        throw Error("a device has at least one fin, not " + std::to_string(fins));
    return fins;
}

const char* scale_name(Scale scale)
{
    return scale == Scale::logarithmic ? "logarithmic" : "linear";
}

Scale scale_named(const std::string& name)
{
    if (name == "logarithmic")
        return Scale::logarithmic;
    if (name == "linear")
        return Scale::linear;
    throw Error("unknown interpolation '" + name + "'");
}

nlohmann::json table_json(const Table& table)
{
    nlohmann::json rows = nlohmann::json::array();
    for (std::size_t g = 0; g < table.gate().size(); ++g) {
        nlohmann::json row = nlohmann::json::array();
        for (std::size_t d = 0; d < table.drain().size(); ++d)
            row.push_back(table.value(g, d));
        rows.push_back(row);
    }
    return {{"vgs", table.gate()}, {"vds", table.drain()}, {"along_vgs", scale_name(table.along_gate())},
            {"along_vds", "linear"}, {"values", rows}};
}

Table table_from(const nlohmann::json& data, const std::string& name)
{
    try {
        std::vector<double> gate = data.at("vgs").get<std::vector<double>>();
        std::vector<double> drain = data.at("vds").get<std::vector<double>>();
        if (data.at("along_vds").get<std::string>() != "linear")
            throw Error("interpolation along vds must be linear");
        std::vector<double> values;
        const nlohmann::json& rows = data.at("values");
        if (!rows.is_array() || rows.size() != gate.size())
            throw Error("values need one row per vgs point");
        for (const nlohmann::json& row : rows) {
            std::vector<double> numbers = row.get<std::vector<double>>();
            if (numbers.size() != drain.size())
                throw Error("a row of values does not match the vds points");
            values.insert(values.end(), numbers.begin(), numbers.end());
        }
        return Table(gate, drain, values, scale_named(data.at("along_vgs").get<std::string>()));
    } catch (const nlohmann::json::exception& failure) {
        throw Error("table " + name + ": " + failure.what());
    } catch (const Error& failure) {
        throw Error("table " + name + ": " + failure.what());
    }
}

}

double DeviceTables::current(double vgs, double vds, int fins) const
{
    return checked_fins(fins) * drain_current.at(vgs, vds);
}

double DeviceTables::capacitance(double vgs, double vds, int fins) const
{
    return checked_fins(fins) * gate_capacitance.at(vgs, vds);
}

nlohmann::json to_json(const DeviceTables& tables)
{
    nlohmann::json data;
    data["format"] = tables_format;
    data["generator"] = "cuvol devices";
    data["device"] = tables.device;
    data["kit"] = tables.kit;
    data["corner"] = {{"name", tables.corner.name}, {"process", tables.corner.process}, {"vdd", tables.corner.vdd},
                      {"temperature", tables.corner.temperature}};
    data["length_nm"] = tables.length_nm;
    data["fins"] = 1;
    data["units"] = {{"voltage", "1V"}, {"current", "1mA"}, {"capacitance", "1ff"}, {"frequency", "1Hz"}};
    data["drain_current"] = table_json(tables.drain_current);
    data["gate_capacitance"] = table_json(tables.gate_capacitance);
    data["gate_capacitance"]["frequency"] = tables.frequency;
    return data;
}

DeviceTables tables_from_json(const nlohmann::json& data)
{
    try {
        if (data.at("format").get<std::string>() != tables_format)
            throw Error("format is not '" + std::string(tables_format) + "'");
        if (data.at("fins").get<int>() != 1)
            throw Error("tables must hold one fin");
        const nlohmann::json& units = data.at("units");
        if (units.at("voltage") != "1V" || units.at("current") != "1mA" || units.at("capacitance") != "1ff" ||
            units.at("frequency") != "1Hz")
            throw Error("units are not 1V, 1mA, 1ff and 1Hz");
        DeviceTables tables;
        tables.device = data.at("device").get<std::string>();
        tables.kit = data.at("kit").get<std::string>();
        const nlohmann::json& corner = data.at("corner");
        tables.corner.name = corner.at("name").get<std::string>();
        tables.corner.process = corner.at("process").get<std::string>();
        tables.corner.vdd = corner.at("vdd").get<double>();
        tables.corner.temperature = corner.at("temperature").get<double>();
        tables.length_nm = data.at("length_nm").get<double>();
        tables.drain_current = table_from(data.at("drain_current"), "drain_current");
        tables.gate_capacitance = table_from(data.at("gate_capacitance"), "gate_capacitance");
        tables.frequency = data.at("gate_capacitance").at("frequency").get<double>();
        if (!(tables.frequency > 0) || !(tables.length_nm > 0) || !(tables.corner.vdd > 0))
            throw Error("frequency, length and supply must be positive");
        return tables;
    } catch (const nlohmann::json::exception& failure) {
        throw Error(failure.what());
    }
}

DeviceTables read_tables(const std::filesystem::path& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error("cannot read device tables " + path.string());
    std::ostringstream text;
    text << stream.rdbuf();
    try {
        return tables_from_json(nlohmann::json::parse(text.str()));
    } catch (const std::exception& failure) {
        throw Error("device tables " + path.string() + ": " + failure.what());
    }
}

}
