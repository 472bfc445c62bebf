#include <cmath>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "measure/charge.hpp"
#include "measure/prbs.hpp"

using namespace scrim::measure;
using Catch::Matchers::WithinAbs;

namespace {

const double ui = 1.0 / 12e9;
const double launch = 1.6075e-9;
const double background = 0.6e-3;  // 100 fC a period

// Refill charge in fC after each bit: 900 for a zero, 150 less for a one in a period's
// first slot and 100 less in its second
double refill(std::size_t bit, int value) { return 900 - (value ? (bit % 2 == 0 ? 150 : 100) : 0); }

// A source current drawing the background and, for each bit, a 60 ps triangle of its
// refill charge from 50 ps after the clock edge that ends the bit's UI, as in the driver
Waveform supply(const std::vector<int>& bits, double delay = 0) {
    std::vector<double> time = {0}, value = {-background};
    for (std::size_t k = 0; k < bits.size(); ++k) {
        double start = launch + (k + 1) * ui + 50e-12 + delay;
        double peak = 2 * refill(k, bits[k]) * 1e-15 / 60e-12;
        for (auto [t, i] : {std::pair{start, 0.0}, {start + 20e-12, peak}, {start + 60e-12, 0.0}}) {
            time.push_back(t);
            value.push_back(-background - i);
        }
    }
    time.push_back(launch + (bits.size() + 3) * ui);
    value.push_back(-background);
    return Waveform(time, value);
}

std::vector<int> prbs7(std::size_t count) { return make_prbs("prbs7", default_seed("prbs7")).bits(count); }

DataChargeOptions window() {
    DataChargeOptions options;
    options.launch = launch;
    options.ui = ui;
    options.from = launch + 24 * ui;
    options.to = launch + 280 * ui;
    return options;
}

}  // namespace

TEST_CASE("known refills give back their charge per one") {
    std::vector<int> bits = prbs7(304);
    DataCharge charge = data_charge(supply(bits), bits, window());

    // Periods 12 to 138 lie inside the window
    double ones_first = 0, ones_second = 0;
    for (std::size_t k = 12; k < 139; ++k) {
        ones_first += bits[2 * k];
        ones_second += bits[2 * k + 1];
    }
    CHECK(charge.periods == 127);
    CHECK_THAT(charge.mean * 1e15, WithinAbs(1900 - (150 * ones_first + 100 * ones_second) / 127, 0.01));
    CHECK_THAT(charge.first_bit * 1e15, WithinAbs(-150, 0.01));
    CHECK_THAT(charge.second_bit * 1e15, WithinAbs(-100, 0.01));
    CHECK(charge.residual * 1e15 < 0.01);
    CHECK_THAT(charge.per_one_share(), WithinAbs(-125e-15 / charge.mean, 1e-9));
}

TEST_CASE("refills one UI off their bits do not fit") {
    std::vector<int> bits = prbs7(304);

    // A window a UI early misses the first bit's refill and takes the next period's, and
    // one a UI late takes the refill of the bit before the period in place of the second.
    for (double shift : {-ui, ui}) {
        DataCharge charge = data_charge(supply(bits, shift), bits, window());
        CHECK(std::fabs(charge.per_one_share() * charge.mean * 1e15 + 125) > 40);
        CHECK(charge.residual * 1e15 > 30);
    }
}

TEST_CASE("a constant current has no data-dependent charge") {
    std::vector<int> bits = prbs7(304);
    Waveform current({0, 30e-9}, {-1e-3, -1e-3});
    DataCharge charge = data_charge(current, bits, window());
    CHECK_THAT(charge.mean * 1e15, WithinAbs(1e-3 * 2 * ui * 1e15, 1e-6));
    CHECK_THAT(charge.first_bit * 1e15, WithinAbs(0, 1e-6));
    CHECK_THAT(charge.second_bit * 1e15, WithinAbs(0, 1e-6));
}

TEST_CASE("too few periods, a degenerate pattern or a reversed supply fail") {
    std::vector<int> bits = prbs7(304);
    Waveform current = supply(bits);

    DataChargeOptions narrow = window();
    narrow.to = narrow.from + 30 * ui;
    CHECK_THROWS_AS(data_charge(current, bits, narrow), std::runtime_error);

    DataChargeOptions empty = window();
    empty.to = empty.from;
    CHECK_THROWS_AS(data_charge(current, bits, empty), std::invalid_argument);

    // A one in every first slot and a zero in every second leaves two of the four pairs out
    std::vector<int> alternating(304);
    for (std::size_t k = 0; k < alternating.size(); ++k) alternating[k] = k % 2 == 0;
    CHECK_THROWS_AS(data_charge(supply(alternating), alternating, window()), std::runtime_error);
    std::vector<int> ones(304, 1);
    CHECK_THROWS_AS(data_charge(supply(ones), ones, window()), std::runtime_error);

    // Bits that end before the window
    std::vector<int> short_bits(bits.begin(), bits.begin() + 40);
    CHECK_THROWS_AS(data_charge(current, short_bits, window()), std::runtime_error);

    std::vector<double> reversed = current.value;
    for (double& value : reversed) value = -value;
    CHECK_THROWS_AS(data_charge(Waveform(current.time, reversed), bits, window()), std::runtime_error);

    DataChargeOptions outside = window();
    outside.to = 40e-9;
    CHECK_THROWS_AS(data_charge(current, bits, outside), std::exception);
}
