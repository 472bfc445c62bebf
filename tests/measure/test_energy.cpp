#include <cmath>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "measure/energy.hpp"
#include "measure/raw_file.hpp"
#include "tests/measure/fixture.hpp"

using namespace scrim::measure;
using Catch::Matchers::WithinAbs;

TEST_CASE("constant current: 2 mA from 0.7 V over 1 ns is 1.4 pJ") {
    Waveform current({0, 0.3e-9, 0.31e-9, 1e-9}, {-2e-3, -2e-3, -2e-3, -2e-3});
    CHECK_THAT(supply_energy(current, 0.7, 0, 1e-9) * 1e12, WithinAbs(1.4, 1e-9));
    CHECK_THAT(supply_energy(current, 0.7, 0.25e-9, 0.75e-9) * 1e12, WithinAbs(0.7, 1e-9));
}

TEST_CASE("ramp current with the window between time points") {
    std::vector<double> time, value;
    for (double t : {0.0, 0.1e-9, 0.4e-9, 0.45e-9, 0.9e-9, 1e-9}) {
        time.push_back(t);
        value.push_back(-1e-3 * t / 1e-9);
    }
    Waveform current(time, value);
    CHECK_THAT(supply_energy(current, 0.7, 0.25e-9, 0.75e-9) * 1e12, WithinAbs(0.7 * 0.25, 1e-9));
}

TEST_CASE("a source taking in charge gives negative energy") {
    Waveform current({0, 1e-9}, {1e-3, 1e-3});
    CHECK(supply_energy(current, 0.7, 0, 1e-9) < 0);
}

TEST_CASE("a window outside the waveform fails") {
    Waveform current({0, 1e-9}, {-1e-3, -1e-3});
    CHECK_THROWS_AS(supply_energy(current, 0.7, -1e-12, 0.5e-9), std::exception);
    CHECK_THROWS_AS(supply_energy(current, 0.7, 0.5e-9, 1.1e-9), std::exception);
    CHECK_THROWS_AS(supply_energy(current, 0.7, 0.5e-9, 0.5e-9), std::exception);
}

TEST_CASE("supply energy from an ngspice run: 0.1 mA at 0.7 V over 600 ps") {
    fixture::simulate("rc_step.cir");
    RawPlot plot = read_raw_transient(fixture::work("rc_binary.raw"));
    Waveform current(plot.time(), plot.vector("i(vsup)"));
    CHECK_THAT(supply_energy(current, 0.7, 0, 600e-12) * 1e15, WithinAbs(42, 1e-6));
    CHECK_THAT(supply_energy(current, 0.7, 100e-12, 200e-12) * 1e15, WithinAbs(7, 1e-6));
}
