#include "write/delay_file.h"

#include <algorithm>
#include <cmath>

#include "error.h"
#include "text.h"
#include "write/json_file.h"

namespace cuvol::write {

namespace {

using nlohmann::json;
namespace fs = std::filesystem;

using Waveforms = std::vector<std::vector<std::vector<double>>>;

bool increasing(const std::vector<double>& values)
{
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            return false;
    return true;
}

// the delay file's tables, read as strictly as the rest
class Reader : public JsonReader {
public:
    using JsonReader::JsonReader;

    Values table(const json& data, const std::string& key, const std::string& where, std::size_t rows,
                std::size_t columns) const
    {
        std::string place = where + "." + key;
        Values table;
        for (const json& row : list(at(data, key, where), place, rows, "rows (index_1)"))
            table.push_back(numbers(row, place + "[" + std::to_string(table.size()) + "]", columns, "columns (index_2)"));
        return table;
    }

    Waveforms waveforms(const json& data, const std::string& key, const std::string& where, std::size_t rows,
                        std::size_t columns, std::size_t levels) const
    {
        std::string place = where + "." + key;
        Waveforms waveforms;
        for (const json& row : list(at(data, key, where), place, rows, "rows (index_1)")) {
            std::string row_place = place + "[" + std::to_string(waveforms.size()) + "]";
            waveforms.emplace_back();
            for (const json& times : list(row, row_place, columns, "columns (index_2)")) {
                std::string cell = row_place + "[" + std::to_string(waveforms.back().size()) + "]";
                waveforms.back().push_back(numbers(times, cell, levels, "times (waveform_levels)"));
            }
        }
        return waveforms;
    }
};

ArcModel arc_from_json(const Reader& read, const json& item, const std::string& where)
{
    ArcModel arc;
    arc.pin = read.text(item, "pin", where);
    arc.output = read.text(item, "output", where);
    arc.when = read.text(item, "when", where);
    arc.timing_sense = read.text(item, "timing_sense", where);
    arc.family = read.text(item, "family", where);
    if (std::find(families.begin(), families.end(), arc.family) == families.end())
        read.fail(where + ".family is \"" + arc.family + "\", not exp, waveform or fitted");
    arc.index_1 = read.axis(item, "index_1", where);
    arc.index_2 = read.axis(item, "index_2", where);
    std::size_t rows = arc.index_1.size();
    std::size_t columns = arc.index_2.size();

    // each output edge has its own load axis, and index_2 is their mean
    arc.load_rise = read.numbers(read.at(item, "load_rise", where), where + ".load_rise", columns, "loads (index_2)");
    arc.load_fall = read.numbers(read.at(item, "load_fall", where), where + ".load_fall", columns, "loads (index_2)");
    if (!increasing(arc.load_rise) || !increasing(arc.load_fall) || !(arc.load_rise.front() > 0) ||
        !(arc.load_fall.front() > 0))
        read.fail(where + ".load_rise and load_fall are not positive and strictly increasing");
    for (std::size_t l = 0; l < columns; ++l) {
        if (std::abs((arc.load_rise[l] + arc.load_fall[l]) / 2 - arc.index_2[l]) > 1e-6)
            read.fail(where + ".load_rise and load_fall at index_2 " + format("%g", arc.index_2[l]) +
                      " do not average to it");
    }
    for (auto [key, table] : {std::pair{"settled_rise", &arc.settled_rise}, {"settled_fall", &arc.settled_fall},
                              {"slew_rise", &arc.slew_rise}, {"slew_fall", &arc.slew_fall},
                              {"delay_pure", &arc.delay_pure}, {"tau_rise", &arc.tau_rise},
                              {"tau_fall", &arc.tau_fall}, {"exp_delay_pure", &arc.exp_delay_pure},
                              {"waveform_delay_pure", &arc.waveform_delay_pure},
                              {"fitted_delay_pure", &arc.fitted_delay_pure}, {"edge_rise", &arc.edge_rise},
                              {"edge_fall", &arc.edge_fall}})
        *table = read.table(item, key, where, rows, columns);
    const json& replay = read.at(item, "exp_for_replay", where);
    if (!replay.is_boolean())
        read.fail(where + ".exp_for_replay is not true or false");
    arc.exp_for_replay = replay.get<bool>();
    arc.waveform_levels = read.numbers(read.at(item, "waveform_levels", where), where + ".waveform_levels");
    if (!increasing(arc.waveform_levels) ||
        (!arc.waveform_levels.empty() && !(arc.waveform_levels.front() > 0 && arc.waveform_levels.back() < 1)))
        read.fail(where + ".waveform_levels are not strictly increasing within (0, 1)");
    std::size_t levels = arc.waveform_levels.size();
    arc.waveform_rise = read.waveforms(item, "waveform_rise", where, rows, columns, levels);
    arc.waveform_fall = read.waveforms(item, "waveform_fall", where, rows, columns, levels);

    arc.fitted_levels = read.numbers(read.at(item, "fitted_levels", where), where + ".fitted_levels");
    if (arc.fitted_levels.size() < 2 || arc.fitted_levels.front() != 0.5 || !increasing(arc.fitted_levels) ||
        !(arc.fitted_levels.back() < 1))
        read.fail(where + ".fitted_levels do not start at 0.5 and increase strictly below 1");
    std::size_t fitted = arc.fitted_levels.size();
    arc.fitted_rise = read.waveforms(item, "fitted_rise", where, rows, columns, fitted);
    arc.fitted_fall = read.waveforms(item, "fitted_fall", where, rows, columns, fitted);
    for (std::size_t s = 0; s < rows; ++s) {
        for (std::size_t l = 0; l < columns; ++l) {
            std::string at = "[" + std::to_string(s) + "][" + std::to_string(l) + "]";
            double pure = arc.fitted_delay_pure[s][l];
            for (auto [key, times] :
                 {std::pair{"fitted_rise", &arc.fitted_rise[s][l]}, {"fitted_fall", &arc.fitted_fall[s][l]}}) {
                if (!increasing(*times) || !(times->front() > pure))
                    read.fail(where + "." + key + at + " times do not increase strictly from after fitted_delay_pure");
            }

            // the channel's fixed point is the earlier measured edge, so it cancels no pulse that the gate passes
            double earlier = std::min(arc.edge_rise[s][l], arc.edge_fall[s][l]);
            if (std::abs(earlier + pure) > 1e-9 * std::max(1.0, std::abs(pure)))
                read.fail(where + " edges" + at + " " + format("%g", arc.edge_rise[s][l]) + " and " +
                          format("%g", arc.edge_fall[s][l]) + ": the earlier is not -fitted_delay_pure " +
                          format("%g", -pure));
        }
    }
    arc.worst_error = read.real(item, "worst_error_ps", where);
    arc.points = read.integer(item, "points", where);
    return arc;
}

// the cell of an axis that holds a value, clamped onto the edge within clamp_share of the span
void place(const std::vector<double>& axis, double value, const char* name, std::size_t& cell, double& along)
{
    if (axis.size() < 2 || !increasing(axis))
        throw Error(std::string(name) + " is not at least two strictly increasing points");
    if (!(outside_share(value, axis) <= clamp_share))
        throw Error("value " + format("%g", value) + " lies outside " + name + " " + format("%g", axis.front()) +
                    " to " + format("%g", axis.back()) + " by more than " + format("%g", 100 * clamp_share) +
                    "% of its span");
    value = std::clamp(value, axis.front(), axis.back());
    cell = std::min<std::size_t>(std::upper_bound(axis.begin(), axis.end(), value) - axis.begin() - 1, axis.size() - 2);
    along = (value - axis[cell]) / (axis[cell + 1] - axis[cell]);
}

// bilinear blend of a cell's corners: first index over index_1, second over index_2
double blend(double along_1, double along_2, double low_low, double low_high, double high_low, double high_high)
{
    return (1 - along_1) * ((1 - along_2) * low_low + along_2 * low_high) +
           along_1 * ((1 - along_2) * high_low + along_2 * high_high);
}

}

const std::vector<std::string> families = {"exp", "waveform", "fitted"};

const Values& family_delay_pure(const ArcModel& arc, const std::string& family)
{
    if (family == "exp")
        return arc.exp_delay_pure;
    if (family == "waveform")
        return arc.waveform_delay_pure;
    if (family == "fitted")
        return arc.fitted_delay_pure;
    throw Error("unknown family " + family);
}

nlohmann::json delay_file_json(const DelayFile& file)
{
    json data;
    data["format"] = delay_file_format;
    data["generator"] = file.generator;
    data["cell"] = file.cell;
    data["corner"] = {{"name", file.corner.name},
                      {"process", file.corner.process},
                      {"voltage", file.corner.vdd},
                      {"temperature", file.corner.temperature}};
    data["threshold"] = file.threshold;
    data["units"] = {{"time", "1ps"}, {"capacitance", "1ff"}};
    data["pins"] = json::object();
    for (const PinCapacitance& pin : file.pins) {
        if (data["pins"].contains(pin.pin))
            throw Error(file.cell + ": pin " + pin.pin + " listed twice");
        data["pins"][pin.pin] = {{"rise", pin.rise}, {"fall", pin.fall}};
    }
    data["arcs"] = json::array();
    for (const ArcModel& arc : file.arcs) {
        data["arcs"].push_back({{"pin", arc.pin},
                                {"output", arc.output},
                                {"when", arc.when},
                                {"timing_sense", arc.timing_sense},
                                {"family", arc.family},
                                {"index_1", arc.index_1},
                                {"index_2", arc.index_2},
                                {"load_rise", arc.load_rise},
                                {"load_fall", arc.load_fall},
                                {"settled_rise", arc.settled_rise},
                                {"settled_fall", arc.settled_fall},
                                {"slew_rise", arc.slew_rise},
                                {"slew_fall", arc.slew_fall},
                                {"delay_pure", arc.delay_pure},
                                {"tau_rise", arc.tau_rise},
                                {"tau_fall", arc.tau_fall},
                                {"exp_delay_pure", arc.exp_delay_pure},
                                {"exp_for_replay", arc.exp_for_replay},
                                {"waveform_levels", arc.waveform_levels},
                                {"waveform_rise", arc.waveform_rise},
                                {"waveform_fall", arc.waveform_fall},
                                {"waveform_delay_pure", arc.waveform_delay_pure},
                                {"fitted_levels", arc.fitted_levels},
                                {"fitted_rise", arc.fitted_rise},
                                {"fitted_fall", arc.fitted_fall},
                                {"fitted_delay_pure", arc.fitted_delay_pure},
                                {"edge_rise", arc.edge_rise},
                                {"edge_fall", arc.edge_fall},
                                {"worst_error_ps", arc.worst_error},
                                {"points", arc.points}});
    }
    return data;
}

DelayFile delay_file_from_json(const nlohmann::json& data, const std::string& source)
{
    Reader read(source);
    if (read.text(data, "format", "file") != delay_file_format)
        read.fail("format is not \"" + std::string(delay_file_format) + "\"");
    DelayFile file;
    file.generator = read.text(data, "generator", "file");
    file.cell = read.text(data, "cell", "file");
    const json& corner = read.at(data, "corner", "file");
    file.corner.name = read.text(corner, "name", "corner");
    file.corner.process = read.text(corner, "process", "corner");
    file.corner.vdd = read.real(corner, "voltage", "corner");
    file.corner.temperature = read.real(corner, "temperature", "corner");
    file.threshold = read.real(data, "threshold", "file");
    if (file.threshold != 0.5)
        read.fail("threshold is not 0.5");
    const json& units = read.at(data, "units", "file");
    if (read.text(units, "time", "units") != "1ps")
        read.fail("units.time is not 1ps");
    if (read.text(units, "capacitance", "units") != "1ff")
        read.fail("units.capacitance is not 1ff");
    const json& pins = read.at(data, "pins", "file");
    if (!pins.is_object())
        read.fail("pins is not an object");
    for (const auto& [name, item] : pins.items())
        file.pins.push_back({name, read.real(item, "rise", "pins." + name), read.real(item, "fall", "pins." + name)});
    for (const json& item : read.list(read.at(data, "arcs", "file"), "arcs")) {
        std::string where = "arcs[" + std::to_string(file.arcs.size()) + "]";
        file.arcs.push_back(arc_from_json(read, item, where));
    }
    return file;
}

DelayFile read_delay_file(const fs::path& path)
{
    return delay_file_from_json(read_json(path), path.string());
}

void write_delay_file(const DelayFile& file, const fs::path& path)
{
    json data = delay_file_json(file);
    delay_file_from_json(data, path.string());  // write nothing that could not be read back
    write_atomically(path, data.dump(1) + "\n");
}

double outside_share(double value, const std::vector<double>& axis)
{
    if (axis.size() < 2 || !(axis.back() > axis.front()))
        throw Error("a grid axis needs two increasing points");
    if (!std::isfinite(value))
        throw Error("a condition on a grid axis is not a finite number");
    double span = axis.back() - axis.front();
    return std::max({0.0, (axis.front() - value) / span, (value - axis.back()) / span});
}

Lookup::Lookup(const std::vector<double>& index_1, const std::vector<double>& index_2, double slew, double load,
               const char* load_axis)
{
    place(index_1, slew, "index_1", row_, along_1_);
    place(index_2, load, load_axis, column_, along_2_);
}

double Lookup::operator()(const Values& table) const
{
    auto at = [&](std::size_t i, std::size_t j) {
        if (i >= table.size() || j >= table[i].size())
            throw Error("a table is smaller than the grid of its lookup");
        return table[i][j];
    };
    return blend(along_1_, along_2_, at(row_, column_), at(row_, column_ + 1), at(row_ + 1, column_),
                 at(row_ + 1, column_ + 1));
}

std::vector<double> Lookup::operator()(const std::vector<std::vector<std::vector<double>>>& tables) const
{
    auto at = [&](std::size_t i, std::size_t j) -> const std::vector<double>& {
        if (i >= tables.size() || j >= tables[i].size() || tables[i][j].size() != tables[row_][column_].size())
            throw Error("a waveform table is smaller than the grid of its lookup or its level counts differ");
        return tables[i][j];
    };
    const std::vector<double>& low_low = at(row_, column_);
    const std::vector<double>& low_high = at(row_, column_ + 1);
    const std::vector<double>& high_low = at(row_ + 1, column_);
    const std::vector<double>& high_high = at(row_ + 1, column_ + 1);
    std::vector<double> times;
    for (std::size_t k = 0; k < low_low.size(); ++k)
        times.push_back(blend(along_1_, along_2_, low_low[k], low_high[k], high_low[k], high_high[k]));
    return times;
}

ArcAt arc_at(const ArcModel& arc, double slew, double rise_load, double fall_load)
{
    // each edge's tables on its own load axis, and the tables that both edges share on their mean
    Lookup rise(arc.index_1, arc.load_rise, slew, rise_load, "load_rise");
    Lookup fall(arc.index_1, arc.load_fall, slew, fall_load, "load_fall");
    Lookup both(arc.index_1, arc.index_2, slew, (rise_load + fall_load) / 2);
    ArcAt at;
    at.settled_rise = rise(arc.settled_rise);
    at.settled_fall = fall(arc.settled_fall);
    at.slew_rise = rise(arc.slew_rise);
    at.slew_fall = fall(arc.slew_fall);
    at.delay_pure = both(arc.delay_pure);
    at.exp = {rise(arc.tau_rise), fall(arc.tau_fall), both(arc.exp_delay_pure)};
    at.waveform_rise = {arc.waveform_levels, rise(arc.waveform_rise)};
    at.waveform_fall = {arc.waveform_levels, fall(arc.waveform_fall)};
    at.waveform_delay_pure = both(arc.waveform_delay_pure);
    at.fitted_rise = {arc.fitted_levels, rise(arc.fitted_rise)};
    at.fitted_fall = {arc.fitted_levels, fall(arc.fitted_fall)};
    at.fitted_delay_pure = both(arc.fitted_delay_pure);
    at.edge_rise = rise(arc.edge_rise);
    at.edge_fall = fall(arc.edge_fall);
    return at;
}

}
