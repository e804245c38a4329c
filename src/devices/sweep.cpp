#include "devices/sweep.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

#include "error.h"
#include "session/deck.h"
#include "session/worker.h"

namespace cuvol::devices {

namespace fs = std::filesystem;

namespace {

constexpr double pi = 3.14159265358979323846;

// swept voltages land within this of their grid value; ngspice adds its steps up one by one
constexpr double snap_tolerance = 1e-6;

std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

double rounded(double volts)
{
    return std::round(volts * 1e9) / 1e9;
}

std::size_t index_on(const std::vector<double>& axis, double value, const std::string& what)
{
    std::size_t best = 0;
    for (std::size_t i = 1; i < axis.size(); ++i) {
        if (std::abs(axis[i] - value) < std::abs(axis[best] - value))
            best = i;
    }
    if (std::abs(axis[best] - value) > snap_tolerance)
        throw Error(what + " " + number(value) + " V lies off the grid");
    return best;
}

struct Applied {
    double vgs = 0;
    double vds = 0;
};

// the drain sits at 0 V, so vds is minus the source voltage and vgs is the gate source's own value
std::vector<Applied> applied(const session::Result& result, const kit::DeviceName& device)
{
    const session::Record& gate = result.record("v(gate)");
    const session::Record& source = result.record("v(source)");
    if (gate.real.size() != source.real.size() || gate.real.empty())
        throw Error("run gave " + std::to_string(gate.real.size()) + " gate and " + std::to_string(source.real.size()) +
                    " source samples");
    std::vector<Applied> points;
    for (std::size_t i = 0; i < gate.real.size(); ++i)
        points.push_back({device.polarity * (gate.real[i] - source.real[i]), -device.polarity * source.real[i]});
    return points;
}

// the drain source takes the nfet's current out of the drain and the pfet's into it
double conduction_current(double source_amperes, const kit::DeviceName& device)
{
    return -device.polarity * source_amperes * 1e3;
}

std::string dc_sweep(const std::string& source, double start, double stop, double step, int polarity)
{
    // the stop lies a quarter step past the last point, so that summed steps cannot drop it
    return source + " " + number(polarity * start) + " " + number(polarity * (stop + step / 4)) + " " +
           number(polarity * step);
}

}

std::vector<double> span_points(const std::vector<Span>& spans)
{
    std::vector<double> points = {0.0};
    for (const Span& span : spans) {
        if (!(span.step > 0) || !(span.end > points.back()))
            throw Error("grid spans must rise with positive steps");
        long count = std::lround((span.end - points.back()) / span.step);
        if (count < 1 || std::abs(points.back() + count * span.step - span.end) > 1e-9)
            throw Error("a grid span of " + number(span.step) + " V steps does not end on " + number(span.end) + " V");
        double start = points.back();
        for (long k = 1; k <= count; ++k)
            points.push_back(rounded(start + k * span.step));
    }
    return points;
}

std::string describe(const std::vector<Span>& spans)
{
    std::string text;
    double start = 0;
    for (const Span& span : spans) {
        text += (text.empty() ? "" : ", ") + number(start) + " to " + number(span.end) + " V in " +
                number(span.step * 1e3) + " mV steps";
        start = span.end;
    }
    return text;
}

Grid standard_grid(double vdd)
{
    Grid grid;
    grid.gate_spans = {{0.01, vdd}};
    // near 0 V the subthreshold current rises as 1 - exp(-vds / vt), which a straight line follows badly
    grid.drain_spans = {{0.0005, 0.01}, {0.001, 0.05}, {0.005, vdd}};
    grid.capacitance_drains = {0.0, vdd};
    grid.gate = span_points(grid.gate_spans);
    grid.drain = span_points(grid.drain_spans);
    return grid;
}

session::Job device_job(const measure::Setup& setup, const kit::DeviceName& device, int fins)
{
    if (fins < 1)
        throw Error("a device has at least one fin");
    std::string deck = session::read_deck(setup.root / "decks" / "device.sp");
    session::Job job;
    job.deck = session::fill_deck(
        deck, {{"device", device.full},
               {"fins", std::to_string(fins)},
               {"length", number(length_nm) + "n"},
               {"models", fs::absolute(kit::model_card(setup.location, setup.kit, setup.corner.process)).string()},
               {"temperature", number(setup.corner.temperature)}});
    job.alters = {{"vgate", "0"}, {"vsource", "0"}};
    job.records = {"v(gate)", "v(source)", "i(vdrain)"};
    job.label = device.full + " nfin=" + std::to_string(fins);
    return job;
}

session::Job operating_point(const session::Job& base, const kit::DeviceName& device, double vgs, double vds)
{
    session::Job job = base;
    job.alters = {{"vgate", number(device.polarity * vgs)}, {"vsource", number(-device.polarity * vds)}};
    job.analysis = "op";
    job.label = base.label + " op vgs=" + number(vgs) + " vds=" + number(vds);
    return job;
}

session::Job capacitance_run(const session::Job& base, const kit::DeviceName& device, double vgs, double vds)
{
    session::Job job = operating_point(base, device, vgs, vds);
    job.analysis = "ac lin 1 " + number(capacitance_frequency) + " " + number(capacitance_frequency);
    job.records = {"i(vgate)"};
    job.label = base.label + " cgg vgs=" + number(vgs) + " vds=" + number(vds);
    return job;
}

double drain_current_of(const session::Result& result, const kit::DeviceName& device)
{
    const session::Record& current = result.record("i(vdrain)");
    if (current.real.size() != 1)
        throw Error("an operating point gave " + std::to_string(current.real.size()) + " drain current samples");
    return conduction_current(current.real[0], device);
}

double gate_capacitance_of(const session::Result& result)
{
    const session::Record& current = result.record("i(vgate)");
    if (current.imaginary.size() != 1)
        throw Error("an AC run gave " + std::to_string(current.imaginary.size()) + " gate current samples");
    // the source's branch current flows into its positive node, away from the gate
    return -current.imaginary[0] / (2 * pi * capacitance_frequency) * 1e15;
}

Sweep sweep_jobs(const measure::Setup& setup, const kit::DeviceName& device, const Grid& grid)
{
    if (grid.gate_spans.size() != 1)
        throw Error("a DC sweep takes one gate step");
    Sweep sweep;
    session::Job base = device_job(setup, device, 1);

    double start = 0;
    for (const Span& span : grid.drain_spans) {
        double first = start == 0 ? 0 : rounded(start + span.step);
        session::Job job = base;
        job.analysis = "dc " + dc_sweep("vsource", -first, -span.end, -span.step, device.polarity) + " " +
                       dc_sweep("vgate", 0, grid.gate.back(), grid.gate_spans.front().step, device.polarity);
        job.label = base.label + " id vds=" + number(first) + ".." + number(span.end);
        sweep.current_jobs.push_back(sweep.jobs.size());
        sweep.jobs.push_back(job);
        start = span.end;
    }

    for (double vds : grid.capacitance_drains) {
        for (double vgs : grid.gate) {
            sweep.capacitance_jobs.push_back(sweep.jobs.size());
            sweep.jobs.push_back(capacitance_run(base, device, vgs, vds));
        }
    }
    return sweep;
}

DeviceTables assemble(const measure::Setup& setup, const kit::DeviceName& device, const Grid& grid, const Sweep& sweep,
                      const std::vector<session::Result>& results)
{
    auto result_of = [&](std::size_t index) -> const session::Result& {
        const session::Result& result = results.at(index);
        if (!result.ok)
            throw Error(device.full + ": " + result.failure);
        return result;
    };

    std::vector<double> currents(grid.gate.size() * grid.drain.size(), 0.0);
    std::vector<int> filled(currents.size(), 0);
    for (std::size_t index : sweep.current_jobs) {
        const session::Result& result = result_of(index);
        std::vector<Applied> points = applied(result, device);
        const session::Record& current = result.record("i(vdrain)");
        if (current.real.size() != points.size())
            throw Error(device.full + ": drain current and voltages differ in length");
        for (std::size_t i = 0; i < points.size(); ++i) {
            std::size_t g = index_on(grid.gate, points[i].vgs, device.full + " vgs");
            std::size_t d = index_on(grid.drain, points[i].vds, device.full + " vds");
            std::size_t cell = g * grid.drain.size() + d;
            currents[cell] = conduction_current(current.real[i], device);
            ++filled[cell];
        }
    }
    for (std::size_t cell = 0; cell < filled.size(); ++cell) {
        if (filled[cell] != 1)
            throw Error(device.full + ": grid point vgs=" + number(grid.gate[cell / grid.drain.size()]) +
                        " vds=" + number(grid.drain[cell % grid.drain.size()]) + " was swept " +
                        std::to_string(filled[cell]) + " times");
    }

    std::vector<double> capacitances(grid.gate.size() * grid.capacitance_drains.size(), 0.0);
    std::size_t next = 0;
    for (std::size_t d = 0; d < grid.capacitance_drains.size(); ++d) {
        for (std::size_t g = 0; g < grid.gate.size(); ++g) {
            const session::Result& result = result_of(sweep.capacitance_jobs.at(next++));
            capacitances[g * grid.capacitance_drains.size() + d] = gate_capacitance_of(result);
        }
    }

    DeviceTables tables;
    tables.device = device.full;
    tables.kit = setup.kit;
    tables.corner = setup.corner;
    tables.length_nm = length_nm;
    tables.frequency = capacitance_frequency;
    tables.drain_current = Table(grid.gate, grid.drain, currents, Scale::logarithmic);
    tables.gate_capacitance = Table(grid.gate, grid.capacitance_drains, capacitances, Scale::linear);
    return tables;
}

SweepRun sweep_devices(const measure::Setup& setup, const std::vector<std::string>& devices,
                       const fs::path& executable)
{
    Grid grid = standard_grid(setup.corner.vdd);
    std::vector<kit::DeviceName> names;
    std::vector<Sweep> sweeps;
    std::vector<session::Job> jobs;
    std::vector<std::size_t> offsets;
    for (const std::string& device : devices) {
        names.push_back(kit::parse_device_name(setup.kit, device));
        sweeps.push_back(sweep_jobs(setup, names.back(), grid));
        offsets.push_back(jobs.size());
        jobs.insert(jobs.end(), sweeps.back().jobs.begin(), sweeps.back().jobs.end());
    }

    std::vector<session::Result> results = session::run_jobs(jobs, measure::pool_options(setup, executable));

    SweepRun run;
    for (std::size_t n = 0; n < names.size(); ++n) {
        std::size_t count = sweeps[n].jobs.size();
        std::vector<session::Result> own(results.begin() + static_cast<long>(offsets[n]),
                                         results.begin() + static_cast<long>(offsets[n] + count));
        run.tables.push_back(assemble(setup, names[n], grid, sweeps[n], own));
    }
    for (const session::Result& result : results) {
        ++run.runs;
        run.points += result.points;
        run.core_seconds += result.seconds;
    }
    return run;
}

std::string sweep_report(const std::string& config, const measure::Corner& corner, const Grid& grid,
                         const SweepRun& run, double wall_seconds)
{
    std::ostringstream text;
    char line[256];
    text << "# Device tables\n\n";
    text << "Written by `cuvol devices --config " << config << "` at the " << corner.name << " corner ("
         << number(corner.vdd) << " V, " << number(corner.temperature) << " C), L = " << number(length_nm)
         << " nm, one fin.\n\n";
    text << "| axis | points | grid |\n|---|---|---|\n";
    text << "| Id: vgs | " << grid.gate.size() << " | " << describe(grid.gate_spans) << " |\n";
    text << "| Id: vds | " << grid.drain.size() << " | " << describe(grid.drain_spans) << " |\n";
    text << "| Cgg: vgs | " << grid.gate.size() << " | as Id |\n";
    text << "| Cgg: vds | " << grid.capacitance_drains.size() << " |";
    for (std::size_t i = 0; i < grid.capacitance_drains.size(); ++i)
        text << (i == 0 ? " " : i + 1 == grid.capacitance_drains.size() ? " and " : ", ")
             << number(grid.capacitance_drains[i]);
    text << " V |\n\n";
    text << "| device | Id at vgs = vds = VDD (mA) | Id at vgs = 0, vds = VDD (pA) | Cgg at vgs = 0, VDD, vds = 0 (fF) |\n";
    text << "|---|---|---|---|\n";
    for (const DeviceTables& tables : run.tables) {
        double top = grid.gate.back();
        std::snprintf(line, sizeof line, "| %s | %.5g | %.4g | %.5g, %.5g |\n", tables.device.c_str(),
                      tables.current(top, grid.drain.back(), 1), tables.current(0, grid.drain.back(), 1) * 1e9,
                      tables.capacitance(0, 0, 1), tables.capacitance(top, 0, 1));
        text << line;
    }
    std::snprintf(line, sizeof line, "\n%ld runs, %ld points, %.1f core-seconds, %.1f s wall.\n", run.runs, run.points,
                  run.core_seconds, wall_seconds);
    text << line;
    return text.str();
}

}
