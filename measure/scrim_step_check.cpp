// Slicer input and decisions of a lane run against a reference run with a finer time step
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/compare.hpp"
#include "measure/options.hpp"
#include "measure/raw_file.hpp"
#include "measure/waveform.hpp"

using namespace scrim::measure;

namespace {

const char* usage = R"(usage: scrim_step_check --raw FILE --reference FILE [flags]

Compares one run (--raw) with a reference run of the same deck (--reference), at the
slicer's sampling instants inside a window, and prints name = number lines. On any
failure it prints no figure, writes the cause to stderr and exits 1.

  --slicer-p NET, --slicer-n NET
                        slicer input nets; the input is v(p) - v(n) (required)
  --clock NET           a slicer clock; its rising crossings of vdd/2 in the
                        reference are the sampling instants; repeat for each
                        slicer (required)
  --from S, --to S      window (required)
  --vdd V               logic threshold is V/2 [0.7]
  --sample CLOCK:NET,NET,...
                        outputs sampled at rising edges of CLOCK, as in
                        scrim_lane_measure; repeat for other clocks. The bits of
                        both runs inside the window are compared one by one.

Figures: samples, swing_mv (peak to peak of the reference at the instants),
largest_difference_mv, largest_difference_pct (of that swing) and, with --sample,
decisions and decision_differences.
)";

const std::set<std::string> flags = {"raw", "reference", "slicer-p", "slicer-n", "clock", "from", "to", "vdd", "sample"};

// The waveform's points inside [from, to], with one point either side kept for interpolation
Waveform window(const Waveform& wave, double from, double to) {
    auto first = std::lower_bound(wave.time.begin(), wave.time.end(), from);
    auto last = std::upper_bound(wave.time.begin(), wave.time.end(), to);
    if (first != wave.time.begin()) --first;
    if (last != wave.time.end()) ++last;
    std::size_t begin = first - wave.time.begin(), end = last - wave.time.begin();
    if (end - begin < 2) throw std::runtime_error("the window holds fewer than two time points");
    return Waveform(std::vector<double>(wave.time.begin() + begin, wave.time.begin() + end),
                    std::vector<double>(wave.value.begin() + begin, wave.value.begin() + end));
}

std::vector<int> decisions(const RawPlot& plot, const std::vector<std::string>& specs, double threshold,
                           double from, double to) {
    std::vector<SampleGroup> groups;
    for (const auto& spec : specs) {
        auto colon = spec.find(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == spec.size())
            throw std::invalid_argument("--sample '" + spec + "' is not CLOCK:NET,NET,...");
        SampleGroup group;
        group.clock = window(waveform_of(plot, spec.substr(0, colon)), from, to);
        std::istringstream nets(spec.substr(colon + 1));
        std::string net;
        while (std::getline(nets, net, ',')) {
            if (net.empty()) throw std::invalid_argument("--sample '" + spec + "' has an empty net name");
            group.outputs.push_back(window(waveform_of(plot, net), from, to));
        }
        groups.push_back(group);
    }
    return sample_groups(groups, threshold, true, 0);
}

int run(int argc, char** argv) {
    Options options(argc, argv, 1, flags);
    int status;
    if (answered_usage(options, argc, usage, status)) return status;

    RawPlot test = read_raw_transient(options.require("raw"));
    RawPlot reference = read_raw_transient(options.require("reference"));
    double from = options.require_number("from");
    double to = options.require_number("to");
    if (!(to > from)) throw std::invalid_argument("--to must be after --from");
    for (const RawPlot* plot : {&test, &reference})
        if (plot->time().front() > from || plot->time().back() < to)
            throw std::runtime_error("a run does not cover the window");
    double threshold = options.number("vdd", 0.7) / 2;
    if (!options.has("clock")) throw std::invalid_argument("--clock is required");

    // Sampling instants of the reference
    std::vector<double> instants;
    for (const auto& net : options.all("clock"))
        for (double t : waveform_of(reference, net).crossings(threshold, true))
            if (t >= from && t <= to) instants.push_back(t);
    std::sort(instants.begin(), instants.end());
    if (instants.size() < 8)
        throw std::runtime_error("only " + std::to_string(instants.size()) + " sampling instants in the window");

    // Slicer input at those instants
    std::string p = options.require("slicer-p"), n = options.require("slicer-n");
    Waveform input_test = difference(waveform_of(test, p), waveform_of(test, n));
    Waveform input_reference = difference(waveform_of(reference, p), waveform_of(reference, n));
    std::vector<double> at_test = input_test.at_sorted(instants);
    std::vector<double> at_reference = input_reference.at_sorted(instants);
    auto [low, high] = std::minmax_element(at_reference.begin(), at_reference.end());
    double swing = *high - *low;
    if (!(swing > 0)) throw std::runtime_error("the reference's slicer input does not move at the instants");
    double largest = 0;
    for (std::size_t i = 0; i < instants.size(); ++i) largest = std::max(largest, std::fabs(at_test[i] - at_reference[i]));

    char line[160];
    std::string figures;
    std::snprintf(line, sizeof line, "samples = %zu\nswing_mv = %.6g\nlargest_difference_mv = %.6g\n"
                  "largest_difference_pct = %.6g\n", instants.size(), swing * 1e3, largest * 1e3, 100 * largest / swing);
    figures += line;

    // Decisions
    if (options.has("sample")) {
        std::vector<int> bits_test = decisions(test, options.all("sample"), threshold, from, to);
        std::vector<int> bits_reference = decisions(reference, options.all("sample"), threshold, from, to);
        if (bits_test.size() != bits_reference.size())
            throw std::runtime_error("the runs give " + std::to_string(bits_test.size()) + " and " +
                                     std::to_string(bits_reference.size()) + " bits in the window");
        if (bits_test.empty()) throw std::runtime_error("no bits in the window");
        std::size_t differences = 0;
        for (std::size_t i = 0; i < bits_test.size(); ++i) differences += bits_test[i] != bits_reference[i];
        std::snprintf(line, sizeof line, "decisions = %zu\ndecision_differences = %zu\n", bits_test.size(), differences);
        figures += line;
    }
    std::fputs(figures.c_str(), stdout);
    return 0;
}

}  // namespace

int main(int argc, char** argv) { return tool_main("scrim_step_check", run, argc, argv); }
