#include "kit/kit.h"

#include <algorithm>
#include <cstdlib>
#include <regex>
#include <set>
#include <system_error>

#include "error.h"

namespace cuvol::kit {

namespace {

const std::string known_kit = "asap7";

void require_kit(const std::string& kit)
{
    if (kit != known_kit)
        throw Error("unknown kit '" + kit + "' (known: " + known_kit + ")");
}

std::filesystem::path root_from(const char* variable)
{
    const char* value = std::getenv(variable);
    if (!value || !*value)
        throw Error(std::string("environment variable ") + variable + " is not set");
    return value;
}

std::filesystem::path existing(const std::filesystem::path& path, const std::string& what)
{
    std::error_code code;
    if (!std::filesystem::is_regular_file(path, code))
        throw Error(what + " " + path.string() + " not found");
    return path;
}

void require_flavour(const std::string& flavour)
{
    if (flavour != "R" && flavour != "L" && flavour != "SL")
        throw Error("unknown cell flavour '" + flavour + "' (expected R, L or SL)");
}

std::string process_corner(const std::string& process)
{
    std::string corner = process;
    std::transform(corner.begin(), corner.end(), corner.begin(),
                   [](unsigned char c) { return static_cast<char>(std::toupper(c)); });
    if (corner != "TT" && corner != "FF" && corner != "SS")
        throw Error("unknown process corner '" + process + "' (expected tt, ff or ss)");
    return corner;
}

}

Location Location::from_environment()
{
    Location location;
    location.pdk_root = root_from("PDK_ROOT");
    location.flow_home = root_from("FLOW_HOME");
    return location;
}

CellName parse_cell_name(const std::string& kit, const std::string& cell)
{
    require_kit(kit);

    static const std::pair<const char*, const char*> suffixes[] = {
        {"SL", "SLVT"}, {"L", "LVT"}, {"R", "RVT"}};
    for (const auto& [flavour, liberty_flavour] : suffixes) {
        std::string suffix = std::string("_ASAP7_75t_") + flavour;
        if (cell.size() > suffix.size() && cell.compare(cell.size() - suffix.size(), suffix.size(), suffix) == 0) {
            CellName name;
            name.full = cell;
            name.base = cell.substr(0, cell.size() - suffix.size());
            name.flavour = flavour;
            name.liberty_flavour = liberty_flavour;
            return name;
        }
    }
    throw Error("cell name '" + cell + "' does not end in _ASAP7_75t_R, _ASAP7_75t_L or _ASAP7_75t_SL");
}

DeviceName parse_device_name(const std::string& kit, const std::string& device)
{
    require_kit(kit);
    static const std::regex pattern("(n|p)mos_(rvt|lvt|slvt)");
    std::smatch match;
    if (!std::regex_match(device, match, pattern))
        throw Error("device '" + device + "' is not one of nmos_ or pmos_ with rvt, lvt or slvt");
    DeviceName name;
    name.full = device;
    name.flavour = match[2].str();
    name.polarity = match[1].str() == "n" ? 1 : -1;
    return name;
}

std::filesystem::path spice_netlist(const Location& location, const std::string& kit, const std::string& flavour)
{
    require_kit(kit);
    require_flavour(flavour);
    return existing(location.pdk_root / "asap7" / "netlist" / ("asap7sc7p5t_28_" + flavour + ".sp"),
                    "kit netlist");
}

std::filesystem::path lef_file(const Location& location, const std::string& kit, const std::string& flavour)
{
    require_kit(kit);
    require_flavour(flavour);
    return existing(location.flow_home / "platforms" / "asap7" / "lef" /
                        ("asap7sc7p5t_28_" + flavour + "_1x_220121a.lef"),
                    "kit LEF");
}

std::vector<std::filesystem::path> liberty_files(const Location& location, const std::string& kit,
                                                 const std::string& liberty_flavour, const std::string& process)
{
    require_kit(kit);
    if (liberty_flavour != "RVT" && liberty_flavour != "LVT" && liberty_flavour != "SLVT")
        throw Error("unknown Liberty flavour '" + liberty_flavour + "' (expected RVT, LVT or SLVT)");
    std::string corner = process_corner(process);

    std::filesystem::path folder = location.flow_home / "platforms" / "asap7" / "lib" / "NLDM";
    std::error_code code;
    if (!std::filesystem::is_directory(folder, code))
        throw Error("kit Liberty folder " + folder.string() + " not found");

    std::regex pattern("asap7sc7p5t_.+_" + liberty_flavour + "_" + corner + "_nldm_.+\\.lib(\\.gz)?");
    std::vector<std::filesystem::path> found;
    for (const auto& entry : std::filesystem::directory_iterator(folder)) {
        if (std::regex_match(entry.path().filename().string(), pattern) &&
            std::filesystem::is_regular_file(entry.path(), code))
            found.push_back(entry.path());
    }
    std::sort(found.begin(), found.end());

    // the kit links some old dates to newer files, keep each file once
    std::vector<std::filesystem::path> unique;
    std::set<std::filesystem::path> seen;
    for (const auto& path : found)
        if (seen.insert(std::filesystem::weakly_canonical(path, code)).second)
            unique.push_back(path);

    if (unique.empty())
        throw Error("no kit Liberty file asap7sc7p5t_*_" + liberty_flavour + "_" + corner + "_nldm_*.lib* in " +
                    folder.string());
    return unique;
}

std::filesystem::path model_card(const Location& location, const std::string& kit, const std::string& process)
{
    require_kit(kit);
    return existing(location.pdk_root / "asap7" / "models" / "ngspice" / ("7nm_" + process_corner(process) + ".pm"),
                    "kit model card");
}

std::filesystem::path osdi_library(const Location& location, const std::string& kit)
{
    require_kit(kit);
    return existing(location.pdk_root / "asap7" / "models" / "osdi" / "bsimcmg.osdi", "kit OSDI library");
}

}
