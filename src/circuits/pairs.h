#pragma once

#include <limits>
#include <optional>
#include <vector>

#include "session/job.h"

namespace cuvol::circuits {

// an input excursion that stays within this share of VDD of the threshold is a runt
constexpr double runt_share = 0.2;

struct GatePair {
    double input_time = 0;
    int input_direction = 0;
    // the input's extreme between this crossing and the next one, or the end of the run, in volts
    double peak = 0;
    bool runt = false;
    // T: from the gate's previous output crossing, none before the first
    double time = std::numeric_limits<double>::quiet_NaN();
    int output_direction = 0;
    double output_time = std::numeric_limits<double>::quiet_NaN();
    double delay = std::numeric_limits<double>::quiet_NaN();
    bool cancelled = false;
};

struct CancelledPulse {
    double first = 0;
    double second = 0;
    // +1 for a positive input pulse
    int direction = 0;
    double time = std::numeric_limits<double>::quiet_NaN();
    double peak = 0;
};

struct GatePairs {
    // every input crossing in order, the cancelled ones included
    std::vector<GatePair> pairs;
    std::vector<CancelledPulse> cancelled;
};

// sense: -1 for a negative-unate arc, +1 for a positive-unate one
GatePairs pair_crossings(const session::Trace& input, const std::vector<session::Crossing>& output, int sense,
                         double threshold, double vdd);

// what a gate's pairs are held against, per output direction (+1 rising)
class PairReference {
public:
    virtual ~PairReference() = default;

    // none where the reference cancels
    virtual std::optional<double> delay(int direction, double time) const = 0;
    // its cancellation edge in T
    virtual double edge(int direction) const = 0;
};

// the gate's own settled delays in the case
struct GateSettled {
    double rise = 0;
    double fall = 0;

    double of(int direction) const;
};

// pairs below this T are reported apart, in ps
constexpr double short_time = 5.0;

// two passed input crossings count as a kept pulse when the second comes within this many settled delays (of the
// first one's output direction) after the first one's output crossing
constexpr double pulse_span = 3.0;

struct ErrorFigures {
    int count = 0;
    // reference minus gate, so positive where the reference is slower; the largest in magnitude
    double worst = 0;
    double worst_time = std::numeric_limits<double>::quiet_NaN();
    double rms = 0;
};

struct PairComparison {
    ErrorFigures below;
    ErrorFigures above;
    // pairs the gate passed where the reference cancels
    int reference_cancels = 0;
    // runt pairs the gate passed, and the most that one's delay exceeds the settled delay
    int runts = 0;
    double runt_excess = std::numeric_limits<double>::quiet_NaN();
    // pulses the gate cancelled, and those whose replayer T is at or above the reference's edge
    int cancelled = 0;
    int in_window = 0;
    // pulses the gate kept whose replayer T lies below the reference's edge
    int kept_below = 0;
    // replayer T of every cancelled pulse, in order
    std::vector<double> replayer_times;
};

PairComparison compare_pairs(const GatePairs& pairs, const PairReference& reference, const GateSettled& settled);

}
