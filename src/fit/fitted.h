#pragma once

#include <vector>

#include <boost/math/interpolators/pchip.hpp>

#include "fit/channel.h"

namespace cuvol::fit {

// progress levels of the constructed waveforms, shared by every condition so that the reader can blend them:
// 200 levels from 1/2 upward, the half below 1/2 being a straight line from the start of the switch
extern const std::vector<double> fitted_levels;

// a delay function through (-delta_p, delta_p) and the training points: Fritsch-Carlson monotone cubic pieces,
// each point held at the running maximum and at most the settled delay, and the settled delay from the last
// point on
class MonotoneDelay {
public:
    MonotoneDelay(double delay_pure, const std::vector<TrainingPoint>& points, double settled);

    double operator()(double time) const;
    // the least T at which the function reaches the delay
    double time_of(double delay) const;

    const std::vector<double>& times() const { return times_; }
    const std::vector<double>& delays() const { return delays_; }

private:
    using Interpolant = boost::math::interpolators::pchip<std::vector<double>>;

    MonotoneDelay(std::pair<std::vector<double>, std::vector<double>> knots);

    std::vector<double> times_;
    std::vector<double> delays_;
    Interpolant interpolant_;
};

// the earlier of the two measured edges is the channel's fixed point, so in measured T the channel passes every
// pulse that the gate passes in either direction
double fitted_delay_pure(double rise_edge, double fall_edge);

struct FittedFit : FitResult {
    double delay_pure = 0;
    Waveform rise;
    Waveform fall;
};

FittedFit fit_fitted(const DirectionData& rise, const DirectionData& fall);

}
