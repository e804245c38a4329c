#pragma once

#include <atomic>
#include <condition_variable>
#include <filesystem>
#include <memory>
#include <mutex>
#include <string>
#include <vector>

#include "session/crossing.h"
#include "session/job.h"

namespace cuvol::session {

// one libngspice instance; libngspice keeps global state, so a process holds at most one
class Engine {
public:
    explicit Engine(const std::filesystem::path& osdi);
    ~Engine();
    Engine(const Engine&) = delete;
    Engine& operator=(const Engine&) = delete;

    Result attempt(const Job& job, double max_step);

    const std::string& version() const { return version_; }
    int circuits() const { return circuits_; }
    bool exited() const { return exited_; }
    bool retryable() const { return retryable_; }
    const std::string& transcript() const { return transcript_; }

    int on_char(const std::string& text);
    int on_init(void* vectors);
    int on_data(void* values, int count);
    int on_running(bool running);
    int on_exit(int status);

private:
    void command(const std::string& text);
    std::string failure_seen() const;
    void load(const std::string& deck);

    std::string version_;
    bool retryable_ = false;
    std::string deck_;
    int circuits_ = 0;

    std::mutex guard_;
    std::condition_variable changed_;
    bool running_ = false;
    bool started_ = false;
    std::atomic<bool> exited_{false};
    std::atomic<bool> halt_{false};
    std::atomic<long> points_{0};
    long point_limit_ = 0;
    std::string transcript_;
    std::vector<std::string> errors_;
    std::string data_failure_;

    struct Probe {
        std::string vector;
        int index = -1;
        std::vector<CrossingDetector> detectors;
    };
    struct Accumulator {
        std::string vector;
        int index = -1;
        Integrator integrator;
    };
    struct Recorder {
        int index = -1;
        Record record;
    };
    std::vector<Probe> probes_;
    std::vector<Accumulator> accumulators_;
    std::vector<Recorder> recorders_;
    struct RuleCount {
        std::size_t probe = 0;
        std::size_t detector = 0;
        int crossings = 0;
        int direction = 0;
    };
    struct Rule {
        std::vector<RuleCount> counts;
        double after = 0;
        std::size_t stage = 0;
        std::size_t from = 0;
    };
    std::vector<Rule> rules_;
    double stop_at_ = 0;
    std::atomic<bool> stopped_early_{false};
    int time_index_ = -1;
    bool initialised_ = false;
};

std::string vector_key(const std::string& name);

}
