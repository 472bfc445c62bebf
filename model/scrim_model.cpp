// Link model: training on the Verilated logic, BER estimate and the comparison with the transistor lane
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/bits.hpp"
#include "measure/eye.hpp"
#include "measure/options.hpp"
#include "measure/prbs.hpp"
#include "model/analog.hpp"
#include "model/compare.hpp"
#include "model/link.hpp"
#include "model/statistical_eye.hpp"

using namespace scrim::model;
namespace measure = scrim::measure;

namespace {

const char* usage = R"(usage: scrim_model bench|compare|train [flags]

bench    trains the long channel (with aggressor), the short channel, the 80 mm channel and the
         120 mm channel beyond reach,
         each from one reset of both dies, at 1 mV rms noise and 1 ps rms jitter, and
         estimates the opening of every slicer at an estimated BER of 1e-12
  --params FILE        block parameters of the corner (required)
  --codes-out FILE     wire 0's trained codes on the long channel:
                       BOOST DELAY_EVEN DELAY_ODD TRIM_EVEN TRIM_ODD
  --trace FILE         training trace of wire 0 on the long channel
  --bathtub FILE       estimated BER against phase, wire 0's even slicer, long channel
  --seed N             draws of skew, offset, noise and jitter [1]

compare  wire 0 alone on the long channel, noise and jitter off, on the transistor lane's
         bits and aggressor, its slicer-input eye measured as the lane's
  --params FILE --codes FILE --bits FILE --settle N --aggressor-seed HEX
  --aggressor-count N --aggressor-shift SECONDS --transistor-height-mv H
  --transistor-width-ui W [--eye-trace FILE]

train    one channel from one reset of both dies
  --params FILE --channel long|short|long80|beyond [--seed N] [--noise-mv X] [--jitter-ps X]
  [--limit-us X] [--aggressor-phase-ps X] [--dead-data-wire N] [--dead-clock 1]
  [--trace FILE] [--codes-out FILE]

Figures are printed as "name = number", then notes starting with "# ".
)";

const std::set<std::string> flags = {
    "params", "codes-out", "trace", "bathtub", "seed", "codes", "bits", "settle", "aggressor-seed",
    "aggressor-count", "aggressor-shift", "transistor-height-mv", "transistor-width-ui", "eye-trace", "channel",
    "noise-mv", "jitter-ps", "limit-us", "aggressor-phase-ps", "dead-data-wire", "dead-clock"};

constexpr double reset_time = 20e-9;
constexpr double train_limit = 400e-6;
constexpr double failed_time_us = 999;
constexpr double ber_limit = 1e-12;

struct Report {
    std::vector<std::string> figures;
    std::vector<std::string> notes;

    void figure(const std::string& name, double value, const char* format = "%.4g") {
        if (!std::isfinite(value)) throw std::runtime_error(name + " is not finite");
        char text[64];
        std::snprintf(text, sizeof text, format, value);
        figures.push_back(name + " = " + text);
    }
    void note(const std::string& text) { notes.push_back(text); }
    void print() const {
        for (const auto& line : figures) std::printf("%s\n", line.c_str());
        for (const auto& line : notes) std::printf("# %s\n", line.c_str());
    }
};

std::string format(const char* pattern, double a, double b = 0, double c = 0, double d = 0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

LinkOptions options_for(long long seed) {
    if (seed < 0) throw std::invalid_argument("--seed must not be negative");
    LinkOptions options;
    auto value = static_cast<std::uint64_t>(seed);
    options.skew_seed = 1000 * value + 1;
    options.offset_seed = 1000 * value + 2;
    options.noise_seed = 1000 * value + 3;
    return options;
}

void describe(Report& report, const LinkOptions& options) {
    report.note(format("noise %.3g mV rms at the slicer input, a fresh draw each decision; jitter %.3g ps rms each "
                       "sampling instant",
                       options.noise_rms * 1e3, options.jitter_rms * 1e12));
    report.note(format("skew %.3g ps rms a wire (seed %.0f), slicer offset %.3g mV rms a slicer on top of "
                       "slicer_offset (seed %.0f); wire 0 has neither",
                       options.skew_rms * 1e12, static_cast<double>(options.skew_seed), options.offset_rms * 1e3,
                       static_cast<double>(options.offset_seed)));
    report.note(format("noise and jitter seed %.0f; aggressor PRBS31 of wire w from 0x2b5c93e1 after w * 2^20 bits",
                       static_cast<double>(options.noise_seed)));
}

struct Training {
    bool done = false;
    Status status;
    double time = 0;  // from reset release
    double ended = 0;
    long errors = -1;  // counted by the receiver's error counters after done, every wire
};

constexpr double count_time = 5e-6;
constexpr int wire_registers = 0x80;
constexpr int wire_errors = 6;  // the interleaved stream at the reset error select, so both slicers' errors

struct TraceRow {
    double time;
    WireCodes codes;
    int state;
};

Training train(Link& link, double limit, std::vector<TraceRow>* trace) {
    if (trace) {
        link.on_sample([trace](Link& l) {
            TraceRow row{l.now(), l.codes(0), l.status().state};
            if (!trace->empty()) {
                const TraceRow& last = trace->back();
                if (last.state == row.state && last.codes.delay_even == row.codes.delay_even &&
                    last.codes.delay_odd == row.codes.delay_odd && last.codes.trim_even == row.codes.trim_even &&
                    last.codes.trim_odd == row.codes.trim_odd)
                    return;
            }
            trace->push_back(row);
        });
    }
    link.reset(Die::tx, reset_time);
    link.reset(Die::rx, reset_time);
    link.run_until(limit, [&] { return link.status().done || link.status().fail; });
    Training result;
    result.status = link.status();
    result.done = result.status.done && !result.status.fail;
    result.ended = link.now();
    result.time = link.now() - reset_time;
    if (trace) {
        TraceRow row{link.now(), link.codes(0), result.status.state};
        trace->push_back(row);
        link.on_sample(nullptr);
    }

    // The checkers count on without a break once training is done.
    if (result.done) {
        link.run_for(count_time);
        result.errors = 0;
        for (int w = 0; w < wires; ++w) result.errors += link.read_register(Die::rx, wire_registers + 8 * w + wire_errors);
    }
    return result;
}

std::string status_text(const Training& training) {
    const Status& s = training.status;
    std::ostringstream text;
    text << (training.done ? "done" : s.fail ? "fail" : "not done") << ", cause " << cause_name(s.cause) << ", state "
         << state_name(s.state) << " at " << training.ended * 1e6 << " us";
    if (training.errors >= 0)
        text << ", then " << training.errors << " PRBS errors in " << count_time * 1e6
             << " us counted by the receiver's error counters on the interleaved stream of all 16 wires";
    return text.str();
}

StatisticalEye eye_of(Link& link, const EyeSettings& settings) {
    Analog& analog = link.analog();
    int boost = link.boost();
    const Pulse* aggressor = link.options().aggressor && analog.has_aggressor() ? &analog.aggressor(boost) : nullptr;
    return StatisticalEye(analog.data(boost), analog.packet(), analog.offset(boost), aggressor,
                          link.options().aggressor_phase, analog.ui(), settings);
}

// Smallest opening of the 32 slicers, in UI
double worst_opening(Link& link, StatisticalEye& eye, int* worst_wire, bool* worst_odd) {
    double worst = 1e300;
    for (int w = 0; w < wires; ++w)
        for (int odd = 0; odd < 2; ++odd) {
            double opening = eye.opening(link.sampling_time(w, odd), link.threshold(w, odd), ber_limit) / eye.ui();
            if (opening < worst) {
                worst = opening;
                *worst_wire = w;
                *worst_odd = odd;
            }
        }
    return worst;
}

EyeSettings eye_settings(const Parameters& parameters, const LinkOptions& options) {
    EyeSettings settings;
    settings.noise_rms = options.noise_rms;
    settings.jitter_rms = options.jitter_rms;
    settings.sensitivity = parameters.slicer_sensitivity;
    return settings;
}

void write_codes(const std::string& path, int boost, const WireCodes& codes) {
    std::ofstream out(path);
    out << boost << ' ' << codes.delay_even << ' ' << codes.delay_odd << ' ' << codes.trim_even << ' '
        << codes.trim_odd << '\n';
    if (!out) throw std::runtime_error("cannot write " + path);
}

void write_trace(const std::string& path, const std::vector<TraceRow>& trace) {
    std::ofstream out(path);
    out << "# time_us delay_even delay_odd trim_even trim_odd state (wire 0, time from reset release)\n";
    for (const TraceRow& row : trace)
        out << (row.time - reset_time) * 1e6 << ' ' << row.codes.delay_even << ' ' << row.codes.delay_odd << ' '
            << row.codes.trim_even << ' ' << row.codes.trim_odd << ' ' << row.state << '\n';
    if (!out) throw std::runtime_error("cannot write " + path);
}

void note_codes(Report& report, const std::string& channel, Link& link) {
    WireCodes codes = link.codes(0);
    std::ostringstream text;
    text << channel << " wire 0 codes: boost " << link.boost() << " delay_even " << codes.delay_even << " delay_odd "
         << codes.delay_odd << " trim_even " << codes.trim_even << " trim_odd " << codes.trim_odd;
    report.note(text.str());
}

int bench(const measure::Options& options) {
    Parameters parameters = read_parameters(options.require("params"));
    LinkOptions base = options_for(options.integer("seed", 1));
    Report report;

    // Worst aggressor phase on wire 0, noise and jitter off, at the boost the receiver resets to
    Analog long_analog(parameters, package_channel(ChannelName::long_channel));
    // The receiver's registers take their reset values on its first word-clock edges
    int reset_boost = 0;
    {
        Link probe(long_analog, base);
        probe.reset(Die::rx, reset_time);
        probe.run_until(5 * reset_time);
        reset_boost = probe.boost();
    }
    double worst_height = 0;
    double phase = worst_aggressor_phase(long_analog.data(reset_boost), long_analog.packet(),
                                         long_analog.offset(reset_boost), long_analog.aggressor(reset_boost),
                                         parameters.ui, 1e-12, &worst_height);
    report.note(format("aggressor phase %.0f ps leaves a worst-case eye height of %.2f mV on wire 0 at boost %.0f",
                       phase * 1e12, worst_height * 1e3, reset_boost));
    base.aggressor_phase = phase;

    // Long channel with aggressor
    double open_long = 0, open_short = 0;
    {
        std::vector<TraceRow> trace;
        Link link(long_analog, base);
        Training training = train(link, train_limit, &trace);
        report.figure("train_time_long_us", training.done ? training.time * 1e6 : failed_time_us);
        report.note("long: " + status_text(training));
        if (!training.done) report.note("long: training did not finish, so its opening is taken at the codes it ended on");
        note_codes(report, "long", link);
        if (link.boost() != reset_boost)
            report.note(format("long: trained boost %.0f differs from the reset boost used for the aggressor phase",
                               link.boost()));
        StatisticalEye eye = eye_of(link, eye_settings(parameters, base));
        int wire = 0;
        bool odd = false;
        open_long = worst_opening(link, eye, &wire, &odd);
        report.note(format("long: the smallest opening is wire %.0f's ", wire) + (odd ? "odd" : "even") + " slicer");
        if (options.has("codes-out")) write_codes(options.get("codes-out", ""), link.boost(), link.codes(0));
        if (options.has("trace")) write_trace(options.get("trace", ""), trace);
        if (options.has("bathtub")) {
            double centre = link.sampling_time(0, false);
            double threshold = link.threshold(0, false);
            std::ofstream out(options.get("bathtub", ""));
            out << "# phase_ui ber_estimate (wire 0 even slicer, long channel; phase from its trained sampling instant, "
                   "threshold "
                << threshold * 1e3 << " mV)\n";
            for (auto [time, ber] : eye.bathtub(centre, threshold, parameters.ui))
                out << (time - centre) / parameters.ui << ' ' << std::max(ber, 1e-300) << '\n';
            if (!out) throw std::runtime_error("cannot write " + options.get("bathtub", ""));
        }
    }

    // Short channel
    {
        Analog analog(parameters, package_channel(ChannelName::short_channel));
        Link link(analog, base);
        Training training = train(link, train_limit, nullptr);
        report.figure("train_time_short_us", training.done ? training.time * 1e6 : failed_time_us);
        report.note("short: " + status_text(training));
        if (!training.done) report.note("short: training did not finish, so its opening is taken at the codes it ended on");
        note_codes(report, "short", link);
        StatisticalEye eye = eye_of(link, eye_settings(parameters, base));
        int wire = 0;
        bool odd = false;
        open_short = worst_opening(link, eye, &wire, &odd);
        report.note(format("short: the smallest opening is wire %.0f's ", wire) + (odd ? "odd" : "even") + " slicer");
    }
    report.figure("open_ui_long", open_long, "%.4f");
    report.figure("open_ui_short", open_short, "%.4f");

    // Reach: the 80 mm channel, and the 120 mm channel beyond reach that the row judges
    for (ChannelName name : {ChannelName::long80, ChannelName::beyond}) {
        Analog analog(parameters, package_channel(name));
        Link link(analog, base);
        Training training = train(link, train_limit, nullptr);
        int cause = training.status.cause;
        bool reported = training.status.fail && (cause == 3 || cause == 4 || cause == 5);
        std::string label = name == ChannelName::long80 ? "80 mm" : "120 mm";
        if (name == ChannelName::beyond) report.figure("unreachable_fail_reported", reported ? 1 : 0, "%.0f");
        report.note(label + ": " + status_text(training));
        StatisticalEye eye = eye_of(link, eye_settings(parameters, base));
        int wire = 0;
        bool odd = false;
        double opening = worst_opening(link, eye, &wire, &odd);
        double best_time = 0;
        double height = eye.best_worst_height(&best_time);
        report.note(label + format(": smallest opening %.3f UI at the codes it ended on, worst-case eye height "
                                   "%.1f mV on wire 0 (noise and jitter off)",
                                   opening, height * 1e3));
    }
    report.figure("aggressor_phase_ps", phase * 1e12, "%.0f");

    report.note("corner " + parameters.corner + ", " + long_analog.summary());
    describe(report, base);
    report.note(format("the openings are estimates from the statistical eye of the same pulses, at an estimated BER "
                       "of %.0e, with the noise and jitter above and the slicer sensitivity of %.2f mV",
                       ber_limit, parameters.slicer_sensitivity * 1e3));
    report.note(format("transmitter packet constant k = %.4f, tx_pulse area scaled by %.4f", long_analog.packet(),
                       long_analog.area_scale()));
    report.print();
    return 0;
}

std::vector<int> read_codes(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open codes file " + path);
    std::vector<int> codes;
    std::string word;
    while (in >> word) codes.push_back(static_cast<int>(measure::parse_integer(word)));
    if (codes.size() != 5)
        throw std::runtime_error("codes file " + path + " must hold BOOST DELAY_EVEN DELAY_ODD TRIM_EVEN TRIM_ODD");
    if (codes[0] < 0 || codes[0] >= boost_codes) throw std::runtime_error("codes file " + path + ": boost outside 0..15");
    return codes;
}

int compare(const measure::Options& options) {
    Parameters parameters = read_parameters(options.require("params"));
    std::vector<int> codes = read_codes(options.require("codes"));
    std::vector<int> bits = measure::read_bits(options.require("bits"));
    long long settle = options.integer("settle", -1);
    if (settle < 0) throw std::invalid_argument("--settle must be given and not negative");
    auto seed = static_cast<std::uint64_t>(measure::parse_integer(options.require("aggressor-seed")));
    long long count = measure::parse_integer(options.require("aggressor-count"));
    if (count <= 0) throw std::invalid_argument("--aggressor-count must be positive");
    double shift = options.require_number("aggressor-shift");
    double height_mv = options.require_number("transistor-height-mv");
    double width_ui = options.require_number("transistor-width-ui");
    if (!(height_mv > 0) || !(width_ui > 0))
        throw std::invalid_argument("the transistor eye height and width must be positive");

    int boost = codes[0];
    Analog analog(parameters, package_channel(ChannelName::long_channel));
    std::vector<int> aggressor = lane_aggressor_bits(seed, static_cast<std::size_t>(count));
    double ui = parameters.ui;
    measure::Waveform slicer = slicer_input(analog, boost, bits, aggressor, shift, ui / 64);

    measure::EyeOptions eye_options;
    eye_options.ui = ui;
    eye_options.settle = static_cast<std::size_t>(settle);
    eye_options.search_from = 0;
    eye_options.search_to = eye_options.search_from + 160 * ui;
    measure::Eye eye = measure::measure_eye(slicer, bits, eye_options);
    if (options.has("eye-trace"))
        measure::write_eye_traces(options.get("eye-trace", ""), slicer, bits, eye, ui, eye_options.settle, 64);

    Report report;
    double model_height_mv = eye.height * 1e3;
    report.figure("model_eye_height_mv", model_height_mv, "%.2f");
    report.figure("model_eye_width_ui", eye.width_ui, "%.3f");
    report.figure("model_eye_height_error_pct", 100 * std::fabs(model_height_mv - height_mv) / height_mv, "%.2f");
    report.figure("model_eye_width_error_pct", 100 * std::fabs(eye.width_ui - width_ui) / width_ui, "%.2f");
    report.note("corner " + parameters.corner + ", wire 0 alone on " + analog.summary() + ", noise and jitter off");
    report.note(format("boost %.0f; %.0f bits sent, %.0f folded in after %.0f settle bits", boost,
                       static_cast<double>(bits.size()), static_cast<double>(eye.bits), static_cast<double>(settle)));
    report.note(format("aggressor PRBS31 of %.0f bits, bit 0 launched %.2f ps after data bit 0", static_cast<double>(count),
                       shift * 1e12));
    report.note(format("transistor eye %.2f mV, %.3f UI; the delay and trim codes do not enter, the eye being "
                       "searched over the whole UI",
                       height_mv, width_ui));
    report.print();
    return 0;
}

int train_one(const measure::Options& options) {
    Parameters parameters = read_parameters(options.require("params"));
    ChannelName channel = channel_named(options.require("channel"));
    LinkOptions link_options = options_for(options.integer("seed", 1));
    link_options.noise_rms = options.number("noise-mv", 1.0) * 1e-3;
    link_options.jitter_rms = options.number("jitter-ps", 1.0) * 1e-12;
    link_options.aggressor_phase = options.number("aggressor-phase-ps", 0) * 1e-12;
    link_options.dead_data_wire = static_cast<int>(options.integer("dead-data-wire", -1));
    link_options.dead_clock = options.integer("dead-clock", 0) != 0;
    double limit = options.number("limit-us", train_limit * 1e6) * 1e-6;
    if (link_options.noise_rms < 0 || link_options.jitter_rms < 0 || !(limit > reset_time))
        throw std::invalid_argument("noise, jitter and limit must be positive");

    Analog analog(parameters, package_channel(channel));
    Link link(analog, link_options);
    std::vector<TraceRow> trace;
    Training training = train(link, limit, options.has("trace") ? &trace : nullptr);

    Report report;
    report.figure("train_time_us", training.done ? training.time * 1e6 : failed_time_us);
    report.figure("status_done", training.status.done, "%.0f");
    report.figure("status_fail", training.status.fail, "%.0f");
    report.figure("status_cause", training.status.cause, "%.0f");
    report.figure("status_state", training.status.state, "%.0f");
    report.figure("boost", link.boost(), "%.0f");
    report.note(name_of(channel) + ": " + status_text(training));
    for (int w = 0; w < wires; ++w) {
        WireCodes codes = link.codes(w);
        std::ostringstream text;
        text << "wire " << w << ": delay_even " << codes.delay_even << " delay_odd " << codes.delay_odd
             << " trim_even " << codes.trim_even << " trim_odd " << codes.trim_odd;
        report.note(text.str());
    }
    report.note(format("aggressor phase %.0f ps", link_options.aggressor_phase * 1e12));
    describe(report, link_options);
    report.note(format("%.4g decisions", static_cast<double>(link.decisions())));
    if (options.has("codes-out")) write_codes(options.get("codes-out", ""), link.boost(), link.codes(0));
    if (options.has("trace")) write_trace(options.get("trace", ""), trace);
    report.print();
    return 0;
}

int run(int argc, char** argv) {
    if (argc < 2 || std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h") {
        std::fputs(usage, argc < 2 ? stderr : stdout);
        return argc < 2 ? 2 : 0;
    }
    std::string mode = argv[1];
    measure::Options options(argc, argv, 2, flags);
    if (options.help()) {
        std::fputs(usage, stdout);
        return 0;
    }
    if (mode == "bench") return bench(options);
    if (mode == "compare") return compare(options);
    if (mode == "train") return train_one(options);
    throw std::invalid_argument("first argument must be bench, compare or train, not '" + mode + "'");
}

}  // namespace

int main(int argc, char** argv) { return measure::tool_main("scrim_model", run, argc, argv); }
