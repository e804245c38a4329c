#include "session/worker.h"

#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <fcntl.h>
#include <fstream>
#include <poll.h>
#include <signal.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

#include "error.h"
#include "session/cache.h"
#include "session/engine.h"

namespace cuvol::session {

namespace fs = std::filesystem;

namespace {

bool write_line(int fd, const std::string& text)
{
    std::string line = text + "\n";
    const char* data = line.data();
    std::size_t left = line.size();
    while (left > 0) {
        ssize_t written = ::write(fd, data, left);
        if (written < 0) {
            if (errno == EINTR)
                continue;
            return false;
        }
        data += written;
        left -= static_cast<std::size_t>(written);
    }
    return true;
}

bool read_line(int fd, std::string& buffer, std::string& line)
{
    while (true) {
        auto end = buffer.find('\n');
        if (end != std::string::npos) {
            line = buffer.substr(0, end);
            buffer.erase(0, end + 1);
            return true;
        }
        char chunk[65536];
        ssize_t got = ::read(fd, chunk, sizeof chunk);
        if (got < 0 && errno == EINTR)
            continue;
        if (got <= 0)
            return false;
        buffer.append(chunk, static_cast<std::size_t>(got));
    }
}

std::string stamp()
{
    return std::to_string(std::chrono::duration_cast<std::chrono::milliseconds>(
        std::chrono::system_clock::now().time_since_epoch()).count());
}

}

int worker_main(const WorkerSetup& setup)
{
    fs::path folder = fs::absolute(setup.build / "runs" / ("w" + std::to_string(setup.index)));
    fs::path cache_folder = fs::absolute(setup.build / "cache");
    fs::create_directories(folder);
    {
        std::ofstream spiceinit(folder / ".spiceinit");
        spiceinit << "set num_threads=1\n";
    }

    // the protocol keeps its own descriptors; ngspice's own printing goes to the run folder's log
    int input = dup(0);
    int output = dup(1);
    int log = ::open((folder / "ngspice.log").c_str(), O_WRONLY | O_CREAT | O_APPEND, 0644);
    if (input < 0 || output < 0 || log < 0)
        return 2;
    dup2(log, 1);
    dup2(log, 2);
    ::close(log);
    fcntl(input, F_SETFD, FD_CLOEXEC);
    fcntl(output, F_SETFD, FD_CLOEXEC);
    if (chdir(folder.c_str()) != 0)
        return 2;

    std::ofstream runs(folder / "runs.log", std::ios::app);
    std::unique_ptr<Engine> engine;
    KeyContext context;
    try {
        engine = std::make_unique<Engine>(setup.osdi);
        context = {engine->version(), hash_file(setup.osdi)};
    } catch (const std::exception& failure) {
        write_line(output, nlohmann::json({{"ready", false}, {"error", failure.what()}}).dump());
        return 2;
    }
    Cache cache(cache_folder);
    write_line(output, nlohmann::json({{"ready", true}, {"version", engine->version()}}).dump());

    std::string buffer;
    std::string line;
    while (read_line(input, buffer, line)) {
        nlohmann::json reply;
        try {
            nlohmann::json request = nlohmann::json::parse(line);
            reply["index"] = request.at("index");
            Job job = job_from_json(request.at("job"));

            Result result;
            std::string key;
            bool done = false;
            for (int attempt = 0; attempt < 2 && !done; ++attempt) {
                double max_step = attempt == 0 ? job.max_step : job.max_step * 0.97;
                key = cache_key(job, max_step, context);
                if (job.use_cache) {
                    if (auto cached = cache.load(key)) {
                        result = *cached;
                        result.retried = attempt > 0;
                        done = true;
                        break;
                    }
                }
                {
                    std::ofstream deck(folder / "deck.sp", std::ios::trunc);
                    deck << job.deck;
                    for (const auto& [target, value] : job.alters)
                        deck << "* alter " << target << " = " << value << "\n";
                    deck << "* " << analysis_command(job, max_step) << "\n";
                }
                result = engine->attempt(job, max_step);
                result.retried = attempt > 0;
                runs << stamp() << " " << job.label << " ";
                if (transient(job))
                    runs << "max_step=" << max_step << "ps";
                else
                    runs << job.analysis;
                runs << " key=" << key << " "
                     << (result.ok ? "ok" : "failed: " + result.failure) << " points=" << result.points
                     << " seconds=" << result.seconds << std::endl;
                if (result.ok) {
                    if (job.use_cache)
                        cache.store(key, result);
                    done = true;
                } else if (engine->exited() || !engine->retryable()) {
                    break;
                } else if (attempt == 0) {
                    runs << stamp() << " " << job.label << " repeated at 0.97 times the maximum step" << std::endl;
                }
            }
            if (!result.ok) {
                std::ofstream transcript(folder / "failed.log", std::ios::app);
                transcript << "== " << job.label << " key=" << key << "\n" << job.deck << "\n" << engine->transcript();
                result.failure += " (deck of " + job.label + ", key " + key + ")";
            }
            result.key = key;
            result.worker = setup.index;
            reply["result"] = to_json(result);
        } catch (const std::exception& failure) {
            Result result;
            result.failure = std::string("worker could not take the job: ") + failure.what();
            result.worker = setup.index;
            reply["result"] = to_json(result);
        }
        bool recycle = engine->exited() || engine->circuits() >= setup.circuit_limit;
        reply["recycle"] = recycle;
        if (!write_line(output, reply.dump()))
            return 2;
        if (recycle)
            return engine->exited() ? 3 : 0;
    }
    return 0;
}

int default_workers()
{
    if (const char* text = std::getenv("CUVOL_JOBS")) {
        char* end = nullptr;
        long count = std::strtol(text, &end, 10);
        if (end == text || *end != '\0' || count < 1 || count > 256)
            throw Error(std::string("CUVOL_JOBS is not a worker count: ") + text);
        return static_cast<int>(count);
    }
    unsigned cores = std::thread::hardware_concurrency();
    return cores > 0 ? static_cast<int>(cores) : 1;
}

struct Pool::Slot {
    int index = 0;
    pid_t pid = -1;
    int to = -1;
    int from = -1;
    std::string buffer;
    bool ready = false;
    long job = -1;
};

namespace {

void spawn(Pool::Slot& slot, const PoolOptions& options)
{
    int down[2];
    int up[2];
    if (pipe(down) != 0 || pipe(up) != 0)
        throw Error("cannot open pipes for a worker");
    pid_t pid = fork();
    if (pid < 0)
        throw Error("cannot start a worker");
    if (pid == 0) {
        dup2(down[0], 0);
        dup2(up[1], 1);
        ::close(down[0]);
        ::close(down[1]);
        ::close(up[0]);
        ::close(up[1]);
        std::string index = std::to_string(slot.index);
        std::string build = options.build.string();
        std::string osdi = options.osdi.string();
        std::string executable = options.executable.string();
        execl(executable.c_str(), executable.c_str(), "worker", "--index", index.c_str(), "--build", build.c_str(),
              "--osdi", osdi.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    ::close(down[0]);
    ::close(up[1]);
    fcntl(down[1], F_SETFD, FD_CLOEXEC);
    fcntl(up[0], F_SETFD, FD_CLOEXEC);
    slot.pid = pid;
    slot.to = down[1];
    slot.from = up[0];
    slot.buffer.clear();
    slot.ready = false;
    slot.job = -1;
}

void reap(Pool::Slot& slot)
{
    if (slot.to >= 0)
        ::close(slot.to);
    if (slot.from >= 0)
        ::close(slot.from);
    if (slot.pid > 0) {
        int status = 0;
        waitpid(slot.pid, &status, 0);
    }
    slot.pid = -1;
    slot.to = slot.from = -1;
}

}

Pool::Pool(const PoolOptions& options) : options_(options)
{
    if (options_.osdi.empty() || options_.executable.empty())
        throw Error("the pool needs the cuvol executable and the OSDI library");
    signal(SIGPIPE, SIG_IGN);
}

Pool::~Pool()
{
    for (Slot& slot : slots_)
        reap(slot);
}

std::vector<Result> Pool::run(const std::vector<Job>& jobs)
{
    std::vector<Result> results(jobs.size());
    if (jobs.empty())
        return results;

    // workers stay from one call to the next, so a run of the same deck only alters it
    int wanted = options_.workers > 0 ? options_.workers : default_workers();
    wanted = static_cast<int>(std::min<std::size_t>(static_cast<std::size_t>(wanted), jobs.size()));
    while (static_cast<int>(slots_.size()) < wanted) {
        Slot slot;
        slot.index = static_cast<int>(slots_.size());
        spawn(slot, options_);
        slots_.push_back(slot);
    }

    std::deque<long> queue;
    for (std::size_t i = 0; i < jobs.size(); ++i)
        queue.push_back(static_cast<long>(i));
    std::size_t finished = 0;
    int respawns = 0;
    std::string startup_failure;
    int count = static_cast<int>(slots_.size());

    auto dispatch = [&](Slot& slot) {
        if (queue.empty() || !slot.ready || slot.job >= 0)
            return;
        long index = queue.front();
        queue.pop_front();
        nlohmann::json request = {{"index", index}, {"job", to_json(jobs[static_cast<std::size_t>(index)])}};
        slot.job = index;
        if (!write_line(slot.to, request.dump()))
            slot.ready = false;
    };
    for (Slot& slot : slots_) {
        if (slot.pid <= 0)
            spawn(slot, options_);
        dispatch(slot);
    }

    while (finished < jobs.size()) {
        std::vector<pollfd> waiting;
        std::vector<Slot*> owners;
        for (Slot& slot : slots_) {
            if (slot.pid > 0) {
                waiting.push_back({slot.from, POLLIN, 0});
                owners.push_back(&slot);
            }
        }
        if (waiting.empty())
            throw Error("every worker stopped: " + startup_failure);
        if (poll(waiting.data(), waiting.size(), -1) < 0) {
            if (errno == EINTR)
                continue;
            throw Error("waiting for workers failed");
        }
        for (std::size_t w = 0; w < waiting.size(); ++w) {
            if (!(waiting[w].revents & (POLLIN | POLLHUP | POLLERR)))
                continue;
            Slot& slot = *owners[w];
            char chunk[65536];
            ssize_t got = ::read(slot.from, chunk, sizeof chunk);
            if (got < 0 && errno == EINTR)
                continue;
            if (got > 0)
                slot.buffer.append(chunk, static_cast<std::size_t>(got));

            std::size_t end;
            bool recycle = false;
            while ((end = slot.buffer.find('\n')) != std::string::npos) {
                nlohmann::json message = nlohmann::json::parse(slot.buffer.substr(0, end));
                slot.buffer.erase(0, end + 1);
                if (message.contains("ready")) {
                    if (!message.at("ready").get<bool>()) {
                        startup_failure = message.value("error", "worker failed to start");
                        throw Error("worker " + std::to_string(slot.index) + " failed to start: " + startup_failure);
                    }
                    slot.ready = true;
                    continue;
                }
                long index = message.at("index").get<long>();
                results[static_cast<std::size_t>(index)] = result_from_json(message.at("result"));
                ++finished;
                slot.job = -1;
                recycle = message.value("recycle", false);
            }

            if (got <= 0 || recycle) {
                if (slot.job >= 0) {
                    Result& lost = results[static_cast<std::size_t>(slot.job)];
                    lost.ok = false;
                    lost.failure = "worker " + std::to_string(slot.index) + " stopped during " +
                                   jobs[static_cast<std::size_t>(slot.job)].label;
                    lost.worker = slot.index;
                    ++finished;
                    slot.job = -1;
                }
                reap(slot);
                if (!queue.empty()) {
                    if (++respawns > static_cast<int>(jobs.size()) + count)
                        throw Error("workers keep stopping");
                    spawn(slot, options_);
                }
                continue;
            }
            dispatch(slot);
        }
    }
    return results;
}

std::vector<Result> run_jobs(const std::vector<Job>& jobs, const PoolOptions& options)
{
    Pool pool(options);
    return pool.run(jobs);
}

}
