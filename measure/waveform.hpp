// Sampled waveforms with linear interpolation between time points
#pragma once

#include <string>
#include <vector>

namespace scrim::measure {

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;

    Waveform() = default;
    Waveform(std::vector<double> time, std::vector<double> value);

    double start() const { return time.front(); }
    double stop() const { return time.back(); }
    double at(double t) const;

    // Times must be in ascending order; this walks the waveform once.
    std::vector<double> at_sorted(const std::vector<double>& times) const;

    // Times where the waveform crosses the threshold going up (or down), interpolated
    std::vector<double> crossings(double threshold, bool rising) const;
};

Waveform difference(const Waveform& a, const Waveform& b);

}  // namespace scrim::measure
