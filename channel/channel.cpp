#include "channel/channel.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>

#include <Eigen/Dense>

namespace scrim::channel {

namespace {

constexpr double pi = 3.14159265358979323846;
const Complex j(0.0, 1.0);

// QR rather than normal equations, since the columns span decades of corner frequency
Eigen::VectorXd least_squares(const Eigen::MatrixXd& rows, const Eigen::VectorXd& values) {
    return rows.colPivHouseholderQr().solve(values);
}

std::vector<double> log_spaced(double low, double high, int count) {
    std::vector<double> points;
    for (int k = 0; k < count; ++k)
        points.push_back(count == 1 ? std::sqrt(low * high)
                                    : low * std::pow(high / low, double(k) / (count - 1)));
    return points;
}

// Branch corners reach an octave beyond the fitted band, so its edges are not left to one branch
std::vector<double> corners(double low, double high, int count) {
    return log_spaced(low / 2, high * 2, count);
}

Complex skin_branch(const Branch& branch, double omega) {
    Complex inductive = j * omega * branch.reactive;
    return branch.resistance * inductive / (branch.resistance + inductive);
}

Complex dielectric_branch(const Branch& branch, double omega) {
    Complex capacitive = j * omega * branch.reactive;
    return capacitive / (1.0 + branch.resistance * capacitive);
}

// ABCD matrix of a ladder, each of its blocks one row and column per conductor
using Block = Eigen::Matrix<Complex, Eigen::Dynamic, Eigen::Dynamic, 0, 2, 2>;
using Chain = Eigen::Matrix<Complex, Eigen::Dynamic, Eigen::Dynamic, 0, 4, 4>;

Block identity(int n, Complex scale = 1.0) {
    return Block::Identity(n, n) * scale;
}

Chain chain(const Block& a, const Block& b, const Block& c, const Block& d) {
    Chain t(2 * a.rows(), 2 * a.rows());
    t << a, b, c, d;
    return t;
}

Chain series(const Block& z) {
    int n = static_cast<int>(z.rows());
    return chain(identity(n), z, identity(n, 0.0), identity(n));
}

Chain shunt(const Block& y) {
    int n = static_cast<int>(y.rows());
    return chain(identity(n), identity(n, 0.0), y, identity(n));
}

// B is scaled by the reciprocal of the reference, never divided by it. The fitted branch values
// follow the last bit of these responses, and the committed netlists were fitted that way.
Response terminate(const Chain& t, double reference) {
    Eigen::Index n = t.rows() / 2;
    Block incident = t.topLeftCorner(n, n) + t.topRightCorner(n, n) * (1.0 / reference);
    Block far =
        (incident + t.bottomLeftCorner(n, n) * reference + t.bottomRightCorner(n, n)).inverse();
    Block near = incident * far;
    Response r;
    r.through = 2.0 * far(0, 0);
    r.reflection = 2.0 * near(0, 0) - 1.0;
    if (n == 2) {
        r.far_end = 2.0 * far(0, 1);
        r.near_end = 2.0 * near(0, 1);
    }
    return r;
}

constexpr double reference_frequency = 6e9;

Complex stage_impedance(const Stage& stage, double omega) {
    switch (stage.part) {
        case Part::series_r:
            return stage.resistance;
        case Part::series_rl:
            return skin_branch({stage.resistance, stage.inductance}, omega);
        case Part::series_l:
            return j * omega * stage.inductance;
        default:
            throw std::logic_error("not a series stage");
    }
}

Complex stage_admittance(const Stage& stage, double omega) {
    switch (stage.part) {
        case Part::shunt_c:
            return j * omega * stage.capacitance;
        case Part::shunt_rc:
            return dielectric_branch({stage.resistance, stage.capacitance}, omega);
        default:
            throw std::logic_error("not a shunt stage");
    }
}

}  // namespace

double Line::impedance() const {
    return std::sqrt(inductance / capacitance);
}
double Line::delay() const {
    return std::sqrt(inductance * capacitance);
}

double db(Complex value) {
    return 20.0 * std::log10(std::abs(value));
}

double round_significant(double value, int digits) {
    if (value == 0.0) return 0.0;
    char text[64];
    std::snprintf(text, sizeof text, "%.*e", digits - 1, value);
    return std::strtod(text, nullptr);
}

std::string spice_number(double value) {
    static const std::map<int, const char*> suffixes = {
        {-15, "f"}, {-12, "p"}, {-9, "n"}, {-6, "u"}, {-3, "m"}, {0, ""}, {3, "k"}, {6, "meg"}};
    if (value == 0.0) return "0";
    int exponent = static_cast<int>(std::floor(std::log10(std::fabs(value)) / 3.0)) * 3;
    exponent = std::clamp(exponent, -15, 6);
    char text[64];
    std::snprintf(text, sizeof text, "%.6g%s", value / std::pow(10.0, exponent),
                  suffixes.at(exponent));
    return text;
}

std::vector<Branch> fit_skin(double dc_resistance, double skin_coefficient, double low, double high,
                             int count) {
    if (count < 1 || !(high > low) || low <= 0) throw std::invalid_argument("bad skin band");
    std::vector<double> corner = corners(low, high, count);
    std::vector<double> frequencies = log_spaced(low, high, 60 * count);
    Eigen::MatrixXd rows(2 * frequencies.size(), count);
    Eigen::VectorXd values(rows.rows());
    for (size_t i = 0; i < frequencies.size(); ++i) {
        double f = frequencies[i];
        double omega = 2 * pi * f;
        double target = skin_coefficient * std::sqrt(f);
        double weight = std::abs(Complex(dc_resistance + target, target));
        for (int k = 0; k < count; ++k) {
            Complex unit = skin_branch({1.0, 1.0 / (2 * pi * corner[k])}, omega);
            rows(2 * i, k) = unit.real() / weight;
            rows(2 * i + 1, k) = unit.imag() / weight;
        }
        values.segment(2 * i, 2).setConstant(target / weight);
    }
    Eigen::VectorXd resistance = least_squares(rows, values);
    std::vector<Branch> branches;
    for (int k = 0; k < count; ++k) {
        if (resistance[k] <= 0) throw std::runtime_error("skin fit gave a negative branch");
        branches.push_back({resistance[k], resistance[k] / (2 * pi * corner[k])});
    }
    return branches;
}

std::vector<Branch> fit_dielectric(double capacitance, double loss_tangent, double low, double high,
                                   int count) {
    if (count < 1 || !(high > low) || low <= 0) throw std::invalid_argument("bad dielectric band");
    std::vector<double> corner = corners(low, high, count);
    std::vector<double> frequencies = log_spaced(low, high, 60 * count);
    Eigen::MatrixXd rows(frequencies.size(), count);
    for (size_t i = 0; i < frequencies.size(); ++i) {
        double omega = 2 * pi * frequencies[i];
        double target = omega * capacitance * loss_tangent;
        for (int k = 0; k < count; ++k) {
            // unit capacitance, corner set by its resistor
            Complex unit = dielectric_branch({1.0 / (2 * pi * corner[k]), 1.0}, omega);
            rows(i, k) = unit.real() / target;
        }
    }
    Eigen::VectorXd weights = least_squares(rows, Eigen::VectorXd::Ones(rows.rows()));
    std::vector<Branch> branches;
    for (int k = 0; k < count; ++k) {
        if (weights[k] <= 0) throw std::runtime_error("dielectric fit gave a negative branch");
        branches.push_back({1.0 / (2 * pi * corner[k] * weights[k]), weights[k]});
    }
    return branches;
}

LossSection start_section(const Line& line, const Construction& construction) {
    std::vector<Branch> skin =
        fit_skin(line.dc_resistance, line.skin_coefficient, construction.band_low,
                 construction.band_high, construction.branches);
    std::vector<Branch> dielectric =
        fit_dielectric(line.capacitance, line.loss_tangent, construction.band_low,
                       construction.band_high, construction.branches);
    double piece = construction.length / construction.sections;
    double z0 = line.impedance();

    // Above split_frequency half of a skin branch goes in series and its dual, Z/z0^2, to
    // ground. A lump of series loss reflects R/2z0 at every section, and those reflections add
    // up at the sections' Bragg frequency; the halved form stays matched. Lower branches stay
    // whole, since there R is near wL and the halved form would overstate the loss. A dual
    // branch shares its corner with a dielectric branch, so the two are one R-C branch.
    LossSection section;
    section.resistance = line.dc_resistance * piece;
    for (size_t k = 0; k < skin.size(); ++k) {
        double corner = skin[k].resistance / (2 * pi * skin[k].reactive);
        double share = corner > construction.split_frequency ? 0.5 : 1.0;
        Branch in_series{share * skin[k].resistance * piece, share * skin[k].reactive * piece};
        double capacitance = dielectric[k].reactive * piece;
        double time_constant = dielectric[k].resistance * dielectric[k].reactive;
        if (share < 1.0) capacitance += in_series.reactive / (z0 * z0);
        section.series.push_back(in_series);
        section.shunt.push_back({time_constant / capacitance, capacitance});
    }
    return section;
}

Ladder assemble(const std::string& name, const Line& line, const Construction& construction,
                const LossSection& section) {
    if (construction.sections < 1 || construction.length <= 0)
        throw std::invalid_argument("bad channel construction");
    if (construction.conductors != 1 && construction.conductors != 2)
        throw std::invalid_argument("one or two conductors only");
    bool pair = construction.conductors == 2;
    if (pair && construction.couplings_per_section < 1)
        throw std::invalid_argument("a coupled pair needs coupling points");

    Ladder ladder;
    ladder.name = name;
    ladder.conductors = construction.conductors;
    if (pair) {
        ladder.near_ports = {"victim_near", "aggressor_near"};
        ladder.far_ports = {"victim_far", "aggressor_far"};
    } else {
        ladder.near_ports = {"near"};
        ladder.far_ports = {"far"};
    }
    double z0 = line.impedance();
    auto r = [](double v) { return round_significant(v); };
    char summary[160];
    std::snprintf(summary, sizeof summary, "%g mm, %d loss sections between lossless lines",
                  construction.length * 1e3, construction.sections);
    ladder.summary = summary;
    if (pair)
        ladder.summary +=
            ", " + std::to_string(construction.sections * construction.couplings_per_section) +
            " coupling points";

    // Element values as written
    Stage resistor{Part::series_r};
    resistor.resistance = r(section.resistance);
    std::vector<Stage> series, shunt;
    double omega = 2 * pi * reference_frequency;
    Complex series_total = 0.0, shunt_total = 0.0;
    for (const auto& b : section.series) {
        Stage skin{Part::series_rl};
        skin.resistance = r(b.resistance);
        skin.inductance = r(b.reactive);
        series_total += stage_impedance(skin, omega);
        series.push_back(skin);
    }
    for (const auto& b : section.shunt) {
        Stage branch{Part::shunt_rc};
        branch.resistance = r(b.resistance);
        branch.capacitance = r(b.reactive);
        shunt_total += stage_admittance(branch, omega);
        shunt.push_back(branch);
    }

    // Coupling points of a pair, each a lumped L with its K and a pi of C to ground and between
    // the conductors. Far-end crosstalk does not care where along the line it is picked up, so a
    // few points give it; they are spaced closer than the loss sections because each one also
    // reflects near-end crosstalk.
    int per_section = pair ? construction.couplings_per_section : 1;
    int points = construction.sections * per_section;
    double spacing = construction.length / points;
    double mutual_l = line.mutual_inductance * spacing;
    double mutual_c = line.mutual_capacitance * spacing;
    double lumped_l = pair ? mutual_l / construction.coupling : 0.0;
    double lumped_c = lumped_l / (z0 * z0);
    if (pair && !(construction.coupling > 0 && construction.coupling < 1 && mutual_c < lumped_c))
        throw std::invalid_argument("coupling point cannot hold the mutual terms");

    // Lossless segments carry the rest of L and C at the reference frequency
    double segment_l = (line.inductance * construction.length -
                        construction.sections * series_total.imag() / omega) /
                           points -
                       lumped_l;
    double segment_c = (line.capacitance * construction.length -
                        construction.sections * shunt_total.imag() / omega) /
                           points -
                       lumped_c;
    if (segment_l <= 0 || segment_c <= 0)
        throw std::invalid_argument("lumped parts exceed the line");
    Stage half{Part::line};
    half.impedance = r(std::sqrt(segment_l / segment_c));
    half.delay = r(0.5 * std::sqrt(segment_l * segment_c));
    Stage whole = half;
    whole.delay = r(std::sqrt(segment_l * segment_c));

    Stage ground{Part::shunt_c};
    ground.capacitance = r(0.5 * (lumped_c - mutual_c));
    Stage between{Part::mutual_c};
    between.capacitance = r(0.5 * mutual_c);
    Stage coupled{Part::series_l};
    coupled.inductance = r(lumped_l);
    coupled.coupling = r(construction.coupling);

    for (int point = 0; point < points; ++point) {
        ladder.stages.push_back(point == 0 ? half : whole);

        if (point % per_section == per_section / 2) {
            ladder.stages.push_back(resistor);
            ladder.stages.back().label = "loss section " + std::to_string(point / per_section + 1);
            ladder.stages.insert(ladder.stages.end(), series.begin(), series.end());
            ladder.stages.insert(ladder.stages.end(), shunt.begin(), shunt.end());
        }
        if (pair) {
            ladder.stages.push_back(ground);
            ladder.stages.back().label = "coupling point " + std::to_string(point + 1);
            ladder.stages.push_back(between);
            ladder.stages.push_back(coupled);
            ladder.stages.push_back(ground);
            ladder.stages.push_back(between);
        }
    }
    ladder.stages.push_back(half);
    return ladder;
}

LossSection fit_section(const Line& line, const Construction& construction) {
    Construction single = construction;
    single.conductors = 1;
    LossSection start = start_section(line, single);
    size_t count = start.series.size();

    // Corners stay within those of the starting branches
    std::vector<double> range = corners(construction.band_low, construction.band_high, 2);
    double lowest = range[0], highest = range[1];

    // Frequencies of the fit, dense on a linear scale where the pulse has its energy
    std::vector<double> frequencies = log_spaced(construction.band_low, 200e6, 12);
    for (double f = 250e6; f <= construction.fit_high + 1.0; f += 250e6) frequencies.push_back(f);
    std::vector<Response> target;
    for (double f : frequencies) target.push_back(respond_distributed(line, single.length, 1, f));

    // Parameters are the logarithms of each branch's R and corner in series and of its C and
    // corner to ground
    auto section_of = [&](const std::vector<double>& p) {
        LossSection s = start;
        for (size_t k = 0; k < count; ++k) {
            s.series[k].resistance = std::exp(p[4 * k]);
            s.series[k].reactive = s.series[k].resistance / std::exp(p[4 * k + 1]);
            s.shunt[k].reactive = std::exp(p[4 * k + 2]);
            s.shunt[k].resistance = 1.0 / (std::exp(p[4 * k + 3]) * s.shunt[k].reactive);
        }
        return s;
    };

    // Residuals are the log of the ladder's S21 over the line's, with the delay difference taken
    // out, and the difference of the input reflections
    auto residuals = [&](const std::vector<double>& p) {
        std::vector<double> out;
        Ladder ladder;
        try {
            ladder = assemble("fit", line, single, section_of(p));
        } catch (const std::invalid_argument&) {
            return out;
        }
        std::vector<double> magnitude, phase, omega;
        std::vector<Complex> reflection;
        double previous = 0.0;
        for (size_t i = 0; i < frequencies.size(); ++i) {
            Response response = respond(ladder, frequencies[i]);
            reflection.push_back(response.reflection - target[i].reflection);
            Complex ratio = response.through / target[i].through;
            double angle = std::arg(ratio);
            angle -= 2 * pi * std::round((angle - previous) / (2 * pi));
            previous = angle;
            magnitude.push_back(std::log(std::abs(ratio)));
            phase.push_back(angle);
            omega.push_back(2 * pi * frequencies[i]);
        }
        double numerator = 0.0, denominator = 0.0;
        for (size_t i = 0; i < omega.size(); ++i) {
            numerator += phase[i] * omega[i];
            denominator += omega[i] * omega[i];
        }
        double delay = numerator / denominator;
        for (size_t i = 0; i < omega.size(); ++i) {
            out.push_back(magnitude[i]);
            out.push_back(construction.phase_weight * (phase[i] - omega[i] * delay));
            out.push_back(construction.reflection_weight * reflection[i].real());
            out.push_back(construction.reflection_weight * reflection[i].imag());
        }
        return out;
    };
    auto cost = [](const std::vector<double>& r) {
        if (r.empty()) return HUGE_VAL;
        double sum = 0.0;
        for (double v : r) sum += v * v;
        return sum;
    };

    std::vector<double> p;
    for (size_t k = 0; k < count; ++k) {
        const Branch& series = start.series[k];
        const Branch& shunt = start.shunt[k];
        p.push_back(std::log(series.resistance));
        p.push_back(std::log(series.resistance / series.reactive));
        p.push_back(std::log(shunt.reactive));
        p.push_back(std::log(1.0 / (shunt.resistance * shunt.reactive)));
    }

    // Levenberg-Marquardt with a forward-difference Jacobian
    double damping = 1e-2;
    std::vector<double> r = residuals(p);
    double best = cost(r);
    if (!std::isfinite(best)) throw std::runtime_error("loss section start is not buildable");
    for (int iteration = 0; iteration < construction.fit_iterations; ++iteration) {
        size_t n = p.size();
        Eigen::Map<const Eigen::VectorXd> base(r.data(), r.size());
        Eigen::MatrixXd jacobian(r.size(), n);
        for (size_t k = 0; k < n; ++k) {
            std::vector<double> q = p;
            q[k] += 1e-4;
            std::vector<double> shifted = residuals(q);
            if (shifted.empty())
                throw std::runtime_error("loss section fit left the buildable range");
            jacobian.col(k) =
                (Eigen::Map<const Eigen::VectorXd>(shifted.data(), shifted.size()) - base) / 1e-4;
        }
        Eigen::MatrixXd normal = jacobian.transpose() * jacobian;
        Eigen::VectorXd descent = -jacobian.transpose() * base;
        bool improved = false;
        for (int attempt = 0; attempt < 8 && !improved; ++attempt) {
            Eigen::MatrixXd system = normal;
            system.diagonal() = system.diagonal() * (1.0 + damping) +
                                Eigen::VectorXd::Constant(n, damping * 1e-6);
            Eigen::LLT<Eigen::MatrixXd> factor(system);
            if (factor.info() != Eigen::Success)
                throw std::runtime_error("singular system in a channel fit");
            Eigen::VectorXd step = factor.solve(descent);
            std::vector<double> q = p;
            for (size_t k = 0; k < n; ++k) q[k] += step[k];
            for (size_t k = 0; k < count; ++k) {
                for (size_t corner : {4 * k + 1, 4 * k + 3})
                    q[corner] = std::clamp(q[corner], std::log(2 * pi * lowest),
                                           std::log(2 * pi * highest));
            }
            std::vector<double> trial = residuals(q);
            double value = cost(trial);
            if (value < best) {
                p = q;
                r = trial;
                best = value;
                damping = std::max(damping / 3, 1e-6);
                improved = true;
            } else {
                damping *= 4;
            }
        }
        if (!improved) break;
    }
    return section_of(p);
}

Ladder build(const std::string& name, const Line& line, const Construction& construction) {
    return assemble(name, line, construction, fit_section(line, construction));
}

Response respond(const Ladder& ladder, double frequency, double reference) {
    int n = ladder.conductors;
    double omega = 2 * pi * frequency;
    Chain total = Chain::Identity(2 * n, 2 * n);
    for (const auto& stage : ladder.stages) {
        switch (stage.part) {
            case Part::line: {
                double theta = omega * stage.delay;
                total = total * chain(identity(n, std::cos(theta)),
                                      identity(n, j * stage.impedance * std::sin(theta)),
                                      identity(n, j * std::sin(theta) / stage.impedance),
                                      identity(n, std::cos(theta)));
                break;
            }
            case Part::series_r:
            case Part::series_rl:
            case Part::series_l: {
                Block z = identity(n, stage_impedance(stage, omega));
                if (n == 2 && stage.part == Part::series_l)
                    z(0, 1) = z(1, 0) = j * omega * stage.coupling * stage.inductance;
                total = total * series(z);
                break;
            }
            case Part::shunt_c:
            case Part::shunt_rc:
                total = total * shunt(identity(n, stage_admittance(stage, omega)));
                break;
            case Part::mutual_c: {
                Complex y = j * omega * stage.capacitance;
                Block m = identity(n, y);
                m(0, 1) = m(1, 0) = -y;
                total = total * shunt(m);
                break;
            }
        }
    }
    Response response = terminate(total, reference);
    if (!std::isfinite(std::abs(response.through)) || !std::isfinite(std::abs(response.far_end)))
        throw std::runtime_error("channel response is not finite at " + std::to_string(frequency) +
                                 " Hz");
    return response;
}

Response respond_distributed(const Line& line, double length, int conductors, double frequency,
                             double reference) {
    // Ideal terms: skin impedance (1 + j)*Rs*sqrt(f) and a constant loss tangent
    double omega = 2 * pi * frequency;
    double omega_reference = 2 * pi * reference_frequency;
    double skin_reference = line.skin_coefficient * std::sqrt(reference_frequency);
    double external = line.inductance - skin_reference / omega_reference;
    Complex skin = line.skin_coefficient * std::sqrt(frequency) * Complex(1.0, 1.0);
    Complex z = line.dc_resistance + skin + j * omega * external;
    Complex y = omega * line.capacitance * Complex(line.loss_tangent, 1.0);

    auto mode = [&](Complex zm, Complex ym) {
        Complex gamma_l = std::sqrt(zm * ym) * length;
        Complex zc = std::sqrt(zm / ym);
        return std::array<Complex, 4>{std::cosh(gamma_l), zc * std::sinh(gamma_l),
                                      std::sinh(gamma_l) / zc, std::cosh(gamma_l)};
    };
    if (conductors == 1) {
        auto m = mode(z, y);
        return terminate(
            chain(identity(1, m[0]), identity(1, m[1]), identity(1, m[2]), identity(1, m[3])),
            reference);
    }
    Complex zm = j * omega * line.mutual_inductance;
    Complex ym = j * omega * line.mutual_capacitance;
    auto even = mode(z + zm, y - ym);
    auto odd = mode(z - zm, y + ym);
    std::array<Block, 4> blocks;
    for (int k = 0; k < 4; ++k) {
        blocks[k] = identity(2, 0.5 * (even[k] + odd[k]));
        blocks[k](0, 1) = blocks[k](1, 0) = 0.5 * (even[k] - odd[k]);
    }
    return terminate(chain(blocks[0], blocks[1], blocks[2], blocks[3]), reference);
}

// Netlist layout: every element with its nodes, shared by the writer and the counts
namespace {

struct Element {
    std::string text;
    std::string comment;
};

std::vector<Element> layout(const Ladder& ladder, std::vector<std::string>& nodes) {
    int n = ladder.conductors;
    std::vector<std::string> tags =
        n == 2 ? std::vector<std::string>{"v", "a"} : std::vector<std::string>{""};
    std::vector<std::string> current = ladder.near_ports;
    std::vector<int> node_counter(n, 0), element_counter(n, 0);
    int coupling_counter = 0, mutual_counter = 0;
    std::vector<Element> elements;
    nodes = ladder.near_ports;

    auto next_node = [&](int c) {
        std::string name =
            (n == 2 ? tags[c] : std::string("n")) + std::to_string(++node_counter[c]);
        nodes.push_back(name);
        return name;
    };

    size_t last = ladder.stages.size() - 1;
    for (size_t index = 0; index < ladder.stages.size(); ++index) {
        const Stage& stage = ladder.stages[index];
        std::string comment = stage.label;
        if (stage.part == Part::mutual_c) {
            std::string name = "cm" + std::to_string(++mutual_counter);
            elements.push_back(
                {name + " " + current[0] + " " + current[1] + " " + spice_number(stage.capacitance),
                 comment});
            continue;
        }
        std::vector<std::string> inductors;
        for (int c = 0; c < n; ++c) {
            std::string number = tags[c] + std::to_string(++element_counter[c]);
            std::string& at = current[c];
            std::string text;
            switch (stage.part) {
                case Part::line: {
                    std::string to = index == last ? ladder.far_ports[c] : next_node(c);
                    text = "t" + number + " " + at + " 0 " + to +
                           " 0 z0=" + spice_number(stage.impedance) +
                           " td=" + spice_number(stage.delay) + " rel=10";
                    at = to;
                    break;
                }
                case Part::series_r: {
                    std::string to = next_node(c);
                    text =
                        "r" + number + " " + at + " " + to + " " + spice_number(stage.resistance);
                    at = to;
                    break;
                }
                case Part::series_rl: {
                    std::string to = next_node(c);
                    text = "r" + number + " " + at + " " + to + " " +
                           spice_number(stage.resistance) + "\nl" + number + " " + at + " " + to +
                           " " + spice_number(stage.inductance);
                    at = to;
                    break;
                }
                case Part::series_l: {
                    std::string to = next_node(c);
                    text =
                        "l" + number + " " + at + " " + to + " " + spice_number(stage.inductance);
                    inductors.push_back("l" + number);
                    at = to;
                    break;
                }
                case Part::shunt_c:
                    text = "c" + number + " " + at + " 0 " + spice_number(stage.capacitance);
                    break;
                case Part::shunt_rc: {
                    std::string inner = next_node(c);
                    text = "r" + number + " " + at + " " + inner + " " +
                           spice_number(stage.resistance) + "\nc" + number + " " + inner + " 0 " +
                           spice_number(stage.capacitance);
                    break;
                }
                case Part::mutual_c:
                    break;
            }
            elements.push_back({text, c == 0 ? comment : std::string()});
        }
        if (stage.part == Part::series_l && n == 2) {
            elements.push_back({"k" + std::to_string(++coupling_counter) + " " + inductors[0] +
                                    " " + inductors[1] + " " + spice_number(stage.coupling),
                                ""});
        }
    }
    for (const auto& port : ladder.far_ports) nodes.push_back(port);
    return elements;
}

}  // namespace

int Ladder::node_count() const {
    std::vector<std::string> nodes;
    layout(*this, nodes);
    return static_cast<int>(nodes.size());
}

int Ladder::element_count() const {
    std::vector<std::string> nodes;
    int count = 0;
    for (const auto& e : layout(*this, nodes))
        count += 1 + static_cast<int>(std::count(e.text.begin(), e.text.end(), '\n'));
    return count;
}

void write_netlist(std::ostream& out, const Ladder& ladder, const std::string& command) {
    std::vector<std::string> nodes;
    std::vector<Element> elements = layout(ladder, nodes);
    out << "* Generated by " << command << " (RLGC ladder fitted in channel/); do not edit\n";
    out << "* " << ladder.summary << ", " << nodes.size() << " nodes, " << ladder.element_count()
        << " elements, ground is node 0\n";
    out << ".subckt " << ladder.name;
    for (int c = 0; c < ladder.conductors; ++c)
        out << " " << ladder.near_ports[c] << " " << ladder.far_ports[c];
    out << "\n";
    for (const auto& e : elements) {
        if (!e.comment.empty()) out << "\n* " << e.comment << "\n";
        out << e.text << "\n";
    }
    out << ".ends " << ladder.name << "\n";
}

}  // namespace scrim::channel
