#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "measure/bits.hpp"
#include "measure/number.hpp"
#include "measure/prbs.hpp"
#include "measure/stimulus.hpp"
#include "tests/measure/fixture.hpp"

using namespace scrim::measure;
using Catch::Matchers::WithinAbs;
using fixture::work;

namespace {

struct Source {
    std::string node;
    std::string reference;
    std::vector<double> times;
    std::vector<double> values;

    double at(double time) const {
        if (time <= times.front()) return values.front();
        for (std::size_t i = 1; i < times.size(); ++i)
            if (time <= times[i])
                return values[i - 1] + (values[i] - values[i - 1]) * (time - times[i - 1]) /
                                           (times[i] - times[i - 1]);
        return values.back();
    }
};

// Reads the PWL sources back, with {vdd} taken as 0.7
std::map<std::string, Source> read_sources(const std::string& path) {
    std::ifstream in(path);
    std::map<std::string, Source> sources;
    std::string text, current;
    std::vector<std::string> pending;
    while (std::getline(in, text)) {
        if (text.empty() || text[0] == '*') continue;
        std::istringstream words(text);
        std::string first;
        words >> first;
        if (first != "+") {
            current = first;
            words >> sources[current].node >> sources[current].reference;
            continue;
        }
        std::string word;
        while (words >> word) {
            if (word == ")") continue;
            pending.push_back(word);
            if (pending.size() == 2) {
                sources[current].times.push_back(parse_number(pending[0]));
                sources[current].values.push_back(pending[1] == "{vdd}" ? 0.7 : parse_number(pending[1]));
                pending.clear();
            }
        }
    }
    return sources;
}

int run(const std::string& arguments) { return fixture::run(std::string(SCRIM_STIMULUS) + " " + arguments); }

}  // namespace

TEST_CASE("pwl points: edges begin at the bit boundary") {
    PwlLine line;
    line.source = "vx";
    line.node = "x";
    line.low = "0";
    line.high = "1";
    line.start = 100e-12;
    line.period = 100e-12;
    line.edge = 10e-12;
    std::ostringstream out;
    write_pwl(out, line, {1, 1, 0, 1});
    CHECK(out.str() ==
          "vx x 0 pwl(\n+ 0 0\n+ 1e-10 0\n+ 1.1e-10 1\n+ 3e-10 1\n+ 3.1e-10 0\n"
          "+ 4e-10 0\n+ 4.1e-10 1\n+ )\n");
}

TEST_CASE("pwl refuses an edge as long as the period") {
    PwlLine line;
    line.source = "vx";
    line.node = "x";
    line.high = "1";
    line.period = 10e-12;
    line.edge = 10e-12;
    std::ostringstream out;
    CHECK_THROWS_AS(write_pwl(out, line, {1, 0}), std::exception);
}

TEST_CASE("parallel words: bit k of word w is serial bit 8w+k") {
    CHECK(run("parallel --words 20 --rail {vdd} --start 1n --include " + work("parallel.inc") +
              " --bits-file " + work("parallel.bits")) == 0);
    std::vector<int> bits = read_bits(work("parallel.bits"));
    Prbs generator = make_prbs("prbs7", 0x7f);
    CHECK(bits == generator.bits(160));

    std::map<std::string, Source> sources = read_sources(work("parallel.inc"));
    CHECK(sources.size() == 8);
    double word = 1 / 1.5e9;
    for (int k = 0; k < 8; ++k) {
        const Source& source = sources["vd" + std::to_string(k)];
        CHECK(source.node == "d" + std::to_string(k));
        CHECK(source.reference == "0");
        CHECK_THAT(source.at(0.5e-9), WithinAbs(0.0, 1e-12));
        for (int w = 0; w < 20; ++w)
            CHECK_THAT(source.at(1e-9 + (w + 0.5) * word), WithinAbs(0.7 * bits[8 * w + k], 1e-9));
    }
}

TEST_CASE("serial prbs31: levels, start and edge placement") {
    CHECK(run("serial --count 300 --rate 12g --amplitude 240m --start 50p --edge 15p --skip 7 "
              "--name agg --node aggin --include " + work("serial.inc") +
              " --bits-file " + work("serial.bits")) == 0);
    std::vector<int> bits = read_bits(work("serial.bits"));
    Prbs generator = make_prbs("prbs31", default_seed("prbs31"));
    generator.skip(7);
    CHECK(bits == generator.bits(300));

    std::map<std::string, Source> sources = read_sources(work("serial.inc"));
    CHECK(sources.size() == 1);
    const Source& source = sources["vagg"];
    CHECK(source.node == "aggin");
    double period = 1 / 12e9;
    CHECK_THAT(source.at(40e-12), WithinAbs(0.0, 1e-12));
    int edges = 0;
    for (int i = 0; i < 300; ++i) {
        double begin = 50e-12 + i * period;
        CHECK_THAT(source.at(begin + 0.5 * period), WithinAbs(bits[i] ? 0.24 : -0.24, 1e-9));
        if (i > 0 && bits[i] != bits[i - 1]) {
            ++edges;
            CHECK_THAT(source.at(begin + 7.5e-12), WithinAbs(0.0, 1e-9));
            CHECK_THAT(source.at(begin + 15e-12), WithinAbs(bits[i] ? 0.24 : -0.24, 1e-9));
        }
    }
    CHECK(edges > 100);
}

TEST_CASE("stimulus tool fails on bad flags") {
    CHECK(run("parallel --include " + work("bad.inc")) != 0);
    CHECK(run("parallel --words 4 --bogus 1 --include " + work("bad.inc")) != 0);
    CHECK(run("serial --count 4 --edge 100p --include " + work("bad.inc")) != 0);
    CHECK(run("sideways --count 4 --include " + work("bad.inc")) != 0);
    CHECK(run("serial --count 4 --pattern prbs9 --include " + work("bad.inc")) != 0);
}
