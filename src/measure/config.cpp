#include "measure/config.h"

#include <toml++/toml.hpp>

#include "error.h"

namespace cuvol::measure {

namespace {

template <typename T>
T required(const toml::node_view<const toml::node>& node, const std::string& where)
{
    auto value = node.value<T>();
    if (!value)
        throw Error("configuration lacks " + where + " or it has the wrong type");
    return *value;
}

std::vector<double> number_list(const toml::node_view<const toml::node>& node, const std::string& where)
{
    const toml::array* array = node.as_array();
    if (!array)
        throw Error("configuration lacks the list " + where);
    std::vector<double> numbers;
    for (const toml::node& item : *array) {
        auto value = item.value<double>();
        if (!value)
            throw Error("configuration list " + where + " holds a non-number");
        numbers.push_back(*value);
    }
    return numbers;
}

std::vector<std::string> name_list(const toml::node_view<const toml::node>& node, const std::string& where)
{
    const toml::array* array = node.as_array();
    if (!array || array->empty())
        throw Error("configuration lists no " + where);
    std::vector<std::string> names;
    for (const toml::node& item : *array) {
        auto name = item.value<std::string>();
        if (!name)
            throw Error("configuration list " + where + " holds a non-string");
        names.push_back(*name);
    }
    return names;
}

// a grid axis needs two points at least, positive and strictly increasing
std::vector<double> increasing(const std::vector<double>& axis, const std::string& where)
{
    if (axis.size() < 2)
        throw Error("configuration list " + where + " needs two values at least");
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!(axis[i] > 0) || (i > 0 && !(axis[i] > axis[i - 1])))
            throw Error("configuration list " + where + " must be positive and strictly increasing");
    }
    return axis;
}

}

Config read_config(const std::filesystem::path& path)
{
    toml::table table;
    try {
        table = toml::parse_file(path.string());
    } catch (const toml::parse_error& failure) {
        throw Error("cannot read configuration " + path.string() + ": " + std::string(failure.description()));
    }
    const toml::node_view<const toml::node> root{static_cast<const toml::node&>(table)};

    Config config;
    config.path = path;
    config.kit = required<std::string>(root["kit"], "kit");
    config.corner.name = required<std::string>(root["corner"]["name"], "corner.name");
    config.corner.process = required<std::string>(root["corner"]["process"], "corner.process");
    config.corner.vdd = required<double>(root["corner"]["vdd"], "corner.vdd");
    config.corner.temperature = required<double>(root["corner"]["temperature"], "corner.temperature");

    config.settled_cells = name_list(root["settled"]["cells"], "settled.cells");
    config.settled_max_step = required<double>(root["settled"]["max_step_ps"], "settled.max_step_ps");

    if (const toml::table* added = root["settled"]["added"].as_table()) {
        for (const auto& [cell, points] : *added) {
            const toml::node_view<const toml::node> entry{static_cast<const toml::node&>(points)};
            AddedPoints extra;
            if (entry["slews"])
                extra.slews = number_list(entry["slews"], "settled.added." + std::string(cell.str()) + ".slews");
            if (entry["loads"])
                extra.loads = number_list(entry["loads"], "settled.added." + std::string(cell.str()) + ".loads");
            config.added[std::string(cell.str())] = extra;
        }
    }

    config.workers_cell = required<std::string>(root["workers"]["cell"], "workers.cell");
    config.workers_runs = static_cast<int>(required<int64_t>(root["workers"]["runs"], "workers.runs"));
    if (config.workers_runs < 1)
        throw Error("workers.runs must be at least 1");

    if (root["devices"])
        config.devices = name_list(root["devices"]["names"], "devices.names");

    if (root["delayfn"]) {
        DelayFunctionConfig& delay = config.delay_functions;
        delay.cells = name_list(root["delayfn"]["cells"], "delayfn.cells");
        if (root["delayfn"]["receivers"])
            delay.receivers = name_list(root["delayfn"]["receivers"], "delayfn.receivers");
        delay.max_step = required<double>(root["delayfn"]["max_step_ps"], "delayfn.max_step_ps");
        delay.driver_slew = required<double>(root["delayfn"]["driver_slew_ps"], "delayfn.driver_slew_ps");
        delay.slews = increasing(number_list(root["delayfn"]["slews_ps"], "delayfn.slews_ps"), "delayfn.slews_ps");
        for (const std::string& cell : delay.cells) {
            std::string where = "delayfn.load_receivers." + cell;
            delay.load_receivers[cell] = increasing(number_list(root["delayfn"]["load_receivers"][cell], where), where);
            if (delay.load_receivers[cell].front() < 1)
                throw Error("configuration list " + where + " starts below one receiver");
        }
        int64_t whole = required<int64_t>(root["delayfn"]["whole_receivers"], "delayfn.whole_receivers");
        if (whole < 1 || whole > 64)
            throw Error("delayfn.whole_receivers must be a whole number from 1 to 64");
        delay.whole_receivers = static_cast<int>(whole);
        if (root["delayfn"]["held_out_seed"]) {
            int64_t seed = required<int64_t>(root["delayfn"]["held_out_seed"], "delayfn.held_out_seed");
            if (seed < 0 || seed > 2147483647)
                throw Error("delayfn.held_out_seed must be a whole number from 0 to 2147483647");
            delay.held_out_seed = static_cast<unsigned>(seed);
        }
        if (!(delay.max_step > 0) || !(delay.driver_slew > 0))
            throw Error("delayfn.max_step_ps and delayfn.driver_slew_ps must be positive");
    }

    if (root["circuits"]) {
        CircuitsConfig& circuits = config.circuits;
        circuits.cases = name_list(root["circuits"]["cases"], "circuits.cases");
        circuits.steps = number_list(root["circuits"]["steps_ps"], "circuits.steps_ps");
        if (circuits.steps.empty())
            throw Error("configuration lists no circuits.steps_ps");
        for (std::size_t i = 0; i < circuits.steps.size(); ++i) {
            if (!(circuits.steps[i] > 0) || (i > 0 && !(circuits.steps[i] < circuits.steps[i - 1])))
                throw Error("configuration list circuits.steps_ps must be positive and strictly decreasing");
        }
        if (root["circuits"]["edges"])
            circuits.edges = name_list(root["circuits"]["edges"], "circuits.edges");
        for (const std::string& edge : circuits.edges) {
            std::size_t slash = edge.find('/');
            if (slash == std::string::npos || slash == 0 || slash + 1 == edge.size() ||
                edge.find('/', slash + 1) != std::string::npos)
                throw Error("circuits.edges entry " + edge + " is not CASE/INSTANCE");
        }
    }
    return config;
}

session::PoolOptions pool_options(const Setup& setup, const std::filesystem::path& executable)
{
    session::PoolOptions options;
    options.executable = executable;
    options.build = setup.build;
    options.osdi = kit::osdi_library(setup.location, setup.kit);
    return options;
}

}
