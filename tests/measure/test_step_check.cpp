#include <cstdio>
#include <filesystem>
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
const std::string tool = SCRIM_STEP_CHECK;

// Runs the lane fixture with the slicer input at +-amplitude and the words from seed, into name.raw
void fixture_run(const std::string& name, const std::string& amplitude, const std::string& seed) {
    std::string stimulus = SCRIM_STIMULUS;
    if (run(stimulus + " parallel --words 40 --start 200p --seed " + seed + " --name q --include words.inc") != 0 ||
        run(stimulus + " serial --pattern prbs7 --skip 13 --count 300 --start 100p --amplitude " + amplitude +
            " --offset 0.45 --name slicer_p --include slicer_p.inc") != 0 ||
        run(stimulus + " serial --pattern prbs7 --skip 13 --count 300 --start 100p --amplitude -" + amplitude +
            " --offset 0.45 --name slicer_n --include slicer_n.inc") != 0)
        throw std::runtime_error("scrim_stimulus failed: " + read_text(work("run.err")));
    fixture::simulate("lane_fixture.cir");
    std::filesystem::rename(work("lane_fixture.raw"), work(name + ".raw"));
}

// The word clocks rise 0.21 UI into a bit, on its flat top, so at every instant the
// 52 mV run differs from the 50 mV one by exactly 4 mV differential.
void simulate_once() {
    if (simulated) return;
    fixture_run("base", "50m", "0x7f");
    fixture_run("larger", "52m", "0x7f");
    fixture_run("other_words", "50m", "0x15");
    simulated = true;
}

using Result = fixture::ToolResult;

Result check_runs(const std::string& arguments) { return fixture::run_tool(tool + " " + arguments, "step"); }

const std::string common = " --slicer-p slicer_p --slicer-n slicer_n --clock clock --clock clock_late --from 1n --to 20n"
                           " --sample clock:q0,q1,q2,q3,q4,q5,q6,q7";

}  // namespace

TEST_CASE("a run against itself differs by nothing") {
    simulate_once();
    Result result = check_runs("--raw base.raw --reference base.raw" + common);
    CHECK(result.status == 0);
    CHECK(result.figures.size() == 6);
    CHECK(result.figures["largest_difference_mv"] == 0);
    CHECK(result.figures["decision_differences"] == 0);
    CHECK_THAT(result.figures["swing_mv"], WithinAbs(200, 0.01));

    // Both clocks rise 29 times between 1 and 20 ns, and each rise of clock starts a word
    CHECK(result.figures["samples"] == 58);
    CHECK(result.figures["decisions"] == 29 * 8);
}

TEST_CASE("a larger swing is measured against the reference's swing, in both orders") {
    simulate_once();
    Result larger = check_runs("--raw larger.raw --reference base.raw" + common);
    CHECK(larger.status == 0);
    CHECK_THAT(larger.figures["largest_difference_mv"], WithinAbs(4, 0.01));
    CHECK_THAT(larger.figures["largest_difference_pct"], WithinAbs(2.0, 0.01));

    Result reversed = check_runs("--raw base.raw --reference larger.raw" + common);
    CHECK(reversed.status == 0);
    CHECK_THAT(reversed.figures["swing_mv"], WithinAbs(208, 0.01));
    CHECK_THAT(reversed.figures["largest_difference_pct"], WithinAbs(100 * 4 / 208.0, 0.01));
}

TEST_CASE("other words give decision differences") {
    simulate_once();
    Result result = check_runs("--raw other_words.raw --reference base.raw" + common);
    CHECK(result.status == 0);
    CHECK(result.figures["largest_difference_mv"] == 0);
    CHECK(result.figures["decision_differences"] > 50);
}

TEST_CASE("bad inputs fail with a message and no figure") {
    simulate_once();
    std::string raw = read_text(work("base.raw"));
    write_text(work("truncated.raw"), raw.substr(0, raw.size() * 2 / 3));

    const std::string cases[] = {
        "--raw truncated.raw --reference base.raw" + common,
        "--raw missing.raw --reference base.raw" + common,
        "--raw base.raw --reference missing.raw" + common,
        "--raw base.raw --reference base.raw --slicer-p slicer_p --slicer-n slicer_n --clock nothere --from 1n --to 20n",
        "--raw base.raw --reference base.raw --slicer-p slicer_p --slicer-n slicer_n --from 1n --to 20n",
        "--raw base.raw --reference base.raw --slicer-p slicer_p --slicer-n slicer_n --clock clock --from 1n --to 2n",
        "--raw base.raw --reference base.raw --slicer-p slicer_p --slicer-n slicer_n --clock clock --from 1n --to 40n",
        "--raw base.raw --reference base.raw --slicer-p slicer_p --slicer-n slicer_n --clock clock --from 20n --to 1n",
        "--raw base.raw --reference base.raw" + common + " --sample clock:q0,q9",
        "--raw base.raw --reference base.raw" + common + " --bogus 1",
    };
    for (const auto& arguments : cases) {
        Result result = check_runs(arguments);
        CHECK(result.status != 0);
        CHECK(result.out.empty());
        CHECK(result.err.find("scrim_step_check: ") == 0);
        if (result.status == 0 || !result.out.empty()) std::fprintf(stderr, "  accepted: %s\n", arguments.c_str());
    }
}
