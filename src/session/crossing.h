#pragma once

#include <vector>

#include "session/job.h"

namespace cuvol::session {

class CrossingDetector {
public:
    explicit CrossingDetector(double threshold);

    void add(double time, double value);
    void finish() const;

    double threshold() const { return threshold_; }
    long samples() const { return samples_; }
    double end_time() const { return last_time_; }
    double end_value() const { return last_value_; }
    const std::vector<Crossing>& crossings() const { return crossings_; }
    const std::vector<Segment>& segments() const { return segments_; }

private:
    double threshold_;
    long samples_ = 0;
    double last_time_ = 0;
    double last_value_ = 0;
    int side_ = 0;
    bool at_threshold_ = false;
    double touch_time_ = 0;
    std::vector<Crossing> crossings_;
    std::vector<Segment> segments_;
};

class Integrator {
public:
    explicit Integrator(std::vector<double> marks);

    void add(double time, double value);
    std::vector<double> finish() const;
    const std::vector<double>& levels() const { return levels_; }

private:
    std::vector<double> marks_;
    std::vector<double> values_;
    std::vector<double> levels_;
    long samples_ = 0;
    double last_time_ = 0;
    double last_value_ = 0;
    double total_ = 0;
    std::size_t next_ = 0;
};

}
