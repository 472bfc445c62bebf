#include <cmath>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "measure/eye.hpp"
#include "measure/prbs.hpp"
#include "model/analog.hpp"
#include "model/compare.hpp"
#include "model/statistical_eye.hpp"
#include "tests/model/common.hpp"

using namespace scrim::model;
using Catch::Matchers::WithinAbs;

namespace {

const double pi = 3.14159265358979323846;
const double edge = 24e-12;

double rise(double t) { return t <= 0 ? 0.0 : t >= edge ? 1.0 : 0.5 - 0.5 * std::cos(pi * t / edge); }

// A transmitter whose Delta is A over its first UI and A r over its second, levels +-A (1 + r) / 2,
// through a flat front end of gain G
Parameters two_cursor(double height, double post, double gain) {
    Parameters p = common::hand();
    common::matched_pads(p);
    double ui = p.ui;
    for (std::size_t k = 0; k < p.tx_pulse.size(); ++k) {
        double t = static_cast<double>(k) * p.tx_step;
        p.tx_pulse[k] = height * (rise(t) - rise(t - ui)) + height * post * (rise(t - ui) - rise(t - 2 * ui));
    }
    p.tx_level_one = height * (1 + post) / 2;
    p.tx_level_zero = -height * (1 + post) / 2;
    for (auto& table : p.frontend_response)
        for (auto& value : table) value = gain;
    return p;
}

}  // namespace

TEST_CASE("a two-cursor pulse through an ideal channel gives the hand-computed eye") {
    // Cursors 0.2 * 0.5 * 1.2 = 120 mV and 30 mV: the worst-case eye is 90 mV, sampled mid-UI
    double height = 0.2, post = 0.25, line = 0.5, gain = 1.2, delay = 150e-12;
    Parameters p = two_cursor(height, post, gain);
    Analog analog(p, ideal_channel(line, delay));
    double ui = p.ui;
    double sample = p.tx_start + delay + edge / 2 + ui / 2;
    const Pulse& pulse = analog.data(9);
    CHECK_THAT(pulse.at(sample), WithinAbs(height * line * gain, 0.5e-3));
    CHECK_THAT(pulse.at(sample + ui), WithinAbs(height * post * line * gain, 0.5e-3));
    CHECK_THAT(pulse.at(sample - ui), WithinAbs(0.0, 0.5e-3));
    CHECK_THAT(analog.packet(), WithinAbs(0.0, 1e-12));

    StatisticalEye eye(pulse, analog.packet(), analog.offset(9), nullptr, 0, ui, EyeSettings{});
    CHECK_THAT(eye.worst_height(sample), WithinAbs(height * line * gain * (1 - post), 1e-3));

    // The same pulses summed on PRBS7 and measured as the lane's eye
    std::vector<int> bits = scrim::measure::make_prbs("prbs7", 0x7f).bits(300);
    scrim::measure::Waveform input = slicer_input(analog, 9, bits, {}, 0, ui / 64);
    scrim::measure::EyeOptions options;
    options.ui = ui;
    options.settle = 24;
    options.search_from = 0;
    options.search_to = 160 * ui;
    scrim::measure::Eye measured = scrim::measure::measure_eye(input, bits, options);
    CHECK_THAT(measured.height, WithinAbs(0.090, 1e-3));
    // The top is flat from 24 ps into the UI to its end, and ripple of the band limit picks the phase on it
    CHECK_THAT(std::remainder(measured.bit0_time - sample, ui) * 1e12, WithinAbs(0.0, 30.0));
}

TEST_CASE("long runs settle at the DC product of the levels") {
    Parameters p = common::hand();
    Analog analog(p, package_channel(ChannelName::long_channel));
    const Pulse& pulse = analog.data(9);
    double ui = p.ui;
    for (int bit = 0; bit < 2; ++bit) {
        double level = analog.offset(9);
        for (double t = pulse.start + ui / 3; t < pulse.stop(); t += ui) level += (analog.packet() + bit - 0.5) * pulse.at(t);
        CHECK_THAT(level, WithinAbs(analog.long_run(9, bit), 0.005 * std::fabs(analog.long_run(9, bit))));
    }
    CHECK(analog.long_run(9, 1) > analog.long_run(9, 0));

    // The pulse arrives after the line's 242 ps and the front end's 15 ps
    double peak = 0, when = 0;
    for (std::size_t k = 0; k < pulse.value.size(); ++k)
        if (pulse.value[k] > peak) {
            peak = pulse.value[k];
            when = pulse.start + static_cast<double>(k) * pulse.step;
        }
    CHECK((when > 0.28e-9 && when < 0.40e-9));
}

TEST_CASE("the aggressor's far-end crosstalk is negative-going") {
    // The pair's coupling is mostly inductive, so a rising aggressor edge sends a negative pulse
    Parameters p = common::hand();
    Analog analog(p, package_channel(ChannelName::long_channel));
    const Pulse& aggressor = analog.aggressor(9);
    double lowest = 0, highest = 0, lowest_at = 0, highest_at = 0;
    for (std::size_t k = 0; k < aggressor.value.size(); ++k) {
        double t = aggressor.start + static_cast<double>(k) * aggressor.step;
        if (aggressor.value[k] < lowest) lowest = aggressor.value[k], lowest_at = t;
        if (aggressor.value[k] > highest) highest = aggressor.value[k], highest_at = t;
    }
    CHECK(lowest < -1e-3);
    CHECK(lowest_at < highest_at);
    CHECK((lowest_at > 0.2e-9 && lowest_at < 0.45e-9));

    Analog short_channel(p, package_channel(ChannelName::short_channel));
    CHECK(!short_channel.has_aggressor());
    CHECK(short_channel.aggressor(9).value.empty());
}

TEST_CASE("the forwarded clock is sampled on its rising crossing") {
    // Flat clock path and an ideal line: the 1010 packets cross zero rising mid-edge of each one's
    // packet, 150 ps + 5 ps + 12 ps after a rising bench edge. An inverted path moves it by a UI.
    Parameters p = common::hand();
    common::matched_pads(p);
    for (auto& value : p.clock_response) value = 1.0;
    double delay = 150e-12;
    Analog analog(p, ideal_channel(0.8, delay));
    double expected = std::fmod(delay + p.tx_start + edge / 2, 2 * p.ui);
    CHECK_THAT(analog.clock_crossing(), WithinAbs(expected, 1e-12));
    CHECK(analog.clock_crossings() == 1);

    for (auto& value : p.clock_response) value = -1.0;
    Analog inverted(p, ideal_channel(0.8, delay));
    CHECK_THAT(inverted.clock_crossing(), WithinAbs(std::fmod(expected + p.ui, 2 * p.ui), 1e-12));
}

TEST_CASE("an inverted or inconsistent transmitter is caught") {
    Parameters p = common::hand();
    for (double& v : p.tx_pulse) v = -v;
    CHECK_THROWS_AS(Analog(p, ideal_channel(1.0, 100e-12)), std::exception);
    p.tx_level_one = -0.140;
    p.tx_level_zero = 0.136;
    Analog inverted(p, ideal_channel(1.0, 100e-12));
    CHECK(inverted.long_run(9, 1) < inverted.long_run(9, 0));

    Parameters scaled = common::hand();
    scaled.tx_level_one *= 2;
    scaled.tx_level_zero *= 2;
    CHECK_THROWS_AS(Analog(scaled, ideal_channel(1.0, 100e-12)), std::exception);
}
