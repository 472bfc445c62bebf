// Fibonacci PRBS generators
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace scrim::measure {

// The register holds the last `order` bits sent, the newest in bit 0, so each new
// bit is b[n] = b[n - order] ^ b[n - tap]. PRBS7 is x^7 + x^6 + 1 and PRBS31 is
// x^31 + x^28 + 1.
class Prbs {
public:
    Prbs(int order, int tap, std::uint64_t seed);

    int next();
    std::vector<int> bits(std::size_t count);
    void skip(std::uint64_t count);

    std::uint64_t state() const { return state_; }
    int order() const { return order_; }
    int tap() const { return tap_; }

private:
    int order_;
    int tap_;
    std::uint64_t mask_;
    std::uint64_t state_;
};

Prbs make_prbs(const std::string& pattern, std::uint64_t seed);
std::uint64_t default_seed(const std::string& pattern);

}  // namespace scrim::measure
