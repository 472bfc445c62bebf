#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "tests/measure/fixture.hpp"

using Catch::Matchers::WithinAbs;

using fixture::read_text;
using fixture::run;
using fixture::work;
using fixture::write_text;

namespace {

bool simulated = false;
const std::string tool = SCRIM_LANE_MEASURE;

// Received words are PRBS7 from its first bit; the sent file starts 13 bits later, so
// the latency is 13. The slicer input carries the sent bits at +-100 mV differential.
void simulate_once() {
    if (simulated) return;
    std::string stimulus = SCRIM_STIMULUS;
    if (run(stimulus + " parallel --words 40 --start 200p --name q --include words.inc") != 0 ||
        run(stimulus + " serial --pattern prbs7 --skip 13 --count 300 --start 100p --amplitude 50m --offset 0.45"
                       " --name slicer_p --include slicer_p.inc --bits-file sent.bits") != 0 ||
        run(stimulus + " serial --pattern prbs7 --skip 13 --count 300 --start 100p --amplitude -50m --offset 0.45"
                       " --name slicer_n --include slicer_n.inc") != 0)
        throw std::runtime_error("scrim_stimulus failed: " + read_text(work("run.err")));
    fixture::simulate("lane_fixture.cir");
    simulated = true;
}

using Result = fixture::ToolResult;

Result measure(const std::string& arguments) { return fixture::run_tool(tool + " " + arguments, "lane"); }

const std::string words = " --sample clock:q0,q1,q2,q3,q4,q5,q6,q7";
const std::string base = "--raw lane_fixture.raw --bits sent.bits --settle 16";

}  // namespace

TEST_CASE("help names every figure") {
    Result result = measure("--help");
    CHECK(result.status == 0);
    for (const char* name : {"errors", "bits", "latency", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit",
                             "_charge_per_one_pct", "_charge_period_fc", "_charge_residual_fc"})
        CHECK(result.out.find(name) != std::string::npos);
}

TEST_CASE("errors, latency, eye and energy of the fixture") {
    simulate_once();
    Result result = measure(base + words + " --slicer-p slicer_p --slicer-n 'v(slicer_n)' --eye-threshold-mv 100"
                                           " --supply vdd_data:0.7 --supply VDD_CLOCK:0.7:1/16"
                                           " --energy-from 1n --energy-to 25n");
    CHECK(result.status == 0);
    CHECK(result.figures.size() == 7);
    CHECK(result.figures["errors"] == 0);
    CHECK(result.figures["latency"] == 13);
    CHECK(result.figures["bits"] == 297);
    CHECK_THAT(result.figures["eye_height_mv"], WithinAbs(200, 0.01));
    CHECK_THAT(result.figures["eye_width_ui"], WithinAbs(1.0, 0.005));
    CHECK_THAT(result.figures["eye_width_ui_threshold"], WithinAbs(1 - 7.5 / 83.3333, 0.005));
    CHECK_THAT(result.figures["energy_pj_per_bit"], WithinAbs((7e-3 + 14e-3 / 16) / 12e9 * 1e12, 1e-5));

    // Names in print order
    CHECK(result.out.find("errors = 0\nbits = 297\nlatency = 13\neye_height_mv = ") == 0);
}

TEST_CASE("falling edges sample the next word") {
    simulate_once();
    Result result = measure(base + words + " --clock-edge falling");
    CHECK(result.status == 0);
    CHECK(result.figures["latency"] == 5);
    CHECK(result.figures["errors"] == 0);
}

TEST_CASE("two clocks in order give the word, the other order shifts it") {
    simulate_once();
    Result right = measure(base + " --sample clock:q0,q1,q2,q3 --sample clock_late:q4,q5,q6,q7");
    CHECK(right.status == 0);
    CHECK(right.figures["errors"] == 0);
    CHECK(right.figures["latency"] == 13);

    // The late clock pairs with the next word's early edge, so the stream moves by half a word
    Result swapped = measure(base + " --sample clock_late:q4,q5,q6,q7 --sample clock:q0,q1,q2,q3");
    CHECK(swapped.status == 0);
    CHECK(swapped.figures["errors"] == 0);
    CHECK(swapped.figures["latency"] == 9);

    Result interleaved = measure(base + " --sample clock:q0,q2,q4,q6 --sample clock_late:q1,q3,q5,q7");
    CHECK(interleaved.status == 0);
    CHECK(interleaved.figures["errors"] > 50);
}

TEST_CASE("swapped slicer nets give a closed eye") {
    simulate_once();
    Result wide = measure(base + " --slicer-p slicer_n --slicer-n slicer_p");
    CHECK(wide.status == 0);
    CHECK(wide.figures["eye_height_mv"] < -90);
    CHECK(wide.figures["eye_width_ui"] == 0);

    // Bit 0 is sampled between 100 and 183 ps; there every swapped sample is 200 mV wrong.
    Result narrow = measure(base + " --slicer-p slicer_n --slicer-n slicer_p --eye-from 100p --eye-to 183p");
    CHECK(narrow.status == 0);
    CHECK_THAT(narrow.figures["eye_height_mv"], WithinAbs(-200, 0.01));
    Result right = measure(base + " --slicer-p slicer_p --slicer-n slicer_n --eye-from 100p --eye-to 183p");
    CHECK_THAT(right.figures["eye_height_mv"], WithinAbs(200, 0.01));
}

TEST_CASE("clock phases against the eye centre") {
    simulate_once();
    Result result = measure(base + " --slicer-p slicer_p --slicer-n slicer_n --phase-of early=clock --phase-of late=clock_late");
    CHECK(result.status == 0);
    double early = result.figures["early_offset_ps"], late = result.figures["late_offset_ps"];
    CHECK(std::fabs(early) <= 41.67);
    CHECK(std::fabs(late) <= 41.67);

    // clock_late rises 100 ps after clock, which is 16.67 ps late modulo one UI
    CHECK_THAT(late - early, WithinAbs(16.667, 0.05));

    // Bit 0's flat top runs from 115 to 183.3 ps, so its centre is at 149.2 ps. The word clock
    // crosses mid-rail at 534.2 ps, 4.62 UI later, which is 0.38 UI ahead of a centre.
    CHECK_THAT(early, WithinAbs(-0.38 * 83.3333, 0.5));

    // Order follows the flags
    CHECK(result.out.find("early_offset_ps") < result.out.find("late_offset_ps"));

    CHECK(measure(base + " --slicer-p slicer_p --slicer-n slicer_n --phase-of early").status != 0);
    CHECK(measure(base + " --slicer-p slicer_p --slicer-n slicer_n --phase-of early=nothere").status != 0);
    CHECK(measure(base + words + " --phase-of early=clock").status != 0);
}

TEST_CASE("slicer-n 0 takes the ground") {
    simulate_once();
    Result result = measure(base + " --slicer-p slicer_p --slicer-n 0 --eye-from 100p --eye-to 183p");
    CHECK(result.status == 0);
    CHECK_THAT(result.figures["eye_height_mv"], WithinAbs(100, 0.01));
}

TEST_CASE("a reversed supply fails") {
    simulate_once();
    Result result = measure(base + " --supply vdd_data:-0.7");
    CHECK(result.status != 0);
    CHECK(result.out.empty());
    CHECK(result.err.find("orientation") != std::string::npos);
}

TEST_CASE("a resistive supply draws the same charge whatever the bits") {
    simulate_once();
    Result result = measure(base + " --data-charge data=vdd_data --data-charge 'clock=i(vdd_clock)' --launch 100p"
                                   " --energy-from 1n --energy-to 25n");
    CHECK(result.status == 0);
    CHECK(result.figures.size() == 10);
    CHECK_THAT(result.figures["data_charge_period_fc"], WithinAbs(10e-3 * 2e-9 / 12 * 1e15, 0.01));
    CHECK_THAT(result.figures["clock_charge_period_fc"], WithinAbs(20e-3 * 2e-9 / 12 * 1e15, 0.01));
    for (const char* name : {"data_charge_per_one_pct", "data_charge_first_bit_fc", "data_charge_second_bit_fc",
                             "data_charge_residual_fc"})
        CHECK_THAT(result.figures[name], WithinAbs(0, 1e-3));
    CHECK(result.out.find("data_charge_per_one_pct") < result.out.find("clock_charge_per_one_pct"));
    CHECK(result.err.find("over 143 periods") != std::string::npos);
}

TEST_CASE("bad inputs fail with a message and no figure") {
    simulate_once();
    std::string raw = read_text(work("lane_fixture.raw"));
    write_text(work("truncated.raw"), raw.substr(0, raw.size() * 2 / 3));
    std::string garbled = raw;
    garbled.replace(garbled.find("No. Variables:"), 14, "No. Varables:");
    write_text(work("garbled.raw"), garbled);
    std::string alternating;
    for (int k = 0; k < 300; ++k) alternating += k % 2 ? "0" : "1";
    write_text(work("alternating.bits"), alternating + "\n");

    const std::string all = words + " --slicer-p slicer_p --slicer-n slicer_n --supply vdd_data:0.7";
    const std::string cases[] = {
        "--raw truncated.raw --bits sent.bits" + all,
        "--raw garbled.raw --bits sent.bits" + all,
        "--raw missing.raw --bits sent.bits" + all,
        "--raw lane_fixture.raw --bits missing.bits" + all,
        "--raw lane_fixture.raw --bits sent.bits --sample clock:q0,q9",
        "--raw lane_fixture.raw --bits sent.bits --sample clock",
        "--raw lane_fixture.raw --bits sent.bits --slicer-p slicer_p",
        "--raw lane_fixture.raw --bits sent.bits --supply vdd_nothere:0.7",
        "--raw lane_fixture.raw --bits sent.bits --supply vdd_data",
        "--raw lane_fixture.raw --bits sent.bits --supply vdd_data:0.7 --energy-to 40n",
        "--raw lane_fixture.raw --bits sent.bits",
        "--raw lane_fixture.raw --bits sent.bits --bogus 1" + all,
        "--raw lane_fixture.raw --bits sent.bits --settle 400" + words,
        "--raw lane_fixture.raw --bits sent.bits --data-charge data=vdd_nothere --launch 100p",
        "--raw lane_fixture.raw --bits sent.bits --data-charge data=vdd_data",
        "--raw lane_fixture.raw --bits sent.bits --data-charge vdd_data --launch 100p",
        "--raw lane_fixture.raw --bits sent.bits --supply vdd_data:0.7 --launch 100p",
        "--raw lane_fixture.raw --bits sent.bits --data-charge data=vdd_data --launch 100p --energy-from 1n --energy-to 3n",
        "--raw lane_fixture.raw --bits alternating.bits --data-charge data=vdd_data --launch 100p",
    };
    for (const auto& arguments : cases) {
        Result result = measure(arguments);
        CHECK(result.status != 0);
        CHECK(result.out.empty());
        CHECK(result.err.find("scrim_lane_measure: ") == 0);
        if (result.status == 0 || !result.out.empty()) std::fprintf(stderr, "  accepted: %s\n", arguments.c_str());
    }
}
