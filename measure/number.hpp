// Numbers with SPICE scale suffixes
#pragma once

#include <string>

namespace scrim::measure {

// Accepts 15p, 1.5g, 12e9, 240m, 2meg; anything left over is an error.
double parse_number(const std::string& text);

}  // namespace scrim::measure
