#include "circuits/pairs.h"

#include <cmath>
#include <string>

#include "error.h"
#include "text.h"

namespace cuvol::circuits {

namespace {

constexpr double none = std::numeric_limits<double>::quiet_NaN();

std::string at(double time) { return format("%g", time) + " ps"; }

const char* way(int direction) { return direction > 0 ? "rising" : "falling"; }

void check_direction(int direction, const std::string& what)
{
    if (direction != 1 && direction != -1)
        throw Error(what + " has direction " + std::to_string(direction) + ", not +1 or -1");
}

void check_crossings(const std::vector<session::Crossing>& crossings, const std::string& net)
{
    for (std::size_t i = 0; i < crossings.size(); ++i) {
        const session::Crossing& crossing = crossings[i];
        if (!std::isfinite(crossing.time))
            throw Error(net + " crossing " + std::to_string(i) + " has no finite time");
        check_direction(crossing.direction, net + " crossing at " + at(crossing.time));
        if (i == 0)
            continue;

        const session::Crossing& before = crossings[i - 1];
        if (crossing.time <= before.time)
            throw Error(net + " crossing at " + at(crossing.time) + " does not come after the one at " +
                        at(before.time));
        if (crossing.direction == before.direction)
            throw Error(net + " crossings at " + at(before.time) + " and " + at(crossing.time) + " are both " +
                        way(crossing.direction));
    }
}

class Tally {
public:
    explicit Tally(ErrorFigures& figures) : figures_(figures) {}

    void add(double time, double error)
    {
        if (figures_.count == 0 || std::abs(error) > std::abs(figures_.worst)) {
            figures_.worst = error;
            figures_.worst_time = time;
        }
        squares_ += error * error;
        ++figures_.count;
        figures_.rms = std::sqrt(squares_ / figures_.count);
    }

private:
    ErrorFigures& figures_;
    double squares_ = 0;
};

}

GatePairs pair_crossings(const session::Trace& input, const std::vector<session::Crossing>& output, int sense,
                         double threshold, double vdd)
{
    std::string input_net = input.vector.empty() ? "input" : "input " + input.vector;

    // refuse garbled nets
    if (sense != 1 && sense != -1)
        throw Error("arc sense is " + std::to_string(sense) + ", not +1 or -1");
    if (!std::isfinite(threshold) || !std::isfinite(vdd) || vdd <= 0)
        throw Error("threshold " + format("%g", threshold) + " V or supply " + format("%g", vdd) + " V is unusable");
    check_crossings(input.crossings, input_net);
    check_crossings(output, "output");
    if (input.segments.size() != input.crossings.size() + 1)
        throw Error(input_net + " has " + std::to_string(input.segments.size()) + " segments for " +
                    std::to_string(input.crossings.size()) + " crossings");

    const std::vector<session::Crossing>& in = input.crossings;
    std::size_t count = in.size();

    // the output's first crossing sets the parity of the whole walk, so a wrong one is caught here by name
    if (count > 0 && !output.empty() && output[0].direction != sense * in[0].direction)
        throw Error("output's first crossing at " + at(output[0].time) + " is " + way(output[0].direction) +
                    ", but the input's first crossing at " + at(in[0].time) + " would make it " +
                    way(sense * in[0].direction));

    // input crossings and their peaks
    GatePairs result;
    result.pairs.resize(count);
    for (std::size_t i = 0; i < count; ++i) {
        GatePair& pair = result.pairs[i];
        const session::Segment& after = input.segments[i + 1];
        pair.input_time = in[i].time;
        pair.input_direction = in[i].direction;
        pair.peak = in[i].direction > 0 ? after.maximum : after.minimum;
        if (!std::isfinite(pair.peak))
            throw Error(input_net + " has no finite level after its crossing at " + at(pair.input_time));
        pair.runt = std::abs(pair.peak - threshold) <= runt_share * vdd;
        pair.output_direction = sense * in[i].direction;
    }

    // walk
    std::size_t next = 0;
    auto previous = [&] { return next == 0 ? none : output[next - 1].time; };

    for (std::size_t i = 0; i < count;) {
        GatePair& pair = result.pairs[i];

        if (next < output.size() && output[next].time <= pair.input_time)
            throw Error("output crossing at " + at(output[next].time) +
                        " has no input crossing that caused it; the next one is at " + at(pair.input_time));

        bool caused = next < output.size() && output[next].direction == pair.output_direction &&
                      (i + 2 >= count || output[next].time < in[i + 2].time);
        if (caused) {
            pair.time = pair.input_time - previous();
            pair.output_time = output[next].time;
            pair.delay = pair.output_time - pair.input_time;
            ++next;
            ++i;
            continue;
        }

        if (i + 1 >= count)
            throw Error("output has no " + std::string(way(pair.output_direction)) +
                        " crossing after the input crossing at " + at(pair.input_time));

        GatePair& back = result.pairs[i + 1];
        pair.time = pair.input_time - previous();
        back.time = back.input_time - previous();
        pair.cancelled = true;
        back.cancelled = true;
        result.cancelled.push_back({pair.input_time, back.input_time, pair.input_direction, pair.time, pair.peak});
        i += 2;
    }

    if (next < output.size())
        throw Error("output crossing at " + at(output[next].time) + " has no input crossing that caused it");

    return result;
}

double GateSettled::of(int direction) const
{
    check_direction(direction, "settled delay");
    return direction > 0 ? rise : fall;
}

PairComparison compare_pairs(const GatePairs& pairs, const PairReference& reference, const GateSettled& settled)
{
    if (!std::isfinite(settled.rise) || !std::isfinite(settled.fall) || settled.rise <= 0 || settled.fall <= 0)
        throw Error("settled delays " + format("%g", settled.rise) + " and " + format("%g", settled.fall) +
                    " ps are unusable");

    auto edge = [&](int direction) {
        double value = reference.edge(direction);
        if (std::isnan(value))
            throw Error(std::string("reference has no ") + way(direction) + " cancellation edge");
        return value;
    };

    PairComparison result;
    Tally below(result.below);
    Tally above(result.above);

    // delays of passed pairs
    for (const GatePair& pair : pairs.pairs) {
        check_direction(pair.output_direction, "pair at " + at(pair.input_time));
        if (pair.cancelled)
            continue;
        if (!std::isfinite(pair.delay))
            throw Error("passed pair at " + at(pair.input_time) + " has no delay");

        if (pair.runt) {
            double excess = pair.delay - settled.of(pair.output_direction);
            if (result.runts == 0 || excess > result.runt_excess)
                result.runt_excess = excess;
            ++result.runts;
            continue;
        }

        if (!std::isfinite(pair.time))
            continue;

        std::optional<double> expected = reference.delay(pair.output_direction, pair.time);
        if (!expected) {
            ++result.reference_cancels;
            continue;
        }
        if (!std::isfinite(*expected))
            throw Error("reference gives no finite " + std::string(way(pair.output_direction)) + " delay at T " +
                        at(pair.time));
        (pair.time < short_time ? below : above).add(pair.time, *expected - pair.delay);
    }

    // pulses in the replayer's frame
    const std::vector<GatePair>& all = pairs.pairs;
    std::size_t pulse = 0;
    for (std::size_t k = 0; k < all.size();) {
        const GatePair& first = all[k];
        bool cancelled = first.cancelled;
        if (k + 1 >= all.size()) {
            if (cancelled)
                throw Error("cancelled input crossing at " + at(first.input_time) + " has no second crossing");
            break;
        }

        const GatePair& second = all[k + 1];
        double replayer = second.input_time - (first.input_time + settled.of(first.output_direction));

        if (cancelled) {
            if (!second.cancelled)
                throw Error("cancelled input crossing at " + at(first.input_time) + " has no second crossing");
            if (pulse >= pairs.cancelled.size() || pairs.cancelled[pulse].first != first.input_time ||
                pairs.cancelled[pulse].second != second.input_time)
                throw Error("cancelled pulse at " + at(first.input_time) + " is missing from the pulse list");
            result.replayer_times.push_back(replayer);
            if (replayer >= edge(second.output_direction))
                ++result.in_window;
            ++pulse;
            k += 2;
            continue;
        }

        if (!second.cancelled) {
            if (!std::isfinite(second.time))
                throw Error("passed pair at " + at(second.input_time) + " has no T");
            if (second.time < pulse_span * settled.of(first.output_direction) &&
                replayer < edge(second.output_direction))
                ++result.kept_below;
        }
        ++k;
    }

    if (pulse != pairs.cancelled.size())
        throw Error("pulse list holds " + std::to_string(pairs.cancelled.size()) + " cancelled pulses, the pairs " +
                    std::to_string(pulse));
    result.cancelled = static_cast<int>(pulse);

    return result;
}

}
