#include "write/points.h"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "error.h"
#include "text.h"
#include "write/json_file.h"

namespace cuvol::write {

namespace {

using nlohmann::json;

json point_list(const std::vector<measure::Point>& points)
{
    json list = json::array();
    for (const measure::Point& point : points)
        list.push_back({{"width", point.width}, {"offset", point.offset}, {"T", point.time}, {"delay", point.delay}});
    return list;
}

json direction_json(const measure::DirectionPoints& direction)
{
    return {{"edge", direction.edge},
            {"polarity", direction.polarity},
            {"settled_delay", direction.settled_delay},
            {"settled_spread", direction.settled_spread},
            {"settled_edges", direction.settled_edges},
            {"settles", direction.settles},
            {"output_slew", direction.output_slew},
            {"input_slew", direction.input_slew},
            {"input_lag", direction.input_lag},
            {"minimum_delay", direction.minimum_delay},
            {"edge_time", direction.edge_time},
            {"bracket", {direction.bracket_low, direction.bracket_high}},
            {"bracket_span", direction.bracket_span},
            {"edge_output_width", direction.edge_output_width},
            {"search_runs", direction.search_runs},
            {"search_noise", direction.search_noise},
            {"search", point_list(direction.search)},
            {"cancelled", direction.cancelled},
            {"training", point_list(direction.training)},
            {"held_out", point_list(direction.held_out)},
            {"waveform", direction.waveform}};
}

json condition_json(const measure::ConditionPoints& condition)
{
    return {{"role", condition.role},
            {"slew", condition.slew},
            {"load", condition.load},
            {"load_rise", condition.load_rise},
            {"load_fall", condition.load_fall},
            {"driver", condition.driver},
            {"pre_drivers", condition.pre_drivers},
            {"drivers", condition.drivers},
            {"input_capacitance", condition.input_capacitance},
            {"receivers", condition.receivers},
            {"top_up", condition.top_up},
            {"input_rise_slew", condition.input_rise_slew},
            {"input_fall_slew", condition.input_fall_slew},
            {"calibration_runs", condition.calibration_runs},
            {"runs", condition.runs},
            {"retried", condition.retried},
            {"doubled", condition.doubled},
            {"time_points", condition.time_points},
            {"seconds", condition.seconds},
            {"rise", direction_json(condition.rise)},
            {"fall", direction_json(condition.fall)}};
}

json pins_json(const std::vector<measure::PinLoad>& pins)
{
    json list = json::array();
    for (const measure::PinLoad& pin : pins) {
        list.push_back({{"pin", pin.pin},
                        {"rise", pin.rise},
                        {"fall", pin.fall},
                        {"rise_charge", pin.rise_charge},
                        {"fall_charge", pin.fall_charge},
                        {"driver_rise_delay", pin.driver_rise_delay},
                        {"driver_fall_delay", pin.driver_fall_delay},
                        {"runs", pin.runs}});
    }
    return list;
}

// the points file's own groups, read as strictly as the rest
class Reader : public JsonReader {
public:
    using JsonReader::JsonReader;

    std::vector<measure::Point> points(const json& data, const std::string& key, const std::string& where) const
    {
        std::vector<measure::Point> points;
        std::string place = where + "." + key;
        for (const json& item : array(data, key, where)) {
            measure::Point point;
            point.width = real(item, "width", place);
            point.offset = real(item, "offset", place);
            point.time = real(item, "T", place);
            point.delay = real(item, "delay", place);
            points.push_back(point);
        }
        return points;
    }

    measure::DirectionPoints direction(const json& data, const std::string& key, const std::string& where) const
    {
        const json& item = at(data, key, where);
        std::string place = where + "." + key;
        measure::DirectionPoints direction;
        direction.edge = text(item, "edge", place);
        if (direction.edge != key)
            fail(place + " holds the " + direction.edge + " edge");
        direction.polarity = integer(item, "polarity", place);
        direction.settled_delay = real(item, "settled_delay", place);
        direction.settled_spread = real(item, "settled_spread", place);
        direction.settled_edges = integer(item, "settled_edges", place);
        direction.settles = boolean(item, "settles", place);
        direction.output_slew = real(item, "output_slew", place);
        direction.input_slew = real(item, "input_slew", place);
        direction.input_lag = real(item, "input_lag", place);
        direction.minimum_delay = real(item, "minimum_delay", place);
        direction.edge_time = real(item, "edge_time", place);
        const json& bracket = array(item, "bracket", place);
        if (bracket.size() != 2 || !bracket[0].is_number() || !bracket[1].is_number())
            fail(place + ".bracket is not a pair of numbers");
        direction.bracket_low = bracket[0].get<double>();
        direction.bracket_high = bracket[1].get<double>();
        direction.bracket_span = real(item, "bracket_span", place);
        direction.edge_output_width = real(item, "edge_output_width", place);
        direction.search_runs = integer(item, "search_runs", place);
        direction.search_noise = integer(item, "search_noise", place);
        direction.search = points(item, "search", place);
        for (const json& width : array(item, "cancelled", place)) {
            if (!width.is_number())
                fail(place + ".cancelled holds a value that is not a number");
            direction.cancelled.push_back(width.get<double>());
        }
        direction.training = points(item, "training", place);
        direction.held_out = points(item, "held_out", place);
        if (direction.training.empty() || direction.held_out.empty())
            fail(place + " has no training or no held-out points");
        direction.waveform = numbers(at(item, "waveform", place), place + ".waveform", measure::waveform_levels.size(),
                                     "levels");
        for (std::size_t i = 1; i < direction.waveform.size(); ++i) {
            if (!(direction.waveform[i] > direction.waveform[i - 1]))
                fail(place + ".waveform is not strictly increasing");
        }
        if (!(direction.bracket_high > direction.bracket_low) || direction.settled_edges < 1)
            fail(place + " has an empty bracket or no settled edge");
        return direction;
    }

    measure::ConditionPoints condition(const json& entry, const std::string& place) const
    {
        measure::ConditionPoints condition;
        condition.role = text(entry, "role", place);
        condition.slew = real(entry, "slew", place);
        condition.load = real(entry, "load", place);
        std::string where = place + " condition " + format("%g", condition.slew) + "/" + format("%g", condition.load);
        condition.load_rise = real(entry, "load_rise", where);
        condition.load_fall = real(entry, "load_fall", where);
        condition.driver = text(entry, "driver", where);
        condition.pre_drivers = integer(entry, "pre_drivers", where);
        condition.drivers = integer(entry, "drivers", where);
        condition.input_capacitance = real(entry, "input_capacitance", where);
        condition.receivers = integer(entry, "receivers", where);
        condition.top_up = real(entry, "top_up", where);
        if (condition.pre_drivers < 1 || condition.drivers < 1 || condition.receivers < 1)
            fail(where + " has no pre-driver, driver or receiver");
        if (!(condition.input_capacitance >= 0) || !(condition.top_up >= 0))
            fail(where + " has a negative capacitor");
        if (!(condition.load_rise > 0) || !(condition.load_fall > 0) ||
            std::abs((condition.load_rise + condition.load_fall) / 2 - condition.load) > 1e-6)
            fail(where + ": its rise and fall loads " + format("%g", condition.load_rise) + " and " +
                 format("%g", condition.load_fall) + " fF do not average to its load");
        condition.input_rise_slew = real(entry, "input_rise_slew", where);
        condition.input_fall_slew = real(entry, "input_fall_slew", where);
        condition.calibration_runs = integer(entry, "calibration_runs", where);
        condition.runs = integer(entry, "runs", where);
        condition.retried = integer(entry, "retried", where);
        condition.doubled = integer(entry, "doubled", where);
        condition.time_points = static_cast<long>(real(entry, "time_points", where));
        condition.seconds = real(entry, "seconds", where);
        condition.rise = direction(entry, "rise", where);
        condition.fall = direction(entry, "fall", where);
        return condition;
    }

    std::vector<measure::PinLoad> pins(const json& list, const std::string& where) const
    {
        if (!list.is_array() || list.empty())
            fail(where + " lists no pins");
        std::vector<measure::PinLoad> pins;
        for (const json& item : list) {
            measure::PinLoad pin;
            pin.pin = text(item, "pin", where);
            std::string place = where + "." + pin.pin;
            pin.rise = real(item, "rise", place);
            pin.fall = real(item, "fall", place);
            pin.rise_charge = real(item, "rise_charge", place);
            pin.fall_charge = real(item, "fall_charge", place);
            pin.driver_rise_delay = real(item, "driver_rise_delay", place);
            pin.driver_fall_delay = real(item, "driver_fall_delay", place);
            pin.runs = integer(item, "runs", place);
            if (!(pin.rise > 0) || !(pin.fall > 0))
                fail(place + " has a delay-equivalent load that is not positive");
            pins.push_back(pin);
        }
        return pins;
    }

};

}

nlohmann::json condition_runs_json(const measure::CellPoints& cell, const kit::Arc& arc, const measure::ConditionRuns& runs,
                                   const std::string& generator)
{
    json data;
    data["format"] = condition_format;
    data["generator"] = generator;
    data["cell"] = cell.cell;
    data["pin"] = arc.pin;
    data["timing_sense"] = arc.sense;
    data["corner"] = {{"name", cell.corner}, {"voltage", cell.vdd}, {"temperature", cell.temperature}};
    data["units"] = {{"time", "1ps"}, {"capacitance", "1ff"}};
    data["max_step"] = cell.max_step;
    data["held_out_seed"] = cell.held_out_seed;
    data["condition"] = condition_json(runs.points);
    data["decks"] = {{"positive", runs.positive_deck}, {"negative", runs.negative_deck}};
    data["runs"] = json::array();
    for (const measure::RunRecord& run : runs.runs) {
        data["runs"].push_back({{"key", run.key},
                                {"kind", run.kind == measure::SegmentKind::step ? "step" : "pulse"},
                                {"polarity", run.polarity},
                                {"width", run.width},
                                {"window", run.window},
                                {"stop", run.stop},
                                {"pwl", run.pwl},
                                {"points", run.points},
                                {"seconds", run.seconds},
                                {"doubled", run.doubled},
                                {"complete", run.complete},
                                {"last_crossing", run.last_crossing}});
    }
    return data;
}

nlohmann::json points_json(const measure::CellPoints& cell)
{
    json data;
    data["format"] = points_format;
    data["cell"] = cell.cell;
    data["output"] = cell.output;
    data["corner"] = {{"name", cell.corner}, {"voltage", cell.vdd}, {"temperature", cell.temperature}};
    data["threshold"] = 0.5;
    data["units"] = {{"time", "1ps"}, {"capacitance", "1ff"}};
    data["max_step"] = cell.max_step;
    data["pre_driver"] = cell.pre_driver;
    data["whole_receivers"] = cell.whole_receivers;
    data["held_out_seed"] = cell.held_out_seed;

    data["pins"] = pins_json(cell.pins);

    data["arcs"] = json::array();
    for (const measure::ArcPoints& arc : cell.arcs) {
        json item;
        item["pin"] = arc.arc.pin;
        item["when"] = arc.arc.when;
        item["timing_sense"] = arc.arc.sense;
        item["receiver"] = arc.receiver;
        item["side"] = json::object();
        for (const auto& [pin, level] : arc.arc.side)
            item["side"][pin] = level ? 1 : 0;
        item["index_1"] = arc.slews;
        item["index_2"] = arc.loads;
        item["conditions"] = json::array();
        for (const measure::ConditionPoints& condition : arc.conditions)
            item["conditions"].push_back(condition_json(condition));
        item["off_grid"] = json::array();
        for (const measure::ConditionPoints& condition : arc.off_grid)
            item["off_grid"].push_back(condition_json(condition));
        data["arcs"].push_back(item);
    }
    return data;
}

measure::CellPoints points_from_json(const nlohmann::json& data, const std::string& source)
{
    Reader read(source);
    if (read.text(data, "format", "file") != points_format)
        read.fail("format is not " + std::string(points_format));

    measure::CellPoints cell;
    cell.cell = read.text(data, "cell", "file");
    cell.output = read.text(data, "output", "file");
    const json& corner = read.at(data, "corner", "file");
    cell.corner = read.text(corner, "name", "corner");
    cell.vdd = read.real(corner, "voltage", "corner");
    cell.temperature = read.real(corner, "temperature", "corner");
    if (read.real(data, "threshold", "file") != 0.5)
        read.fail("threshold is not 0.5");
    cell.max_step = read.real(data, "max_step", "file");
    cell.pre_driver = read.text(data, "pre_driver", "file");
    cell.whole_receivers = read.integer(data, "whole_receivers", "file");
    if (cell.whole_receivers < 1)
        read.fail("whole_receivers is below one");
    int seed = read.integer(data, "held_out_seed", "file");
    if (seed < 0)
        read.fail("held_out_seed is negative");
    cell.held_out_seed = static_cast<unsigned>(seed);

    cell.pins = read.pins(read.at(data, "pins", "file"), "pins");

    for (const json& item : read.array(data, "arcs", "file")) {
        measure::ArcPoints arc;
        arc.arc.pin = read.text(item, "pin", "arcs");
        std::string place = "arcs." + arc.arc.pin;
        arc.arc.when = read.text(item, "when", place);
        arc.arc.sense = read.text(item, "timing_sense", place);
        arc.receiver = read.text(item, "receiver", place);
        for (const auto& [pin, level] : read.at(item, "side", place).items()) {
            if (!level.is_number_integer() || (level.get<int>() != 0 && level.get<int>() != 1))
                read.fail(place + ".side." + pin + " is not 0 or 1");
            arc.arc.side[pin] = level.get<int>() == 1;
        }
        arc.slews = read.axis(item, "index_1", place);
        arc.loads = read.axis(item, "index_2", place);

        std::set<std::pair<std::size_t, std::size_t>> seen;
        for (const json& entry : read.array(item, "conditions", place)) {
            measure::ConditionPoints condition = read.condition(entry, place);
            std::string where = place + " condition " + format("%g", condition.slew) + "/" + format("%g", condition.load);
            if (condition.role != "grid")
                read.fail(where + " has the role " + condition.role + " among the grid conditions");
            std::size_t s = arc.slews.size();
            std::size_t l = arc.loads.size();
            for (std::size_t i = 0; i < arc.slews.size(); ++i)
                s = std::abs(arc.slews[i] - condition.slew) < 1e-9 ? i : s;
            for (std::size_t i = 0; i < arc.loads.size(); ++i)
                l = std::abs(arc.loads[i] - condition.load) < 1e-9 ? i : l;
            if (s == arc.slews.size() || l == arc.loads.size())
                read.fail(where + " lies off the arc's grid");
            if (!seen.insert({s, l}).second)
                read.fail(where + " appears twice");
            arc.conditions.push_back(condition);
        }
        for (const json& entry : read.array(item, "off_grid", place)) {
            measure::ConditionPoints condition = read.condition(entry, place + ".off_grid");
            if (condition.role == "grid")
                read.fail(place + ".off_grid holds a grid condition");
            arc.off_grid.push_back(condition);
        }
        if (seen.size() != arc.slews.size() * arc.loads.size())
            read.fail(place + " measures " + std::to_string(seen.size()) + " of its " +
                      std::to_string(arc.slews.size() * arc.loads.size()) + " conditions");
        cell.arcs.push_back(arc);
    }
    if (cell.arcs.empty())
        read.fail("lists no arcs");
    return cell;
}

measure::CellPoints read_points(const std::filesystem::path& path)
{
    return points_from_json(read_json(path), path.string());
}

nlohmann::json pin_loads_json(const std::map<std::string, std::vector<measure::PinLoad>>& cells,
                              const measure::Corner& corner, double driver_slew)
{
    json data;
    data["format"] = pin_loads_format;
    data["corner"] = {{"name", corner.name}, {"voltage", corner.vdd}, {"temperature", corner.temperature}};
    data["driver_slew"] = driver_slew;
    data["cells"] = json::object();
    for (const auto& [cell, pins] : cells)
        data["cells"][cell] = pins_json(pins);
    return data;
}

std::map<std::string, std::vector<measure::PinLoad>> read_pin_loads(const std::filesystem::path& path)
{
    json data = read_json(path);
    Reader read(path.string());
    if (read.text(data, "format", "file") != pin_loads_format)
        read.fail("format is not " + std::string(pin_loads_format));
    std::map<std::string, std::vector<measure::PinLoad>> cells;
    for (const auto& [cell, pins] : read.at(data, "cells", "file").items())
        cells[cell] = read.pins(pins, "cells." + cell);
    if (cells.empty())
        read.fail("lists no cells");
    return cells;
}

std::string points_report(const std::string& config, const measure::Corner& corner,
                          const std::vector<measure::CellPoints>& cells, double wall_seconds, int workers)
{
    std::ostringstream out;
    out << "# Delay-function points\n\n";
    out << "Written by `cuvol delayfn --config " << config << "` at corner " << corner.name << " ("
        << format("%g", corner.vdd) << " V, " << format("%g", corner.temperature) << " C) with " << workers
        << " workers in " << format("%.1f", wall_seconds) << " s. Times are in ps and loads in fF. "
        << "Each condition's input slew is the mean of its measured rising and falling input slews. A load is the "
           "delay-equivalent sum of its receivers plus the top-up capacitor, given for each output edge beside its "
           "mean. Each testbench builds at most " << (cells.empty() ? 0 : cells.front().whole_receivers)
        << " receivers of a load.\n\n";

    out << "## Delay-equivalent pin loads\n\n";
    out << "| cell | pin | rise (fF) | fall (fF) | full-swing rise (fF) | full-swing fall (fF) | runs |\n";
    out << "|---|---|---|---|---|---|---|\n";
    for (const measure::CellPoints& cell : cells) {
        for (const measure::PinLoad& pin : cell.pins) {
            out << "| " << cell.cell << " | " << pin.pin << " | " << format("%.3f", pin.rise) << " | "
                << format("%.3f", pin.fall) << " | " << format("%.3f", pin.rise_charge) << " | "
                << format("%.3f", pin.fall_charge) << " | " << pin.runs << " |\n";
        }
    }

    auto row = [&](const measure::CellPoints& cell, const measure::ArcPoints& arc, const measure::ConditionPoints& c) {
        out << "| " << cell.cell << " | " << arc.arc.pin << " | " << format("%g", c.slew) << " | " << format("%.3f", c.load)
            << " | " << format("%.3f", c.load_rise) << " / " << format("%.3f", c.load_fall) << " | "
            << format("%.2f", c.input_rise_slew) << " / " << format("%.2f", c.input_fall_slew) << " | " << c.pre_drivers
            << " into " << c.drivers << " " << c.driver << ", " << format("%.3f", c.input_capacitance) << " | "
            << c.receivers << ", " << format("%.3f", c.top_up) << " | ";
        for (const measure::DirectionPoints* d : {&c.rise, &c.fall}) {
            out << format("%.3f", d->settled_delay) << " | " << format("%.3f", d->minimum_delay) << " | "
                << format("%.3f", d->edge_time) << " | " << d->training.size() << "/" << d->held_out.size() << " | ";
        }
        out << c.runs << " | " << c.doubled << " | " << c.time_points << " | " << format("%.1f", c.seconds) << " |\n";
    };
    std::string header = "| cell | pin | slew | load | load ↑ / ↓ | input rise / fall slew | pre-drivers into drivers, "
                         "input C (fF) | receivers, top-up C (fF) | δ∞↑ | δmin↑ | T_edge↑ | points↑ | δ∞↓ | δmin↓ | "
                         "T_edge↓ | points↓ | runs | doubled | time points | core-s |\n"
                         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";

    int runs = 0;
    int doubled = 0;
    long time_points = 0;
    double seconds = 0;
    for (const measure::CellPoints& cell : cells) {
        for (const measure::ArcPoints& arc : cell.arcs) {
            for (const std::vector<measure::ConditionPoints>* list : {&arc.conditions, &arc.off_grid}) {
                for (const measure::ConditionPoints& c : *list) {
                    runs += c.runs;
                    doubled += c.doubled;
                    time_points += c.time_points;
                    seconds += c.seconds;
                }
            }
        }
    }
    out << "\n## Runs\n\nEvery run applies one pulse or one step from the operating point and ends 20 maximum steps "
           "after its last crossing. The conditions took " << runs << " runs, " << doubled
        << " of them repeats with a doubled window, " << time_points << " accepted time points and "
        << format("%.1f", seconds) << " core-seconds in ngspice.\n";

    out << "\n## Heaviest and lightest conditions\n\n" << header;
    for (const measure::CellPoints& cell : cells) {
        for (const measure::ArcPoints& arc : cell.arcs) {
            row(cell, arc, arc.at(arc.slews.size() - 1, arc.loads.size() - 1));
            row(cell, arc, arc.at(0, 0));
        }
    }

    out << "\n## Every condition\n\nPoints are training and held-out counts per direction.\n\n" << header;
    for (const measure::CellPoints& cell : cells) {
        for (const measure::ArcPoints& arc : cell.arcs) {
            for (std::size_t s = 0; s < arc.slews.size(); ++s) {
                for (std::size_t l = 0; l < arc.loads.size(); ++l)
                    row(cell, arc, arc.at(s, l));
            }
        }
    }

    out << "\n## Off-grid conditions\n\nEach arc is also measured at the centre of its grid's last cell and where "
           "the circuit cases operate it most (the median input slew and delay-equivalent load of its gates there).\n\n"
        << header;
    for (const measure::CellPoints& cell : cells) {
        for (const measure::ArcPoints& arc : cell.arcs) {
            for (const measure::ConditionPoints& c : arc.off_grid) {
                measure::ArcPoints named = arc;
                named.arc.pin = arc.arc.pin + " (" + c.role + ")";
                row(cell, named, c);
            }
        }
    }

    out << "\n## Unsettled directions\n\nA direction whose widest training point, after " << measure::extension_limit
        << " extensions, is still more than " << format("%.2f", measure::settled_within)
        << " ps from its settled delay keeps all its points and leaves its arc out of the delay-function file.\n\n";
    out << "| cell | pin | slew | load | edge | widest T | its delay | settled | short by |\n";
    out << "|---|---|---|---|---|---|---|---|---|\n";
    int unsettled = 0;
    for (const measure::CellPoints& cell : cells) {
        for (const measure::ArcPoints& arc : cell.arcs) {
            for (const std::vector<measure::ConditionPoints>* list : {&arc.conditions, &arc.off_grid}) {
                for (const measure::ConditionPoints& c : *list) {
                    for (const measure::DirectionPoints* d : {&c.rise, &c.fall}) {
                        if (d->settles || d->training.empty())
                            continue;
                        ++unsettled;
                        const measure::Point& last = d->training.back();
                        out << "| " << cell.cell << " | " << arc.arc.pin << " | " << format("%g", c.slew) << " | "
                            << format("%g", c.load) << " | " << d->edge << " | " << format("%.1f", last.time) << " | "
                            << format("%.3f", last.delay) << " | " << format("%.3f", d->settled_delay) << " | "
                            << format("%.3f", d->settled_delay - last.delay) << " |\n";
                    }
                }
            }
        }
    }
    if (unsettled == 0)
        out << "| none | | | | | | | | |\n";

    out << "\n## Cancellation edges\n\nThe bracket is in source width, and its span is that width times the "
           "slope of T against width at its surviving end. Noise counts survivors narrower than a cancelled pulse. "
           "The settled spread is the range of the settled edges' delays.\n\n";
    out << "| cell | pin | slew | load | edge | bracket (ps) | span in T (ps) | output width at the edge (ps) | "
           "search rounds | noise | settled spread (ps) |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const measure::CellPoints& cell : cells) {
        for (const measure::ArcPoints& arc : cell.arcs) {
            for (const measure::ConditionPoints& c : arc.conditions) {
                for (const measure::DirectionPoints* d : {&c.rise, &c.fall}) {
                    out << "| " << cell.cell << " | " << arc.arc.pin << " | " << format("%g", c.slew) << " | "
                        << format("%g", c.load) << " | " << d->edge << " | " << format("%.5f", d->bracket_low) << " to "
                        << format("%.5f", d->bracket_high) << " | " << format("%.4f", d->bracket_span) << " | "
                        << format("%.3f", d->edge_output_width) << " | " << d->search_runs << " | " << d->search_noise
                        << " | " << format("%.4f", d->settled_spread) << " |\n";
                }
            }
        }
    }
    return out.str();
}

}
