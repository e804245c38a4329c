#include "circuits/reference.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "error.h"
#include "kit/netlist.h"
#include "measure/settled.h"
#include "measure/testbench.h"
#include "session/deck.h"
#include "session/worker.h"

namespace cuvol::circuits {

namespace fs = std::filesystem;

namespace {

// no ramp of a run starts earlier than this
constexpr double earliest_corner = 5.0;

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

bool same_header(const kit::Header& a, const kit::Header& b)
{
    auto near = [](double x, double y) { return std::abs(x - y) < 1e-9; };
    return near(a.voltage, b.voltage) && near(a.temperature, b.temperature) &&
           near(a.delay_threshold_rise, b.delay_threshold_rise) &&
           near(a.delay_threshold_fall, b.delay_threshold_fall) && near(a.slew_lower_rise, b.slew_lower_rise) &&
           near(a.slew_upper_rise, b.slew_upper_rise) && near(a.slew_lower_fall, b.slew_lower_fall) &&
           near(a.slew_upper_fall, b.slew_upper_fall) && near(a.slew_derate, b.slew_derate);
}

struct Corner {
    double time = 0;
    double level = 0;
};

// the PWL corners of one stimulus; each edge is a straight ramp centred on its 50% time
std::vector<Corner> corners_of(const Circuit& circuit, const Stimulus& stimulus, double shift)
{
    std::string where = "case " + circuit.source.name + ": input " + stimulus.input;
    double ramp = input_ramp(circuit, stimulus.slew);
    double vdd = circuit.vdd;

    // order and levels
    int level = stimulus.initial;
    for (std::size_t i = 0; i < stimulus.edges.size(); ++i) {
        const Edge& edge = stimulus.edges[i];
        if (i > 0 && !(edge.time > stimulus.edges[i - 1].time))
            throw Error(where + ": the edge at " + measure::deck_number(edge.time) + " ps does not follow the edge at " +
                        measure::deck_number(stimulus.edges[i - 1].time) + " ps");
        if (edge.level == level)
            throw Error(where + ": the edge at " + measure::deck_number(edge.time) + " ps does not change its level");
        level = edge.level;
    }

    // level of edge i's ramp line at a time
    auto line = [&](std::size_t i, double time) {
        const Edge& edge = stimulus.edges[i];
        double from = i > 0 ? stimulus.edges[i - 1].level : stimulus.initial;
        return vdd * (0.5 + (edge.level - from) * (time - edge.time - shift) / ramp);
    };

    // ramps that overlap a neighbour are cut where the two lines meet, halfway between their 50% times, so that
    // every 50% crossing stays on its time and the pulse turns back short of the rail
    std::vector<Corner> corners = {{0, stimulus.initial * vdd}};
    const std::vector<Edge>& edges = stimulus.edges;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        double centre = edges[i].time + shift;
        bool cut_before = i > 0 && edges[i].time - edges[i - 1].time < ramp;
        bool cut_after = i + 1 < edges.size() && edges[i + 1].time - edges[i].time < ramp;

        double start = cut_before ? (edges[i - 1].time + edges[i].time) / 2 + shift : centre - ramp / 2;
        if (start < earliest_corner)
            throw Error("case " + circuit.source.name + ": the edge of " + stimulus.input + " at " +
                        measure::deck_number(edges[i].time) + " ps starts its ramp before " +
                        measure::deck_number(earliest_corner) + " ps");
        if (!cut_before && std::abs(start - corners.back().time) > 1e-6)
            corners.push_back({start, corners.back().level});

        double end = cut_after ? (edges[i].time + edges[i + 1].time) / 2 + shift : centre + ramp / 2;
        corners.push_back({end, cut_after ? line(i, end) : edges[i].level * vdd});
    }
    return corners;
}

std::string source_name(const std::string& input)
{
    return "vin_" + lower(input);
}

// four corners to a line, as continuation lines of the source
std::string source_line(const std::string& input, const std::string& node, const std::vector<Corner>& corners)
{
    std::string text = source_name(input) + " " + node + " 0 pwl(";
    for (std::size_t i = 0; i < corners.size(); ++i) {
        if (i % 4 == 0)
            text += "\n+";
        text += " " + measure::deck_number(corners[i].time) + "p " + measure::deck_number(corners[i].level);
    }
    return text + ")\n";
}

std::vector<std::string> net_names(const Circuit& circuit)
{
    std::vector<std::string> names;
    for (const Net& net : circuit.view.nets)
        names.push_back(net.name);
    return names;
}

void add_watches(const Circuit& circuit, session::Job& job, const std::vector<double>& marks)
{
    for (const std::string& net : net_names(circuit)) {
        job.watches.push_back({node_vector(circuit, net), thresholds(circuit)});
        job.integrals.push_back({node_vector(circuit, net), marks});
    }
}

}

Circuit prepare_circuit(const measure::Setup& setup, const Case& source)
{
    Circuit circuit;
    circuit.source = source;
    circuit.cells = read_cells(source, setup.location, setup.kit, setup.corner.process);
    circuit.view = net_view(source, circuit.cells);
    circuit.vdd = setup.corner.vdd;
    std::string where = "case " + source.name;

    // one header for the whole circuit
    const kit::KitCell& first = circuit.cells.begin()->second;
    circuit.header = first.header;
    for (const auto& [name, cell] : circuit.cells) {
        if (!same_header(cell.header, circuit.header))
            throw Error(where + ": the kit libraries of " + first.name + " and " + name +
                        " differ in voltage, temperature, thresholds or derate");
    }
    const kit::Header& header = circuit.header;
    if (std::abs(header.voltage - setup.corner.vdd) > 1e-9 ||
        std::abs(header.temperature - setup.corner.temperature) > 1e-9)
        throw Error(where + ": the kit library " + header.library_name + " is at " + measure::deck_number(header.voltage) + " V and " +
                    measure::deck_number(header.temperature) + " C, not at corner " + setup.corner.name);
    if (std::abs(header.delay_threshold_rise - header.delay_threshold_fall) > 1e-9)
        throw Error(where + ": rise and fall delay thresholds differ in " + header.library_name);
    if (std::abs(header.slew_lower_rise - header.slew_lower_fall) > 1e-9 ||
        std::abs(header.slew_upper_rise - header.slew_upper_fall) > 1e-9)
        throw Error(where + ": rise and fall slew thresholds differ in " + header.library_name);
    if (header.slew_upper_rise <= header.slew_lower_rise || header.slew_derate <= 0)
        throw Error(where + ": slew thresholds or derate of " + header.library_name + " are not usable");

    // nodes; ngspice folds case, so names that differ only in case are refused
    std::set<std::string> taken;
    for (const Net& net : circuit.view.nets) {
        std::string node = "net_" + lower(net.name);
        if (!taken.insert(node).second)
            throw Error(where + ": net " + net.name + " differs from another net only in case");
        circuit.nodes[net.name] = node;
    }

    std::map<std::string, std::vector<std::string>> ports;
    std::string netlists;
    for (const auto& [name, cell] : circuit.cells) {
        kit::CellName parsed = kit::parse_cell_name(setup.kit, name);
        fs::path netlist = kit::write_netlist(kit::spice_netlist(setup.location, setup.kit, parsed.flavour), name,
                                              setup.build / "netlists");
        ports[name] = measure::subckt_ports(measure::read_text(netlist), name);
        netlists += ".include \"" + fs::absolute(netlist).string() + "\"\n";
    }

    auto instance_line = [&](const std::string& instance, const std::string& cell,
                             const std::map<std::string, std::string>& pins) {
        std::string line = instance;
        for (const std::string& port : ports.at(cell)) {
            if (port == "VDD") {
                line += " supply";
            } else if (port == "VSS") {
                line += " ground";
            } else {
                auto found = pins.find(port);
                if (found == pins.end())
                    throw Error(where + ": port " + port + " of " + cell + " has no node in " + instance);
                line += " " + found->second;
            }
        }
        for (const auto& [pin, node] : pins) {
            if (std::find(ports.at(cell).begin(), ports.at(cell).end(), pin) == ports.at(cell).end())
                throw Error(where + ": pin " + pin + " of " + cell + " is not a port of its subcircuit");
        }
        return line + " " + cell + "\n";
    };
    auto level_node = [](int level) { return std::string(level ? "supply" : "ground"); };

    std::set<std::string> instance_names;
    auto instance_name = [&](const std::string& name) {
        std::string spice = "x" + lower(name);
        if (!instance_names.insert(spice).second)
            throw Error(where + ": instance " + name + " differs from another instance only in case");
        return spice;
    };

    std::string instances;
    for (const Instance& instance : source.module.instances) {
        std::map<std::string, std::string> pins;
        for (const Connection& connection : instance.connections) {
            if (connection.net == tied_low || connection.net == tied_high)
                pins[connection.pin] = level_node(connection.net == tied_high);
            else
                pins[connection.pin] = circuit.nodes.at(connection.net);
        }
        instances += instance_line(instance_name("g_" + instance.name), instance.cell, pins);
    }

    // load rows; the last stage's output stays open
    std::string loads;
    for (const LoadCell& load : source.loads) {
        if (load.stages < 2)
            throw Error(where + ": the load row of output " + load.output + " needs at least 2 stages, not " +
                        std::to_string(load.stages));
        const kit::KitCell& cell = circuit.cells.at(load.cell);
        std::string node = circuit.nodes.at(load.output);
        for (int stage = 1; stage <= load.stages; ++stage) {
            std::map<std::string, std::string> pins;
            pins[load.pin] = node;
            for (const auto& [pin, level] : load_sides(load, cell))
                pins[pin] = level_node(level);
            node = "out_" + lower(load_instance(load, stage));
            pins[cell.output] = node;
            loads += instance_line(instance_name(load_instance(load, stage)), load.cell, pins);
        }
    }

    std::string saves;
    for (const Net& net : circuit.view.nets)
        saves += (saves.empty() ? "" : " ") + std::string("v(") + circuit.nodes.at(net.name) + ")";

    std::string temperature = measure::deck_number(setup.corner.temperature);
    circuit.deck = session::fill_deck(session::read_deck(setup.root / "decks" / "circuit.sp"),
                                      {{"case", source.name},
                                       {"models", kit::model_card(setup.location, setup.kit, setup.corner.process).string()},
                                       {"netlists", netlists},
                                       {"temperature", temperature},
                                       {"vdd", measure::deck_number(circuit.vdd)},
                                       {"instances", instances},
                                       {"loads", loads},
                                       {"saves", saves}});
    return circuit;
}

int crossings_within(const std::vector<session::Crossing>& crossings, double from, double to)
{
    int count = 0;
    for (const session::Crossing& crossing : crossings) {
        if (crossing.time >= from && crossing.time < to)
            ++count;
    }
    return count;
}

std::string node_vector(const Circuit& circuit, const std::string& net)
{
    auto found = circuit.nodes.find(net);
    if (found == circuit.nodes.end())
        throw Error("case " + circuit.source.name + " has no net " + net);
    return "v(" + found->second + ")";
}

double middle_threshold(const Circuit& circuit)
{
    return circuit.header.delay_threshold_rise / 100 * circuit.vdd;
}

std::vector<double> thresholds(const Circuit& circuit)
{
    const kit::Header& header = circuit.header;
    std::set<double> levels = {middle_threshold(circuit), header.slew_lower_rise / 100 * circuit.vdd,
                               header.slew_upper_rise / 100 * circuit.vdd};
    return {levels.begin(), levels.end()};
}

double input_ramp(const Circuit& circuit, double slew)
{
    const kit::Header& header = circuit.header;
    return slew / header.slew_derate / ((header.slew_upper_rise - header.slew_lower_rise) / 100);
}

double first_window(const Circuit& circuit)
{
    return 40.0 + 20.0 * circuit.view.depth;
}

double train_shift(const Circuit& circuit, double max_step)
{
    static const double shifts[] = {0, 0.013, 0.029, 0.047, 0.071, 0.089, 0.107, 0.131, 0.149, 0.173, 0.191};
    for (double shift : shifts) {
        bool clear = true;
        for (const Stimulus& stimulus : circuit.source.stimuli) {
            std::vector<Corner> corners = corners_of(circuit, stimulus, shift);
            for (std::size_t i = 1; i < corners.size() && clear; ++i)
                clear = !measure::on_step_grid(corners[i].time, max_step);
        }
        if (clear)
            return shift;
    }
    throw Error("case " + circuit.source.name + ": no shift of its edges keeps every ramp corner off the grid of a " +
                measure::deck_number(max_step) + " ps step");
}

session::Job case_job(const measure::Setup& setup, const Case& source, double max_step)
{
    return case_job(prepare_circuit(setup, source), max_step);
}

session::Job case_job(const Circuit& circuit, double max_step)
{
    double shift = train_shift(circuit, max_step);
    session::Job job;
    job.label = "circuit " + circuit.source.name + " glitch train";
    double last = 0;
    std::string sources;
    for (const Stimulus& stimulus : circuit.source.stimuli) {
        std::vector<Corner> corners = corners_of(circuit, stimulus, shift);
        last = std::max(last, corners.back().time);
        sources += source_line(stimulus.input, circuit.nodes.at(stimulus.input), corners);
    }
    job.deck = session::fill_deck(circuit.deck, {{"sources", sources}});
    job.step = max_step;
    job.max_step = max_step;
    job.stop = last + 2 * first_window(circuit) + 20 * max_step;
    add_watches(circuit, job, {job.stop - 10 * max_step});
    return job;
}

std::vector<NetTrace> case_traces(const Circuit& circuit, double max_step, const session::Result& result)
{
    if (!result.ok)
        throw Error("case " + circuit.source.name + ": glitch train run failed: " + result.failure);
    double shift = train_shift(circuit, max_step);
    double vdd = circuit.vdd;
    std::vector<std::string> names = net_names(circuit);
    if (result.levels.size() != names.size())
        throw Error("case " + circuit.source.name + ": the run holds " + std::to_string(result.levels.size()) +
                    " end levels for " + std::to_string(names.size()) + " nets");

    std::vector<NetTrace> traces;
    for (std::size_t i = 0; i < names.size(); ++i) {
        const session::Trace& trace = result.trace(node_vector(circuit, names[i]), middle_threshold(circuit));
        double end = result.levels[i].at(0);
        if (std::abs(end) > settled_share * vdd && std::abs(end - vdd) > settled_share * vdd)
            throw Error("case " + circuit.source.name + ": net " + names[i] + " is at " + measure::deck_number(end) +
                        " V at the end of the glitch train, not at a rail");
        NetTrace net{names[i], trace.crossings, trace.segments};
        for (session::Crossing& crossing : net.crossings)
            crossing.time -= shift;
        traces.push_back(net);
    }
    return traces;
}

SettledPlan settled_plan(const Circuit& circuit, double window, double max_step)
{
    SettledPlan plan;
    plan.window = window;
    double earliest = earliest_corner;
    for (const Stimulus& stimulus : circuit.source.stimuli) {
        double ramp = input_ramp(circuit, stimulus.slew);
        for (int level : {1 - stimulus.initial, stimulus.initial}) {
            double start = measure::off_grid_start(earliest, ramp, max_step);
            plan.edges.push_back({stimulus.input, level, start});
            plan.ramp_end = start + ramp;
            earliest = start + ramp + window;
        }
    }
    plan.stop = earliest + 20 * max_step;
    return plan;
}

session::Job settled_job(const measure::Setup& setup, const Case& source, double max_step)
{
    Circuit circuit = prepare_circuit(setup, source);
    return settled_job(circuit, first_window(circuit), max_step);
}

session::Job settled_job(const Circuit& circuit, double window, double max_step)
{
    SettledPlan plan = settled_plan(circuit, window, max_step);
    session::Job job;
    job.label = "circuit " + circuit.source.name + " settled edges, window " + measure::deck_number(window);
    std::string sources;
    for (const Stimulus& stimulus : circuit.source.stimuli) {
        double ramp = input_ramp(circuit, stimulus.slew);
        std::vector<Corner> corners = {{0, stimulus.initial * circuit.vdd}};
        for (const SettledEdge& edge : plan.edges) {
            if (edge.input != stimulus.input)
                continue;
            corners.push_back({edge.start, corners.back().level});
            corners.push_back({edge.start + ramp, edge.level * circuit.vdd});
        }
        sources += source_line(stimulus.input, circuit.nodes.at(stimulus.input), corners);
    }
    job.deck = session::fill_deck(circuit.deck, {{"sources", sources}});
    job.step = max_step;
    job.max_step = max_step;
    job.stop = plan.stop;

    std::vector<double> marks;
    for (const SettledEdge& edge : plan.edges)
        marks.push_back(edge.start);
    marks.push_back(plan.stop - 10 * max_step);
    add_watches(circuit, job, marks);
    return job;
}

SettledMeasure measure_settled(const Circuit& circuit, double window, double max_step, const session::Result& result)
{
    std::string where = "case " + circuit.source.name;
    if (!result.ok)
        throw Error(where + ": settled run failed: " + result.failure);

    SettledPlan plan = settled_plan(circuit, window, max_step);
    const kit::Header& header = circuit.header;
    double vdd = circuit.vdd;
    std::vector<std::string> names = net_names(circuit);
    if (result.levels.size() != names.size())
        throw Error(where + ": the settled run holds levels of " + std::to_string(result.levels.size()) + " nets, not " +
                    std::to_string(names.size()));

    // steady levels before each edge and at the end
    std::map<std::string, int> base;
    for (const Stimulus& stimulus : circuit.source.stimuli)
        base[stimulus.input] = stimulus.initial;
    std::vector<std::map<std::string, int>> states;
    std::map<std::string, int> inputs = base;
    for (const SettledEdge& edge : plan.edges) {
        states.push_back(evaluate(circuit.source, circuit.view, circuit.cells, inputs));
        inputs[edge.input] = edge.level;
    }
    states.push_back(evaluate(circuit.source, circuit.view, circuit.cells, inputs));

    SettledMeasure measure;
    for (std::size_t i = 0; i < names.size(); ++i) {
        const std::vector<double>& levels = result.levels[i];
        if (levels.size() != states.size())
            throw Error(where + ": net " + names[i] + " has " + std::to_string(levels.size()) + " levels, not " +
                        std::to_string(states.size()));
        for (std::size_t mark = 0; mark < states.size(); ++mark) {
            double expected = states[mark].at(names[i]) * vdd;
            double other = vdd - expected;
            std::string when = mark < plan.edges.size() ? "before the edge at " + measure::deck_number(plan.edges[mark].start) + " ps"
                                                        : "at the end";
            if (std::abs(levels[mark] - expected) <= settled_share * vdd)
                continue;
            if (std::abs(levels[mark] - other) <= settled_share * vdd)
                throw Error(where + ": net " + names[i] + " sits at " + measure::deck_number(levels[mark]) + " V " + when +
                            ", the other rail than the cell functions give");
            measure.problem = "net " + names[i] + " at " + measure::deck_number(levels[mark]) + " V " + when;
            return measure;
        }
    }

    double lower = header.slew_lower_rise / 100 * vdd;
    double upper = header.slew_upper_rise / 100 * vdd;
    std::set<std::string> switched;
    std::vector<std::map<std::string, session::Crossing>> middles(plan.edges.size());
    for (std::size_t e = 0; e < plan.edges.size(); e += 2) {
        const std::string& input = plan.edges[e].input;
        std::map<std::string, NetSlew> found;
        for (std::size_t k = e; k < e + 2; ++k) {
            double from = plan.edges[k].start;
            double to = k + 1 < plan.edges.size() ? plan.edges[k + 1].start : plan.stop;
            std::string edge_name = std::string(plan.edges[k].level ? "rise" : "fall") + " of " + input;
            for (const std::string& net : names) {
                int before = states[k].at(net);
                int after = states[k + 1].at(net);
                std::string vector = node_vector(circuit, net);
                int count = crossings_within(result.trace(vector, middle_threshold(circuit)).crossings, from, to);
                if (before == after) {
                    if (count != 0)
                        throw Error(where + ": net " + net + " crosses VDD/2 " + std::to_string(count) +
                                    " times on the " + edge_name + " but should hold its level");
                    continue;
                }
                if (count != 1)
                    throw Error(where + ": net " + net + " crosses VDD/2 " + std::to_string(count) + " times on the " +
                                edge_name + ", not once");
                int direction = after > before ? 1 : -1;
                middles[k][net] = *result.trace(vector, middle_threshold(circuit)).first(direction, from, to);
                const session::Crossing* low = result.trace(vector, lower).first(direction, from, to);
                const session::Crossing* high = result.trace(vector, upper).first(direction, from, to);
                if (!low || !high)
                    throw Error(where + ": net " + net + " misses its " + (low ? "upper" : "lower") +
                                " slew threshold on the " + edge_name);
                double slew = std::abs(high->time - low->time) * header.slew_derate;
                NetSlew& entry = found[net];
                entry.net = net;
                entry.input = input;
                (direction > 0 ? entry.rise : entry.fall) = slew;
            }
        }
        for (const std::string& net : names) {
            auto entry = found.find(net);
            if (entry == found.end())
                continue;
            if (!(entry->second.rise > 0) || !(entry->second.fall > 0))
                throw Error(where + ": net " + net + " does not both rise and fall when " + input + " toggles");
            measure.slews.push_back(entry->second);
            switched.insert(net);
        }
    }
    for (const std::string& net : names) {
        if (!switched.count(net))
            throw Error(where + ": net " + net + " does not switch when any single input toggles");
    }

    // gate delays on the edges where one input of the gate switches
    for (const Instance& instance : circuit.source.module.instances) {
        const kit::KitCell& cell = circuit.cells.at(instance.cell);
        GateDelay delay{instance.name, "", 0, 0};
        std::string output;
        for (const Connection& connection : instance.connections) {
            if (connection.pin == cell.output)
                output = connection.net;
        }
        for (const std::map<std::string, session::Crossing>& edge : middles) {
            auto out = edge.find(output);
            if (out == edge.end())
                continue;
            const Connection* moved = nullptr;
            int count = 0;
            for (const Connection& connection : instance.connections) {
                if (connection.pin != cell.output && edge.count(connection.net)) {
                    moved = &connection;
                    ++count;
                }
            }
            if (count != 1)
                continue;
            if (!delay.pin.empty() && delay.pin != moved->pin)
                continue;
            delay.pin = moved->pin;
            double value = out->second.time - edge.at(moved->net).time;
            double& slot = out->second.direction > 0 ? delay.rise : delay.fall;
            if (slot == 0)
                slot = value;
        }
        if (delay.rise > 0 && delay.fall > 0)
            measure.delays.push_back(delay);
    }
    measure.settled = true;
    return measure;
}

std::vector<NetSlew> settled_slews(const measure::Setup& setup, const Case& source, const fs::path& executable)
{
    return settled_slews(setup, std::vector<Circuit>{prepare_circuit(setup, source)}, executable).front();
}

std::vector<std::vector<NetSlew>> settled_slews(const measure::Setup& setup, const std::vector<Circuit>& circuits,
                                                const fs::path& executable, std::vector<double> windows)
{
    std::vector<std::vector<NetSlew>> slews;
    for (const SettledMeasure& measure : settled_runs(setup, circuits, executable, windows))
        slews.push_back(measure.slews);
    return slews;
}

std::vector<SettledMeasure> settled_runs(const measure::Setup& setup, const std::vector<Circuit>& circuits,
                                         const fs::path& executable, std::vector<double> windows)
{
    if (windows.empty()) {
        for (const Circuit& circuit : circuits)
            windows.push_back(first_window(circuit));
    }
    if (windows.size() != circuits.size())
        throw Error("settled slews need one first window per circuit");

    session::PoolOptions options = measure::pool_options(setup, executable);
    double max_step = setup.max_step;
    std::vector<SettledMeasure> measures(circuits.size());
    std::vector<std::string> problems(circuits.size());
    std::vector<std::size_t> open(circuits.size());
    for (std::size_t i = 0; i < circuits.size(); ++i)
        open[i] = i;

    for (int round = 0; round < settle_rounds && !open.empty(); ++round) {
        std::vector<session::Job> jobs;
        for (std::size_t i : open)
            jobs.push_back(settled_job(circuits[i], windows[i], max_step));
        std::vector<session::Result> results = session::run_jobs(jobs, options);

        std::vector<std::size_t> unsettled;
        for (std::size_t j = 0; j < open.size(); ++j) {
            std::size_t i = open[j];
            SettledMeasure measure = measure_settled(circuits[i], windows[i], max_step, results[j]);
            if (measure.settled) {
                measures[i] = measure;
            } else {
                problems[i] = measure.problem;
                windows[i] *= 2;
                unsettled.push_back(i);
            }
        }
        open = unsettled;
    }
    if (!open.empty())
        throw Error("case " + circuits[open.front()].source.name + ": not settled after " +
                    std::to_string(settle_rounds) + " windows: " + problems[open.front()]);
    return measures;
}

}
