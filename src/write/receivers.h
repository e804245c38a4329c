#pragma once

#include <string>

#include "measure/delay_function.h"
#include "write/delay_file.h"

namespace cuvol::write {

// a grid condition measured twice, with a top-up capacitor in place of all but its first receivers and with whole
// receivers, and the written channel's error on the whole-receiver points
struct ReceiverComparison {
    std::string cell;
    std::string pin;
    const measure::ConditionPoints* top_up = nullptr;
    const measure::ConditionPoints* whole = nullptr;
    // the channel of the grid point, fitted on the top-up condition: the file's, or a fresh fit where the file
    // leaves the arc out
    std::string family;
    bool fitted_afresh = false;
    double worst = 0;
    double bound = 0;
    double worst_time = 0;
    int worst_direction = 0;
    int points = 0;
};

ReceiverComparison compare_receivers(const std::string& cell, const measure::ArcPoints& arc,
                                     const measure::ConditionPoints& whole, const ArcModel* written);

std::string receivers_report(const std::string& generator, const ReceiverComparison& comparison);

}
