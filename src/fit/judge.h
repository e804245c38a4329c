#pragma once

#include <vector>

#include "fit/channel.h"

namespace cuvol::fit {

constexpr double involution_bound = 1.0;
constexpr int involution_samples = 400;

// what the direct runs of one condition gave for one output direction
struct Direct {
    std::vector<TrainingPoint> held_out;
    double settled = 0;
    double edge_time = 0;
    double settled_time = 0;
};

struct HeldOut {
    double ratio = 0;
    double error = 0;
    double bound = 0;
    double time = 0;
    int direction = 0;
};

struct Figures {
    HeldOut held_out;
    double settled_ratio = 0;
    double settled_error = 0;
    double settled_bound = 0;
    double involution = 0;
    int involution_skipped = 0;
    double fixed_point = 0;
};

HeldOut held_out_error(const Channel& channel, const Direct& rise, const Direct& fall);

// worst |-δ_other(-δ(T)) - T| over T from the edge to the settled limit, skipping T where the delay function is
// undefined or settled within 1e-6 ps
struct Residual {
    double worst = 0;
    int skipped = 0;
};
Residual involution_residual(const Channel& channel, int direction, double from, double to, int samples);

double fixed_point_residual(double delay_pure, double rise_edge, double fall_edge);

Figures judge_channel(const Channel& channel, const Direct& rise, const Direct& fall);
bool passes(const Figures& figures);

}
