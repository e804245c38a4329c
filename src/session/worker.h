#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "session/job.h"

namespace cuvol::session {

struct WorkerSetup {
    int index = 0;
    std::filesystem::path build;
    std::filesystem::path osdi;
    int circuit_limit = 500;
};

int worker_main(const WorkerSetup& setup);

struct PoolOptions {
    std::filesystem::path executable;
    std::filesystem::path build = "build";
    std::filesystem::path osdi;
    int workers = 0;
};

int default_workers();

class Pool {
public:
    explicit Pool(const PoolOptions& options);
    ~Pool();
    Pool(const Pool&) = delete;
    Pool& operator=(const Pool&) = delete;

    std::vector<Result> run(const std::vector<Job>& jobs);

    struct Slot;

private:
    PoolOptions options_;
    std::vector<Slot> slots_;
};

std::vector<Result> run_jobs(const std::vector<Job>& jobs, const PoolOptions& options);

}
