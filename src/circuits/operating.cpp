#include "circuits/operating.h"

#include <algorithm>
#include <set>

#include "circuits/case.h"
#include "circuits/reference.h"
#include "error.h"

namespace cuvol::circuits {

namespace fs = std::filesystem;

std::vector<Circuit> prepare_cases(const measure::Setup& setup, const fs::path& cases)
{
    std::vector<Circuit> prepared;
    for (const Case& source : read_cases(cases))
        prepared.push_back(prepare_circuit(setup, source));
    return prepared;
}

CaseOperation operate_cases(const measure::Setup& setup, const std::vector<std::string>& cells,
                            const std::map<std::string, std::vector<measure::PinLoad>>& pins, const fs::path& cases,
                            const fs::path& executable)
{
    return operate_circuits(setup, cells, pins, prepare_cases(setup, cases), executable);
}

namespace {

using Tally = std::map<std::string, std::pair<int, measure::CellPin>>;

void count(Tally& tally, const measure::CellPin& pin)
{
    auto& entry = tally[pin.name()];
    ++entry.first;
    entry.second = pin;
}

// the most frequent entry, the first by name among equals
const measure::CellPin* most_frequent(const Tally& tally)
{
    const std::pair<int, measure::CellPin>* best = nullptr;
    for (const auto& [name, entry] : tally) {
        if (!best || entry.first > best->first)
            best = &entry;
    }
    return best ? &best->second : nullptr;
}

// the input of a driving gate that switches: its first pin on a net that is not tied
measure::CellPin switching_input(const Circuit& circuit, const Pin& driver)
{
    for (const Instance& instance : circuit.source.module.instances) {
        if (instance.name != driver.instance)
            continue;
        const kit::KitCell& cell = circuit.cells.at(instance.cell);
        for (const Connection& connection : instance.connections) {
            if (connection.pin != cell.output && connection.net != tied_low && connection.net != tied_high)
                return {instance.cell, connection.pin};
        }
        throw Error("case " + circuit.source.name + ": " + instance.name + " drives a net with no switching input");
    }
    throw Error("case " + circuit.source.name + ": no instance " + driver.instance);
}

}

std::vector<measure::ArcContext> arc_contexts(const std::vector<Circuit>& circuits, const measure::CellPlan& cell)
{
    std::map<std::string, Tally> drivers;
    std::map<std::string, Tally> receivers;
    Tally cell_drivers;
    Tally cell_receivers;
    for (const Circuit& circuit : circuits) {
        for (const Net& net : circuit.view.nets) {
            for (const Pin& gate : net.receivers) {
                if (gate.load || gate.cell != cell.cell)
                    continue;
                if (!net.primary_input) {
                    measure::CellPin driver = switching_input(circuit, net.driver);
                    count(drivers[gate.pin], driver);
                    count(cell_drivers, driver);
                }
                for (const Net& output : circuit.view.nets) {
                    if (output.primary_input || output.driver.instance != gate.instance)
                        continue;
                    for (const Pin& fanout : output.receivers) {
                        count(receivers[gate.pin], {fanout.cell, fanout.pin});
                        count(cell_receivers, {fanout.cell, fanout.pin});
                    }
                }
            }
        }
    }

    measure::CellPin inverter{"INVx2_" + cell.cell.substr(cell.cell.find('_') + 1), "A"};
    auto choose = [&](const std::map<std::string, Tally>& by_pin, const Tally& by_cell, const std::string& pin) {
        auto found = by_pin.find(pin);
        if (found != by_pin.end()) {
            if (const measure::CellPin* best = most_frequent(found->second))
                return *best;
        }
        if (const measure::CellPin* best = most_frequent(by_cell))
            return *best;
        return inverter;
    };
    std::vector<measure::ArcContext> contexts;
    for (const measure::ArcPlan& arc : cell.arcs)
        contexts.push_back({choose(drivers, cell_drivers, arc.arc.pin), choose(receivers, cell_receivers, arc.arc.pin)});
    return contexts;
}

CaseOperation operate_circuits(const measure::Setup& setup, const std::vector<std::string>& cells,
                               const std::map<std::string, std::vector<measure::PinLoad>>& pins,
                               const std::vector<Circuit>& prepared, const fs::path& executable)
{
    std::vector<SettledMeasure> settled = settled_runs(setup, prepared, executable);

    auto pin_load = [&](const Pin& pin) {
        if (const measure::PinLoad* load = measure::find_pin_load(pins, {pin.cell, pin.pin}))
            return *load;
        throw Error("no delay-equivalent load of " + pin.cell + " pin " + pin.pin + " (it drives a measured cell's net)");
    };

    CaseOperation operation;
    std::set<std::string> skipped;
    for (std::size_t c = 0; c < prepared.size(); ++c) {
        const Circuit& circuit = prepared[c];
        std::map<std::string, const NetSlew*> net_slews;
        for (const NetSlew& slew : settled[c].slews)
            net_slews[slew.net] = &slew;

        for (const Net& net : circuit.view.nets) {
            for (const Pin& receiver : net.receivers) {
                if (receiver.load)
                    continue;
                if (std::find(cells.begin(), cells.end(), receiver.cell) == cells.end()) {
                    skipped.insert(circuit.source.name + "/" + receiver.instance + " (" + receiver.cell + ")");
                    continue;
                }
                auto slew = net_slews.find(net.name);
                if (slew == net_slews.end())
                    throw Error(circuit.source.name + ": net " + net.name + " has no settled slew");

                GateOperation gate;
                gate.case_name = circuit.source.name;
                gate.instance = receiver.instance;
                gate.cell = receiver.cell;
                gate.pin = receiver.pin;
                gate.slew = (slew->second->rise + slew->second->fall) / 2;
                bool found = false;
                for (const Net& output : circuit.view.nets) {
                    if (output.driver.instance != receiver.instance || output.primary_input)
                        continue;
                    found = true;
                    for (const Pin& fanout : output.receivers) {
                        measure::PinLoad load = pin_load(fanout);
                        gate.rise_load += load.rise;
                        gate.fall_load += load.fall;
                    }
                }
                if (!found)
                    throw Error(circuit.source.name + "/" + receiver.instance + " drives no net");
                for (const GateDelay& delay : settled[c].delays) {
                    if (delay.instance == receiver.instance && delay.pin == receiver.pin) {
                        gate.settled_rise = delay.rise;
                        gate.settled_fall = delay.fall;
                    }
                }
                operation.gates.push_back(gate);
            }
        }
    }
    operation.not_measured.assign(skipped.begin(), skipped.end());
    return operation;
}

measure::OffGridCondition most_used(const std::vector<GateOperation>& gates, const std::string& cell, const std::string& pin)
{
    std::vector<double> slews;
    std::vector<double> loads;
    for (bool any_pin : {false, true}) {
        for (const GateOperation& gate : gates) {
            if (gate.cell == cell && (any_pin || gate.pin == pin)) {
                slews.push_back(gate.slew);
                loads.push_back((gate.rise_load + gate.fall_load) / 2);
            }
        }
        if (!slews.empty())
            break;
    }
    if (slews.empty())
        throw Error("no case uses " + cell + ", so it has no condition where the cases operate it");
    measure::OffGridCondition condition;
    condition.role = "cases";
    condition.slew = measure::median(slews);
    condition.load = measure::median(loads);
    return condition;
}

}
