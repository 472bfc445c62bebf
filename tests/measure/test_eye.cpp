#include <algorithm>
#include <cmath>
#include <fstream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "measure/eye.hpp"
#include "measure/prbs.hpp"
#include "tests/measure/fixture.hpp"

using namespace scrim::measure;
using Catch::Matchers::WithinAbs;

namespace {

const double ui = 1.0 / 12e9;
const double pi = 3.14159265358979323846;

std::vector<int> prbs7(std::size_t count) { return make_prbs("prbs7", 0x7f).bits(count); }

// Bit n of level amplitude*(a_n + post*a_{n-1}) holds over [start + n*ui, start + (n+1)*ui),
// with a linear transition of `rise` centred on each boundary.
Waveform isi_levels(const std::vector<int>& bits, double start, double amplitude, double post, double rise) {
    auto level = [&](std::size_t n) {
        double a = bits[n] ? 1 : -1;
        double before = n == 0 ? -1 : (bits[n - 1] ? 1 : -1);
        return amplitude * (a + post * before);
    };
    std::vector<double> time = {0, start - rise / 2}, value = {-amplitude * (1 + post), -amplitude * (1 + post)};
    for (std::size_t n = 0; n < bits.size(); ++n) {
        double begin = start + n * ui;
        time.push_back(begin + rise / 2);
        value.push_back(level(n));
        time.push_back(begin + ui - rise / 2);
        value.push_back(level(n));
    }
    return Waveform(time, value);
}

// Pulse rising linearly over 0.8 UI and falling as a quarter cosine over 2 UI
const double rise_ui = 0.8, fall_ui = 2.0, span = (rise_ui + fall_ui) * ui;

double pulse(double t) {
    if (t <= 0 || t >= span) return 0;
    if (t <= rise_ui * ui) return t / (rise_ui * ui);
    return std::cos(pi / 2 * (t - rise_ui * ui) / (fall_ui * ui));
}

// Sum of pulses for +-amplitude bits, sampled every `step`
Waveform pulses(const std::vector<int>& bits, double start, double amplitude, double step) {
    std::vector<double> time, value;
    double stop = start + bits.size() * ui;
    for (double t = 0; t <= stop; t += step) {
        double sum = 0;
        long first = static_cast<long>(std::floor((t - start - span) / ui));
        for (long n = std::max(0L, first); n < static_cast<long>(bits.size()); ++n) {
            double offset = t - start - n * ui;
            if (offset < 0) break;
            sum += (bits[n] ? amplitude : -amplitude) * pulse(offset);
        }
        time.push_back(t);
        value.push_back(sum);
    }
    return Waveform(time, value);
}

// Worst-case height at offset s from the pulse start, from the pulse alone: every
// neighbour pattern occurs in PRBS7.
double pulse_height(double s, double amplitude) {
    double cursor = pulse(s);
    double others = 0;
    for (int k = -4; k <= 4; ++k)
        if (k != 0) others += std::fabs(pulse(s + k * ui));
    return 2 * amplitude * (cursor - others);
}

EyeOptions options_for(double from, double to) {
    EyeOptions options;
    options.ui = ui;
    options.search_from = from;
    options.search_to = to;
    options.settle = 8;
    return options;
}

}  // namespace

TEST_CASE("isi eye: height, width and width above a threshold") {
    double amplitude = 0.1, post = 0.2, rise = 0.4 * ui, start = 1.234e-9;
    std::vector<int> bits = prbs7(600);
    Waveform wave = isi_levels(bits, start, amplitude, post, rise);
    EyeOptions options = options_for(0, 40 * ui);
    options.threshold = 0.08;
    Eye eye = measure_eye(wave, bits, options);

    CHECK_THAT(eye.height, WithinAbs(2 * amplitude * (1 - post), 1e-9));
    CHECK_THAT(eye.width_ui, WithinAbs(1 - post * 0.4 / 2, 0.005));
    CHECK_THAT(eye.width_ui_threshold, WithinAbs(0.78, 0.005));
    double centre = start + 0.5 * ui;
    CHECK(eye.bit0_time >= centre - 0.3 * ui - 1e-15);
    CHECK(eye.bit0_time <= centre + 0.3 * ui + 1e-15);
    CHECK(eye.bits > 500);
}

TEST_CASE("ramp and cosine pulse eye against its worst-case patterns") {
    double amplitude = 0.06, start = 0.5e-9;
    std::vector<int> bits = prbs7(400);
    Waveform wave = pulses(bits, start, amplitude, 0.25e-12);
    Eye eye = measure_eye(wave, bits, options_for(0, 30 * ui));

    // Expected from the pulse alone, on a fine grid
    double best = -1, best_s = 0;
    for (double s = 0; s < span; s += ui / 2000) {
        double h = pulse_height(s, amplitude);
        if (h > best) {
            best = h;
            best_s = s;
        }
    }
    double left = best_s, right = best_s;
    while (pulse_height(left, amplitude) > 0) left -= ui / 20000;
    while (pulse_height(right, amplitude) > 0) right += ui / 20000;
    CHECK(best > 0.02);
    CHECK_THAT(eye.height, WithinAbs(best, 2e-4));
    CHECK_THAT(eye.width_ui, WithinAbs((right - left) / ui, 0.005));
    CHECK_THAT(eye.bit0_time, WithinAbs(start + best_s, 0.02 * ui));
    CHECK_THAT(best, WithinAbs(0.048, 0.001));
    CHECK_THAT((right - left) / ui, WithinAbs(0.81, 0.01));
}

TEST_CASE("swapped p and n closes the eye") {
    double amplitude = 0.1, post = 0.2, rise = 0.4 * ui;
    std::vector<int> bits = prbs7(400);
    Waveform wave = isi_levels(bits, 1e-9, amplitude, post, rise);
    Waveform swapped = wave;
    for (double& v : swapped.value) v = -v;
    Eye eye = measure_eye(swapped, bits, options_for(0, 40 * ui));
    CHECK(eye.height < -0.1);
    CHECK(eye.width_ui == 0);
}

TEST_CASE("worst one and worst zero are found in either order") {
    std::vector<int> bits = prbs7(200);
    std::vector<std::size_t> ones, zeros;
    for (std::size_t n = 20; n < 180; ++n) (bits[n] ? ones : zeros).push_back(n);

    for (bool reverse : {false, true}) {
        std::vector<double> level(bits.size());
        for (std::size_t n = 0; n < bits.size(); ++n) level[n] = bits[n] ? 0.10 : -0.10;
        level[ones[3]] = reverse ? 0.04 : 0.06;
        level[ones[40]] = reverse ? 0.06 : 0.04;
        level[zeros[5]] = reverse ? -0.03 : -0.05;
        level[zeros[50]] = reverse ? -0.05 : -0.03;

        // Staircase, flat across each bit
        std::vector<double> time = {0}, value = {-0.1};
        for (std::size_t n = 0; n < bits.size(); ++n) {
            time.push_back(1e-9 + n * ui + 1e-12);
            value.push_back(level[n]);
            time.push_back(1e-9 + (n + 1) * ui - 1e-12);
            value.push_back(level[n]);
        }
        Waveform wave(time, value);
        CHECK_THAT(eye_height_at(wave, bits, ui, 1e-9 + 0.5 * ui, 8, 16), WithinAbs(0.07, 1e-12));
        Eye eye = measure_eye(wave, bits, options_for(0.5e-9, 1.5e-9));
        CHECK_THAT(eye.height, WithinAbs(0.07, 1e-12));
    }
}

TEST_CASE("too few bits or an empty range fail") {
    std::vector<int> bits = prbs7(400);
    Waveform wave = isi_levels(bits, 1e-9, 0.1, 0.2, 0.4 * ui);
    EyeOptions options = options_for(0, 10 * ui);
    options.settle = 390;
    CHECK_THROWS_AS(measure_eye(wave, bits, options), std::exception);
    options = options_for(10 * ui, 0);
    CHECK_THROWS_AS(measure_eye(wave, bits, options), std::exception);
    std::vector<int> ones(400, 1);
    CHECK_THROWS_AS(measure_eye(wave, ones, options_for(0, 10 * ui)), std::exception);
}

TEST_CASE("samples on the waveform's own grid stay inside it") {
    // Time points on multiples of ui/256 from an arbitrary start, and search ranges that
    // start on that grid, put some sample times exactly on the first or last point.
    const int per = 256;
    const std::size_t count = 300;
    std::vector<int> bits = prbs7(count);
    int failures = 0, cases = 0;
    for (int shift = 0; shift < 50; ++shift) {
        double start = 1e-9 + shift * 7.3e-12;
        std::vector<double> time, value;
        for (std::size_t k = 0; k <= (count - 10) * per; ++k) {
            std::size_t bit = std::min(count - 1, k / per);
            time.push_back(start + static_cast<double>(k) * (ui / per));
            value.push_back((bits[bit] ? 0.1 : -0.1) * std::sin(pi * static_cast<double>(k % per) / per));
        }
        Waveform wave(time, value);
        for (int step = 0; step < 8; ++step) {
            EyeOptions options;
            options.ui = ui;
            options.settle = 4;
            options.search_from = start + step * ui / per - 2 * ui;
            options.search_to = options.search_from + 3 * ui;
            ++cases;
            try {
                Eye eye = measure_eye(wave, bits, options);
                if (!(eye.height > 0.19 && eye.width_ui > 0.9)) ++failures;
            } catch (const std::exception&) {
                ++failures;
            }
        }
    }
    CHECK(cases == 400);
    CHECK(failures == 0);
}

TEST_CASE("eye traces hold one block a bit, centred on the sample") {
    std::vector<int> bits = prbs7(200);
    Waveform wave = isi_levels(bits, 1e-9, 0.1, 0.2, 0.4 * ui);
    Eye eye = measure_eye(wave, bits, options_for(0, 40 * ui));
    std::string path = fixture::work("eye.txt");
    write_eye_traces(path, wave, bits, eye, ui, 8, 16);

    std::ifstream in(path);
    std::string line;
    std::getline(in, line);
    CHECK(line[0] == '#');
    int blocks = 0, rows = 0;
    double lowest_one_at_zero = 1e9;
    while (std::getline(in, line)) {
        if (line.empty()) {
            ++blocks;
            continue;
        }
        ++rows;
        double offset, millivolts;
        int bit;
        CHECK(std::sscanf(line.c_str(), "%lf %lf %d", &offset, &millivolts, &bit) == 3);
        if (offset == 0 && bit == 1) lowest_one_at_zero = std::min(lowest_one_at_zero, millivolts);
    }
    CHECK(blocks > 150);
    CHECK(rows == blocks * 33);
    CHECK_THAT(lowest_one_at_zero, WithinAbs(80, 0.01));
}
