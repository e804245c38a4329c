#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "check/judge.h"
#include "measure/config.h"
#include "measure/settled.h"
#include "session/worker.h"

namespace cuvol::check {

struct WorkerTimes {
    int workers = 0;
    int jobs = 0;
    double seconds = 0;
    double per_job = 0;
};

std::map<int, double> worst_shifts(const std::vector<session::Trace>& coarse, const std::vector<session::Trace>& fine,
                                   const std::string& name);
std::vector<Item> steps_items(const measure::Setup& setup, const measure::Config& config,
                              const std::filesystem::path& executable);

std::vector<Item> delay_step_items(const measure::Setup& setup, const measure::Config& config,
                                   const std::filesystem::path& executable);

std::vector<WorkerTimes> time_workers(const std::vector<session::Job>& jobs, int workers,
                                      const session::PoolOptions& options);
std::vector<Item> worker_items(const WorkerTimes& alone, const std::vector<WorkerTimes>& together, double bound);
std::vector<session::Job> worker_jobs(const measure::Setup& setup, const measure::Config& config);

}
