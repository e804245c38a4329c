#include "check/delayfn_check.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "error.h"
#include "text.h"
#include "write/delay_model.h"
#include "write/points.h"

namespace cuvol::check {

namespace fs = std::filesystem;

namespace {

std::string condition_label(const measure::ConditionPoints& condition)
{
    if (condition.role == "grid")
        return format("%g", condition.slew) + "x" + format("%g", condition.load);
    if (condition.role == "last cell centre")
        return "centre";
    return condition.role;
}

Item item(const std::string& key, double figure, double bound, const std::string& unit, const std::string& note)
{
    Item made;
    made.key = key;
    made.figure = figure;
    made.bound = bound;
    made.unit = unit;
    made.pass = figure <= bound;
    made.note = note;
    return made;
}

void condition_items(std::vector<Item>& items, const std::string& prefix, const write::ArcModel& arc,
                     const measure::ConditionPoints& direct, const write::ArcModel* refit)
{
    std::string key = prefix + "/" + condition_label(direct);
    std::string where = format("%.3g", direct.slew) + " ps, " + format("%.3g", direct.load) + " fF";
    bool on_grid = refit != nullptr;

    write::FamilyVerdict written = write::judge_family(arc, arc.family, direct);
    if (!written.judged) {
        items.push_back(item(key + "/judged", 1, 0, "", arc.family + " could not be judged: " + written.failure));
        return;
    }
    const fit::Figures& f = written.figures;
    items.push_back(item(key + "/held-out", f.held_out.error, f.held_out.bound, "ps",
                         arc.family + ", worst at T " + format("%.3f", f.held_out.time) + " ps " +
                             (f.held_out.direction > 0 ? "rise" : "fall") + ", " + where));
    items.push_back(item(key + "/involution", f.involution, fit::involution_bound, "ps",
                         arc.family + ", " + std::to_string(f.involution_skipped) + " T skipped, undefined or settled"));
    items.push_back(item(key + "/fixed-point", f.fixed_point, fit::fixed_point_bound, "ps", arc.family));
    items.push_back(item(key + "/settled-" + arc.family, f.settled_error, f.settled_bound, "ps",
                         arc.family == "exp" ? "δ_p + τ ln 2 against δ∞" : "δ_p + r⁻¹(½) against δ∞"));

    // the exp parameters stand in every written arc, replayed or not, so they are held to a fresh fit of the points
    if (on_grid) {
        ParameterFigure parameters = exp_parameter_figure(arc, *refit, direct);
        items.push_back(item(key + "/exp-parameters", parameters.error, exp_parameter_bound_ps, "ps",
                             parameters.which + " of the file against a fresh fit"));
    }

    TableFigure table = table_figure(arc, direct, on_grid);
    items.push_back(item(key + "/table", table.error, table.bound, "ps", table.which + ", " + where));
}

std::string figures(const std::string& family, const write::FamilyVerdict& verdict)
{
    if (!verdict.judged)
        return family + " not judged (" + verdict.failure + ")";
    const fit::Figures& f = verdict.figures;
    return family + " held-out " + format("%.2f", f.held_out.error) + " / " + format("%.2f", f.held_out.bound) +
           " ps, settled " + format("%.2f", f.settled_error) + " ps, involution " + format("%.2g", f.involution) +
           " / 1 ps, fixed point " + format("%.2f", f.fixed_point) + " / 1 ps" + (verdict.pass ? "" : " (misses)");
}

void describe(std::vector<std::string>& lines, const std::string& prefix, const write::ArcVerdict& verdict)
{
    if (!verdict.complete) {
        lines.push_back(prefix + ": no family judged: " + verdict.failure);
        return;
    }
    for (const std::vector<write::ConditionVerdict>* list : {&verdict.grid, &verdict.off_grid}) {
        for (const write::ConditionVerdict& condition : *list) {
            std::string line = prefix + "/" + condition_label(*condition.points) + ":";
            for (const std::string& family : write::families)
                line += (family == write::families.front() ? " " : "; ") + figures(family, condition.of(family));
            lines.push_back(line);
        }
    }
}

}

TableFigure table_figure(const write::ArcModel& arc, const measure::ConditionPoints& direct, bool on_grid)
{
    write::ArcAt at = write::arc_at(arc, direct.slew, direct.load_rise, direct.load_fall);
    struct Entry {
        const char* name;
        double model;
        double direct;
    };
    const Entry entries[] = {{"settled_rise", at.settled_rise, direct.rise.settled_delay},
                             {"settled_fall", at.settled_fall, direct.fall.settled_delay},
                             {"slew_rise", at.slew_rise, direct.rise.output_slew},
                             {"slew_fall", at.slew_fall, direct.fall.output_slew}};
    TableFigure worst;
    double worst_share = -1;
    for (const Entry& entry : entries) {
        double error = std::abs(entry.model - entry.direct);
        double bound = on_grid ? table_bound_ps : fit::delay_bound(entry.direct);
        if (!std::isfinite(error))
            throw Error(std::string(entry.name) + " of " + arc.pin + " is not a finite number");
        if (error / bound > worst_share) {
            worst_share = error / bound;
            worst = {error, bound, entry.name};
        }
    }
    return worst;
}

ParameterFigure exp_parameter_figure(const write::ArcModel& arc, const write::ArcModel& refit,
                                     const measure::ConditionPoints& direct)
{
    auto index = [](const std::vector<double>& axis, double value, const char* name) {
        for (std::size_t i = 0; i < axis.size(); ++i) {
            if (axis[i] == value)
                return i;
        }
        throw Error(std::string("condition ") + format("%g", value) + " is not a grid point of " + name);
    };
    if (arc.index_1 != refit.index_1 || arc.index_2 != refit.index_2)
        throw Error("the file's grid of " + arc.pin + " is not the grid of its points");
    std::size_t row = index(arc.index_1, direct.slew, "index_1");
    std::size_t column = index(arc.index_2, direct.load, "index_2");
    struct Entry {
        const char* name;
        const write::Values* file;
        const write::Values* fresh;
    };
    const Entry entries[] = {{"tau_rise", &arc.tau_rise, &refit.tau_rise},
                             {"tau_fall", &arc.tau_fall, &refit.tau_fall},
                             {"exp_delay_pure", &arc.exp_delay_pure, &refit.exp_delay_pure}};
    ParameterFigure worst;
    worst.error = -1;
    for (const Entry& entry : entries) {
        double error = std::abs(entry.file->at(row).at(column) - entry.fresh->at(row).at(column));
        if (!std::isfinite(error))
            throw Error(std::string(entry.name) + " of " + arc.pin + " is not a finite number");
        if (error > worst.error)
            worst = {error, entry.name};
    }
    return worst;
}

std::vector<Item> delayfn_cell_items(const measure::CellPoints& points, const write::DelayFile& file,
                                     std::vector<std::string>* left_out)
{
    if (file.cell != points.cell)
        throw Error("the delay-function file of " + points.cell + " is written for " + file.cell);
    std::vector<Item> items;
    write::DelayModels refit = write::model_cell(points, file.corner, file.generator);

    for (const measure::ArcPoints& arc : points.arcs) {
        std::string name = write::arc_name(arc);
        std::string prefix = "delayfn:" + points.cell + "/" + name;
        const write::ArcModel* written = nullptr;
        for (const write::ArcModel& model : file.arcs) {
            if (model.pin == arc.arc.pin && model.when == arc.arc.when)
                written = &model;
        }

        // an arc left out of the file is fitted afresh, so a listed miss that now passes is seen
        if (!written) {
            for (const write::ArcVerdict& verdict : refit.arcs) {
                if (verdict.name != name)
                    continue;
                std::string note = "not in the file; worst held-out";
                double least = INFINITY;
                for (const std::string& family : write::families) {
                    auto worst = verdict.worst(family);
                    note += (family == "exp" ? " " : ", ") + family + " " + format("%.2f", worst.second) + " ps";
                    least = std::min(least, worst.first);
                }
                bool passes = false;
                for (const std::string& family : write::families)
                    passes = passes || verdict.passes(family);
                if (!verdict.failure.empty())
                    note += "; " + verdict.failure;
                Item missing = item(prefix, least, 1, "of bound", note);
                missing.pass = false;
                if (passes)
                    missing.note = "passes on a fresh fit but is missing from the file";
                items.push_back(missing);
                if (left_out)
                    describe(*left_out, prefix, verdict);
            }
            continue;
        }

        if (std::find(write::families.begin(), write::families.end(), written->family) == write::families.end())
            throw Error(prefix + " has the family " + written->family);
        const write::ArcModel* fresh = nullptr;
        for (const write::ArcVerdict& verdict : refit.arcs) {
            if (verdict.name == name && verdict.complete)
                fresh = &verdict.model;
        }
        if (!fresh)
            throw Error(prefix + " is in the file but its points give no complete fit");
        std::size_t first = items.size();
        for (const measure::ConditionPoints& condition : arc.conditions)
            condition_items(items, prefix, *written, condition, fresh);
        for (const measure::ConditionPoints& condition : arc.off_grid)
            condition_items(items, prefix, *written, condition, nullptr);
        if (arc.off_grid.empty())
            throw Error(prefix + " has no off-grid condition to judge its interpolation on");

        bool all = true;
        for (std::size_t i = first; i < items.size(); ++i)
            all = all && items[i].pass;
        Item summary = item(prefix, all ? 0 : 1, 0, "misses", written->family + " written");
        items.insert(items.begin() + static_cast<long>(first), summary);
    }
    for (const write::ArcModel& model : file.arcs) {
        bool known = false;
        for (const measure::ArcPoints& arc : points.arcs)
            known = known || (arc.arc.pin == model.pin && arc.arc.when == model.when);
        if (!known)
            throw Error("the delay-function file of " + points.cell + " holds an arc of pin " + model.pin + " with no points");
    }
    return items;
}

std::vector<Item> delayfn_items(const measure::Config& config, const fs::path& build, std::vector<std::string>* left_out)
{
    std::vector<Item> items;
    for (const std::string& cell : config.delay_functions.cells) {
        measure::CellPoints points =
            write::read_points(build / "delayfn" / "points" / config.corner.name / (cell + ".json"));
        if (points.held_out_seed != config.delay_functions.held_out_seed)
            throw Error(cell + ": the held-out points were drawn with seed " + std::to_string(points.held_out_seed) +
                        " and the configuration gives " + std::to_string(config.delay_functions.held_out_seed));
        write::DelayFile file = write::read_delay_file(build / "delayfn" / config.corner.name / (cell + ".json"));
        std::vector<Item> cell_items = delayfn_cell_items(points, file, left_out);
        items.insert(items.end(), cell_items.begin(), cell_items.end());
    }
    return items;
}

}
