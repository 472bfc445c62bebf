// Digital sampling and bit comparison with a latency search
#pragma once

#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace scrim::measure {

// Logic level of a waveform at each time, against the threshold
std::vector<int> sample_bits(const Waveform& data, const std::vector<double>& times, double threshold);

// Clock edge times (threshold crossings) moved by delay, keeping only those inside the waveform
std::vector<double> clock_edges(const Waveform& clock, double threshold, bool rising, double delay,
                                double span_stop);

// One group of outputs that share a clock, listed in the order their bits were sent
struct SampleGroup {
    Waveform clock;
    std::vector<Waveform> outputs;
};

// Samples every group at its own clock edges. Each edge of the first group starts a word.
// A later group contributes at its first edge at or after that edge and before the first
// group's next edge, so its bits follow the first group's in the word.
std::vector<int> sample_groups(const std::vector<SampleGroup>& groups, double threshold, bool rising,
                               double delay);

struct Comparison {
    int latency = 0;
    std::size_t errors = 0;
    std::size_t bits = 0;
};

// Received bit i is compared with sent bit i - latency, for i from settle on. Among the
// latencies that compare at least min_bits, the lowest error fraction wins; ties go to more
// bits compared, then the lower latency. A short overlap can match by chance, hence min_bits.
Comparison compare_bits(const std::vector<int>& sent, const std::vector<int>& received, std::size_t settle,
                        int min_latency, int max_latency, std::size_t min_bits = 1);

// Errors for one given latency
Comparison compare_at(const std::vector<int>& sent, const std::vector<int>& received, std::size_t settle,
                      int latency);

}  // namespace scrim::measure
