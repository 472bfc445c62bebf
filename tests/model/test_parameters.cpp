#include <cmath>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "model/parameters.hpp"
#include "tests/model/common.hpp"

using namespace scrim::model;
using Catch::Matchers::WithinAbs;

namespace {

// The hand-written case with one line changed, written to the work folder and read back. Returns
// the reader's message, or an empty string when it did not fail.
std::string fault_of(const std::string& name, const std::string& from, const std::string& to) {
    std::string text = common::read_text(common::hand_path());
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("case text not found: " + from);
    text.replace(at, from.size(), to);
    std::string path = common::work(name);
    common::write_text(path, text);
    try {
        read_parameters(path);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST_CASE("hand-written parameters read back") {
    Parameters p = common::hand();
    CHECK(p.corner == "hand");
    CHECK_THAT(p.ui, WithinAbs(83.3333e-12, 1e-16));
    CHECK(p.tx_pulse.size() == 1501);
    CHECK_THAT(p.tx_start, WithinAbs(5e-12, 1e-18));
    CHECK(p.frequencies.size() == 81);
    CHECK_THAT(p.frontend_offset[15], WithinAbs(0.0045, 1e-9));
    CHECK_THAT(p.delay_odd[127], WithinAbs(124e-12, 1e-18));
    CHECK(p.energy.size() == 1);
    CHECK_THAT(p.trim_threshold(10), WithinAbs(12e-3, 1e-9));
    CHECK_THAT(p.trim_threshold(-63), WithinAbs(-75.6e-3, 1e-9));
}

TEST_CASE("a characterised file reads back") {
    Parameters p = read_parameters(std::string(MODEL_CASES) + "/characterised_ss.txt");
    CHECK(p.corner == "ss");
    CHECK(p.frequencies.size() >= 81);
    CHECK((p.tx_level_one > 0 && p.tx_level_zero < 0));
    CHECK(p.trim_threshold(63) > p.trim_threshold(-63));
}

TEST_CASE("trim threshold interpolates between characterised codes") {
    Parameters p = common::hand();
    p.slicer_trim = {{-63, -0.08}, {0, 0.001}, {63, 0.07}};
    CHECK_THAT(p.trim_threshold(0), WithinAbs(0.001, 1e-12));
    CHECK_THAT(p.trim_threshold(21), WithinAbs(0.001 + 0.069 / 3, 1e-12));
    CHECK_THAT(p.trim_threshold(-21), WithinAbs(0.001 - 0.081 / 3, 1e-12));
    CHECK_THROWS_AS(p.trim_threshold(64), std::exception);
}

TEST_CASE("a garbled file fails on its line") {
    std::string path = common::work("garbled.txt");
    std::string text = common::read_text(common::hand_path());
    common::write_text(path, text.substr(0, text.size() / 2) + "\n\x01\x02 garbage 12 x\n");
    std::string message;
    try {
        read_parameters(path);
    } catch (const std::runtime_error& error) {
        message = error.what();
    }
    CHECK(has(message, "garbled.txt:"));
    CHECK(has(message, "unknown record"));
}

TEST_CASE("a missing record fails") {
    std::string message = fault_of("missing_record.txt", "clock_insertion 45e-12\n", "");
    CHECK(has(message, "no clock_insertion record"));
}

TEST_CASE("a repeated record fails naming both lines") {
    std::string message = fault_of("repeated.txt", "slicer_offset 0.0015\n", "slicer_offset 0.0015\nslicer_offset 0.002\n");
    CHECK(has(message, "second slicer_offset record"));
    CHECK(has(message, "(first at line"));
}

TEST_CASE("a missing delay code fails") {
    std::string message = fault_of("missing_delay.txt", "delay_odd 77 7.4e-11\n", "");
    CHECK(has(message, "delay_odd has no code 77"));
    message = fault_of("missing_boost.txt", "frontend_offset 3 0.0033\n", "");
    CHECK(has(message, "frontend_offset has no code 3"));
}

TEST_CASE("a non-finite number fails on its line") {
    std::string message = fault_of("nan.txt", "slicer_sensitivity 0.0005\n", "slicer_sensitivity nan\n");
    CHECK(has(message, "nan.txt:"));
    CHECK(has(message, "not a finite number"));
    message = fault_of("inf.txt", "delay_even 5 5e-12\n", "delay_even 5 inf\n");
    CHECK(has(message, "not a finite number"));
    message = fault_of("overflow.txt", "vdd 0.7\n", "vdd 1e999\n");
    CHECK(has(message, "not a finite number"));
}

TEST_CASE("bad fields and tables fail") {
    CHECK(has(fault_of("units.txt", "vdd 0.7\n", "vdd 0.7V\n"), "not a number"));
    CHECK(has(fault_of("extra.txt", "vdd 0.7\n", "vdd 0.7 0.8\n"), "vdd takes 1 field"));
    CHECK(has(fault_of("code.txt", "delay_even 5 5e-12\n", "delay_even 128 5e-12\n"), "outside 0..127"));
    CHECK(has(fault_of("twice.txt", "delay_even 6 6e-12\n", "delay_even 5 6e-12\n"), "second delay_even for code 5"));
    CHECK(has(fault_of("pulse.txt", "tx_pulse 5.000000e-12 1.000000e-12 ", "tx_pulse 5.000000e-12 2.000000e-12 "),
              "STEP"));
}

TEST_CASE("scrim_model prints no figure from a bad file") {
    fault_of("tool_nan.txt", "slicer_sensitivity 0.0005\n", "slicer_sensitivity nan\n");
    for (const char* mode : {"bench", "train --channel short"}) {
        int status = common::run(std::string(SCRIM_MODEL) + " " + mode + " --params tool_nan.txt", "tool");
        CHECK(status == 1);
        CHECK(common::read_text(common::work("tool.out")).empty());
        CHECK(has(common::read_text(common::work("tool.err")), "tool_nan.txt:"));
    }
    CHECK(common::run(std::string(SCRIM_MODEL) + " bench --params missing.txt", "tool") == 1);
    CHECK(common::run(std::string(SCRIM_MODEL) + " train --params " + common::hand_path() + " --channel medium", "tool") == 1);
}
