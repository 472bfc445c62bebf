#include "model/compare.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "measure/prbs.hpp"

namespace scrim::model {

std::vector<int> lane_aggressor_bits(std::uint64_t seed, std::size_t count) {
    return measure::make_prbs("prbs31", seed).bits(count);
}

measure::Waveform slicer_input(Analog& analog, int boost, const std::vector<int>& bits,
                               const std::vector<int>& aggressor, double shift, double step) {
    if (bits.empty()) throw std::invalid_argument("slicer input: no bits");
    if (!(step > 0)) throw std::invalid_argument("slicer input: the step must be positive");
    double ui = analog.ui();
    const Pulse& data = analog.data(boost);
    const Pulse& crosstalk = analog.aggressor(boost);
    bool coupled = !crosstalk.value.empty() && !aggressor.empty();
    auto size = static_cast<long>(bits.size());
    auto bit_at = [&](long n) {
        if (n < 0) return 0;
        if (n < size) return bits[static_cast<std::size_t>(n)];
        long word = std::max(0L, size - 8);
        return bits[static_cast<std::size_t>(word + (n - size) % std::min(8L, size))];
    };
    auto last_aggressor = static_cast<long>(aggressor.size()) - 1;

    double stop = static_cast<double>(size) * ui + 1.5e-9;
    const double lead = 1e-9;
    std::vector<double> time, value;
    // The grid sits a third of a step off the multiples of the UI. The offset was a workaround before
    // measure_eye kept its samples off a waveform's end points, and it stays so that the figures hold.
    for (long k = -static_cast<long>(lead / step); static_cast<double>(k) * step <= stop; ++k) {
        double t = (static_cast<double>(k) + 1.0 / 3) * step;
        double v = analog.offset(boost);
        long newest = static_cast<long>(std::floor((t - data.start) / ui));
        long oldest = static_cast<long>(std::floor((t - data.stop()) / ui));
        for (long n = oldest; n <= newest; ++n)
            v += (analog.packet() + bit_at(n) - 0.5) * data.at(t - static_cast<double>(n) * ui);
        if (coupled) {
            double shifted = t - shift;
            newest = static_cast<long>(std::floor((shifted - crosstalk.start) / ui));
            oldest = std::max(0L, static_cast<long>(std::floor((shifted - crosstalk.stop()) / ui)));
            for (long i = oldest; i <= newest; ++i) {
                int a = aggressor[static_cast<std::size_t>(std::min(i, last_aggressor))];
                v += (a ? 1.0 : -1.0) * crosstalk.at(shifted - static_cast<double>(i) * ui);
            }
        }
        time.push_back(t);
        value.push_back(v);
    }
    return measure::Waveform(time, value);
}

}  // namespace scrim::model
