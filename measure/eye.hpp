// Eye at the slicer input from a differential waveform and the bits sent
#pragma once

#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace scrim::measure {

struct EyeOptions {
    double ui = 1.0 / 12e9;
    double search_from = 0;  // earliest sample time of bit 0
    double search_to = 0;    // latest sample time of bit 0
    std::size_t settle = 0;  // bits sent before the first one folded in
    double threshold = 0;    // volts, for the second width
    int coarse_steps = 32;   // per UI over the search range
    int fine_steps = 256;    // per UI around the best phase
    std::size_t min_bits = 16;  // of each value
};

struct Eye {
    double height = 0;            // volts at the best phase
    double width_ui = 0;          // height above zero, contiguous around the best phase
    double width_ui_threshold = 0;  // height above options.threshold
    double bit0_time = 0;         // sample time of bit 0 at the best phase
    std::size_t bits = 0;         // bits folded in
    std::vector<double> offsets_ui;  // profile around the best phase
    std::vector<double> heights;
};

// Sent bit n is sampled at bit0_time + n*ui. The height at a sample time is the lowest
// sample of a one less the highest sample of a zero. We search bit0_time over the
// options' range, coarse and then fine, keep the time of the greatest height, and
// measure the width on the fine profile within one UI either side.
Eye measure_eye(const Waveform& differential, const std::vector<int>& bits, const EyeOptions& options);

// Height with bit 0 sampled at bit0_time; bits from settle whose sample lies in the waveform
double eye_height_at(const Waveform& differential, const std::vector<int>& bits, double ui, double bit0_time,
                     std::size_t settle, std::size_t min_bits, std::size_t* used = nullptr);

// Eye traces for plotting: one block a bit, two UI wide and centred on its sample time,
// as lines "offset_ui value_mv bit" with a blank line between blocks
void write_eye_traces(const std::string& path, const Waveform& differential, const std::vector<int>& bits,
                      const Eye& eye, double ui, std::size_t settle, int points_per_ui);

}  // namespace scrim::measure
