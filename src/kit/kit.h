#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace cuvol::kit {

struct Location {
    std::filesystem::path pdk_root;
    std::filesystem::path flow_home;

    static Location from_environment();
};

struct CellName {
    std::string full;
    std::string base;
    std::string flavour;
    std::string liberty_flavour;
};

CellName parse_cell_name(const std::string& kit, const std::string& cell);

struct DeviceName {
    std::string full;
    std::string flavour;
    int polarity = 1;
};

DeviceName parse_device_name(const std::string& kit, const std::string& device);

std::filesystem::path spice_netlist(const Location& location, const std::string& kit, const std::string& flavour);
std::filesystem::path lef_file(const Location& location, const std::string& kit, const std::string& flavour);
std::vector<std::filesystem::path> liberty_files(const Location& location, const std::string& kit,
                                                 const std::string& liberty_flavour, const std::string& process);
std::filesystem::path model_card(const Location& location, const std::string& kit, const std::string& process);
std::filesystem::path osdi_library(const Location& location, const std::string& kit);

}
