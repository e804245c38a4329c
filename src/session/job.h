#pragma once

#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

namespace cuvol::session {

constexpr int result_format = 1;
constexpr long default_point_limit = 200000;

struct Watch {
    std::string vector;
    std::vector<double> thresholds;
};

struct Integral {
    std::string vector;
    std::vector<double> marks;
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
    long point_limit = default_point_limit;
    bool use_cache = true;
};

struct Crossing {
    double time = 0;
    int direction = 0;
};

struct Segment {
    double minimum = 0;
    double maximum = 0;
};

struct Trace {
    std::string vector;
    double threshold = 0;
    std::vector<Crossing> crossings;
    std::vector<Segment> segments;
};

struct Result {
    bool ok = false;
    std::string failure;
    std::vector<Trace> traces;
    std::vector<std::vector<double>> integrals;
    std::vector<std::vector<double>> levels;
    long points = 0;
    double max_step = 0;
    bool retried = false;
    bool from_cache = false;
    double seconds = 0;
    int worker = -1;
    std::string key;

    const Trace& trace(const std::string& vector, double threshold) const;
};

std::string analysis_command(double step, double stop, double max_step);
std::vector<std::string> declared_alters(const std::string& deck);
void check_alters(const Job& job);

nlohmann::json to_json(const Job& job);
Job job_from_json(const nlohmann::json& data);
nlohmann::json to_json(const Result& result);
Result result_from_json(const nlohmann::json& data);

}
