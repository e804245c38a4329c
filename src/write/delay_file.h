#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "fit/channel.h"
#include "measure/config.h"

namespace cuvol::write {

constexpr const char* delay_file_format = "cuvol-delayfn 2";

// the channel families that an arc can be written with, in order of preference
extern const std::vector<std::string> families;

// a lookup this share of an axis span outside the grid is clamped onto its edge, anything further is refused
constexpr double clamp_share = 0.005;

// rows over index_1 (input slew), columns over index_2 (load)
using Values = std::vector<std::vector<double>>;

struct ArcModel {
    std::string pin;
    std::string output;
    std::string when;
    std::string timing_sense;
    std::string family;
    std::vector<double> index_1;
    std::vector<double> index_2;
    // the delay-equivalent load of each index_2 column for a rising and a falling output
    std::vector<double> load_rise;
    std::vector<double> load_fall;
    Values settled_rise;
    Values settled_fall;
    Values slew_rise;
    Values slew_fall;
    Values delay_pure;
    Values tau_rise;
    Values tau_fall;
    Values exp_delay_pure;
    bool exp_for_replay = false;
    std::vector<double> waveform_levels;
    std::vector<std::vector<std::vector<double>>> waveform_rise;
    std::vector<std::vector<std::vector<double>>> waveform_fall;
    Values waveform_delay_pure;
    std::vector<double> fitted_levels;
    std::vector<std::vector<std::vector<double>>> fitted_rise;
    std::vector<std::vector<std::vector<double>>> fitted_fall;
    Values fitted_delay_pure;
    // measured cancellation edges; between them, in measured T, the fitted channel keeps pulses that the gate cancels
    Values edge_rise;
    Values edge_fall;
    double worst_error = 0;
    int points = 0;
};

// the pure-delay table of a family
const Values& family_delay_pure(const ArcModel& arc, const std::string& family);

struct PinCapacitance {
    std::string pin;
    double rise = 0;
    double fall = 0;
};

struct DelayFile {
    std::string cell;
    measure::Corner corner;
    double threshold = 0.5;
    std::string generator;
    std::vector<PinCapacitance> pins;
    std::vector<ArcModel> arcs;
};

nlohmann::json delay_file_json(const DelayFile& file);
DelayFile delay_file_from_json(const nlohmann::json& data, const std::string& source);
DelayFile read_delay_file(const std::filesystem::path& path);
void write_delay_file(const DelayFile& file, const std::filesystem::path& path);

// how far a value lies outside an axis, as a share of the axis span; zero inside
double outside_share(double value, const std::vector<double>& axis);

// bilinear weights of a condition on an arc's grid
class Lookup {
public:
    Lookup(const std::vector<double>& index_1, const std::vector<double>& index_2, double slew, double load,
           const char* load_axis = "index_2");

    double operator()(const Values& table) const;
    std::vector<double> operator()(const std::vector<std::vector<std::vector<double>>>& tables) const;

private:
    std::size_t row_ = 0;
    std::size_t column_ = 0;
    double along_1_ = 0;
    double along_2_ = 0;
};

// the arc's models at a condition, interpolated from the file's tables
struct ArcAt {
    double settled_rise = 0;
    double settled_fall = 0;
    double slew_rise = 0;
    double slew_fall = 0;
    double delay_pure = 0;
    fit::ExpParameters exp;
    fit::Waveform waveform_rise;
    fit::Waveform waveform_fall;
    double waveform_delay_pure = 0;
    fit::Waveform fitted_rise;
    fit::Waveform fitted_fall;
    double fitted_delay_pure = 0;
    double edge_rise = 0;
    double edge_fall = 0;
};

// the rising edge is read on load_rise, the falling edge on load_fall, and what both edges share on their mean
ArcAt arc_at(const ArcModel& arc, double slew, double rise_load, double fall_load);

}
