#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <iostream>
#include <utility>

#include <CLI/CLI.hpp>

#include "check/case_grid.h"
#include "check/delayfn_check.h"
#include "check/device_check.h"
#include "check/judge.h"
#include "check/own_checks.h"
#include "circuits/glitch.h"
#include "circuits/operating.h"
#include "devices/sweep.h"
#include "error.h"
#include "kit/netlist.h"
#include "measure/config.h"
#include "measure/delay_function.h"
#include "measure/pin_load.h"
#include "measure/settled.h"
#include "measure/testbench.h"
#include "session/worker.h"
#include "write/delay_file.h"
#include "write/delay_model.h"
#include "write/json_file.h"
#include "write/liberty_writer.h"
#include "write/points.h"
#include "write/receivers.h"
#include "write/report.h"

namespace fs = std::filesystem;
using namespace cuvol;
using write::write_atomically;

namespace {

struct Options {
    fs::path config = "config/ci.toml";
    fs::path build = "build";
    fs::path root = ".";
    fs::path pending = "signoff/pending";
    std::string only;
    int whole_receivers = 0;
};

measure::Setup make_setup(const Options& options, const measure::Config& config)
{
    measure::Setup setup;
    setup.location = kit::Location::from_environment();
    setup.kit = config.kit;
    setup.corner = config.corner;
    setup.root = options.root;
    setup.build = options.build;
    setup.max_step = config.settled_max_step;
    return setup;
}

fs::path self()
{
    return fs::read_symlink("/proc/self/exe");
}

int characterise_liberty(const Options& options)
{
    auto started = std::chrono::steady_clock::now();
    measure::Config config = measure::read_config(options.config);
    measure::Setup setup = make_setup(options, config);
    check::Pending pending = check::Pending::read(options.pending);

    std::vector<measure::CellPlan> plans;
    for (const std::string& cell : config.settled_cells) {
        auto added = config.added.find(cell);
        plans.push_back(measure::plan_cell(setup, cell, added == config.added.end() ? measure::AddedPoints{} : added->second));
    }
    std::vector<measure::CellTables> tables = measure::characterise_cells(setup, plans, self());

    fs::path folder = options.build / "lib" / config.corner.name;
    std::vector<write::CellReport> reports;
    for (std::size_t i = 0; i < plans.size(); ++i) {
        write::CellReport report{&plans[i], &tables[i], false, ""};
        fs::path target = folder / (plans[i].cell + ".lib");
        // a cell whose model misses is listed by name and left out of the written library
        std::string present = "cuvol:liberty:" + plans[i].cell + "/" + config.corner.name + "/present";
        if (const std::string* reason = pending.reason(present)) {
            report.withheld = *reason;
            fs::remove(target);
            std::cout << "withheld " << plans[i].cell << ": " << *reason << "\n";
        } else {
            std::string library = "cuvol_" + plans[i].cell + "_" + config.corner.name;
            write_atomically(target, write::liberty_text(library, plans[i].kit_cell.header, tables[i].model));
            report.written = true;
            std::cout << "wrote " << target.string() << "\n";
        }
        reports.push_back(report);
    }

    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    fs::path report_path = options.build / "reports" / "settled.md";
    write_atomically(report_path, write::settled_report(options.config.string(), config.corner, reports, wall,
                                                        session::default_workers()));
    std::cout << "wrote " << report_path.string() << "\n";
    return 0;
}

int characterise_devices(const Options& options)
{
    auto started = std::chrono::steady_clock::now();
    measure::Config config = measure::read_config(options.config);
    measure::Setup setup = make_setup(options, config);
    if (config.devices.empty()) {
        std::cout << "no devices in " << options.config.string() << "\n";
        return 0;
    }

    devices::SweepRun run = devices::sweep_devices(setup, config.devices, self());
    for (const devices::DeviceTables& tables : run.tables) {
        fs::path target = options.build / "devices" / (tables.device + ".json");
        write_atomically(target, devices::to_json(tables).dump() + "\n");
        std::cout << "wrote " << target.string() << "\n";
    }

    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    devices::Grid grid = devices::standard_grid(config.corner.vdd);
    fs::path report_path = options.build / "reports" / "devices.md";
    write_atomically(report_path, devices::sweep_report(options.config.string(), config.corner, grid, run, wall));
    std::cout << "wrote " << report_path.string() << "\n";
    return 0;
}

// the driver and receiver of every arc from the cases' netlists, and the cells whose pin loads name the loads
struct DelayContexts {
    std::vector<circuits::Circuit> circuits;
    std::map<std::string, std::vector<measure::ArcContext>> arcs;
    std::vector<std::string> receivers;
};

DelayContexts delay_contexts(const Options& options, const measure::Setup& setup, const std::vector<std::string>& cells)
{
    DelayContexts contexts;
    contexts.circuits = circuits::prepare_cases(setup, options.root / "tests" / "cases" / "circuits");
    for (const std::string& cell : cells) {
        contexts.arcs[cell] = circuits::arc_contexts(contexts.circuits, measure::plan_cell(setup, cell, {}));
        for (const measure::ArcContext& arc : contexts.arcs[cell]) {
            if (std::find(contexts.receivers.begin(), contexts.receivers.end(), arc.receiver.cell) == contexts.receivers.end())
                contexts.receivers.push_back(arc.receiver.cell);
        }
    }
    return contexts;
}

// one arc and condition alone: the pin loads come from the build's pins file where it holds the receiver
int extract_one_condition(const Options& options, const measure::Config& config, const measure::Setup& setup)
{
    measure::DelayFunctionConfig delay = config.delay_functions;
    measure::OnlyCondition only = measure::parse_only(options.only, delay.cells);
    if (options.whole_receivers > 0)
        delay.whole_receivers = options.whole_receivers;
    DelayContexts contexts = delay_contexts(options, setup, {only.cell});

    fs::path pin_path = options.build / "delayfn" / "pins" / (config.corner.name + ".json");
    std::map<std::string, std::vector<measure::PinLoad>> pins;
    if (fs::exists(pin_path))
        pins = write::read_pin_loads(pin_path);
    std::vector<std::string> missing;
    for (const std::string& cell : contexts.receivers) {
        if (pins.find(cell) == pins.end())
            missing.push_back(cell);
    }
    if (!missing.empty()) {
        for (const auto& [cell, loads] : measure::measure_pin_loads(setup, missing, delay.driver_slew, self()))
            pins[cell] = loads;
    }

    measure::DelayPlan plan = measure::plan_delay_function(setup, only.cell, delay, contexts.arcs.at(only.cell), pins);
    measure::ConditionChoice choice = measure::choose_condition(plan, only);
    measure::ConditionRuns runs = measure::extract_condition(setup, plan, choice, self());

    measure::CellPoints cell = measure::cell_points(setup, plan);
    const kit::Arc& arc = plan.cell.arcs[choice.arc].arc;
    std::string name = cell.cell + "_" + arc.pin + "_" + measure::deck_number(only.slew) + "x" +
                       measure::deck_number(only.load) +
                       (options.whole_receivers > 0 ? "_w" + std::to_string(options.whole_receivers) : "");
    fs::path target = options.build / "delayfn" / "only" / config.corner.name / (name + ".json");
    std::string generator = "cuvol delayfn --config " + options.config.string() + " --only " + options.only +
                            (options.whole_receivers > 0 ? " --whole-receivers " + std::to_string(options.whole_receivers) : "");
    write_atomically(target, write::condition_runs_json(cell, arc, runs, generator).dump(1) + "\n");

    const measure::ConditionPoints& points = runs.points;
    double seconds = 0;
    for (const measure::RunRecord& run : runs.runs)
        seconds += run.seconds;
    std::cout << cell.cell << "/" << arc.pin << " at " << choice.slew << " ps, " << choice.load << " fF (" << choice.role
              << "): " << points.runs << " runs, " << points.doubled << " with a doubled window, " << points.time_points
              << " time points, " << seconds << " s in ngspice\n";
    for (const measure::DirectionPoints* direction : {&points.rise, &points.fall}) {
        std::cout << "  " << direction->edge << ": settled " << direction->settled_delay << " ps over "
                  << direction->settled_edges << " edges (spread " << direction->settled_spread << " ps), edge T "
                  << direction->edge_time << " ps, " << direction->training.size() << " training and "
                  << direction->held_out.size() << " held-out points, " << direction->search.size()
                  << " search survivors, " << direction->cancelled.size() << " cancelled\n";
    }
    std::cout << "wrote " << target.string() << "\n";
    if (options.whole_receivers == 0)
        return 0;

    // the same grid condition of the whole extraction, built with a top-up capacitor
    fs::path points_path = options.build / "delayfn" / "points" / config.corner.name / (cell.cell + ".json");
    measure::CellPoints measured = write::read_points(points_path);
    const measure::ArcPoints* grid_arc = nullptr;
    for (const measure::ArcPoints& candidate : measured.arcs) {
        if (candidate.arc.pin == arc.pin && candidate.arc.when == arc.when)
            grid_arc = &candidate;
    }
    if (!grid_arc)
        throw Error(points_path.string() + " holds no arc of pin " + arc.pin);
    fs::path file = options.build / "delayfn" / config.corner.name / (cell.cell + ".json");
    write::DelayFile written = write::read_delay_file(file);
    const write::ArcModel* model = nullptr;
    for (const write::ArcModel& candidate : written.arcs) {
        if (candidate.pin == arc.pin && candidate.when == arc.when)
            model = &candidate;
    }
    write::ReceiverComparison comparison = write::compare_receivers(cell.cell, *grid_arc, runs.points, model);
    fs::path report = options.build / "reports" / "whole_receivers.md";
    std::string text = write::receivers_report(generator, comparison);
    write_atomically(report, text);
    std::cout << text << "wrote " << report.string() << "\n";
    return 0;
}

int extract_delay_functions(const Options& options)
{
    auto started = std::chrono::steady_clock::now();
    measure::Config config = measure::read_config(options.config);
    const measure::DelayFunctionConfig& delay = config.delay_functions;
    if (delay.cells.empty())
        throw Error(options.config.string() + " names no cell for delay functions");
    measure::Setup setup = make_setup(options, config);
    setup.max_step = delay.max_step;
    if (!options.only.empty())
        return extract_one_condition(options, config, setup);
    if (options.whole_receivers > 0)
        throw Error("--whole-receivers takes one condition, named by --only");

    DelayContexts contexts = delay_contexts(options, setup, delay.cells);
    std::vector<std::string> measured = delay.cells;
    for (const std::vector<std::string>* list : {&delay.receivers, &std::as_const(contexts.receivers)}) {
        for (const std::string& cell : *list) {
            if (std::find(measured.begin(), measured.end(), cell) == measured.end())
                measured.push_back(cell);
        }
    }
    std::map<std::string, std::vector<measure::PinLoad>> pins =
        measure::measure_pin_loads(setup, measured, delay.driver_slew, self());
    fs::path pin_path = options.build / "delayfn" / "pins" / (config.corner.name + ".json");
    write_atomically(pin_path, write::pin_loads_json(pins, config.corner, delay.driver_slew).dump(1) + "\n");
    std::cout << "wrote " << pin_path.string() << "\n";

    circuits::CaseOperation cases = circuits::operate_circuits(setup, delay.cells, pins, contexts.circuits, self());
    std::vector<measure::DelayPlan> plans;
    for (const std::string& cell : delay.cells) {
        measure::DelayPlan plan = measure::plan_delay_function(setup, cell, delay, contexts.arcs.at(cell), pins);
        for (std::size_t a = 0; a < plan.cell.arcs.size(); ++a)
            plan.off_grid[a].push_back(circuits::most_used(cases.gates, cell, plan.cell.arcs[a].arc.pin));
        plans.push_back(plan);
    }
    std::vector<measure::CellPoints> cells = measure::extract_cells(setup, plans, pins, self());
    for (const measure::CellPoints& cell : cells) {
        fs::path target = options.build / "delayfn" / "points" / config.corner.name / (cell.cell + ".json");
        write_atomically(target, write::points_json(cell).dump(1) + "\n");
        std::cout << "wrote " << target.string() << "\n";
    }

    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    fs::path report_path = options.build / "reports" / "delayfn_points.md";
    write_atomically(report_path, write::points_report(options.config.string(), config.corner, cells, wall,
                                                       session::default_workers()));
    std::cout << "wrote " << report_path.string() << "\n";

    // fits, their judgement and the delay-function files
    std::string generator = "cuvol delayfn --config " + options.config.string();
    std::vector<write::DelayModels> models;
    for (const measure::CellPoints& cell : cells) {
        models.push_back(write::model_cell(cell, config.corner, generator));
        fs::path target = options.build / "delayfn" / config.corner.name / (cell.cell + ".json");
        write::write_delay_file(models.back().file, target);
        std::cout << "wrote " << target.string() << "\n";
        for (const write::ArcVerdict& arc : models.back().arcs) {
            std::cout << "  " << cell.cell << "/" << arc.name << ": "
                      << (arc.model.family.empty() ? "left out, no family passes" : arc.model.family + " written") << "\n";
        }
    }
    fs::path model_report = options.build / "reports" / "delayfn.md";
    write_atomically(model_report, write::delay_model_report(options.config.string(), cells, models));
    std::cout << "wrote " << model_report.string() << "\n";
    return 0;
}

int finish(const std::string& check, const std::vector<check::Item>& items, const Options& options)
{
    check::Pending pending = check::Pending::read(options.pending);
    check::Verdict verdict = check::judge(check, items, pending, std::cout);
    return verdict.passed() ? 0 : 1;
}

int run_circuits(const Options& options)
{
    auto started = std::chrono::steady_clock::now();
    measure::Config config = measure::read_config(options.config);
    if (config.delay_functions.cells.empty())
        throw Error(options.config.string() + " measures no delay functions, so no gate can be compared");
    measure::Setup setup = make_setup(options, config);
    std::vector<circuits::CaseResult> cases = circuits::run_circuits(setup, config, self());

    for (const circuits::CaseResult& result : cases) {
        fs::path crossings = options.build / "circuits" / (result.name + ".csv");
        write_atomically(crossings, circuits::crossings_csv(result));
        std::cout << "wrote " << crossings.string() << "\n";
        fs::path pairs = options.build / "circuits" / (result.name + "_pairs.csv");
        write_atomically(pairs, circuits::pairs_csv(result));
        std::cout << "wrote " << pairs.string() << "\n";
    }
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    fs::path report = options.build / "reports" / "circuits.md";
    std::string text = circuits::circuits_report(options.config.string(), cases, wall);
    write_atomically(report, text);
    std::cout << text << "wrote " << report.string() << "\n";
    return finish("cuvol circuits", circuits::pair_items(cases), options);
}

int check_steps(const Options& options)
{
    measure::Config config = measure::read_config(options.config);
    measure::Setup setup = make_setup(options, config);
    std::vector<check::Item> items = check::steps_items(setup, config, self());
    if (!config.delay_functions.cells.empty()) {
        std::vector<check::Item> delay = check::delay_step_items(setup, config, self());
        items.insert(items.end(), delay.begin(), delay.end());
    }
    return finish("cuvol check steps", items, options);
}

int check_cases(const Options& options)
{
    measure::Config config = measure::read_config(options.config);
    measure::Setup setup = make_setup(options, config);
    if (config.delay_functions.cells.empty())
        throw Error(options.config.string() + " measures no delay functions, so no case can be held against a grid");
    check::CaseGrid grid = check::case_grid_items(setup, config, options.root / "tests" / "cases" / "circuits", self());
    int status = finish("cuvol check cases", grid.items, options);
    for (const std::string& gate : grid.not_measured)
        std::cout << "  not measured in this run: " << gate << "\n";
    return status;
}

int check_delay_functions(const Options& options)
{
    measure::Config config = measure::read_config(options.config);
    if (config.delay_functions.cells.empty())
        throw Error(options.config.string() + " measures no delay functions, so there is no file to judge");
    std::vector<std::string> left_out;
    std::vector<check::Item> items = check::delayfn_items(config, options.build, &left_out);
    int status = finish("cuvol check delayfn", items, options);
    for (const std::string& line : left_out)
        std::cout << "  left out, fitted afresh: " << line << "\n";

    // failing items by kind of check, so a planted fault can be told by what it breaks
    std::map<std::string, int> failing;
    for (const check::Item& item : items) {
        if (item.pass)
            continue;
        bool whole_arc = std::count(item.key.begin(), item.key.end(), '/') < 3;
        ++failing[whole_arc ? "arc" : item.key.substr(item.key.rfind('/') + 1)];
    }
    for (const auto& [kind, count] : failing)
        std::cout << "  failing " << kind << ": " << count << " items\n";
    return status;
}

int check_devices(const Options& options)
{
    measure::Config config = measure::read_config(options.config);
    measure::Setup setup = make_setup(options, config);
    return finish("cuvol check devices", check::devices_items(setup, config.devices, self()), options);
}

int check_workers(const Options& options)
{
    measure::Config config = measure::read_config(options.config);
    measure::Setup setup = make_setup(options, config);
    std::vector<session::Job> jobs = check::worker_jobs(setup, config);
    session::PoolOptions pool = measure::pool_options(setup, self());

    check::WorkerTimes alone = check::time_workers(jobs, 1, pool).front();
    std::vector<check::WorkerTimes> together = check::time_workers(jobs, 2, pool);
    return finish("cuvol check workers", check::worker_items(alone, together, 1.5), options);
}

}

int main(int argc, char** argv)
{
    CLI::App app{"cuvol: history-dependent gate delay of ASAP7 cells through libngspice"};
    app.require_subcommand(1);
    Options options;
    app.add_option("--build", options.build, "build folder")->capture_default_str();
    app.add_option("--pending", options.pending, "list of open items")->capture_default_str();

    session::WorkerSetup setup;
    auto* worker = app.add_subcommand("worker", "one libngspice worker, driven over its standard input");
    worker->add_option("--index", setup.index)->required();
    worker->add_option("--build", setup.build)->required();
    worker->add_option("--osdi", setup.osdi)->required();
    worker->group("");

    std::string kit_name = "asap7";
    std::vector<std::string> cells;
    auto* netlist = app.add_subcommand("netlist", "prepare cell netlists from the kit");
    netlist->add_option("--kit", kit_name)->capture_default_str();
    netlist->add_option("cells", cells)->required();

    auto* liberty_command = app.add_subcommand("liberty", "characterise settled tables and write Liberty");
    liberty_command->add_option("--config", options.config)->capture_default_str();

    auto* devices_command = app.add_subcommand("devices", "sweep the device tables");
    devices_command->add_option("--config", options.config)->capture_default_str();

    auto* delayfn_command = app.add_subcommand("delayfn", "measure delay-function points and delay-equivalent pin loads");
    delayfn_command->add_option("--config", options.config)->capture_default_str();
    delayfn_command->add_option("--only", options.only,
                                "one arc and condition alone, as CELL/PIN/SLEWxLOAD with the load in receivers");
    delayfn_command
        ->add_option("--whole-receivers", options.whole_receivers,
                     "with --only: build this many receivers of the load, in place of the configuration's count")
        ->check(CLI::Range(1, 64));

    auto* circuits_command =
        app.add_subcommand("circuits", "glitch runs of the circuit cases at transistor level and the pairs their gates see");
    circuits_command->add_option("--config", options.config)->capture_default_str();

    auto* check_command = app.add_subcommand("check", "the project's own checks");
    check_command->require_subcommand(1);
    auto* steps = check_command->add_subcommand("steps", "crossing times against a ten times finer step");
    steps->add_option("--config", options.config)->capture_default_str();
    auto* workers = check_command->add_subcommand("workers", "two workers on two cores against one");
    workers->add_option("--config", options.config)->capture_default_str();
    auto* device_check = check_command->add_subcommand("devices", "device tables against direct operating points");
    device_check->add_option("--config", options.config)->capture_default_str();
    auto* case_check = check_command->add_subcommand("cases", "every gate of every case inside its cell's grid");
    case_check->add_option("--config", options.config)->capture_default_str();
    auto* delayfn_check = check_command->add_subcommand("delayfn", "the delay-function files against their points");
    delayfn_check->add_option("--config", options.config)->capture_default_str();

    CLI11_PARSE(app, argc, argv);
    try {
        if (*worker)
            return session::worker_main(setup);
        if (*netlist) {
            kit::Location location = kit::Location::from_environment();
            for (const std::string& cell : cells) {
                kit::CellName name = kit::parse_cell_name(kit_name, cell);
                fs::path path = kit::write_netlist(kit::spice_netlist(location, kit_name, name.flavour), cell,
                                                   options.build / "netlists");
                std::cout << "wrote " << path.string() << "\n";
            }
            return 0;
        }
        if (*liberty_command)
            return characterise_liberty(options);
        if (*devices_command)
            return characterise_devices(options);
        if (*delayfn_command)
            return extract_delay_functions(options);
        if (*circuits_command)
            return run_circuits(options);
        if (*device_check)
            return check_devices(options);
        if (*case_check)
            return check_cases(options);
        if (*delayfn_check)
            return check_delay_functions(options);
        if (*steps)
            return check_steps(options);
        if (*workers)
            return check_workers(options);
    } catch (const std::exception& failure) {
        std::cerr << "cuvol: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
