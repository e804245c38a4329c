#include "write/liberty_writer.h"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "error.h"
#include "kit/function.h"

namespace cuvol::write {

namespace {

std::string number(double value)
{
    if (!std::isfinite(value))
        throw Error("cannot write a non-finite number to Liberty");
    if (value == 0)
        value = 0;
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string list(const std::vector<double>& values)
{
    std::string text = "\"";
    for (size_t i = 0; i < values.size(); ++i)
        text += (i ? ", " : "") + number(values[i]);
    return text + "\"";
}

std::string indent(int depth)
{
    return std::string(static_cast<size_t>(depth) * 2, ' ');
}

void attribute(std::ostringstream& out, int depth, const liberty::Attribute& item)
{
    out << indent(depth) << item.name;
    if (item.complex) {
        out << " (";
        for (size_t i = 0; i < item.values.size(); ++i)
            out << (i ? ", " : "") << item.values[i];
        out << ");\n";
    } else {
        out << " :";
        for (const std::string& token : item.values)
            out << " " << token;
        out << ";\n";
    }
}

void group(std::ostringstream& out, int depth, const liberty::Group& item)
{
    out << indent(depth) << item.type << " (";
    for (size_t i = 0; i < item.names.size(); ++i)
        out << (i ? ", " : "") << item.names[i];
    out << ") {\n";
    for (const liberty::Attribute& child : item.attributes)
        attribute(out, depth + 1, child);
    for (const liberty::Group& child : item.groups)
        group(out, depth + 1, child);
    out << indent(depth) << "}\n";
}

const liberty::Group& only_group(const kit::Header& header, const std::string& type)
{
    const liberty::Group* found = nullptr;
    for (const liberty::Group& item : header.groups) {
        if (item.type != type)
            continue;
        if (found)
            throw Error("header holds more than one " + type + " group");
        found = &item;
    }
    if (!found)
        throw Error("header has no " + type + " group");
    return *found;
}

void check(const Table& table, const std::string& what)
{
    if (table.index_1.empty() || table.index_2.empty())
        throw Error(what + " has an empty index");
    if (table.values.size() != table.index_1.size())
        throw Error(what + " has " + std::to_string(table.values.size()) + " rows for " +
                    std::to_string(table.index_1.size()) + " index_1 entries");
    for (size_t row = 0; row < table.values.size(); ++row)
        if (table.values[row].size() != table.index_2.size())
            throw Error(what + " row " + std::to_string(row + 1) + " has " +
                        std::to_string(table.values[row].size()) + " values for " +
                        std::to_string(table.index_2.size()) + " index_2 entries");
    for (const auto* index : {&table.index_1, &table.index_2})
        for (size_t i = 1; i < index->size(); ++i)
            if (!((*index)[i] > (*index)[i - 1]))
                throw Error(what + " has an index that does not increase");
}

void table(std::ostringstream& out, const std::string& kind, const std::string& template_name, const Table& data)
{
    out << indent(4) << kind << " (" << template_name << ") {\n";
    out << indent(5) << "index_1 (" << list(data.index_1) << ");\n";
    out << indent(5) << "index_2 (" << list(data.index_2) << ");\n";
    out << indent(5) << "values ( \\\n";
    for (size_t row = 0; row < data.values.size(); ++row)
        out << indent(6) << list(data.values[row]) << (row + 1 < data.values.size() ? ", \\\n" : " \\\n");
    out << indent(5) << ");\n";
    out << indent(4) << "}\n";
}

std::string sdf_condition(const std::string& when)
{
    std::string text = when;
    for (char& c : text)
        if (c == '!')
            c = '~';
    return text;
}

}

std::string liberty_text(const std::string& library_name, const kit::Header& header, const CellModel& cell)
{
    // consistency checks
    if (library_name.empty() || cell.name.empty())
        throw Error("library and cell need names");
    if (cell.output.empty() || cell.function.empty())
        throw Error("cell " + cell.name + " needs an output pin and a function");
    if (cell.arcs.empty())
        throw Error("cell " + cell.name + " has no timing arcs");
    if (!(cell.area > 0) || !(cell.max_capacitance > 0))
        throw Error("cell " + cell.name + " needs a positive area and max_capacitance");

    const liberty::Group& input_voltage = only_group(header, "input_voltage");
    const liberty::Group& output_voltage = only_group(header, "output_voltage");

    std::set<std::string> rails;
    for (const liberty::Attribute& item : header.attributes)
        if (item.name == "voltage_map" && !item.values.empty())
            rails.insert(item.values.front());
    for (const char* rail : {"VDD", "VSS"})
        if (!rails.count(rail))
            throw Error(std::string("header has no voltage_map for ") + rail);

    std::set<std::string> pins{cell.output};
    for (const InputPin& pin : cell.inputs) {
        if (pin.name.empty() || !pins.insert(pin.name).second)
            throw Error("cell " + cell.name + " has an unnamed or repeated pin " + pin.name);
        if (!(pin.rise_capacitance > 0) || !(pin.fall_capacitance > 0))
            throw Error("input pin " + pin.name + " of cell " + cell.name + " needs positive capacitances");
    }
    for (const std::string& name : kit::Expression::parse(cell.function).variables())
        if (name == cell.output || !pins.count(name))
            throw Error("function of cell " + cell.name + " uses " + name + ", which is no input pin");

    for (const TimingArc& arc : cell.arcs) {
        std::string what = "arc " + arc.related_pin + (arc.when.empty() ? "" : " when " + arc.when) + " of cell " +
                           cell.name;
        if (arc.related_pin == cell.output || !pins.count(arc.related_pin))
            throw Error(what + " names an unknown input pin");
        if (arc.sense != "positive_unate" && arc.sense != "negative_unate" && arc.sense != "non_unate")
            throw Error(what + " has timing sense '" + arc.sense + "'");
        bool known = false;
        for (const liberty::Group& item : header.groups)
            known = known || (item.type == "lu_table_template" && item.name() == arc.template_name);
        if (!known)
            throw Error(what + " names template " + arc.template_name + ", which the header lacks");
        check(arc.cell_rise, what + " cell_rise");
        check(arc.rise_transition, what + " rise_transition");
        check(arc.cell_fall, what + " cell_fall");
        check(arc.fall_transition, what + " fall_transition");
    }

    std::ostringstream out;
    out << "library (" << library_name << ") {\n";

    // default_operating_conditions may only name conditions already defined
    const liberty::Attribute* default_conditions = nullptr;
    for (const liberty::Attribute& item : header.attributes) {
        if (item.name == "default_operating_conditions")
            default_conditions = &item;
        else
            attribute(out, 1, item);
    }
    for (const liberty::Group& item : header.groups)
        if (item.type == "operating_conditions")
            group(out, 1, item);
    if (default_conditions)
        attribute(out, 1, *default_conditions);
    for (const liberty::Group& item : header.groups)
        if (item.type != "operating_conditions")
            group(out, 1, item);

    // cell and power pins
    out << indent(1) << "cell (" << cell.name << ") {\n";
    out << indent(2) << "area : " << number(cell.area) << ";\n";
    out << indent(2) << "pg_pin (VDD) {\n"
        << indent(3) << "pg_type : primary_power;\n"
        << indent(3) << "voltage_name : \"VDD\";\n"
        << indent(2) << "}\n";
    out << indent(2) << "pg_pin (VSS) {\n"
        << indent(3) << "pg_type : primary_ground;\n"
        << indent(3) << "voltage_name : \"VSS\";\n"
        << indent(2) << "}\n";

    // output pin
    out << indent(2) << "pin (" << cell.output << ") {\n";
    out << indent(3) << "direction : output;\n";
    out << indent(3) << "function : \"" << cell.function << "\";\n";
    out << indent(3) << "max_capacitance : " << number(cell.max_capacitance) << ";\n";
    out << indent(3) << "related_power_pin : VDD;\n";
    out << indent(3) << "related_ground_pin : VSS;\n";
    out << indent(3) << "output_voltage : " << output_voltage.name() << ";\n";
    for (const TimingArc& arc : cell.arcs) {
        out << indent(3) << "timing () {\n";
        out << indent(4) << "related_pin : \"" << arc.related_pin << "\";\n";
        out << indent(4) << "timing_sense : " << arc.sense << ";\n";
        out << indent(4) << "timing_type : combinational;\n";
        if (!arc.when.empty()) {
            out << indent(4) << "when : \"" << arc.when << "\";\n";
            out << indent(4) << "sdf_cond : \"" << sdf_condition(arc.when) << "\";\n";
        }
        table(out, "cell_rise", arc.template_name, arc.cell_rise);
        table(out, "rise_transition", arc.template_name, arc.rise_transition);
        table(out, "cell_fall", arc.template_name, arc.cell_fall);
        table(out, "fall_transition", arc.template_name, arc.fall_transition);
        out << indent(3) << "}\n";
    }
    out << indent(2) << "}\n";

    // input pins
    for (const InputPin& pin : cell.inputs) {
        out << indent(2) << "pin (" << pin.name << ") {\n";
        out << indent(3) << "direction : input;\n";
        out << indent(3) << "capacitance : " << number((pin.rise_capacitance + pin.fall_capacitance) / 2) << ";\n";
        out << indent(3) << "rise_capacitance : " << number(pin.rise_capacitance) << ";\n";
        out << indent(3) << "fall_capacitance : " << number(pin.fall_capacitance) << ";\n";
        out << indent(3) << "related_power_pin : VDD;\n";
        out << indent(3) << "related_ground_pin : VSS;\n";
        out << indent(3) << "input_voltage : " << input_voltage.name() << ";\n";
        out << indent(2) << "}\n";
    }

    out << indent(1) << "}\n";
    out << "}\n";
    return out.str();
}

}
