#include "write/receivers.h"

#include <cmath>
#include <memory>
#include <sstream>

#include "error.h"
#include "fit/fitted.h"
#include "text.h"
#include "write/delay_model.h"

namespace cuvol::write {

namespace {

// the grid condition of the points that the whole-receiver condition repeats
const measure::ConditionPoints& repeated_condition(const measure::ArcPoints& arc, const measure::ConditionPoints& whole)
{
    for (const measure::ConditionPoints& condition : arc.conditions) {
        if (std::abs(condition.slew - whole.slew) <= 1e-9 && std::abs(condition.load - whole.load) <= 1e-9)
            return condition;
    }
    throw Error("the points of " + arc.arc.pin + " hold no grid condition at " + format("%g", whole.slew) + " ps and " +
                format("%g", whole.load) + " fF to compare with");
}

}

ReceiverComparison compare_receivers(const std::string& cell, const measure::ArcPoints& arc,
                                     const measure::ConditionPoints& whole, const ArcModel* written)
{
    ReceiverComparison comparison;
    comparison.cell = cell;
    comparison.pin = arc.arc.pin;
    comparison.top_up = &repeated_condition(arc, whole);
    comparison.whole = &whole;
    if (comparison.top_up->receivers == whole.receivers && std::abs(comparison.top_up->top_up - whole.top_up) < 1e-12)
        throw Error(cell + "/" + arc.arc.pin + ": both conditions are built alike, with " +
                    std::to_string(whole.receivers) + " receivers, so there is nothing to compare");
    // every point of the whole-receiver run is unseen by the channel, which was fitted on the top-up condition; an
    // arc that the file leaves out takes a fresh fit of the fitted family there
    const measure::ConditionPoints& grid = *comparison.top_up;
    std::unique_ptr<fit::Channel> channel;
    if (written) {
        comparison.family = written->family;
        channel = family_channel(arc_at(*written, grid.slew, grid.load_rise, grid.load_fall), written->family);
    } else {
        fit::FittedFit fresh = fit::fit_fitted(training_of(grid.rise), training_of(grid.fall));
        if (!fresh.converged)
            throw Error(cell + "/" + arc.arc.pin + ": the fitted family of the top-up condition fails: " + fresh.failure);
        comparison.family = "fitted";
        comparison.fitted_afresh = true;
        channel = std::make_unique<fit::WaveformChannel>(fresh.rise, fresh.fall, fresh.delay_pure);
    }
    auto unseen = [](const measure::DirectionPoints& direction) {
        fit::Direct direct = direct_of(direction);
        for (const measure::Point& point : direction.training)
            direct.held_out.push_back({point.time, point.delay});
        return direct;
    };
    fit::Direct rise = unseen(whole.rise);
    fit::Direct fall = unseen(whole.fall);
    comparison.points = static_cast<int>(rise.held_out.size() + fall.held_out.size());
    fit::HeldOut error = fit::held_out_error(*channel, rise, fall);
    comparison.worst = error.error;
    comparison.bound = error.bound;
    comparison.worst_time = error.time;
    comparison.worst_direction = error.direction;
    return comparison;
}

std::string receivers_report(const std::string& generator, const ReceiverComparison& comparison)
{
    const measure::ConditionPoints& top_up = *comparison.top_up;
    const measure::ConditionPoints& whole = *comparison.whole;
    std::ostringstream out;
    out << "# Whole receivers against a top-up capacitor\n\n";
    out << "Written by `" << generator << "`. " << comparison.cell << " pin " << comparison.pin << " at "
        << format("%g", whole.slew) << " ps and " << format("%.3f", whole.load)
        << " fF, measured with whole receivers, against the same grid condition of the points file, which builds "
        << top_up.receivers << " receiver and makes up the rest with a capacitor. Times are in ps and loads in fF; "
           "a difference is whole receivers less top-up.\n\n";
    out << "| figure | top-up | whole receivers | difference |\n|---|---|---|---|\n";
    auto row = [&](const std::string& name, double a, double b, const char* precision) {
        std::string signed_precision = std::string("%+") + (precision + 1);
        out << "| " << name << " | " << format(precision, a) << " | " << format(precision, b) << " | "
            << format(signed_precision.c_str(), b - a) << " |\n";
    };
    row("receivers", top_up.receivers, whole.receivers, "%.0f");
    row("top-up capacitor", top_up.top_up, whole.top_up, "%.3f");
    row("load of a rising output", top_up.load_rise, whole.load_rise, "%.3f");
    row("load of a falling output", top_up.load_fall, whole.load_fall, "%.3f");
    row("δ∞↑", top_up.rise.settled_delay, whole.rise.settled_delay, "%.3f");
    row("δ∞↓", top_up.fall.settled_delay, whole.fall.settled_delay, "%.3f");
    row("output slew ↑", top_up.rise.output_slew, whole.rise.output_slew, "%.3f");
    row("output slew ↓", top_up.fall.output_slew, whole.fall.output_slew, "%.3f");
    row("δmin↑", top_up.rise.minimum_delay, whole.rise.minimum_delay, "%.3f");
    row("δmin↓", top_up.fall.minimum_delay, whole.fall.minimum_delay, "%.3f");
    row("T_edge↑", top_up.rise.edge_time, whole.rise.edge_time, "%.3f");
    row("T_edge↓", top_up.fall.edge_time, whole.fall.edge_time, "%.3f");
    row("accepted time points", static_cast<double>(top_up.time_points), static_cast<double>(whole.time_points), "%.0f");
    row("core-seconds in ngspice", top_up.seconds, whole.seconds, "%.1f");

    out << "\n"
        << (comparison.fitted_afresh ? "The arc is left out of the delay-function file, so a fresh fit of the fitted family"
                                     : "The written " + comparison.family + " channel")
        << " at this grid point, fitted on the top-up condition, against all " << comparison.points
        << " training and held-out points of the whole-receiver run: worst " << format("%.3f", comparison.worst)
        << " ps (bound " << format("%.2f", comparison.bound) << " ps) at T " << format("%.3f", comparison.worst_time)
        << " ps on the " << (comparison.worst_direction > 0 ? "rising" : "falling")
        << " output. The figure is a score and gates nothing.\n";
    return out.str();
}

}
