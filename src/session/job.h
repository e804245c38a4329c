#pragma once

#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

namespace cuvol::session {

constexpr int result_format = 3;
constexpr long default_point_limit = 200000;

// longest command that libngspice takes whole
constexpr std::size_t command_limit = 1023;

struct Watch {
    std::string vector;
    std::vector<double> thresholds;
};

struct Integral {
    std::string vector;
    std::vector<double> marks;
};

// a run may end before its stop time: once the counts of a rule are reached one after another, each
// counting only crossings in its direction (0 for either) since the one before was reached, it ends
// `after` ps later
struct Count {
    std::string vector;
    double threshold = 0;
    int crossings = 0;
    int direction = 0;
};

struct StopRule {
    std::vector<Count> counts;
    double after = 0;
};

struct Job {
    std::string label;
    std::string deck;
    std::vector<std::pair<std::string, std::string>> alters;
    double step = 0;
    double stop = 0;
    double max_step = 0;
    std::vector<Watch> watches;
    std::vector<Integral> integrals;
    std::vector<StopRule> stops;
    long point_limit = default_point_limit;
    bool use_cache = true;

    // a DC, AC or operating-point command in place of the transient; such a run is never repeated
    std::string analysis;
    std::vector<std::string> records;
};

struct Crossing {
    double time = 0;
    int direction = 0;
};

struct Segment {
    double minimum = 0;
    double maximum = 0;
    double minimum_time = 0;
    double maximum_time = 0;
};

struct Trace {
    std::string vector;
    double threshold = 0;
    std::vector<Crossing> crossings;
    std::vector<Segment> segments;
    double end_time = 0;
    double end_value = 0;

    // the first or the last crossing in the given direction within [from, to), or none
    const Crossing* first(int direction, double from, double to) const;
    const Crossing* last(int direction, double from, double to) const;
};

struct Record {
    std::string vector;
    std::vector<double> real;
    std::vector<double> imaginary;
};

struct Result {
    bool ok = false;
    std::string failure;
    std::vector<Trace> traces;
    std::vector<std::vector<double>> integrals;
    std::vector<std::vector<double>> levels;
    std::vector<Record> records;
    long points = 0;
    double max_step = 0;
    bool retried = false;
    bool stopped_early = false;
    bool from_cache = false;
    double seconds = 0;
    int worker = -1;
    std::string key;

    const Trace& trace(const std::string& vector, double threshold) const;
    const Record& record(const std::string& vector) const;
};

std::string analysis_command(double step, double stop, double max_step);
std::string analysis_command(const Job& job, double max_step);
bool transient(const Job& job);
void check_job(const Job& job);
std::vector<std::string> declared_alters(const std::string& deck);
void check_alters(const Job& job);

nlohmann::json to_json(const Job& job);
Job job_from_json(const nlohmann::json& data);
nlohmann::json to_json(const Result& result);
Result result_from_json(const nlohmann::json& data);

}
