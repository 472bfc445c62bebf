#include "channel/channel.hpp"

#include <cmath>
#include <functional>
#include <stdexcept>

namespace scrim::channel {

namespace {

constexpr double light = 299792458.0;

// Bisection on a function that rises through the target between low and high
double bisect(const std::function<double(double)>& rising, double target, double low, double high) {
    if (!(rising(low) < target && rising(high) > target))
        throw std::runtime_error("channel fit target not bracketed");
    for (int step = 0; step < 60; ++step) {
        double middle = 0.5 * (low + high);
        (rising(middle) < target ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

Line base_line() {
    double permittivity = 3.3;
    double impedance = 50.0;
    double delay = std::sqrt(permittivity) / light;
    Line line;
    // 3.2 ohm over the long channel keeps long runs near 225 mVpp at the far end
    line.dc_resistance = 0.080 / 1e-3;
    line.inductance = impedance * delay;
    line.capacitance = delay / impedance;
    line.loss_tangent = 0.015;
    return line;
}

// Capacitive coupling is held at half the inductive one, so the far-end crosstalk is of the
// inductive, negative-going kind
constexpr double capacitive_share = 0.5;

void set_coupling(Line& line, double inductive) {
    line.mutual_inductance = inductive * line.inductance;
    line.mutual_capacitance = capacitive_share * inductive * line.capacitance;
}

}  // namespace

Design fit_design() {
    Design design;
    design.line = base_line();

    design.short_channel.length = 10e-3;
    design.short_channel.sections = 2;
    design.long_channel.length = 40e-3;
    design.long_channel.sections = 3;
    design.coupled_channel = design.long_channel;
    design.coupled_channel.conductors = 2;
    design.coupled_channel.couplings_per_section = 4;

    // Skin coefficient from the long line's loss
    Line& line = design.line;
    line.skin_coefficient = bisect(
        [&](double skin) {
            Line trial = line;
            trial.skin_coefficient = skin;
            return -db(
                respond_distributed(trial, design.long_channel.length, 1, design.fit_frequency)
                    .through);
        },
        design.long_loss_db, 1e-4, 0.1);

    design.short_section = fit_section(line, design.short_channel);
    design.long_section = fit_section(line, design.long_channel);

    // Coupling from the pair's far-end crosstalk
    double inductive = bisect(
        [&](double k) {
            Line trial = line;
            set_coupling(trial, k);
            Ladder ladder = assemble("trial", trial, design.coupled_channel, design.long_section);
            return db(respond(ladder, design.fit_frequency).far_end);
        },
        design.crosstalk_db, 1e-3, 0.2);
    set_coupling(line, inductive);
    return design;
}

std::vector<Ladder> build_channels(const Design& design) {
    return {
        assemble("channel_short", design.line, design.short_channel, design.short_section),
        assemble("channel_long", design.line, design.long_channel, design.long_section),
        assemble("channel_long_coupled", design.line, design.coupled_channel, design.long_section)};
}

}  // namespace scrim::channel
