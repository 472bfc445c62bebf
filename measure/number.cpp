#include "measure/number.hpp"

#include <cctype>
#include <cstdlib>
#include <stdexcept>

namespace scrim::measure {

double parse_number(const std::string& text) {
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin) throw std::invalid_argument("not a number: '" + text + "'");

    std::string suffix;
    for (const char* c = end; *c; ++c) suffix += static_cast<char>(std::tolower(*c));
    if (suffix.empty()) return value;
    if (suffix == "meg") return value * 1e6;
    if (suffix.size() == 1) {
        switch (suffix[0]) {
            case 'f': return value * 1e-15;
            case 'p': return value * 1e-12;
            case 'n': return value * 1e-9;
            case 'u': return value * 1e-6;
            case 'm': return value * 1e-3;
            case 'k': return value * 1e3;
            case 'g': return value * 1e9;
            case 't': return value * 1e12;
        }
    }
    throw std::invalid_argument("not a number: '" + text + "'");
}

}  // namespace scrim::measure
