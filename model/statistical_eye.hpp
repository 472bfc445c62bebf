// Statistical eye of the slicer input and its BER estimate
#pragma once

#include <map>
#include <vector>

#include "model/analog.hpp"

namespace scrim::model {

struct EyeSettings {
    double noise_rms = 0;
    double jitter_rms = 0;
    double sensitivity = 0;
    double voltage_step = 0.05e-3;
    int exact_terms = 32;  // largest cursors convolved exactly, the rest taken as Gaussian
};

// Slicer input v(t) = offset + sum_n (packet + b_n - 1/2) p(t - nT) + sum_i a_i x(t - phase - iT) + noise,
// with random equiprobable bits b_n and a_i = +-1. Times are measured from the launch of the bit being
// decided (n = 0), and the aggressor's bit 0 is launched at `aggressor_phase`.
class StatisticalEye {
public:
    StatisticalEye(const Pulse& data, double packet, double offset, const Pulse* aggressor, double aggressor_phase,
                   double ui, const EyeSettings& settings);

    double ui() const { return ui_; }
    double step() const { return step_; }

    // Grid time nearest a time, and the time of a grid index
    long index_of(double time) const;
    double time_of(long index) const { return start_ + static_cast<double>(index) * step_; }

    // Sampling time of the largest cursor, where a trained slicer is expected
    double peak_time() const { return peak_time_; }

    // Estimated BER at a grid index and threshold, noise only, and with jitter averaged in
    double ber_noise(long index, double threshold);
    double ber(long index, double threshold);

    // Estimated BER against sampling time, from centre - span to centre + span
    std::vector<std::pair<double, double>> bathtub(double centre, double threshold, double span);

    // Width in seconds around a time where the BER estimate stays at or below the limit (0 if not at it)
    double opening(double time, double threshold, double limit = 1e-12);

    // Worst-case eye height at a time (every pattern, noise and jitter off), and its best over a UI
    double worst_height(double time) const;
    double best_worst_height(double* at = nullptr) const;

private:
    struct Distribution {
        double mean = 0;       // offset and common part of every packet
        double main = 0;       // p(t), a one adds main/2 and a zero takes it off
        double sigma = 0;      // small cursors and noise
        double low = 0;        // voltage of bin 0
        std::vector<double> mass;
    };
    const Distribution& distribution(long index);
    double error_probability(const Distribution& d, double threshold) const;

    std::vector<double> victim_cursors(double time) const;
    std::vector<double> aggressor_cursors(double time) const;

    Pulse data_;
    Pulse aggressor_;
    bool has_aggressor_;
    double packet_, offset_, aggressor_phase_, ui_;
    EyeSettings settings_;
    double start_, step_;
    double peak_time_ = 0;
    std::map<long, Distribution> cache_;
    std::vector<double> jitter_weights_;
};

// Aggressor launch phase in [0, UI), in steps, that leaves the smallest worst-case eye height
double worst_aggressor_phase(const Pulse& data, double packet, double offset, const Pulse& aggressor, double ui,
                             double step, double* height = nullptr);

}  // namespace scrim::model
