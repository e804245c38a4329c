#include "session/engine.h"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstring>
#include <limits>
#include <sstream>

#include <sharedspice.h>

#include "error.h"

namespace cuvol::session {

namespace {

Engine* active = nullptr;

int send_char(char* text, int, void* user)
{
    return static_cast<Engine*>(user)->on_char(text ? text : "");
}

int send_status(char*, int, void*)
{
    return 0;
}

int controlled_exit(int status, NG_BOOL, NG_BOOL, int, void* user)
{
    return static_cast<Engine*>(user)->on_exit(status);
}

int send_data(pvecvaluesall values, int count, int, void* user)
{
    return static_cast<Engine*>(user)->on_data(values, count);
}

int send_init(pvecinfoall vectors, int, void* user)
{
    return static_cast<Engine*>(user)->on_init(vectors);
}

int thread_running(NG_BOOL not_running, int, void* user)
{
    return static_cast<Engine*>(user)->on_running(!not_running);
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

}

std::string vector_key(const std::string& name)
{
    std::string key = lower(name);
    key.erase(std::remove(key.begin(), key.end(), ' '), key.end());
    if (key.size() > 3 && key.compare(0, 2, "v(") == 0 && key.back() == ')')
        return key.substr(2, key.size() - 3);
    if (key.size() > 3 && key.compare(0, 2, "i(") == 0 && key.back() == ')')
        return key.substr(2, key.size() - 3) + "#branch";
    return key;
}

Engine::Engine(const std::filesystem::path& osdi)
{
    if (active)
        throw Error("a process holds at most one libngspice instance");
    active = this;
    ngSpice_Init(send_char, send_status, controlled_exit, send_data, send_init, thread_running, this);

    // libngspice runs OpenMP threads per simulation and ignores OMP_NUM_THREADS
    command("set num_threads=1");
    command("osdi " + osdi.string());
    if (std::string seen = failure_seen(); !seen.empty())
        throw Error("loading " + osdi.string() + " failed: " + seen);

    transcript_.clear();
    command("version -s");
    std::istringstream lines(transcript_);
    for (std::string line; std::getline(lines, line);) {
        auto at = line.find("ngspice-");
        if (at != std::string::npos) {
            version_ = line.substr(at);
            while (!version_.empty() && std::isspace(static_cast<unsigned char>(version_.back())))
                version_.pop_back();
            break;
        }
    }
    if (version_.empty())
        throw Error("libngspice gave no version string");
}

Engine::~Engine()
{
    active = nullptr;
}

void Engine::command(const std::string& text)
{
    std::vector<char> buffer(text.begin(), text.end());
    buffer.push_back('\0');
    ngSpice_Command(buffer.data());
}

int Engine::on_char(const std::string& text)
{
    std::lock_guard<std::mutex> lock(guard_);
    transcript_ += text;
    transcript_ += '\n';
    std::string line = lower(text);

    // a run that met its stop rule already holds every sample it keeps, and the halt that ends it is reported as a
    // pause, or as a convergence failure where it lands inside a Newton iteration
    if (stopped_early_)
        return 0;
    static const char* patterns[] = {"error", "timestep too small", "singular matrix", "doanalyses"};
    for (const char* pattern : patterns) {
        if (line.find(pattern) != std::string::npos) {
            errors_.push_back(text);
            break;
        }
    }
    return 0;
}

int Engine::on_exit(int status)
{
    exited_ = true;
    std::lock_guard<std::mutex> lock(guard_);
    errors_.push_back("ngspice asked to exit with status " + std::to_string(status));
    running_ = false;
    changed_.notify_all();
    return 0;
}

int Engine::on_running(bool running)
{
    std::lock_guard<std::mutex> lock(guard_);
    running_ = running;
    if (running)
        started_ = true;
    changed_.notify_all();
    return 0;
}

int Engine::on_init(void* data)
{
    auto* info = static_cast<pvecinfoall>(data);
    std::vector<std::string> names;
    for (int i = 0; i < info->veccount; ++i)
        names.push_back(vector_key(info->vecs[i]->vecname));

    auto index_of = [&](const std::string& vector) {
        auto found = std::find(names.begin(), names.end(), vector_key(vector));
        return found == names.end() ? -1 : static_cast<int>(found - names.begin());
    };
    time_index_ = index_of("time");
    std::string missing;
    for (Probe& probe : probes_) {
        probe.index = index_of(probe.vector);
        if (probe.index < 0)
            missing += " " + probe.vector;
    }
    for (Accumulator& accumulator : accumulators_) {
        accumulator.index = index_of(accumulator.vector);
        if (accumulator.index < 0)
            missing += " " + accumulator.vector;
    }
    for (Recorder& recorder : recorders_) {
        recorder.index = index_of(recorder.record.vector);
        if (recorder.index < 0)
            missing += " " + recorder.record.vector;
    }
    bool timed = !probes_.empty() || !accumulators_.empty();
    if (timed && time_index_ < 0)
        missing += " time";
    std::lock_guard<std::mutex> lock(guard_);
    if (!missing.empty()) {
        data_failure_ = "vectors missing from the run:" + missing;
        halt_ = true;
    }
    initialised_ = true;
    return 0;
}

int Engine::on_data(void* data, int)
{
    if (halt_ || !data_failure_.empty())
        return 0;
    auto* values = static_cast<pvecvaluesall>(data);
    try {
        if (!initialised_)
            throw Error("data arrived before the vector list");
        auto value_at = [&](int index) {
            if (index < 0 || index >= values->veccount)
                throw Error("a run sent fewer vectors than it announced");
            return values->vecsa[index];
        };
        if (!probes_.empty() || !accumulators_.empty()) {
            double time = value_at(time_index_)->creal * 1e12;

            // samples past a met stop rule are dropped, so the result does not depend on when the halt lands
            if (time > stop_at_) {
                std::lock_guard<std::mutex> lock(guard_);
                stopped_early_ = true;
                halt_ = true;
                changed_.notify_all();
                return 0;
            }
            for (Probe& probe : probes_) {
                double value = value_at(probe.index)->creal;
                for (CrossingDetector& detector : probe.detectors)
                    detector.add(time, value);
            }
            for (Accumulator& accumulator : accumulators_)
                accumulator.integrator.add(time, value_at(accumulator.index)->creal);
            if (std::isinf(stop_at_)) {
                for (Rule& rule : rules_) {
                    while (rule.stage < rule.counts.size()) {
                        const RuleCount& count = rule.counts[rule.stage];
                        const std::vector<Crossing>& seen = probes_[count.probe].detectors[count.detector].crossings();
                        int counted = 0;
                        for (std::size_t c = rule.from; c < seen.size(); ++c)
                            counted += count.direction == 0 || seen[c].direction == count.direction;
                        if (counted < count.crossings)
                            break;
                        if (++rule.stage < rule.counts.size()) {
                            const RuleCount& next = rule.counts[rule.stage];
                            rule.from = probes_[next.probe].detectors[next.detector].crossings().size();
                        }
                    }
                    if (rule.stage == rule.counts.size())
                        stop_at_ = std::min(stop_at_, time + rule.after);
                }
            }
        }
        for (Recorder& recorder : recorders_) {
            const auto* value = value_at(recorder.index);
            recorder.record.real.push_back(value->creal);
            recorder.record.imaginary.push_back(value->is_complex ? value->cimag : 0.0);
        }
    } catch (const std::exception& failure) {
        std::lock_guard<std::mutex> lock(guard_);
        data_failure_ = failure.what();
        halt_ = true;
        changed_.notify_all();
        return 0;
    }
    if (++points_ > point_limit_) {
        std::lock_guard<std::mutex> lock(guard_);
        data_failure_ = "run limit of " + std::to_string(point_limit_) + " accepted points reached";
        halt_ = true;
        changed_.notify_all();
    }
    return 0;
}

std::string Engine::failure_seen() const
{
    std::string seen;
    for (const std::string& error : errors_)
        seen += (seen.empty() ? "" : "; ") + error;
    return seen;
}

void Engine::load(const std::string& deck)
{
    if (!deck_.empty())
        command("remcirc");
    deck_.clear();

    std::vector<std::string> lines;
    std::istringstream stream(deck);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    std::vector<char*> pointers;
    for (std::string& line : lines)
        pointers.push_back(line.data());
    pointers.push_back(nullptr);
    ngSpice_Circ(pointers.data());
    ++circuits_;
    deck_ = deck;
}

Result Engine::attempt(const Job& job, double max_step)
{
    auto started = std::chrono::steady_clock::now();
    Result result;
    result.max_step = max_step;
    {
        std::lock_guard<std::mutex> lock(guard_);
        transcript_.clear();
        errors_.clear();
        data_failure_.clear();
    }
    halt_ = false;
    points_ = 0;
    point_limit_ = job.point_limit;
    initialised_ = false;
    time_index_ = -1;

    probes_.clear();
    for (const Watch& watch : job.watches) {
        Probe probe;
        probe.vector = watch.vector;
        for (double threshold : watch.thresholds)
            probe.detectors.emplace_back(threshold);
        probes_.push_back(std::move(probe));
    }
    accumulators_.clear();
    for (const Integral& integral : job.integrals)
        accumulators_.push_back({integral.vector, -1, Integrator(integral.marks)});
    recorders_.clear();
    for (const std::string& vector : job.records)
        recorders_.push_back({-1, Record{vector, {}, {}}});
    rules_.clear();
    for (const StopRule& stop : job.stops) {
        Rule rule;
        rule.after = stop.after;
        for (const Count& count : stop.counts) {
            for (std::size_t p = 0; p < probes_.size(); ++p) {
                for (std::size_t d = 0; d < probes_[p].detectors.size(); ++d) {
                    if (probes_[p].vector == count.vector && probes_[p].detectors[d].threshold() == count.threshold)
                        rule.counts.push_back({p, d, count.crossings, count.direction});
                }
            }
        }
        rules_.push_back(rule);
    }
    stop_at_ = std::numeric_limits<double>::infinity();
    stopped_early_ = false;

    retryable_ = false;
    auto fail = [&](const std::string& why) {
        result.ok = false;
        result.failure = why;
        result.points = points_;
        result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
        command("destroy all");
        return result;
    };

    if (job.deck != deck_) {
        load(job.deck);
        if (std::string seen = failure_seen(); !seen.empty()) {
            deck_.clear();
            return fail("deck did not load: " + seen);
        }
    }

    // ngspice keeps every alter of earlier runs, so each run sets all that its deck declares
    try {
        check_job(job);
    } catch (const std::exception& refused) {
        return fail(refused.what());
    }
    // libngspice cuts a command at 1023 characters without a word, which would run a mangled source
    for (const auto& [target, value] : job.alters) {
        std::string line = "alter " + target + " = " + value;
        if (line.size() > command_limit)
            return fail("alter of " + target + " is " + std::to_string(line.size()) + " characters, past libngspice's " +
                        std::to_string(command_limit));
    }
    for (const auto& [target, value] : job.alters)
        command("alter " + target + " = " + value);
    if (std::string seen = failure_seen(); !seen.empty())
        return fail("alter was refused: " + seen);

    {
        std::lock_guard<std::mutex> lock(guard_);
        started_ = false;
        running_ = false;
    }
    command("bg_" + analysis_command(job, max_step));
    {
        // the background thread reports its own start, which can come after the command returns
        std::unique_lock<std::mutex> lock(guard_);
        if (!changed_.wait_for(lock, std::chrono::seconds(60), [&] { return started_ || exited_; })) {
            lock.unlock();
            return fail("the simulation thread did not start: " + failure_seen());
        }
        bool halt_sent = false;
        while (running_ && !exited_) {
            changed_.wait_for(lock, std::chrono::milliseconds(5));
            if (halt_ && !halt_sent) {
                lock.unlock();
                command("bg_halt");
                lock.lock();
                halt_sent = true;
            }
        }
    }
    result.points = points_;

    result.stopped_early = stopped_early_;
    if (exited_)
        return fail("ngspice exited: " + failure_seen());
    if (!data_failure_.empty())
        return fail(data_failure_);
    if (std::string seen = failure_seen(); !seen.empty()) {
        // only a transient has a step to change
        retryable_ = transient(job);
        return fail(seen);
    }
    if (!initialised_ || points_ == 0)
        return fail("the run produced no data");

    try {
        for (Probe& probe : probes_) {
            for (CrossingDetector& detector : probe.detectors) {
                detector.finish();
                result.traces.push_back({probe.vector, detector.threshold(), detector.crossings(), detector.segments(),
                                         detector.end_time(), detector.end_value()});
            }
        }
        for (Accumulator& accumulator : accumulators_) {
            result.integrals.push_back(accumulator.integrator.finish());
            result.levels.push_back(accumulator.integrator.levels());
        }
        for (Recorder& recorder : recorders_)
            result.records.push_back(std::move(recorder.record));
    } catch (const std::exception& failure) {
        return fail(failure.what());
    }

    command("destroy all");
    result.ok = true;
    result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    return result;
}

}
