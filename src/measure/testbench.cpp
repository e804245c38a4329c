#include "measure/testbench.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "error.h"

namespace cuvol::measure {

std::string deck_number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string read_text(const std::filesystem::path& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error("cannot read " + path.string());
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

bool on_step_grid(double time, double step)
{
    for (double grid : {step, step * 0.97}) {
        double cells = time / grid;
        double fraction = cells - std::floor(cells);
        if (fraction < 1e-3 || fraction > 1 - 1e-3)
            return true;
    }
    return false;
}

double off_grid_start(double earliest, double ramp, double step)
{
    static const double offsets[] = {0.013, 0.029, 0.047, 0.071, 0.089};
    double base = std::ceil(earliest);
    for (double offset : offsets) {
        double start = base + offset;
        if (!on_step_grid(start, step) && !on_step_grid(start + ramp, step))
            return start;
    }
    throw Error("no start off the step grid for a ramp of " + deck_number(ramp) + " ps");
}

std::string port_nodes(const std::vector<std::string>& ports, const std::map<std::string, std::string>& nodes,
                       const std::string& cell)
{
    std::string line;
    for (const std::string& port : ports) {
        auto found = nodes.find(port);
        if (found == nodes.end())
            throw Error(cell + ": port " + port + " has no testbench node");
        line += (line.empty() ? "" : " ") + found->second;
    }
    return line;
}

}
