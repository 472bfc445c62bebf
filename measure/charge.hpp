// Supply charge of each half-rate clock period against the two bits sent in it
#pragma once

#include <cstddef>
#include <vector>

#include "measure/waveform.hpp"

namespace scrim::measure {

struct DataChargeOptions {
    double launch = 0;  // time at which sent bit 0 leaves the transmitter's clock edge
    double ui = 1.0 / 12e9;
    double from = 0;  // steady window; only periods wholly inside it count
    double to = 0;
    std::size_t min_each_pair = 4;  // periods of each bit pair 00, 01, 10 and 11
};

// Charges in coulombs. first_bit and second_bit are the fit's change in a period's
// charge for a one as its first or second bit, negative when a one draws less.
struct DataCharge {
    std::size_t periods = 0;
    double mean = 0;
    double first_bit = 0;
    double second_bit = 0;
    double residual = 0;  // rms over the periods
    double per_one_share() const { return (first_bit + second_bit) / 2 / mean; }
};

// Fits each period's supply charge as a + b1 * first bit + b2 * second bit by least
// squares. The current is an ngspice source current, negative while it delivers.
DataCharge data_charge(const Waveform& supply_current, const std::vector<int>& bits, const DataChargeOptions& options);

}  // namespace scrim::measure
