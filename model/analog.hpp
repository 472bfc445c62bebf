// Pulse responses of the data wire, its aggressor and the forwarded clock
#pragma once

#include <complex>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "model/parameters.hpp"

namespace scrim::model {

// Ratio of two voltages against frequency
using Transfer = std::function<Complex(double frequency)>;

// Uniformly sampled waveform, zero outside its samples
struct Pulse {
    double start = 0;
    double step = 0;
    std::vector<double> value;

    double at(double time) const;
    double slope(double time) const;
    double stop() const { return start + step * static_cast<double>(value.size() - 1); }
};

// Table of a characterised ratio, log magnitude and unwrapped phase interpolated on log frequency.
// Below the first frequency it runs linearly to its real value at DC, and above the last it is zero.
class FrequencyTable {
public:
    FrequencyTable() = default;
    FrequencyTable(std::vector<double> frequencies, const std::vector<Complex>& values);

    Complex at(double frequency) const;
    double highest() const { return frequencies_.back(); }

private:
    std::vector<double> frequencies_;
    std::vector<double> log_frequency_;
    std::vector<double> log_magnitude_;
    std::vector<double> phase_;
    Complex lowest_ = 0;
    double dc_ = 0;
};

// Two-port of a line in ABCD form
struct TwoPort {
    Complex a = 1, b = 0, c = 0, d = 1;
};

TwoPort two_port(Complex s11, Complex s21, double reference = 50.0);

// Near-end pad voltage, far-end load and the characterisation's matched load
constexpr double source_resistance = 50.0;
constexpr double pad_capacitance = 150e-15;
constexpr double aggressor_amplitude = 0.24;  // EMF about 0 V through 50 ohm, 240 mVpp on the line
constexpr double aggressor_edge = 15e-12;

Complex far_over_characterised(const TwoPort& line, Complex far_load, double frequency);
Complex crosstalk_over_emf(const TwoPort& victim, Complex far_end, Complex far_load, double frequency);

enum class ChannelName { long_channel, short_channel, long80, beyond };

ChannelName channel_named(const std::string& name);
std::string name_of(ChannelName channel);

// The channel generator's ladders, each Transfer from the characterised near-end voltage to the far-end
// pad, with the far-end load given
struct ChannelTransfers {
    std::function<TwoPort(double)> data;
    std::function<Complex(double)> far_end;  // empty without an aggressor
    std::function<TwoPort(double)> clock;
    std::string summary;
};

ChannelTransfers package_channel(ChannelName channel);

// A channel of pure delay and gain, for the tests
ChannelTransfers ideal_channel(double gain, double delay);

// Data, aggressor and clock pulses at the slicer and restore inputs, built on a fine grid from the
// product of the tables and the channel
class Analog {
public:
    Analog(const Parameters& parameters, ChannelTransfers channel);

    const Parameters& parameters() const { return parameters_; }
    double ui() const { return parameters_.ui; }
    bool has_aggressor() const { return static_cast<bool>(channel_.far_end); }
    const std::string& summary() const { return channel_.summary; }

    // A one's packet is (packet + 1/2) * Delta and a zero's (packet - 1/2) * Delta
    double packet() const { return packet_; }
    double area_scale() const { return area_scale_; }
    const Pulse& transmitter() const { return transmitter_; }

    // Slicer input for Delta at a boost code, its launch edge at time 0
    const Pulse& data(int boost);
    // Slicer input for one aggressor bit of +0.24 V EMF starting at time 0
    const Pulse& aggressor(int boost);
    double offset(int boost) const { return parameters_.frontend_offset.at(boost); }

    // Slicer input levels on long runs, from the DC product
    double long_run(int boost, int bit) const;

    // Restore input of the forwarded clock (1 on rising bench edges) over one 6 GHz period
    double clock_wave(double time) const;
    // Its rising zero crossing in [0, 2 UI) after the launch edge
    double clock_crossing() const { return clock_crossing_; }
    int clock_crossings() const { return clock_crossing_count_; }

    // Fine grid of the pulses
    double grid_step() const { return grid_step_; }
    double window() const { return window_; }

    Complex data_transfer(double frequency, int boost) const;
    Complex aggressor_transfer(double frequency, int boost) const;
    Complex clock_transfer(double frequency) const;

private:
    Pulse build(const std::function<Complex(double)>& spectrum_of, double start, const char* what,
                double dc_expected);
    Complex delta_spectrum(double frequency) const;

    Parameters parameters_;
    ChannelTransfers channel_;
    std::vector<FrequencyTable> frontend_;
    FrequencyTable frontend_input_;
    FrequencyTable clock_response_;
    FrequencyTable clock_input_;
    double packet_ = 0;
    double area_scale_ = 1;
    Pulse transmitter_;
    double grid_step_ = 0;
    double window_ = 0;
    std::map<int, Pulse> data_;
    std::map<int, Pulse> aggressor_;
    std::vector<Complex> clock_harmonics_;
    double clock_crossing_ = 0;
    int clock_crossing_count_ = 0;
};

}  // namespace scrim::model
