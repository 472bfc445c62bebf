// Sixteen wires and the forwarded clock around the two dies' logic, bit by bit
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <queue>
#include <random>
#include <vector>

#include "model/analog.hpp"
#include "model/logic.hpp"

namespace scrim::model {

enum class Die { tx, rx };

// Seeds and distributions are part of every result, so they are printed with it.
struct LinkOptions {
    double noise_rms = 1e-3;   // slicer input, a fresh draw each decision
    double jitter_rms = 1e-12;  // each sampling instant
    double skew_rms = 5e-12;    // per wire, wire 0 has none
    double offset_rms = 14e-3;  // per slicer, on top of the bench's slicer_offset; wire 0 has none
    std::uint64_t skew_seed = 0x5eed0001;
    std::uint64_t offset_seed = 0x5eed0002;
    std::uint64_t noise_seed = 0x5eed0003;

    bool aggressor = true;       // when the channel has one
    double aggressor_phase = 0;  // aggressor launch after the data's, seconds within a UI

    int dead_data_wire = -1;  // that wire's line stays at 0 V
    bool dead_clock = false;  // no wire or word clock edges at the receiver
    std::array<double, wires> delay_offset{};  // added to both slicers' sampling instants of a wire
    std::array<double, wires> odd_delay_offset{};  // added to the odd slicer's alone, an even-to-odd skew

    double local_clock = 100e6;  // clock_local of the receiver
    bool record = false;         // keep every bit sent and decided, for the tests
};

struct WireCodes {
    int delay_even = 0;
    int delay_odd = 0;
    int trim_even = 0;
    int trim_odd = 0;
};

struct Status {
    bool done = false;
    bool fail = false;
    int cause = 0;
    int state = 0;
};

Status decode_status(std::uint8_t status);
const char* cause_name(int cause);
const char* state_name(int state);

// Times are seconds from a rising edge of the bench's 6 GHz clock at the transmitter, which launches
// bit n of every wire at n UI. Both dies start in reset; release them with reset().
//
//   Analog analog(parameters, package_channel(ChannelName::long_channel));
//   Link link(analog, options);                  // Verilated scrim_tx and scrim_rx
//   link.reset(Die::tx, 20e-9);
//   link.reset(Die::rx, 20e-9);
//   link.run_until(200e-6, [&] { return link.status().done || link.status().fail; });
//
// The receive die's outputs (status, codes, rx_word) are sampled on each rising edge of its word clock
// and of clock_local, so status shows NO_CLOCK with a dead clock wire too. A wire's codes are taken at
// each rising edge of its wire clock and hold for the next four 6 GHz periods.
class Link {
public:
    Link(Analog& analog, const LinkOptions& options);
    Link(Analog& analog, const LinkOptions& options, std::unique_ptr<TxLogic> tx, std::unique_ptr<RxLogic> rx);
    ~Link();

    double now() const { return now_; }
    const LinkOptions& options() const { return options_; }
    Analog& analog() { return analog_; }

    // Runs every event up to the time. The second form also stops at the first sampling of the receiver's
    // outputs after which done() holds, and returns whether it did.
    void run_until(double time);
    void run_for(double duration) { run_until(now_ + duration); }
    bool run_until(double time, const std::function<bool()>& done);

    // Asserts a die's reset now and releases it after the duration. Either die can be restarted alone.
    void reset(Die die, double duration);

    // Register access in the die's word-clock domain: a write is presented for one word cycle from the
    // next falling word-clock edge, in the order given. A read is combinational and happens now.
    void write_register(Die die, int address, std::uint16_t value);
    std::uint16_t read_register(Die die, int address);
    bool writes_pending(Die die) const;

    // Payload words for the transmitter, held until changed; a source, if set, is asked for each word
    // cycle's words at the TX word clock's rising edge (cycle counts from the start)
    void set_user_words(const std::array<std::uint16_t, wires>& words) { tx_inputs_.user_word = words; }
    void set_user_source(std::function<void(std::uint64_t cycle, std::array<std::uint16_t, wires>& words)> source) {
        user_source_ = std::move(source);
    }

    // Receiver outputs as last sampled, and a hook called after each sampling
    const RxOutputs& rx_outputs() const { return rx_outputs_; }
    Status status() const { return decode_status(rx_outputs_.status); }
    Status status_now();
    WireCodes codes(int wire) const;
    int boost() const { return rx_outputs_.boost; }
    void on_sample(std::function<void(Link&)> hook) { sample_hook_ = std::move(hook); }

    // Faults and sweeps from now on: a wire's line held at 0 V (-1 for none), the forwarded clock
    // stopped for good, and a wire's sampling instants moved, from its next group of four periods
    void set_dead_data_wire(int wire);
    void stop_clock() { clock_stopped_ = true; }
    void set_delay_offset(int wire, double offset);

    // Slicer of a wire at its present codes: sampling time after the launch of the bit it decides, the
    // threshold it decides on, its offset and the wire's skew
    double sampling_time(int wire, bool odd);
    double threshold(int wire, bool odd) const;
    double slicer_offset(int wire, bool odd) const { return offsets_[wire][odd]; }
    double skew(int wire) const { return skews_[wire]; }

    // Counters and records for the tests
    std::uint64_t decisions() const { return decisions_; }
    const std::vector<int>& sent_bits(int wire) const { return sent_[wire]; }       // bit n launched at n UI
    const std::vector<int>& decided_bits(int wire) const { return decided_[wire]; }  // in sampling order
    const std::vector<long>& decided_index(int wire) const { return decided_index_[wire]; }  // bit decided

private:
    struct Slicer;
    struct Wire;
    struct Event {
        double time;
        std::uint64_t order;
        int kind;
        int wire;
        bool operator>(const Event& other) const {
            return time > other.time || (time == other.time && order > other.order);
        }
    };
    enum Kind { tx_clock, wire_clock, word_clock, local_clock, reset_release };

    void start();
    void schedule(double time, int kind, int wire);
    void fire(const Event& event);
    void tx_edge(bool rising);
    void wire_edge(int wire, bool rising);
    void word_edge(bool rising);
    void settle_tx();
    void settle_rx();
    void lock(int wire);
    void sample_rx();
    void prepare(Slicer& slicer, int wire, bool odd, int delay_code);
    void push_bits(int wire, std::uint8_t word, int swing);
    void extend_aggressor(int wire, long index);
    int decide(int wire, Slicer& slicer, long period);
    double period_time(long period) const;
    double gaussian(std::mt19937_64& generator);

    Analog& analog_;
    LinkOptions options_;
    std::unique_ptr<TxLogic> tx_;
    std::unique_ptr<RxLogic> rx_;
    TxInputs tx_inputs_;
    TxOutputs tx_outputs_;
    RxInputs rx_inputs_;
    RxOutputs rx_outputs_;

    double now_ = 0;
    std::uint64_t order_ = 0;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;

    std::array<double, wires> skews_{};
    std::array<std::array<double, 2>, wires> offsets_{};
    std::mt19937_64 noise_;
    bool has_spare_ = false;
    double spare_ = 0;

    std::vector<std::unique_ptr<Wire>> wires_;
    int boost_ = -1;
    std::map<int, std::array<double, 3>> timing_;
    double crossing_ = 0;
    long tx_cycle_ = 0;
    long tx_bits_ = 0;  // bits launched so far on every wire
    std::uint64_t tx_word_cycles_ = 0;
    long word_period_ = 0;
    long local_cycle_ = 0;
    std::array<std::deque<std::pair<int, std::uint16_t>>, 2> writes_;
    std::array<bool, 2> writing_{};
    std::array<double, 2> release_at_{-1, -1};

    std::function<void(std::uint64_t, std::array<std::uint16_t, wires>&)> user_source_;
    std::function<void(Link&)> sample_hook_;
    bool clock_stopped_ = false;

    std::uint64_t decisions_ = 0;
    std::array<std::vector<int>, wires> sent_;
    std::array<std::vector<int>, wires> decided_;
    std::array<std::vector<long>, wires> decided_index_;
};

}  // namespace scrim::model
