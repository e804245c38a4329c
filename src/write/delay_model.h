#pragma once

#include <memory>
#include <string>
#include <vector>

#include "fit/channel.h"
#include "fit/fitted.h"
#include "fit/judge.h"
#include "measure/delay_function.h"
#include "write/delay_file.h"

namespace cuvol::write {

fit::DirectionData training_of(const measure::DirectionPoints& direction);
fit::Direct direct_of(const measure::DirectionPoints& direction);
fit::Waveform waveform_of(const measure::DirectionPoints& direction);

struct FamilyVerdict {
    bool judged = false;
    std::string failure;
    fit::Figures figures;
    bool pass = false;
};

// the channel of a family at one condition of an arc
std::unique_ptr<fit::Channel> family_channel(const ArcAt& at, const std::string& family);

// one family at one condition, from the model's tables as a reader sees them
FamilyVerdict judge_family(const ArcModel& model, const std::string& family, const measure::ConditionPoints& direct);

struct ConditionVerdict {
    const measure::ConditionPoints* points = nullptr;
    fit::ExpFit exp_fit;
    fit::WaveformFit waveform_fit;
    fit::FittedFit fitted_fit;
    FamilyVerdict exp;
    FamilyVerdict waveform;
    FamilyVerdict fitted;

    const FamilyVerdict& of(const std::string& family) const;
};


struct ArcVerdict {
    std::string name;
    ArcModel model;
    bool complete = false;
    std::string failure;
    std::vector<ConditionVerdict> grid;
    std::vector<ConditionVerdict> off_grid;

    // a complete arc whose family passes at every grid and off-grid condition
    bool passes(const std::string& family) const;

    // worst held-out ratio and error of a family over every condition
    std::pair<double, double> worst(const std::string& family) const;
};

struct DelayModels {
    DelayFile file;
    std::vector<ArcVerdict> arcs;
};

std::string arc_name(const measure::ArcPoints& arc);
DelayModels model_cell(const measure::CellPoints& points, const measure::Corner& corner, const std::string& generator);

std::string delay_model_report(const std::string& config, const std::vector<measure::CellPoints>& cells,
                               const std::vector<DelayModels>& models);

}
