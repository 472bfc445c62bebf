#include "measure/prbs.hpp"

#include <stdexcept>

namespace scrim::measure {

Prbs::Prbs(int order, int tap, std::uint64_t seed) : order_(order), tap_(tap) {
    if (order < 2 || order > 63 || tap < 1 || tap >= order)
        throw std::invalid_argument("PRBS: bad order " + std::to_string(order) + " or tap " +
                                    std::to_string(tap));
    mask_ = (std::uint64_t{1} << order) - 1;
    state_ = seed & mask_;
    if (state_ == 0) throw std::invalid_argument("PRBS: the seed must not be zero in its " +
                                                 std::to_string(order) + " bits");
}

int Prbs::next() {
    int bit = static_cast<int>(((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1);
    state_ = ((state_ << 1) | static_cast<std::uint64_t>(bit)) & mask_;
    return bit;
}

std::vector<int> Prbs::bits(std::size_t count) {
    std::vector<int> out(count);
    for (auto& bit : out) bit = next();
    return out;
}

void Prbs::skip(std::uint64_t count) {
    for (std::uint64_t i = 0; i < count; ++i) next();
}

Prbs make_prbs(const std::string& pattern, std::uint64_t seed) {
    if (pattern == "prbs7") return Prbs(7, 6, seed);
    if (pattern == "prbs31") return Prbs(31, 28, seed);
    throw std::invalid_argument("unknown pattern '" + pattern + "' (prbs7 or prbs31)");
}

// PRBS31 from all ones would open with 28 zeros, so its default state is a mixed one.
std::uint64_t default_seed(const std::string& pattern) {
    if (pattern == "prbs7") return 0x7f;
    if (pattern == "prbs31") return 0x2b5c93e1;
    throw std::invalid_argument("unknown pattern '" + pattern + "' (prbs7 or prbs31)");
}

}  // namespace scrim::measure
