// Supply energy from a source current
#pragma once

#include "measure/waveform.hpp"

namespace scrim::measure {

// Energy in joules that a supply of the given voltage delivers between from and to.
// ngspice's source current is negative while the source delivers, so the sign flips.
double supply_energy(const Waveform& current, double voltage, double from, double to);

// Integral of a waveform over [from, to], trapezoidal with interpolated ends
double integrate(const Waveform& wave, double from, double to);

}  // namespace scrim::measure
