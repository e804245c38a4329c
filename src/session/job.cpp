#include "session/job.h"

#include <cmath>
#include <algorithm>
#include <cstdio>
#include <sstream>

#include "error.h"

namespace cuvol::session {

const Crossing* Trace::first(int direction, double from, double to) const
{
    for (const Crossing& crossing : crossings) {
        if (crossing.direction == direction && crossing.time >= from && crossing.time < to)
            return &crossing;
    }
    return nullptr;
}

const Crossing* Trace::last(int direction, double from, double to) const
{
    for (auto crossing = crossings.rbegin(); crossing != crossings.rend(); ++crossing) {
        if (crossing->direction == direction && crossing->time >= from && crossing->time < to)
            return &*crossing;
    }
    return nullptr;
}

const Trace& Result::trace(const std::string& vector, double threshold) const
{
    for (const Trace& trace : traces) {
        if (trace.vector == vector && std::abs(trace.threshold - threshold) < 1e-12)
            return trace;
    }
    throw Error("result holds no trace of " + vector + " at " + std::to_string(threshold));
}

const Record& Result::record(const std::string& vector) const
{
    for (const Record& record : records) {
        if (record.vector == vector)
            return record;
    }
    throw Error("result holds no record of " + vector);
}

std::string analysis_command(double step, double stop, double max_step)
{
    char text[160];
    std::snprintf(text, sizeof text, "tran %.6ge-12 %.9ge-12 0 %.6ge-12", step, stop, max_step);
    return text;
}

bool transient(const Job& job)
{
    return job.analysis.empty();
}

std::string analysis_command(const Job& job, double max_step)
{
    return transient(job) ? analysis_command(job.step, job.stop, max_step) : job.analysis;
}

void check_job(const Job& job)
{
    check_alters(job);
    if (!transient(job)) {
        std::string verb = job.analysis.substr(0, job.analysis.find(' '));
        if (verb != "dc" && verb != "ac" && verb != "op")
            throw Error(job.label + ": analysis '" + job.analysis + "' is not dc, ac or op");
        if (!job.watches.empty() || !job.integrals.empty())
            throw Error(job.label + ": crossings and integrals need a transient run");
    }
    for (const std::string& vector : job.records) {
        if (vector.empty())
            throw Error(job.label + ": a recorded vector has no name");
    }
    for (const StopRule& rule : job.stops) {
        if (!transient(job))
            throw Error(job.label + ": a stop rule needs a transient run");
        if (rule.counts.empty() || !(rule.after >= 0) || !std::isfinite(rule.after))
            throw Error(job.label + ": a stop rule needs crossing counts and a time after them that is not negative");
        for (const Count& count : rule.counts) {
            bool watched = false;
            for (const Watch& watch : job.watches) {
                for (double threshold : watch.thresholds)
                    watched = watched || (watch.vector == count.vector && threshold == count.threshold);
            }
            if (!watched)
                throw Error(job.label + ": a stop rule counts crossings of " + count.vector + " at " +
                            std::to_string(count.threshold) + " V, which the run does not watch");
            if (count.crossings < 1 || count.direction < -1 || count.direction > 1)
                throw Error(job.label + ": a stop rule on " + count.vector + " needs one crossing or more, in direction "
                            "-1, 0 or +1, not " + std::to_string(count.crossings) + " in direction " +
                            std::to_string(count.direction));
        }
    }
}

std::vector<std::string> declared_alters(const std::string& deck)
{
    std::vector<std::string> targets;
    std::istringstream lines(deck);
    const std::string marker = "* alters:";
    for (std::string line; std::getline(lines, line);) {
        if (line.compare(0, marker.size(), marker) != 0)
            continue;
        std::istringstream words(line.substr(marker.size()));
        for (std::string word; words >> word;)
            targets.push_back(word);
    }
    return targets;
}

void check_alters(const Job& job)
{
    std::vector<std::string> declared = declared_alters(job.deck);
    std::vector<std::string> sent;
    for (const auto& [target, value] : job.alters) {
        if (value.empty())
            throw Error(job.label + ": alter of " + target + " has no value");
        sent.push_back(target);
    }
    std::sort(declared.begin(), declared.end());
    std::sort(sent.begin(), sent.end());
    if (declared != sent) {
        std::string text;
        for (const std::string& target : declared)
            text += " " + target;
        throw Error(job.label + ": every run must alter exactly what its deck declares:" + text);
    }
}

nlohmann::json to_json(const Job& job)
{
    nlohmann::json data;
    data["label"] = job.label;
    data["deck"] = job.deck;
    data["alters"] = nlohmann::json::array();
    for (const auto& [target, value] : job.alters)
        data["alters"].push_back({target, value});
    data["step"] = job.step;
    data["stop"] = job.stop;
    data["max_step"] = job.max_step;
    data["watches"] = nlohmann::json::array();
    for (const Watch& watch : job.watches)
        data["watches"].push_back({{"vector", watch.vector}, {"thresholds", watch.thresholds}});
    data["integrals"] = nlohmann::json::array();
    for (const Integral& integral : job.integrals)
        data["integrals"].push_back({{"vector", integral.vector}, {"marks", integral.marks}});
    data["stops"] = nlohmann::json::array();
    for (const StopRule& rule : job.stops) {
        nlohmann::json counts = nlohmann::json::array();
        for (const Count& count : rule.counts)
            counts.push_back({count.vector, count.threshold, count.crossings, count.direction});
        data["stops"].push_back({{"counts", counts}, {"after", rule.after}});
    }
    data["point_limit"] = job.point_limit;
    data["use_cache"] = job.use_cache;
    data["analysis"] = job.analysis;
    data["records"] = job.records;
    return data;
}

Job job_from_json(const nlohmann::json& data)
{
    Job job;
    job.label = data.at("label").get<std::string>();
    job.deck = data.at("deck").get<std::string>();
    for (const auto& pair : data.at("alters"))
        job.alters.emplace_back(pair.at(0).get<std::string>(), pair.at(1).get<std::string>());
    job.step = data.at("step").get<double>();
    job.stop = data.at("stop").get<double>();
    job.max_step = data.at("max_step").get<double>();
    for (const auto& watch : data.at("watches"))
        job.watches.push_back({watch.at("vector").get<std::string>(), watch.at("thresholds").get<std::vector<double>>()});
    for (const auto& integral : data.at("integrals"))
        job.integrals.push_back({integral.at("vector").get<std::string>(), integral.at("marks").get<std::vector<double>>()});
    for (const auto& item : data.at("stops")) {
        StopRule rule;
        for (const auto& count : item.at("counts"))
            rule.counts.push_back({count.at(0).get<std::string>(), count.at(1).get<double>(), count.at(2).get<int>(),
                                   count.at(3).get<int>()});
        rule.after = item.at("after").get<double>();
        job.stops.push_back(rule);
    }
    job.point_limit = data.at("point_limit").get<long>();
    job.use_cache = data.at("use_cache").get<bool>();
    job.analysis = data.at("analysis").get<std::string>();
    job.records = data.at("records").get<std::vector<std::string>>();
    return job;
}

nlohmann::json to_json(const Result& result)
{
    nlohmann::json data;
    data["format"] = result_format;
    data["ok"] = result.ok;
    data["failure"] = result.failure;
    data["traces"] = nlohmann::json::array();
    for (const Trace& trace : result.traces) {
        nlohmann::json crossings = nlohmann::json::array();
        for (const Crossing& crossing : trace.crossings)
            crossings.push_back({crossing.time, crossing.direction});
        nlohmann::json segments = nlohmann::json::array();
        for (const Segment& segment : trace.segments)
            segments.push_back({segment.minimum, segment.maximum, segment.minimum_time, segment.maximum_time});
        data["traces"].push_back({{"vector", trace.vector}, {"threshold", trace.threshold}, {"crossings", crossings},
                                  {"segments", segments}, {"end", {trace.end_time, trace.end_value}}});
    }
    data["integrals"] = result.integrals;
    data["levels"] = result.levels;
    data["records"] = nlohmann::json::array();
    for (const Record& record : result.records)
        data["records"].push_back({{"vector", record.vector}, {"real", record.real}, {"imaginary", record.imaginary}});
    data["points"] = result.points;
    data["max_step"] = result.max_step;
    data["retried"] = result.retried;
    data["stopped_early"] = result.stopped_early;
    data["from_cache"] = result.from_cache;
    data["seconds"] = result.seconds;
    data["worker"] = result.worker;
    data["key"] = result.key;
    return data;
}

Result result_from_json(const nlohmann::json& data)
{
    if (data.at("format").get<int>() != result_format)
        throw Error("result format " + data.at("format").dump() + " is not " + std::to_string(result_format));
    Result result;
    result.ok = data.at("ok").get<bool>();
    result.failure = data.at("failure").get<std::string>();
    for (const auto& item : data.at("traces")) {
        Trace trace;
        trace.vector = item.at("vector").get<std::string>();
        trace.threshold = item.at("threshold").get<double>();
        for (const auto& crossing : item.at("crossings"))
            trace.crossings.push_back({crossing.at(0).get<double>(), crossing.at(1).get<int>()});
        for (const auto& segment : item.at("segments"))
            trace.segments.push_back({segment.at(0).get<double>(), segment.at(1).get<double>(), segment.at(2).get<double>(),
                                      segment.at(3).get<double>()});
        trace.end_time = item.at("end").at(0).get<double>();
        trace.end_value = item.at("end").at(1).get<double>();
        if (trace.segments.size() != trace.crossings.size() + 1)
            throw Error("trace of " + trace.vector + " has " + std::to_string(trace.segments.size()) +
                        " segments for " + std::to_string(trace.crossings.size()) + " crossings");
        result.traces.push_back(std::move(trace));
    }
    result.integrals = data.at("integrals").get<std::vector<std::vector<double>>>();
    result.levels = data.at("levels").get<std::vector<std::vector<double>>>();
    if (result.levels.size() != result.integrals.size())
        throw Error("result has levels for " + std::to_string(result.levels.size()) + " of " +
                    std::to_string(result.integrals.size()) + " integrals");
    for (const auto& item : data.at("records")) {
        Record record;
        record.vector = item.at("vector").get<std::string>();
        record.real = item.at("real").get<std::vector<double>>();
        record.imaginary = item.at("imaginary").get<std::vector<double>>();
        if (record.real.size() != record.imaginary.size())
            throw Error("record of " + record.vector + " has " + std::to_string(record.real.size()) + " real and " +
                        std::to_string(record.imaginary.size()) + " imaginary values");
        result.records.push_back(std::move(record));
    }
    result.points = data.at("points").get<long>();
    result.max_step = data.at("max_step").get<double>();
    result.retried = data.at("retried").get<bool>();
    result.stopped_early = data.at("stopped_early").get<bool>();
    result.from_cache = data.at("from_cache").get<bool>();
    result.seconds = data.at("seconds").get<double>();
    result.worker = data.at("worker").get<int>();
    result.key = data.at("key").get<std::string>();
    return result;
}

}
