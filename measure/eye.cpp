#include "measure/eye.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace scrim::measure {

namespace {

// Sample times of bits first .. last-1 for bit 0 at bit0_time
// A sample that falls exactly on the first or last time point is left out, because
// rounding in from + n * ui can put it just outside the waveform.
void bit_range(const Waveform& wave, std::size_t count, double ui, double from, double to, std::size_t settle,
               std::size_t& first, std::size_t& last) {
    const double guard = 1e-9;
    double lowest = std::max(std::ceil((wave.start() - from) / ui + guard), static_cast<double>(settle));
    double highest = std::floor((wave.stop() - to) / ui - guard);
    first = static_cast<std::size_t>(lowest);
    last = highest < 0 ? 0 : std::min<std::size_t>(count, static_cast<std::size_t>(highest) + 1);
    if (last < first) last = first;
}

double height_over(const Waveform& wave, const std::vector<int>& bits, double ui, double bit0_time,
                   std::size_t first, std::size_t last, std::size_t min_bits, bool strict) {
    std::vector<double> times;
    times.reserve(last - first);
    for (std::size_t n = first; n < last; ++n) times.push_back(bit0_time + static_cast<double>(n) * ui);
    std::vector<double> values = wave.at_sorted(times);

    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    std::size_t ones = 0, zeros = 0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (bits[first + k]) {
            lowest_one = std::min(lowest_one, values[k]);
            ++ones;
        } else {
            highest_zero = std::max(highest_zero, values[k]);
            ++zeros;
        }
    }
    if (ones < min_bits || zeros < min_bits) {
        if (strict)
            throw std::runtime_error("eye: " + std::to_string(ones) + " ones and " + std::to_string(zeros) +
                                     " zeros in the waveform, at least " + std::to_string(min_bits) +
                                     " of each needed");
        return -std::numeric_limits<double>::infinity();
    }
    return lowest_one - highest_zero;
}

// Width of the region around index best where heights stay above level, crossings interpolated
double width_above(const std::vector<double>& offsets, const std::vector<double>& heights, std::size_t best,
                   double level) {
    if (!(heights[best] > level)) return 0;
    double left = offsets.front(), right = offsets.back();
    for (std::size_t i = best; i > 0; --i)
        if (!(heights[i - 1] > level)) {
            double a = heights[i - 1], b = heights[i];
            left = std::isfinite(a) ? offsets[i - 1] + (offsets[i] - offsets[i - 1]) * (level - a) / (b - a)
                                    : offsets[i];
            break;
        }
    for (std::size_t i = best; i + 1 < heights.size(); ++i)
        if (!(heights[i + 1] > level)) {
            double a = heights[i], b = heights[i + 1];
            right = std::isfinite(b) ? offsets[i] + (offsets[i + 1] - offsets[i]) * (a - level) / (a - b)
                                     : offsets[i];
            break;
        }
    return std::min(1.0, right - left);
}

}  // namespace

double eye_height_at(const Waveform& differential, const std::vector<int>& bits, double ui, double bit0_time,
                     std::size_t settle, std::size_t min_bits, std::size_t* used) {
    std::size_t first, last;
    bit_range(differential, bits.size(), ui, bit0_time, bit0_time, settle, first, last);
    if (used) *used = last - first;
    return height_over(differential, bits, ui, bit0_time, first, last, min_bits, true);
}

Eye measure_eye(const Waveform& differential, const std::vector<int>& bits, const EyeOptions& options) {
    if (!(options.ui > 0)) throw std::invalid_argument("eye: the UI must be positive");
    if (!(options.search_to >= options.search_from)) throw std::invalid_argument("eye: empty search range");
    if (options.coarse_steps < 4 || options.fine_steps < 16) throw std::invalid_argument("eye: too few steps");
    double ui = options.ui;

    // Coarse search over the whole range
    double step = ui / options.coarse_steps;
    std::size_t count = static_cast<std::size_t>(std::floor((options.search_to - options.search_from) / step)) + 1;
    double best_time = options.search_from;
    double best_height = -std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k < count; ++k) {
        double time = options.search_from + static_cast<double>(k) * step;
        std::size_t first, last;
        bit_range(differential, bits.size(), ui, time, time, options.settle, first, last);
        double height = height_over(differential, bits, ui, time, first, last, options.min_bits, false);
        if (height > best_height) {
            best_height = height;
            best_time = time;
        }
    }
    if (!std::isfinite(best_height))
        throw std::runtime_error("eye: too few bits in the waveform at every phase searched (at least " +
                                 std::to_string(options.min_bits) + " ones and zeros after " +
                                 std::to_string(options.settle) + " settle bits)");

    // Fine profile one UI either side, over one fixed set of bits
    std::size_t first, last;
    bit_range(differential, bits.size(), ui, best_time - 1.5 * ui, best_time + 1.5 * ui, options.settle, first,
              last);
    int half = options.fine_steps * 3 / 2;
    Eye eye;
    std::vector<double> offsets, heights;
    for (int k = -half; k <= half; ++k) {
        double offset = static_cast<double>(k) / options.fine_steps;
        offsets.push_back(offset);
        heights.push_back(height_over(differential, bits, ui, best_time + offset * ui, first, last,
                                      options.min_bits, true));
    }
    std::size_t best = static_cast<std::size_t>(half);
    for (std::size_t k = static_cast<std::size_t>(half - options.fine_steps / 2);
         k <= static_cast<std::size_t>(half + options.fine_steps / 2); ++k)
        if (heights[k] > heights[best]) best = k;

    // A flat top (the same worst bits over a range of phases) is sampled in its middle.
    const double flat = 1e-6;
    std::size_t low = best, high = best;
    while (low > 0 && heights[low - 1] >= heights[best] - flat) --low;
    while (high + 1 < heights.size() && heights[high + 1] >= heights[best] - flat) ++high;
    best = (low + high) / 2;

    eye.height = heights[best];
    eye.bit0_time = best_time + offsets[best] * ui;
    eye.bits = last - first;
    eye.width_ui = width_above(offsets, heights, best, 0);
    eye.width_ui_threshold = width_above(offsets, heights, best, options.threshold);
    for (double& offset : offsets) offset -= offsets[best];
    eye.offsets_ui = offsets;
    eye.heights = heights;
    return eye;
}

void write_eye_traces(const std::string& path, const Waveform& differential, const std::vector<int>& bits,
                      const Eye& eye, double ui, std::size_t settle, int points_per_ui) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write eye traces " + path);
    out << "# offset_ui value_mv bit; sampled at offset 0, height " << eye.height * 1e3 << " mV\n";
    for (std::size_t n = settle; n < bits.size(); ++n) {
        double centre = eye.bit0_time + static_cast<double>(n) * ui;
        if (centre - ui < differential.start()) continue;
        if (centre + ui > differential.stop()) break;
        for (int k = -points_per_ui; k <= points_per_ui; ++k) {
            double offset = static_cast<double>(k) / points_per_ui;
            char line[96];
            std::snprintf(line, sizeof line, "%.5f %.4f %d\n", offset, differential.at(centre + offset * ui) * 1e3,
                          bits[n]);
            out << line;
        }
        out << '\n';
    }
    if (!out) throw std::runtime_error("error writing eye traces " + path);
}

}  // namespace scrim::measure
