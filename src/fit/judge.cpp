#include "fit/judge.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include "error.h"

namespace cuvol::fit {

namespace {

constexpr double infinite = std::numeric_limits<double>::infinity();

}

HeldOut held_out_error(const Channel& channel, const Direct& rise, const Direct& fall)
{
    HeldOut worst;
    bool any = false;
    for (int direction : {rising, falling}) {
        const Direct& direct = direction > 0 ? rise : fall;
        for (const TrainingPoint& point : direct.held_out) {
            if (!std::isfinite(point.time) || !std::isfinite(point.delay))
                throw Error("a held-out point is not a finite number");
            any = true;
            std::optional<double> model = channel.delay(direction, point.time);

            // a pulse that the transistors pass and the channel cancels is a miss of no finite size
            double error = model && std::isfinite(*model) ? std::abs(*model - point.delay) : infinite;
            double ratio = error / delay_bound(point.delay);
            if (ratio > worst.ratio || worst.direction == 0) {
                worst.ratio = ratio;
                worst.error = error;
                worst.bound = delay_bound(point.delay);
                worst.time = point.time;
                worst.direction = direction;
            }
        }
    }
    if (!any)
        throw Error("no held-out point to judge the channel on");
    return worst;
}

Residual involution_residual(const Channel& channel, int direction, double from, double to, int samples)
{
    if (!(to > from) || samples < 2 || !std::isfinite(from) || !std::isfinite(to))
        throw Error("the involution residual needs a range of T and two samples at least");
    Residual residual;
    int judged = 0;
    for (int i = 0; i < samples; ++i) {
        // denser near the edge, where the function bends
        double share = static_cast<double>(i) / (samples - 1);
        double time = from + (to - from) * share * share;
        // the formula without its cancellation rule, since the way back always lands on a cancelled T
        std::optional<double> delay = channel.delay_function(direction, time);
        // where the delay has settled to a micro-picosecond the way back inverts a flat function and returns
        // only rounding, so such T are skipped with the cancelled ones
        if (!delay || std::abs(*delay - channel.settled(direction)) < 1e-6) {
            ++residual.skipped;
            continue;
        }
        ++judged;
        std::optional<double> back = channel.delay_function(-direction, -*delay);
        double miss = back ? std::abs(-*back - time) : infinite;
        residual.worst = std::max(residual.worst, miss);
    }
    if (judged == 0)
        residual.worst = infinite;
    return residual;
}

double fixed_point_residual(double delay_pure, double rise_edge, double fall_edge)
{
    return std::max(std::abs(rise_edge + delay_pure), std::abs(fall_edge + delay_pure));
}

Figures judge_channel(const Channel& channel, const Direct& rise, const Direct& fall)
{
    Figures figures;
    figures.held_out = held_out_error(channel, rise, fall);

    for (int direction : {rising, falling}) {
        const Direct& direct = direction > 0 ? rise : fall;
        double error = std::abs(channel.settled(direction) - direct.settled);
        double ratio = error / delay_bound(direct.settled);
        if (ratio > figures.settled_ratio || figures.settled_bound == 0) {
            figures.settled_ratio = ratio;
            figures.settled_error = error;
            figures.settled_bound = delay_bound(direct.settled);
        }

        Residual residual = involution_residual(channel, direction, direct.edge_time, direct.settled_time, involution_samples);
        figures.involution = std::max(figures.involution, residual.worst);
        figures.involution_skipped += residual.skipped;
    }
    figures.fixed_point = fixed_point_residual(channel.delay_pure(), rise.edge_time, fall.edge_time);
    return figures;
}

bool passes(const Figures& figures)
{
    return figures.held_out.ratio <= 1 && figures.settled_ratio <= 1 && figures.involution <= involution_bound &&
           figures.fixed_point <= fixed_point_bound;
}

}
