#include <cmath>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "model/statistical_eye.hpp"

using namespace scrim::model;
using Catch::Matchers::WithinAbs;

namespace {

const double ui = 83.3333e-12;
const double pi = 3.14159265358979323846;

double upper_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// Height over [0, ui - edge] with raised-cosine edges of `edge` inside the UI, so that no two bits overlap
Pulse single_ui(double height, double edge) {
    Pulse pulse;
    pulse.step = ui / 128;
    pulse.start = -ui;
    for (int k = 0; k < 128 * 4; ++k) {
        double t = pulse.start + k * pulse.step;
        auto rise = [&](double x) { return x <= 0 ? 0.0 : x >= edge ? 1.0 : 0.5 - 0.5 * std::cos(pi * x / edge); };
        pulse.value.push_back(height * (rise(t) - rise(t - (ui - edge))));
    }
    return pulse;
}

}  // namespace

TEST_CASE("one Gaussian noise term gives the erfc BER") {
    // Levels at mean +-10 mV, 2 mV rms: BER = Q(5) at the mean, and 0.5 (Q(3.5) + Q(6.5)) 3 mV off it.
    Pulse pulse = single_ui(0.020, 20e-12);
    double offset = 0.004, packet = 0.1;
    EyeSettings settings;
    settings.noise_rms = 2e-3;
    StatisticalEye eye(pulse, packet, offset, nullptr, 0, ui, settings);
    long centre = eye.index_of(ui / 2);
    double mean = offset + packet * 0.020;
    CHECK_THAT(eye.ber(centre, mean) / upper_tail(5.0), WithinAbs(1.0, 0.01));
    double expected = 0.5 * (upper_tail(3.5) + upper_tail(6.5));
    CHECK_THAT(eye.ber(centre, mean + 3e-3) / expected, WithinAbs(1.0, 0.01));
    CHECK_THAT(eye.ber(centre, mean - 3e-3) / expected, WithinAbs(1.0, 0.01));

    // Half the noise: Q(10), far down the tail
    settings.noise_rms = 1e-3;
    StatisticalEye quiet(pulse, packet, offset, nullptr, 0, ui, settings);
    CHECK_THAT(quiet.ber(centre, mean) / upper_tail(10.0), WithinAbs(1.0, 0.02));
}

TEST_CASE("an inverted pulse decides every bit wrong") {
    Pulse pulse = single_ui(-0.020, 20e-12);
    EyeSettings settings;
    settings.noise_rms = 1e-3;
    StatisticalEye eye(pulse, 0, 0, nullptr, 0, ui, settings);
    CHECK(eye.ber(eye.index_of(ui / 2), 0) > 0.999);
}

TEST_CASE("the opening follows the pulse edges") {
    // p(t)/2 >= 7.034 sigma with sigma 1 mV on a 100 mV pulse: S >= 0.14068 on each raised-cosine edge
    double edge = 24e-12;
    Pulse pulse = single_ui(0.1, edge);
    EyeSettings settings;
    settings.noise_rms = 1e-3;
    StatisticalEye eye(pulse, 0, 0, nullptr, 0, ui, settings);
    double inside = edge / pi * std::acos(1 - 2 * 2 * 7.0345 * 1e-3 / 0.1);
    double expected = ui - 2 * inside;
    CHECK_THAT(eye.opening(ui / 2, 0), WithinAbs(expected, 0.5e-12));

    // An offset threshold narrows it
    CHECK(eye.opening(ui / 2, 20e-3) < expected - 2e-12);

    // Jitter narrows it too
    settings.jitter_rms = 1e-12;
    StatisticalEye jittered(pulse, 0, 0, nullptr, 0, ui, settings);
    double narrowed = jittered.opening(ui / 2, 0);
    CHECK(narrowed < expected - 4e-12);
    CHECK(narrowed > expected - 20e-12);
}

TEST_CASE("worst-case height takes every cursor and the aggressor") {
    // Main 100 mV with a 20 mV post-cursor: 80 mV; an aggressor of +-5 mV takes 10 mV more.
    Pulse pulse = single_ui(0.1, 20e-12);
    for (std::size_t k = 0; k < pulse.value.size(); ++k) {
        double t = pulse.start + static_cast<double>(k) * pulse.step;
        if (t >= ui && t < 2 * ui) pulse.value[k] = 0.02;
    }
    StatisticalEye eye(pulse, 0, 0, nullptr, 0, ui, EyeSettings{});
    CHECK_THAT(eye.worst_height(ui / 2), WithinAbs(0.08, 1e-6));

    Pulse aggressor;
    aggressor.start = 0;
    aggressor.step = ui / 128;
    aggressor.value.assign(128 * 2, 0.005);
    StatisticalEye coupled(pulse, 0, 0, &aggressor, 0, ui, EyeSettings{});
    CHECK_THAT(coupled.worst_height(ui / 2), WithinAbs(0.08 - 4 * 0.005, 1e-6));
}

TEST_CASE("the worst aggressor phase lands on the victim's eye centre") {
    // A narrow aggressor pulse 10 to 20 ps after its launch is worst on the victim's peak at 41.7 ps,
    // from a phase of 26.7 ps, where the best sampling phase must step 5 ps aside onto the slope.
    Pulse victim = single_ui(0.1, 20e-12);
    for (std::size_t k = 0; k < victim.value.size(); ++k) {
        double t = victim.start + static_cast<double>(k) * victim.step;
        if (t > 0 && t < ui) victim.value[k] *= 1.0 - 0.3 * std::fabs(t - ui / 2) / ui;
    }
    Pulse aggressor;
    aggressor.start = 0;
    aggressor.step = ui / 128;
    aggressor.value.assign(128, 0.0);
    for (int k = 0; k < 128; ++k) {
        double t = k * aggressor.step;
        if (t > 10e-12 && t < 20e-12) aggressor.value[static_cast<std::size_t>(k)] = -0.01;
    }
    double height = 0;
    double phase = worst_aggressor_phase(victim, 0, 0, aggressor, ui, 1e-12, &height);
    CHECK((phase > 24e-12 && phase < 30e-12));
    CHECK((height > 0.0975 && height < 0.0988));
}
