#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/function.h"
#include "measure/config.h"
#include "measure/settled.h"
#include "session/job.h"

namespace cuvol::measure {

enum class SegmentKind { pulse, step };

// polarity at the DUT input: a positive pulse goes high and back low, a positive step goes high
struct Segment {
    SegmentKind kind = SegmentKind::pulse;
    int polarity = 1;
    double width = 0;
    double start = 0;
    double turn = 0;
    double end = 0;
};

struct Layout {
    Segment segment;
    int source_sense = 1;
    std::string pwl;
    double stop = 0;
    std::vector<double> marks;
};

constexpr double source_ramp = 1.0;
constexpr double lead_in = 1.0;
constexpr int tail_steps = 20;

// one pulse or step from the operating point, ending a window after the source's last turn; the source moves
// the other way where the stages between it and the DUT invert (source_sense -1)
Layout lay_out(SegmentKind kind, int polarity, double width, double window, double vdd, const std::vector<double>& steps,
               int source_sense);

struct Thresholds {
    double vdd = 0;
    double middle = 0;
    double lower = 0;
    double upper = 0;
    double derate = 1;
};

Thresholds thresholds(const kit::Header& header);

struct PulseMeasure {
    int polarity = 1;
    double width = 0;
    bool input_crossed = false;
    bool survived = false;
    bool settled_first = false;
    double input_width = 0;
    double first_delay = 0;
    double time = 0;
    double delay = 0;
    double output_width = 0;
};

// progress levels of the output's settled waveforms, as shares of the swing
extern const std::vector<double> waveform_levels;

struct StepMeasure {
    int input_direction = 1;
    double lag = 0;
    double delay = 0;
    double input_slew = 0;
    double output_slew = 0;
    std::vector<double> waveform;
};

// a run whose window ended mid-swing, or before the output's extreme, is incomplete and says why
struct RunMeasure {
    SegmentKind kind = SegmentKind::pulse;
    bool complete = true;
    std::string shortfall;
    double unsettled = 0;
    PulseMeasure pulse;
    StepMeasure step;
};

constexpr double rail_band = 0.01;

// output direction of the first edge of a pulse, from the arc's sense
int first_output(int polarity, const std::string& sense);

RunMeasure measure_run(const Layout& layout, const Thresholds& levels, const std::string& sense,
                       const session::Result& result);

// the window of the repeat that an incomplete run needs, or 0 for a complete one; a repeat that is
// still incomplete fails
double repeat_window(const RunMeasure& measure, double window, bool repeated);

struct Selection {
    double settled = 0;
    double spread = 0;
    double minimum = 0;
};

double median(const std::vector<double>& values);
Selection select(const std::vector<double>& settled, const std::vector<double>& surviving);

struct Probe {
    double width = 0;
    // the pulse crossed VDD/2 at the DUT input; a driver that cancels it hides the DUT's own edge
    bool reached = true;
    bool survived = false;
    double time = 0;
    double output_width = 0;
};

constexpr int search_widths = 8;
constexpr int search_run_limit = 8;
constexpr double search_span_limit = 0.05;
constexpr double first_offset = 0.005;

// bracketed search for the narrowest source width whose second edge still reaches the output
class EdgeSearch {
public:
    explicit EdgeSearch(double first_bracket);

    std::vector<double> widths() const;
    void take(const std::vector<Probe>& probes);
    double predicted() const;

    bool done() const { return done_; }
    int runs() const { return runs_; }
    double low() const { return low_; }
    double high() const { return high_; }
    double span() const { return span_; }
    const Probe& edge() const { return edge_; }
    int noise() const { return noise_; }

private:
    double first_bracket_;
    double low_ = 0;
    double high_ = 0;
    double span_ = 0;
    int runs_ = 0;
    bool done_ = false;
    Probe edge_;
    bool low_reached_ = true;
    std::vector<Probe> survivors_;
    int noise_ = 0;
};

constexpr double settled_within = 0.05;
constexpr int extension_limit = 2;

std::vector<double> training_offsets(double limit);
std::vector<double> held_out_offsets(const std::vector<double>& training, unsigned seed, unsigned seed_tag);

struct Point {
    double width = 0;
    double offset = 0;
    double time = 0;
    double delay = 0;
};

struct DirectionPoints {
    std::string edge;
    int polarity = 1;
    double settled_delay = 0;
    double settled_spread = 0;
    int settled_edges = 0;
    bool settles = true;
    double output_slew = 0;
    double input_slew = 0;
    double input_lag = 0;
    double minimum_delay = 0;
    double edge_time = 0;
    double bracket_low = 0;
    double bracket_high = 0;
    double bracket_span = 0;
    double edge_output_width = 0;
    int search_runs = 0;
    int search_noise = 0;
    std::vector<Point> search;
    std::vector<double> cancelled;
    std::vector<Point> training;
    std::vector<Point> held_out;
    std::vector<double> waveform;
};

struct ConditionPoints {
    std::string role = "grid";
    double slew = 0;
    double load = 0;
    // the receivers' delay-equivalent sums plus the top-up capacitor, for each output edge
    double load_rise = 0;
    double load_fall = 0;
    std::string driver;
    int pre_drivers = 0;
    int drivers = 0;
    double input_capacitance = 0;
    int receivers = 0;
    double top_up = 0;
    double input_rise_slew = 0;
    double input_fall_slew = 0;
    DirectionPoints rise;
    DirectionPoints fall;
    int calibration_runs = 0;
    int runs = 0;
    int retried = 0;
    int doubled = 0;
    long time_points = 0;
    double seconds = 0;
};

struct ArcPoints {
    kit::Arc arc;
    std::string receiver;
    std::vector<double> slews;
    std::vector<double> loads;
    std::vector<ConditionPoints> conditions;
    std::vector<ConditionPoints> off_grid;

    const ConditionPoints& at(std::size_t slew, std::size_t load) const;

    // the load of each grid column for a rising and for a falling output, the same at every slew
    std::vector<double> loads_of(int edge) const;
};

struct CellPin {
    std::string cell;
    std::string pin;

    std::string name() const { return cell + "/" + pin; }
};

// CELL/PIN, as a points file writes it
CellPin parse_cell_pin(const std::string& text);

// the cell and pin that drive an arc's input in the cases, and the pin that its output drives there
struct ArcContext {
    CellPin driver;
    CellPin receiver;
};

struct PinLoad {
    std::string pin;
    double rise = 0;
    double fall = 0;
    double rise_charge = 0;
    double fall_charge = 0;
    double driver_rise_delay = 0;
    double driver_fall_delay = 0;
    int runs = 0;
};

// the pin's loads among the measured cells, or none
const PinLoad* find_pin_load(const std::map<std::string, std::vector<PinLoad>>& pins, const CellPin& pin);

struct CellPoints {
    std::string cell;
    std::string output;
    std::string corner;
    double vdd = 0;
    double temperature = 0;
    double max_step = 0;
    std::string pre_driver;
    int whole_receivers = 0;
    unsigned held_out_seed = 0;
    std::vector<PinLoad> pins;
    std::vector<ArcPoints> arcs;
};

struct OffGridCondition {
    std::string role;
    double slew = 0;
    double load = 0;
};

// the centre of the grid's last cell
OffGridCondition last_cell_centre(const std::vector<double>& slews, const std::vector<double>& loads);

// a cell placed around the DUT, switched through one pin with its other inputs at that pin's first arc
struct Stage {
    CellPlan cell;
    std::string pin;
    kit::Arc arc;
    int sense = -1;

    std::string name() const { return cell.cell + "/" + pin; }
};

Stage plan_stage(const Setup& setup, const CellPin& cell_pin);

// the cells that drive and load one arc in its testbench
struct ArcBench {
    // the cases' driving cell first, then INVx2 of the flavour where that differs
    std::vector<Stage> drivers;
    Stage receiver;
    PinLoad receiver_load;
    std::vector<double> loads;
};

struct DelayPlan {
    CellPlan cell;
    Stage pre_driver;
    std::vector<ArcBench> benches;
    std::vector<double> slews;
    std::vector<double> load_receivers;
    int whole_receivers = 1;
    std::vector<std::vector<OffGridCondition>> off_grid;
    unsigned held_out_seed = 0;
};

// the driver and receiver of each arc of the cell, with the pin loads that name its load axis
DelayPlan plan_delay_function(const Setup& setup, const std::string& cell, const DelayFunctionConfig& config,
                              const std::vector<ArcContext>& contexts,
                              const std::map<std::string, std::vector<PinLoad>>& pins);

// pre-driver and driver counts, each rung of a driver faster than the one before
struct Rung {
    std::size_t driver = 0;
    int pre_drivers = 1;
    int drivers = 1;
};

std::vector<Rung> driver_rungs(const ArcBench& bench);

struct PulseBench {
    Rung rung;
    double input_capacitance = 0;
    int receivers = 1;
    double top_up = 0;
};

// the driver and receiver that a condition of an arc was measured with, and its testbench on a plan of them
ArcContext recorded_context(const ArcPoints& arc, const ConditionPoints& condition);
PulseBench recorded_bench(const DelayPlan& plan, std::size_t arc, const ConditionPoints& condition);

// whole receivers up to the limit, and a capacitor for the rest of the load
struct LoadMakeup {
    int receivers = 0;
    double top_up = 0;
    double rise = 0;
    double fall = 0;
};

LoadMakeup load_makeup(const PinLoad& receiver, double load, int whole_receivers);

// the sense from the source to the DUT input: the pre-driver's times the driver's
int source_sense(const DelayPlan& plan, const ArcBench& bench, const Rung& rung);

session::Job pulse_job(const Setup& setup, const DelayPlan& plan, std::size_t arc, const PulseBench& bench,
                       const Layout& layout, double max_step, const std::string& label);

// a cell's points without its pin loads and arcs
CellPoints cell_points(const Setup& setup, const DelayPlan& plan);

std::vector<CellPoints> extract_cells(const Setup& setup, const std::vector<DelayPlan>& plans,
                                      const std::map<std::string, std::vector<PinLoad>>& pins,
                                      const std::filesystem::path& executable);

// one run of a condition, as the pool made it
struct RunRecord {
    std::string key;
    SegmentKind kind = SegmentKind::pulse;
    int polarity = 1;
    double width = 0;
    double window = 0;
    double stop = 0;
    std::string pwl;
    long points = 0;
    double seconds = 0;
    bool doubled = false;
    bool complete = true;
    double last_crossing = 0;
};

// one condition of one arc; the indices give it the held-out seed tag that it has in the whole extraction
struct ConditionChoice {
    std::size_t cell_index = 0;
    std::size_t arc = 0;
    std::size_t slew_index = 0;
    std::size_t load_index = 0;
    std::string role = "grid";
    double slew = 0;
    double load = 0;
};

struct ConditionRuns {
    ConditionPoints points;
    std::vector<RunRecord> runs;
    std::string positive_deck;
    std::string negative_deck;
};

struct OnlyCondition {
    std::string cell;
    std::size_t cell_index = 0;
    std::string pin;
    double slew = 0;
    double load = 0;
};

// CELL/PIN/SLEWxLOAD, with the cell among those that the configuration measures
OnlyCondition parse_only(const std::string& text, const std::vector<std::string>& cells);

// a grid condition of the arc, or the centre of its last cell
ConditionChoice choose_condition(const DelayPlan& plan, const OnlyCondition& only);

ConditionRuns extract_condition(const Setup& setup, const DelayPlan& plan, const ConditionChoice& choice,
                                const std::filesystem::path& executable);

}
