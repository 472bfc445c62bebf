#include "measure/energy.hpp"

#include <stdexcept>

namespace scrim::measure {

double integrate(const Waveform& wave, double from, double to) {
    if (!(to > from)) throw std::invalid_argument("integral: the window is empty");
    if (from < wave.start() || to > wave.stop())
        throw std::out_of_range("integral: window " + std::to_string(from) + " to " + std::to_string(to) +
                                " s lies outside the waveform (" + std::to_string(wave.start()) + " to " +
                                std::to_string(wave.stop()) + " s)");
    double sum = 0;
    double last_time = from;
    double last_value = wave.at(from);
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        double t = wave.time[i];
        if (t <= from) continue;
        if (t >= to) break;
        sum += 0.5 * (last_value + wave.value[i]) * (t - last_time);
        last_time = t;
        last_value = wave.value[i];
    }
    sum += 0.5 * (last_value + wave.at(to)) * (to - last_time);
    return sum;
}

double supply_energy(const Waveform& current, double voltage, double from, double to) {
    return -voltage * integrate(current, from, to);
}

}  // namespace scrim::measure
