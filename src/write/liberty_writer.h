#pragma once

#include <string>
#include <vector>

#include "kit/kit_library.h"

namespace cuvol::write {

struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;
};

struct TimingArc {
    std::string related_pin;
    std::string when;
    std::string sense;
    std::string template_name;
    Table cell_rise;
    Table rise_transition;
    Table cell_fall;
    Table fall_transition;
};

struct InputPin {
    std::string name;
    double rise_capacitance = 0;
    double fall_capacitance = 0;
};

struct CellModel {
    std::string name;
    double area = 0;
    std::vector<InputPin> inputs;
    std::string output;
    std::string function;
    double max_capacitance = 0;
    std::vector<TimingArc> arcs;
};

std::string liberty_text(const std::string& library_name, const kit::Header& header, const CellModel& cell);

}
