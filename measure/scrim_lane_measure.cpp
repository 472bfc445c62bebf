// Errors, eye, energy and data-dependent supply charge of a transistor lane run from its ngspice raw file
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/bits.hpp"
#include "measure/charge.hpp"
#include "measure/compare.hpp"
#include "measure/energy.hpp"
#include "measure/eye.hpp"
#include "measure/number.hpp"
#include "measure/options.hpp"
#include "measure/raw_file.hpp"

using namespace scrim::measure;

namespace {

const char* usage = R"(usage: scrim_lane_measure --raw FILE --bits FILE [flags]

Reads one transient plot of an ngspice raw file (binary or ASCII) and prints, for the
parts asked for, name = number lines. On any failure it prints no figure, writes the
cause to stderr and exits 1. Vector names are case-insensitive, and a node may be given
as x or v(x). Numbers take SPICE suffixes (83.33p, 12g).

  --raw FILE            ngspice raw file (required)
  --bits FILE           bits sent, 0/1 in the order sent (required)
  --ui S                unit interval [1/12 GHz]
  --settle N            bits left out at the start: received bits before the
                        comparison, sent bits before the eye [0]

Comparison (prints errors, bits, latency)
  --sample CLOCK:NET,NET,...
                        outputs sampled at edges of CLOCK, listed in the order
                        their bits were sent; repeat for outputs on other clocks.
                        Every edge of the first CLOCK starts a word; a later group
                        is sampled at its first edge at or after that edge and
                        before the next one, and its bits follow.
  --vdd V               logic threshold is V/2 for clocks and outputs [0.7]
  --clock-edge E        rising or falling [rising]
  --sample-delay S      sample this long after each clock edge [0]
  --latency-min N, --latency-max N
                        search range; received bit i is compared with sent bit
                        i - latency [0, 1024]
  --compare-min-bits N  a latency counts only if it compares at least N bits,
                        because a short overlap can match by chance [100]

Eye (prints eye_height_mv, eye_width_ui)
  --slicer-p NET, --slicer-n NET
                        slicer input nets; the eye is of v(p) - v(n), and
                        --slicer-n 0 takes the ground
  --eye-from S, --eye-to S
                        search range for the time at which sent bit 0 is sampled
                        [first time point, that + 160 UI]; with both equal the
                        phase is still refined within half a UI either side
  --eye-threshold-mv X  also print eye_width_ui_threshold, the width where the
                        height exceeds X
  --eye-steps N         phase steps per UI around the best phase [256]
  --eye-trace FILE      write eye traces for plot_eye.gp
  --phase-of NAME=NET   also print NAME_offset_ps, the mean time of NET's rising
                        crossings of vdd/2 after the eye's highest instant, over the bits
                        folded into the eye (circular mean, within half a UI;
                        positive when the clock is late); repeat for each clock

Energy (prints energy_pj_per_bit)
  --supply NAME:VOLTS[:WEIGHT]
                        a voltage source by name, its voltage and a weight
                        (a number or a fraction such as 1/16) [1]; repeat for each
  --energy-from S, --energy-to S
                        window [whole run]; bits in it are its length over the UI

Data-dependent supply charge (prints NAME_charge_per_one_pct, NAME_charge_period_fc,
NAME_charge_first_bit_fc, NAME_charge_second_bit_fc, NAME_charge_residual_fc)
  --data-charge NAME=SUPPLY
                        a voltage source by name (or i(SUPPLY)) whose charge over
                        each period of two UI is fitted to the period's two bits;
                        repeat for each
  --launch S            time at which sent bit 0 leaves (required with
                        --data-charge)

The eye height is taken at the sampling phase where it is greatest, as the lowest
sample of a one less the highest sample of a zero (negative when closed). The widths
are the phase range around that phase, contiguous, where the height stays above zero
(or the threshold), at most 1 UI. A flat top is sampled in its middle. Energy is
-VOLTS times the integral of i(NAME), since ngspice counts a delivering source's
current as negative, weighted and summed. A supply that takes in energy over the
window is an error, as it is most likely written the wrong way round.

The data-dependent charge takes the periods wholly inside the energy window. Period k
carries sent bits 2k and 2k + 1 and is integrated from 1.5 to 3.5 UI after bit 2k
leaves, where a charge-pump driver refills the capacitors that drove them. Its
charge is fitted as a + b1 * first bit + b2 * second bit by least squares. The figures
are the mean charge a period, b1 and b2 (negative when a one draws less), the rms
residual, and per_one_pct, the mean of b1 and b2 as a share of the mean charge. Fewer
than 4 periods of any of the bit pairs 00, 01, 10 and 11 is an error.

Figures print in the order errors, bits, latency, eye_height_mv, eye_width_ui,
eye_width_ui_threshold, the clock offsets in the order given, energy_pj_per_bit and
the charge figures of each supply in the order given.
)";

const std::set<std::string> flags = {
    "raw", "bits", "ui", "settle", "sample", "vdd", "clock-edge", "sample-delay", "latency-min",
    "latency-max", "compare-min-bits", "slicer-p", "slicer-n", "eye-from", "eye-to", "eye-threshold-mv", "eye-steps",
    "eye-trace", "phase-of", "supply", "energy-from", "energy-to", "data-charge", "launch"};

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::string part;
    std::istringstream in(text);
    while (std::getline(in, part, separator)) parts.push_back(part);
    if (!text.empty() && text.back() == separator) parts.push_back("");
    return parts;
}

double parse_weight(const std::string& text) {
    auto slash = text.find('/');
    if (slash == std::string::npos) return parse_number(text);
    double denominator = parse_number(text.substr(slash + 1));
    if (denominator == 0) throw std::invalid_argument("weight '" + text + "' divides by zero");
    return parse_number(text.substr(0, slash)) / denominator;
}

struct Figure {
    std::string name;
    double value;
    bool integer;
};

int run(int argc, char** argv) {
    Options options(argc, argv, 1, flags);
    int status;
    if (answered_usage(options, argc, usage, status)) return status;

    RawPlot plot = read_raw_transient(options.require("raw"));
    std::vector<int> sent = read_bits(options.require("bits"));
    double ui = options.number("ui", 1.0 / 12e9);
    if (!(ui > 0)) throw std::invalid_argument("--ui must be positive");
    long long settle_flag = options.integer("settle", 0);
    if (settle_flag < 0) throw std::invalid_argument("--settle must not be negative");
    std::size_t settle = static_cast<std::size_t>(settle_flag);
    const std::vector<double>& time = plot.time();
    std::vector<Figure> figures;

    bool any = false;

    // Comparison
    if (options.has("sample")) {
        any = true;
        std::string edge = options.get("clock-edge", "rising");
        if (edge != "rising" && edge != "falling") throw std::invalid_argument("--clock-edge must be rising or falling");
        double threshold = options.number("vdd", 0.7) / 2;
        std::vector<SampleGroup> groups;
        for (const auto& spec : options.all("sample")) {
            auto colon = spec.find(':');
            if (colon == std::string::npos || colon == 0 || colon + 1 == spec.size())
                throw std::invalid_argument("--sample '" + spec + "' is not CLOCK:NET,NET,...");
            SampleGroup group;
            group.clock = waveform_of(plot, spec.substr(0, colon));
            for (const auto& net : split(spec.substr(colon + 1), ',')) {
                if (net.empty()) throw std::invalid_argument("--sample '" + spec + "' has an empty net name");
                group.outputs.push_back(waveform_of(plot, net));
            }
            groups.push_back(group);
        }
        std::vector<int> received = sample_groups(groups, threshold, edge == "rising", options.number("sample-delay", 0));
        int low = static_cast<int>(options.integer("latency-min", 0));
        int high = static_cast<int>(options.integer("latency-max", 1024));
        long long min_bits = options.integer("compare-min-bits", 100);
        if (min_bits < 1) throw std::invalid_argument("--compare-min-bits must be at least 1");
        Comparison result = compare_bits(sent, received, settle, low, high, static_cast<std::size_t>(min_bits));
        std::fprintf(stderr, "scrim_lane_measure: %zu bits received, best latency %d of %d to %d\n",
                     received.size(), result.latency, low, high);
        figures.push_back({"errors", static_cast<double>(result.errors), true});
        figures.push_back({"bits", static_cast<double>(result.bits), true});
        figures.push_back({"latency", static_cast<double>(result.latency), true});
    }

    // Eye
    if (options.has("slicer-p") || options.has("slicer-n")) {
        any = true;
        Waveform positive = waveform_of(plot, options.require("slicer-p"));
        std::string negative_name = options.require("slicer-n");
        Waveform negative = negative_name == "0" ? Waveform(time, std::vector<double>(time.size(), 0.0))
                                                 : waveform_of(plot, negative_name);
        Waveform differential = difference(positive, negative);
        EyeOptions eye_options;
        eye_options.ui = ui;
        eye_options.settle = settle;
        eye_options.search_from = options.number("eye-from", time.front());
        eye_options.search_to = options.number("eye-to", eye_options.search_from + 160 * ui);
        eye_options.threshold = options.number("eye-threshold-mv", 0) * 1e-3;
        eye_options.fine_steps = static_cast<int>(options.integer("eye-steps", 256));
        Eye eye = measure_eye(differential, sent, eye_options);
        std::fprintf(stderr, "scrim_lane_measure: eye over %zu bits, bit 0 sampled at %.6g s\n", eye.bits,
                     eye.bit0_time);
        if (options.has("eye-trace"))
            write_eye_traces(options.get("eye-trace", ""), differential, sent, eye, ui, settle, 64);
        figures.push_back({"eye_height_mv", eye.height * 1e3, false});
        figures.push_back({"eye_width_ui", eye.width_ui, false});
        if (options.has("eye-threshold-mv")) figures.push_back({"eye_width_ui_threshold", eye.width_ui_threshold, false});

        // Clock phases against the instant of greatest eye height
        double threshold = options.number("vdd", 0.7) / 2;
        double first = eye.bit0_time + (static_cast<double>(settle) - 0.5) * ui;
        double last = eye.bit0_time + (static_cast<double>(sent.size()) - 0.5) * ui;
        for (const auto& spec : options.all("phase-of")) {
            auto equals = spec.find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == spec.size())
                throw std::invalid_argument("--phase-of '" + spec + "' is not NAME=NET");
            double sine = 0, cosine = 0;
            std::size_t edges = 0;
            for (double t : waveform_of(plot, spec.substr(equals + 1)).crossings(threshold, true)) {
                if (t < first || t > last) continue;
                double angle = 2 * M_PI * (t - eye.bit0_time) / ui;
                sine += std::sin(angle);
                cosine += std::cos(angle);
                ++edges;
            }
            if (edges < 8)
                throw std::runtime_error("--phase-of " + spec + ": " + std::to_string(edges) + " edges inside the eye");
            figures.push_back({spec.substr(0, equals) + "_offset_ps", std::atan2(sine, cosine) / (2 * M_PI) * ui * 1e12,
                               false});
        }
    } else if (options.has("phase-of")) {
        throw std::invalid_argument("--phase-of needs the eye (--slicer-p, --slicer-n)");
    }

    // Energy
    if (options.has("supply")) {
        any = true;
        double from = options.number("energy-from", time.front());
        double to = options.number("energy-to", time.back());
        double total = 0;
        for (const auto& spec : options.all("supply")) {
            std::vector<std::string> parts = split(spec, ':');
            if (parts.size() < 2 || parts.size() > 3 || parts[0].empty())
                throw std::invalid_argument("--supply '" + spec + "' is not NAME:VOLTS[:WEIGHT]");
            double voltage = parse_number(parts[1]);
            double weight = parts.size() == 3 ? parse_weight(parts[2]) : 1.0;
            std::string name = parts[0];
            bool current_given = name.size() > 2 && (name[0] == 'i' || name[0] == 'I') && name[1] == '(';
            double energy = supply_energy(waveform_of(plot, current_given ? name : "i(" + name + ")"), voltage, from, to);
            if (energy < 0)
                throw std::runtime_error("supply " + name + " takes in " + std::to_string(-energy * 1e12) +
                                         " pJ over the window; check its orientation (positive node first)");
            std::fprintf(stderr, "scrim_lane_measure: supply %s %.6g pJ, weight %.6g\n", name.c_str(), energy * 1e12,
                         weight);
            total += weight * energy;
        }
        double bits = (to - from) / ui;
        figures.push_back({"energy_pj_per_bit", total * 1e12 / bits, false});
    }

    // Data-dependent supply charge
    if (options.has("data-charge")) {
        any = true;
        DataChargeOptions charge_options;
        charge_options.launch = options.require_number("launch");
        charge_options.ui = ui;
        charge_options.from = options.number("energy-from", time.front());
        charge_options.to = options.number("energy-to", time.back());
        for (const auto& spec : options.all("data-charge")) {
            auto equals = spec.find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == spec.size())
                throw std::invalid_argument("--data-charge '" + spec + "' is not NAME=SUPPLY");
            std::string name = spec.substr(0, equals), supply = spec.substr(equals + 1);
            bool current_given = supply.size() > 2 && (supply[0] == 'i' || supply[0] == 'I') && supply[1] == '(';
            DataCharge charge =
                data_charge(waveform_of(plot, current_given ? supply : "i(" + supply + ")"), sent, charge_options);
            std::fprintf(stderr, "scrim_lane_measure: charge of %s over %zu periods\n", supply.c_str(), charge.periods);
            figures.push_back({name + "_charge_per_one_pct", 100 * charge.per_one_share(), false});
            figures.push_back({name + "_charge_period_fc", charge.mean * 1e15, false});
            figures.push_back({name + "_charge_first_bit_fc", charge.first_bit * 1e15, false});
            figures.push_back({name + "_charge_second_bit_fc", charge.second_bit * 1e15, false});
            figures.push_back({name + "_charge_residual_fc", charge.residual * 1e15, false});
        }
    } else if (options.has("launch")) {
        throw std::invalid_argument("--launch needs --data-charge");
    }

    if (!any)
        throw std::invalid_argument("nothing to measure: give --sample, --slicer-p/--slicer-n, --supply or --data-charge");

    for (const auto& figure : figures) {
        if (!std::isfinite(figure.value)) throw std::runtime_error(figure.name + " is not finite");
    }
    for (const auto& figure : figures) {
        if (figure.integer) std::printf("%s = %.0f\n", figure.name.c_str(), figure.value);
        else std::printf("%s = %.6g\n", figure.name.c_str(), figure.value);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) { return tool_main("scrim_lane_measure", run, argc, argv); }
