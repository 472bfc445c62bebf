#include <cmath>
#include <memory>
#include <string>

#include <catch2/catch_test_macros.hpp>

#include "model/analog.hpp"
#include "model/link.hpp"
#include "tests/model/common.hpp"
#include "tests/model/stand_in.hpp"

using namespace scrim::model;
using scrim::model::test::StandInRx;
using scrim::model::test::StandInTx;

namespace {

// Delay codes that put each slicer nearest the data pulse's peak
void centred_codes(Analog& analog, int boost, int& even, int& odd) {
    const Parameters& p = analog.parameters();
    const Pulse& pulse = analog.data(boost);
    std::size_t best = 0;
    for (std::size_t k = 0; k < pulse.value.size(); ++k)
        if (std::fabs(pulse.value[k]) > std::fabs(pulse.value[best])) best = k;
    double peak = pulse.start + static_cast<double>(best) * pulse.step;
    double nearest[2] = {1, 1};
    for (int code = 0; code < delay_codes; ++code) {
        double base = analog.clock_crossing() + p.clock_insertion;
        double e = std::fabs(std::remainder(base + p.delay_even[code] - peak, p.ui));
        double o = std::fabs(std::remainder(base + p.delay_odd[code] + p.ui - peak, p.ui));
        if (e < nearest[0]) nearest[0] = e, even = code;
        if (o < nearest[1]) nearest[1] = o, odd = code;
    }
}

LinkOptions quiet_options() {
    LinkOptions options;
    options.noise_rms = 0;
    options.jitter_rms = 0;
    options.skew_rms = 0;
    options.offset_rms = 0;
    options.record = true;
    return options;
}

struct Outcome {
    long decisions = 0;
    long agree = 0;
    long inverted = 0;
    bool delivered = true;
};

// Runs 2 us on the stand-in logic and compares every decision after the first 100 ns with the bit sent
Outcome run(const Parameters& parameters, ChannelTransfers channel) {
    Analog analog(parameters, std::move(channel));
    int even = 0, odd = 0;
    centred_codes(analog, 9, even, odd);
    auto rx = std::make_unique<StandInRx>(9, even, odd);
    StandInRx* receiver = rx.get();
    Link link(analog, quiet_options(), std::make_unique<StandInTx>(), std::move(rx));
    link.reset(Die::tx, 10e-9);
    link.reset(Die::rx, 10e-9);
    link.run_until(2e-6);

    Outcome outcome;
    long first = static_cast<long>(100e-9 / parameters.ui);
    for (int w = 0; w < wires; ++w) {
        const auto& sent = link.sent_bits(w);
        const auto& decided = link.decided_bits(w);
        const auto& index = link.decided_index(w);
        for (std::size_t k = 0; k < decided.size(); ++k) {
            if (index[k] < first) continue;
            CHECK(index[k] < static_cast<long>(sent.size()));
            ++outcome.decisions;
            outcome.agree += decided[k] == sent[static_cast<std::size_t>(index[k])];
            outcome.inverted += decided[k] != sent[static_cast<std::size_t>(index[k])];
        }

        // The receiver got the same decisions, oldest first. Each slot holds the odd decision made
        // first at bit 2i + 1 and the even one after it at bit 2i.
        const auto& bytes = receiver->received[w];
        std::size_t offset = decided.size() - 8 * bytes.size();
        for (std::size_t b = 0; b < bytes.size(); ++b)
            for (int k = 0; k < 8; ++k)
                if (((bytes[b] >> k) & 1) != decided[offset + 8 * b + static_cast<std::size_t>(k ^ 1)])
                    outcome.delivered = false;
        CHECK(bytes.size() > 100);
    }
    return outcome;
}

}  // namespace

TEST_CASE("a pure delay and gain decides every bit as sent") {
    Parameters p = common::hand();
    common::matched_pads(p);
    Outcome outcome = run(p, ideal_channel(0.7, 150e-12));
    CHECK(outcome.decisions > 300000);
    CHECK(outcome.agree == outcome.decisions);
    CHECK(outcome.delivered);
}

TEST_CASE("a negative tx_pulse inverts every decision") {
    Parameters p = common::hand();
    common::matched_pads(p);
    for (double& v : p.tx_pulse) v = -v;
    p.tx_level_one = -0.140;
    p.tx_level_zero = 0.136;
    Outcome outcome = run(p, ideal_channel(0.7, 150e-12));
    CHECK(outcome.decisions > 300000);
    CHECK(outcome.inverted == outcome.decisions);
}

TEST_CASE("the package's long channel decides every bit at the centred codes") {
    Outcome outcome = run(common::hand(), package_channel(ChannelName::long_channel));
    CHECK(outcome.decisions > 300000);
    CHECK(outcome.agree == outcome.decisions);
}

TEST_CASE("a dead clock wire gives no decisions and a dead data wire no signal") {
    Parameters p = common::hand();
    Analog analog(p, ideal_channel(0.7, 150e-12));
    LinkOptions options = quiet_options();
    options.dead_clock = true;
    {
        auto rx = std::make_unique<StandInRx>(9, 64, 64);
        StandInRx* receiver = rx.get();
        Link link(analog, options, std::make_unique<StandInTx>(), std::move(rx));
        link.reset(Die::rx, 10e-9);
        link.run_until(0.5e-6);
        CHECK(link.decisions() == 0);
        CHECK(receiver->received[0].empty());
    }
    options.dead_clock = false;
    options.dead_data_wire = 3;
    options.offset_rms = 0;
    Link link(analog, options, std::make_unique<StandInTx>(), std::make_unique<StandInRx>(9, 64, 64));
    link.reset(Die::tx, 10e-9);
    link.reset(Die::rx, 10e-9);
    link.run_until(0.5e-6);
    // The line of wire 3 sits at 0 V, so its input is the front end's offset, 3.9 mV, over a 1.5 mV threshold
    long ones = 0, count = 0;
    for (int bit : link.decided_bits(3)) ones += bit, ++count;
    CHECK(count > 1000);
    CHECK(ones == count);
    long wire0_ones = 0;
    for (int bit : link.decided_bits(0)) wire0_ones += bit;
    CHECK(wire0_ones < count * 3 / 4);
}

TEST_CASE("late clocks at the ends of the delay range find every bit launched") {
    // At ss the clock insertion is 188 ps and the codes reach 216 ps, so with the even and odd codes at
    // opposite ends the odd sample comes well after the wire clock's edge. The long tail that wraps
    // round the FFT window leaves a floor of microvolts ahead of the pulse, which must not count as
    // an early arrival.
    Parameters p = read_parameters(std::string(MODEL_CASES) + "/characterised_ss.txt");
    Analog analog(p, package_channel(ChannelName::long_channel));
    for (auto [even, odd] : {std::pair{0, 127}, std::pair{127, 0}, std::pair{127, 127}}) {
        Link link(analog, quiet_options(), std::make_unique<StandInTx>(), std::make_unique<StandInRx>(9, even, odd));
        link.reset(Die::tx, 10e-9);
        link.run_until(0.3e-6);
        CHECK(link.decisions() > 50000);
    }
}

TEST_CASE("a stopped clock stops the decisions") {
    Parameters p = common::hand();
    Analog analog(p, ideal_channel(0.7, 150e-12));
    Link link(analog, quiet_options(), std::make_unique<StandInTx>(), std::make_unique<StandInRx>(9, 64, 64));
    link.run_until(0.2e-6);
    std::uint64_t before = link.decisions();
    CHECK(before > 30000);
    link.stop_clock();
    link.run_until(0.4e-6);
    CHECK(link.decisions() == before);
}

TEST_CASE("the Verilated receiver's registers are written and read in its word-clock domain") {
    // Boost resets to 9; a write of 5 reaches the boost output within a few word cycles.
    Parameters p = common::hand();
    Analog analog(p, ideal_channel(0.7, 150e-12));
    Link link(analog, quiet_options());
    link.reset(Die::tx, 20e-9);
    link.reset(Die::rx, 20e-9);
    link.run_until(0.1e-6);
    CHECK(link.read_register(Die::rx, 0x01) == 9);
    CHECK(link.boost() == 9);
    link.write_register(Die::rx, 0x01, 5);
    CHECK(link.writes_pending(Die::rx));
    link.run_until(0.2e-6);
    CHECK(!link.writes_pending(Die::rx));
    CHECK(link.read_register(Die::rx, 0x01) == 5);
    CHECK(link.boost() == 5);

    // The transmitter's swing register, read back the same way
    CHECK(link.read_register(Die::tx, 0x1) == 8);
    link.write_register(Die::tx, 0x1, 6);
    link.run_until(0.3e-6);
    CHECK(link.read_register(Die::tx, 0x1) == 6);
}

TEST_CASE("skews and offsets are drawn from their seeds, wire 0 has none") {
    Parameters p = common::hand();
    Analog analog(p, ideal_channel(0.7, 150e-12));
    LinkOptions options;
    Link first(analog, options, std::make_unique<StandInTx>(), std::make_unique<StandInRx>(9, 64, 64));
    Link second(analog, options, std::make_unique<StandInTx>(), std::make_unique<StandInRx>(9, 64, 64));
    CHECK(first.skew(0) == 0);
    CHECK(first.slicer_offset(0, false) == p.slicer_offset);
    double spread = 0;
    for (int w = 1; w < wires; ++w) {
        CHECK(first.skew(w) == second.skew(w));
        CHECK(first.slicer_offset(w, true) == second.slicer_offset(w, true));
        spread += std::pow(first.slicer_offset(w, false) - p.slicer_offset, 2);
    }
    double rms = std::sqrt(spread / 15);
    CHECK((rms > 7e-3 && rms < 25e-3));
}

TEST_CASE("an odd delay offset moves the odd slicer of its wire alone") {
    Parameters p = common::hand();
    Analog analog(p, ideal_channel(0.7, 150e-12));
    LinkOptions options = quiet_options();
    Link plain(analog, options, std::make_unique<StandInTx>(), std::make_unique<StandInRx>(9, 64, 64));
    options.odd_delay_offset[3] = 0.25 * p.ui;
    Link skewed(analog, options, std::make_unique<StandInTx>(), std::make_unique<StandInRx>(9, 64, 64));
    for (Link* link : {&plain, &skewed}) {
        link->reset(Die::rx, 10e-9);
        link->run_until(0.2e-6);
    }
    for (int w = 0; w < wires; ++w) {
        CHECK(skewed.sampling_time(w, false) == plain.sampling_time(w, false));
        double moved = skewed.sampling_time(w, true) - plain.sampling_time(w, true);
        CHECK(std::fabs(moved - (w == 3 ? 0.25 * p.ui : 0.0)) < 1e-15);
    }
}
