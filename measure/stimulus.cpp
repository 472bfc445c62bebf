#include "measure/stimulus.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace scrim::measure {

std::string format_number(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

void write_pwl(std::ostream& out, const PwlLine& line, const std::vector<int>& bits) {
    if (!(line.period > 0)) throw std::invalid_argument("PWL: the period must be positive");
    if (!(line.edge > 0) || line.edge >= line.period)
        throw std::invalid_argument("PWL: the edge time must be positive and shorter than the period");
    if (line.start < 0) throw std::invalid_argument("PWL: the start time must not be negative");
    if (bits.empty()) throw std::invalid_argument("PWL: no bits for " + line.source);

    out << line.source << ' ' << line.node << ' ' << line.reference << " pwl(\n";
    out << "+ 0 " << line.idle << '\n';
    double last_time = 0;
    std::string level = line.idle;
    for (std::size_t i = 0; i < bits.size(); ++i) {
        const std::string& next = bits[i] ? line.high : line.low;
        if (next == level) continue;
        double time = line.start + static_cast<double>(i) * line.period;
        if (time > last_time) out << "+ " << format_number(time) << ' ' << level << '\n';
        out << "+ " << format_number(time + line.edge) << ' ' << next << '\n';
        last_time = time + line.edge;
        level = next;
    }
    out << "+ )\n";
}

}  // namespace scrim::measure
