// Bit files: the characters 0 and 1 in the order sent, whitespace ignored
#pragma once

#include <string>
#include <vector>

namespace scrim::measure {

std::vector<int> read_bits(const std::string& path);
void write_bits(const std::string& path, const std::vector<int>& bits, int per_line);

}  // namespace scrim::measure
