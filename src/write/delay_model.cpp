#include "write/delay_model.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <sstream>

#include "error.h"
#include "text.h"

namespace cuvol::write {

namespace {

Values sized(std::size_t rows, std::size_t columns)
{
    return Values(rows, std::vector<double>(columns, 0.0));
}

void judge_families(ArcVerdict& verdict, ConditionVerdict& condition)
{
    condition.exp = judge_family(verdict.model, "exp", *condition.points);
    condition.waveform = judge_family(verdict.model, "waveform", *condition.points);
    condition.fitted = judge_family(verdict.model, "fitted", *condition.points);
}

// the reason an arc is left out when a direction's delay has not reached its settled value
std::string unsettled(const measure::DirectionPoints& direction)
{
    if (direction.training.empty())
        return "the " + direction.edge + " edge has no training point";
    const measure::Point& last = direction.training.back();
    return "the " + direction.edge + " delay is " + format("%.3f", last.delay) + " ps at T = " + format("%.0f", last.time) +
           " ps, " + format("%.3f", direction.settled_delay - last.delay) + " ps short of the settled " +
           format("%.3f", direction.settled_delay) + " ps";
}

}

const FamilyVerdict& ConditionVerdict::of(const std::string& family) const
{
    if (family == "exp")
        return exp;
    if (family == "waveform")
        return waveform;
    if (family == "fitted")
        return fitted;
    throw Error("unknown family " + family);
}

bool ArcVerdict::passes(const std::string& family) const
{
    if (!complete)
        return false;
    for (const std::vector<ConditionVerdict>* list : {&grid, &off_grid}) {
        for (const ConditionVerdict& condition : *list) {
            if (!condition.of(family).pass)
                return false;
        }
    }
    return true;
}

fit::DirectionData training_of(const measure::DirectionPoints& direction)
{
    fit::DirectionData data;
    for (const measure::Point& point : direction.training)
        data.points.push_back({point.time, point.delay});
    data.settled = direction.settled_delay;
    data.minimum = direction.minimum_delay;
    data.edge_time = direction.edge_time;
    return data;
}

fit::Direct direct_of(const measure::DirectionPoints& direction)
{
    if (direction.training.empty())
        throw Error("the " + direction.edge + " edge has no training point to end the settled range");
    fit::Direct direct;
    for (const measure::Point& point : direction.held_out)
        direct.held_out.push_back({point.time, point.delay});
    direct.settled = direction.settled_delay;
    direct.edge_time = direction.edge_time;
    direct.settled_time = direction.training.front().time;
    for (const measure::Point& point : direction.training)
        direct.settled_time = std::max(direct.settled_time, point.time);
    return direct;
}

fit::Waveform waveform_of(const measure::DirectionPoints& direction)
{
    if (direction.waveform.size() != measure::waveform_levels.size())
        throw Error("the " + direction.edge + " edge has no settled waveform");
    return {measure::waveform_levels, direction.waveform};
}

std::unique_ptr<fit::Channel> family_channel(const ArcAt& at, const std::string& family)
{
    if (family == "exp")
        return std::make_unique<fit::ExpChannel>(at.exp);
    if (family == "waveform")
        return std::make_unique<fit::WaveformChannel>(at.waveform_rise, at.waveform_fall, at.waveform_delay_pure);
    if (family == "fitted")
        return std::make_unique<fit::WaveformChannel>(at.fitted_rise, at.fitted_fall, at.fitted_delay_pure);
    throw Error("unknown family " + family);
}

FamilyVerdict judge_family(const ArcModel& model, const std::string& family, const measure::ConditionPoints& direct)
{
    FamilyVerdict verdict;
    try {
        std::unique_ptr<fit::Channel> channel = family_channel(arc_at(model, direct.slew, direct.load_rise, direct.load_fall), family);
        verdict.figures = fit::judge_channel(*channel, direct_of(direct.rise), direct_of(direct.fall));
        verdict.judged = true;
        verdict.pass = fit::passes(verdict.figures);
    } catch (const Error& failure) {
        verdict.failure = failure.what();
    }
    return verdict;
}

std::pair<double, double> ArcVerdict::worst(const std::string& family) const
{
    std::pair<double, double> worst{0, 0};
    for (const std::vector<ConditionVerdict>* list : {&grid, &off_grid}) {
        for (const ConditionVerdict& condition : *list) {
            const FamilyVerdict& verdict = condition.of(family);
            if (!verdict.judged)
                return {INFINITY, INFINITY};
            if (verdict.figures.held_out.ratio > worst.first)
                worst = {verdict.figures.held_out.ratio, verdict.figures.held_out.error};
        }
    }
    return worst;
}

std::string arc_name(const measure::ArcPoints& arc)
{
    return arc.arc.pin + (arc.arc.when.empty() ? "" : "[" + arc.arc.when + "]");
}

DelayModels model_cell(const measure::CellPoints& points, const measure::Corner& corner, const std::string& generator)
{
    DelayModels models;
    DelayFile& file = models.file;
    file.cell = points.cell;
    file.corner = corner;
    file.threshold = 0.5;
    file.generator = generator;
    for (const measure::PinLoad& pin : points.pins)
        file.pins.push_back({pin.pin, pin.rise, pin.fall});

    for (const measure::ArcPoints& arc : points.arcs) {
        ArcVerdict verdict;
        verdict.name = arc_name(arc);
        ArcModel& model = verdict.model;
        model.pin = arc.arc.pin;
        model.output = points.output;
        model.when = arc.arc.when;
        model.timing_sense = arc.arc.sense;
        model.index_1 = arc.slews;
        model.index_2 = arc.loads;
        std::size_t rows = arc.slews.size();
        std::size_t columns = arc.loads.size();

        try {
            model.load_rise = arc.loads_of(1);
            model.load_fall = arc.loads_of(-1);
        } catch (const Error& failure) {
            throw Error(points.cell + ": " + failure.what());
        }
        for (Values* table : {&model.settled_rise, &model.settled_fall, &model.slew_rise, &model.slew_fall,
                             &model.delay_pure, &model.tau_rise, &model.tau_fall, &model.exp_delay_pure,
                             &model.waveform_delay_pure, &model.fitted_delay_pure, &model.edge_rise, &model.edge_fall})
            *table = sized(rows, columns);
        model.waveform_levels = measure::waveform_levels;
        model.waveform_rise.assign(rows, std::vector<std::vector<double>>(columns));
        model.waveform_fall.assign(rows, std::vector<std::vector<double>>(columns));
        model.fitted_levels = fit::fitted_levels;
        model.fitted_rise.assign(rows, std::vector<std::vector<double>>(columns));
        model.fitted_fall.assign(rows, std::vector<std::vector<double>>(columns));

        // fits at every grid condition
        std::vector<std::string> failures;
        for (std::size_t s = 0; s < rows; ++s) {
            for (std::size_t l = 0; l < columns; ++l) {
                const measure::ConditionPoints& points_at = arc.at(s, l);
                ConditionVerdict condition;
                condition.points = &points_at;
                model.settled_rise[s][l] = points_at.rise.settled_delay;
                model.settled_fall[s][l] = points_at.fall.settled_delay;
                model.slew_rise[s][l] = points_at.rise.output_slew;
                model.slew_fall[s][l] = points_at.fall.output_slew;
                model.waveform_rise[s][l] = points_at.rise.waveform;
                model.waveform_fall[s][l] = points_at.fall.waveform;
                std::string where = verdict.name + " at " + format("%g", points_at.slew) + " ps, " +
                                    format("%g", points_at.load) + " fF: ";
                for (const measure::DirectionPoints* direction : {&points_at.rise, &points_at.fall}) {
                    if (!direction->settles)
                        failures.push_back(where + unsettled(*direction));
                }
                fit::DirectionData rise = training_of(points_at.rise);
                fit::DirectionData fall = training_of(points_at.fall);
                try {
                    condition.exp_fit = fit::fit_exp(rise, fall);
                } catch (const Error& failure) {
                    condition.exp_fit.failure = failure.what();
                }
                try {
                    condition.waveform_fit = fit::fit_waveform(waveform_of(points_at.rise), waveform_of(points_at.fall), rise, fall);
                } catch (const Error& failure) {
                    condition.waveform_fit.failure = failure.what();
                }
                condition.fitted_fit = fit::fit_fitted(rise, fall);
                if (!condition.exp_fit.converged)
                    failures.push_back(where + "exp fit: " + condition.exp_fit.failure);
                if (!condition.waveform_fit.converged)
                    failures.push_back(where + "waveform fit: " + condition.waveform_fit.failure);
                if (!condition.fitted_fit.converged)
                    failures.push_back(where + "fitted construction: " + condition.fitted_fit.failure);
                model.tau_rise[s][l] = condition.exp_fit.parameters.tau_rise;
                model.tau_fall[s][l] = condition.exp_fit.parameters.tau_fall;
                model.exp_delay_pure[s][l] = condition.exp_fit.parameters.delay_pure;
                model.waveform_delay_pure[s][l] = condition.waveform_fit.delay_pure;
                model.fitted_delay_pure[s][l] = condition.fitted_fit.delay_pure;
                model.fitted_rise[s][l] = condition.fitted_fit.rise.times;
                model.fitted_fall[s][l] = condition.fitted_fit.fall.times;
                model.edge_rise[s][l] = points_at.rise.edge_time;
                model.edge_fall[s][l] = points_at.fall.edge_time;
                verdict.grid.push_back(condition);
            }
        }
        for (const measure::ConditionPoints& off : arc.off_grid) {
            ConditionVerdict condition;
            condition.points = &off;
            verdict.off_grid.push_back(condition);
            for (const measure::DirectionPoints* direction : {&off.rise, &off.fall}) {
                if (!direction->settles)
                    failures.push_back(verdict.name + " at " + format("%g", off.slew) + " ps, " + format("%g", off.load) +
                                       " fF (" + off.role + "): " + unsettled(*direction));
            }
        }

        // a fit that did not converge leaves a hole in its tables, so the arc cannot be written
        if (!failures.empty()) {
            verdict.failure = failures.front();
            models.arcs.push_back(verdict);
            continue;
        }
        verdict.complete = true;
        for (std::vector<ConditionVerdict>* list : {&verdict.grid, &verdict.off_grid}) {
            for (ConditionVerdict& condition : *list)
                judge_families(verdict, condition);
        }

        model.family = "";
        for (const std::string& family : families) {
            if (verdict.passes(family)) {
                model.family = family;
                break;
            }
        }
        model.exp_for_replay = verdict.passes("exp");
        model.delay_pure = family_delay_pure(model, model.family.empty() ? "exp" : model.family);
        if (!model.family.empty())
            model.worst_error = verdict.worst(model.family).second;
        model.points = 0;
        for (const measure::ConditionPoints& condition : arc.conditions) {
            for (const measure::DirectionPoints* direction : {&condition.rise, &condition.fall})
                model.points += static_cast<int>(direction->training.size() + direction->held_out.size());
        }
        if (!model.family.empty())
            file.arcs.push_back(model);
        models.arcs.push_back(verdict);
    }
    return models;
}

std::string delay_model_report(const std::string& config, const std::vector<measure::CellPoints>& cells,
                               const std::vector<DelayModels>& models)
{
    std::ostringstream out;
    out << "# Delay functions\n\n";
    out << "Written by `cuvol delayfn --config " << config << "` from the points of the same run. Times are in ps. "
        << "A held-out figure is the worst |model - direct| as a share of its bound (5% of the direct delay or 2 ps, "
           "whichever is larger), with the error in ps. The involution residual is the worst "
           "|-δ↓(-δ↑(T)) - T| over " << fit::involution_samples << " T per direction and order, and the fixed point "
        << "|T_edge + δ_p| per direction, both against 1 ps. Every figure comes from the model as the file's reader "
           "interpolates it.\n\n";

    auto each_arc = [&](auto body) {
        for (std::size_t c = 0; c < models.size(); ++c) {
            for (const ArcVerdict& arc : models[c].arcs)
                body(cells[c].cell, arc);
        }
    };
    auto label = [](const measure::ConditionPoints& p) {
        return (p.role == "grid" ? "" : p.role + " ") + format("%.3g", p.slew) + " ps, " + format("%.3g", p.load) + " fF";
    };
    auto held_out = [](const FamilyVerdict& verdict) {
        if (!verdict.judged)
            return std::string("not judged");
        const fit::HeldOut& h = verdict.figures.held_out;
        return format("%.2f", h.ratio) + " (" + format("%.2f", h.error) + ")";
    };
    auto checks = [](const FamilyVerdict& verdict) {
        if (!verdict.judged)
            return std::string("not judged: " + verdict.failure + " | | | ");
        const fit::Figures& f = verdict.figures;
        return format("%.2f", f.held_out.ratio) + " (" + format("%.2f", f.held_out.error) + ") | " +
               format("%.2f", f.settled_error) + " | " + format("%.3g", f.involution) + " | " +
               format("%.2f", f.fixed_point) + " | ";
    };

    out << "## Written families\n\nThe exp family is taken where it passes, then the waveform family, then the fitted "
           "family.\n\n";
    out << "| cell | arc | written | exp worst held-out | waveform worst held-out | fitted worst held-out | note |\n"
           "|---|---|---|---|---|---|---|\n";
    each_arc([&](const std::string& cell, const ArcVerdict& arc) {
        out << "| " << cell << " | " << arc.name << " | " << (arc.model.family.empty() ? "none (left out)" : arc.model.family)
            << " | ";
        for (const std::string& family : families) {
            auto worst = arc.worst(family);
            out << format("%.2f", worst.first) << " (" << format("%.2f", worst.second) << " ps) | ";
        }
        out << arc.failure << " |\n";
    });

    out << "\n## Held-out error and window\n\nHeld-out error of each family as a share of its bound, with ps in "
           "brackets, at every condition. δ_p is the fitted family's, read from its tables. T_edge + δ_p is how far each "
           "measured edge lies above the channel's fixed point: a positive value is a window in which the channel keeps "
           "pulses that the gate cancels, a negative one a stretch in which it cancels pulses that the gate passes.\n\n";
    out << "| cell | arc | condition | exp | waveform | fitted | fitted δ_p | T_edge↑ | T_edge↓ | T_edge↑ + δ_p | "
           "T_edge↓ + δ_p |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
    each_arc([&](const std::string& cell, const ArcVerdict& arc) {
        if (!arc.complete)
            return;
        for (const std::vector<ConditionVerdict>* list : {&arc.grid, &arc.off_grid}) {
            for (const ConditionVerdict& condition : *list) {
                const measure::ConditionPoints& p = *condition.points;
                double pure = arc_at(arc.model, p.slew, p.load_rise, p.load_fall).fitted_delay_pure;
                out << "| " << cell << " | " << arc.name << " | " << label(p) << " | " << held_out(condition.exp) << " | "
                    << held_out(condition.waveform) << " | " << held_out(condition.fitted) << " | "
                    << format("%.3f", pure) << " | " << format("%.3f", p.rise.edge_time) << " | "
                    << format("%.3f", p.fall.edge_time) << " | " << format("%+.3f", p.rise.edge_time + pure) << " | "
                    << format("%+.3f", p.fall.edge_time + pure) << " |\n";
            }
        }
    });

    std::string header = "| cell | arc | condition |";
    std::string rule = "|---|---|---|";
    for (const std::string& family : families) {
        header += " " + family + " held-out | " + family + " settled | " + family + " involution | " + family + " fixed point |";
        rule += "---|---|---|---|";
    }
    header += "\n" + rule + "\n";
    auto row = [&](const std::string& cell, const ArcVerdict& arc, const ConditionVerdict& condition) {
        out << "| " << cell << " | " << arc.name << " | " << label(*condition.points) << " | ";
        for (const std::string& family : families)
            out << checks(condition.of(family));
        out << "\n";
    };

    auto rows = [&](std::vector<ConditionVerdict> ArcVerdict::*list) {
        each_arc([&](const std::string& cell, const ArcVerdict& arc) {
            if (!arc.complete)
                return;
            for (const ConditionVerdict& condition : arc.*list)
                row(cell, arc, condition);
        });
    };

    out << "\n## Heaviest and lightest conditions\n\n" << header;
    each_arc([&](const std::string& cell, const ArcVerdict& arc) {
        if (!arc.complete)
            return;
        row(cell, arc, arc.grid.back());
        row(cell, arc, arc.grid.front());
    });

    out << "\n## Off-grid conditions\n\nThe model comes from bilinear interpolation of the grid's tables, and the "
           "direct points from an extraction at the condition itself.\n\n" << header;
    rows(&ArcVerdict::off_grid);

    out << "\n## Interpolated settled tables off the grid\n\nThe file's settled delays and slews, read bilinearly at "
           "an off-grid condition, against that condition's direct settled edges (model minus direct, ps).\n\n";
    out << "| cell | arc | condition | δ∞↑ | δ∞↓ | slew↑ | slew↓ |\n|---|---|---|---|---|---|---|\n";
    each_arc([&](const std::string& cell, const ArcVerdict& arc) {
        if (!arc.complete)
            return;
        for (const ConditionVerdict& condition : arc.off_grid) {
            const measure::ConditionPoints& p = *condition.points;
            ArcAt at = arc_at(arc.model, p.slew, p.load_rise, p.load_fall);
            out << "| " << cell << " | " << arc.name << " | " << label(p) << " | "
                << format("%+.3f", at.settled_rise - p.rise.settled_delay) << " | "
                << format("%+.3f", at.settled_fall - p.fall.settled_delay) << " | "
                << format("%+.3f", at.slew_rise - p.rise.output_slew) << " | "
                << format("%+.3f", at.slew_fall - p.fall.output_slew) << " |\n";
        }
    });

    out << "\n## Every grid condition\n\n" << header;
    rows(&ArcVerdict::grid);

    out << "\n## Fitted parameters\n\nLevenberg-Marquardt iterations are summed over the reweighting rounds. The "
           "fitted family's δ_p is set by the earlier measured edge and is not fitted.\n\n";
    out << "| cell | arc | condition | τ↑ | τ↓ | δ_p exp | δ_p + τ↑ ln 2 | δ∞↑ | δ_p + τ↓ ln 2 | δ∞↓ | exp iterations | "
           "δ_p waveform | waveform iterations | δ_p fitted |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    each_arc([&](const std::string& cell, const ArcVerdict& arc) {
        for (const ConditionVerdict& condition : arc.grid) {
            const measure::ConditionPoints& p = *condition.points;
            const fit::ExpParameters& e = condition.exp_fit.parameters;
            out << "| " << cell << " | " << arc.name << " | " << format("%g", p.slew) << " ps, " << format("%g", p.load)
                << " fF | " << format("%.3f", e.tau_rise) << " | " << format("%.3f", e.tau_fall) << " | "
                << format("%.3f", e.delay_pure) << " | " << format("%.3f", e.delay_pure + e.tau_rise * std::log(2.0))
                << " | " << format("%.3f", p.rise.settled_delay) << " | "
                << format("%.3f", e.delay_pure + e.tau_fall * std::log(2.0)) << " | "
                << format("%.3f", p.fall.settled_delay) << " | " << condition.exp_fit.iterations << " | "
                << format("%.3f", condition.waveform_fit.delay_pure) << " | " << condition.waveform_fit.iterations
                << " | " << format("%.3f", condition.fitted_fit.delay_pure) << " |\n";
        }
    });
    return out.str();
}

}
