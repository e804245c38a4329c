#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "kit/liberty_syntax.h"

namespace cuvol::kit {

struct Header {
    std::string library_name;
    std::filesystem::path path;
    std::vector<liberty::Attribute> attributes;
    std::vector<liberty::Group> groups;
    double voltage = 0;
    double temperature = 0;
    double delay_threshold_rise = 0;
    double delay_threshold_fall = 0;
    double slew_lower_rise = 0;
    double slew_upper_rise = 0;
    double slew_lower_fall = 0;
    double slew_upper_fall = 0;
    double slew_derate = 0;
};

struct Grid {
    std::string related_pin;
    std::string when;
    std::string template_name;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

struct KitCell {
    std::string name;
    Header header;
    std::vector<std::string> inputs;
    std::string output;
    std::string function;
    std::vector<Grid> grids;

    const Grid& grid(const std::string& related_pin, const std::string& when) const;
};

KitCell read_kit_cell(const Location& location, const std::string& kit, const std::string& cell, const std::string& process);
KitCell read_kit_cell(const std::filesystem::path& library, const std::string& cell);

double lef_area(const std::filesystem::path& lef, const std::string& cell);

}
