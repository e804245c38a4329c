#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/function.h"
#include "kit/kit.h"
#include "kit/kit_library.h"
#include "measure/config.h"
#include "session/job.h"
#include "write/liberty_writer.h"

namespace cuvol::measure {

struct ArcPlan {
    kit::Arc arc;
    kit::Grid grid;
    std::vector<double> slews;
    std::vector<double> loads;
    std::vector<double> added_slews;
    std::vector<double> added_loads;
};

struct CellPlan {
    std::string cell;
    kit::KitCell kit_cell;
    std::filesystem::path netlist;
    std::vector<std::string> ports;
    std::vector<ArcPlan> arcs;
    double area = 0;
};

struct Stimulus {
    double slew = 0;
    double load = 0;
    double settle = 0;
    double ramp = 0;
    double rise_start = 0;
    double fall_start = 0;
    double stop = 0;
};

struct PointMeasure {
    bool settled = false;
    std::string problem;
    double rise_delay = 0;
    double fall_delay = 0;
    double rise_slew = 0;
    double fall_slew = 0;
    double input_rise_charge = 0;
    double input_fall_charge = 0;
};

CellPlan plan_cell(const Setup& setup, const std::string& cell, const AddedPoints& added);
std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell);

Stimulus stimulus(const kit::Header& header, double slew, double load, double settle, double max_step);
session::Job settled_job(const Setup& setup, const CellPlan& plan, const ArcPlan& arc, const Stimulus& stimulus,
                         double max_step);
PointMeasure measure_point(const kit::Header& header, const ArcPlan& arc, const Stimulus& stimulus,
                           const session::Result& result);

struct CellTables {
    write::CellModel model;
    std::vector<std::string> notes;
    long runs = 0;
    double seconds = 0;
};

CellTables characterise(const Setup& setup, const CellPlan& plan, const std::filesystem::path& executable);
std::vector<CellTables> characterise_cells(const Setup& setup, const std::vector<CellPlan>& plans,
                                           const std::filesystem::path& executable);
double first_settle(double load);

}
