#include "write/report.h"

#include <cstdio>
#include <sstream>

#include "text.h"

namespace cuvol::write {

namespace {

std::string joined(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + format("%g", value);
    return text.empty() ? "none" : text;
}

}

std::string settled_report(const std::string& config, const measure::Corner& corner, const std::vector<CellReport>& cells,
                           double wall_seconds, int workers)
{
    std::ostringstream out;
    out << "# Settled tables\n\n";
    out << "Written by `cuvol liberty --config " << config << "` at corner " << corner.name << " ("
        << format("%g", corner.vdd) << " V, " << format("%g", corner.temperature) << " C) with " << workers
        << " workers in " << format("%.1f", wall_seconds) << " s.\n\n";

    out << "| cell | library | arcs | points | runs | core-s | written |\n";
    out << "|---|---|---|---|---|---|---|\n";
    for (const CellReport& cell : cells) {
        std::size_t points = 0;
        for (const measure::ArcPlan& arc : cell.plan->arcs)
            points += arc.slews.size() * arc.loads.size();
        out << "| " << cell.plan->cell << " | " << cell.plan->kit_cell.header.library_name << " | "
            << cell.plan->arcs.size() << " | " << points << " | " << cell.tables->runs << " | "
            << format("%.1f", cell.tables->seconds) << " | " << (cell.written ? "yes" : "no: " + cell.withheld) << " |\n";
    }

    out << "\n## Arcs and grids\n\n";
    out << "| cell | pin | when | sense | slews (ps) | loads (fF) | added slews | added loads |\n";
    out << "|---|---|---|---|---|---|---|---|\n";
    for (const CellReport& cell : cells) {
        for (const measure::ArcPlan& arc : cell.plan->arcs) {
            out << "| " << cell.plan->cell << " | " << arc.arc.pin << " | " << (arc.arc.when.empty() ? "-" : arc.arc.when)
                << " | " << arc.arc.sense << " | " << joined(arc.slews) << " | " << joined(arc.loads) << " | "
                << joined(arc.added_slews) << " | " << joined(arc.added_loads) << " |\n";
        }
    }

    out << "\n## Pin capacitance\n\nCharge drawn by the pin over a full rise and a full fall, divided by VDD, at the "
           "first slew and load of the pin's first arc.\n\n";
    out << "| cell | pin | rise (fF) | fall (fF) | mean (fF) |\n|---|---|---|---|---|\n";
    for (const CellReport& cell : cells) {
        for (const InputPin& pin : cell.tables->model.inputs) {
            out << "| " << cell.plan->cell << " | " << pin.name << " | " << format("%.4f", pin.rise_capacitance) << " | "
                << format("%.4f", pin.fall_capacitance) << " | "
                << format("%.4f", 0.5 * (pin.rise_capacitance + pin.fall_capacitance)) << " |\n";
        }
    }

    bool any = false;
    for (const CellReport& cell : cells)
        any = any || !cell.tables->notes.empty();
    out << "\n## Repeated runs\n\n";
    if (!any)
        out << "No run was repeated and no window was widened.\n";
    for (const CellReport& cell : cells) {
        for (const std::string& note : cell.tables->notes)
            out << "- " << note << "\n";
    }
    return out.str();
}

}
