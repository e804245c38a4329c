#include "fit/channel.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <memory>
#include <sstream>

#include <Eigen/Dense>
#include <unsupported/Eigen/LevenbergMarquardt>
#include <unsupported/Eigen/NumericalDiff>

#include "error.h"

namespace cuvol::fit {
namespace {

const double infinity = std::numeric_limits<double>::infinity();
const double ln2 = std::log(2.0);

std::string text(double value)
{
    std::ostringstream out;
    out << value;
    return out.str();
}

const char* edge_name(int direction) { return direction > 0 ? "rise" : "fall"; }

// the way back from a settled delay lands on an inner time of zero less the rounding of a sum of delays, so
// a time that far below zero is taken as zero
double inside_domain(double inner)
{
    return inner < 0 && inner > -1e-9 ? 0.0 : inner;
}

// the delay of an output edge, cancelled unless it comes after the previous output crossing
std::optional<double> after_previous(std::optional<double> delay, double time)
{
    if (delay && time + *delay > 0)
        return delay;
    return std::nullopt;
}

// checks a measured settled waveform and returns the time of its level 1/2, interpolated
double half_time(const Waveform& waveform, const char* name)
{
    auto fail = [&](const std::string& why) { return Error(std::string(name) + " waveform: " + why); };
    const auto& levels = waveform.levels;
    const auto& times = waveform.times;
    if (levels.size() != times.size())
        throw fail(std::to_string(levels.size()) + " levels but " + std::to_string(times.size()) + " times");
    if (levels.size() < 3)
        throw fail("needs at least 3 points, has " + std::to_string(levels.size()));
    for (size_t i = 0; i < levels.size(); ++i) {
        if (!std::isfinite(levels[i]) || !std::isfinite(times[i]))
            throw fail("point " + std::to_string(i) + " is not finite");
        if (!(levels[i] > 0 && levels[i] < 1))
            throw fail("level " + text(levels[i]) + " is outside (0, 1)");
        if (i > 0 && !(levels[i] > levels[i - 1]))
            throw fail("levels are not strictly increasing at point " + std::to_string(i));
        if (i > 0 && !(times[i] > times[i - 1]))
            throw fail("times are not strictly increasing at point " + std::to_string(i));
    }
    if (!(levels.front() <= 0.5 && levels.back() > 0.5))
        throw fail("needs a level at or below 1/2 and one above it");
    size_t k = std::upper_bound(levels.begin(), levels.end(), 0.5) - levels.begin() - 1;
    return times[k] + (0.5 - levels[k]) * (times[k + 1] - times[k]) / (levels[k + 1] - levels[k]);
}

}

double delay_bound(double direct) { return std::max(0.05 * std::abs(direct), 2.0); }

// exponential channel

ExpChannel::ExpChannel(const ExpParameters& parameters) : parameters_(parameters)
{
    if (!(parameters.tau_rise > 0) || !std::isfinite(parameters.tau_rise))
        throw Error("exp channel: tau rise " + text(parameters.tau_rise) + " is not positive and finite");
    if (!(parameters.tau_fall > 0) || !std::isfinite(parameters.tau_fall))
        throw Error("exp channel: tau fall " + text(parameters.tau_fall) + " is not positive and finite");
    if (!std::isfinite(parameters.delay_pure))
        throw Error("exp channel: pure delay " + text(parameters.delay_pure) + " is not finite");
}

double ExpChannel::settled(int direction) const
{
    return parameters_.delay_pure + (direction > 0 ? parameters_.tau_rise : parameters_.tau_fall) * ln2;
}

std::optional<double> ExpChannel::delay_function(int direction, double time) const
{
    double tau = direction > 0 ? parameters_.tau_rise : parameters_.tau_fall;
    double other = direction > 0 ? parameters_.tau_fall : parameters_.tau_rise;
    double x = inside_domain(time + settled(-direction)) / other;
    if (!(x >= 0))
        return std::nullopt;
    return settled(direction) + tau * std::log1p(-std::exp(-x));
}

std::optional<double> ExpChannel::delay(int direction, double time) const
{
    return after_previous(delay_function(direction, time), time);
}

// channel from measured waveforms

WaveformChannel::WaveformChannel(const Waveform& rise, const Waveform& fall, double delay_pure)
    : delay_pure_(delay_pure)
{
    if (!std::isfinite(delay_pure))
        throw Error("waveform channel: pure delay " + text(delay_pure) + " is not finite");
    rise_ = shape(rise, "rise");
    fall_ = shape(fall, "fall");
}

WaveformChannel::Shape WaveformChannel::shape(const Waveform& waveform, const char* name) const
{
    double half = half_time(waveform, name);
    if (!(delay_pure_ < half))
        throw Error(std::string(name) + " waveform: pure delay " + text(delay_pure_) +
                    " is not before the time of level 1/2, " + text(half));
    const auto& levels = waveform.levels;
    const auto& times = waveform.times;
    size_t n = levels.size();
    Shape result;
    result.levels = {0};
    result.times = {0};
    // the switch starts at delay_pure; 1/2 is put in on its segment so the settled delay stays its measured time
    // even where the level below it falls before delay_pure
    for (size_t i = 0; i < n; ++i) {
        double time = times[i] - delay_pure_;
        if (time > 0) {
            result.levels.push_back(levels[i]);
            result.times.push_back(time);
        }
        if (i + 1 < n && levels[i] < 0.5 && levels[i + 1] > 0.5) {
            result.levels.push_back(0.5);
            result.times.push_back(half - delay_pure_);
        }
    }
    result.tail = (times[n - 1] - times[n - 2]) / std::log((1 - levels[n - 2]) / (1 - levels[n - 1]));
    return result;
}

WaveformChannel::Level WaveformChannel::level_at(const Shape& shape, double time)
{
    const auto& levels = shape.levels;
    const auto& times = shape.times;
    if (!(time > 0))
        return {0, 1};
    if (time >= times.back()) {
        double remaining = (1 - levels.back()) * std::exp(-(time - times.back()) / shape.tail);
        return {1 - remaining, remaining};
    }
    size_t i = std::upper_bound(times.begin(), times.end(), time) - times.begin();
    double progress = levels[i - 1] + (time - times[i - 1]) * (levels[i] - levels[i - 1]) / (times[i] - times[i - 1]);
    return {progress, 1 - progress};
}

double WaveformChannel::time_of(const Shape& shape, const Level& level)
{
    const auto& levels = shape.levels;
    const auto& times = shape.times;
    if (!(level.progress > 0))
        return 0;
    double last = 1 - levels.back();
    if (level.remaining < last) {
        if (!(level.remaining > 0))
            return infinity;
        return times.back() + shape.tail * std::log(last / level.remaining);
    }
    size_t i = std::upper_bound(levels.begin(), levels.end(), level.progress) - levels.begin();
    i = std::min(i, levels.size() - 1);
    return times[i - 1] + (level.progress - levels[i - 1]) * (times[i] - times[i - 1]) / (levels[i] - levels[i - 1]);
}

double WaveformChannel::progress(int direction, double time) const { return level_at(of(direction), time).progress; }

double WaveformChannel::time_at(int direction, double progress) const
{
    return time_of(of(direction), {progress, 1 - progress});
}

double WaveformChannel::settled(int direction) const { return delay_pure_ + time_of(of(direction), {0.5, 0.5}); }

std::optional<double> WaveformChannel::delay_function(int direction, double time) const
{
    double inner = inside_domain(time + settled(-direction));
    if (!(inner >= 0))
        return std::nullopt;
    Level other = level_at(of(-direction), inner);
    // the edge starts where the other one still has `remaining` to go: its progress is that remaining share
    double delay = settled(direction) - time_of(of(direction), {other.remaining, other.progress});
    if (!std::isfinite(delay))
        return std::nullopt;
    return delay;
}

std::optional<double> WaveformChannel::delay(int direction, double time) const
{
    return after_previous(delay_function(direction, time), time);
}

// fits

namespace {

struct Sample {
    int direction;
    double time;
    double delay;
    double bound;
    bool edge = false;
};

using Model = std::function<std::unique_ptr<Channel>(const Eigen::VectorXd&)>;

constexpr int rounds = 25;
constexpr double weight_floor = 1e-3;
// a measured point the model cancels, below its edge T = -delta_p where the delay is delta_p, counts as a delay
// falling off from delta_p with this slope against the depth below the edge, and a step of this many bounds more.
// Tried on synthetic fits: a step of 3 to 10 keeps the fit on the side where no point cancels; 100 or 1000
// throws Levenberg-Marquardt to tau -> 0 (a constant delay), and without a step the optimum sits just inside
constexpr double cancel_slope = 10;
constexpr double cancel_step = 10;

std::unique_ptr<Channel> build(const Model& model, const Eigen::VectorXd& x)
{
    try {
        return model(x);
    } catch (const Error&) {
        return nullptr;
    }
}

double residual(const Channel* channel, const Sample& sample)
{
    if (!channel)
        return 1e3;  // parameters the channel refuses, only ever a wild trial step: far off, so it is rejected
    if (sample.edge)
        return (sample.time + channel->delay_pure()) / sample.bound;
    if (auto delay = channel->delay(sample.direction, sample.time))
        return (*delay - sample.delay) / sample.bound;
    double depth = std::max(0.0, -(sample.time + channel->delay_pure()));
    return (channel->delay_pure() - cancel_slope * depth - sample.delay) / sample.bound - cancel_step;
}

struct Residuals : Eigen::DenseFunctor<double> {
    Residuals(const Model& model, const std::vector<Sample>& samples, const Eigen::VectorXd& scale, int inputs)
        : DenseFunctor<double>(inputs, int(samples.size())), model(&model), samples(&samples), scale(scale)
    {
    }

    int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& values) const
    {
        auto channel = build(*model, x);
        for (size_t i = 0; i < samples->size(); ++i)
            values[i] = scale[i] * residual(channel.get(), (*samples)[i]);
        return 0;
    }

    const Model* model;
    const std::vector<Sample>* samples;
    Eigen::VectorXd scale;
};

const char* status_name(Eigen::LevenbergMarquardtSpace::Status status)
{
    using namespace Eigen::LevenbergMarquardtSpace;
    switch (status) {
    case NotStarted: return "not started";
    case Running: return "running";
    case ImproperInputParameters: return "improper input parameters";
    case RelativeReductionTooSmall: return "relative reduction too small";
    case RelativeErrorTooSmall: return "relative error too small";
    case RelativeErrorAndReductionTooSmall: return "relative error and reduction too small";
    case CosinusTooSmall: return "cosinus too small";
    case TooManyFunctionEvaluation: return "too many function evaluations";
    case FtolTooSmall: return "ftol too small";
    case XtolTooSmall: return "xtol too small";
    case GtolTooSmall: return "gtol too small";
    case UserAsked: return "user asked";
    }
    return "unknown";
}

// the statuses Eigen reports with info() Success: a tolerance met, or no further progress possible at machine
// precision (6 to 8)
bool converged(Eigen::LevenbergMarquardtSpace::Status status)
{
    using namespace Eigen::LevenbergMarquardtSpace;
    return status == RelativeReductionTooSmall || status == RelativeErrorTooSmall ||
           status == RelativeErrorAndReductionTooSmall || status == CosinusTooSmall || status == FtolTooSmall ||
           status == XtolTooSmall || status == GtolTooSmall;
}

Eigen::VectorXd residuals_at(const Model& model, const std::vector<Sample>& samples, const Eigen::VectorXd& x)
{
    Eigen::VectorXd result(samples.size());
    Residuals(model, samples, Eigen::VectorXd::Ones(samples.size()), int(x.size()))(x, result);
    return result;
}

// worst ratio and error of the model at x; false where the model cancels a training point
bool measure_worst(const Model& model, const std::vector<Sample>& samples, const Eigen::VectorXd& x, FitResult& fit)
{
    auto channel = build(model, x);
    fit.worst_ratio = fit.worst_error = 0;
    for (const auto& sample : samples) {
        if (sample.edge) {
            if (channel)
                fit.worst_ratio = std::max(fit.worst_ratio, std::abs(sample.time + channel->delay_pure()) / sample.bound);
            continue;
        }
        auto delay = channel ? channel->delay(sample.direction, sample.time) : std::nullopt;
        if (!delay) {
            fit.worst_ratio = fit.worst_error = infinity;
            fit.failure = std::string("the fitted channel cancels the ") + edge_name(sample.direction) +
                          " training point at T = " + text(sample.time);
            return false;
        }
        fit.worst_error = std::max(fit.worst_error, std::abs(*delay - sample.delay));
        fit.worst_ratio = std::max(fit.worst_ratio, std::abs(*delay - sample.delay) / sample.bound);
    }
    return true;
}

// a failed fit keeps the worst ratio and error of where it stopped, for the report
Eigen::VectorXd stopped(const Model& model, const std::vector<Sample>& samples, const Eigen::VectorXd& x,
                        FitResult& fit, const std::string& failure)
{
    measure_worst(model, samples, x, fit);
    fit.failure = failure;
    return x;
}

// Levenberg-Marquardt in rounds of Lawson reweighting toward the worst point; returns the parameters of the round
// with the least worst residual, or on failure those where it stopped
Eigen::VectorXd solve(const Model& model, const std::vector<Sample>& samples, Eigen::VectorXd x, int limit,
                      FitResult& fit)
{
    using namespace Eigen::LevenbergMarquardtSpace;
    Eigen::VectorXd weights = Eigen::VectorXd::Ones(samples.size());
    Eigen::VectorXd best = x;
    double best_worst = infinity;
    for (int round = 1; round <= rounds; ++round) {
        Residuals residuals(model, samples, weights.cwiseSqrt(), int(x.size()));
        Eigen::NumericalDiff<Residuals, Eigen::Central> numeric(residuals);
        Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Residuals, Eigen::Central>> lm(numeric);
        lm.setMaxfev(100 * Eigen::Index(std::max(limit, 1)) * (x.size() + 1));
        Status status = lm.minimizeInit(x);
        int steps = 0;
        while ((status == NotStarted || status == Running) && steps < limit) {
            status = lm.minimizeOneStep(x);
            ++steps;
        }
        fit.iterations += steps;
        fit.rounds = round;
        if (status == NotStarted || status == Running)
            return stopped(model, samples, x, fit,
                           "round " + std::to_string(round) + ": Levenberg-Marquardt stopped at its limit of " +
                               std::to_string(limit) + " iterations");
        if (!converged(status))
            return stopped(model, samples, x, fit,
                           "round " + std::to_string(round) + ": Levenberg-Marquardt stopped with status " +
                               std::to_string(int(status)) + " (" + status_name(status) + ")");
        Eigen::VectorXd r = residuals_at(model, samples, x).cwiseAbs();
        double worst = r.maxCoeff();
        if (worst < best_worst) {
            best_worst = worst;
            best = x;
        }
        if (!(worst > 1e-12))
            break;
        weights = weights.cwiseProduct(r / worst);
        weights = (weights / weights.maxCoeff()).cwiseMax(weight_floor);
    }
    fit.converged = measure_worst(model, samples, best, fit);
    return best;
}

// training points of both directions, or a failure message
std::string collect(const DirectionData& rise, const DirectionData& fall, std::vector<Sample>& samples)
{
    for (int direction : {rising, falling}) {
        const DirectionData& data = direction > 0 ? rise : fall;
        std::string name = edge_name(direction);
        if (data.points.empty())
            return "no " + name + " training points";
        if (!std::isfinite(data.settled) || !std::isfinite(data.minimum))
            return name + ": settled or minimum delay is not finite";
        for (const auto& point : data.points) {
            if (!std::isfinite(point.time) || !std::isfinite(point.delay))
                return name + ": training point (" + text(point.time) + ", " + text(point.delay) + ") is not finite";
            samples.push_back({direction, point.time, point.delay, delay_bound(point.delay)});
        }

        // the measured edge holds the channel's fixed point T = -delta_p within its own bound
        if (std::isfinite(data.edge_time))
            samples.push_back({direction, data.edge_time, 0, fixed_point_bound, true});
    }
    return "";
}

double start_delay_pure(const DirectionData& rise, const DirectionData& fall) { return (rise.minimum + fall.minimum) / 2; }

}

ExpFit fit_exp(const DirectionData& rise, const DirectionData& fall, int limit)
{
    ExpFit fit;
    std::vector<Sample> samples;
    fit.failure = collect(rise, fall, samples);
    if (!fit.failure.empty())
        return fit;
    if (samples.size() < 3) {
        fit.failure = "3 parameters but only " + std::to_string(samples.size()) + " training points";
        return fit;
    }
    double delay_pure = start_delay_pure(rise, fall);
    Eigen::VectorXd x(3);
    for (int direction : {rising, falling}) {
        double settled = (direction > 0 ? rise : fall).settled;
        double tau = (settled - delay_pure) / ln2;
        if (!(tau > 0)) {
            fit.failure = std::string(edge_name(direction)) + ": settled delay " + text(settled) +
                          " is not after the starting pure delay " + text(delay_pure) +
                          " (mean of the least delays), so the starting tau " + text(tau) + " is not positive";
            return fit;
        }
        x[direction > 0 ? 0 : 1] = std::log(tau);
    }
    x[2] = delay_pure;
    Model model = [](const Eigen::VectorXd& v) {
        return std::make_unique<ExpChannel>(ExpParameters{std::exp(v[0]), std::exp(v[1]), v[2]});
    };
    x = solve(model, samples, x, limit, fit);
    fit.parameters = {std::exp(x[0]), std::exp(x[1]), x[2]};
    return fit;
}

WaveformFit fit_waveform(const Waveform& rise_shape, const Waveform& fall_shape, const DirectionData& rise,
                         const DirectionData& fall, int limit)
{
    WaveformFit fit;
    std::vector<Sample> samples;
    fit.failure = collect(rise, fall, samples);
    if (!fit.failure.empty())
        return fit;
    double half = 0;
    try {
        half = std::min(half_time(rise_shape, "rise"), half_time(fall_shape, "fall"));
    } catch (const Error& error) {
        fit.failure = error.what();
        return fit;
    }
    // delta_p = half - exp(x) stays before both 1/2 times; the start is clamped just before them
    double gap = std::max(half - start_delay_pure(rise, fall), 0.01 * std::max(std::abs(half), 1.0));
    Eigen::VectorXd x(1);
    x[0] = std::log(gap);
    Model model = [&](const Eigen::VectorXd& v) {
        return std::make_unique<WaveformChannel>(rise_shape, fall_shape, half - std::exp(v[0]));
    };
    x = solve(model, samples, x, limit, fit);
    fit.delay_pure = half - std::exp(x[0]);
    return fit;
}

}
