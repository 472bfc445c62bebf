#include "measure/bits.hpp"

#include <cctype>
#include <fstream>
#include <stdexcept>

namespace scrim::measure {

std::vector<int> read_bits(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open bit file " + path);

    std::vector<int> bits;
    char c;
    while (in.get(c)) {
        if (c == '0' || c == '1')
            bits.push_back(c - '0');
        else if (!std::isspace(static_cast<unsigned char>(c)))
            throw std::runtime_error("bit file " + path + ": unexpected character '" +
                                     std::string(1, c) + "' after " +
                                     std::to_string(bits.size()) + " bits");
    }
    if (bits.empty()) throw std::runtime_error("bit file " + path + " holds no bits");
    return bits;
}

void write_bits(const std::string& path, const std::vector<int>& bits, int per_line) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write bit file " + path);
    for (std::size_t i = 0; i < bits.size(); ++i) {
        out << (bits[i] ? '1' : '0');
        if ((i + 1) % per_line == 0 || i + 1 == bits.size()) out << '\n';
    }
    if (!out) throw std::runtime_error("error writing bit file " + path);
}

}  // namespace scrim::measure
