// Fits the package channels, writes their netlists and prints their loss and crosstalk
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iostream>
#include <string>

#include "channel/channel.hpp"

using namespace scrim::channel;

namespace {

constexpr const char* command = "scrim_channel --netlists channel/netlists";
constexpr double pi = 3.14159265358979323846;

int usage() {
    std::fprintf(stderr, "usage: scrim_channel [--netlists DIR] [--plot-data FILE]\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    std::string netlists, plot_data;
    for (int i = 1; i < argc; ++i) {
        if (!std::strcmp(argv[i], "--netlists") && i + 1 < argc) {
            netlists = argv[++i];
        } else if (!std::strcmp(argv[i], "--plot-data") && i + 1 < argc) {
            plot_data = argv[++i];
        } else {
            return usage();
        }
    }

    try {
        Design design = fit_design();
        std::vector<Ladder> ladders = build_channels(design);
        const Ladder& short_channel = ladders[0];
        const Ladder& long_channel = ladders[1];
        const Ladder& coupled = ladders[2];

        // Per-unit-length values
        const Line& line = design.line;
        std::printf(
            "line: R0 %.4g ohm/mm, Rs %.4g ohm/mm/sqrt(GHz), L %.4g nH/mm, C %.4g pF/mm, "
            "tan d %.3g, Lm %.4g nH/mm, Cm %.4g pF/mm, Z0 %.4g ohm, %.4g ps/mm\n",
            line.dc_resistance * 1e-3, line.skin_coefficient * 1e-3 * std::sqrt(1e9),
            line.inductance * 1e6, line.capacitance * 1e9, line.loss_tangent,
            line.mutual_inductance * 1e6, line.mutual_capacitance * 1e9, line.impedance(),
            line.delay() * 1e9);

        // Each ladder against the distributed line, 10 MHz to 20 GHz, delay taken out of the phase
        const Construction* constructions[] = {&design.short_channel, &design.long_channel,
                                               &design.coupled_channel};
        std::printf("\n%-22s %6s %9s %10s %10s %11s %10s %10s\n", "channel", "nodes", "elements",
                    "6 GHz dB", "line dB", "worst dB", "phase deg", "DC dB");
        for (size_t i = 0; i < ladders.size(); ++i) {
            const Ladder& ladder = ladders[i];
            const Construction& construction = *constructions[i];
            double worst = 0, previous = 0, sum_phase = 0, sum_omega = 0;
            std::vector<double> omegas, phases;
            for (double f = 10e6; f <= 20e9; f += 10e6) {
                Complex ratio =
                    respond(ladder, f).through /
                    respond_distributed(line, construction.length, construction.conductors, f)
                        .through;
                worst = std::max(worst, std::fabs(db(ratio)));
                double angle = std::arg(ratio);
                angle -= 2 * pi * std::round((angle - previous) / (2 * pi));
                previous = angle;
                omegas.push_back(2 * pi * f);
                phases.push_back(angle);
                sum_phase += angle * omegas.back();
                sum_omega += omegas.back() * omegas.back();
            }
            double phase = 0;
            for (size_t k = 0; k < omegas.size(); ++k)
                phase = std::max(phase, std::fabs(phases[k] - omegas[k] * sum_phase / sum_omega));
            std::printf(
                "%-22s %6d %9d %10.3f %10.3f %11.3f %10.2f %10.3f\n", ladder.name.c_str(),
                ladder.node_count(), ladder.element_count(), db(respond(ladder, 6e9).through),
                db(respond_distributed(line, construction.length, construction.conductors, 6e9)
                       .through),
                worst, phase * 180 / pi, db(respond(ladder, 0.0).through));
        }

        // Loss and crosstalk table
        std::printf("\n%8s %10s %10s %10s %10s %10s\n", "f GHz", "short dB", "long dB", "pair dB",
                    "fext dB", "next dB");
        for (double f : {0.1e9, 1e9, 3e9, 6e9, 9e9, 12e9, 16e9, 20e9}) {
            Response pair = respond(coupled, f);
            std::printf("%8.1f %10.3f %10.3f %10.3f %10.3f %10.3f\n", f * 1e-9,
                        db(respond(short_channel, f).through), db(respond(long_channel, f).through),
                        db(pair.through), db(pair.far_end), db(pair.near_end));
        }

        if (!netlists.empty()) {
            for (const auto& ladder : ladders) {
                std::string path = netlists + "/" + ladder.name + ".sp";
                std::ofstream out(path);
                write_netlist(out, ladder, command);
                if (!out) throw std::runtime_error("cannot write " + path);
            }
        }

        if (!plot_data.empty()) {
            std::ofstream out(plot_data);
            out << "# f_ghz short_db long_db pair_db fext_db next_db short_line_db long_line_db "
                   "fext_line_db\n";
            for (int k = 0; k <= 400; ++k) {
                double f = std::max(k * 50e6, 10e6);
                Response pair = respond(coupled, f);
                Response line_pair = respond_distributed(line, design.coupled_channel.length, 2, f);
                out << f * 1e-9 << " " << db(respond(short_channel, f).through) << " "
                    << db(respond(long_channel, f).through) << " " << db(pair.through) << " "
                    << db(pair.far_end) << " " << db(pair.near_end) << " "
                    << db(respond_distributed(line, design.short_channel.length, 1, f).through)
                    << " "
                    << db(respond_distributed(line, design.long_channel.length, 1, f).through)
                    << " " << db(line_pair.far_end) << "\n";
            }
            if (!out) throw std::runtime_error("cannot write " + plot_data);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "scrim_channel: %s\n", error.what());
        return 1;
    }
    return 0;
}
