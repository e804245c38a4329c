#include "fit/fitted.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "error.h"
#include "text.h"

namespace cuvol::fit {

namespace {

std::string text(double value) { return format("%g", value); }

std::vector<double> make_levels()
{
    std::vector<double> levels;
    for (int k = 0; k < 200; ++k)
        levels.push_back(0.5 + k / 400.0);
    return levels;
}

using Knots = std::pair<std::vector<double>, std::vector<double>>;

Knots knots_of(double delay_pure, const std::vector<TrainingPoint>& points, double settled)
{
    if (!std::isfinite(delay_pure) || !std::isfinite(settled))
        throw Error("the pure delay " + text(delay_pure) + " or the settled delay " + text(settled) + " is not finite");
    if (!(settled > delay_pure))
        throw Error("the settled delay " + text(settled) + " is not after the pure delay " + text(delay_pure));
    // Boost's pchip takes four knots at least: the anchor and three points
    if (points.size() < 3)
        throw Error("needs 3 training points at least, has " + std::to_string(points.size()));

    std::vector<TrainingPoint> sorted = points;
    for (const TrainingPoint& point : sorted) {
        if (!std::isfinite(point.time) || !std::isfinite(point.delay))
            throw Error("training point (" + text(point.time) + ", " + text(point.delay) + ") is not finite");
        if (!(point.time > -delay_pure))
            throw Error("training point at T " + text(point.time) + " is not after the edge -delta_p " +
                        text(-delay_pure));
    }
    std::sort(sorted.begin(), sorted.end(),
              [](const TrainingPoint& a, const TrainingPoint& b) { return a.time < b.time; });

    Knots knots{{-delay_pure}, {delay_pure}};
    for (const TrainingPoint& point : sorted) {
        if (!(point.time > knots.first.back()))
            throw Error("two training points share T " + text(point.time));
        knots.first.push_back(point.time);
        knots.second.push_back(std::min(std::max(point.delay, knots.second.back()), settled));
    }

    // the last point is where the placement found the delay settled within 0.05 ps; taking it at the settled
    // delay keeps the function continuous where it ends
    knots.second.back() = settled;
    return knots;
}

}

const std::vector<double> fitted_levels = make_levels();

MonotoneDelay::MonotoneDelay(double delay_pure, const std::vector<TrainingPoint>& points, double settled)
    : MonotoneDelay(knots_of(delay_pure, points, settled))
{
}

MonotoneDelay::MonotoneDelay(Knots knots)
    : times_(knots.first), delays_(knots.second), interpolant_(std::move(knots.first), std::move(knots.second))
{
}

double MonotoneDelay::operator()(double time) const
{
    if (!(time >= times_.front()))
        throw Error("T " + text(time) + " lies before the edge " + text(times_.front()));
    if (time >= times_.back())
        return delays_.back();

    // rounding in the cubic can leave a flat piece by an ulp, so each piece is held between its knots
    std::size_t k = std::upper_bound(times_.begin(), times_.end(), time) - times_.begin() - 1;
    return std::clamp(interpolant_(time), delays_[k], delays_[k + 1]);
}

double MonotoneDelay::time_of(double delay) const
{
    if (!(delay >= delays_.front() && delay <= delays_.back()))
        throw Error("delay " + text(delay) + " lies outside " + text(delays_.front()) + " to " + text(delays_.back()));
    std::size_t k = std::lower_bound(delays_.begin(), delays_.end(), delay) - delays_.begin();
    if (k == 0)
        return times_.front();

    // the piece is monotone between its knots, so bisect for the least T that reaches the delay
    double low = times_[k - 1];
    double high = times_[k];
    for (int i = 0; i < 200 && high - low > 1e-13 * std::max(1.0, std::abs(high)); ++i) {
        double middle = 0.5 * (low + high);
        if ((*this)(middle) >= delay)
            high = middle;
        else
            low = middle;
    }
    return high;
}

double fitted_delay_pure(double rise_edge, double fall_edge)
{
    if (!std::isfinite(rise_edge) || !std::isfinite(fall_edge))
        throw Error("the fitted family needs the measured edge of both directions, has " + text(rise_edge) + " and " +
                    text(fall_edge));
    return -std::min(rise_edge, fall_edge);
}

FittedFit fit_fitted(const DirectionData& rise, const DirectionData& fall)
{
    FittedFit fit;
    try {
        fit.delay_pure = fitted_delay_pure(rise.edge_time, fall.edge_time);
        MonotoneDelay delay_rise(fit.delay_pure, rise.points, rise.settled);
        MonotoneDelay delay_fall(fit.delay_pure, fall.points, fall.settled);

        // each waveform's half above 1/2 follows from the other direction's delay function, by
        // d(x) = r(delta_p + a - delta_rise(x - delta_p - b)) and its mirror, with straight lower halves
        auto construct = [&](double settled, double other_settled, const MonotoneDelay& other) {
            Waveform waveform;
            waveform.levels = fitted_levels;
            for (double level : fitted_levels) {
                double reached = fit.delay_pure + (other_settled - fit.delay_pure) * (2 * level - 1);
                waveform.times.push_back(settled + fit.delay_pure + other.time_of(reached));
            }
            return waveform;
        };
        fit.rise = construct(rise.settled, fall.settled, delay_fall);
        fit.fall = construct(fall.settled, rise.settled, delay_rise);

        WaveformChannel channel(fit.rise, fit.fall, fit.delay_pure);
        for (int direction : {rising, falling}) {
            for (const TrainingPoint& point : (direction > 0 ? rise : fall).points) {
                std::optional<double> model = channel.delay(direction, point.time);
                if (!model)
                    throw Error(std::string("the constructed channel cancels the ") + (direction > 0 ? "rise" : "fall") +
                                " training point at T " + text(point.time));
                double error = std::abs(*model - point.delay);
                fit.worst_error = std::max(fit.worst_error, error);
                fit.worst_ratio = std::max(fit.worst_ratio, error / delay_bound(point.delay));
            }
        }
        fit.converged = true;
    } catch (const Error& failure) {
        fit.failure = failure.what();
    } catch (const std::domain_error& failure) {
        fit.failure = std::string("monotone interpolant: ") + failure.what();
    }
    return fit;
}

}
