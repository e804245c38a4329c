#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstring>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>

#include "error.h"
#include "kit/kit.h"
#include "session/cache.h"
#include "session/crossing.h"
#include "session/deck.h"
#include "session/job.h"
#include "session/worker.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;
namespace fs = std::filesystem;

const fs::path decks = fs::path(CUVOL_SOURCE_DIR) / "tests" / "cases" / "decks";

int count_of(const std::string& text, const std::string& part)
{
    int count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size()))
        ++count;
    return count;
}

fs::path osdi()
{
    return kit::osdi_library(kit::Location::from_environment(), "asap7");
}

session::PoolOptions pool(const fs::path& build, int workers)
{
    session::PoolOptions options;
    options.executable = CUVOL_EXECUTABLE;
    options.build = build;
    options.osdi = osdi();
    options.workers = workers;
    return options;
}

// the version string a worker reports when it is ready, read from a worker started on an empty input
session::KeyContext worker_context(const fs::path& build)
{
    std::string command = std::string(CUVOL_EXECUTABLE) + " worker --index 9 --build '" + build.string() +
                          "' --osdi '" + osdi().string() + "' < /dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot start a worker");
    std::string line;
    char chunk[4096];
    while (fgets(chunk, sizeof chunk, pipe))
        line += chunk;
    pclose(pipe);
    nlohmann::json ready = nlohmann::json::parse(line.substr(0, line.find('\n')));
    if (!ready.at("ready").get<bool>())
        throw std::runtime_error("worker did not start: " + line);
    return {ready.at("version").get<std::string>(), session::hash_file(osdi())};
}

// rc step response

constexpr double edge_start = 20.013;
constexpr double edge_ramp = 1.0;
constexpr double resistance_kilohm = 10.0;

double rc_delay(double load_ff)
{
    // 50% to 50% delay of an RC driven by a linear ramp, after the ramp has ended
    double tau = resistance_kilohm * load_ff;
    double since_start = tau * std::log(2 * tau / edge_ramp * (std::exp(edge_ramp / tau) - 1));
    return since_start - edge_ramp / 2;
}

session::Job rc_job(double load_ff)
{
    session::Job job;
    job.label = "rc load=" + number(load_ff);
    job.deck = session::read_deck(decks / "rc.sp");
    job.alters = {{"cload", number(load_ff * 1e-15)}};
    job.step = 1;
    job.stop = edge_start + 10 * resistance_kilohm * load_ff;
    job.max_step = 1;
    job.watches = {{"v(in)", {0.5}}, {"v(out)", {0.5}}};
    return job;
}

double measured_delay(const session::Result& result)
{
    const session::Trace& input = result.trace("v(in)", 0.5);
    const session::Trace& output = result.trace("v(out)", 0.5);
    if (input.crossings.size() != 1 || output.crossings.size() != 1)
        throw std::runtime_error("rc run does not cross once");
    return output.crossings[0].time - input.crossings[0].time;
}

session::Job failing_job()
{
    session::Job job;
    job.label = "rc with unknown model";
    job.deck = session::read_deck(decks / "unknown_model.sp");
    job.step = 1;
    job.stop = 100;
    job.max_step = 1;
    job.watches = {{"v(out)", {0.5}}};
    return job;
}

std::vector<fs::path> cache_entries(const fs::path& build)
{
    std::vector<fs::path> entries;
    std::error_code missing;
    if (!fs::exists(build / "cache", missing))
        return entries;
    for (const auto& entry : fs::recursive_directory_iterator(build / "cache")) {
        if (entry.is_regular_file())
            entries.push_back(entry.path());
    }
    return entries;
}

// crossing detector

TEST(CrossingDetector, RisingCrossingIsInterpolated)
{
    session::CrossingDetector detector(0.35);
    for (auto [time, value] : std::vector<std::pair<double, double>>{{0, 0}, {10, 0.2}, {20, 0.6}, {30, 0.7}})
        detector.add(time, value);
    detector.finish();

    ASSERT_EQ(detector.crossings().size(), 1u);
    EXPECT_NEAR(detector.crossings()[0].time, 13.75, 1e-12);
    EXPECT_EQ(detector.crossings()[0].direction, 1);
    ASSERT_EQ(detector.segments().size(), 2u);
    EXPECT_DOUBLE_EQ(detector.segments()[0].minimum, 0);
    EXPECT_DOUBLE_EQ(detector.segments()[1].maximum, 0.7);
    EXPECT_EQ(detector.samples(), 4);
}

TEST(CrossingDetector, FallingCrossingIsInterpolated)
{
    session::CrossingDetector detector(0.35);
    for (auto [time, value] : std::vector<std::pair<double, double>>{{0, 0.7}, {4, 0.6}, {8, 0.1}, {12, 0.02}})
        detector.add(time, value);
    detector.finish();

    ASSERT_EQ(detector.crossings().size(), 1u);
    EXPECT_NEAR(detector.crossings()[0].time, 6.0, 1e-12);
    EXPECT_EQ(detector.crossings()[0].direction, -1);
    ASSERT_EQ(detector.segments().size(), 2u);
    EXPECT_DOUBLE_EQ(detector.segments()[0].maximum, 0.7);
    EXPECT_DOUBLE_EQ(detector.segments()[1].minimum, 0.02);
}

TEST(CrossingDetector, SampleOnThresholdThenOtherSideCrossesAtThatSample)
{
    session::CrossingDetector detector(0.35);
    for (auto [time, value] : std::vector<std::pair<double, double>>{{0, 0}, {7, 0.35}, {20, 0.7}})
        detector.add(time, value);
    detector.finish();

    ASSERT_EQ(detector.crossings().size(), 1u);
    EXPECT_DOUBLE_EQ(detector.crossings()[0].time, 7);
    EXPECT_EQ(detector.crossings()[0].direction, 1);
    EXPECT_EQ(detector.segments().size(), 2u);
}

TEST(CrossingDetector, SampleOnThresholdThenSameSideDoesNotCross)
{
    session::CrossingDetector detector(0.35);
    for (auto [time, value] : std::vector<std::pair<double, double>>{{0, 0.7}, {7, 0.35}, {20, 0.6}, {30, 0.7}})
        detector.add(time, value);
    detector.finish();

    EXPECT_TRUE(detector.crossings().empty());
    ASSERT_EQ(detector.segments().size(), 1u);
    EXPECT_DOUBLE_EQ(detector.segments()[0].minimum, 0.35);
    EXPECT_DOUBLE_EQ(detector.segments()[0].maximum, 0.7);
}

TEST(CrossingDetector, SeveralCrossingsInOneWaveform)
{
    // up, down, up again, each segment reaching its own extreme
    session::CrossingDetector detector(0.35);
    std::vector<std::pair<double, double>> samples = {
        {0, 0.0}, {10, 0.7}, {20, 0.65}, {30, 0.1}, {40, 0.05}, {50, 0.55}, {60, 0.6}};
    for (auto [time, value] : samples)
        detector.add(time, value);
    detector.finish();

    ASSERT_EQ(detector.crossings().size(), 3u);
    EXPECT_NEAR(detector.crossings()[0].time, 5.0, 1e-12);
    EXPECT_NEAR(detector.crossings()[1].time, 20 + 10 * (0.35 - 0.65) / (0.1 - 0.65), 1e-12);
    EXPECT_NEAR(detector.crossings()[2].time, 40 + 10 * (0.35 - 0.05) / (0.55 - 0.05), 1e-12);
    EXPECT_EQ(detector.crossings()[0].direction, 1);
    EXPECT_EQ(detector.crossings()[1].direction, -1);
    EXPECT_EQ(detector.crossings()[2].direction, 1);

    ASSERT_EQ(detector.segments().size(), 4u);
    EXPECT_DOUBLE_EQ(detector.segments()[0].minimum, 0.0);
    EXPECT_DOUBLE_EQ(detector.segments()[1].maximum, 0.7);
    EXPECT_DOUBLE_EQ(detector.segments()[2].minimum, 0.05);
    EXPECT_DOUBLE_EQ(detector.segments()[3].maximum, 0.6);
}

TEST(CrossingDetector, RuntKeepsItsExtremeInItsSegment)
{
    session::CrossingDetector detector(0.35);
    for (auto [time, value] : std::vector<std::pair<double, double>>{{0, 0.01}, {10, 0.12}, {20, 0.3}, {30, 0.04}})
        detector.add(time, value);
    detector.finish();

    EXPECT_TRUE(detector.crossings().empty());
    ASSERT_EQ(detector.segments().size(), 1u);
    EXPECT_DOUBLE_EQ(detector.segments()[0].minimum, 0.01);
    EXPECT_DOUBLE_EQ(detector.segments()[0].maximum, 0.3);
}

TEST(CrossingDetector, RuntBetweenCrossingsKeepsItsExtremeInItsSegment)
{
    // high with a dip to 0.5, then low with a bump to 0.2, neither reaching the threshold
    session::CrossingDetector detector(0.35);
    std::vector<std::pair<double, double>> samples = {
        {0, 0.0}, {10, 0.7}, {20, 0.5}, {30, 0.7}, {40, 0.0}, {50, 0.2}, {60, 0.01}};
    for (auto [time, value] : samples)
        detector.add(time, value);
    detector.finish();

    ASSERT_EQ(detector.crossings().size(), 2u);
    ASSERT_EQ(detector.segments().size(), 3u);
    EXPECT_DOUBLE_EQ(detector.segments()[1].minimum, 0.5);
    EXPECT_DOUBLE_EQ(detector.segments()[1].maximum, 0.7);
    EXPECT_DOUBLE_EQ(detector.segments()[2].minimum, 0.0);
    EXPECT_DOUBLE_EQ(detector.segments()[2].maximum, 0.2);
}

TEST(CrossingDetector, NotANumberThrows)
{
    session::CrossingDetector detector(0.35);
    detector.add(0, 0);
    std::string message = error_of([&] { detector.add(1, std::numeric_limits<double>::quiet_NaN()); });
    EXPECT_TRUE(contains(message, "not a number")) << message;
    error_of([&] { detector.add(2, std::numeric_limits<double>::infinity()); });
    error_of([&] { detector.add(std::numeric_limits<double>::quiet_NaN(), 0.1); });
}

TEST(CrossingDetector, DecreasingTimeThrows)
{
    session::CrossingDetector detector(0.35);
    detector.add(0, 0);
    detector.add(5, 0.1);
    std::string message = error_of([&] { detector.add(4, 0.2); });
    EXPECT_TRUE(contains(message, "does not increase")) << message;
    error_of([&] { detector.add(5, 0.2); });
}

TEST(CrossingDetector, EmptyWaveformThrows)
{
    session::CrossingDetector detector(0.35);
    std::string message = error_of([&] { detector.finish(); });
    EXPECT_TRUE(contains(message, "empty")) << message;
}

// integrator

TEST(CrossingIntegrator, MarksBetweenSamplesInterpolate)
{
    session::Integrator integrator({0, 4, 13, 20});
    for (auto [time, value] : std::vector<std::pair<double, double>>{{0, 2}, {10, 4}, {20, 1}})
        integrator.add(time, value);
    std::vector<double> values = integrator.finish();

    ASSERT_EQ(values.size(), 4u);
    EXPECT_NEAR(values[0], 0.0, 1e-12);
    EXPECT_NEAR(values[1], 4 * (2 + 2.8) / 2, 1e-12);
    EXPECT_NEAR(values[2], 30 + 3 * (4 + 3.1) / 2, 1e-12);
    EXPECT_NEAR(values[3], 30 + 10 * (4 + 1) / 2.0, 1e-12);

    ASSERT_EQ(integrator.levels().size(), 4u);
    EXPECT_NEAR(integrator.levels()[0], 2.0, 1e-12);
    EXPECT_NEAR(integrator.levels()[1], 2.8, 1e-12);
    EXPECT_NEAR(integrator.levels()[2], 3.1, 1e-12);
    EXPECT_NEAR(integrator.levels()[3], 1.0, 1e-12);
}

TEST(CrossingIntegrator, MarkPastTheLastSampleThrows)
{
    session::Integrator integrator({5, 25});
    for (auto [time, value] : std::vector<std::pair<double, double>>{{0, 2}, {10, 4}, {20, 1}})
        integrator.add(time, value);
    std::string message = error_of([&] { integrator.finish(); });
    EXPECT_TRUE(contains(message, "after the last sample")) << message;
}

// cache keys

const session::KeyContext fixed_context{"ngspice-45 : Circuit level simulation program", "00112233445566778899aabbccddeeff"};

session::Job included_job(const fs::path& included)
{
    session::Job job;
    job.label = "rc with an included load";
    job.deck = "* rc with an included load\n.include \"" + included.string() +
               "\"\nvin in 0 1\nr1 in out 1k\n.save v(out)\n.end\n";
    job.step = 1;
    job.stop = 50;
    job.max_step = 1;
    job.watches = {{"v(out)", {0.5}}};
    return job;
}

TEST(CacheKey, ChangedIncludedFileChangesTheKey)
{
    ScratchFolder folder;
    fs::path included = folder.path() / "load.inc";
    spill(included, "c1 out 0 1f\n");
    session::Job job = included_job(included);
    std::string before = session::cache_key(job, 1, fixed_context);

    spill(included, "c1 out 0 2f\n");
    std::string after = session::cache_key(job, 1, fixed_context);
    EXPECT_NE(before, after);
    EXPECT_EQ(before.size(), 32u);

    spill(included, "c1 out 0 1f\n");
    EXPECT_EQ(session::cache_key(job, 1, fixed_context), before);
}

TEST(CacheKey, SameContentAtAnotherPathGivesTheSameKey)
{
    ScratchFolder folder;
    fs::create_directories(folder.path() / "elsewhere");
    fs::path first = folder.path() / "load.inc";
    fs::path second = folder.path() / "elsewhere" / "other_name.inc";
    spill(first, "c1 out 0 1f\n");
    spill(second, "c1 out 0 1f\n");
    EXPECT_EQ(session::cache_key(included_job(first), 1, fixed_context),
              session::cache_key(included_job(second), 1, fixed_context));
}

TEST(CacheKey, AlterValuesAreInTheKey)
{
    session::Job one = rc_job(1);
    session::Job two = rc_job(1);
    two.alters = {{"cload", "1.0001e-15"}};
    EXPECT_NE(session::cache_key(one, 1, fixed_context), session::cache_key(two, 1, fixed_context));
    EXPECT_EQ(session::cache_key(one, 1, fixed_context), session::cache_key(rc_job(1), 1, fixed_context));
}

TEST(CacheKey, MaximumStepAndRunSettingsAreInTheKey)
{
    session::Job job = rc_job(1);
    std::string base = session::cache_key(job, 1, fixed_context);
    EXPECT_NE(base, session::cache_key(job, 0.97, fixed_context));

    session::Job limited = job;
    limited.point_limit = 50;
    EXPECT_NE(base, session::cache_key(limited, 1, fixed_context));

    session::Job watched = job;
    watched.watches[1].thresholds.push_back(0.25);
    EXPECT_NE(base, session::cache_key(watched, 1, fixed_context));

    session::Job stopped = job;
    stopped.stops = {{{{"v(out)", 0.5, 1, 1}}, 5}};
    std::string with_rule = session::cache_key(stopped, 1, fixed_context);
    EXPECT_NE(base, with_rule);
    stopped.stops[0].counts[0].direction = -1;
    EXPECT_NE(with_rule, session::cache_key(stopped, 1, fixed_context));

    session::KeyContext other = fixed_context;
    other.osdi_hash = "ffeeddccbbaa99887766554433221100";
    EXPECT_NE(base, session::cache_key(job, 1, other));
}

TEST(CacheKey, NestedIncludeIsReadBesideItsIncluder)
{
    // ngspice reads a relative .include in an included file from that file's folder
    ScratchFolder folder;
    fs::create_directories(folder.path() / "models");
    fs::path top = folder.path() / "models" / "top.inc";
    fs::path nested = folder.path() / "models" / "load.inc";
    spill(top, ".include \"load.inc\"\n");
    spill(nested, "c1 out 0 1f\n");
    session::Job job = included_job(top);

    std::string before;
    ASSERT_NO_THROW(before = session::cache_key(job, 1, fixed_context));
    spill(nested, "c1 out 0 2f\n");
    EXPECT_NE(session::cache_key(job, 1, fixed_context), before);
}

TEST(CacheKey, LibrarySectionsAreReadAndKeyed)
{
    ScratchFolder folder;
    fs::path sectioned = folder.path() / "loads.lib";
    spill(sectioned, "* two loads\n.lib light\nc1 out 0 1f\n.endl light\n\n.lib heavy\nc1 out 0 2f\n.endl heavy\n");
    fs::path plain = folder.path() / "plain.lib";
    spill(plain, "c1 out 0 1f\n");
    auto job_with = [&](const fs::path& library, const std::string& section) {
        session::Job job = included_job(library);
        job.deck = "* rc with a library load\n.lib \"" + library.string() + "\" " + section +
                   "\nvin in 0 1\nr1 in out 1k\n.save v(out)\n.end\n";
        return job;
    };

    // section headers inside the library are not files to read
    EXPECT_NO_THROW(session::cache_key(job_with(sectioned, "light"), 1, fixed_context));

    // the section a deck picks is part of what it simulates
    EXPECT_NE(session::cache_key(job_with(plain, "light"), 1, fixed_context),
              session::cache_key(job_with(plain, "heavy"), 1, fixed_context));
}

// cache entries

session::Result sample_result()
{
    session::Result result;
    result.ok = true;
    result.traces = {{"v(out)", 0.35, {{123.456789, 1}, {345.678912, -1}}, {{0.0, 0.35}, {0.35, 0.7}, {0.001, 0.35}}}};
    result.integrals = {{0.0, -0.81234, 0.01234}};
    result.levels = {{0.0, 0.7, 0.0}};
    result.points = 4321;
    result.max_step = 1;
    result.seconds = 0.25;
    result.worker = 0;
    result.key = "0a1b2c3d4e5f60718293a4b5c6d7e8f9";
    return result;
}

std::string changed_digit(const std::string& text, const std::string& field)
{
    // the last digit of the field's number, so the entry still parses as JSON
    std::size_t at = text.find("\"" + field + "\":");
    if (at == std::string::npos)
        throw std::runtime_error("entry has no field " + field);
    std::size_t end = text.find_first_of(",}]", at);
    std::string changed = text;
    char& digit = changed[end - 1];
    digit = digit == '9' ? '8' : static_cast<char>(digit + 1);
    return changed;
}

TEST(CacheEntry, StoredResultLoadsBack)
{
    ScratchFolder folder;
    session::Cache cache(folder.path() / "cache");
    session::Result result = sample_result();
    cache.store(result.key, result);

    std::optional<session::Result> loaded = cache.load(result.key);
    ASSERT_TRUE(loaded.has_value());
    EXPECT_TRUE(loaded->from_cache);
    EXPECT_EQ(loaded->points, 4321);
    ASSERT_EQ(loaded->traces.size(), 1u);
    EXPECT_DOUBLE_EQ(loaded->traces[0].crossings[1].time, 345.678912);
    EXPECT_DOUBLE_EQ(loaded->integrals[0][1], -0.81234);
    EXPECT_FALSE(cache.load("ff" + result.key.substr(2)).has_value());
}

TEST(CacheEntry, TruncatedEntryIsDiscarded)
{
    ScratchFolder folder;
    session::Cache cache(folder.path() / "cache");
    session::Result result = sample_result();
    cache.store(result.key, result);
    fs::path entry = cache.entry(result.key);
    std::string text = slurp(entry);
    spill(entry, text.substr(0, text.size() / 2));

    EXPECT_FALSE(cache.load(result.key).has_value());
    EXPECT_FALSE(fs::exists(entry));
}

TEST(CacheEntry, ChangedFigureIsDiscarded)
{
    ScratchFolder folder;
    session::Cache cache(folder.path() / "cache");
    session::Result result = sample_result();
    cache.store(result.key, result);
    fs::path entry = cache.entry(result.key);
    std::string changed = changed_digit(slurp(entry), "points");
    ASSERT_NE(changed, slurp(entry));
    ASSERT_TRUE(nlohmann::json::accept(changed));
    spill(entry, changed);

    EXPECT_FALSE(cache.load(result.key).has_value());
    EXPECT_FALSE(fs::exists(entry));
}

TEST(CacheEntry, StoringAFailedRunThrows)
{
    ScratchFolder folder;
    session::Cache cache(folder.path() / "cache");
    session::Result result = sample_result();
    result.ok = false;
    result.failure = "Timestep too small";
    std::string message = error_of([&] { cache.store(result.key, result); });
    EXPECT_TRUE(contains(message, "never cached")) << message;
    EXPECT_FALSE(fs::exists(cache.entry(result.key)));
}

TEST(CacheEntry, DamagedEntryIsRunAgain)
{
    ScratchFolder folder;
    session::PoolOptions options = pool(folder.path(), 1);
    session::Cache cache(folder.path() / "cache");
    std::vector<session::Job> jobs = {rc_job(2)};

    session::Result first = session::run_jobs(jobs, options).at(0);
    ASSERT_TRUE(first.ok) << first.failure;
    EXPECT_FALSE(first.from_cache);
    fs::path entry = cache.entry(first.key);
    ASSERT_TRUE(fs::exists(entry));

    // half an entry
    std::string text = slurp(entry);
    spill(entry, text.substr(0, text.size() / 2));
    session::Result after_truncation = session::run_jobs(jobs, options).at(0);
    ASSERT_TRUE(after_truncation.ok) << after_truncation.failure;
    EXPECT_FALSE(after_truncation.from_cache);
    EXPECT_EQ(after_truncation.key, first.key);
    EXPECT_DOUBLE_EQ(measured_delay(after_truncation), measured_delay(first));
    ASSERT_TRUE(cache.load(first.key).has_value());

    // one digit of a crossing time changed
    spill(entry, changed_digit(slurp(entry), "crossings"));
    session::Result after_change = session::run_jobs(jobs, options).at(0);
    ASSERT_TRUE(after_change.ok) << after_change.failure;
    EXPECT_FALSE(after_change.from_cache);
    EXPECT_DOUBLE_EQ(measured_delay(after_change), measured_delay(first));

    session::Result again = session::run_jobs(jobs, options).at(0);
    EXPECT_TRUE(again.from_cache);
}

TEST(CacheEntry, FailedRunLeavesNoEntry)
{
    ScratchFolder folder;
    session::Result result = session::run_jobs({failing_job()}, pool(folder.path(), 1)).at(0);
    ASSERT_FALSE(result.ok);
    ASSERT_FALSE(result.key.empty());
    EXPECT_FALSE(fs::exists(session::Cache(folder.path() / "cache").entry(result.key)));
    EXPECT_TRUE(cache_entries(folder.path()).empty());
}

// sessions through libngspice

TEST(Session, DeckErrorFailsNamingItsJob)
{
    ScratchFolder folder;
    session::Job element = failing_job();
    element.label = "rc with unknown subcircuit";
    element.deck = "* rc with unknown subcircuit\nvin in 0 1\nr1 in out 10k\nc1 out 0 1f\n"
                   "xbad in out nosuchcell\n.save v(in) v(out)\n.end\n";
    std::vector<session::Result> results =
        session::run_jobs({failing_job(), element, rc_job(1)}, pool(folder.path(), 1));
    ASSERT_EQ(results.size(), 3u);

    EXPECT_FALSE(results[0].ok);
    EXPECT_TRUE(contains(results[0].failure, "deck did not load")) << results[0].failure;
    EXPECT_TRUE(contains(results[0].failure, "rc with unknown model")) << results[0].failure;
    EXPECT_TRUE(contains(results[0].failure, results[0].key)) << results[0].failure;
    EXPECT_FALSE(results[0].retried);

    EXPECT_FALSE(results[1].ok);
    EXPECT_TRUE(contains(results[1].failure, "nosuchcell")) << results[1].failure;
    EXPECT_TRUE(contains(results[1].failure, "rc with unknown subcircuit")) << results[1].failure;
    EXPECT_FALSE(results[1].retried);

    // the same worker takes the next deck cleanly
    ASSERT_TRUE(results[2].ok) << results[2].failure;
    EXPECT_EQ(results[2].worker, results[0].worker);
    EXPECT_NEAR(measured_delay(results[2]), rc_delay(1), 0.01 * rc_delay(1));
}

TEST(Session, SingularMatrixFails)
{
    ScratchFolder folder;
    session::Job job = failing_job();
    job.label = "two sources on one node";
    job.deck = "* two sources on one node\nv1 out 0 1\nv2 out 0 2\nr1 out 0 1k\n.save v(out)\n.end\n";

    session::Result result = session::run_jobs({job}, pool(folder.path(), 1)).at(0);
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(result.retried);
    EXPECT_TRUE(contains(result.failure, "singular matrix")) << result.failure;
    EXPECT_TRUE(contains(result.failure, job.label)) << result.failure;
    EXPECT_TRUE(result.traces.empty());
}

TEST(Session, WorkerWithoutItsLibraryFailsToStart)
{
    ScratchFolder folder;
    session::PoolOptions options = pool(folder.path(), 1);
    options.osdi = folder.path() / "absent.osdi";
    std::string message = error_of([&] { session::run_jobs({rc_job(1)}, options); });
    EXPECT_TRUE(contains(message, "failed to start")) << message;
    EXPECT_TRUE(contains(message, "absent.osdi")) << message;
}

TEST(Session, TimestepTooSmallIsRepeatedOnceThenFails)
{
    ScratchFolder folder;
    session::Job job;
    job.label = "switching source";
    job.deck = session::read_deck(decks / "timestep_too_small.sp");
    job.step = 1;
    job.stop = 100;
    job.max_step = 1;
    job.watches = {{"v(n)", {0.5}}};

    session::Result result = session::run_jobs({job}, pool(folder.path(), 1)).at(0);
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(result.retried);
    EXPECT_NEAR(result.max_step, 0.97, 1e-12);
    EXPECT_TRUE(contains(result.failure, "switching source")) << result.failure;
    EXPECT_TRUE(contains(result.failure, "imestep too small")) << result.failure;

    session::KeyContext context = worker_context(folder.path() / "probe");
    std::string first_key = session::cache_key(job, 1, context);
    std::string second_key = session::cache_key(job, 0.97, context);
    EXPECT_NE(first_key, second_key);
    EXPECT_EQ(result.key, second_key);
    EXPECT_TRUE(contains(result.failure, second_key)) << result.failure;

    std::string log = slurp(folder.path() / "runs" / "w0" / "runs.log");
    EXPECT_EQ(count_of(log, "switching source max_step=1ps key=" + first_key + " failed"), 1) << log;
    EXPECT_EQ(count_of(log, "switching source max_step=0.97ps key=" + second_key + " failed"), 1) << log;
    EXPECT_EQ(count_of(log, "repeated at 0.97 times the maximum step"), 1) << log;
    EXPECT_EQ(count_of(log, "max_step="), 2) << log;
    EXPECT_TRUE(cache_entries(folder.path()).empty());
}

TEST(Session, PointLimitHaltsTheRun)
{
    ScratchFolder folder;
    session::Job job = rc_job(2);
    ASSERT_GT(job.stop, 150);
    job.point_limit = 50;

    session::Result result = session::run_jobs({job}, pool(folder.path(), 1)).at(0);
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(contains(result.failure, "limit of 50 accepted points")) << result.failure;
    EXPECT_TRUE(contains(result.failure, job.label)) << result.failure;
    EXPECT_FALSE(result.retried);
    EXPECT_GT(result.points, 50);
    EXPECT_LT(result.points, 60);
    EXPECT_TRUE(cache_entries(folder.path()).empty());
}

TEST(Session, HaltedRunLeavesNothingForTheNextRun)
{
    ScratchFolder halted_folder;
    ScratchFolder fresh_folder;
    session::Job limited = rc_job(2);
    limited.point_limit = 50;
    session::Job missing = rc_job(2);
    missing.watches.push_back({"v(nowhere)", {0.5}});
    session::Job full = rc_job(2);
    full.use_cache = false;

    std::vector<session::Result> after =
        session::run_jobs({limited, full, missing, full}, pool(halted_folder.path(), 1));
    session::Result fresh = session::run_jobs({full}, pool(fresh_folder.path(), 1)).at(0);
    ASSERT_FALSE(after[0].ok);
    ASSERT_FALSE(after[2].ok);
    ASSERT_TRUE(fresh.ok) << fresh.failure;
    for (std::size_t i : {1u, 3u}) {
        ASSERT_TRUE(after[i].ok) << after[i].failure;
        EXPECT_EQ(after[i].points, fresh.points) << i;
        EXPECT_NEAR(measured_delay(after[i]), measured_delay(fresh), 1e-9) << i;
        EXPECT_NEAR(after[i].trace("v(in)", 0.5).crossings[0].time, edge_start + edge_ramp / 2, 1e-6) << i;
    }
}

// stop rules

session::Job stopped_rc_job(std::vector<session::Count> counts)
{
    session::Job job = rc_job(2);
    job.use_cache = false;
    job.stops = {{counts, 5}};
    return job;
}

TEST(Session, StopRuleEndsTheRunAfterItsCrossings)
{
    ScratchFolder folder;
    session::Job full = rc_job(2);
    full.use_cache = false;
    session::Job stopped = stopped_rc_job({{"v(in)", 0.5, 1, 1}, {"v(out)", 0.5, 1, 1}});

    std::vector<session::Result> results = session::run_jobs({full, stopped, full}, pool(folder.path(), 1));
    for (const session::Result& result : results)
        ASSERT_TRUE(result.ok) << result.failure;
    EXPECT_FALSE(results[0].stopped_early);
    EXPECT_TRUE(results[1].stopped_early);
    EXPECT_LT(results[1].points, results[0].points);
    EXPECT_EQ(measured_delay(results[1]), measured_delay(results[0]));

    // the last kept sample lies within one step after the crossing plus the rule's 5 ps
    double crossing = results[1].trace("v(out)", 0.5).crossings[0].time;
    double end = results[1].trace("v(out)", 0.5).end_time;
    EXPECT_GE(end, crossing + 5 - full.max_step);
    EXPECT_LE(end, crossing + 5 + 1e-9);

    // a run after an early stop is the run of a fresh worker
    EXPECT_EQ(results[2].points, results[0].points);
    EXPECT_EQ(results[2].trace("v(out)", 0.5).end_time, results[0].trace("v(out)", 0.5).end_time);
}

TEST(Session, ErrorAfterAMetStopRuleIsNoFailure)
{
    // the deck's source fails from 42 ps on, a few steps after the stop rule has ended the run at about 39 ps, and
    // before the halt lands
    ScratchFolder folder;
    session::Job full = rc_job(2);
    full.deck = session::read_deck(decks / "rc_late_error.sp");
    full.use_cache = false;
    session::Job stopped = full;
    stopped.stops = {{{{"v(in)", 0.5, 1, 1}, {"v(out)", 0.5, 1, 1}}, 5}};

    std::vector<session::Result> results = session::run_jobs({full, stopped}, pool(folder.path(), 1));
    EXPECT_FALSE(results[0].ok) << "the whole run reaches the failing source";
    EXPECT_TRUE(contains(results[0].failure, "out of range")) << results[0].failure;
    ASSERT_TRUE(results[1].ok) << results[1].failure;
    EXPECT_TRUE(results[1].stopped_early);
    EXPECT_LT(results[1].trace("v(out)", 0.5).end_time, 42);
}

TEST(Session, StopRuleCountsInOrderAndInItsDirection)
{
    ScratchFolder folder;
    session::Job output_first = stopped_rc_job({{"v(out)", 0.5, 1, 1}, {"v(in)", 0.5, 1, 1}});
    session::Job falling = stopped_rc_job({{"v(in)", 0.5, 1, -1}});
    session::Job twice = stopped_rc_job({{"v(in)", 0.5, 2, 0}});
    session::Job either = stopped_rc_job({{"v(in)", 0.5, 1, 0}});

    std::vector<session::Result> results = session::run_jobs({output_first, falling, twice, either}, pool(folder.path(), 1));
    for (const session::Result& result : results)
        ASSERT_TRUE(result.ok) << result.failure;
    EXPECT_FALSE(results[0].stopped_early) << "the input crossed before the output, so the order is never met";
    EXPECT_FALSE(results[1].stopped_early) << "the input only rises";
    EXPECT_FALSE(results[2].stopped_early) << "the input crosses once";
    EXPECT_TRUE(results[3].stopped_early);
}

TEST(Session, StopRuleOnAnUnwatchedThresholdIsRefused)
{
    ScratchFolder folder;
    session::Job job = stopped_rc_job({{"v(out)", 0.25, 1, 0}});
    session::Job none = stopped_rc_job({});
    session::Job zero = stopped_rc_job({{"v(out)", 0.5, 0, 1}});
    session::Job sideways = stopped_rc_job({{"v(out)", 0.5, 1, 2}});
    std::vector<session::Result> results = session::run_jobs({job, none, zero, sideways}, pool(folder.path(), 1));
    EXPECT_FALSE(results[0].ok);
    EXPECT_TRUE(contains(results[0].failure, "does not watch")) << results[0].failure;
    EXPECT_FALSE(results[1].ok);
    EXPECT_TRUE(contains(results[1].failure, "needs crossing counts")) << results[1].failure;
    for (std::size_t i : {2u, 3u}) {
        EXPECT_FALSE(results[i].ok);
        EXPECT_TRUE(contains(results[i].failure, "needs one crossing or more")) << results[i].failure;
    }
}

TEST(Session, StopRulesSurviveTheWorkerProtocol)
{
    session::Job job = stopped_rc_job({{"v(in)", 0.5, 1, 1}, {"v(out)", 0.5, 2, -1}});
    session::Job read = session::job_from_json(session::to_json(job));
    ASSERT_EQ(read.stops.size(), 1u);
    ASSERT_EQ(read.stops[0].counts.size(), 2u);
    EXPECT_EQ(read.stops[0].counts[1].vector, "v(out)");
    EXPECT_EQ(read.stops[0].counts[1].crossings, 2);
    EXPECT_EQ(read.stops[0].counts[1].direction, -1);
    EXPECT_EQ(read.stops[0].after, 5);
}

// a pool keeps its workers from one call to the next
TEST(Session, PoolKeepsItsWorkersBetweenCalls)
{
    ScratchFolder folder;
    session::Pool kept(pool(folder.path(), 2));
    std::vector<session::Job> jobs = {rc_job(1), rc_job(3), rc_job(2)};
    for (session::Job& job : jobs)
        job.use_cache = false;
    std::vector<session::Result> first = kept.run(jobs);
    std::vector<session::Result> second = kept.run({jobs[1]});
    ASSERT_EQ(first.size(), 3u);
    ASSERT_EQ(second.size(), 1u);
    for (const session::Result& result : first)
        ASSERT_TRUE(result.ok) << result.failure;
    ASSERT_TRUE(second[0].ok) << second[0].failure;
    EXPECT_EQ(measured_delay(second[0]), measured_delay(first[1]));
    EXPECT_TRUE(kept.run({}).empty());
}

TEST(Session, UnsavedWatchFailsTheJob)
{
    ScratchFolder folder;
    session::Job job = rc_job(1);
    job.watches.push_back({"v(tap)", {0.25}});

    session::Result result = session::run_jobs({job}, pool(folder.path(), 1)).at(0);
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(contains(result.failure, "v(tap)")) << result.failure;
    EXPECT_TRUE(contains(result.failure, job.label)) << result.failure;
    EXPECT_TRUE(result.traces.empty());
}

TEST(Session, MissingWatchFailsTheJob)
{
    ScratchFolder folder;
    session::Job job = rc_job(1);
    job.watches.push_back({"v(nowhere)", {0.5}});
    session::Job integral = rc_job(1);
    integral.label = "rc with a missing integral";
    integral.integrals = {{"i(vnowhere)", {0, 50}}};

    std::vector<session::Result> results = session::run_jobs({job, integral}, pool(folder.path(), 1));
    EXPECT_FALSE(results[0].ok);
    EXPECT_TRUE(contains(results[0].failure, "v(nowhere)")) << results[0].failure;
    EXPECT_FALSE(results[1].ok);
    EXPECT_TRUE(contains(results[1].failure, "i(vnowhere)")) << results[1].failure;
}

TEST(Session, ResultsComeBackInJobOrder)
{
    ScratchFolder folder;
    std::vector<double> loads = {4, 1, 3, 0.5, 2, 1.5};
    std::vector<session::Job> jobs;
    for (double load : loads)
        jobs.push_back(rc_job(load));

    std::vector<session::Result> results = session::run_jobs(jobs, pool(folder.path(), 2));
    ASSERT_EQ(results.size(), loads.size());
    for (std::size_t i = 0; i < loads.size(); ++i) {
        ASSERT_TRUE(results[i].ok) << results[i].failure;
        EXPECT_NEAR(measured_delay(results[i]), rc_delay(loads[i]), 0.01 * rc_delay(loads[i])) << "load " << loads[i];
        EXPECT_GE(results[i].worker, 0);
        EXPECT_LT(results[i].worker, 2);
        EXPECT_FALSE(results[i].from_cache);
    }
}

TEST(Session, SecondSubmissionComesFromTheCache)
{
    ScratchFolder folder;
    std::vector<session::Job> jobs = {rc_job(1), rc_job(3)};
    std::vector<session::Result> first = session::run_jobs(jobs, pool(folder.path(), 2));
    std::vector<session::Result> second = session::run_jobs(jobs, pool(folder.path(), 2));

    for (std::size_t i = 0; i < jobs.size(); ++i) {
        ASSERT_TRUE(first[i].ok) << first[i].failure;
        ASSERT_TRUE(second[i].ok) << second[i].failure;
        EXPECT_FALSE(first[i].from_cache);
        EXPECT_TRUE(second[i].from_cache);
        EXPECT_EQ(second[i].key, first[i].key);
        EXPECT_EQ(second[i].points, first[i].points);
        EXPECT_EQ(measured_delay(second[i]), measured_delay(first[i]));
    }
    EXPECT_NE(first[0].key, first[1].key);
    EXPECT_EQ(cache_entries(folder.path()).size(), 2u);
}

TEST(Session, JobThatDoesNotAlterWhatItsDeckDeclaresIsRefused)
{
    ScratchFolder folder;
    session::Job none = rc_job(1);
    none.label = "rc without its alter";
    none.alters.clear();
    session::Job extra = rc_job(1);
    extra.label = "rc with an undeclared alter";
    extra.alters.push_back({"r1", "5k"});
    session::Job empty = rc_job(1);
    empty.label = "rc with an empty alter";
    empty.alters = {{"cload", ""}};

    std::vector<session::Result> results = session::run_jobs({none, extra, empty, rc_job(1)}, pool(folder.path(), 1));
    for (int i = 0; i < 3; ++i) {
        EXPECT_FALSE(results[i].ok) << i;
        EXPECT_FALSE(results[i].retried) << i;
    }
    EXPECT_TRUE(contains(results[0].failure, "must alter exactly what its deck declares: cload")) << results[0].failure;
    EXPECT_TRUE(contains(results[0].failure, "rc without its alter")) << results[0].failure;
    EXPECT_TRUE(contains(results[1].failure, "must alter exactly")) << results[1].failure;
    EXPECT_TRUE(contains(results[2].failure, "has no value")) << results[2].failure;
    ASSERT_TRUE(results[3].ok) << results[3].failure;
    EXPECT_NEAR(measured_delay(results[3]), rc_delay(1), 0.01 * rc_delay(1));
}

TEST(Session, EarlierAltersDoNotReachLaterRuns)
{
    ScratchFolder after_folder;
    ScratchFolder alone_folder;
    session::Job heavy = rc_job(2);
    session::Job light = rc_job(1);
    heavy.use_cache = false;
    light.use_cache = false;

    std::vector<session::Result> after = session::run_jobs({heavy, light}, pool(after_folder.path(), 1));
    std::vector<session::Result> alone = session::run_jobs({light}, pool(alone_folder.path(), 1));
    ASSERT_TRUE(after[0].ok) << after[0].failure;
    ASSERT_TRUE(after[1].ok) << after[1].failure;
    ASSERT_TRUE(alone[0].ok) << alone[0].failure;
    EXPECT_EQ(after[0].worker, after[1].worker);

    EXPECT_NEAR(measured_delay(after[0]), rc_delay(2), 0.01 * rc_delay(2));
    EXPECT_NEAR(measured_delay(after[1]), measured_delay(alone[0]), 1e-9);
    EXPECT_NEAR(measured_delay(after[1]), rc_delay(1), 0.01 * rc_delay(1));
    EXPECT_TRUE(cache_entries(after_folder.path()).empty());
}

// pulses of 40 ps every 100 ps, the line padded to the given length with zeros in the last time
std::string train_alter(std::size_t length, int& pulses)
{
    std::string vector = "[ 0 0";
    std::string last;
    pulses = 0;
    for (double start = 20.013;; start += 100) {
        char text[160];
        std::snprintf(text, sizeof text, " %.9ge-12 0 %.9ge-12 1 %.9ge-12 1 %.9ge-12 0", start, start + 1, start + 41, start + 42);
        if (std::string("alter @vin[pwl] = ").size() + vector.size() + std::strlen(text) + 2 + 40 > length)
            break;
        vector += text;
        ++pulses;
    }
    std::string line = "alter @vin[pwl] = " + vector + " ]";
    std::size_t at = vector.rfind("e-12");
    vector.insert(at, std::string(length - line.size(), '0'));
    if (vector.find('.', vector.rfind(' ', at)) == std::string::npos)
        throw std::runtime_error("last time of the train has no decimal point to pad");
    return vector + " ]";
}

session::Job train_job(std::size_t length, int& pulses)
{
    session::Job job;
    job.label = "rc train of " + std::to_string(length) + " characters";
    job.deck = session::read_deck(decks / "rc_train.sp");
    job.alters = {{"@vin[pwl]", train_alter(length, pulses)}};
    job.step = 1;
    job.stop = 100.0 * pulses + 200;
    job.max_step = 1;
    job.watches = {{"v(in)", {0.5}}};
    job.use_cache = false;
    return job;
}

TEST(Session, AlterPastTheCommandLimitFails)
{
    ScratchFolder folder;
    int at_limit = 0;
    int past_limit = 0;
    session::Job fits = train_job(session::command_limit, at_limit);
    session::Job long_one = train_job(session::command_limit + 1, past_limit);
    ASSERT_EQ(("alter @vin[pwl] = " + fits.alters[0].second).size(), session::command_limit);
    ASSERT_EQ(("alter @vin[pwl] = " + long_one.alters[0].second).size(), session::command_limit + 1);

    std::vector<session::Result> results = session::run_jobs({fits, long_one}, pool(folder.path(), 1));
    ASSERT_TRUE(results[0].ok) << results[0].failure;
    EXPECT_EQ(results[0].trace("v(in)", 0.5).crossings.size(), 2u * static_cast<std::size_t>(at_limit));
    EXPECT_FALSE(results[1].ok);
    EXPECT_TRUE(contains(results[1].failure, "past libngspice's 1023")) << results[1].failure;
}

// runs other than transients

constexpr double pi = 3.14159265358979323846;

session::Job divider_job(const std::string& analysis)
{
    session::Job job;
    job.label = "divider " + analysis;
    job.deck = session::read_deck(decks / "divider.sp");
    job.alters = {{"vin", "2"}};
    job.analysis = analysis;
    job.records = {"v(in)", "v(mid)", "i(vin)"};
    return job;
}

TEST(Session, OperatingPointReturnsItsRecords)
{
    ScratchFolder folder;
    session::Result result = session::run_jobs({divider_job("op")}, pool(folder.path(), 1)).at(0);
    ASSERT_TRUE(result.ok) << result.failure;
    ASSERT_EQ(result.records.size(), 3u);

    for (const session::Record& record : result.records) {
        EXPECT_EQ(record.real.size(), 1u) << record.vector;
        EXPECT_EQ(record.imaginary.size(), 1u) << record.vector;
    }
    EXPECT_NEAR(result.record("v(in)").real.at(0), 2, 1e-9);
    EXPECT_NEAR(result.record("v(mid)").real.at(0), 0.5, 1e-9);
    EXPECT_NEAR(result.record("i(vin)").real.at(0), -0.5e-3, 1e-12);
}

TEST(Session, DcSweepReturnsOneSamplePerPointInOrder)
{
    ScratchFolder folder;
    session::Result result = session::run_jobs({divider_job("dc vin 0 1 0.25")}, pool(folder.path(), 1)).at(0);
    ASSERT_TRUE(result.ok) << result.failure;

    const session::Record& input = result.record("v(in)");
    const session::Record& middle = result.record("v(mid)");
    ASSERT_EQ(input.real.size(), 5u);
    ASSERT_EQ(middle.real.size(), 5u);
    for (std::size_t i = 0; i < 5; ++i) {
        EXPECT_NEAR(input.real[i], 0.25 * i, 1e-9) << i;
        EXPECT_NEAR(middle.real[i], 0.0625 * i, 1e-9) << i;
    }
}

TEST(Session, AcRunReturnsTheCapacitorCurrent)
{
    ScratchFolder folder;
    session::Job job = divider_job("ac lin 1 1meg 1meg");
    job.records = {"i(vsense)"};
    session::Result result = session::run_jobs({job}, pool(folder.path(), 1)).at(0);
    ASSERT_TRUE(result.ok) << result.failure;

    const session::Record& current = result.record("i(vsense)");
    ASSERT_EQ(current.imaginary.size(), 1u);
    double expected = 2 * pi * 1e6 * 1e-12;
    EXPECT_NEAR(current.imaginary[0], expected, 1e-3 * expected);
    EXPECT_NEAR(current.real[0], 0, 1e-3 * expected);
}

TEST(Session, NonTransientJobWithTransientMeasuresIsRefused)
{
    ScratchFolder folder;
    session::Job watched = divider_job("op");
    watched.label = "divider op with a watch";
    watched.watches = {{"v(mid)", {0.25}}};
    session::Job integrated = divider_job("dc vin 0 1 0.25");
    integrated.label = "divider dc with an integral";
    integrated.integrals = {{"i(vin)", {0, 1}}};
    session::Job noise = divider_job("noise v(mid) vin lin 1 1meg 1meg");
    noise.label = "divider noise";

    std::vector<session::Result> results =
        session::run_jobs({watched, integrated, noise, divider_job("op")}, pool(folder.path(), 1));
    std::vector<std::string> labels = {watched.label, integrated.label, noise.label};
    for (std::size_t i = 0; i < labels.size(); ++i) {
        EXPECT_FALSE(results[i].ok) << i;
        EXPECT_FALSE(results[i].retried) << i;
        EXPECT_TRUE(contains(results[i].failure, labels[i] + ":")) << results[i].failure;
    }
    EXPECT_TRUE(contains(results[0].failure, "need a transient run")) << results[0].failure;
    EXPECT_TRUE(contains(results[1].failure, "need a transient run")) << results[1].failure;
    EXPECT_TRUE(contains(results[2].failure, "is not dc, ac or op")) << results[2].failure;
    ASSERT_TRUE(results[3].ok) << results[3].failure;
    EXPECT_EQ(cache_entries(folder.path()).size(), 1u);
}

TEST(Session, FailedDcRunIsNotRepeated)
{
    ScratchFolder folder;
    session::Job job;
    job.label = "two sources swept";
    job.deck = session::read_deck(decks / "shorted_sources.sp");
    job.alters = {{"v1", "1"}};
    job.analysis = "dc v1 0 1 0.5";
    job.records = {"v(out)"};
    job.max_step = 1;

    session::Result result = session::run_jobs({job}, pool(folder.path(), 1)).at(0);
    EXPECT_FALSE(result.ok);
    EXPECT_FALSE(result.retried);
    EXPECT_TRUE(contains(result.failure, "two sources swept")) << result.failure;
    EXPECT_TRUE(contains(result.failure, "singular matrix")) << result.failure;

    std::string log = slurp(folder.path() / "runs" / "w0" / "runs.log");
    EXPECT_EQ(count_of(log, " key="), 1) << log;
    EXPECT_EQ(count_of(log, "repeated at 0.97"), 0) << log;
    EXPECT_TRUE(cache_entries(folder.path()).empty());
}

TEST(Session, MissingRecordFailsTheJob)
{
    ScratchFolder folder;
    session::Job absent = divider_job("op");
    absent.label = "divider op with an absent record";
    absent.records.push_back("v(nowhere)");
    session::Job unsaved = divider_job("op");
    unsaved.label = "divider op with an unsaved record";
    unsaved.records.push_back("v(top)");

    std::vector<session::Result> results = session::run_jobs({absent, unsaved}, pool(folder.path(), 1));
    EXPECT_FALSE(results[0].ok);
    EXPECT_TRUE(contains(results[0].failure, "v(nowhere)")) << results[0].failure;
    EXPECT_TRUE(contains(results[0].failure, absent.label)) << results[0].failure;
    EXPECT_FALSE(results[1].ok);
    EXPECT_TRUE(contains(results[1].failure, "v(top)")) << results[1].failure;
    EXPECT_TRUE(results[0].records.empty());
    EXPECT_TRUE(cache_entries(folder.path()).empty());
}

TEST(CacheKey, AnalysisAndRecordsAreInTheKey)
{
    session::Job op = divider_job("op");
    std::string base = session::cache_key(op, 1, fixed_context);
    EXPECT_EQ(base, session::cache_key(divider_job("op"), 1, fixed_context));

    session::Job swept = op;
    swept.analysis = "dc vin 0 1 0.25";
    EXPECT_NE(base, session::cache_key(swept, 1, fixed_context));

    session::Job fewer = op;
    fewer.records.pop_back();
    EXPECT_NE(base, session::cache_key(fewer, 1, fixed_context));

    session::Job transient = rc_job(1);
    session::Job recorded = transient;
    recorded.records = {"v(out)"};
    EXPECT_NE(session::cache_key(transient, 1, fixed_context), session::cache_key(recorded, 1, fixed_context));
}

TEST(Session, JobWithOtherRecordsIsNotServedFromTheCache)
{
    ScratchFolder folder;
    session::Job fewer = divider_job("op");
    fewer.records = {"v(mid)"};
    session::Job more = divider_job("op");

    session::Result first = session::run_jobs({fewer}, pool(folder.path(), 1)).at(0);
    session::Result second = session::run_jobs({more}, pool(folder.path(), 1)).at(0);
    ASSERT_TRUE(first.ok) << first.failure;
    ASSERT_TRUE(second.ok) << second.failure;
    EXPECT_FALSE(second.from_cache);
    EXPECT_NE(first.key, second.key);
    EXPECT_NEAR(second.record("i(vin)").real.at(0), -0.5e-3, 1e-12);
}

}

TEST(Trace, FirstAndLastCrossingInAWindowAndDirection)
{
    session::Trace trace;
    trace.crossings = {{10.0, 1}, {20.0, -1}, {30.0, 1}};
    ASSERT_NE(trace.first(1, 10.0, 40.0), nullptr);
    EXPECT_DOUBLE_EQ(trace.first(1, 10.0, 40.0)->time, 10.0);
    EXPECT_DOUBLE_EQ(trace.first(1, 10.5, 40.0)->time, 30.0);
    EXPECT_DOUBLE_EQ(trace.first(-1, 0.0, 40.0)->time, 20.0);
    EXPECT_EQ(trace.first(1, 11.0, 30.0), nullptr);
    EXPECT_EQ(trace.first(-1, 21.0, 40.0), nullptr);

    EXPECT_DOUBLE_EQ(trace.last(1, 0.0, 40.0)->time, 30.0);
    EXPECT_DOUBLE_EQ(trace.last(1, 0.0, 30.0)->time, 10.0);
    EXPECT_DOUBLE_EQ(trace.last(-1, 0.0, 40.0)->time, 20.0);
    EXPECT_EQ(trace.last(1, 11.0, 30.0), nullptr);
}
