#include <cmath>
#include <cstdio>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "measure/raw_file.hpp"
#include "tests/measure/fixture.hpp"

using namespace scrim::measure;
using Catch::Matchers::WithinAbs;
using fixture::read_text;
using fixture::work;
using fixture::write_text;

namespace {

bool simulated = false;

void simulate_once() {
    if (!simulated) fixture::simulate("rc_step.cir");
    simulated = true;
}

// The message of the exception, or empty when none was thrown
std::string failure(const std::string& path) {
    try {
        read_raw_transient(path);
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("fixture text '" + from + "' not found");
    return text.replace(at, from.size(), to);
}

double step_response(double t) {
    const double tau = 1e3 * 20e-15, rise = 15e-12, start = 100e-12;
    if (t <= start) return 0;
    double x = t - start;
    if (x <= rise) return 0.7 / rise * (x - tau * (1 - std::exp(-x / tau)));
    return 0.7 * (1 - tau / rise * std::exp(-x / tau) * (std::exp(rise / tau) - 1));
}

}  // namespace

TEST_CASE("binary raw: header and vectors") {
    simulate_once();
    RawPlot plot = read_raw_transient(work("rc_binary.raw"));
    CHECK(plot.title == "raw reader fixture, rc step and a resistive supply load");
    CHECK(plot.plotname == "Transient Analysis");
    CHECK(plot.names.size() == 6);
    CHECK(plot.points() > 500);
    const auto& time = plot.time();
    CHECK_THAT(time.front(), WithinAbs(0, 1e-18));
    CHECK_THAT(time.back(), WithinAbs(600e-12, 1e-18));

    const auto& out = plot.vector("v(out)");
    const auto& supply = plot.vector("i(vsup)");
    for (std::size_t i = 0; i < time.size(); ++i) {
        CHECK_THAT(out[i], WithinAbs(step_response(time[i]), 3e-3));
        CHECK_THAT(supply[i], WithinAbs(-0.1e-3, 1e-9));
        CHECK_THAT(plot.vector("sup")[i], WithinAbs(0.7, 1e-9));
    }
}

TEST_CASE("ascii raw matches binary raw") {
    simulate_once();
    RawPlot binary = read_raw_transient(work("rc_binary.raw"));
    RawPlot ascii = read_raw_transient(work("rc_ascii.raw"));
    CHECK(ascii.names == binary.names);
    CHECK(ascii.points() == binary.points());
    for (std::size_t v = 0; v < binary.names.size(); ++v)
        for (std::size_t p = 0; p < binary.points(); ++p)
            CHECK_THAT(ascii.values[v][p],
                       WithinAbs(binary.values[v][p], 1e-14 * (1 + std::fabs(binary.values[v][p]))));
}

TEST_CASE("vector lookup by either spelling, any case") {
    simulate_once();
    RawPlot plot = read_raw_transient(work("rc_binary.raw"));
    CHECK(&plot.vector("out") == &plot.vector("v(out)"));
    CHECK(&plot.vector("OUT") == &plot.vector("V(Out)"));
    CHECK(&plot.vector("vsup#branch") == &plot.vector("I(VSUP)"));
    CHECK(plot.has("in"));
    CHECK(!plot.has("i(in)"));
    CHECK_THROWS_AS(plot.vector("v(nothere)"), std::exception);
    CHECK_THROWS_AS(plot.vector("i(out)"), std::exception);
}

TEST_CASE("missing and empty files fail") {
    std::string message = failure(work("no_such_file.raw"));
    CHECK(message.find("cannot open") != std::string::npos);
    write_text(work("empty.raw"), "");
    CHECK(failure(work("empty.raw")).find("empty") != std::string::npos);
}

TEST_CASE("truncated binary raw fails") {
    simulate_once();
    std::string text = read_text(work("rc_binary.raw"));
    for (double keep : {0.999, 0.6, 0.02}) {
        write_text(work("cut.raw"), text.substr(0, static_cast<std::size_t>(text.size() * keep)));
        std::string message = failure(work("cut.raw"));
        CHECK(!message.empty());
        CHECK(message.find("cut.raw") != std::string::npos);
    }
    write_text(work("cut.raw"), text.substr(0, text.size() - 1));
    CHECK(failure(work("cut.raw")).find("truncated") != std::string::npos);
}

TEST_CASE("truncated ascii raw fails") {
    simulate_once();
    std::string text = read_text(work("rc_ascii.raw"));
    for (double keep : {0.6, 0.3, 0.01}) {
        write_text(work("cut.raw"), text.substr(0, static_cast<std::size_t>(text.size() * keep)));
        CHECK(!failure(work("cut.raw")).empty());
    }
    // Cut inside the last number, which would still parse
    std::size_t end = text.find_last_of("0123456789");
    write_text(work("cut.raw"), text.substr(0, end));
    CHECK(failure(work("cut.raw")).find("truncated") != std::string::npos);
}

TEST_CASE("garbled headers fail") {
    simulate_once();
    for (const std::string name : {"rc_binary.raw", "rc_ascii.raw"}) {
        std::string text = read_text(work(name));
        std::string points = text.substr(text.find("No. Points:"), text.find('\n', text.find("No. Points:")) -
                                                                   text.find("No. Points:"));
        std::size_t count = std::stoul(points.substr(11));
        const std::pair<std::string, std::string> edits[] = {
            {"No. Points:", "No. Pints:"},
            {"No. Variables: 6", "No. Variables: 7"},
            {"No. Variables: 6", "No. Variables: 5"},
            {"No. Variables: 6", "No. Variables: six"},
            {points, "No. Points: " + std::to_string(count + 1)},
            {points, "No. Points: " + std::to_string(count - 1)},
            {"Flags: real", "Flags: complex"},
            {"Plotname: Transient Analysis\n", ""},
            {"\t2\tv(out)\tvoltage", "\t3\tv(out)\tvoltage"},
            {"\t2\tv(out)\tvoltage", "\t2\tv(out)"},
            {"Variables:\n", "Variables\n"},
            {"Title:", "Title"},
        };
        for (const auto& [from, to] : edits) {
            write_text(work("garbled.raw"), replaced(text, from, to));
            std::string message = failure(work("garbled.raw"));
            CHECK(!message.empty());
            if (message.empty()) std::fprintf(stderr, "  accepted %s with '%s' as '%s'\n", name.c_str(), from.c_str(), to.c_str());
        }
    }
}

TEST_CASE("garbled data fails") {
    simulate_once();
    std::string ascii = read_text(work("rc_ascii.raw"));
    std::size_t values = ascii.find("Values:\n") + 8;
    std::size_t number = ascii.find("e+00", values + 200);
    std::string bad = ascii;
    bad.replace(number, 4, "x+00");
    write_text(work("garbled.raw"), bad);
    CHECK(failure(work("garbled.raw")).find("bad number") != std::string::npos);

    bad = ascii;
    bad.replace(ascii.find("\n 1\t", values), 4, "\n 7\t");
    write_text(work("garbled.raw"), bad);
    CHECK(!failure(work("garbled.raw")).empty());

    std::string binary = read_text(work("rc_binary.raw"));
    write_text(work("garbled.raw"), binary + std::string(8, '\0'));
    CHECK(failure(work("garbled.raw")).find("past No. Points") != std::string::npos);

    std::string nan = binary;
    std::size_t data = binary.find("Binary:\n") + 8;
    for (int k = 0; k < 8; ++k) nan[data + 8 * 7 + k] = static_cast<char>(0xff);
    write_text(work("garbled.raw"), nan);
    CHECK(failure(work("garbled.raw")).find("not finite") != std::string::npos);
}

TEST_CASE("a plot that is not transient is refused") {
    simulate_once();
    std::string text = read_text(work("rc_binary.raw"));
    write_text(work("ac.raw"), replaced(text, "Plotname: Transient Analysis", "Plotname: AC Analysis"));
    CHECK(failure(work("ac.raw")).find("no transient plot") != std::string::npos);
    CHECK(read_raw_plots(work("ac.raw")).size() == 1);

    write_text(work("two.raw"), text + text);
    CHECK(read_raw_plots(work("two.raw")).size() == 2);
    CHECK(failure(work("two.raw")).find("more than one") != std::string::npos);
}
