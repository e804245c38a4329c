#pragma once

#include <limits>
#include <optional>
#include <string>
#include <vector>

namespace cuvol::fit {

// +1 for a rising output, -1 for a falling one
constexpr int rising = 1;
constexpr int falling = -1;

struct ExpParameters {
    double tau_rise = 0;
    double tau_fall = 0;
    double delay_pure = 0;
};

// progress of a settled output edge: the share of the swing completed (0 at the rail it leaves, 1 at the
// rail it reaches) against the time after the input's threshold crossing, both strictly increasing
struct Waveform {
    std::vector<double> levels;
    std::vector<double> times;
};

class Channel {
public:
    virtual ~Channel() = default;

    // delay of an output edge in the given direction at T, or none where the channel cancels the pulse
    virtual std::optional<double> delay(int direction, double time) const = 0;
    // the delay function itself over its whole domain (none only where the inner progress argument is
    // negative), without cancelling an output that would not come after the previous crossing: the involution
    // -delta_fall(-delta_rise(T)) = T holds for this one, as one of the two always cancels in delay().
    // A channel without one of its own gives delay()
    virtual std::optional<double> delay_function(int direction, double time) const { return delay(direction, time); }
    virtual double settled(int direction) const = 0;
    virtual double delay_pure() const = 0;
};

class ExpChannel : public Channel {
public:
    explicit ExpChannel(const ExpParameters& parameters);

    std::optional<double> delay(int direction, double time) const override;
    std::optional<double> delay_function(int direction, double time) const override;
    double settled(int direction) const override;
    double delay_pure() const override { return parameters_.delay_pure; }
    const ExpParameters& parameters() const { return parameters_; }

private:
    ExpParameters parameters_;
};

class WaveformChannel : public Channel {
public:
    WaveformChannel(const Waveform& rise, const Waveform& fall, double delay_pure);

    std::optional<double> delay(int direction, double time) const override;
    std::optional<double> delay_function(int direction, double time) const override;
    double settled(int direction) const override;
    double delay_pure() const override { return delay_pure_; }

    // progress of a switching waveform t after it starts, and its inverse
    double progress(int direction, double time) const;
    double time_at(int direction, double progress) const;

private:
    struct Shape {
        std::vector<double> levels;
        std::vector<double> times;
        double tail = 0;
    };

    // a progress and its complement 1 - progress, each kept to full precision (the complement in the tail)
    struct Level {
        double progress;
        double remaining;
    };

    static Level level_at(const Shape& shape, double time);
    static double time_of(const Shape& shape, const Level& level);

    Shape shape(const Waveform& waveform, const char* name) const;
    const Shape& of(int direction) const { return direction > 0 ? rise_ : fall_; }

    double delay_pure_;
    Shape rise_;
    Shape fall_;
};

struct TrainingPoint {
    double time = 0;
    double delay = 0;
};

struct DirectionData {
    std::vector<TrainingPoint> points;
    double settled = 0;
    double minimum = 0;
    // the measured cancellation edge, which the fit holds to the channel's fixed point where it is given
    double edge_time = std::numeric_limits<double>::quiet_NaN();
};

struct FitResult {
    bool converged = false;
    std::string failure;
    int iterations = 0;
    int rounds = 0;
    double worst_ratio = 0;
    double worst_error = 0;
};

constexpr int iteration_limit = 200;

// the most that the channel's fixed point -delta_p may lie from the measured cancellation edge
constexpr double fixed_point_bound = 1.0;

struct ExpFit : FitResult {
    ExpParameters parameters;
};

struct WaveformFit : FitResult {
    double delay_pure = 0;
};

// error bound of a delay against a direct run: 5% of it or 2 ps, whichever is larger
double delay_bound(double direct);

// limit: Levenberg-Marquardt iterations allowed to each solve (lower only in tests)
ExpFit fit_exp(const DirectionData& rise, const DirectionData& fall, int limit = iteration_limit);
WaveformFit fit_waveform(const Waveform& rise_shape, const Waveform& fall_shape, const DirectionData& rise,
                         const DirectionData& fall, int limit = iteration_limit);

}
