// RLGC ladder models of the package channels, their netlists and frequency responses
#pragma once

#include <complex>
#include <ostream>
#include <string>
#include <vector>

namespace scrim::channel {

using Complex = std::complex<double>;

// Per unit length, SI units. The skin term is Rs*sqrt(f) in ohm/m, and G is 2*pi*f*C*tan_delta.
// C is the Maxwell self term, so a line's capacitance to ground in the pair is C - Cm.
struct Line {
    double dc_resistance = 0;
    double skin_coefficient = 0;
    double inductance = 0;
    double capacitance = 0;
    double loss_tangent = 0;
    double mutual_inductance = 0;
    double mutual_capacitance = 0;

    double impedance() const;
    double delay() const;
};

// One R-L or R-C branch of a fitted network
struct Branch {
    double resistance = 0;
    double reactive = 0;  // henry for a skin branch, farad for a dielectric branch
};

// Parallel R-L branches in series whose sum follows (1 + j)*Rs*sqrt(f) across the band
std::vector<Branch> fit_skin(double dc_resistance, double skin_coefficient, double low, double high,
                             int count);

// Series R-C branches to ground whose sum gives a constant loss tangent across the band
std::vector<Branch> fit_dielectric(double capacitance, double loss_tangent, double low, double high,
                                   int count);

enum class Part { series_r, series_rl, series_l, shunt_c, shunt_rc, mutual_c, line };

// One step along the ladder, applied alike to every conductor. Values are stored as they are
// written to the netlist, so the response is that of the netlist itself.
struct Stage {
    Part part{};
    double resistance = 0;
    double inductance = 0;
    double capacitance = 0;
    double coupling = 0;  // K of a series_l stage between the two conductors
    double impedance = 0;
    double delay = 0;
    std::string label = {};
};

struct Ladder {
    std::string name;
    std::string summary;
    int conductors = 1;
    std::vector<std::string> near_ports;  // victim first
    std::vector<std::string> far_ports;
    std::vector<Stage> stages;

    int node_count() const;
    int element_count() const;
};

// Response in a 50 ohm system with every port terminated
struct Response {
    Complex through;     // S21 of the victim
    Complex far_end;     // aggressor near end to victim far end
    Complex near_end;    // aggressor near end to victim near end
    Complex reflection;  // S11 of the victim
};

Response respond(const Ladder& ladder, double frequency, double reference = 50.0);

struct Construction {
    double length = 0;
    int sections = 1;
    int conductors = 1;
    int branches = 4;  // skin and dielectric share their corner frequencies
    double band_low = 10e6;
    double band_high = 50e9;
    double fit_high = 20e9;
    int fit_iterations = 30;
    double phase_weight = 0.3;
    double reflection_weight = 0.3;
    double split_frequency = 1e9;  // skin branches above it are split between series and shunt
    int couplings_per_section = 3;
    double coupling = 0.8;  // K of the lumped inductors that carry a pair's mutual inductance
};

// The lumped loss of one section: its DC resistance, the skin branches in series and the
// R-C branches to ground
struct LossSection {
    double resistance = 0;
    std::vector<Branch> series;
    std::vector<Branch> shunt;
};

// Branches scaled from the per-unit-length fits, the starting point of fit_section
LossSection start_section(const Line& line, const Construction& construction);

// Branch values of a single conductor's sections fitted to the distributed line's S21, delay
// taken out
LossSection fit_section(const Line& line, const Construction& construction);

Ladder assemble(const std::string& name, const Line& line, const Construction& construction,
                const LossSection& section);

Ladder build(const std::string& name, const Line& line, const Construction& construction);

// The distributed line of the same per-unit-length values (even and odd modes of a pair), with
// the ideal skin and dielectric terms, against which the ladder is judged
Response respond_distributed(const Line& line, double length, int conductors, double frequency,
                             double reference = 50.0);

void write_netlist(std::ostream& out, const Ladder& ladder, const std::string& command);

// The three channels of the benches, fitted to their targets
struct Design {
    Line line;
    Construction short_channel;
    Construction long_channel;
    Construction coupled_channel;
    LossSection short_section;
    LossSection long_section;  // the pair's sections too
    double fit_frequency = 6e9;
    double long_loss_db = 8.0;
    double crosstalk_db = -28.0;
};

Design fit_design();

std::vector<Ladder> build_channels(const Design& design);

double db(Complex value);
double round_significant(double value, int digits = 6);
std::string spice_number(double value);

}  // namespace scrim::channel
