#pragma once

#include <vector>

namespace cuvol::devices {

enum class Scale { linear, logarithmic };

// values over a rectilinear grid of gate and drain voltage, row by row in gate voltage
class Table {
public:
    Table() = default;
    Table(std::vector<double> gate, std::vector<double> drain, std::vector<double> values, Scale along_gate);

    double at(double gate_voltage, double drain_voltage) const;
    double value(std::size_t gate_index, std::size_t drain_index) const;

    const std::vector<double>& gate() const { return gate_; }
    const std::vector<double>& drain() const { return drain_; }
    Scale along_gate() const { return along_gate_; }

private:
    std::vector<double> gate_;
    std::vector<double> drain_;
    std::vector<double> values_;
    Scale along_gate_ = Scale::linear;
};

}
