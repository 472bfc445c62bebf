#include "model/statistical_eye.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace scrim::model {

namespace {

// Lower and upper Gaussian tails, accurate far out
double lower_tail(double x) { return 0.5 * std::erfc(-x / std::sqrt(2.0)); }
double upper_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

constexpr double reach_sigmas = 12;

}  // namespace

StatisticalEye::StatisticalEye(const Pulse& data, double packet, double offset, const Pulse* aggressor,
                               double aggressor_phase, double ui, const EyeSettings& settings)
    : data_(data),
      has_aggressor_(aggressor && !aggressor->value.empty()),
      packet_(packet),
      offset_(offset),
      aggressor_phase_(aggressor_phase),
      ui_(ui),
      settings_(settings),
      start_(data.start),
      step_(data.step) {
    if (data.value.empty() || !(data.step > 0)) throw std::invalid_argument("statistical eye: empty data pulse");
    if (has_aggressor_) aggressor_ = *aggressor;
    if (!(settings.voltage_step > 0) || settings.noise_rms < 0 || settings.jitter_rms < 0)
        throw std::invalid_argument("statistical eye: bad settings");

    std::size_t peak = 0;
    for (std::size_t i = 0; i < data.value.size(); ++i)
        if (std::fabs(data.value[i]) > std::fabs(data.value[peak])) peak = i;
    peak_time_ = time_of(static_cast<long>(peak));

    if (settings.jitter_rms > 0) {
        int reach = static_cast<int>(std::ceil(6 * settings.jitter_rms / step_));
        double sum = 0;
        for (int m = -reach; m <= reach; ++m) {
            double weight = lower_tail((m + 0.5) * step_ / settings.jitter_rms) -
                            lower_tail((m - 0.5) * step_ / settings.jitter_rms);
            jitter_weights_.push_back(weight);
            sum += weight;
        }
        for (double& weight : jitter_weights_) weight /= sum;
    } else {
        jitter_weights_.assign(1, 1.0);
    }
}

long StatisticalEye::index_of(double time) const {
    return static_cast<long>(std::lround((time - start_) / step_));
}

std::vector<double> StatisticalEye::victim_cursors(double time) const {
    std::vector<double> cursors;
    long first = static_cast<long>(std::floor((time - data_.stop()) / ui_));
    long last = static_cast<long>(std::ceil((time - data_.start) / ui_));
    for (long k = first; k <= last; ++k)
        if (k != 0) cursors.push_back(data_.at(time - static_cast<double>(k) * ui_));
    return cursors;
}

std::vector<double> StatisticalEye::aggressor_cursors(double time) const {
    std::vector<double> cursors;
    if (!has_aggressor_) return cursors;
    double shifted = time - aggressor_phase_;
    long first = static_cast<long>(std::floor((shifted - aggressor_.stop()) / ui_));
    long last = static_cast<long>(std::ceil((shifted - aggressor_.start) / ui_));
    for (long i = first; i <= last; ++i) cursors.push_back(aggressor_.at(shifted - static_cast<double>(i) * ui_));
    return cursors;
}

const StatisticalEye::Distribution& StatisticalEye::distribution(long index) {
    auto found = cache_.find(index);
    if (found != cache_.end()) return found->second;

    double time = time_of(index);
    Distribution d;
    d.main = data_.at(time);
    std::vector<double> victim = victim_cursors(time);
    double common = d.main;
    for (double p : victim) common += p;
    d.mean = offset_ + packet_ * common;

    // Every other bit moves the input by +-amplitude
    std::vector<double> amplitudes;
    for (double p : victim) amplitudes.push_back(0.5 * p);
    for (double x : aggressor_cursors(time)) amplitudes.push_back(x);
    std::sort(amplitudes.begin(), amplitudes.end(), [](double a, double b) { return std::fabs(a) > std::fabs(b); });
    std::size_t exact = std::min<std::size_t>(amplitudes.size(), static_cast<std::size_t>(settings_.exact_terms));
    double variance = settings_.noise_rms * settings_.noise_rms;
    for (std::size_t k = exact; k < amplitudes.size(); ++k) variance += amplitudes[k] * amplitudes[k];
    d.sigma = std::sqrt(variance);

    double reach = 0;
    for (std::size_t k = 0; k < exact; ++k) reach += std::fabs(amplitudes[k]);
    double dv = settings_.voltage_step;
    auto half = static_cast<std::size_t>(std::ceil(reach / dv)) + 2;
    d.low = d.mean - static_cast<double>(half) * dv;
    d.mass.assign(2 * half + 1, 0.0);
    d.mass[half] = 1.0;
    std::vector<double> next(d.mass.size());
    for (std::size_t k = 0; k < exact; ++k) {
        // Shift by +-a, a fractional shift split between the two nearest bins
        double shift = std::fabs(amplitudes[k]) / dv;
        auto whole = static_cast<std::size_t>(shift);
        double part = shift - static_cast<double>(whole);
        std::fill(next.begin(), next.end(), 0.0);
        for (std::size_t i = 0; i < d.mass.size(); ++i) {
            double m = d.mass[i];
            if (m == 0) continue;
            double h = 0.5 * m;
            std::size_t up = i + whole;
            if (up < next.size()) next[up] += h * (1 - part);
            if (up + 1 < next.size()) next[up + 1] += h * part;
            if (i >= whole) next[i - whole] += h * (1 - part);
            if (i >= whole + 1) next[i - whole - 1] += h * part;
        }
        d.mass.swap(next);
    }
    return cache_.emplace(index, std::move(d)).first->second;
}

// A decision is 1 when v > threshold. Within the sensitivity either way is taken as a coin toss, so an
// error is the mean of the chances beyond threshold - s and threshold + s.
double StatisticalEye::error_probability(const Distribution& d, double threshold) const {
    double s = settings_.sensitivity;
    double dv = settings_.voltage_step;
    double sum = 0;
    if (d.sigma == 0) {
        for (std::size_t i = 0; i < d.mass.size(); ++i) {
            if (d.mass[i] == 0) continue;
            double v = d.low + static_cast<double>(i) * dv;
            double one = v + 0.5 * d.main, zero = v - 0.5 * d.main;
            double one_wrong = 0.5 * ((one < threshold - s) + (one < threshold + s));
            double zero_wrong = 0.5 * ((zero > threshold - s) + (zero > threshold + s));
            sum += d.mass[i] * 0.5 * (one_wrong + zero_wrong);
        }
        return sum;
    }
    double reach = reach_sigmas * d.sigma + s;
    for (std::size_t i = 0; i < d.mass.size(); ++i) {
        if (d.mass[i] == 0) continue;
        double v = d.low + static_cast<double>(i) * dv;
        double one = v + 0.5 * d.main, zero = v - 0.5 * d.main;
        double one_wrong = 0, zero_wrong = 0;
        if (one - threshold < reach)
            one_wrong = 0.5 * (lower_tail((threshold - s - one) / d.sigma) + lower_tail((threshold + s - one) / d.sigma));
        if (threshold - zero < reach)
            zero_wrong = 0.5 * (upper_tail((threshold - s - zero) / d.sigma) + upper_tail((threshold + s - zero) / d.sigma));
        sum += d.mass[i] * 0.5 * (one_wrong + zero_wrong);
    }
    return sum;
}

double StatisticalEye::ber_noise(long index, double threshold) {
    return error_probability(distribution(index), threshold);
}

double StatisticalEye::ber(long index, double threshold) {
    long reach = static_cast<long>(jitter_weights_.size() / 2);
    double sum = 0;
    for (long m = -reach; m <= reach; ++m)
        sum += jitter_weights_[static_cast<std::size_t>(m + reach)] * ber_noise(index + m, threshold);
    return sum;
}

std::vector<std::pair<double, double>> StatisticalEye::bathtub(double centre, double threshold, double span) {
    std::vector<std::pair<double, double>> curve;
    long middle = index_of(centre);
    long reach = static_cast<long>(std::ceil(span / step_));
    for (long k = -reach; k <= reach; ++k) curve.emplace_back(time_of(middle + k), ber(middle + k, threshold));
    return curve;
}

double StatisticalEye::opening(double time, double threshold, double limit) {
    long middle = index_of(time);
    if (ber(middle, threshold) > limit) return 0;
    long reach = static_cast<long>(std::ceil(2 * ui_ / step_));
    auto edge = [&](int direction) {
        double inside = ber(middle, threshold);
        for (long k = 1; k <= reach; ++k) {
            double outside = ber(middle + direction * k, threshold);
            if (outside > limit) {
                // Crossing interpolated on log BER
                double a = std::log10(std::max(inside, 1e-300)), b = std::log10(outside);
                double share = b > a ? (std::log10(limit) - a) / (b - a) : 0.5;
                return (static_cast<double>(k - 1) + std::clamp(share, 0.0, 1.0)) * step_;
            }
            inside = outside;
        }
        return static_cast<double>(reach) * step_;
    };
    return edge(+1) + edge(-1);
}

double StatisticalEye::worst_height(double time) const {
    double height = data_.at(time);
    for (double p : victim_cursors(time)) height -= std::fabs(p);
    for (double x : aggressor_cursors(time)) height -= 2 * std::fabs(x);
    return height;
}

double StatisticalEye::best_worst_height(double* at) const {
    double best = -1e300, best_time = peak_time_;
    long reach = static_cast<long>(std::ceil(ui_ / step_));
    long middle = index_of(peak_time_);
    for (long k = -reach; k <= reach; ++k) {
        double time = time_of(middle + k);
        double height = worst_height(time);
        if (height > best) {
            best = height;
            best_time = time;
        }
    }
    if (at) *at = best_time;
    return best;
}

double worst_aggressor_phase(const Pulse& data, double packet, double offset, const Pulse& aggressor, double ui,
                             double step, double* height) {
    if (!(step > 0)) throw std::invalid_argument("aggressor phase: the step must be positive");
    double worst_phase = 0, worst = 1e300;
    int count = static_cast<int>(std::floor(ui / step + 1e-9));
    for (int k = 0; k < count; ++k) {
        double phase = k * step;
        StatisticalEye eye(data, packet, offset, &aggressor, phase, ui, EyeSettings{});
        double best = eye.best_worst_height();
        if (best < worst) {
            worst = best;
            worst_phase = phase;
        }
    }
    if (height) *height = worst;
    return worst_phase;
}

}  // namespace scrim::model
