#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <sstream>

#include "check/judge.h"
#include "check/own_checks.h"
#include "error.h"
#include "kit/kit.h"
#include "measure/config.h"
#include "measure/settled.h"
#include "write/points.h"
#include "support.h"

namespace {

using namespace cuvol;
using namespace cuvol::testing;
namespace fs = std::filesystem;

const fs::path source = CUVOL_SOURCE_DIR;
const fs::path pending_cases = source / "tests" / "cases" / "pending";

check::Item step_item(const std::string& key, double figure)
{
    check::Item item;
    item.key = key;
    item.figure = figure;
    item.bound = 0.05;
    item.unit = "ps";
    item.pass = figure <= item.bound;
    return item;
}

check::Pending no_rows()
{
    return check::Pending::parse("", "empty");
}

const std::string rise_key = "steps:settled/INVx2_ASAP7_75t_R/A/rise";
const std::string fall_key = "steps:settled/INVx2_ASAP7_75t_R/A/fall";

// judge

TEST(Judge, JustPastTheBoundMisses)
{
    std::ostringstream out;
    check::Verdict verdict = check::judge("cuvol check steps", {step_item(rise_key, 0.0501)}, no_rows(), out);
    EXPECT_FALSE(verdict.passed());
    EXPECT_EQ(verdict.misses, 1);
    EXPECT_TRUE(contains(out.str(), "0.0501 ps")) << out.str();
    EXPECT_TRUE(contains(out.str(), "0.05 ps")) << out.str();
    EXPECT_TRUE(contains(out.str(), "MISS")) << out.str();
    EXPECT_TRUE(contains(out.str(), "FAIL")) << out.str();
}

TEST(Judge, JustInsideTheBoundPasses)
{
    std::ostringstream out;
    check::Verdict verdict =
        check::judge("cuvol check steps", {step_item(rise_key, 0.0499), step_item(fall_key, 0.05)}, no_rows(), out);
    EXPECT_TRUE(verdict.passed()) << out.str();
    EXPECT_EQ(verdict.misses, 0);
    EXPECT_TRUE(contains(out.str(), "0.0499 ps")) << out.str();
    EXPECT_TRUE(contains(out.str(), rise_key)) << out.str();
    EXPECT_TRUE(contains(out.str(), fall_key)) << out.str();
    EXPECT_TRUE(contains(out.str(), "PASS")) << out.str();
}

TEST(Judge, UnlistedMissFails)
{
    std::ostringstream out;
    check::Pending pending = check::Pending::parse("workers:w1   second core shared\n", "rows");
    check::Verdict verdict =
        check::judge("cuvol check steps", {step_item(rise_key, 0.02), step_item(fall_key, 0.2)}, pending, out);
    EXPECT_FALSE(verdict.passed());
    EXPECT_EQ(verdict.misses, 1);
    EXPECT_EQ(verdict.listed_misses, 0);
    EXPECT_EQ(verdict.stale_rows, 0);
}

TEST(Judge, ListedMissPasses)
{
    std::ostringstream out;
    check::Pending pending = check::Pending::parse(fall_key + "   step shift under study\n", "rows");
    check::Verdict verdict =
        check::judge("cuvol check steps", {step_item(rise_key, 0.02), step_item(fall_key, 0.2)}, pending, out);
    EXPECT_TRUE(verdict.passed()) << out.str();
    EXPECT_EQ(verdict.misses, 0);
    EXPECT_EQ(verdict.listed_misses, 1);
    EXPECT_TRUE(contains(out.str(), "step shift under study")) << out.str();
}

TEST(Judge, ListedPassFailsAsStaleRow)
{
    std::ostringstream out;
    check::Pending pending = check::Pending::parse(rise_key + "   step shift under study\n", "rows");
    check::Verdict verdict = check::judge("cuvol check steps", {step_item(rise_key, 0.02)}, pending, out);
    EXPECT_FALSE(verdict.passed());
    EXPECT_EQ(verdict.stale_rows, 1);
    EXPECT_EQ(verdict.misses, 0);
    EXPECT_TRUE(contains(out.str(), "remove its row")) << out.str();
}

TEST(Judge, NoItemsFails)
{
    std::ostringstream out;
    check::Verdict verdict = check::judge("cuvol check steps", {}, no_rows(), out);
    EXPECT_FALSE(verdict.passed());
    EXPECT_TRUE(verdict.empty);
    EXPECT_TRUE(contains(out.str(), "nothing to judge")) << out.str();
}

TEST(Judge, KeyPatternsWithStars)
{
    EXPECT_TRUE(check::key_matches("steps:settled/*/rise", rise_key));
    EXPECT_FALSE(check::key_matches("steps:settled/*/rise", fall_key));
    EXPECT_TRUE(check::key_matches("steps:*", fall_key));
    EXPECT_FALSE(check::key_matches("workers:*", fall_key));
    EXPECT_TRUE(check::key_matches("*", "workers:w0"));
    EXPECT_TRUE(check::key_matches("workers:w0", "workers:w0"));
    EXPECT_FALSE(check::key_matches("workers:w0", "workers:w01"));
    EXPECT_FALSE(check::key_matches("workers:w01", "workers:w0"));
    EXPECT_TRUE(check::key_matches("*ab", "aab"));
    EXPECT_TRUE(check::key_matches("a*b*c", "axxbyybc"));
    EXPECT_FALSE(check::key_matches("a*b*c", "axxbyyb"));
    EXPECT_TRUE(check::key_matches("steps:**rise", rise_key));
}

TEST(Judge, StarRowCoversEveryMatchingItem)
{
    std::ostringstream out;
    check::Pending pending = check::Pending::read(pending_cases / "open_items");
    check::Verdict verdict =
        check::judge("cuvol check steps", {step_item(rise_key, 0.2), step_item(fall_key, 0.3)}, pending, out);
    EXPECT_TRUE(verdict.passed()) << out.str();
    EXPECT_EQ(verdict.listed_misses, 2);
}

// list of open items

TEST(Pending, ReadsRowsSkippingCommentsAndBlankLines)
{
    check::Pending pending = check::Pending::read(pending_cases / "open_items");
    ASSERT_EQ(pending.rows().size(), 2u);
    EXPECT_EQ(pending.rows()[0].first, "steps:settled/INVx2_ASAP7_75t_R/A/*");
    EXPECT_EQ(pending.rows()[0].second, "step shift under study");
    EXPECT_EQ(pending.rows()[1].first, "workers:w1");
    EXPECT_EQ(pending.rows()[1].second, "second core shared with the ci runner");

    ASSERT_NE(pending.reason("workers:w1"), nullptr);
    EXPECT_EQ(pending.reason("workers:w0"), nullptr);
    ASSERT_NE(pending.reason(fall_key), nullptr);
    EXPECT_EQ(*pending.reason(fall_key), "step shift under study");
}

TEST(Pending, RowWithoutReasonThrows)
{
    std::string message = error_of([] { check::Pending::read(pending_cases / "no_reason"); });
    EXPECT_TRUE(contains(message, "no_reason:3")) << message;
    EXPECT_TRUE(contains(message, "workers:w1")) << message;
}

TEST(Pending, KeyWithoutCheckThrows)
{
    std::string message = error_of([] { check::Pending::read(pending_cases / "no_colon"); });
    EXPECT_TRUE(contains(message, "no_colon:3")) << message;
    EXPECT_TRUE(contains(message, "workers/w1")) << message;
}

TEST(Pending, TimedPathRowIsRefused)
{
    std::string message = error_of([] {
        check::Pending::parse("paths:adder4  14% slow through the Miller bias\n", "list");
    });
    EXPECT_TRUE(contains(message, "paths:adder4")) << message;
    EXPECT_TRUE(contains(message, "never stand on the list")) << message;
}

TEST(Pending, ProjectListLoads)
{
    check::Pending pending = check::Pending::read(source / "signoff" / "pending");
    EXPECT_FALSE(pending.rows().empty());
    EXPECT_NE(pending.reason("brief:timed-paths"), nullptr);
}

TEST(Pending, ListedRowOfTheCheckWithoutItemIsReportedNotMeasured)
{
    check::Pending pending = check::Pending::parse("steps:settled/BUFx8_ASAP7_75t_R/*  not in this sample\n", "list");
    std::ostringstream out;
    check::Verdict verdict = check::judge("steps", {step_item(rise_key, 0.01)}, pending, out);
    EXPECT_TRUE(verdict.passed());
    EXPECT_TRUE(contains(out.str(), "not measured in this run")) << out.str();
}

TEST(Pending, MissingFileThrows)
{
    std::string message = error_of([] { check::Pending::read(pending_cases / "absent"); });
    EXPECT_TRUE(contains(message, "absent")) << message;
}

// worker times

check::WorkerTimes times(int workers, int jobs, double per_job)
{
    return {workers, jobs, jobs * per_job, per_job};
}

TEST(Workers, EachWorkerIsJudgedOnItsOwnRatio)
{
    check::WorkerTimes alone = times(1, 6, 1.0);
    std::vector<check::Item> items = check::worker_items(alone, {times(2, 6, 1.2), times(2, 6, 1.6)}, 1.5);
    ASSERT_EQ(items.size(), 2u);
    EXPECT_EQ(items[0].key, "workers:w0");
    EXPECT_EQ(items[1].key, "workers:w1");
    EXPECT_NEAR(items[0].figure, 1.2, 1e-12);
    EXPECT_NEAR(items[1].figure, 1.6, 1e-12);
    EXPECT_TRUE(items[0].pass);
    EXPECT_FALSE(items[1].pass);
    EXPECT_DOUBLE_EQ(items[1].bound, 1.5);

    std::vector<check::Item> swapped = check::worker_items(alone, {times(2, 6, 1.6), times(2, 6, 1.2)}, 1.5);
    ASSERT_EQ(swapped.size(), 2u);
    EXPECT_NEAR(swapped[0].figure, 1.6, 1e-12);
    EXPECT_NEAR(swapped[1].figure, 1.2, 1e-12);
    EXPECT_FALSE(swapped[0].pass);
    EXPECT_TRUE(swapped[1].pass);

    std::ostringstream out;
    check::Verdict verdict = check::judge("cuvol check workers", swapped, no_rows(), out);
    EXPECT_EQ(verdict.misses, 1);
    EXPECT_TRUE(contains(out.str(), "workers:w0")) << out.str();
}

TEST(Workers, RatioIsPerRunNotPerWorker)
{
    // the faster worker took more runs, so its total is the larger one
    check::WorkerTimes alone = times(1, 6, 0.5);
    std::vector<check::Item> items = check::worker_items(alone, {times(2, 8, 0.6), times(2, 4, 0.8)}, 1.5);
    ASSERT_EQ(items.size(), 2u);
    EXPECT_NEAR(items[0].figure, 1.2, 1e-12);
    EXPECT_NEAR(items[1].figure, 1.6, 1e-12);
    EXPECT_TRUE(items[0].pass);
    EXPECT_FALSE(items[1].pass);
}

TEST(Workers, JustPastAndJustInsideTheBound)
{
    check::WorkerTimes alone = times(1, 6, 1.0);
    std::vector<check::Item> items = check::worker_items(alone, {times(2, 6, 1.5001), times(2, 6, 1.4999)}, 1.5);
    EXPECT_FALSE(items[0].pass);
    EXPECT_TRUE(items[1].pass);
}

TEST(Workers, AloneWithoutRunsThrows)
{
    error_of([] { check::worker_items(times(1, 0, 0), {times(2, 6, 1.0)}, 1.5); });
}

TEST(Workers, TimeExcludesStartUpAndStaysInSeconds)
{
    ScratchFolder folder;
    measure::Config config = measure::read_config(source / "config" / "ci.toml");
    config.workers_runs = 4;
    measure::Setup setup;
    setup.location = kit::Location::from_environment();
    setup.kit = config.kit;
    setup.corner = config.corner;
    setup.root = source;
    setup.build = folder.path();
    setup.max_step = config.settled_max_step;

    std::vector<session::Job> jobs = check::worker_jobs(setup, config);
    ASSERT_EQ(jobs.size(), 4u);
    session::PoolOptions options;
    options.executable = CUVOL_EXECUTABLE;
    options.build = folder.path();
    options.osdi = kit::osdi_library(setup.location, setup.kit);

    auto started = std::chrono::steady_clock::now();
    std::vector<check::WorkerTimes> measured = check::time_workers(jobs, 1, options);
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    ASSERT_EQ(measured.size(), 1u);
    EXPECT_EQ(measured[0].workers, 1);
    EXPECT_EQ(measured[0].jobs, 4);
    EXPECT_NEAR(measured[0].per_job, measured[0].seconds / 4, 1e-12);
    EXPECT_GT(measured[0].seconds, 0.5 * wall) << "wall " << wall << " s";
    EXPECT_LT(measured[0].seconds, 1.0 * wall) << "wall " << wall << " s";
}

}

// worst crossing shift

namespace {

session::Trace trace_of(const std::string& vector, std::vector<session::Crossing> crossings)
{
    session::Trace trace;
    trace.vector = vector;
    trace.crossings = std::move(crossings);
    trace.segments.assign(trace.crossings.size() + 1, {});
    return trace;
}

}

TEST(StepShift, WorstPerDirectionInBothOrders)
{
    std::vector<session::Trace> coarse = {trace_of("v(out)", {{10.00, -1}, {50.00, 1}}),
                                          trace_of("v(out)", {{12.00, -1}, {53.00, 1}})};
    std::vector<session::Trace> fine_first = {trace_of("v(out)", {{10.03, -1}, {50.01, 1}}),
                                              trace_of("v(out)", {{12.01, -1}, {53.04, 1}})};
    std::vector<session::Trace> fine_second = {trace_of("v(out)", {{10.01, -1}, {50.04, 1}}),
                                               trace_of("v(out)", {{12.03, -1}, {53.01, 1}})};

    auto first = check::worst_shifts(coarse, fine_first, "case");
    EXPECT_NEAR(first.at(-1), 0.03, 1e-9);
    EXPECT_NEAR(first.at(1), 0.04, 1e-9);

    auto second = check::worst_shifts(coarse, fine_second, "case");
    EXPECT_NEAR(second.at(-1), 0.03, 1e-9);
    EXPECT_NEAR(second.at(1), 0.04, 1e-9);
}

TEST(StepShift, DifferentCrossingCountsThrow)
{
    std::vector<session::Trace> coarse = {trace_of("v(out)", {{10.0, -1}, {50.0, 1}})};
    std::vector<session::Trace> fine = {trace_of("v(out)", {{10.0, -1}})};
    EXPECT_THROW(check::worst_shifts(coarse, fine, "case"), Error);
    EXPECT_THROW(check::worst_shifts({}, {}, "case"), Error);
}

TEST(StepShift, DelayFunctionCheckWithoutItsPointsFails)
{
    ScratchFolder folder;
    measure::Setup setup = ci_setup(folder.path() / "build");
    measure::Config config = measure::read_config(std::filesystem::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    std::string message = error_of([&] { check::delay_step_items(setup, config, CUVOL_EXECUTABLE); });
    EXPECT_TRUE(contains(message, "cannot read")) << message;
    EXPECT_TRUE(contains(message, "pins/tt.json")) << message;

    // with the pin loads in place, the missing points file is named
    std::map<std::string, std::vector<measure::PinLoad>> pins = {{"INVx2_ASAP7_75t_R", {{"A", 0.808, 0.819, 1.17, 1.17, 5, 4, 9}}}};
    std::filesystem::create_directories(setup.build / "delayfn" / "pins");
    spill(setup.build / "delayfn" / "pins" / "tt.json", write::pin_loads_json(pins, config.corner, 10).dump());
    message = error_of([&] { check::delay_step_items(setup, config, CUVOL_EXECUTABLE); });
    EXPECT_TRUE(contains(message, "cannot read")) << message;
    EXPECT_TRUE(contains(message, "INVx2_ASAP7_75t_R.json")) << message;
}
