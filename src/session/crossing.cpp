#include "session/crossing.h"

#include <cmath>
#include <sstream>

#include "error.h"

namespace cuvol::session {

namespace {

void check_sample(long samples, double last_time, double time, double value)
{
    if (!std::isfinite(time) || !std::isfinite(value)) {
        std::ostringstream message;
        message << "waveform sample " << samples << " is not a number (time " << time << ", value " << value << ")";
        throw Error(message.str());
    }
    if (samples > 0 && time <= last_time) {
        std::ostringstream message;
        message << "waveform time does not increase at sample " << samples << " (" << last_time << " then " << time << ")";
        throw Error(message.str());
    }
}

}

CrossingDetector::CrossingDetector(double threshold) : threshold_(threshold)
{
    if (!std::isfinite(threshold))
        throw Error("crossing threshold is not a number");
}

void CrossingDetector::add(double time, double value)
{
    check_sample(samples_, last_time_, time, value);

    if (samples_ == 0)
        segments_.push_back({value, value, time, time});

    auto cross = [&](double at, int direction) {
        crossings_.push_back({at, direction});
        segments_.push_back({value, value, time, time});
    };

    if (value == threshold_) {
        if (!at_threshold_) {
            at_threshold_ = true;
            touch_time_ = time;
        }
    } else {
        int side = value > threshold_ ? 1 : -1;
        if (side_ == 0) {
            side_ = side;
        } else if (at_threshold_) {
            // a sample on the threshold counts only when the waveform leaves on the other side
            if (side != side_) {
                cross(touch_time_, side);
                side_ = side;
            }
        } else if (side != side_) {
            double at = last_time_ + (threshold_ - last_value_) * (time - last_time_) / (value - last_value_);
            cross(at, side);
            side_ = side;
        }
        at_threshold_ = false;
    }

    Segment& segment = segments_.back();
    if (value < segment.minimum) {
        segment.minimum = value;
        segment.minimum_time = time;
    }
    if (value > segment.maximum) {
        segment.maximum = value;
        segment.maximum_time = time;
    }

    last_time_ = time;
    last_value_ = value;
    ++samples_;
}

void CrossingDetector::finish() const
{
    if (samples_ == 0)
        throw Error("empty waveform");
}

Integrator::Integrator(std::vector<double> marks) : marks_(std::move(marks))
{
    for (std::size_t i = 0; i < marks_.size(); ++i) {
        if (!std::isfinite(marks_[i]) || (i > 0 && marks_[i] <= marks_[i - 1]))
            throw Error("integral marks must be finite and increasing");
    }
}

void Integrator::add(double time, double value)
{
    check_sample(samples_, last_time_, time, value);

    if (samples_ > 0) {
        double slope = (value - last_value_) / (time - last_time_);
        while (next_ < marks_.size() && marks_[next_] <= time) {
            double mark = std::max(marks_[next_], last_time_);
            double span = mark - last_time_;
            values_.push_back(total_ + span * (last_value_ + 0.5 * slope * span));
            levels_.push_back(last_value_ + slope * span);
            ++next_;
        }
        total_ += 0.5 * (value + last_value_) * (time - last_time_);
    } else {
        while (next_ < marks_.size() && marks_[next_] <= time) {
            if (marks_[next_] < time)
                throw Error("integral mark lies before the first sample");
            values_.push_back(0);
            levels_.push_back(value);
            ++next_;
        }
    }

    last_time_ = time;
    last_value_ = value;
    ++samples_;
}

std::vector<double> Integrator::finish() const
{
    if (samples_ == 0)
        throw Error("empty waveform");
    if (next_ < marks_.size()) {
        std::ostringstream message;
        message << "integral mark " << marks_[next_] << " lies after the last sample at " << last_time_;
        throw Error(message.str());
    }
    return values_;
}

}
