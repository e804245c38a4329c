#include "devices/table.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "error.h"

namespace cuvol::devices {

namespace {

// a point this close to an edge counts as on it, so that a sum of grid steps still lands inside
constexpr double edge_tolerance = 1e-12;

void check_axis(const std::vector<double>& axis, const char* name)
{
    if (axis.size() < 2)
        throw Error(std::string("table axis ") + name + " has fewer than two points");
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]))
            throw Error(std::string("table axis ") + name + " holds a value that is not a number");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw Error(std::string("table axis ") + name + " does not rise at index " + std::to_string(i));
    }
}

struct Bracket {
    std::size_t low = 0;
    double fraction = 0;
};

Bracket bracket(const std::vector<double>& axis, double value, const char* name)
{
    if (!(value >= axis.front() - edge_tolerance && value <= axis.back() + edge_tolerance)) {
        char text[160];
        std::snprintf(text, sizeof text, "%s %.9g V lies outside the table (%.9g to %.9g V)", name, value,
                      axis.front(), axis.back());
        throw Error(text);
    }
    auto upper = std::upper_bound(axis.begin(), axis.end(), value);
    std::size_t low = upper == axis.begin() ? 0 : static_cast<std::size_t>(upper - axis.begin()) - 1;
    low = std::min(low, axis.size() - 2);
    double fraction = (value - axis[low]) / (axis[low + 1] - axis[low]);
    return {low, std::clamp(fraction, 0.0, 1.0)};
}

double between(double a, double b, double fraction, Scale scale)
{
    // a geometric mean needs two values of one sign; gate leakage at zero drain voltage changes sign
    if (scale == Scale::logarithmic && a * b > 0)
        return std::copysign(std::exp(std::log(std::abs(a)) * (1 - fraction) + std::log(std::abs(b)) * fraction), a);
    return a * (1 - fraction) + b * fraction;
}

}

Table::Table(std::vector<double> gate, std::vector<double> drain, std::vector<double> values, Scale along_gate)
    : gate_(std::move(gate)), drain_(std::move(drain)), values_(std::move(values)), along_gate_(along_gate)
{
    check_axis(gate_, "gate voltage");
    check_axis(drain_, "drain voltage");
    if (values_.size() != gate_.size() * drain_.size())
        throw Error("table holds " + std::to_string(values_.size()) + " values for a grid of " +
                    std::to_string(gate_.size()) + " by " + std::to_string(drain_.size()));
    for (double value : values_) {
        if (!std::isfinite(value))
            throw Error("table holds a value that is not a number");
    }
}

double Table::value(std::size_t gate_index, std::size_t drain_index) const
{
    if (gate_index >= gate_.size() || drain_index >= drain_.size())
        throw Error("table index lies outside the grid");
    return values_[gate_index * drain_.size() + drain_index];
}

double Table::at(double gate_voltage, double drain_voltage) const
{
    if (values_.empty())
        throw Error("table is empty");
    Bracket g = bracket(gate_, gate_voltage, "gate voltage");
    Bracket d = bracket(drain_, drain_voltage, "drain voltage");
    double near = between(value(g.low, d.low), value(g.low + 1, d.low), g.fraction, along_gate_);
    double far = between(value(g.low, d.low + 1), value(g.low + 1, d.low + 1), g.fraction, along_gate_);
    return near * (1 - d.fraction) + far * d.fraction;
}

}
