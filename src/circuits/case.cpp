#include "circuits/case.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "error.h"
#include "kit/function.h"
#include "measure/testbench.h"

namespace cuvol::circuits {

namespace fs = std::filesystem;

namespace {

bool constant(const std::string& net)
{
    return net == tied_low || net == tied_high;
}

// verilog tokens

struct Token {
    std::string text;
    int line = 0;
    bool word = false;
};

bool word_start(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool word_part(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$';
}

std::vector<Token> tokens_of(const std::string& text, const std::string& source)
{
    std::vector<Token> tokens;
    int line = 1;
    std::size_t at = 0;
    auto refuse = [&](int where, const std::string& why) { throw Error(source + ":" + std::to_string(where) + ": " + why); };

    while (at < text.size()) {
        char c = text[at];
        if (c == '\n') {
            ++line;
            ++at;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
        } else if (text.compare(at, 2, "//") == 0) {
            at = text.find('\n', at);
            if (at == std::string::npos)
                at = text.size();
        } else if (text.compare(at, 2, "/*") == 0) {
            int opened = line;
            std::size_t end = text.find("*/", at + 2);
            if (end == std::string::npos)
                refuse(opened, "block comment is never closed");
            line += static_cast<int>(std::count(text.begin() + at, text.begin() + end, '\n'));
            at = end + 2;
        } else if (word_start(c)) {
            std::size_t end = at;
            while (end < text.size() && word_part(text[end]))
                ++end;
            tokens.push_back({text.substr(at, end - at), line, true});
            at = end;
        } else if (std::isdigit(static_cast<unsigned char>(c))) {
            std::size_t end = at;
            while (end < text.size() && (word_part(text[end]) || text[end] == '\''))
                ++end;
            std::string literal = text.substr(at, end - at);
            if (!constant(literal))
                refuse(line, "constant " + literal + " is not 1'b0 or 1'b1");
            tokens.push_back({literal, line, false});
            at = end;
        } else if (c == '(' || c == ')' || c == ',' || c == ';' || c == '.') {
            tokens.push_back({std::string(1, c), line, false});
            ++at;
        } else {
            refuse(line, std::string("unexpected character '") + c + "'");
        }
    }
    return tokens;
}

// statements that a structural netlist of cells never needs
const std::set<std::string> refused_keywords = {
    "assign", "always", "initial", "reg", "integer", "parameter", "localparam", "inout", "supply0", "supply1",
    "tri", "wand", "wor", "generate", "function", "task", "specify", "defparam", "begin", "end", "primitive",
    "module", "endmodule", "input", "output", "wire"};

class Parser {
public:
    Parser(std::vector<Token> tokens, std::string source) : tokens_(std::move(tokens)), source_(std::move(source)) {}

    Module module()
    {
        Module result;
        result.source = source_;
        expect("module");
        result.name = name("a module name");
        expect("(");
        if (!peek(")")) {
            do
                result.ports.push_back(name("a port name"));
            while (accept(","));
        }
        expect(")");
        expect(";");

        std::map<std::string, int> declared_at;
        while (!peek("endmodule")) {
            if (at_end())
                fail(last_line(), "module " + result.name + " has no endmodule");
            const Token& head = current();
            if (head.text == "input" || head.text == "output" || head.text == "wire") {
                next();
                std::vector<std::string>& list =
                    head.text == "input" ? result.inputs : head.text == "output" ? result.outputs : result.wires;
                do {
                    int line = current().line;
                    std::string net = name(std::string(head.text == "wire" ? "a " : "an ") + head.text + " name");
                    if (declared_at.count(net))
                        fail(line, "net " + net + " is declared again (first on line " +
                                       std::to_string(declared_at[net]) + ")");
                    declared_at[net] = line;
                    list.push_back(net);
                } while (accept(","));
                expect(";");
            } else if (head.word && !refused_keywords.count(head.text)) {
                result.instances.push_back(instance());
            } else {
                fail(head.line, "unsupported statement '" + head.text + "'");
            }
        }
        next();
        if (!at_end())
            fail(current().line, "text after endmodule");

        // ports and declarations
        std::set<std::string> ports;
        for (const std::string& port : result.ports) {
            if (!ports.insert(port).second)
                fail(first_line(), "port " + port + " is listed twice");
        }
        for (const std::string& port : result.ports) {
            bool directed = std::count(result.inputs.begin(), result.inputs.end(), port) ||
                            std::count(result.outputs.begin(), result.outputs.end(), port);
            if (!directed)
                fail(first_line(), "port " + port + " is not declared input or output");
        }
        for (const auto& list : {result.inputs, result.outputs}) {
            for (const std::string& net : list) {
                if (!ports.count(net))
                    fail(declared_at[net], net + " is declared as a port but is not in the port list");
            }
        }

        std::set<std::string> instances;
        for (const Instance& instance : result.instances) {
            if (!instances.insert(instance.name).second)
                fail(instance.line, "instance " + instance.name + " is named twice");
            for (const Connection& connection : instance.connections) {
                if (!constant(connection.net) && !declared_at.count(connection.net))
                    fail(connection_line(instance, connection), "net " + connection.net + " is not declared");
            }
        }
        return result;
    }

private:
    Instance instance()
    {
        Instance result;
        result.line = current().line;
        result.cell = name("a cell name");
        result.name = name("an instance name");
        expect("(");
        std::set<std::string> pins;
        if (!peek(")")) {
            do {
                int line = current().line;
                if (!peek("."))
                    fail(line, "instance " + result.name + " connects by position; name each pin as .PIN(net)");
                next();
                std::string pin = name("a pin name");
                if (!pins.insert(pin).second)
                    fail(line, "pin " + pin + " of " + result.name + " is connected twice");
                expect("(");
                if (peek(")"))
                    fail(line, "pin " + pin + " of " + result.name + " has an empty connection");
                std::string net = current().text;
                if (!current().word && !constant(net))
                    fail(line, "pin " + pin + " of " + result.name + " is not connected to a net");
                next();
                expect(")");
                result.connections.push_back({pin, net});
                lines_[{result.name, pin}] = line;
            } while (accept(","));
        }
        expect(")");
        expect(";");
        return result;
    }

    int connection_line(const Instance& instance, const Connection& connection) const
    {
        auto found = lines_.find({instance.name, connection.pin});
        return found == lines_.end() ? instance.line : found->second;
    }

    [[noreturn]] void fail(int line, const std::string& why) const
    {
        throw Error(source_ + ":" + std::to_string(line) + ": " + why);
    }

    bool at_end() const { return position_ >= tokens_.size(); }
    const Token& current() const
    {
        if (at_end())
            fail(last_line(), "file ends early");
        return tokens_[position_];
    }
    void next() { ++position_; }
    bool peek(const std::string& text) const { return !at_end() && tokens_[position_].text == text; }
    int first_line() const { return tokens_.empty() ? 1 : tokens_.front().line; }
    int last_line() const { return tokens_.empty() ? 1 : tokens_.back().line; }

    bool accept(const std::string& text)
    {
        if (!peek(text))
            return false;
        next();
        return true;
    }

    void expect(const std::string& text)
    {
        if (at_end())
            fail(last_line(), "file ends where '" + text + "' is expected");
        if (!peek(text)) {
            // a missing semicolon shows at the next token, so it is reported on the line before it
            int line = current().line;
            if (text == ";" && position_ > 0)
                line = tokens_[position_ - 1].line;
            fail(line, "expected '" + text + "' but found '" + current().text + "'");
        }
        next();
    }

    std::string name(const std::string& what)
    {
        const Token& token = current();
        if (!token.word || refused_keywords.count(token.text))
            fail(token.line, "expected " + what + " but found '" + token.text + "'");
        next();
        return token.text;
    }

    std::vector<Token> tokens_;
    std::string source_;
    std::size_t position_ = 0;
    std::map<std::pair<std::string, std::string>, int> lines_;
};

// case files

std::string read_text(const fs::path& path, const std::string& what)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Error("cannot read " + what + " " + path.string());
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

void only_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where)
{
    for (const auto& [key, value] : table) {
        if (!known.count(std::string(key.str())))
            throw Error(where + " has an unknown key '" + std::string(key.str()) + "'");
    }
}

template <typename T>
T required(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<T>();
    if (!value)
        throw Error(where + " lacks " + key + " or it has the wrong type");
    return *value;
}

int level_of(const toml::node& node, const std::string& where)
{
    auto level = node.value<int64_t>();
    if (!node.is_integer() || !level || (*level != 0 && *level != 1))
        throw Error(where + " is not the level 0 or 1");
    return static_cast<int>(*level);
}

Stimulus stimulus_of(const std::string& input, const toml::table& table, const std::string& where)
{
    only_keys(table, {"slew_ps", "initial", "edges"}, where);
    Stimulus stimulus;
    stimulus.input = input;
    stimulus.slew = required<double>(table, "slew_ps", where);
    if (!(stimulus.slew > 0))
        throw Error(where + ": slew_ps must be positive");
    const toml::node* initial = table.get("initial");
    if (!initial)
        throw Error(where + " lacks initial");
    stimulus.initial = level_of(*initial, where + ".initial");

    const toml::array* edges = table["edges"].as_array();
    if (!edges)
        throw Error(where + " lacks the list edges");
    int level = stimulus.initial;
    for (std::size_t i = 0; i < edges->size(); ++i) {
        std::string item = where + ".edges[" + std::to_string(i) + "]";
        const toml::array* pair = (*edges)[i].as_array();
        if (!pair || pair->size() != 2)
            throw Error(item + " is not a pair [time_ps, level]");
        auto time = (*pair)[0].value<double>();
        if (!time)
            throw Error(item + " has no time");
        Edge edge{*time, level_of((*pair)[1], item)};
        if (edge.level == level)
            throw Error(item + " at " + measure::deck_number(edge.time) + " ps does not change the level of " + input);
        if (!stimulus.edges.empty()) {
            double previous = stimulus.edges.back().time;
            if (!(edge.time > previous))
                throw Error(item + " at " + measure::deck_number(edge.time) + " ps does not follow the edge at " + measure::deck_number(previous) +
                            " ps");
        }
        level = edge.level;
        stimulus.edges.push_back(edge);
    }
    if (stimulus.edges.empty())
        throw Error(where + " has no edges");
    return stimulus;
}

const kit::KitCell& cell_in(const CellLibrary& cells, const std::string& cell)
{
    auto found = cells.find(cell);
    if (found == cells.end())
        throw Error("cell " + cell + " is not in the cell library of the case");
    return found->second;
}

bool has(const std::vector<std::string>& list, const std::string& item)
{
    return std::find(list.begin(), list.end(), item) != list.end();
}

}

bool Module::declared(const std::string& net) const
{
    return has(inputs, net) || has(outputs, net) || has(wires, net);
}

Module parse_verilog(const std::string& text, const std::string& source)
{
    return Parser(tokens_of(text, source), source).module();
}

double full_ramp(double slew)
{
    return slew / 0.8;
}

const Stimulus& Case::stimulus(const std::string& input) const
{
    for (const Stimulus& stimulus : stimuli) {
        if (stimulus.input == input)
            return stimulus;
    }
    throw Error("case " + name + " has no stimulus for " + input);
}

std::vector<std::string> Case::cells() const
{
    std::set<std::string> names;
    for (const Instance& instance : module.instances)
        names.insert(instance.cell);
    for (const LoadCell& load : loads)
        names.insert(load.cell);
    return {names.begin(), names.end()};
}

Case read_case(const fs::path& path)
{
    std::string where = path.string();
    toml::table table;
    try {
        table = toml::parse(read_text(path, "case"), where);
    } catch (const toml::parse_error& failure) {
        throw Error("cannot read case " + where + ": " + std::string(failure.description()) + " (line " +
                    std::to_string(failure.source().begin.line) + ")");
    }
    only_keys(table, {"verilog", "top", "inputs", "outputs"}, where);

    Case result;
    result.name = path.stem().string();
    result.path = path;
    result.verilog = path.parent_path() / required<std::string>(table, "verilog", where);
    std::string top = required<std::string>(table, "top", where);
    result.module = parse_verilog(read_text(result.verilog, "Verilog of case " + result.name), result.verilog.string());
    if (result.module.name != top)
        throw Error(where + ": top module " + top + " is not the module " + result.module.name + " of " +
                    result.verilog.string());

    const toml::table* inputs = table["inputs"].as_table();
    const toml::table* outputs = table["outputs"].as_table();
    if (inputs) {
        for (const auto& [key, value] : *inputs) {
            std::string input(key.str());
            if (!has(result.module.inputs, input))
                throw Error(where + ": inputs." + input + " is not an input of " + top);
        }
    }
    if (outputs) {
        for (const auto& [key, value] : *outputs) {
            std::string output(key.str());
            if (!has(result.module.outputs, output))
                throw Error(where + ": outputs." + output + " is not an output of " + top);
        }
    }

    for (const std::string& input : result.module.inputs) {
        const toml::table* entry = inputs ? (*inputs)[input].as_table() : nullptr;
        if (!entry)
            throw Error(where + ": input " + input + " has no stimulus");
        result.stimuli.push_back(stimulus_of(input, *entry, where + ": inputs." + input));
    }
    for (const std::string& output : result.module.outputs) {
        const toml::table* entry = outputs ? (*outputs)[output].as_table() : nullptr;
        std::string item = where + ": outputs." + output;
        if (!entry || !entry->get("load_cell"))
            throw Error(where + ": output " + output + " has no stated load cell");
        only_keys(*entry, {"load_cell", "load_pin", "load_stages"}, item);
        LoadCell load{output, required<std::string>(*entry, "load_cell", item),
                      required<std::string>(*entry, "load_pin", item)};
        const toml::node* stages = entry->get("load_stages");
        if (!stages)
            throw Error(item + " lacks load_stages");
        if (!stages->is_integer())
            throw Error(item + ": load_stages is not an integer");
        int64_t count = *stages->value<int64_t>();
        if (count < 2)
            throw Error(item + ": load_stages is " + std::to_string(count) + ", but the row needs at least 2 stages");
        load.stages = static_cast<int>(count);
        result.loads.push_back(load);
    }
    return result;
}

std::vector<Case> read_cases(const fs::path& folder)
{
    std::error_code code;
    if (!fs::is_directory(folder, code))
        throw Error("case folder " + folder.string() + " not found");
    std::vector<fs::path> paths;
    for (const auto& entry : fs::directory_iterator(folder)) {
        if (entry.path().extension() == ".toml")
            paths.push_back(entry.path());
    }
    if (paths.empty())
        throw Error("case folder " + folder.string() + " holds no .toml case");
    std::sort(paths.begin(), paths.end());
    std::vector<Case> cases;
    for (const fs::path& path : paths)
        cases.push_back(read_case(path));
    return cases;
}

const Net& NetView::net(const std::string& name) const
{
    for (const Net& net : nets) {
        if (net.name == name)
            return net;
    }
    throw Error("net view holds no net " + name);
}

std::string load_instance(const LoadCell& load, int stage)
{
    std::string name = "load_" + load.output;
    return stage > 1 ? name + "_" + std::to_string(stage) : name;
}

std::map<std::string, int> load_sides(const LoadCell& load, const kit::KitCell& cell)
{
    if (!has(cell.inputs, load.pin))
        throw Error("load cell " + load.cell + " of output " + load.output + " has no input pin " + load.pin);
    for (const kit::Arc& arc : kit::arcs_of(kit::Expression::parse(cell.function), cell.inputs)) {
        if (arc.pin != load.pin)
            continue;
        std::map<std::string, int> sides;
        for (const auto& [pin, level] : arc.side)
            sides[pin] = level ? 1 : 0;
        return sides;
    }
    throw Error("pin " + load.pin + " of load cell " + load.cell + " never switches its output");
}

CellLibrary read_cells(const Case& source, const kit::Location& location, const std::string& kit,
                       const std::string& process)
{
    CellLibrary cells;
    for (const std::string& cell : source.cells())
        cells.emplace(cell, kit::read_kit_cell(location, kit, cell, process));
    return cells;
}

NetView net_view(const Case& source, const CellLibrary& cells)
{
    const Module& module = source.module;
    std::string where = "case " + source.name;

    std::vector<std::string> order = module.inputs;
    for (const std::string& net : module.wires)
        order.push_back(net);
    for (const std::string& net : module.outputs)
        order.push_back(net);

    std::map<std::string, Net> nets;
    std::map<std::string, std::vector<Pin>> drivers;
    for (const std::string& name : order) {
        Net& net = nets[name];
        net.name = name;
        net.primary_input = has(module.inputs, name);
        net.primary_output = has(module.outputs, name);
        if (net.primary_input)
            drivers[name].push_back(Pin{});
    }

    NetView view;
    for (const Instance& instance : module.instances) {
        const kit::KitCell& cell = cell_in(cells, instance.cell);
        std::set<std::string> connected;
        for (const Connection& connection : instance.connections) {
            Pin pin{instance.name, instance.cell, connection.pin, false};
            bool output = connection.pin == cell.output;
            if (!output && !has(cell.inputs, connection.pin))
                throw Error(module.source + ":" + std::to_string(instance.line) + ": cell " + instance.cell +
                            " has no pin " + connection.pin);
            connected.insert(connection.pin);
            if (constant(connection.net)) {
                if (output)
                    throw Error(module.source + ":" + std::to_string(instance.line) + ": output " + connection.pin +
                                " of " + instance.name + " is tied to a constant");
                view.ties.push_back({pin, connection.net == tied_high ? 1 : 0});
            } else if (output) {
                drivers[connection.net].push_back(pin);
            } else {
                nets.at(connection.net).receivers.push_back(pin);
            }
        }
        for (const std::string& input : cell.inputs) {
            if (!connected.count(input))
                throw Error(module.source + ":" + std::to_string(instance.line) + ": input " + input + " of " +
                            instance.name + " is not connected");
        }
        if (!connected.count(cell.output))
            throw Error(module.source + ":" + std::to_string(instance.line) + ": output " + cell.output + " of " +
                        instance.name + " is not connected");
    }

    std::set<std::string> instances;
    for (const Instance& instance : module.instances)
        instances.insert(instance.name);
    for (const LoadCell& load : source.loads) {
        for (int stage = 1; stage <= load.stages; ++stage) {
            std::string name = load_instance(load, stage);
            if (!instances.insert(name).second)
                throw Error(where + ": load cell " + name + " of output " + load.output + " clashes with another instance");
        }
        std::string name = load_instance(load);
        const kit::KitCell& cell = cell_in(cells, load.cell);
        nets.at(load.output).receivers.push_back(Pin{name, load.cell, load.pin, true});
        for (const auto& [pin, level] : load_sides(load, cell))
            view.ties.push_back({Pin{name, load.cell, pin, true}, level});
    }

    for (const std::string& name : order) {
        Net& net = nets.at(name);
        const std::vector<Pin>& driving = drivers[name];
        if (driving.empty())
            throw Error(where + ": net " + name + " has no driver");
        if (driving.size() > 1) {
            std::string list;
            for (const Pin& pin : driving)
                list += " " + (pin.instance.empty() ? "primary input " + name : pin.instance + "." + pin.pin);
            throw Error(where + ": net " + name + " has " + std::to_string(driving.size()) + " drivers:" + list);
        }
        net.driver = driving.front();
        if (net.receivers.empty())
            throw Error(where + ": net " + name + " drives nothing");
    }

    // logic depth; a net that never gets one lies on a loop
    std::map<std::string, std::vector<std::string>> fanin;
    for (const Instance& instance : module.instances) {
        const kit::KitCell& cell = cell_in(cells, instance.cell);
        std::string output;
        std::vector<std::string> inputs;
        for (const Connection& connection : instance.connections) {
            if (connection.pin == cell.output)
                output = connection.net;
            else if (!constant(connection.net))
                inputs.push_back(connection.net);
        }
        fanin[output] = inputs;
    }
    std::map<std::string, int> depth;
    for (const std::string& input : module.inputs)
        depth[input] = 0;
    for (bool changed = true; changed;) {
        changed = false;
        for (const auto& [net, inputs] : fanin) {
            if (depth.count(net))
                continue;
            int deepest = 0;
            bool known = true;
            for (const std::string& input : inputs) {
                auto found = depth.find(input);
                if (found == depth.end()) {
                    known = false;
                    break;
                }
                deepest = std::max(deepest, found->second);
            }
            if (known) {
                depth[net] = deepest + 1;
                changed = true;
            }
        }
    }
    for (const std::string& name : order) {
        if (!depth.count(name))
            throw Error(where + ": net " + name + " lies on a combinational loop");
        nets.at(name).depth = depth[name];
        view.depth = std::max(view.depth, depth[name]);
    }

    std::vector<std::string> sorted = order;
    std::stable_sort(sorted.begin(), sorted.end(),
                     [&](const std::string& a, const std::string& b) { return depth[a] < depth[b]; });
    for (const std::string& name : sorted)
        view.nets.push_back(nets.at(name));
    return view;
}

std::map<std::string, int> evaluate(const Case& source, const NetView& view, const CellLibrary& cells,
                                    const std::map<std::string, int>& inputs)
{
    std::map<std::string, int> levels;
    for (const std::string& input : source.module.inputs) {
        auto found = inputs.find(input);
        if (found == inputs.end())
            throw Error("case " + source.name + ": no level given for input " + input);
        levels[input] = found->second;
    }

    std::map<std::string, const Instance*> instances;
    for (const Instance& instance : source.module.instances)
        instances[instance.name] = &instance;

    // nets come in order of depth, so every gate input is known when its output is reached
    for (const Net& net : view.nets) {
        if (net.primary_input)
            continue;
        const Instance& instance = *instances.at(net.driver.instance);
        const kit::KitCell& cell = cell_in(cells, instance.cell);
        std::map<std::string, bool> pins;
        for (const Connection& connection : instance.connections) {
            if (connection.pin == cell.output)
                continue;
            pins[connection.pin] = constant(connection.net) ? connection.net == tied_high : levels.at(connection.net) != 0;
        }
        levels[net.name] = kit::Expression::parse(cell.function).evaluate(pins) ? 1 : 0;
    }
    return levels;
}

}
