#include "measure/settled.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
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

// a node within this share of the supply counts as settled at its rail
constexpr double settled_share = 0.005;
constexpr int settle_rounds = 4;

std::vector<double> merged(const std::vector<double>& grid, const std::vector<double>& added)
{
    std::vector<double> axis = grid;
    axis.insert(axis.end(), added.begin(), added.end());
    std::sort(axis.begin(), axis.end());
    axis.erase(std::unique(axis.begin(), axis.end(), [](double a, double b) { return std::abs(a - b) < 1e-9; }),
               axis.end());
    return axis;
}

}

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell)
{
    std::istringstream lines(netlist);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string keyword;
        std::string name;
        words >> keyword >> name;
        std::transform(keyword.begin(), keyword.end(), keyword.begin(), ::tolower);
        if (keyword != ".subckt" || name != cell)
            continue;
        std::vector<std::string> ports;
        for (std::string port; words >> port;)
            ports.push_back(port);
        return ports;
    }
    throw Error("subcircuit " + cell + " not found in its prepared netlist");
}

double first_settle(double load)
{
    return 30.0 + 25.0 * load;
}

CellPlan plan_cell(const Setup& setup, const std::string& cell, const AddedPoints& added)
{
    CellPlan plan;
    plan.cell = cell;
    plan.kit_cell = kit::read_kit_cell(setup.location, setup.kit, cell, setup.corner.process);
    const kit::Header& header = plan.kit_cell.header;
    if (std::abs(header.voltage - setup.corner.vdd) > 1e-9 || std::abs(header.temperature - setup.corner.temperature) > 1e-9)
        throw Error(cell + ": the kit library " + header.library_name + " is at " + deck_number(header.voltage) + " V and " +
                    deck_number(header.temperature) + " C, not at corner " + setup.corner.name);

    kit::CellName name = kit::parse_cell_name(setup.kit, cell);
    plan.netlist = kit::write_netlist(kit::spice_netlist(setup.location, setup.kit, name.flavour), cell,
                                      setup.build / "netlists");
    plan.ports = subckt_ports(read_text(plan.netlist), cell);
    plan.area = kit::lef_area(kit::lef_file(setup.location, setup.kit, name.flavour), cell);

    kit::Expression function = kit::Expression::parse(plan.kit_cell.function);
    for (const kit::Arc& arc : kit::arcs_of(function, plan.kit_cell.inputs)) {
        ArcPlan arc_plan;
        arc_plan.arc = arc;
        arc_plan.grid = plan.kit_cell.grid(arc.pin, arc.when);
        arc_plan.added_slews = added.slews;
        arc_plan.added_loads = added.loads;
        arc_plan.slews = merged(arc_plan.grid.index_1, added.slews);
        arc_plan.loads = merged(arc_plan.grid.index_2, added.loads);
        plan.arcs.push_back(arc_plan);
    }
    if (plan.arcs.empty())
        throw Error(cell + ": its function " + plan.kit_cell.function + " gives no arc");
    return plan;
}

Stimulus stimulus(const kit::Header& header, double slew, double load, double settle, double max_step)
{
    if (std::abs(header.slew_lower_rise - header.slew_lower_fall) > 1e-9 ||
        std::abs(header.slew_upper_rise - header.slew_upper_fall) > 1e-9)
        throw Error("rise and fall slew thresholds differ in " + header.library_name);
    double span = (header.slew_upper_rise - header.slew_lower_rise) / 100.0;
    if (span <= 0 || header.slew_derate <= 0)
        throw Error("slew thresholds or derate of " + header.library_name + " are not usable");

    Stimulus stimulus;
    stimulus.slew = slew;
    stimulus.load = load;
    stimulus.settle = settle;
    stimulus.ramp = slew / header.slew_derate / span;
    stimulus.rise_start = off_grid_start(5.0, stimulus.ramp, max_step);
    stimulus.fall_start = off_grid_start(stimulus.rise_start + stimulus.ramp + settle, stimulus.ramp, max_step);
    stimulus.stop = stimulus.fall_start + stimulus.ramp + settle + 20 * max_step;
    return stimulus;
}

session::Job settled_job(const Setup& setup, const CellPlan& plan, const ArcPlan& arc, const Stimulus& stimulus,
                         double max_step)
{
    const kit::Header& header = plan.kit_cell.header;
    double vdd = setup.corner.vdd;

    std::map<std::string, std::string> nodes;
    std::string sides;
    for (const auto& [pin, level] : arc.arc.side) {
        nodes[pin] = "side_" + pin;
        sides += "vside_" + pin + " side_" + pin + " 0 " + deck_number(level ? vdd : 0.0) + "\n";
    }
    nodes[arc.arc.pin] = "drive";
    nodes[plan.kit_cell.output] = "out";
    nodes["VDD"] = "supply";
    nodes["VSS"] = "ground";
    std::string ports = port_nodes(plan.ports, nodes, plan.cell);

    std::string deck = session::fill_deck(session::read_deck(setup.root / "decks" / "settled.sp"),
                                          {{"cell", plan.cell},
                                           {"pin", arc.arc.pin},
                                           {"models", kit::model_card(setup.location, setup.kit, setup.corner.process).string()},
                                           {"netlist", fs::absolute(plan.netlist).string()},
                                           {"temperature", deck_number(setup.corner.temperature)},
                                           {"vdd", deck_number(vdd)},
                                           {"sides", sides},
                                           {"ports", ports}});

    auto seconds = [](double picoseconds) { return deck_number(picoseconds * 1e-12); };
    session::Job job;
    job.label = plan.cell + "/" + arc.arc.pin + (arc.arc.when.empty() ? "" : "[" + arc.arc.when + "]") +
                " slew=" + deck_number(stimulus.slew) + " load=" + deck_number(stimulus.load) + " settle=" + deck_number(stimulus.settle);
    job.deck = deck;
    job.alters = {{"cload", deck_number(stimulus.load * 1e-15)},
                  {"@vpin[pwl]", "[ 0 0 " + seconds(stimulus.rise_start) + " 0 " +
                                     seconds(stimulus.rise_start + stimulus.ramp) + " " + deck_number(vdd) + " " +
                                     seconds(stimulus.fall_start) + " " + deck_number(vdd) + " " +
                                     seconds(stimulus.fall_start + stimulus.ramp) + " 0 ]"}};
    job.step = max_step;
    job.stop = stimulus.stop;
    job.max_step = max_step;

    std::set<double> input_levels = {header.delay_threshold_rise / 100 * vdd, header.delay_threshold_fall / 100 * vdd};
    std::set<double> output_levels = {header.delay_threshold_rise / 100 * vdd, header.delay_threshold_fall / 100 * vdd,
                                      header.slew_lower_rise / 100 * vdd, header.slew_upper_rise / 100 * vdd};
    job.watches = {{"v(drive)", {input_levels.begin(), input_levels.end()}},
                   {"v(out)", {output_levels.begin(), output_levels.end()}}};
    job.integrals = {{"i(vpin)", {0.0, stimulus.fall_start, stimulus.stop - 10 * max_step}},
                     {"v(out)", {stimulus.fall_start, stimulus.stop - 10 * max_step}}};
    return job;
}

PointMeasure measure_point(const kit::Header& header, const ArcPlan& arc, const Stimulus& stimulus,
                           const session::Result& result)
{
    PointMeasure measure;
    if (!result.ok)
        throw Error("settled run failed: " + result.failure);

    double vdd = header.voltage;
    bool positive = arc.arc.sense == "positive_unate";
    int first = positive ? 1 : -1;

    const session::Trace& input_rise = result.trace("v(drive)", header.delay_threshold_rise / 100 * vdd);
    const session::Trace& input_fall = result.trace("v(drive)", header.delay_threshold_fall / 100 * vdd);
    const session::Crossing* in_up = input_rise.first(1, 0, stimulus.fall_start);
    const session::Crossing* in_down = input_fall.first(-1, stimulus.fall_start, stimulus.stop);
    if (!in_up || !in_down || input_rise.crossings.size() != 2 || input_fall.crossings.size() != 2)
        throw Error("input ramp of " + arc.arc.pin + " does not cross its threshold once each way");

    // the output must be back at a rail before each input edge, so each edge starts settled
    const std::vector<double>& levels = result.levels.at(1);
    double before_fall = levels.at(0);
    double at_end = levels.at(1);
    double high_rail = positive ? before_fall : at_end;
    double low_rail = positive ? at_end : before_fall;
    if (std::abs(high_rail - vdd) > settled_share * vdd || std::abs(low_rail) > settled_share * vdd) {
        measure.settled = false;
        measure.problem = "output at " + deck_number(before_fall) + " V before the second edge and " + deck_number(at_end) +
                          " V at the end";
        return measure;
    }

    auto edge = [&](int direction, double from, double to, double& delay, double& slew, const session::Crossing& input) {
        double threshold = (direction > 0 ? header.delay_threshold_rise : header.delay_threshold_fall) / 100 * vdd;
        const session::Crossing* middle = result.trace("v(out)", threshold).first(direction, from, to);
        const session::Crossing* lower = result.trace("v(out)", header.slew_lower_rise / 100 * vdd).first(direction, from, to);
        const session::Crossing* upper = result.trace("v(out)", header.slew_upper_rise / 100 * vdd).first(direction, from, to);
        if (!middle || !lower || !upper)
            throw Error("output of " + arc.arc.pin + " misses a " + (direction > 0 ? "rising" : "falling") + " crossing");
        delay = middle->time - input.time;
        slew = std::abs(upper->time - lower->time) * header.slew_derate;
    };

    const session::Trace& output_middle = result.trace("v(out)", header.delay_threshold_rise / 100 * vdd);
    if (output_middle.crossings.size() != 2 || output_middle.crossings[0].direction != first)
        throw Error("output of " + arc.arc.pin + " does not switch once each way as " + arc.arc.sense);

    if (positive) {
        edge(1, stimulus.rise_start, stimulus.fall_start, measure.rise_delay, measure.rise_slew, *in_up);
        edge(-1, stimulus.fall_start, stimulus.stop, measure.fall_delay, measure.fall_slew, *in_down);
    } else {
        edge(-1, stimulus.rise_start, stimulus.fall_start, measure.fall_delay, measure.fall_slew, *in_up);
        edge(1, stimulus.fall_start, stimulus.stop, measure.rise_delay, measure.rise_slew, *in_down);
    }

    // charge drawn through the pin's source, in A ps (pC)
    const std::vector<double>& charge = result.integrals.at(0);
    measure.input_rise_charge = -(charge.at(1) - charge.at(0));
    measure.input_fall_charge = charge.at(2) - charge.at(1);
    measure.settled = true;
    return measure;
}

namespace {

struct Point {
    std::size_t cell = 0;
    std::size_t arc = 0;
    std::size_t slew = 0;
    std::size_t load = 0;
    double settle = 0;
    PointMeasure measure;
};

}

std::vector<CellTables> characterise_cells(const Setup& setup, const std::vector<CellPlan>& plans,
                                           const fs::path& executable)
{
    std::vector<Point> points;
    for (std::size_t c = 0; c < plans.size(); ++c) {
        for (std::size_t a = 0; a < plans[c].arcs.size(); ++a) {
            const ArcPlan& arc = plans[c].arcs[a];
            for (std::size_t s = 0; s < arc.slews.size(); ++s) {
                for (std::size_t l = 0; l < arc.loads.size(); ++l)
                    points.push_back({c, a, s, l, first_settle(arc.loads[l]), {}});
            }
        }
    }

    session::PoolOptions options = pool_options(setup, executable);

    std::vector<CellTables> tables(plans.size());
    std::vector<std::size_t> open(points.size());
    for (std::size_t i = 0; i < points.size(); ++i)
        open[i] = i;

    for (int round = 0; round < settle_rounds && !open.empty(); ++round) {
        std::vector<session::Job> jobs;
        std::vector<Stimulus> stimuli;
        for (std::size_t i : open) {
            const Point& point = points[i];
            const CellPlan& plan = plans[point.cell];
            const ArcPlan& arc = plan.arcs[point.arc];
            Stimulus shape = stimulus(plan.kit_cell.header, arc.slews[point.slew], arc.loads[point.load], point.settle,
                                      setup.max_step);
            stimuli.push_back(shape);
            jobs.push_back(settled_job(setup, plan, arc, shape, setup.max_step));
        }
        std::vector<session::Result> results = session::run_jobs(jobs, options);

        std::vector<std::size_t> unsettled;
        for (std::size_t j = 0; j < open.size(); ++j) {
            Point& point = points[open[j]];
            const CellPlan& plan = plans[point.cell];
            CellTables& cell = tables[point.cell];
            ++cell.runs;
            cell.seconds += results[j].seconds;
            if (results[j].retried)
                cell.notes.push_back("repeated at 0.97 times the maximum step: " + jobs[j].label);
            if (!results[j].ok)
                throw Error(plan.cell + ": " + results[j].failure);
            point.measure = measure_point(plan.kit_cell.header, plan.arcs[point.arc], stimuli[j], results[j]);
            if (!point.measure.settled) {
                cell.notes.push_back("window doubled for " + jobs[j].label + ": " + point.measure.problem);
                point.settle *= 2;
                unsettled.push_back(open[j]);
            }
        }
        open = unsettled;
    }
    if (!open.empty()) {
        const Point& point = points[open.front()];
        throw Error(plans[point.cell].cell + ": output did not settle after " + std::to_string(settle_rounds) +
                    " windows: " + point.measure.problem);
    }

    for (std::size_t c = 0; c < plans.size(); ++c) {
        const CellPlan& plan = plans[c];
        write::CellModel& model = tables[c].model;
        model.name = plan.cell;
        model.area = plan.area;
        model.output = plan.kit_cell.output;
        model.function = plan.kit_cell.function;
        for (const ArcPlan& arc : plan.arcs) {
            write::TimingArc timing;
            timing.related_pin = arc.arc.pin;
            timing.when = arc.arc.when;
            timing.sense = arc.arc.sense;
            timing.template_name = arc.grid.template_name;
            for (write::Table* table : {&timing.cell_rise, &timing.rise_transition, &timing.cell_fall, &timing.fall_transition}) {
                table->index_1 = arc.slews;
                table->index_2 = arc.loads;
                table->values.assign(arc.slews.size(), std::vector<double>(arc.loads.size(), 0));
            }
            model.arcs.push_back(timing);
            model.max_capacitance = std::max(model.max_capacitance, arc.grid.index_2.back());
        }
    }
    for (const Point& point : points) {
        write::TimingArc& timing = tables[point.cell].model.arcs[point.arc];
        timing.cell_rise.values[point.slew][point.load] = point.measure.rise_delay;
        timing.rise_transition.values[point.slew][point.load] = point.measure.rise_slew;
        timing.cell_fall.values[point.slew][point.load] = point.measure.fall_delay;
        timing.fall_transition.values[point.slew][point.load] = point.measure.fall_slew;
    }

    // pin capacitance: full-swing charge at the first grid point of the pin's first arc, in fF
    for (std::size_t c = 0; c < plans.size(); ++c) {
        const CellPlan& plan = plans[c];
        for (const std::string& pin : plan.kit_cell.inputs) {
            const Point* first = nullptr;
            for (const Point& point : points) {
                if (point.cell == c && plan.arcs[point.arc].arc.pin == pin && point.slew == 0 && point.load == 0) {
                    first = &point;
                    break;
                }
            }
            if (!first)
                throw Error(plan.cell + ": input " + pin + " has no arc to measure its capacitance");
            double rise = first->measure.input_rise_charge / setup.corner.vdd * 1000;
            double fall = first->measure.input_fall_charge / setup.corner.vdd * 1000;
            if (!(rise > 0) || !(fall > 0))
                throw Error(plan.cell + ": input " + pin + " drew no positive charge (" + deck_number(rise) + " and " +
                            deck_number(fall) + " fF)");
            tables[c].model.inputs.push_back({pin, rise, fall});
        }
    }
    return tables;
}

CellTables characterise(const Setup& setup, const CellPlan& plan, const fs::path& executable)
{
    return characterise_cells(setup, {plan}, executable).front();
}

}
