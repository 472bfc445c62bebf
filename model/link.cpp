#include "model/link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "measure/prbs.hpp"

namespace scrim::model {

namespace {

// The serializer captures a word on a rising clock_1p5 edge and launches its bit 0 three bench clock
// periods later, as in the transistor lane.
constexpr long latency_bits = 6;

constexpr int exact_taps = 64;
constexpr int block_taps = 8;
constexpr int slope_taps = 24;
constexpr double local_phase = 1.234e-9;
constexpr std::uint64_t aggressor_seed = 0x2b5c93e1;
constexpr std::uint64_t aggressor_spacing = std::uint64_t{1} << 20;

// Bits of a stream in a doubled ring, so that any window of taps is contiguous, with running sums
// for the tail blocks. Writing starts at bit -size/2, and bit n sits in slot n mod size.
struct Stream {
    long size = 0;
    std::vector<double> value;
    std::vector<double> sum;
    long next = 0;  // first bit not yet written
    double total = 0;

    void resize(long bits) {
        size = bits;
        value.assign(2 * static_cast<std::size_t>(size), 0.0);
        sum.assign(static_cast<std::size_t>(size), 0.0);
        next = -size / 2;
        total = 0;
    }
    void push(double v) {
        long slot = (next + size) & (size - 1);
        value[static_cast<std::size_t>(slot)] = v;
        value[static_cast<std::size_t>(slot + size)] = v;
        total += v;
        sum[static_cast<std::size_t>(slot)] = total;
        ++next;
    }
    const double* window(long first) const { return &value[static_cast<std::size_t>((first + size) & (size - 1))]; }
    double sum_to(long bit) const { return sum[static_cast<std::size_t>((bit + size) & (size - 1))]; }
};

// Pulse samples at one sampling phase: exact taps for the newest bits, block means for the tail
struct Taps {
    std::vector<double> exact;   // oldest first
    std::vector<double> slope;   // newest slope_taps, oldest first
    std::vector<double> blocks;  // newest first, block_taps bits each

    double dot(const Stream& stream, long newest) const {
        long count = static_cast<long>(exact.size());
        const double* bits = stream.window(newest - count + 1);
        double a = 0, b = 0, c = 0, d = 0;
        long k = 0;
        for (; k + 4 <= count; k += 4) {
            a += exact[k] * bits[k];
            b += exact[k + 1] * bits[k + 1];
            c += exact[k + 2] * bits[k + 2];
            d += exact[k + 3] * bits[k + 3];
        }
        for (; k < count; ++k) a += exact[k] * bits[k];
        long edge = newest - count;
        for (double weight : blocks) {
            a += weight * (stream.sum_to(edge) - stream.sum_to(edge - block_taps));
            edge -= block_taps;
        }
        return (a + b) + (c + d);
    }

    double slope_dot(const Stream& stream, long newest) const {
        long count = static_cast<long>(slope.size());
        const double* bits = stream.window(newest - count + 1);
        double a = 0;
        for (long k = 0; k < count; ++k) a += slope[k] * bits[k];
        return a;
    }
};

// Samples p(tau + k T) for k = 0.. over the pulse
Taps taps_of(const Pulse& pulse, double tau, double ui) {
    Taps taps;
    long length = static_cast<long>(std::ceil((pulse.stop() - tau) / ui)) + 1;
    long exact = std::min<long>(length, exact_taps);
    for (long k = exact - 1; k >= 0; --k) taps.exact.push_back(pulse.at(tau + static_cast<double>(k) * ui));
    for (long k = std::min<long>(exact, slope_taps) - 1; k >= 0; --k)
        taps.slope.push_back(pulse.slope(tau + static_cast<double>(k) * ui));
    for (long k = exact; k < length; k += block_taps) {
        double mean = 0;
        for (long m = 0; m < block_taps; ++m) mean += pulse.at(tau + static_cast<double>(k + m) * ui);
        taps.blocks.push_back(mean / block_taps);
    }
    return taps;
}

// Arrival of a pulse, where it first stands above 1e-4 of its peak, less a UI, and never before a
// UI ahead of the launch edge. The few microvolts ahead of it are the part of the long tail that
// wraps round the FFT window, and taking them as signal would ask for bits not yet launched. On a
// channel of 120 mm the wrapped tail passed 1e-4 of the small peak, hence the bound.
double onset(const Pulse& pulse, double ui) {
    double peak = 0;
    for (double v : pulse.value) peak = std::max(peak, std::fabs(v));
    for (std::size_t i = 0; i < pulse.value.size(); ++i) {
        double time = pulse.start + static_cast<double>(i) * pulse.step;
        if (time >= 0 && std::fabs(pulse.value[i]) > 1e-4 * peak) return time - ui;
    }
    return std::max(pulse.start, -ui);
}

double peak_time(const Pulse& pulse) {
    std::size_t best = 0;
    for (std::size_t i = 0; i < pulse.value.size(); ++i)
        if (std::fabs(pulse.value[i]) > std::fabs(pulse.value[best])) best = i;
    return pulse.start + static_cast<double>(best) * pulse.step;
}

}  // namespace

struct Link::Slicer {
    int boost = -1;
    int code = -1;
    double base = 0;    // sampling instant of period 0
    long newest = 0;    // newest data bit in the taps at period 0
    long main = 0;      // bit decided at period 0
    long aggressor_newest = 0;
    Taps data;
    Taps aggressor;
    int trim = 0;
    double threshold = 0;
};

struct Link::Wire {
    Stream data;
    Stream aggressor;
    measure::Prbs aggressor_bits{31, 28, aggressor_seed};
    std::array<Slicer, 2> locked;  // even and odd, for the group of periods under way
    long group = 0;                // first period of that group
    bool clock_high = false;
};

Status decode_status(std::uint8_t status) {
    Status s;
    s.done = (status >> 7) & 1;
    s.fail = (status >> 6) & 1;
    s.cause = (status >> 3) & 7;
    s.state = status & 7;
    return s;
}

const char* cause_name(int cause) {
    static const char* names[] = {"none", "TIMEOUT", "OFFSET_RANGE", "DEAD_STREAM", "NO_WINDOW", "VERIFY", "NO_CLOCK"};
    return cause >= 0 && cause < 7 ? names[cause] : "unknown";
}

const char* state_name(int state) {
    static const char* names[] = {"reset", "quiet wait and offset", "activity wait", "phase", "threshold", "verify",
                                  "alignment", "trained"};
    return state >= 0 && state < 8 ? names[state] : "unknown";
}

Link::Link(Analog& analog, const LinkOptions& options) : Link(analog, options, verilated_tx(), verilated_rx()) {}

Link::Link(Analog& analog, const LinkOptions& options, std::unique_ptr<TxLogic> tx, std::unique_ptr<RxLogic> rx)
    : analog_(analog), options_(options), tx_(std::move(tx)), rx_(std::move(rx)), noise_(options.noise_seed) {
    if (!tx_ || !rx_) throw std::invalid_argument("link: both dies' logic is needed");
    if (options.dead_data_wire >= wires) throw std::invalid_argument("link: dead data wire outside 0..15");
    const Parameters& p = analog_.parameters();

    // Skews and offsets from their seeds, wire 0 as characterised
    std::mt19937_64 skew_generator(options.skew_seed), offset_generator(options.offset_seed);
    for (int w = 0; w < wires; ++w) {
        double skew = options.skew_rms * gaussian(skew_generator);
        double even = options.offset_rms * gaussian(offset_generator);
        double odd = options.offset_rms * gaussian(offset_generator);
        skews_[w] = w == 0 ? 0.0 : skew;
        offsets_[w][0] = p.slicer_offset + (w == 0 ? 0.0 : even);
        offsets_[w][1] = p.slicer_offset + (w == 0 ? 0.0 : odd);
    }
    has_spare_ = false;
    crossing_ = analog_.clock_crossing();

    // Streams long enough for the whole pulse
    double length = std::max(analog_.data(9).stop() - analog_.data(9).start, 1e-9);
    long size = 1024;
    while (size < 2 * static_cast<long>(length / p.ui) + 512) size *= 2;
    for (int w = 0; w < wires; ++w) {
        auto wire = std::make_unique<Wire>();
        wire->data.resize(size);
        wire->aggressor.resize(size);
        wire->aggressor_bits.skip(aggressor_spacing * static_cast<std::uint64_t>(w));
        for (long n = -size / 2; n < latency_bits; ++n) {
            wire->data.push(0.0);
            if (options.record && n >= 0) sent_[w].push_back(-1);
        }
        wires_.push_back(std::move(wire));
    }
    tx_bits_ = latency_bits;
    start();
}

Link::~Link() = default;

double Link::gaussian(std::mt19937_64& generator) {
    auto uniform = [&] { return (static_cast<double>(generator() >> 11) + 0.5) * 0x1.0p-53; };
    if (&generator == &noise_ && has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    double radius = std::sqrt(-2 * std::log(uniform()));
    double angle = 2 * 3.14159265358979323846 * uniform();
    if (&generator == &noise_) {
        spare_ = radius * std::sin(angle);
        has_spare_ = true;
    }
    return radius * std::cos(angle);
}

void Link::start() {
    double ui = analog_.ui();
    // Both resets fall after a first evaluation, since an asynchronous reset acts on its edge
    tx_inputs_ = TxInputs{};
    rx_inputs_ = RxInputs{};
    tx_inputs_.reset_n = rx_inputs_.reset_n = true;
    tx_->evaluate(tx_inputs_);
    rx_->evaluate(rx_inputs_);
    tx_inputs_.reset_n = rx_inputs_.reset_n = false;
    tx_->evaluate(tx_inputs_);
    tx_->read(tx_outputs_);
    rx_->evaluate(rx_inputs_);
    rx_->read(rx_outputs_);
    boost_ = rx_outputs_.boost;

    schedule(0.0, tx_clock, 1);
    schedule(local_phase, local_clock, 1);
    if (!options_.dead_clock) {
        for (int w = 0; w < wires; ++w) {
            lock(w);
            Wire& wire = *wires_[w];
            schedule(wire.locked[0].base + 2 * ui * 2, wire_clock, w | 0x100);  // falling, mid-group
            schedule(wire.locked[0].base + 2 * ui * 4, wire_clock, w | 0x200);  // rising, delivers group 0
        }
        schedule(crossing_ + analog_.parameters().clock_insertion, word_clock, 1);
    }
}

void Link::schedule(double time, int kind, int wire) { events_.push(Event{time, order_++, kind, wire}); }

void Link::run_until(double time) { run_until(time, nullptr); }

bool Link::run_until(double time, const std::function<bool()>& done) {
    while (!events_.empty() && events_.top().time <= time) {
        Event event = events_.top();
        events_.pop();
        now_ = event.time;
        fire(event);
        if (done && (event.kind == word_clock || event.kind == local_clock) && (event.wire & 1) && done())
            return true;
    }
    now_ = std::max(now_, time);
    return false;
}

void Link::fire(const Event& event) {
    double ui = analog_.ui();
    switch (event.kind) {
        case tx_clock: {
            bool rising = event.wire & 1;
            tx_edge(rising);
            schedule(event.time + 4 * ui, tx_clock, rising ? 0 : 1);
            break;
        }
        case wire_clock:
            if (clock_stopped_) break;
            wire_edge(event.wire & 0xff, (event.wire & 0x200) != 0);
            break;
        case word_clock: {
            if (clock_stopped_) break;
            bool rising = event.wire & 1;
            word_edge(rising);
            schedule(event.time + 8 * ui, word_clock, rising ? 0 : 1);
            break;
        }
        case local_clock: {
            bool rising = event.wire & 1;
            rx_inputs_.clock_local = rising;
            settle_rx();
            if (rising) sample_rx();
            schedule(event.time + 0.5 / options_.local_clock, local_clock, rising ? 0 : 1);
            break;
        }
        case reset_release: {
            Die die = event.wire ? Die::rx : Die::tx;
            if (release_at_[event.wire] != event.time) break;  // superseded by a later reset
            release_at_[event.wire] = -1;
            if (die == Die::tx) {
                tx_inputs_.reset_n = true;
                settle_tx();
            } else {
                rx_inputs_.reset_n = true;
                settle_rx();
            }
            break;
        }
    }
}

void Link::settle_tx() {
    bool before = tx_outputs_.word_clock;
    tx_->evaluate(tx_inputs_);
    tx_->read(tx_outputs_);
    if (tx_outputs_.word_clock == before) return;

    // TX word-clock edges: register writes change on falling edges, payload on rising ones
    if (!tx_outputs_.word_clock) {
        auto& queue = writes_[0];
        if (writing_[0]) {
            writing_[0] = false;
            tx_inputs_.reg_write = false;
        }
        if (!queue.empty()) {
            tx_inputs_.reg_write = true;
            tx_inputs_.reg_address = static_cast<std::uint8_t>(queue.front().first);
            tx_inputs_.reg_write_data = queue.front().second;
            queue.pop_front();
            writing_[0] = true;
        }
    } else {
        if (user_source_) user_source_(tx_word_cycles_, tx_inputs_.user_word);
        ++tx_word_cycles_;
    }
}

void Link::settle_rx() { rx_->evaluate(rx_inputs_); }

void Link::sample_rx() {
    rx_->read(rx_outputs_);
    if (rx_outputs_.boost != boost_) {
        if (rx_outputs_.boost < 0 || rx_outputs_.boost >= boost_codes)
            throw std::runtime_error("link: boost code out of range");
        boost_ = rx_outputs_.boost;
    }
    if (sample_hook_) sample_hook_(*this);
}

void Link::tx_edge(bool rising) {
    if (rising) {
        // The serializer takes the word and swing set up before this edge.
        for (int w = 0; w < wires; ++w)
            push_bits(w, tx_outputs_.tx_word[w], w == options_.dead_data_wire ? 0 : tx_outputs_.swing);
        tx_bits_ += 8;
    }
    tx_inputs_.clock_1p5 = rising;
    settle_tx();
}

void Link::push_bits(int wire, std::uint8_t word, int swing) {
    double scale = swing / 8.0;
    double packet = analog_.packet();
    for (int k = 0; k < 8; ++k) {
        int bit = (word >> k) & 1;
        wires_[wire]->data.push(scale * (packet + bit - 0.5));
        if (options_.record) sent_[wire].push_back(bit);
    }
}

void Link::extend_aggressor(int wire, long index) {
    Wire& w = *wires_[wire];
    while (w.aggressor.next <= index) w.aggressor.push(w.aggressor_bits.next() ? 1.0 : -1.0);
}

double Link::period_time(long period) const { return 2 * analog_.ui() * static_cast<double>(period); }

void Link::prepare(Slicer& slicer, int wire, bool odd, int delay_code) {
    const Parameters& p = analog_.parameters();
    double ui = p.ui;
    if (delay_code < 0 || delay_code >= delay_codes) throw std::runtime_error("link: delay code out of range");
    slicer.boost = boost_;
    slicer.code = delay_code;
    slicer.base = crossing_ + p.clock_insertion + (odd ? p.delay_odd[delay_code] + ui : p.delay_even[delay_code]) +
                  skews_[wire] + options_.delay_offset[wire] + (odd ? options_.odd_delay_offset[wire] : 0.0);

    // Onsets and peak of the pulses at this boost, found once
    auto found = timing_.find(boost_);
    if (found == timing_.end()) {
        std::array<double, 3> timing{onset(analog_.data(boost_), ui), peak_time(analog_.data(boost_)), 0.0};
        if (analog_.has_aggressor()) timing[2] = onset(analog_.aggressor(boost_), ui);
        found = timing_.emplace(boost_, timing).first;
    }
    const auto& [start, peak, aggressor_start] = found->second;

    const Pulse& data = analog_.data(boost_);
    slicer.newest = static_cast<long>(std::floor((slicer.base - start) / ui));
    double tau = slicer.base - static_cast<double>(slicer.newest) * ui;
    slicer.data = taps_of(data, tau, ui);
    slicer.main = slicer.newest - std::lround((peak - tau) / ui);
    long reach = static_cast<long>(slicer.data.exact.size() + block_taps * slicer.data.blocks.size());
    if (reach > wires_[wire]->data.size / 2 - 64)
        throw std::runtime_error("link: the pulse at boost " + std::to_string(boost_) + " outruns the bit stream");

    slicer.aggressor = Taps{};
    if (options_.aggressor && analog_.has_aggressor()) {
        const Pulse& aggressor = analog_.aggressor(boost_);
        double shifted = slicer.base - options_.aggressor_phase;
        slicer.aggressor_newest = static_cast<long>(std::floor((shifted - aggressor_start) / ui));
        slicer.aggressor = taps_of(aggressor, shifted - static_cast<double>(slicer.aggressor_newest) * ui, ui);
    }
}

void Link::lock(int index) {
    Wire& wire = *wires_[index];
    WireCodes current = codes(index);
    int delay[2] = {current.delay_even, current.delay_odd};
    int trim[2] = {current.trim_even, current.trim_odd};
    for (int odd = 0; odd < 2; ++odd) {
        Slicer& slicer = wire.locked[odd];
        if (slicer.code != delay[odd] || slicer.boost != boost_) prepare(slicer, index, odd, delay[odd]);
        slicer.trim = trim[odd];
        slicer.threshold = threshold(index, odd);
    }
}

double Link::threshold(int wire, bool odd) const {
    const Parameters& p = analog_.parameters();
    WireCodes current = codes(wire);
    int trim = odd ? current.trim_odd : current.trim_even;
    return offsets_[wire][odd] + p.trim_threshold(trim) - p.trim_threshold(0);
}

WireCodes Link::codes(int wire) const {
    if (wire < 0 || wire >= wires) throw std::invalid_argument("link: wire outside 0..15");
    return {rx_outputs_.delay_even[wire], rx_outputs_.delay_odd[wire], rx_outputs_.trim_even[wire],
            rx_outputs_.trim_odd[wire]};
}

double Link::sampling_time(int wire, bool odd) {
    Slicer slicer;
    WireCodes current = codes(wire);
    prepare(slicer, wire, odd, odd ? current.delay_odd : current.delay_even);
    return slicer.base - static_cast<double>(slicer.main) * analog_.ui();
}

int Link::decide(int wire, Slicer& slicer, long period) {
    Wire& w = *wires_[wire];
    long newest = slicer.newest + 2 * period;
    if (newest >= tx_bits_) throw std::logic_error("link: a decision needs a bit not yet launched");
    double v = analog_.offset(slicer.boost) + slicer.data.dot(w.data, newest);
    double slope = options_.jitter_rms > 0 ? slicer.data.slope_dot(w.data, newest) : 0.0;
    if (!slicer.aggressor.exact.empty()) {
        long aggressor_newest = slicer.aggressor_newest + 2 * period;
        extend_aggressor(wire, aggressor_newest);
        v += slicer.aggressor.dot(w.aggressor, aggressor_newest);
        if (options_.jitter_rms > 0) slope += slicer.aggressor.slope_dot(w.aggressor, aggressor_newest);
    }
    if (options_.jitter_rms > 0) v += options_.jitter_rms * gaussian(noise_) * slope;
    if (options_.noise_rms > 0) v += options_.noise_rms * gaussian(noise_);

    double margin = v - slicer.threshold;
    int bit;
    if (std::fabs(margin) < analog_.parameters().slicer_sensitivity)
        bit = static_cast<int>(noise_() >> 63);
    else
        bit = margin > 0;
    ++decisions_;
    if (options_.record) {
        decided_[wire].push_back(bit);
        decided_index_[wire].push_back(slicer.main + 2 * period);
    }
    return bit;
}

void Link::wire_edge(int index, bool rising) {
    Wire& wire = *wires_[index];
    if (rising) {
        // Decisions of the four periods since the last rising edge, oldest first. As in the
        // transistor demultiplexers, each slot pairs an even decision with the odd one made a UI
        // before it, from the period before.
        std::uint8_t word = 0;
        for (int k = 0; k < 4; ++k) {
            long period = wire.group + k;
            word |= static_cast<std::uint8_t>(decide(index, wire.locked[1], period - 1) << (2 * k + 1));
            word |= static_cast<std::uint8_t>(decide(index, wire.locked[0], period) << (2 * k));
        }
        rx_inputs_.wire_data[index] = word;
        rx_inputs_.wire_clock[index] = true;
        settle_rx();

        // The codes sampled at the last word-clock edge hold for the next group.
        wire.group += 4;
        lock(index);
        double base = wire.locked[0].base;
        schedule(base + period_time(wire.group + 2), wire_clock, index | 0x100);
        schedule(base + period_time(wire.group + 4), wire_clock, index | 0x200);
    } else {
        rx_inputs_.wire_clock[index] = false;
        settle_rx();
    }
}

void Link::word_edge(bool rising) {
    rx_inputs_.word_clock = rising;
    settle_rx();
    if (rising) {
        sample_rx();
        return;
    }

    // Register writes change on the falling edge, a word cycle each
    if (writing_[1]) {
        writing_[1] = false;
        rx_inputs_.reg_write = false;
    }
    if (!writes_[1].empty()) {
        rx_inputs_.reg_write = true;
        rx_inputs_.reg_address = static_cast<std::uint8_t>(writes_[1].front().first);
        rx_inputs_.reg_write_data = writes_[1].front().second;
        writes_[1].pop_front();
        writing_[1] = true;
    }
    settle_rx();
}

void Link::reset(Die die, double duration) {
    int index = die == Die::rx;
    if (die == Die::tx) {
        tx_inputs_.reset_n = false;
        settle_tx();
    } else {
        rx_inputs_.reset_n = false;
        settle_rx();
    }
    release_at_[index] = now_ + duration;
    schedule(now_ + duration, reset_release, index);
}

void Link::write_register(Die die, int address, std::uint16_t value) {
    int limit = die == Die::tx ? 16 : 256;
    if (address < 0 || address >= limit) throw std::invalid_argument("link: register address out of range");
    writes_[die == Die::rx].emplace_back(address, value);
}

bool Link::writes_pending(Die die) const {
    int index = die == Die::rx;
    return writing_[index] || !writes_[index].empty();
}

std::uint16_t Link::read_register(Die die, int address) {
    if (die == Die::tx) {
        std::uint8_t saved = tx_inputs_.reg_address;
        tx_inputs_.reg_address = static_cast<std::uint8_t>(address);
        tx_->evaluate(tx_inputs_);
        TxOutputs outputs;
        tx_->read(outputs);
        tx_inputs_.reg_address = saved;
        tx_->evaluate(tx_inputs_);
        return outputs.reg_read_data;
    }
    std::uint8_t saved = rx_inputs_.reg_address;
    rx_inputs_.reg_address = static_cast<std::uint8_t>(address);
    rx_->evaluate(rx_inputs_);
    std::uint16_t value = rx_->reg_read_data();
    rx_inputs_.reg_address = saved;
    rx_->evaluate(rx_inputs_);
    return value;
}

void Link::set_dead_data_wire(int wire) {
    if (wire >= wires) throw std::invalid_argument("link: dead data wire outside 0..15");
    options_.dead_data_wire = wire;
}

void Link::set_delay_offset(int wire, double offset) {
    if (wire < 0 || wire >= wires) throw std::invalid_argument("link: wire outside 0..15");
    options_.delay_offset[wire] = offset;
    for (Slicer& slicer : wires_[wire]->locked) slicer.code = -1;
}

Status Link::status_now() {
    rx_->evaluate(rx_inputs_);
    RxOutputs outputs;
    rx_->read(outputs);
    return decode_status(outputs.status);
}

}  // namespace scrim::model
