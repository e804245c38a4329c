#include "check/case_grid.h"

#include <algorithm>
#include <map>

#include "circuits/operating.h"
#include "error.h"
#include "text.h"
#include "write/points.h"

namespace cuvol::check {

namespace fs = std::filesystem;

Item grid_item(const GateCondition& gate, const std::vector<double>& slews, const std::vector<double>& rise_loads,
               const std::vector<double>& fall_loads)
{
    Item item;
    item.key = gate.key;
    item.figure = std::max({write::outside_share(gate.slew, slews), write::outside_share(gate.rise_load, rise_loads),
                            write::outside_share(gate.fall_load, fall_loads)});
    item.bound = write::clamp_share;
    item.unit = "of span";
    item.pass = item.figure <= write::clamp_share;
    item.note = "slew " + format("%.2f", gate.slew) + " ps in " + format("%g", slews.front()) + " to " +
                format("%g", slews.back()) + ", load " + format("%.3f", gate.rise_load) + " fF rising in " +
                format("%.3f", rise_loads.front()) + " to " + format("%.3f", rise_loads.back()) + " and " +
                format("%.3f", gate.fall_load) + " fF falling in " + format("%.3f", fall_loads.front()) + " to " +
                format("%.3f", fall_loads.back());
    return item;
}

CaseGrid case_grid_items(const measure::Setup& settled_setup, const measure::Config& config, const fs::path& cases,
                         const fs::path& executable)
{
    measure::Setup setup = settled_setup;
    setup.max_step = config.delay_functions.max_step;
    fs::path points_folder = setup.build / "delayfn" / "points" / setup.corner.name;
    std::map<std::string, std::vector<measure::PinLoad>> pins =
        write::read_pin_loads(setup.build / "delayfn" / "pins" / (setup.corner.name + ".json"));
    std::map<std::string, measure::CellPoints> points;
    for (const std::string& cell : config.delay_functions.cells)
        points[cell] = write::read_points(points_folder / (cell + ".json"));

    circuits::CaseOperation operation =
        circuits::operate_cases(setup, config.delay_functions.cells, pins, cases, executable);
    CaseGrid grid;
    for (const circuits::GateOperation& operated : operation.gates) {
        const measure::ArcPoints* arc = nullptr;
        for (const measure::ArcPoints& candidate : points.at(operated.cell).arcs) {
            if (candidate.arc.pin == operated.pin)
                arc = &candidate;
        }
        if (!arc)
            throw Error(operated.case_name + "/" + operated.instance + ": " + operated.cell +
                        " has no measured arc of pin " + operated.pin);
        GateCondition gate;
        gate.key = "cases:" + operated.case_name + "/" + operated.instance;
        gate.slew = operated.slew;
        gate.rise_load = operated.rise_load;
        gate.fall_load = operated.fall_load;
        grid.items.push_back(grid_item(gate, arc->slews, arc->loads_of(1), arc->loads_of(-1)));
    }
    grid.not_measured = operation.not_measured;
    return grid;
}

}
