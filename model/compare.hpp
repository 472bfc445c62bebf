// Wire 0's slicer input on given bits, for the comparison with the transistor lane
#pragma once

#include <cstdint>
#include <vector>

#include "measure/waveform.hpp"
#include "model/analog.hpp"

namespace scrim::model {

// The lane's aggressor bits, as scrim_stimulus serial --pattern prbs31 --seed SEED --count COUNT makes them
std::vector<int> lane_aggressor_bits(std::uint64_t seed, std::size_t count);

// Slicer input from 1 ns before the launch of data bit 0 to 1.5 ns after the last bit, noise and jitter off.
// Zeros go before bit 0 and the last word repeats after the bits, as the serializer does with the
// lane's held words. Aggressor bit 0 is launched `shift` after data bit 0; the aggressor sits at its idle
// level before it and holds its last bit.
measure::Waveform slicer_input(Analog& analog, int boost, const std::vector<int>& bits,
                               const std::vector<int>& aggressor, double shift, double step);

}  // namespace scrim::model
