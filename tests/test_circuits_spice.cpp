#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>

#include "circuits/case.h"
#include "circuits/reference.h"
#include "kit/kit.h"
#include "kit/netlist.h"
#include "measure/settled.h"
#include "session/worker.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;
namespace fs = std::filesystem;

const fs::path circuit_cases = fs::path(CUVOL_SOURCE_DIR) / "tests" / "cases" / "circuits";

struct Waveforms {
    std::vector<double> time;
    std::vector<std::vector<double>> values;
};

// wrdata with one time column, times in ps
Waveforms read_wrdata(const fs::path& path, std::size_t columns)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("ngspice wrote no " + path.string());
    Waveforms waves;
    waves.values.resize(columns);
    for (std::string line; std::getline(file, line);) {
        std::istringstream words(line);
        double time = 0;
        if (!(words >> time))
            continue;
        waves.time.push_back(time * 1e12);
        for (std::vector<double>& column : waves.values) {
            double value = 0;
            if (!(words >> value))
                throw std::runtime_error("short row in " + path.string() + ": " + line);
            column.push_back(value);
        }
    }
    if (waves.time.size() < 2)
        throw std::runtime_error(path.string() + " holds no waveform");
    return waves;
}

// crossings between samples by linear interpolation; a sample on the level counts when the wave leaves on the
// other side
std::vector<session::Crossing> crossings_of(const std::vector<double>& time, const std::vector<double>& value,
                                            double level)
{
    std::vector<session::Crossing> crossings;
    int side = 0;
    std::size_t last = 0;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (value[i] == level)
            continue;
        int now = value[i] > level ? 1 : -1;
        if (side != 0 && now != side) {
            double at = last + 1 < i ? time[last + 1]
                                     : time[last] + (level - value[last]) * (time[i] - time[last]) / (value[i] - value[last]);
            crossings.push_back({at, now});
        }
        side = now;
        last = i;
    }
    return crossings;
}

// time from the first input crossing of a direction to the next output crossing
double delay_after(const std::vector<session::Crossing>& input, int direction,
                   const std::vector<session::Crossing>& output)
{
    for (const session::Crossing& edge : input) {
        if (edge.direction != direction)
            continue;
        for (const session::Crossing& answer : output) {
            if (answer.time > edge.time)
                return answer.time - edge.time;
        }
        break;
    }
    throw std::runtime_error("no output crossing follows the input");
}

const circuits::NetTrace& trace_of(const std::vector<circuits::NetTrace>& traces, const std::string& net)
{
    for (const circuits::NetTrace& trace : traces) {
        if (trace.net == net)
            return trace;
    }
    throw std::runtime_error("no trace of net " + net);
}

// the whole glitch train of inv_chain_r, from the session and from the ngspice program on a deck of the test's own
TEST(CircuitSpice, InverterChainTrainMatchesTheProgram)
{
    auto started = std::chrono::steady_clock::now();
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    const double max_step = 0.25;
    circuits::Case source = circuits::read_case(circuit_cases / "inv_chain_r.toml");
    ASSERT_EQ(source.loads.size(), 1u);
    ASSERT_EQ(source.loads[0].cell, "INVx2_ASAP7_75t_R");
    ASSERT_EQ(source.loads[0].stages, 2);
    circuits::Circuit circuit = circuits::prepare_circuit(setup, source);
    double middle = circuits::middle_threshold(circuit);
    ASSERT_NEAR(middle, 0.35, 1e-12);

    // session run
    session::Job job = circuits::case_job(circuit, max_step);
    job.use_cache = false;
    session::PoolOptions options = measure::pool_options(setup, CUVOL_EXECUTABLE);
    options.workers = 1;
    session::Result result = session::run_jobs({job}, options).front();
    ASSERT_TRUE(result.ok) << result.failure;
    ASSERT_EQ(result.max_step, max_step) << "the session retried at a smaller step";
    std::vector<circuits::NetTrace> traces = circuits::case_traces(circuit, max_step, result);
    const circuits::NetTrace& session_a = trace_of(traces, "a");
    const circuits::NetTrace& session_n3 = trace_of(traces, "n3");
    auto session_done = std::chrono::steady_clock::now();

    // the program's stimulus, on the session's corner times so that the two step the same way
    const circuits::Stimulus& stimulus = source.stimulus("a");
    ASSERT_EQ(stimulus.slew, 5);
    double ramp = stimulus.slew / 0.8;
    double shift = circuits::train_shift(circuit, max_step);
    std::ostringstream pwl;
    pwl << "va a 0 pwl(0 " << number(stimulus.initial * setup.corner.vdd);
    int level = stimulus.initial;
    double previous = -1e9;
    for (const circuits::Edge& edge : stimulus.edges) {
        ASSERT_GT(edge.time - previous, ramp) << "the program's deck does not cut ramps";
        pwl << "\n+ " << number(edge.time + shift - ramp / 2) << "p " << number(level * setup.corner.vdd) << " "
            << number(edge.time + shift + ramp / 2) << "p " << number(edge.level * setup.corner.vdd);
        level = edge.level;
        previous = edge.time;
    }
    pwl << ")\n";

    std::string cell = "INVx2_ASAP7_75t_R";
    fs::path netlist = kit::write_netlist(kit::spice_netlist(setup.location, setup.kit, "R"), cell,
                                          folder.path() / "netlists");
    std::vector<std::string> ports = measure::subckt_ports(slurp(netlist), cell);
    auto stage = [&](const std::string& name, const std::string& in, const std::string& out) {
        std::map<std::string, std::string> nodes = {{"VSS", "0"}, {"VDD", "vdd"}, {"A", in}, {"Y", out}};
        std::string line = name;
        for (const std::string& port : ports)
            line += " " + nodes.at(port);
        return line + " " + cell + "\n";
    };

    std::string temperature = number(setup.corner.temperature);
    std::ostringstream deck;
    deck << "* inv_chain_r glitch train\n"
         << ".include \"" << kit::model_card(setup.location, setup.kit, setup.corner.process).string() << "\"\n"
         << ".include \"" << fs::absolute(netlist).string() << "\"\n"
         << ".temp " << temperature << "\n.options tnom=" << temperature << "\n"
         << "vdd vdd 0 " << number(setup.corner.vdd) << "\n"
         << pwl.str();
    std::vector<std::string> chain = {"a", "n1", "n2", "n3", "n4", "n5", "n6", "y", "load1", "load2"};
    for (std::size_t i = 1; i < chain.size(); ++i)
        deck << stage((i < 8 ? "xg" : "xl") + std::to_string(i), chain[i - 1], chain[i]);
    deck << ".control\n"
         << "set wr_singlescale\n"
         << "set numdgt=15\n"
         << "tran " << number(max_step) << "p " << number(job.stop) << "p 0 " << number(max_step) << "p\n"
         << "wrdata train.txt v(a) v(n3)\n"
         << ".endc\n.end\n";
    run_program(setup, folder.path(), "train", deck.str());
    Waveforms waves = read_wrdata(folder.path() / "train.txt", 2);
    auto program_done = std::chrono::steady_clock::now();

    std::vector<session::Crossing> program_a = crossings_of(waves.time, waves.values[0], middle);
    std::vector<session::Crossing> program_n3 = crossings_of(waves.time, waves.values[1], middle);
    for (std::vector<session::Crossing>* list : {&program_a, &program_n3}) {
        for (session::Crossing& crossing : *list)
            crossing.time -= shift;
    }

    // every crossing of the input and of n3
    ASSERT_EQ(program_a.size(), stimulus.edges.size());
    ASSERT_EQ(session_a.crossings.size(), program_a.size());
    for (std::size_t i = 0; i < program_a.size(); ++i) {
        EXPECT_NEAR(program_a[i].time, stimulus.edges[i].time, 0.01) << "a, crossing " << i;
        EXPECT_NEAR(session_a.crossings[i].time, program_a[i].time, 0.05) << "a, crossing " << i;
        EXPECT_EQ(session_a.crossings[i].direction, program_a[i].direction) << "a, crossing " << i;
    }
    ASSERT_GE(program_n3.size(), 20u);
    ASSERT_EQ(session_n3.crossings.size(), program_n3.size());
    double worst = 0;
    for (std::size_t i = 0; i < program_n3.size(); ++i) {
        EXPECT_NEAR(session_n3.crossings[i].time, program_n3[i].time, 0.05) << "n3, crossing " << i;
        EXPECT_EQ(session_n3.crossings[i].direction, program_n3[i].direction) << "n3, crossing " << i;
        worst = std::max(worst, std::abs(session_n3.crossings[i].time - program_n3[i].time));
    }

    // the two edges must differ enough to show a swap
    double after_rise = delay_after(program_a, 1, program_n3);
    double after_fall = delay_after(program_a, -1, program_n3);
    EXPECT_GT(std::abs(after_rise - after_fall), 0.1) << "the edges are too close to tell a swap";
    EXPECT_NEAR(delay_after(session_a.crossings, 1, session_n3.crossings), after_rise, 0.05);
    EXPECT_NEAR(delay_after(session_a.crossings, -1, session_n3.crossings), after_fall, 0.05);

    auto seconds = [](auto from, auto to) { return std::chrono::duration<double>(to - from).count(); };
    std::cout << "inv_chain_r at " << number(max_step) << " ps, shift " << number(shift) << " ps: "
              << program_n3.size() << " crossings of n3, worst difference " << number(worst) << " ps; a to n3 "
              << number(after_rise) << " ps after the first rise, " << number(after_fall)
              << " ps after the first fall; session run " << number(seconds(started, session_done))
              << " s, program run " << number(seconds(session_done, program_done)) << " s\n";
}

}
