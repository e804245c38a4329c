#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "circuits/reference.h"
#include "measure/config.h"
#include "measure/delay_function.h"

namespace cuvol::circuits {

// input slew of a gate in a case, from a settled transistor-level run, and the delay-equivalent load it drives
struct GateOperation {
    std::string case_name;
    std::string instance;
    std::string cell;
    std::string pin;
    double slew = 0;
    double rise_load = 0;
    double fall_load = 0;
    // the gate's own delays in the settled run, per output edge
    double settled_rise = 0;
    double settled_fall = 0;
};

struct CaseOperation {
    std::vector<GateOperation> gates;
    std::vector<std::string> not_measured;
};

CaseOperation operate_cases(const measure::Setup& setup, const std::vector<std::string>& cells,
                            const std::map<std::string, std::vector<measure::PinLoad>>& pins,
                            const std::filesystem::path& cases, const std::filesystem::path& executable);

CaseOperation operate_circuits(const measure::Setup& setup, const std::vector<std::string>& cells,
                               const std::map<std::string, std::vector<measure::PinLoad>>& pins,
                               const std::vector<Circuit>& circuits, const std::filesystem::path& executable);

std::vector<Circuit> prepare_cases(const measure::Setup& setup, const std::filesystem::path& cases);

// for each arc of the cell, the cell and pin that most often drive its gates in the cases and the pin that their
// outputs most often drive; the cell's other gates stand in for a pin that no gate uses, and INVx2 A of the
// flavour for a cell that no case uses
std::vector<measure::ArcContext> arc_contexts(const std::vector<Circuit>& circuits, const measure::CellPlan& cell);

// the median slew and load of the gates of a cell's pin, or of the cell's gates where no gate uses the pin
measure::OffGridCondition most_used(const std::vector<GateOperation>& gates, const std::string& cell,
                                    const std::string& pin);

}
