#include <map>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "measure/prbs.hpp"

using namespace scrim::measure;
using Catch::Matchers::WithinAbs;

namespace {

std::string as_text(const std::vector<int>& bits) {
    std::string text;
    for (int bit : bits) text += bit ? '1' : '0';
    return text;
}

// Cyclic runs over one period: key is length, value the count
std::map<int, int> runs(const std::vector<int>& period, int value) {
    std::size_t n = period.size();
    std::size_t first = 0;
    while (first < n && period[first] == period[(first + n - 1) % n]) ++first;
    std::map<int, int> count;
    int length = 0;
    for (std::size_t i = 0; i < n; ++i) {
        std::size_t index = (first + i) % n;
        ++length;
        if (period[(index + 1) % n] != period[index]) {
            if (period[index] == value) ++count[length];
            length = 0;
        }
    }
    return count;
}

}  // namespace

TEST_CASE("prbs7 first bits from all ones") {
    Prbs generator = make_prbs("prbs7", 0x7f);
    CHECK(as_text(generator.bits(29)) == "00000010000011000010100011110");
}

TEST_CASE("prbs7 period is 127") {
    Prbs generator = make_prbs("prbs7", 0x7f);
    std::vector<int> bits = generator.bits(254);
    for (int i = 0; i < 127; ++i) CHECK(bits[i] == bits[i + 127]);
    CHECK(generator.state() == 0x7f);

    Prbs again = make_prbs("prbs7", 0x7f);
    for (int i = 1; i < 127; ++i) {
        again.next();
        CHECK(again.state() != 0x7f);
    }
}

TEST_CASE("prbs7 run lengths") {
    Prbs generator = make_prbs("prbs7", 0x7f);
    std::vector<int> period = generator.bits(127);
    int ones = 0;
    for (int bit : period) ones += bit;
    CHECK(ones == 64);

    std::map<int, int> ones_runs = runs(period, 1);
    std::map<int, int> zero_runs = runs(period, 0);
    std::map<int, int> expected_ones = {{1, 16}, {2, 8}, {3, 4}, {4, 2}, {5, 1}, {7, 1}};
    std::map<int, int> expected_zeros = {{1, 16}, {2, 8}, {3, 4}, {4, 2}, {5, 1}, {6, 1}};
    CHECK(ones_runs == expected_ones);
    CHECK(zero_runs == expected_zeros);
}

TEST_CASE("prbs7 recurrence b[n] = b[n-7] ^ b[n-6]") {
    Prbs generator = make_prbs("prbs7", 0x35);
    std::vector<int> bits = generator.bits(300);
    for (int n = 7; n < 300; ++n) CHECK(bits[n] == (bits[n - 7] ^ bits[n - 6]));
}

TEST_CASE("prbs31 first bits from all ones") {
    Prbs generator = make_prbs("prbs31", 0x7fffffff);
    std::vector<int> bits = generator.bits(64);
    std::string expected(64, '0');
    for (int n : {28, 29, 30, 56, 57, 58, 59, 60, 61}) expected[n] = '1';
    CHECK(as_text(bits) == expected);
}

TEST_CASE("prbs31 first bits from a single one") {
    Prbs generator = make_prbs("prbs31", 1);
    std::string expected(62, '0');
    for (int n : {27, 30, 55, 61}) expected[n] = '1';
    CHECK(as_text(generator.bits(62)) == expected);
}

TEST_CASE("prbs31 recurrence, balance and longest run") {
    Prbs generator = make_prbs("prbs31", default_seed("prbs31"));
    std::vector<int> bits = generator.bits(200000);
    int bad = 0;
    for (std::size_t n = 31; n < bits.size(); ++n) bad += bits[n] != (bits[n - 31] ^ bits[n - 28]);
    CHECK(bad == 0);

    long ones = 0;
    int longest = 0, length = 0;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        ones += bits[n];
        length = (n > 0 && bits[n] == bits[n - 1]) ? length + 1 : 1;
        if (length > longest) longest = length;
    }
    CHECK_THAT(static_cast<double>(ones) / bits.size(), WithinAbs(0.5, 0.01));
    CHECK(longest <= 31);
    CHECK(longest >= 12);
}

TEST_CASE("prbs31 default seed has no long opening run") {
    Prbs generator = make_prbs("prbs31", default_seed("prbs31"));
    std::vector<int> bits = generator.bits(64);
    int longest = 0, length = 0;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        length = (n > 0 && bits[n] == bits[n - 1]) ? length + 1 : 1;
        if (length > longest) longest = length;
    }
    CHECK(longest <= 8);
}

TEST_CASE("skip moves along the same sequence") {
    Prbs whole = make_prbs("prbs7", 0x7f);
    std::vector<int> bits = whole.bits(40);
    Prbs skipped = make_prbs("prbs7", 0x7f);
    skipped.skip(13);
    std::vector<int> rest = skipped.bits(27);
    for (int i = 0; i < 27; ++i) CHECK(rest[i] == bits[13 + i]);
}

TEST_CASE("bad seeds and patterns are refused") {
    CHECK_THROWS_AS(make_prbs("prbs7", 0), std::exception);
    CHECK_THROWS_AS(make_prbs("prbs7", 0x80), std::exception);
    CHECK_THROWS_AS(make_prbs("prbs15", 1), std::exception);
    CHECK_THROWS_AS(Prbs(7, 7, 1), std::exception);
}
