#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "measure/compare.hpp"
#include "measure/prbs.hpp"

using namespace scrim::measure;
using Catch::Matchers::WithinAbs;

namespace {

std::vector<int> pattern(const std::string& name, std::size_t count, std::uint64_t skip = 0) {
    Prbs generator = make_prbs(name, default_seed(name));
    generator.skip(skip);
    return generator.bits(count);
}

// Square clock of the given period, rising at first_rise, with linear edges
Waveform square(double period, double first_rise, double stop, double edge) {
    std::vector<double> time, value;
    time.push_back(0);
    value.push_back(0);
    for (double rise = first_rise; rise + period < stop; rise += period) {
        double fall = rise + period / 2;
        for (auto [t, v] : {std::pair{rise - edge / 2, 0.0}, {rise + edge / 2, 0.7}, {fall - edge / 2, 0.7},
                            {fall + edge / 2, 0.0}}) {
            time.push_back(t);
            value.push_back(v);
        }
    }
    time.push_back(stop);
    value.push_back(0);
    return Waveform(time, value);
}

// Holds bit k over [start + k*period, start + (k+1)*period) with short edges at the boundaries
Waveform levels(const std::vector<int>& bits, double start, double period, double edge) {
    std::vector<double> time = {0}, value = {0};
    for (std::size_t k = 0; k < bits.size(); ++k) {
        double begin = start + k * period;
        time.push_back(begin + edge);
        value.push_back(0.7 * bits[k]);
        time.push_back(begin + period);
        value.push_back(0.7 * bits[k]);
    }
    return Waveform(time, value);
}

}  // namespace

TEST_CASE("known latency, no errors") {
    std::vector<int> sent = pattern("prbs31", 400);
    std::vector<int> received(17, 1);
    received.insert(received.end(), sent.begin(), sent.end() - 30);
    Comparison result = compare_bits(sent, received, 20, 0, 64);
    CHECK(result.latency == 17);
    CHECK(result.errors == 0);
    CHECK(result.bits == received.size() - 20);
}

TEST_CASE("errors after the settle count are counted, before it not") {
    std::vector<int> sent = pattern("prbs7", 300);
    std::vector<int> received(5, 0);
    received.insert(received.end(), sent.begin(), sent.end());
    for (std::size_t i : {10, 100, 101, 250}) received[i] ^= 1;
    Comparison result = compare_bits(sent, received, 20, 0, 100);
    CHECK(result.latency == 5);
    CHECK(result.errors == 3);
    CHECK(result.bits == 285);
    CHECK(compare_at(sent, received, 0, 5).errors == 4);
}

TEST_CASE("a slip picks the longer alignment, in both orders") {
    std::vector<int> sent = pattern("prbs31", 1000);
    // received[i] = sent[i - a] for i < split, sent[i - b] after
    auto slipped = [&](int a, int b, std::size_t split) {
        std::vector<int> received(900);
        for (std::size_t i = 0; i < received.size(); ++i) {
            int latency = i < split ? a : b;
            received[i] = static_cast<long>(i) >= latency ? sent[i - latency] : 0;
        }
        return received;
    };
    CHECK(compare_bits(sent, slipped(3, 7, 600), 10, 0, 20).latency == 3);
    CHECK(compare_bits(sent, slipped(3, 7, 300), 10, 0, 20).latency == 7);
    CHECK(compare_bits(sent, slipped(7, 3, 600), 10, 0, 20).latency == 7);
    CHECK(compare_bits(sent, slipped(7, 3, 300), 10, 0, 20).latency == 3);
    Comparison result = compare_bits(sent, slipped(3, 7, 600), 10, 0, 20);
    CHECK(result.errors > 100);
    CHECK(result.errors < 200);
}

TEST_CASE("latency range and settle are honoured") {
    std::vector<int> sent = pattern("prbs31", 300);
    std::vector<int> received(40, 0);
    received.insert(received.end(), sent.begin(), sent.end());
    CHECK(compare_bits(sent, received, 0, 0, 64).latency == 40);
    CHECK(compare_bits(sent, received, 0, 0, 30).errors > 50);
    CHECK_THROWS_AS(compare_bits(sent, received, 400, 0, 64), std::exception);
    CHECK_THROWS_AS(compare_bits(sent, received, 0, 10, 5), std::exception);
}

TEST_CASE("a short overlap matching by chance needs min_bits to be refused") {
    std::vector<int> sent = pattern("prbs31", 300);
    std::vector<int> unrelated = pattern("prbs7", 320);
    Comparison loose = compare_bits(sent, unrelated, 16, 0, 1024);
    CHECK(loose.errors == 0);
    CHECK(loose.bits < 10);
    Comparison strict = compare_bits(sent, unrelated, 16, 0, 1024, 100);
    CHECK(strict.bits >= 100);
    CHECK(strict.errors > strict.bits / 4);
    CHECK_THROWS_AS(compare_bits(sent, unrelated, 16, 0, 1024, 400), std::exception);
}

TEST_CASE("rising and falling edges sample different bits") {
    double period = 100e-12;
    // Data holds a on the first half of each period and b on the second
    std::vector<int> a = pattern("prbs7", 40), b = pattern("prbs7", 40, 50);
    std::vector<int> halves;
    for (std::size_t k = 0; k < a.size(); ++k) {
        halves.push_back(a[k]);
        halves.push_back(b[k]);
    }
    Waveform data = levels(halves, 0, period / 2, 5e-12);
    // Rises a quarter into each period, so falls three quarters in
    Waveform clock = square(period, 25e-12, 40 * period, 6e-12);

    std::vector<double> rising = clock_edges(clock, 0.35, true, 0, data.stop());
    std::vector<double> falling = clock_edges(clock, 0.35, false, 0, data.stop());
    CHECK(rising.size() == 39);
    CHECK_THAT(rising[3], WithinAbs(325e-12, 1e-15));
    CHECK_THAT(falling[3], WithinAbs(375e-12, 1e-15));

    std::vector<int> on_rising = sample_bits(data, rising, 0.35);
    std::vector<int> on_falling = sample_bits(data, falling, 0.35);
    for (std::size_t k = 0; k < on_rising.size(); ++k) CHECK(on_rising[k] == a[k]);
    for (std::size_t k = 0; k < on_falling.size(); ++k) CHECK(on_falling[k] == b[k]);

    // A delay of half a period moves the rising samples onto b
    std::vector<int> delayed = sample_bits(data, clock_edges(clock, 0.35, true, 50e-12, data.stop()), 0.35);
    for (std::size_t k = 0; k < delayed.size(); ++k) CHECK(delayed[k] == b[k]);
}

TEST_CASE("groups on two clocks interleave in the order given") {
    double word = 400e-12;
    std::vector<int> sent = pattern("prbs31", 160);
    std::vector<std::vector<int>> lines(4);
    for (std::size_t i = 0; i < sent.size(); ++i) lines[i % 4].push_back(sent[i]);

    // Lines 0 and 1 change at word boundaries, lines 2 and 3 half a word later
    SampleGroup early, late;
    early.clock = square(word, 200e-12, 41 * word, 10e-12);
    late.clock = square(word, 400e-12, 41 * word, 10e-12);
    early.outputs = {levels(lines[0], 0, word, 10e-12), levels(lines[1], 0, word, 10e-12)};
    late.outputs = {levels(lines[2], 200e-12, word, 10e-12), levels(lines[3], 200e-12, word, 10e-12)};

    std::vector<int> received = sample_groups({early, late}, 0.35, true, 0);
    CHECK(received.size() >= 150);
    Comparison result = compare_bits(sent, received, 0, 0, 16);
    CHECK(result.latency == 0);
    CHECK(result.errors == 0);

    // Listed the other way round the word order is wrong
    std::vector<int> swapped = sample_groups({late, early}, 0.35, true, 0);
    CHECK(compare_bits(sent, swapped, 0, 0, 16).errors > 20);
}
