// Block parameters of one corner, as characterised by the block benches
#pragma once

#include <array>
#include <complex>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace scrim::model {

using Complex = std::complex<double>;

constexpr int boost_codes = 16;
constexpr int delay_codes = 128;
constexpr int trim_limit = 63;

struct Parameters {
    std::string corner;
    double vdd = 0;
    double ui = 0;

    // Transmitter pad voltage into 50 ohm through the pad, launch edge at time 0
    double tx_start = 0;
    double tx_step = 0;
    std::vector<double> tx_pulse;
    double tx_level_zero = 0;
    double tx_level_one = 0;

    // Frequency tables share one list of frequencies
    std::vector<double> frequencies;
    std::array<double, boost_codes> frontend_offset{};
    std::array<std::vector<Complex>, boost_codes> frontend_response;
    std::vector<Complex> frontend_input;
    std::vector<Complex> clock_response;
    std::vector<Complex> clock_input;

    double slicer_offset = 0;
    std::map<int, double> slicer_trim;  // signed code to input-referred threshold
    double slicer_sensitivity = 0;

    double clock_insertion = 0;
    std::array<double, delay_codes> delay_even{};
    std::array<double, delay_codes> delay_odd{};

    std::vector<std::pair<std::string, double>> energy;

    // Threshold at a signed trim code, linear between the characterised codes
    double trim_threshold(int code) const;
};

// Throws std::runtime_error naming the file and line of the first fault
Parameters read_parameters(const std::string& path);
Parameters parse_parameters(const std::string& text, const std::string& name);

}  // namespace scrim::model
