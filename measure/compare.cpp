#include "measure/compare.hpp"

#include <algorithm>
#include <stdexcept>

namespace scrim::measure {

std::vector<int> sample_bits(const Waveform& data, const std::vector<double>& times, double threshold) {
    std::vector<double> values = data.at_sorted(times);
    std::vector<int> bits(values.size());
    for (std::size_t i = 0; i < values.size(); ++i) bits[i] = values[i] > threshold ? 1 : 0;
    return bits;
}

std::vector<double> clock_edges(const Waveform& clock, double threshold, bool rising, double delay,
                                double span_stop) {
    std::vector<double> edges;
    for (double t : clock.crossings(threshold, rising))
        if (t + delay >= clock.start() && t + delay <= span_stop) edges.push_back(t + delay);
    return edges;
}

std::vector<int> sample_groups(const std::vector<SampleGroup>& groups, double threshold, bool rising,
                               double delay) {
    if (groups.empty()) throw std::invalid_argument("sampling: no output groups");
    double stop = groups.front().clock.stop();
    for (const auto& group : groups) {
        if (group.outputs.empty()) throw std::invalid_argument("sampling: a clock with no outputs");
        stop = std::min(stop, group.clock.stop());
        for (const auto& output : group.outputs) stop = std::min(stop, output.stop());
    }

    std::vector<std::vector<double>> edges;
    for (const auto& group : groups) edges.push_back(clock_edges(group.clock, threshold, rising, delay, stop));
    if (edges.front().size() < 2)
        throw std::runtime_error("sampling: the first clock has " + std::to_string(edges.front().size()) +
                                 " edges in the waveform");

    // Pair the later groups' edges with the first group's
    std::vector<std::vector<double>> times(groups.size());
    const auto& first = edges.front();
    std::vector<std::size_t> cursor(groups.size(), 0);
    for (std::size_t j = 0; j < first.size(); ++j) {
        double limit = j + 1 < first.size() ? first[j + 1] : first[j] + (first[j] - first[j - 1]);
        std::vector<double> word = {first[j]};
        bool complete = true;
        for (std::size_t g = 1; g < groups.size(); ++g) {
            while (cursor[g] < edges[g].size() && edges[g][cursor[g]] < first[j]) ++cursor[g];
            if (cursor[g] >= edges[g].size() || edges[g][cursor[g]] >= limit) {
                complete = false;
                break;
            }
            word.push_back(edges[g][cursor[g]]);
        }
        // Words before every clock runs are skipped; a gap later means the clocks drifted apart.
        if (!complete) {
            if (times.front().empty()) continue;
            if (j + 2 < first.size())
                throw std::runtime_error("sampling: edge " + std::to_string(j) +
                                         " of the first clock has no partner edge in a later group");
            break;
        }
        for (std::size_t g = 0; g < groups.size(); ++g) times[g].push_back(word[g]);
    }

    std::vector<std::vector<std::vector<int>>> sampled(groups.size());
    for (std::size_t g = 0; g < groups.size(); ++g)
        for (const auto& output : groups[g].outputs) sampled[g].push_back(sample_bits(output, times[g], threshold));

    std::vector<int> bits;
    for (std::size_t j = 0; j < times.front().size(); ++j)
        for (std::size_t g = 0; g < groups.size(); ++g)
            for (const auto& output : sampled[g]) bits.push_back(output[j]);
    return bits;
}

Comparison compare_at(const std::vector<int>& sent, const std::vector<int>& received, std::size_t settle,
                      int latency) {
    Comparison result;
    result.latency = latency;
    for (std::size_t i = settle; i < received.size(); ++i) {
        long long index = static_cast<long long>(i) - latency;
        if (index < 0 || index >= static_cast<long long>(sent.size())) continue;
        ++result.bits;
        result.errors += received[i] != sent[static_cast<std::size_t>(index)];
    }
    return result;
}

Comparison compare_bits(const std::vector<int>& sent, const std::vector<int>& received, std::size_t settle,
                        int min_latency, int max_latency, std::size_t min_bits) {
    if (min_latency > max_latency) throw std::invalid_argument("compare: empty latency range");
    if (received.size() <= settle)
        throw std::runtime_error("compare: " + std::to_string(received.size()) + " bits received, settle is " +
                                 std::to_string(settle));
    bool found = false;
    Comparison best;
    for (int latency = min_latency; latency <= max_latency; ++latency) {
        Comparison one = compare_at(sent, received, settle, latency);
        if (one.bits == 0 || one.bits < min_bits) continue;
        if (!found) {
            best = one;
            found = true;
            continue;
        }
        // errors/bits below best.errors/best.bits, without division
        double lhs = static_cast<double>(one.errors) * static_cast<double>(best.bits);
        double rhs = static_cast<double>(best.errors) * static_cast<double>(one.bits);
        if (lhs < rhs || (lhs == rhs && one.bits > best.bits)) best = one;
    }
    if (!found)
        throw std::runtime_error("compare: no latency from " + std::to_string(min_latency) + " to " +
                                 std::to_string(max_latency) + " compares " + std::to_string(std::max<std::size_t>(min_bits, 1)) +
                                 " bits (" + std::to_string(received.size()) + " received, " +
                                 std::to_string(sent.size()) + " sent, settle " + std::to_string(settle) + ")");
    return best;
}

}  // namespace scrim::measure
