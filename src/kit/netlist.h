#pragma once

#include <filesystem>
#include <string>

namespace cuvol::kit {

std::string prepare_netlist(const std::filesystem::path& kit_spice, const std::string& cell);
std::filesystem::path write_netlist(const std::filesystem::path& kit_spice, const std::string& cell,
                                    const std::filesystem::path& folder);

}
