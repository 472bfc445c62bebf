// PWL voltage sources for ngspice benches
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace scrim::measure {

// Levels are written as given, so a level may be a number or an expression such as {vdd}.
struct PwlLine {
    std::string source;
    std::string node;
    std::string reference = "0";
    std::string low = "0";
    std::string high;
    std::string idle = "0";
    double start = 0;
    double period = 0;
    double edge = 15e-12;
};

// Bit i holds from start + i*period; its edge begins there and lasts `edge`. Before the
// first bit the line sits at the idle level.
void write_pwl(std::ostream& out, const PwlLine& line, const std::vector<int>& bits);

std::string format_number(double value);

}  // namespace scrim::measure
