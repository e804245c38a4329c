#pragma once

#include <string>
#include <vector>

#include "measure/settled.h"

namespace cuvol::write {

struct CellReport {
    const measure::CellPlan* plan = nullptr;
    const measure::CellTables* tables = nullptr;
    bool written = false;
    std::string withheld;
};

std::string settled_report(const std::string& config, const measure::Corner& corner, const std::vector<CellReport>& cells,
                           double wall_seconds, int workers);

}
