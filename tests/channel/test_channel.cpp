// Channel models: fitted figures, regeneration, nodal check of the netlists and ngspice pulses
#include <Eigen/Dense>
#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "channel/channel.hpp"

using namespace scrim::channel;
using Catch::Matchers::WithinAbs;
namespace fs = std::filesystem;

namespace {

constexpr double pi = 3.14159265358979323846;

const Design& design() {
    static const Design fitted = fit_design();
    return fitted;
}

const std::vector<Ladder>& ladders() {
    static const std::vector<Ladder> built = build_channels(design());
    return built;
}

const Ladder& ladder(const std::string& name) {
    for (const auto& one : ladders())
        if (one.name == name) return one;
    throw std::runtime_error("no channel " + name);
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

fs::path work_folder(const std::string& name) {
    fs::path folder = fs::path(CHANNEL_WORK) / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

// Netlist reader and nodal analysis, independent of the generator's cascade

double parse_value(const std::string& text) {
    static const std::vector<std::pair<std::string, double>> suffixes = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
        {"u", 1e-6},  {"m", 1e-3},  {"k", 1e3},   {"g", 1e9}};
    size_t used = 0;
    double value = std::stod(text, &used);
    std::string rest = text.substr(used);
    if (rest.empty()) return value;
    for (const auto& [suffix, scale] : suffixes)
        if (rest == suffix) return value * scale;
    throw std::runtime_error("unknown value " + text);
}

struct Card {
    std::vector<std::string> fields;
};

struct Subcircuit {
    std::vector<std::string> ports;
    std::vector<Card> cards;
};

Subcircuit read_subcircuit(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    Subcircuit circuit;
    std::string line;
    bool inside = false, ended = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty() || fields[0][0] == '*') continue;
        if (fields[0] == ".subckt") {
            circuit.ports.assign(fields.begin() + 2, fields.end());
            inside = true;
        } else if (fields[0] == ".ends") {
            ended = true;
        } else if (inside && !ended &&
                   std::string("rlckt").find(fields[0][0]) != std::string::npos) {
            circuit.cards.push_back({fields});
        } else {
            throw std::runtime_error("unexpected line: " + line);
        }
    }
    if (!ended || circuit.cards.empty())
        throw std::runtime_error("no subcircuit in " + path.string());
    return circuit;
}

using Complex = std::complex<double>;

// Port voltages with 1 V behind 50 ohm at one port and 50 ohm on every other port
std::map<std::string, Complex> nodal_ports(const Subcircuit& circuit, const std::string& driven,
                                           double frequency) {
    double omega = 2 * pi * frequency;
    std::map<std::string, int> index;
    auto node = [&](const std::string& name) {
        if (name == "0") return -1;
        auto found = index.find(name);
        if (found != index.end()) return found->second;
        int next = static_cast<int>(index.size());
        index[name] = next;
        return next;
    };
    for (const auto& port : circuit.ports) node(port);
    for (const auto& card : circuit.cards) {
        char kind = card.fields[0][0];
        if (kind == 'k') continue;
        size_t terminals = kind == 't' ? 4 : 2;
        for (size_t t = 1; t <= terminals; ++t) node(card.fields[t]);
    }
    int nodes = static_cast<int>(index.size());

    // Extra unknowns: one current per inductor, two per line
    std::map<std::string, int> inductor;
    int unknowns = nodes;
    for (const auto& card : circuit.cards)
        if (card.fields[0][0] == 'l') inductor[card.fields[0]] = unknowns++;
    int line_current = unknowns;
    for (const auto& card : circuit.cards)
        if (card.fields[0][0] == 't') unknowns += 2;
    Eigen::MatrixXcd a = Eigen::MatrixXcd::Zero(unknowns, unknowns);
    Eigen::VectorXcd b = Eigen::VectorXcd::Zero(unknowns);
    auto admittance = [&](int p, int q, Complex y) {
        if (p >= 0) a(p, p) += y;
        if (q >= 0) a(q, q) += y;
        if (p >= 0 && q >= 0) {
            a(p, q) -= y;
            a(q, p) -= y;
        }
    };

    std::map<std::string, double> inductance;
    for (const auto& card : circuit.cards) {
        const auto& f = card.fields;
        char kind = f[0][0];
        if (kind == 'r') {
            admittance(node(f[1]), node(f[2]), 1.0 / parse_value(f[3]));
        } else if (kind == 'c') {
            admittance(node(f[1]), node(f[2]), Complex(0.0, omega * parse_value(f[3])));
        } else if (kind == 'l') {
            int p = node(f[1]), q = node(f[2]), i = inductor.at(f[0]);
            inductance[f[0]] = parse_value(f[3]);
            if (p >= 0) {
                a(p, i) += 1.0;
                a(i, p) += 1.0;
            }
            if (q >= 0) {
                a(q, i) -= 1.0;
                a(i, q) -= 1.0;
            }
            a(i, i) -= Complex(0.0, omega * inductance[f[0]]);
        } else if (kind == 't') {
            int p = node(f[1]), q = node(f[3]);
            if (f[2] != "0" || f[4] != "0") throw std::runtime_error("line not on ground: " + f[0]);
            double z0 = 0, delay = 0;
            for (size_t k = 5; k < f.size(); ++k) {
                auto equals = f[k].find('=');
                std::string key = f[k].substr(0, equals), value = f[k].substr(equals + 1);
                if (key == "z0")
                    z0 = parse_value(value);
                else if (key == "td")
                    delay = parse_value(value);
                else if (key != "rel")
                    throw std::runtime_error("unknown line option " + f[k]);
            }
            double theta = omega * delay;
            int i1 = line_current++, i2 = line_current++;
            a(p, i1) += 1.0;
            a(q, i2) += 1.0;
            // V1 = cos V2 - j z0 sin I2 and I1 = j sin/z0 V2 - cos I2, currents into the line
            a(i1, p) += 1.0;
            a(i1, q) -= std::cos(theta);
            a(i1, i2) += Complex(0.0, z0 * std::sin(theta));
            a(i2, i1) += 1.0;
            a(i2, q) -= Complex(0.0, std::sin(theta) / z0);
            a(i2, i2) += std::cos(theta);
        }
    }
    for (const auto& card : circuit.cards) {
        const auto& f = card.fields;
        if (f[0][0] != 'k') continue;
        double mutual = parse_value(f[3]) * std::sqrt(inductance.at(f[1]) * inductance.at(f[2]));
        int i = inductor.at(f[1]), k = inductor.at(f[2]);
        a(i, k) -= Complex(0.0, omega * mutual);
        a(k, i) -= Complex(0.0, omega * mutual);
    }
    for (const auto& port : circuit.ports) {
        admittance(node(port), -1, 1.0 / 50.0);
        if (port == driven) b(node(port)) += 1.0 / 50.0;
    }
    Eigen::VectorXcd x = a.partialPivLu().solve(b);
    if (!x.allFinite()) throw std::runtime_error("singular nodal matrix");
    std::map<std::string, Complex> out;
    for (const auto& port : circuit.ports) out[port] = x(node(port));
    return out;
}

// Minimal ngspice ASCII raw reader, transient real data only
struct Waveforms {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
};

Waveforms read_raw(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("no raw file " + path.string());
    std::string line;
    int variables = -1, points = -1;
    Waveforms w;
    while (std::getline(in, line)) {
        if (line.rfind("Flags:", 0) == 0 && line.find("real") == std::string::npos)
            throw std::runtime_error("raw file is not real data");
        if (line.rfind("No. Variables:", 0) == 0) variables = std::stoi(line.substr(14));
        if (line.rfind("No. Points:", 0) == 0) points = std::stoi(line.substr(11));
        if (line.rfind("Variables:", 0) == 0) {
            for (int v = 0; v < variables; ++v) {
                if (!std::getline(in, line))
                    throw std::runtime_error("raw file ends in its header");
                std::istringstream fields(line);
                int number;
                std::string name;
                if (!(fields >> number >> name) || number != v)
                    throw std::runtime_error("bad variable line: " + line);
                w.names.push_back(name);
            }
        }
        if (line.rfind("Values:", 0) == 0) break;
    }
    if (variables < 2 || points < 2 || static_cast<int>(w.names.size()) != variables)
        throw std::runtime_error("bad raw header in " + path.string());
    w.columns.assign(variables, {});
    for (int p = 0; p < points; ++p) {
        int number;
        if (!(in >> number) || number != p)
            throw std::runtime_error("raw file truncated at point " + std::to_string(p));
        for (int v = 0; v < variables; ++v) {
            std::string token;
            if (!(in >> token)) throw std::runtime_error("raw file truncated");
            size_t used = 0;
            double value = std::stod(token, &used);
            if (used != token.size()) throw std::runtime_error("bad number in raw file: " + token);
            w.columns[v].push_back(value);
        }
    }
    return w;
}

const std::vector<double>& column(const Waveforms& w, const std::string& name) {
    for (size_t v = 0; v < w.names.size(); ++v)
        if (w.names[v] == name) return w.columns[v];
    throw std::runtime_error("no vector " + name + " in raw file");
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t) {
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.begin()) return value.front();
    if (upper == time.end()) return value.back();
    size_t k = upper - time.begin();
    double share = (t - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

// Source pulse: one UI of 83.33 ps at half height, 15 ps edges, 1 V open circuit behind 50 ohm
constexpr double pulse_start = 100e-12;
constexpr double pulse_edge = 15e-12;
constexpr double pulse_top = 83.33e-12 - 15e-12;

double source(double t) {
    double s = t - pulse_start;
    if (s <= 0) return 0.0;
    if (s < pulse_edge) return s / pulse_edge;
    s -= pulse_edge;
    if (s <= pulse_top) return 1.0;
    s -= pulse_top;
    if (s < pulse_edge) return 1.0 - s / pulse_edge;
    return 0.0;
}

// Far-end voltage from the generator's frequency response: V = H(f) * Vs(f), H = S/2
std::vector<double> predicted_pulse(const Ladder& ladder, bool from_aggressor, double step,
                                    int count) {
    std::vector<double> samples(count);
    for (int k = 0; k < count; ++k) samples[k] = source(k * step);
    int bins = count / 2 + 1;
    fftw_complex* spectrum = fftw_alloc_complex(bins);
    std::vector<double> out(count);
    fftw_plan forward = fftw_plan_dft_r2c_1d(count, samples.data(), spectrum, FFTW_ESTIMATE);
    fftw_plan backward = fftw_plan_dft_c2r_1d(count, spectrum, out.data(), FFTW_ESTIMATE);
    fftw_execute(forward);
    for (int k = 0; k < bins; ++k) {
        // Above 500 GHz, the Nyquist rate of ngspice's 1 ps step, neither side has content
        double f = k / (count * step);
        Complex h = 0.0;
        if (f <= 500e9) {
            Response r = respond(ladder, f);
            h = 0.5 * (from_aggressor ? r.far_end : r.through);
        }
        Complex v = Complex(spectrum[k][0], spectrum[k][1]) * h;
        spectrum[k][0] = v.real() / count;
        spectrum[k][1] = v.imag() / count;
    }
    fftw_execute(backward);
    fftw_destroy_plan(forward);
    fftw_destroy_plan(backward);
    fftw_free(spectrum);
    return out;
}

struct Comparison {
    double peak_simulated = 0;
    double peak_predicted = 0;
    double rms_error = 0;
};

Comparison compare(const Waveforms& w, const std::string& vector,
                   const std::vector<double>& predicted, double step, double span) {
    const auto& time = column(w, "time");
    const auto& value = column(w, vector);
    Comparison c;
    double sum = 0;
    int n = 0;
    for (int k = 0; k * step <= span; ++k) {
        double simulated = interpolate(time, value, k * step);
        if (std::fabs(simulated) > std::fabs(c.peak_simulated)) c.peak_simulated = simulated;
        if (std::fabs(predicted[k]) > std::fabs(c.peak_predicted)) c.peak_predicted = predicted[k];
        sum += (simulated - predicted[k]) * (simulated - predicted[k]);
        ++n;
    }
    c.rms_error = std::sqrt(sum / n);
    return c;
}

}  // namespace

TEST_CASE("short channel loses 2 dB at 6 GHz") {
    CHECK_THAT(-db(respond(ladder("channel_short"), 6e9).through), WithinAbs(2.0, 0.2));
}

TEST_CASE("long channel loses 8 dB at 6 GHz, alone and in the pair") {
    CHECK_THAT(-db(respond(ladder("channel_long"), 6e9).through), WithinAbs(8.0, 0.3));
    CHECK_THAT(-db(respond(ladder("channel_long_coupled"), 6e9).through), WithinAbs(8.0, 0.3));
}

TEST_CASE("far-end crosstalk of the pair is -28 dB at 6 GHz") {
    CHECK_THAT(db(respond(ladder("channel_long_coupled"), 6e9).far_end), WithinAbs(-28.0, 1.0));
}

TEST_CASE("loss rises with frequency and with length") {
    for (const auto& one : ladders()) {
        double previous = 0;
        for (double f = 0.5e9; f <= 20e9; f += 0.5e9) {
            double loss = -db(respond(one, f).through);
            CHECK(loss > previous);
            previous = loss;
        }
    }
    CHECK(-db(respond(ladder("channel_long"), 1e9).through) >
          3.0 * -db(respond(ladder("channel_short"), 1e9).through));
}

TEST_CASE("ladders follow the distributed line to 20 GHz") {
    const Design& d = design();
    struct Case {
        const char* name;
        double length;
        int conductors;
    };
    for (const Case& c : {Case{"channel_short", d.short_channel.length, 1},
                          Case{"channel_long", d.long_channel.length, 1},
                          Case{"channel_long_coupled", d.coupled_channel.length, 2}}) {
        double worst = 0;
        for (double f = 10e6; f <= 20e9; f *= 1.05) {
            double error = db(respond(ladder(c.name), f).through) -
                           db(respond_distributed(d.line, c.length, c.conductors, f).through);
            worst = std::max(worst, std::fabs(error));
        }
        CHECK(worst < 0.25);
    }
    // Far-end crosstalk of the lumped coupling against the distributed pair, 3 to 20 GHz
    for (double f = 3e9; f <= 20e9; f += 1e9) {
        double error = db(respond(ladder("channel_long_coupled"), f).far_end) -
                       db(respond_distributed(d.line, d.coupled_channel.length, 2, f).far_end);
        CHECK(std::fabs(error) < 2.5);
    }
}

TEST_CASE("skin and dielectric branches follow their targets") {
    // Eight branches, finer than the ladders use, so the fits themselves are what is checked
    double resistance = 80.0, skin = 0.0266;
    auto branches = fit_skin(resistance, skin, 10e6, 50e9, 8);
    for (double f = 10e6; f <= 50e9; f *= 1.2) {
        Complex z = 0.0;
        for (const auto& b : branches) {
            Complex inductive(0.0, 2 * pi * f * b.reactive);
            z += b.resistance * inductive / (b.resistance + inductive);
        }
        double target = skin * std::sqrt(f);
        CHECK(std::fabs(z.real() - target) < 0.1 * (resistance + target));
        CHECK(std::fabs(z.imag() - target) < 0.1 * (resistance + target));
    }
    double capacitance = 121e-12, tangent = 0.015;
    auto dielectric = fit_dielectric(capacitance, tangent, 10e6, 50e9, 8);
    for (double f = 10e6; f <= 50e9; f *= 1.2) {
        double omega = 2 * pi * f, conductance = 0.0;
        for (const auto& b : dielectric) {
            Complex y = Complex(0.0, omega * b.reactive) /
                        (1.0 + Complex(0.0, omega * b.reactive * b.resistance));
            conductance += y.real();
        }
        CHECK_THAT(conductance / (omega * capacitance * tangent), WithinAbs(1.0, 0.02));
    }
    CHECK_THROWS_AS(fit_skin(resistance, skin, 50e9, 10e6, 4), std::exception);
}

TEST_CASE("bad constructions are refused") {
    Construction none = design().long_channel;
    none.sections = 0;
    CHECK_THROWS_AS(build("x", design().line, none), std::exception);
    Construction three = design().long_channel;
    three.conductors = 3;
    CHECK_THROWS_AS(build("x", design().line, three), std::exception);
    Construction tight = design().coupled_channel;
    tight.coupling = 1.0;
    CHECK_THROWS_AS(assemble("x", design().line, tight, design().long_section), std::exception);
}

TEST_CASE("committed netlists equal what scrim_channel writes now") {
    fs::path folder = work_folder("regenerate");
    std::string command = std::string("\"") + SCRIM_CHANNEL + "\" --netlists \"" + folder.string() +
                          "\" > \"" + (folder / "table.txt").string() + "\"";
    CHECK(std::system(command.c_str()) == 0);
    for (const char* name : {"channel_short", "channel_long", "channel_long_coupled"}) {
        std::string file = std::string(name) + ".sp";
        std::string fresh = read_text(folder / file);
        std::string committed = read_text(fs::path(CHANNEL_NETLISTS) / file);
        CHECK(fresh == committed);
        CHECK(committed.rfind("* Generated by scrim_channel", 0) == 0);
    }
}

TEST_CASE("nodal analysis of the committed netlists matches the generator") {
    for (const auto& one : ladders()) {
        Subcircuit circuit = read_subcircuit(fs::path(CHANNEL_NETLISTS) / (one.name + ".sp"));
        CHECK(circuit.ports.size() == 2u * one.conductors);
        for (double f : {1e6, 300e6, 2e9, 6e9, 11e9, 19e9}) {
            Response expected = respond(one, f);
            auto victim = nodal_ports(circuit, one.near_ports[0], f);
            Complex through = 2.0 * victim.at(one.far_ports[0]);
            CHECK(std::abs(through - expected.through) < 1e-4 * std::abs(expected.through));
            if (one.conductors == 2) {
                auto aggressor = nodal_ports(circuit, one.near_ports[1], f);
                Complex far_end = 2.0 * aggressor.at(one.far_ports[0]);
                Complex near_end = 2.0 * aggressor.at(one.near_ports[0]);
                CHECK(std::abs(far_end - expected.far_end) < 1e-4 * std::abs(expected.far_end));
                CHECK(std::abs(near_end - expected.near_end) < 1e-4 * std::abs(expected.near_end));
            }
        }
    }
}

TEST_CASE("ngspice pulse responses match the inverse FFT of S21") {
    fs::path folder = work_folder("pulse");
    fs::path netlists(CHANNEL_NETLISTS);
    {
        std::ofstream deck(folder / "pulse.sp");
        deck << "* Channel pulse responses\n";
        for (const char* name : {"channel_short", "channel_long", "channel_long_coupled"})
            deck << ".include " << (netlists / (std::string(name) + ".sp")).string() << "\n";
        deck << "vs src 0 pulse(0 1 100p 15p 15p 68.33p 100n)\n"
                "rs1 src s_near 50\nxs s_near s_far channel_short\nrl1 s_far 0 50\n"
                "rs2 src l_near 50\nxl l_near l_far channel_long\nrl2 l_far 0 50\n"
                "rs3 src v_near 50\nxv v_near v_far q_near q_far channel_long_coupled\n"
                "rl3 v_far 0 50\nrq1 q_near 0 50\nrq2 q_far 0 50\n"
                "rs4 src a_near 50\nxa p_near p_far a_near a_far channel_long_coupled\n"
                "rp1 p_near 0 50\nrp2 p_far 0 50\nrl4 a_far 0 50\n"
                ".control\nset num_threads=1\nset filetype=ascii\n"
                "tran 1p 3n 0 1p\n"
                "write pulse.raw v(s_far) v(l_far) v(v_far) v(p_far)\nquit\n.endc\n.end\n";
    }
    std::string command = "cd \"" + folder.string() + "\" && ngspice -b pulse.sp > pulse.log 2>&1";
    CHECK(std::system(command.c_str()) == 0);
    std::string log = read_text(folder / "pulse.log");
    CHECK(log.find("rror") == std::string::npos);
    Waveforms w = read_raw(folder / "pulse.raw");
    CHECK(column(w, "time").back() >= 3e-9 * 0.999);

    constexpr double step = 0.5e-12;
    constexpr int count = 1 << 14;  // 8.2 ns, so the tail does not wrap into the 3 ns compared
    struct Case {
        const char* ladder;
        const char* vector;
        bool aggressor;
    };
    for (const Case& c :
         {Case{"channel_short", "v(s_far)", false}, Case{"channel_long", "v(l_far)", false},
          Case{"channel_long_coupled", "v(v_far)", false},
          Case{"channel_long_coupled", "v(p_far)", true}}) {
        std::vector<double> predicted = predicted_pulse(ladder(c.ladder), c.aggressor, step, count);
        Comparison result = compare(w, c.vector, predicted, step, 3e-9);
        std::printf("  %s %s: peak %.5f V simulated, %.5f V from S21, rms error %.2f %% of peak\n",
                    c.ladder, c.vector, result.peak_simulated, result.peak_predicted,
                    100 * result.rms_error / std::fabs(result.peak_predicted));
        CHECK(std::fabs(result.peak_simulated / result.peak_predicted - 1.0) < 0.01);
        CHECK(result.rms_error < 0.005 * std::fabs(result.peak_predicted));
    }
}
