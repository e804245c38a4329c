#include "kit/kit_library.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include "error.h"
#include "kit/function.h"

namespace cuvol::kit {

namespace {

const char* const required_attributes[] = {
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "delay_model",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
    "voltage_map",
    "default_operating_conditions",
};

// the kit's own numbers are checked for syntax but never kept
const std::set<std::string> kit_tables{"values"};

const char* const table_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

bool is_required(const std::string& name)
{
    return std::find_if(std::begin(required_attributes), std::end(required_attributes),
                        [&](const char* wanted) { return name == wanted; }) != std::end(required_attributes);
}

[[noreturn]] void fail(const std::filesystem::path& library, const std::string& message)
{
    throw Error(library.string() + ": " + message);
}

const liberty::Attribute& needed(const liberty::Group& group, const std::string& name,
                                 const std::filesystem::path& library)
{
    const liberty::Attribute* found = group.attribute(name);
    if (!found)
        fail(library, group.type + " (" + group.name() + ") has no " + name);
    return *found;
}

double number_of(const liberty::Group& group, const std::string& name, const std::filesystem::path& library)
{
    try {
        return needed(group, name, library).number();
    } catch (const Error& error) {
        if (group.attribute(name))
            fail(library, error.what());
        throw;
    }
}

std::vector<double> list_of(const liberty::Attribute& attribute, const std::filesystem::path& library)
{
    try {
        return liberty::numbers(attribute);
    } catch (const Error& error) {
        fail(library, error.what());
    }
}

// cell lookup without parsing
bool mentions_cell(const std::string& text, const std::string& cell)
{
    size_t at = 0;
    while ((at = text.find(cell, at)) != std::string::npos) {
        size_t end = at + cell.size();
        size_t before = at;
        if (before > 0 && text[before - 1] == '"')
            --before;
        while (before > 0 && std::isspace(static_cast<unsigned char>(text[before - 1])))
            --before;
        bool opened = before > 0 && text[before - 1] == '(';
        if (opened) {
            --before;
            while (before > 0 && std::isspace(static_cast<unsigned char>(text[before - 1])))
                --before;
        }
        bool keyword = opened && before >= 4 && text.compare(before - 4, 4, "cell") == 0 &&
                       (before == 4 || (!std::isalnum(static_cast<unsigned char>(text[before - 5])) &&
                                        text[before - 5] != '_'));
        size_t after = end;
        if (after < text.size() && text[after] == '"')
            ++after;
        while (after < text.size() && std::isspace(static_cast<unsigned char>(text[after])))
            ++after;
        if (keyword && after < text.size() && text[after] == ')')
            return true;
        at = end;
    }
    return false;
}

Header header_of(const liberty::Group& top, const std::filesystem::path& library)
{
    Header header;
    header.library_name = top.name();
    header.path = library;

    for (const char* name : required_attributes)
        if (!top.attribute(name))
            fail(library, "library has no " + std::string(name));
    for (const liberty::Attribute& attribute : top.attributes)
        if (is_required(attribute.name))
            header.attributes.push_back(attribute);

    std::string condition_name = top.attribute("default_operating_conditions")->unquoted();
    const liberty::Group* conditions = top.child("operating_conditions", condition_name);
    if (!conditions)
        fail(library, "operating_conditions (" + condition_name + ") named by default_operating_conditions is missing");
    header.voltage = number_of(*conditions, "voltage", library);
    header.temperature = number_of(*conditions, "temperature", library);

    // thresholds
    double input_rise = number_of(top, "input_threshold_pct_rise", library);
    double input_fall = number_of(top, "input_threshold_pct_fall", library);
    double output_rise = number_of(top, "output_threshold_pct_rise", library);
    double output_fall = number_of(top, "output_threshold_pct_fall", library);

    // one delay threshold serves both ends of an arc, so differing ones cannot be honoured
    if (input_rise != output_rise)
        fail(library, "input_threshold_pct_rise and output_threshold_pct_rise differ");
    if (input_fall != output_fall)
        fail(library, "input_threshold_pct_fall and output_threshold_pct_fall differ");
    header.delay_threshold_rise = input_rise;
    header.delay_threshold_fall = input_fall;
    header.slew_lower_rise = number_of(top, "slew_lower_threshold_pct_rise", library);
    header.slew_upper_rise = number_of(top, "slew_upper_threshold_pct_rise", library);
    header.slew_lower_fall = number_of(top, "slew_lower_threshold_pct_fall", library);
    header.slew_upper_fall = number_of(top, "slew_upper_threshold_pct_fall", library);
    header.slew_derate = number_of(top, "slew_derate_from_library", library);
    return header;
}

KitCell cell_of(const liberty::Group& top, const std::filesystem::path& library, const std::string& cell)
{
    const liberty::Group* group = top.child("cell", cell);
    if (!group)
        fail(library, "cell " + cell + " not found");

    KitCell kit_cell;
    kit_cell.name = cell;
    kit_cell.header = header_of(top, library);

    // pins
    const liberty::Group* output = nullptr;
    for (const liberty::Group* pin : group->children("pin")) {
        const liberty::Attribute* direction = pin->attribute("direction");
        if (!direction)
            fail(library, "pin " + pin->name() + " of cell " + cell + " has no direction");
        std::string way = direction->unquoted();
        if (way == "input") {
            kit_cell.inputs.push_back(pin->name());
        } else if (way == "output") {
            if (output)
                fail(library, "cell " + cell + " has more than one output pin");
            output = pin;
        }
    }
    if (!output)
        fail(library, "cell " + cell + " has no output pin");
    kit_cell.output = output->name();
    kit_cell.function = needed(*output, "function", library).unquoted();

    // timing grids
    std::vector<std::string> templates;
    for (const liberty::Group* timing : output->children("timing")) {
        Grid grid;
        grid.related_pin = needed(*timing, "related_pin", library).unquoted();
        if (const liberty::Attribute* when = timing->attribute("when"))
            grid.when = when->unquoted();

        for (const char* kind : table_kinds) {
            const liberty::Group* table = timing->children(kind).empty() ? nullptr : timing->children(kind).front();
            if (!table) {
                if (std::string(kind) == "cell_rise")
                    fail(library, "timing of pin " + kit_cell.output + " related to " + grid.related_pin +
                                      " in cell " + cell + " has no cell_rise");
                continue;
            }
            if (std::find(templates.begin(), templates.end(), table->name()) == templates.end())
                templates.push_back(table->name());
        }

        const liberty::Group* rise = timing->children("cell_rise").front();
        grid.template_name = rise->name();
        const liberty::Group* shape = top.child("lu_table_template", grid.template_name);
        if (!shape)
            fail(library, "lu_table_template (" + grid.template_name + ") is missing");

        for (auto [name, target] : {std::pair{"index_1", &grid.index_1}, std::pair{"index_2", &grid.index_2}}) {
            const liberty::Attribute* index = rise->attribute(name);
            if (!index)
                index = shape->attribute(name);
            if (!index)
                fail(library, std::string("cell_rise of cell ") + cell + " related to " + grid.related_pin +
                                  " has no " + name + ", nor has its template");
            *target = list_of(*index, library);
        }
        kit_cell.grids.push_back(std::move(grid));
    }
    if (kit_cell.grids.empty())
        fail(library, "output pin " + kit_cell.output + " of cell " + cell + " has no timing");

    // header groups in file order
    for (const liberty::Group& child : top.groups) {
        bool wanted = child.type == "operating_conditions" || child.type == "input_voltage" ||
                      child.type == "output_voltage" ||
                      (child.type == "lu_table_template" &&
                       std::find(templates.begin(), templates.end(), child.name()) != templates.end());
        if (wanted)
            kit_cell.header.groups.push_back(child);
    }
    for (const std::string& name : templates)
        if (!top.child("lu_table_template", name))
            fail(library, "lu_table_template (" + name + ") is missing");
    for (const char* type : {"operating_conditions", "input_voltage", "output_voltage"})
        if (top.children(type).empty())
            fail(library, std::string("library has no ") + type + " group");
    return kit_cell;
}

bool implies(const std::string& first, const std::string& second)
{
    Expression left = Expression::parse(first);
    Expression right = Expression::parse(second);
    std::vector<std::string> names = left.variables();
    for (const std::string& name : right.variables())
        if (std::find(names.begin(), names.end(), name) == names.end())
            names.push_back(name);
    if (names.size() > 20)
        throw Error("conditions " + first + " and " + second + " have too many variables to compare");
    for (size_t state = 0; state < (size_t(1) << names.size()); ++state) {
        std::map<std::string, bool> values;
        for (size_t i = 0; i < names.size(); ++i)
            values[names[i]] = (state >> i) & 1;
        if (left.evaluate(values) && !right.evaluate(values))
            return false;
    }
    return true;
}

bool parse_size(const std::string& text, double& value)
{
    errno = 0;
    char* stop = nullptr;
    value = std::strtod(text.c_str(), &stop);
    return !text.empty() && stop == text.c_str() + text.size() && errno != ERANGE && std::isfinite(value) &&
           value > 0;
}

}

const Grid& KitCell::grid(const std::string& related_pin, const std::string& when) const
{
    for (const Grid& candidate : grids)
        if (candidate.related_pin == related_pin && candidate.when == when)
            return candidate;

    // the kit writes "(!A1 * B)" where arcs_of gives "!A1 & A2 & B", and some pins only have a default arc
    if (!when.empty())
        for (const Grid& candidate : grids)
            if (candidate.related_pin == related_pin && !candidate.when.empty() && implies(when, candidate.when))
                return candidate;
    for (const Grid& candidate : grids)
        if (candidate.related_pin == related_pin && candidate.when.empty())
            return candidate;
    throw Error("cell " + name + " has no kit timing for pin " + related_pin +
                (when.empty() ? std::string(" without a when condition") : " when " + when));
}

KitCell read_kit_cell(const Location& location, const std::string& kit, const std::string& cell,
                      const std::string& process)
{
    CellName name = parse_cell_name(kit, cell);
    std::vector<std::filesystem::path> libraries = liberty_files(location, kit, name.liberty_flavour, process);
    for (const auto& library : libraries) {
        std::string text = liberty::read_text(library);
        if (!mentions_cell(text, cell))
            continue;
        return cell_of(liberty::parse(text, library.string(), kit_tables), library, cell);
    }
    throw Error("cell " + cell + " not found in any " + name.liberty_flavour + " " + process + " kit Liberty file under " +
                libraries.front().parent_path().string());
}

KitCell read_kit_cell(const std::filesystem::path& library, const std::string& cell)
{
    std::string text = liberty::read_text(library);
    return cell_of(liberty::parse(text, library.string(), kit_tables), library, cell);
}

double lef_area(const std::filesystem::path& lef, const std::string& cell)
{
    std::ifstream file(lef);
    if (!file)
        throw Error("LEF file " + lef.string() + " not found");

    // tokens without comments
    std::vector<std::string> tokens;
    std::string line;
    while (std::getline(file, line)) {
        size_t comment = line.find('#');
        if (comment != std::string::npos)
            line.erase(comment);
        std::istringstream words(line);
        std::string word;
        while (words >> word)
            tokens.push_back(word);
    }

    for (size_t i = 0; i + 1 < tokens.size(); ++i) {
        if (tokens[i] != "MACRO" || tokens[i + 1] != cell)
            continue;
        for (size_t j = i + 2; j < tokens.size(); ++j) {
            if (tokens[j] == "END" && j + 1 < tokens.size() && tokens[j + 1] == cell)
                break;
            if (tokens[j] != "SIZE")
                continue;
            double width = 0;
            double height = 0;
            if (j + 4 >= tokens.size() || !parse_size(tokens[j + 1], width) || tokens[j + 2] != "BY" ||
                !parse_size(tokens[j + 3], height) || tokens[j + 4] != ";")
                throw Error("garbled SIZE of macro " + cell + " in " + lef.string());
            return width * height;
        }
        throw Error("macro " + cell + " has no SIZE in " + lef.string());
    }
    throw Error("macro " + cell + " not found in " + lef.string());
}

}
