#include "check/case_grid.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

#include "circuits/case.h"
#include "circuits/reference.h"
#include "error.h"
#include "write/points.h"

namespace cuvol::check {

namespace fs = std::filesystem;

namespace {

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// how far a value lies outside an axis, as a share of the axis span; zero inside
double excess(double value, const std::vector<double>& axis)
{
    if (axis.size() < 2 || !(axis.back() > axis.front()))
        throw Error("a grid axis needs two increasing points");
    if (!std::isfinite(value))
        throw Error("a gate condition is not a finite number");
    double span = axis.back() - axis.front();
    return std::max({0.0, (axis.front() - value) / span, (value - axis.back()) / span});
}

}

Item grid_item(const GateCondition& gate, const std::vector<double>& slews, const std::vector<double>& loads)
{
    Item item;
    item.key = gate.key;
    item.figure = std::max({excess(gate.slew, slews), excess(gate.rise_load, loads), excess(gate.fall_load, loads)});
    item.bound = clamp_share;
    item.unit = "of span";
    item.pass = item.figure <= clamp_share;
    item.note = "slew " + format("%.2f", gate.slew) + " ps in " + format("%g", slews.front()) + " to " +
                format("%g", slews.back()) + ", load " + format("%.3f", gate.rise_load) + " / " +
                format("%.3f", gate.fall_load) + " fF in " + format("%g", loads.front()) + " to " +
                format("%g", loads.back());
    return item;
}

CaseGrid case_grid_items(const measure::Setup& settled_setup, const measure::Config& config, const fs::path& cases,
                         const fs::path& executable)
{
    measure::Setup setup = settled_setup;
    setup.max_step = config.delay_functions.max_step;
    fs::path points_folder = setup.build / "delayfn" / "points" / setup.corner.name;
    std::map<std::string, std::vector<measure::PinLoad>> pins =
        write::read_pin_loads(setup.build / "delayfn" / "pins" / (setup.corner.name + ".json"));
    std::map<std::string, measure::CellPoints> points;
    for (const std::string& cell : config.delay_functions.cells)
        points[cell] = write::read_points(points_folder / (cell + ".json"));

    std::vector<circuits::Case> sources = circuits::read_cases(cases);
    std::vector<circuits::Circuit> prepared;
    for (const circuits::Case& source : sources)
        prepared.push_back(circuits::prepare_circuit(setup, source));
    std::vector<std::vector<circuits::NetSlew>> slews = circuits::settled_slews(setup, prepared, executable);

    auto pin_load = [&](const circuits::Pin& pin) {
        auto cell = pins.find(pin.cell);
        if (cell != pins.end()) {
            for (const measure::PinLoad& load : cell->second) {
                if (load.pin == pin.pin)
                    return load;
            }
        }
        throw Error("no delay-equivalent load of " + pin.cell + " pin " + pin.pin + " (it drives a measured cell's net)");
    };

    CaseGrid grid;
    std::set<std::string> skipped;
    for (std::size_t c = 0; c < prepared.size(); ++c) {
        const circuits::Circuit& circuit = prepared[c];
        std::map<std::string, const circuits::NetSlew*> net_slews;
        for (const circuits::NetSlew& slew : slews[c])
            net_slews[slew.net] = &slew;

        for (const circuits::Net& net : circuit.view.nets) {
            for (const circuits::Pin& receiver : net.receivers) {
                if (receiver.load)
                    continue;
                auto measured = points.find(receiver.cell);
                if (measured == points.end()) {
                    skipped.insert(sources[c].name + "/" + receiver.instance + " (" + receiver.cell + ")");
                    continue;
                }
                const measure::ArcPoints* arc = nullptr;
                for (const measure::ArcPoints& candidate : measured->second.arcs) {
                    if (candidate.arc.pin == receiver.pin)
                        arc = &candidate;
                }
                if (!arc)
                    throw Error(sources[c].name + "/" + receiver.instance + ": " + receiver.cell + " has no measured arc of pin " +
                                receiver.pin);
                auto slew = net_slews.find(net.name);
                if (slew == net_slews.end())
                    throw Error(sources[c].name + ": net " + net.name + " has no settled slew");

                GateCondition gate;
                gate.key = "cases:" + sources[c].name + "/" + receiver.instance;
                gate.slew = (slew->second->rise + slew->second->fall) / 2;
                bool found = false;
                for (const circuits::Net& output : circuit.view.nets) {
                    if (output.driver.instance != receiver.instance || output.primary_input)
                        continue;
                    found = true;
                    for (const circuits::Pin& fanout : output.receivers) {
                        measure::PinLoad load = pin_load(fanout);
                        gate.rise_load += load.rise;
                        gate.fall_load += load.fall;
                    }
                }
                if (!found)
                    throw Error(sources[c].name + "/" + receiver.instance + " drives no net");
                grid.items.push_back(grid_item(gate, arc->slews, arc->loads));
            }
        }
    }
    grid.not_measured.assign(skipped.begin(), skipped.end());
    return grid;
}

}
