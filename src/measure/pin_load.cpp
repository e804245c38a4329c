#include "measure/pin_load.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "error.h"
#include "kit/netlist.h"
#include "measure/testbench.h"
#include "session/deck.h"
#include "session/worker.h"

namespace cuvol::measure {

namespace fs = std::filesystem;

namespace {

constexpr double first_edge = 10.013;
constexpr double window = 120.0;

std::string instance(const std::string& name, const std::vector<std::string>& ports,
                     const std::map<std::string, std::string>& nodes, const std::string& cell)
{
    return name + " " + port_nodes(ports, nodes, cell) + " " + cell + "\n";
}

const kit::Arc& first_arc(const CellPlan& cell, const std::string& pin)
{
    for (const ArcPlan& arc : cell.arcs) {
        if (arc.arc.pin == pin)
            return arc.arc;
    }
    throw Error(cell.cell + ": input " + pin + " has no arc");
}

}

PinTestbench plan_pin_testbench(const Setup& setup, const std::string& cell)
{
    PinTestbench bench;
    bench.cell = plan_cell(setup, cell, {});
    kit::CellName name = kit::parse_cell_name(setup.kit, cell);
    bench.driver = "INVx2_" + cell.substr(cell.find('_') + 1);
    if (kit::parse_cell_name(setup.kit, bench.driver).flavour != name.flavour)
        throw Error(cell + ": its driver " + bench.driver + " is of another flavour");
    bench.driver_netlist = kit::write_netlist(kit::spice_netlist(setup.location, setup.kit, name.flavour), bench.driver,
                                              setup.build / "netlists");
    bench.driver_ports = subckt_ports(read_text(bench.driver_netlist), bench.driver);
    return bench;
}

session::Job pin_job(const Setup& setup, const PinTestbench& bench, const std::string& pin, double capacitance,
                     double driver_slew)
{
    double vdd = setup.corner.vdd;
    const kit::Header& header = bench.cell.kit_cell.header;
    Thresholds levels = thresholds(header);
    double ramp = driver_slew / levels.derate / ((levels.upper - levels.lower) / levels.vdd);

    std::string receivers;
    bool real = capacitance < 0;
    if (real) {
        const kit::Arc& arc = first_arc(bench.cell, pin);
        std::map<std::string, std::string> dut = {{"VDD", "supply"}, {"VSS", "ground"}};
        for (const auto& [side, level] : arc.side)
            dut[side] = level ? "supply" : "ground";
        std::map<std::string, std::string> copy = dut;
        dut[pin] = "pin";
        dut[bench.cell.kit_cell.output] = "copy_in";
        copy[pin] = "copy_in";
        copy[bench.cell.kit_cell.output] = "copy_out";
        receivers = instance("xreceiver", bench.cell.ports, dut, bench.cell.cell) +
                    instance("xcopy", bench.cell.ports, copy, bench.cell.cell);
    }
    std::string driver = port_nodes(bench.driver_ports, {{"A", "source"}, {"Y", "drive"}, {"VDD", "supply"}, {"VSS", "ground"}},
                                   bench.driver);

    std::set<std::string> netlists = {fs::absolute(bench.cell.netlist).string(), fs::absolute(bench.driver_netlist).string()};
    std::string includes;
    for (const std::string& netlist : netlists)
        includes += ".include \"" + netlist + "\"\n";

    std::string deck = session::fill_deck(session::read_deck(setup.root / "decks" / "pin_load.sp"),
                                          {{"driver", bench.driver},
                                           {"receiver", real ? bench.cell.cell + " pin " + pin : "a linear capacitor"},
                                           {"models", kit::model_card(setup.location, setup.kit, setup.corner.process).string()},
                                           {"netlists", includes},
                                           {"temperature", deck_number(setup.corner.temperature)},
                                           {"vdd", deck_number(vdd)},
                                           {"driver_ports", driver},
                                           {"receivers", receivers}});

    // the driver's input rises first, so the pin falls first
    double second = first_edge + ramp + window;
    double stop = second + ramp + window;
    auto seconds = [](double picoseconds) { return deck_number(picoseconds * 1e-12); };
    session::Job job;
    job.label = bench.cell.cell + "/" + pin + (real ? " real receiver" : " linear " + deck_number(capacitance) + " fF");
    job.deck = deck;
    job.alters = {{"cload", deck_number(std::max(capacitance, 0.0) * 1e-15)},
                  {"@vsource[pwl]", "[ 0 0 " + seconds(first_edge) + " 0 " + seconds(first_edge + ramp) + " " +
                                        deck_number(vdd) + " " + seconds(second) + " " + deck_number(vdd) + " " +
                                        seconds(second + ramp) + " 0 ]"}};
    job.step = setup.max_step;
    job.stop = stop;
    job.max_step = setup.max_step;
    job.watches = {{"v(source)", {levels.middle}}, {"v(drive)", {levels.middle}}};
    job.integrals = {{"i(vsense)", {0.0, second, stop - 10 * setup.max_step}},
                     {"v(drive)", {second - 1, stop - 10 * setup.max_step}}};
    return job;
}

DriverDelays driver_delays(const Setup& setup, const PinTestbench& bench, const session::Result& result)
{
    if (!result.ok)
        throw Error("pin-load run failed: " + result.failure);
    Thresholds levels = thresholds(bench.cell.kit_cell.header);
    const session::Trace& source = result.trace("v(source)", levels.middle);
    const session::Trace& drive = result.trace("v(drive)", levels.middle);
    if (source.crossings.size() != 2 || drive.crossings.size() != 2 || source.crossings[0].direction != 1 ||
        drive.crossings[0].direction != -1 || drive.crossings[1].direction != 1)
        throw Error("pin-load run of " + bench.cell.cell + " does not switch the pin once each way");

    // the pin must be back at its rail before the second edge and at the end
    const std::vector<double>& rails = result.levels.at(1);
    if (std::abs(rails.at(0)) > 0.005 * levels.vdd || std::abs(rails.at(1) - levels.vdd) > 0.005 * levels.vdd)
        throw Error("pin-load run of " + bench.cell.cell + " does not settle within its window");

    DriverDelays delays;
    delays.fall = drive.crossings[0].time - source.crossings[0].time;
    delays.rise = drive.crossings[1].time - source.crossings[1].time;

    // charge into the pin, in A ps, over each full swing
    const std::vector<double>& charge = result.integrals.at(0);
    delays.fall_charge = -(charge.at(1) - charge.at(0)) / setup.corner.vdd * 1000;
    delays.rise_charge = (charge.at(2) - charge.at(1)) / setup.corner.vdd * 1000;
    return delays;
}

double next_capacitance(const std::vector<std::pair<double, double>>& samples, double target)
{
    if (samples.size() < 2)
        throw Error("a secant step needs two samples");
    const auto& a = samples[samples.size() - 2];
    const auto& b = samples.back();
    double slope = (b.second - a.second) / (b.first - a.first);
    if (!(slope > 0) || !std::isfinite(slope))
        throw Error("driver delay does not grow with its load (" + deck_number(a.first) + " fF: " + deck_number(a.second) +
                    " ps, " + deck_number(b.first) + " fF: " + deck_number(b.second) + " ps)");
    return std::max(0.0, b.first + (target - b.second) / slope);
}

std::map<std::string, std::vector<PinLoad>> measure_pin_loads(const Setup& setup, const std::vector<std::string>& cells,
                                                              double driver_slew, const fs::path& executable)
{
    struct Search {
        std::size_t bench = 0;
        std::string pin;
        int edge = 1;
        double target = 0;
        std::vector<std::pair<double, double>> samples;
        bool done = false;
        PinLoad* load = nullptr;
    };

    std::vector<PinTestbench> benches;
    for (const std::string& cell : cells)
        benches.push_back(plan_pin_testbench(setup, cell));
    session::PoolOptions options = pool_options(setup, executable);

    // real receivers
    std::vector<session::Job> jobs;
    std::vector<std::pair<std::size_t, std::string>> owners;
    for (std::size_t b = 0; b < benches.size(); ++b) {
        for (const std::string& pin : benches[b].cell.kit_cell.inputs) {
            jobs.push_back(pin_job(setup, benches[b], pin, -1, driver_slew));
            owners.push_back({b, pin});
        }
    }
    std::vector<session::Result> results = session::run_jobs(jobs, options);

    std::map<std::string, std::vector<PinLoad>> loads;
    for (std::size_t b = 0; b < benches.size(); ++b)
        loads[benches[b].cell.cell].reserve(benches[b].cell.kit_cell.inputs.size());
    std::vector<Search> searches;
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        const PinTestbench& bench = benches[owners[j].first];
        DriverDelays real = driver_delays(setup, bench, results[j]);
        PinLoad load;
        load.pin = owners[j].second;
        load.rise_charge = real.rise_charge;
        load.fall_charge = real.fall_charge;
        load.driver_rise_delay = real.rise;
        load.driver_fall_delay = real.fall;
        load.runs = 1;
        std::vector<PinLoad>& list = loads[bench.cell.cell];
        list.push_back(load);
    }
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        const PinTestbench& bench = benches[owners[j].first];
        std::vector<PinLoad>& list = loads[bench.cell.cell];
        PinLoad* load = nullptr;
        for (PinLoad& candidate : list) {
            if (candidate.pin == owners[j].second)
                load = &candidate;
        }
        for (int edge : {1, -1}) {
            Search search;
            search.bench = owners[j].first;
            search.pin = owners[j].second;
            search.edge = edge;
            search.target = edge > 0 ? load->driver_rise_delay : load->driver_fall_delay;
            search.load = load;
            searches.push_back(search);
        }
    }

    // linear capacitors, one secant search per pin and edge
    for (int round = 0;; ++round) {
        std::vector<std::size_t> open;
        std::vector<double> trial;
        jobs.clear();
        for (std::size_t s = 0; s < searches.size(); ++s) {
            Search& search = searches[s];
            if (search.done)
                continue;
            if (round >= pin_round_limit)
                throw Error(benches[search.bench].cell.cell + "/" + search.pin + ": delay-equivalent load not found in " +
                            std::to_string(pin_round_limit) + " runs");
            double next;
            if (search.samples.empty())
                next = 0.5;
            else if (search.samples.size() == 1)
                next = 1.5;
            else
                next = next_capacitance(search.samples, search.target);
            open.push_back(s);
            trial.push_back(next);
            jobs.push_back(pin_job(setup, benches[search.bench], search.pin, next, driver_slew));
        }
        if (jobs.empty())
            break;
        results = session::run_jobs(jobs, options);
        for (std::size_t j = 0; j < open.size(); ++j) {
            Search& search = searches[open[j]];
            DriverDelays linear = driver_delays(setup, benches[search.bench], results[j]);
            double delay = search.edge > 0 ? linear.rise : linear.fall;
            search.samples.push_back({trial[j], delay});
            ++search.load->runs;
            if (std::abs(delay - search.target) <= pin_match) {
                search.done = true;
                (search.edge > 0 ? search.load->rise : search.load->fall) = trial[j];
            }
        }
    }
    return loads;
}

}
