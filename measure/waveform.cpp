#include "measure/waveform.hpp"

#include <algorithm>
#include <stdexcept>

namespace scrim::measure {

Waveform::Waveform(std::vector<double> t, std::vector<double> v) : time(std::move(t)), value(std::move(v)) {
    if (time.size() != value.size())
        throw std::invalid_argument("waveform: " + std::to_string(time.size()) + " times but " +
                                    std::to_string(value.size()) + " values");
    if (time.size() < 2) throw std::invalid_argument("waveform: fewer than 2 points");
    for (std::size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1]) throw std::invalid_argument("waveform: time goes backwards");
}

double Waveform::at(double t) const {
    if (t < time.front() || t > time.back())
        throw std::out_of_range("waveform: time " + std::to_string(t) + " outside its span");
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end()) return value.back();
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    if (i == 0) return value.front();
    double span = time[i] - time[i - 1];
    if (span <= 0) return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span;
}

std::vector<double> Waveform::at_sorted(const std::vector<double>& times) const {
    std::vector<double> out;
    out.reserve(times.size());
    std::size_t i = 1;
    if (!times.empty()) {
        auto upper = std::upper_bound(time.begin(), time.end(), times.front());
        i = std::max<std::size_t>(1, static_cast<std::size_t>(upper - time.begin()));
        if (i >= time.size()) i = time.size() - 1;
    }
    double last = -1e300;
    for (double t : times) {
        if (t < last) throw std::invalid_argument("waveform: sample times not in order");
        if (t < time.front() || t > time.back())
            throw std::out_of_range("waveform: time " + std::to_string(t) + " outside its span");
        last = t;
        if (time[i] < t) {
            std::size_t step = 1;
            while (i + step < time.size() && time[i + step] < t) step *= 2;
            auto end = time.begin() + static_cast<long>(std::min(i + step + 1, time.size()));
            i = static_cast<std::size_t>(std::lower_bound(time.begin() + static_cast<long>(i), end, t) - time.begin());
            if (i >= time.size()) i = time.size() - 1;
        }
        double span = time[i] - time[i - 1];
        out.push_back(span <= 0 ? value[i]
                                : value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span);
    }
    return out;
}

std::vector<double> Waveform::crossings(double threshold, bool rising) const {
    std::vector<double> out;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double before = value[i - 1] - threshold;
        double after = value[i] - threshold;
        bool crossed = rising ? (before < 0 && after >= 0) : (before > 0 && after <= 0);
        if (!crossed) continue;
        out.push_back(time[i - 1] + (time[i] - time[i - 1]) * before / (before - after));
    }
    return out;
}

Waveform difference(const Waveform& a, const Waveform& b) {
    if (a.time != b.time) throw std::invalid_argument("waveform difference: time scales differ");
    std::vector<double> value(a.value.size());
    for (std::size_t i = 0; i < value.size(); ++i) value[i] = a.value[i] - b.value[i];
    return Waveform(a.time, value);
}

}  // namespace scrim::measure
