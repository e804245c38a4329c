#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "devices/device.h"
#include "kit/kit.h"
#include "measure/config.h"
#include "session/job.h"

namespace cuvol::devices {

// equal steps from the end of the span before up to end
struct Span {
    double step = 0;
    double end = 0;
};

struct Grid {
    std::vector<Span> gate_spans;
    std::vector<Span> drain_spans;
    std::vector<double> capacitance_drains;
    std::vector<double> gate;
    std::vector<double> drain;
};

constexpr double length_nm = 20;
constexpr double capacitance_frequency = 1e6;

Grid standard_grid(double vdd);
std::vector<double> span_points(const std::vector<Span>& spans);
std::string describe(const std::vector<Span>& spans);

session::Job device_job(const measure::Setup& setup, const kit::DeviceName& device, int fins);
session::Job operating_point(const session::Job& base, const kit::DeviceName& device, double vgs, double vds);
session::Job capacitance_run(const session::Job& base, const kit::DeviceName& device, double vgs, double vds);

double drain_current_of(const session::Result& result, const kit::DeviceName& device);
double gate_capacitance_of(const session::Result& result);

struct Sweep {
    std::vector<session::Job> jobs;
    std::vector<std::size_t> current_jobs;
    std::vector<std::size_t> capacitance_jobs;
};

Sweep sweep_jobs(const measure::Setup& setup, const kit::DeviceName& device, const Grid& grid);
DeviceTables assemble(const measure::Setup& setup, const kit::DeviceName& device, const Grid& grid, const Sweep& sweep,
                      const std::vector<session::Result>& results);

struct SweepRun {
    std::vector<DeviceTables> tables;
    long runs = 0;
    long points = 0;
    double core_seconds = 0;
};

std::string sweep_report(const std::string& config, const measure::Corner& corner, const Grid& grid,
                         const SweepRun& run, double wall_seconds);

SweepRun sweep_devices(const measure::Setup& setup, const std::vector<std::string>& devices,
                       const std::filesystem::path& executable);

}
