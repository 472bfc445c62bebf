// Logic bench: both dies' RTL trained and run around the link model, every case checked
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <ctime>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <random>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "measure/options.hpp"
#include "model/analog.hpp"
#include "model/link.hpp"
#include "model/statistical_eye.hpp"

using namespace scrim::model;
namespace measure = scrim::measure;

namespace {

const char* usage = R"(usage: scrim_logic_bench --params FILE [--seed N] [--case NAME]...

Trains and runs both dies' logic around the link model, each case from a fresh reset of both
dies, with 1 mV rms noise and 1 ps rms jitter unless the case says otherwise. Prints a line
"# case NAME: pass|fail, ..." a case, "# miss: NAME: ..." for every check that failed, and then
failures = N (cases that failed) and cases = N.

  --params FILE   block parameters of the typical corner (required)
  --seed N        skew, offset, noise and jitter draws, as scrim_model's --seed [1]
  --case NAME     run only this case (repeatable): long-and-short, beyond-reach, dead-data-wire,
                  dead-clock-wire, two-eyes, rx-restart, payload, fifo-sweep, prbs31-restart,
                  prbs31-centres
)";

const std::set<std::string> flags = {"params", "seed", "case"};

const std::vector<std::string> case_names = {"long-and-short", "beyond-reach", "dead-data-wire",
                                             "dead-clock-wire", "two-eyes",     "rx-restart",
                                             "payload",        "fifo-sweep",   "prbs31-restart",
                                             "prbs31-centres"};

// Register map and status encoding of the logic
constexpr int tx_control = 0x0;
constexpr int tx_line_state = 0x3;
constexpr std::uint16_t tx_prbs31 = 0x2;
constexpr std::uint16_t tx_hold_quiet = 0x4;
constexpr std::uint16_t tx_payload_select = 0x8;
constexpr int line_quiet = 0;
constexpr int line_prbs = 1;

constexpr int rx_control = 0x00;
constexpr int min_window_register = 0x06;
constexpr std::uint16_t rx_restart_bit = 0x1;
constexpr std::uint16_t rx_prbs31 = 0x2;
constexpr std::uint16_t rx_checker_clear = 0x4;
constexpr int trim_even_field = 0;
constexpr int delay_even_field = 2;
constexpr int window_even_field = 4;
constexpr int errors_field = 6;  // the interleaved stream at the error select's reset value

constexpr int cause_timeout = 1;
constexpr int cause_dead_stream = 3;
constexpr int cause_no_window = 4;
constexpr int cause_verify = 5;
constexpr int cause_no_clock = 6;
constexpr int state_offset = 1;
constexpr int state_activity = 2;
constexpr int state_phase = 3;
constexpr int state_threshold = 4;

int wire_register(int wire, int field) { return 0x80 + 8 * wire + field; }

// Limits, all in simulated time or counts
constexpr double reset_time = 20e-9;
constexpr double train_limit = 100e-6;
constexpr double fail_limit = 200e-6;
constexpr double no_clock_limit = 1e-6;
constexpr double restart_limit = 40e-6;
constexpr long slicer_bits = 10000;
constexpr int restart_trim_tolerance = 3;
constexpr int payload_start_words = 2000;
constexpr int payload_words = 256;
constexpr int dead_wire = 5;
constexpr double aggressor_step = 4e-12;
constexpr int swept_wire = 3;
constexpr double odd_skew = 0.15;  // of a UI
constexpr int threshold_span = 32;  // the threshold step's trims, offset result -32 to +32
constexpr long eye_decisions = 1024;  // a slicer's decisions at each code of the eyes measured

// A trained code may lie this many codes from the middle of its eye. Both sweeps step one code, and
// each end of a passing run can move a code against the noise-free eye (noise, jitter and 512
// decisions against none and 1024), and the centre rounds down by half a code. A failed point inside
// an eye moves the centre by half its distance from the nearer end, up to a quarter of the eye (about
// 17 codes of a 67-code delay eye, 16 of the threshold step's 65 trims), so any split more than 4
// codes inside an eye is caught.
constexpr double centre_tolerance = 2;

std::string text(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string text(const char* pattern, ...) {
    char buffer[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(buffer, sizeof buffer, pattern, arguments);
    va_end(arguments);
    return buffer;
}

// Word checks

enum class Slip { none, lost, repeated, rotated, wrong };

const char* slip_name(Slip slip) {
    switch (slip) {
        case Slip::none: return "right";
        case Slip::lost: return "lost";
        case Slip::repeated: return "repeated";
        case Slip::rotated: return "rotated";
        default: return "wrong";
    }
}

std::uint16_t rotate(std::uint16_t word, int bits) {
    bits &= 15;
    return static_cast<std::uint16_t>((word << bits) | (word >> ((16 - bits) & 15)));
}

// A word against the one expected, the one before it and the one after it
Slip classify(std::uint16_t seen, std::uint16_t expected, std::uint16_t previous, std::uint16_t next) {
    if (seen == expected) return Slip::none;
    if (seen == previous) return Slip::repeated;
    if (seen == next) return Slip::lost;
    for (int r = 1; r < 16; ++r)
        if (rotate(expected, r) == seen) return Slip::rotated;
    return Slip::wrong;
}

// Wire in bits 15:12, count below
std::uint16_t counting_word(int wire, std::uint64_t count) {
    return static_cast<std::uint16_t>((wire << 12) | (count & 0xfff));
}

std::uint16_t fixed_word(int wire) { return static_cast<std::uint16_t>(0x9c00 + 0x0113 * wire); }

struct Tally {
    long cycles = 0;
    long invalid = 0;
    std::array<std::array<long, 5>, wires> slips{};
    std::vector<std::string> first;

    void add(int wire, Slip slip, std::uint16_t seen, std::uint16_t expected) {
        ++slips[wire][static_cast<int>(slip)];
        if (slip != Slip::none && first.size() < 6)
            first.push_back(text("wire %d word %ld %s (0x%04x, expected 0x%04x)", wire, cycles, slip_name(slip), seen,
                                 expected));
    }
    long count(Slip slip) const {
        long total = 0;
        for (const auto& wire : slips) total += wire[static_cast<int>(slip)];
        return total;
    }
    long misses() const {
        return count(Slip::lost) + count(Slip::repeated) + count(Slip::rotated) + count(Slip::wrong) + invalid;
    }
    std::string summary() const {
        if (misses() == 0) return text("%ld word cycles, none lost, repeated or rotated", cycles);
        return text("%ld word cycles: %ld words a word ahead (lost), %ld a word behind (repeated), %ld rotated, "
                    "%ld wrong, %ld cycles without rx_word_valid",
                    cycles,
                    count(Slip::lost), count(Slip::repeated), count(Slip::rotated), count(Slip::wrong), invalid);
    }
};

// Fixed words, each wire its own
void check_fixed(Tally& tally, const RxOutputs& outputs) {
    if (!outputs.rx_word_valid) ++tally.invalid;
    for (int w = 0; w < wires; ++w) {
        std::uint16_t expected = fixed_word(w);
        tally.add(w, classify(outputs.rx_word[w], expected, expected, expected), outputs.rx_word[w], expected);
    }
    ++tally.cycles;
}

// Counting words on the chosen wires, all with the same count, one more each word cycle
class CountCheck {
public:
    explicit CountCheck(std::array<bool, wires> checked) : checked_(checked) {}

    // The count that most checked wires show, or -1 when no two agree
    int majority(const RxOutputs& outputs) const {
        std::map<int, int> votes;
        for (int w = 0; w < wires; ++w)
            if (checked_[w] && (outputs.rx_word[w] >> 12) == w) ++votes[outputs.rx_word[w] & 0xfff];
        int best = -1, most = 1;
        for (auto [count, number] : votes)
            if (number > most) best = count, most = number;
        return best;
    }

    bool started() const { return count_ >= 0; }
    void start(int count) { count_ = count; }

    void check(Tally& tally, const RxOutputs& outputs) {
        if (!started()) throw std::logic_error("count check used before its start");
        if (!outputs.rx_word_valid) ++tally.invalid;
        for (int w = 0; w < wires; ++w) {
            if (!checked_[w]) continue;
            std::uint16_t expected = counting_word(w, static_cast<std::uint64_t>(count_));
            Slip slip = classify(outputs.rx_word[w], expected, counting_word(w, static_cast<std::uint64_t>(count_ - 1)),
                                 counting_word(w, static_cast<std::uint64_t>(count_ + 1)));
            tally.add(w, slip, outputs.rx_word[w], expected);
        }
        ++tally.cycles;
        count_ = (count_ + 1) & 0xfff;
    }

    void set_checked(int wire, bool checked) { checked_[wire] = checked; }

private:
    std::array<bool, wires> checked_;
    int count_ = -1;
};

// One wire's rx_word against the decisions the model made on it. Without a slip in the FIFO or the
// aligner, its words are consecutive 16-bit windows of the decision stream (oldest in bit 0), whatever
// the decisions were, so this holds with the slicer outside its eye.
class StreamCheck {
public:
    static std::uint16_t window(const std::vector<int>& bits, long first) {
        std::uint16_t word = 0;
        for (int k = 0; k < 16; ++k) word |= static_cast<std::uint16_t>((bits[first + k] & 1) << k);
        return word;
    }

    // Finds the one offset at which the last words seen follow each other in the stream
    bool lock(const std::vector<int>& bits, const std::deque<std::uint16_t>& recent, long search, std::string& why) {
        long count = static_cast<long>(recent.size());
        long size = static_cast<long>(bits.size());
        long last = size - 16 * count;
        std::vector<long> found;
        for (long s = std::max(0L, last - search); s <= last; ++s) {
            bool all = true;
            for (long j = 0; j < count && all; ++j) all = window(bits, s + 16 * j) == recent[j];
            if (all) found.push_back(s);
        }
        if (found.size() != 1) {
            why = text("%zu offsets in the last %ld decisions match the last %ld words", found.size(), search, count);
            return false;
        }
        next_ = found[0] + 16 * count;
        locked_ = true;
        return true;
    }

    bool locked() const { return locked_; }

    Slip check(const std::vector<int>& bits, std::uint16_t seen) {
        if (!locked_) throw std::logic_error("stream check used before its lock");
        long size = static_cast<long>(bits.size());
        if (next_ + 32 > size) throw std::runtime_error("a received word is ahead of the decisions the model made");
        ++words_;
        Slip slip = Slip::wrong;
        if (window(bits, next_) == seen) {
            slip = Slip::none;
            next_ += 16;
        } else if (window(bits, next_ + 16) == seen) {
            slip = Slip::lost;
            next_ += 32;
        } else if (window(bits, next_ - 16) == seen) {
            slip = Slip::repeated;
        } else {
            next_ += 16;
        }
        if (slip != Slip::none) ++slips_;
        return slip;
    }

    long words() const { return words_; }
    long slips() const { return slips_; }

private:
    bool locked_ = false;
    long next_ = 0;
    long words_ = 0;
    long slips_ = 0;
};

// Known answers for the checks above. A fault here stops the bench before any case runs.
void test_checks() {
    std::vector<std::string> faults;
    auto expect = [&](bool condition, const char* what) {
        if (!condition) faults.push_back(what);
    };

    expect(classify(0x1234, 0x1234, 0x1233, 0x1235) == Slip::none, "classify: right word");
    expect(classify(0x1233, 0x1234, 0x1233, 0x1235) == Slip::repeated, "classify: repeated word");
    expect(classify(0x1235, 0x1234, 0x1233, 0x1235) == Slip::lost, "classify: lost word");
    expect(classify(rotate(0x1234, 3), 0x1234, 0x1233, 0x1235) == Slip::rotated, "classify: rotated word");
    expect(classify(0xdead, 0x1234, 0x1233, 0x1235) == Slip::wrong, "classify: wrong word");
    expect(rotate(0x8001, 1) == 0x0003 && rotate(0x0003, 15) == 0x8001, "rotate");

    // Fixed words must be told apart from every rotation of themselves and of each other.
    std::set<std::uint16_t> rotations;
    for (int w = 0; w < wires; ++w)
        for (int r = 0; r < 16; ++r) rotations.insert(rotate(fixed_word(w), r));
    expect(rotations.size() == 16 * wires, "fixed words: a rotation repeats");

    // Counting words with a lost word on wire 3, a repeated one on wire 7 and a rotated one on wire 2
    std::array<bool, wires> all;
    all.fill(true);
    CountCheck counting(all);
    Tally tally;
    for (int cycle = 0; cycle < 20; ++cycle) {
        RxOutputs outputs;
        outputs.rx_word_valid = cycle != 12;
        for (int w = 0; w < wires; ++w) {
            int count = 100 + cycle;
            if (w == 3 && cycle >= 10) ++count;
            if (w == 7 && cycle >= 5) --count;
            outputs.rx_word[w] = counting_word(w, static_cast<std::uint64_t>(count));
            if (w == 2 && cycle == 8) outputs.rx_word[w] = rotate(outputs.rx_word[w], 5);
        }
        if (!counting.started()) counting.start(counting.majority(outputs));
        counting.check(tally, outputs);
    }
    expect(tally.slips[3][static_cast<int>(Slip::lost)] == 10, "count check: lost words on wire 3");
    expect(tally.slips[7][static_cast<int>(Slip::repeated)] == 15, "count check: repeated words on wire 7");
    expect(tally.slips[2][static_cast<int>(Slip::rotated)] == 1, "count check: rotated word on wire 2");
    expect(tally.invalid == 1, "count check: a word without rx_word_valid");
    expect(tally.misses() == 27, "count check: misses on wires left alone");
    Tally clean;
    CountCheck again(all);
    for (int cycle = 0; cycle < 20; ++cycle) {
        RxOutputs outputs;
        outputs.rx_word_valid = true;
        for (int w = 0; w < wires; ++w) outputs.rx_word[w] = counting_word(w, 4090 + cycle);
        if (!again.started()) again.start(again.majority(outputs));
        again.check(clean, outputs);
    }
    expect(clean.misses() == 0, "count check: a clean sequence through the wrap of the count");

    // A decision stream, its words at offset 5, one word left out and one read twice
    std::mt19937 generator(7);
    std::vector<int> bits(4000);
    for (int& bit : bits) bit = static_cast<int>(generator() & 1);
    std::vector<std::uint16_t> words;
    for (long s = 5; s + 16 <= 3000; s += 16) words.push_back(StreamCheck::window(bits, s));
    std::deque<std::uint16_t> recent(words.begin(), words.begin() + 8);
    StreamCheck stream;
    std::string why;
    bool locked = stream.lock(std::vector<int>(bits.begin(), bits.begin() + 5 + 16 * 8 + 40), recent, 1000, why);
    expect(locked, "stream check: lock");
    std::vector<std::uint16_t> received;
    for (std::size_t k = 8; k < 150; ++k) {
        if (k != 40) received.push_back(words[k]);
        if (k == 90) received.push_back(words[k]);
    }
    long lost = 0, repeated = 0;
    for (std::size_t k = 0; k < received.size() && locked; ++k) {
        Slip slip = stream.check(bits, received[k]);
        lost += slip == Slip::lost;
        repeated += slip == Slip::repeated;
    }
    expect(lost == 1 && repeated == 1 && stream.slips() == 2, "stream check: one lost and one repeated word");
    StreamCheck unlocked;
    std::deque<std::uint16_t> garbled{0x1234, 0x5678, 0x9abc, 0xdef0};
    expect(!unlocked.lock(bits, garbled, 2000, why), "stream check: lock on words not in the stream");

    if (!faults.empty()) {
        std::string all_faults;
        for (const auto& fault : faults) all_faults += "\n  " + fault;
        throw std::runtime_error("the bench's own checks fail their known answers:" + all_faults);
    }
}

// Cases

// A case's results and its present link, kept here so that a case that stops can say where
struct Outcome {
    explicit Outcome(std::string case_name) : name(std::move(case_name)) {}

    std::string name;
    std::vector<std::string> figures;
    std::vector<std::string> misses;
    double link_time = 0;
    std::unique_ptr<Link> link;

    void miss(const std::string& what) { misses.push_back(what); }
    void figure(const std::string& what) { figures.push_back(what); }
    bool passed() const { return misses.empty(); }

    Link& open(Analog& analog, const LinkOptions& options) {
        close();
        link = std::make_unique<Link>(analog, options);
        return *link;
    }
    void close() {
        if (link) link_time += link->now();
        link.reset();
    }
};

struct Context {
    Parameters parameters;
    LinkOptions base;
    double aggressor_phase = 0;
    std::map<ChannelName, std::unique_ptr<Analog>> analogs;

    Analog& analog(ChannelName channel) {
        auto found = analogs.find(channel);
        if (found == analogs.end())
            found = analogs.emplace(channel, std::make_unique<Analog>(parameters, package_channel(channel))).first;
        return *found->second;
    }

    LinkOptions options(ChannelName channel) const {
        LinkOptions options = base;
        if (channel == ChannelName::long_channel) options.aggressor_phase = aggressor_phase;
        return options;
    }
};

// Status as sampled, kept over a run
struct Watch {
    bool done_seen = false;
    int highest_state = 0;

    void attach(Link& link) {
        link.on_sample([this](Link& l) {
            Status s = l.status();
            done_seen = done_seen || s.done;
            highest_state = std::max(highest_state, s.state);
        });
    }
    void clear() { *this = Watch{}; }
};

std::string status_text(const Status& s) {
    std::string what = s.done && !s.fail ? "done" : s.fail ? "fail" : "neither done nor fail";
    return what + ", cause " + cause_name(s.cause) + ", state " + std::to_string(s.state) + " (" + state_name(s.state) +
           ")";
}

bool ended(const Status& s) { return s.done || s.fail; }
bool trained(const Status& s) { return s.done && !s.fail; }

// A link whose receiver is held in reset until its registers have taken their reset values on the first
// word-clock edges
std::unique_ptr<Link> reset_probe(Analog& analog, const LinkOptions& options) {
    auto link = std::make_unique<Link>(analog, options);
    link->reset(Die::rx, 1e-6);
    link->run_until(5 * reset_time);
    return link;
}

// Both dies from reset until done or fail, returning the time from reset release
double train(Link& link, double limit) {
    link.reset(Die::tx, reset_time);
    link.reset(Die::rx, reset_time);
    double released = link.now() + reset_time;
    link.run_until(released + limit, [&link] { return ended(link.status()); });
    return link.now() - released;
}

bool run_until_status(Link& link, double limit, const std::function<bool(const Status&)>& condition) {
    return link.run_until(link.now() + limit, [&] { return condition(link.status()); });
}

// Runs to the middle of the next receiver word cycle, so that exactly one rising word-clock edge has been
// sampled since the last call. The word clock rises every 16 UI from the clock crossing plus insertion.
void next_word(Link& link) {
    Analog& analog = link.analog();
    double period = 16 * analog.ui();
    double first = analog.clock_crossing() + analog.parameters().clock_insertion;
    double target = first + (std::floor((link.now() - first) / period - 0.5) + 1.5) * period;
    if (target < link.now() + 0.25 * period) target += period;
    link.run_until(target);
}

void write_through(Link& link, Die die, int address, std::uint16_t value) {
    link.write_register(die, address, value);
    for (int k = 0; link.writes_pending(die); ++k) {
        if (k > 200) throw std::runtime_error(text("a register write to 0x%02x was not taken", address));
        next_word(link);
    }
}

std::uint16_t trim_code(int trim) {
    return static_cast<std::uint16_t>(trim < 0 ? 0x40 | -trim : trim);
}

void strap(Link& link, const std::array<WireCodes, wires>& codes) {
    for (int w = 0; w < wires; ++w) {
        link.write_register(Die::rx, wire_register(w, trim_even_field), trim_code(codes[w].trim_even));
        link.write_register(Die::rx, wire_register(w, trim_even_field + 1), trim_code(codes[w].trim_odd));
        link.write_register(Die::rx, wire_register(w, delay_even_field), static_cast<std::uint16_t>(codes[w].delay_even));
        link.write_register(Die::rx, wire_register(w, delay_even_field + 1), static_cast<std::uint16_t>(codes[w].delay_odd));
    }
    for (int k = 0; link.writes_pending(Die::rx); ++k) {
        if (k > 1000) throw std::runtime_error("the strap writes were not taken");
        next_word(link);
    }
}

std::array<WireCodes, wires> all_codes(const Link& link) {
    std::array<WireCodes, wires> codes;
    for (int w = 0; w < wires; ++w) codes[w] = link.codes(w);
    return codes;
}

bool same_codes(const WireCodes& a, const WireCodes& b) {
    return a.delay_even == b.delay_even && a.delay_odd == b.delay_odd && a.trim_even == b.trim_even &&
           a.trim_odd == b.trim_odd;
}

const char* slicer_name(int odd) { return odd ? "odd" : "even"; }

// Decisions of each slicer against the bits sent, from a record position (even) of each wire on.
// The link records each slot's odd decision, made a UI earlier, ahead of its even one, so even
// record positions hold the odd slicer.
struct DecisionCount {
    std::array<std::array<long, 2>, wires> decisions{};
    std::array<std::array<long, 2>, wires> errors{};
    std::array<long, wires> slips{};  // neighbouring decisions not on neighbouring bits
};

std::array<std::size_t, wires> record_positions(const Link& link) {
    std::array<std::size_t, wires> positions;
    for (int w = 0; w < wires; ++w) positions[w] = link.decided_bits(w).size() & ~std::size_t{1};
    return positions;
}

DecisionCount count_decisions(const Link& link, const std::array<std::size_t, wires>& from) {
    DecisionCount count;
    for (int w = 0; w < wires; ++w) {
        const auto& sent = link.sent_bits(w);
        const auto& decided = link.decided_bits(w);
        const auto& index = link.decided_index(w);
        for (std::size_t k = from[w]; k < decided.size(); ++k) {
            int odd = static_cast<int>((k & 1) == 0);
            long bit = index[k];
            if (bit < 0 || bit >= static_cast<long>(sent.size()) || sent[static_cast<std::size_t>(bit)] < 0)
                throw std::runtime_error(text("wire %d decided bit %ld, which was never sent", w, bit));
            ++count.decisions[w][odd];
            count.errors[w][odd] += decided[k] != sent[static_cast<std::size_t>(bit)];
            if (k > from[w] && index[k] != index[k - 1] + 1) ++count.slips[w];
        }
    }
    return count;
}

// Case 1
void long_and_short(Context& context, Outcome& outcome) {
    for (ChannelName channel : {ChannelName::long_channel, ChannelName::short_channel}) {
        std::string name = name_of(channel);
        LinkOptions options = context.options(channel);
        Link& link = outcome.open(context.analog(channel), options);
        double time = train(link, train_limit);
        Status status = link.status();
        if (!trained(status) || time > train_limit) {
            outcome.miss(text("%s: %s at %.2f us after reset release", name.c_str(), status_text(status).c_str(),
                              time * 1e6));
            continue;
        }
        outcome.figure(text("%s done in %.2f us", name.c_str(), time * 1e6));

        // Trims inside their range, codes inside the windows the receiver reports
        std::array<WireCodes, wires> codes = all_codes(link);
        int worst_trim = 0;
        for (int w = 0; w < wires; ++w) {
            for (int odd = 0; odd < 2; ++odd) {
                int trim = odd ? codes[w].trim_odd : codes[w].trim_even;
                int delay = odd ? codes[w].delay_odd : codes[w].delay_even;
                worst_trim = std::max(worst_trim, std::abs(trim));
                if (std::abs(trim) >= trim_limit)
                    outcome.miss(text("%s: wire %d %s trim %d at the end of its range", name.c_str(), w,
                                      slicer_name(odd), trim));
                int window = link.read_register(Die::rx, wire_register(w, window_even_field + odd));
                int first = window & 0x7f, last = (window >> 7) & 0x7f;
                if (delay < first || delay > last)
                    outcome.miss(text("%s: wire %d %s delay %d outside its reported window %d to %d", name.c_str(), w,
                                      slicer_name(odd), delay, first, last));
            }
        }
        outcome.figure(text("%s largest trim %d", name.c_str(), worst_trim));

        // The same link with noise and jitter off, its codes strapped to the trained ones once it stops
        LinkOptions quiet = options;
        quiet.noise_rms = 0;
        quiet.jitter_rms = 0;
        quiet.record = true;
        Link& check = outcome.open(context.analog(channel), quiet);
        train(check, fail_limit);
        if (!ended(check.status())) {
            outcome.miss(name + ": the link without noise did not stop training, so no codes could be strapped");
            continue;
        }
        strap(check, codes);
        check.run_for(200e-9);
        for (int w = 0; w < wires; ++w)
            if (!same_codes(check.codes(w), codes[w]))
                outcome.miss(text("%s: wire %d did not take its strapped codes", name.c_str(), w));
        int line = check.read_register(Die::tx, tx_line_state);
        if (line != line_prbs) outcome.miss(text("%s: the TX line state is %d, not PRBS", name.c_str(), line));

        auto from = record_positions(check);
        check.run_for(static_cast<double>(slicer_bits + 2000) * 2 * check.analog().ui());
        DecisionCount count = count_decisions(check, from);
        long fewest = count.decisions[0][0], errors = 0;
        for (int w = 0; w < wires; ++w)
            for (int odd = 0; odd < 2; ++odd) {
                fewest = std::min(fewest, count.decisions[w][odd]);
                errors += count.errors[w][odd];
                if (count.errors[w][odd] > 0)
                    outcome.miss(text("%s: wire %d %s slicer at delay %d trim %d made %ld errors in %ld decisions "
                                      "without noise",
                                      name.c_str(), w, slicer_name(odd), odd ? codes[w].delay_odd : codes[w].delay_even,
                                      odd ? codes[w].trim_odd : codes[w].trim_even, count.errors[w][odd],
                                      count.decisions[w][odd]));
            }
        if (fewest < slicer_bits)
            outcome.miss(text("%s: only %ld decisions on a slicer without noise", name.c_str(), fewest));
        outcome.figure(text("%s %ld errors without noise, at least %ld bits a slicer", name.c_str(), errors, fewest));
    }
}

// Case 2
void beyond_reach(Context& context, Outcome& outcome) {
    Link& link = outcome.open(context.analog(ChannelName::beyond), context.options(ChannelName::beyond));
    Watch watch;
    watch.attach(link);
    double time = train(link, fail_limit);
    Status status = link.status();
    link.run_for(10e-6);
    bool cause_ok = status.cause == cause_no_window || status.cause == cause_dead_stream || status.cause == cause_verify;
    if (!status.fail || !cause_ok)
        outcome.miss(text("ended %s at %.2f us after reset release", status_text(status).c_str(), time * 1e6));
    if (watch.done_seen && !status.done) outcome.miss("status showed done before it failed");
    if (status.fail && !link.status().fail) outcome.miss("fail did not hold, now " + status_text(link.status()));
    outcome.figure(text("%s at %.2f us", status_text(status).c_str(), time * 1e6));
}

// Case 3, on the short channel and on the long one with the aggressor at every phase, since its crosstalk
// alone can toggle the slicers of a dead line
void dead_data_wire(Context& context, Outcome& outcome) {
    std::vector<std::pair<ChannelName, double>> runs = {{ChannelName::short_channel, 0.0}};
    for (int step = 0; step * aggressor_step < context.parameters.ui; ++step)
        runs.emplace_back(ChannelName::long_channel, step * aggressor_step);

    int dead_stream = 0;
    std::string other;
    for (auto [channel, phase] : runs) {
        std::string name = name_of(channel);
        if (channel == ChannelName::long_channel) name += text(" at aggressor phase %.0f ps", phase * 1e12);
        LinkOptions options = context.options(channel);
        options.aggressor_phase = phase;
        options.dead_data_wire = dead_wire;
        Link& link = outcome.open(context.analog(channel), options);
        Watch watch;
        watch.attach(link);
        double time = train(link, train_limit);
        Status status = link.status();
        if (status.fail && status.cause == cause_dead_stream) {
            ++dead_stream;
        } else {
            outcome.miss(text("%s: ended %s at %.2f us after reset release", name.c_str(), status_text(status).c_str(),
                              time * 1e6));
            other += (other.empty() ? "" : ", ") + name + " " + cause_name(status.cause);
        }
        if (watch.done_seen && !status.done) outcome.miss(name + ": status showed done before it failed");

        // The status has no wire field, but after the phase step the windows show the short ones.
        if (status.state >= state_phase) {
            int shortest = link.read_register(Die::rx, min_window_register);
            std::string short_wires;
            for (int w = 0; w < wires; ++w) {
                int length = delay_codes;
                for (int odd = 0; odd < 2; ++odd) {
                    int window = link.read_register(Die::rx, wire_register(w, window_even_field + odd));
                    int first = window & 0x7f, last = (window >> 7) & 0x7f;
                    length = std::min(length, window == 0 ? 0 : last - first + 1);
                }
                if (length < shortest) short_wires += (short_wires.empty() ? "" : " ") + std::to_string(w);
            }
            outcome.figure(name + ": windows shorter than min_window on wires " +
                           (short_wires.empty() ? "none" : short_wires));
        }
    }
    outcome.figure(text("wire %d dead, DEAD_STREAM in %d of %zu runs (short channel, long channel at aggressor "
                        "phases 0 to %.0f ps)",
                        dead_wire, dead_stream, runs.size(), runs.back().second * 1e12));
    if (!other.empty()) outcome.figure("other causes: " + other);
    outcome.figure("the status register names no wire");
}

// Case 4
void dead_clock_wire(Context& context, Outcome& outcome) {
    auto no_clock = [](const Status& s) { return s.fail && s.cause == cause_no_clock; };

    // Dead from reset
    {
        LinkOptions options = context.options(ChannelName::long_channel);
        options.dead_clock = true;
        Link& link = outcome.open(context.analog(ChannelName::long_channel), options);
        Watch watch;
        watch.attach(link);
        link.reset(Die::tx, reset_time);
        link.reset(Die::rx, reset_time);
        double released = link.now() + reset_time;
        bool seen = link.run_until(released + 2 * no_clock_limit, [&] { return no_clock(link.status()); });
        double time = link.now() - released;
        if (!seen || time > no_clock_limit)
            outcome.miss(text("clock dead from reset: %s at %.3f us after reset release",
                              status_text(link.status()).c_str(), time * 1e6));
        link.run_for(5e-6);
        if (!no_clock(link.status())) outcome.miss("clock dead from reset: NO_CLOCK did not hold, now " +
                                                   status_text(link.status()));
        if (watch.done_seen) outcome.miss("clock dead from reset: status showed done");
        outcome.figure(text("NO_CLOCK %.3f us after reset release", time * 1e6));
    }

    // Stopped in the phase step
    {
        Link& link = outcome.open(context.analog(ChannelName::long_channel), context.options(ChannelName::long_channel));
        link.reset(Die::tx, reset_time);
        link.reset(Die::rx, reset_time);
        bool phase = link.run_until(link.now() + reset_time + train_limit,
                                    [&] { return link.status().state == state_phase || link.status().fail; });
        if (!phase || link.status().fail) {
            outcome.miss("clock stopped in training: the phase step was not reached, " + status_text(link.status()));
            return;
        }
        link.stop_clock();
        double stopped = link.now();
        bool seen = link.run_until(stopped + 2 * no_clock_limit, [&] { return no_clock(link.status()); });
        double time = link.now() - stopped;
        if (!seen || time > no_clock_limit)
            outcome.miss(text("clock stopped in the phase step: %s at %.3f us after the stop",
                              status_text(link.status()).c_str(), time * 1e6));
        link.run_for(5e-6);
        if (!no_clock(link.status()))
            outcome.miss("clock stopped in the phase step: NO_CLOCK did not hold, now " + status_text(link.status()));
        outcome.figure(text("NO_CLOCK %.3f us after a stop in the phase step", time * 1e6));
    }
}

// Middle of the noise-free eye of the data pulse alone, after the launch of the bit decided
double eye_middle(Analog& analog, int boost) {
    StatisticalEye eye(analog.data(boost), analog.packet(), analog.offset(boost), nullptr, 0, analog.ui(),
                       EyeSettings{});
    double peak = eye.peak_time();
    double step = 0.25e-12;
    if (!(eye.worst_height(peak) > 0)) throw std::runtime_error("the data pulse alone leaves no open eye");
    double left = peak, right = peak;
    while (eye.worst_height(left - step) > 0 && peak - left < analog.ui()) left -= step;
    while (eye.worst_height(right + step) > 0 && right - peak < analog.ui()) right += step;
    return 0.5 * (left + right);
}

// Case 5
void two_eyes(Context& context, Outcome& outcome) {
    Analog& analog = context.analog(ChannelName::long_channel);
    const Parameters& p = context.parameters;
    double ui = p.ui;
    LinkOptions options = context.options(ChannelName::long_channel);

    // Every odd-numbered wire gets its even slicer's eye at code 10 or 4, the next one a UI later, and an
    // odd clock later than the even one by odd_skew. With the clocks near half a period apart the two
    // slicers' gaps between eyes nearly line up, and a phase step that took a code as common where either
    // slicer passes still saw the eyes apart on some seeds. The skew lays the odd slicer's open codes
    // across the even slicer's gap, so such a step sees one run over the whole sweep.
    std::array<int, wires> first_code;
    first_code.fill(-1);
    int shifted = 0;
    double smallest = ui, largest = 0;
    {
        std::unique_ptr<Link> probe_link = reset_probe(analog, options);
        Link& probe = *probe_link;
        double middle = eye_middle(analog, probe.boost());
        for (int w = 1; w < wires; w += 2) {
            int code = (w % 4 == 1) ? 10 : 4;
            int reset_code = probe.codes(w).delay_even;
            double at_code = probe.sampling_time(w, false) + p.delay_even[code] - p.delay_even[reset_code];
            double offset = std::fmod(middle - at_code, ui);
            if (offset < 0) offset += ui;
            options.delay_offset[w] = offset;
            options.odd_delay_offset[w] = odd_skew * ui;
            smallest = std::min(smallest, offset);
            largest = std::max(largest, offset);
            first_code[w] = code;
            if (p.delay_even[delay_codes - 1] - p.delay_even[code] < ui)
                outcome.miss(text("wire %d: the sweep reaches %.1f ps past code %d, less than a UI, so it holds one "
                                  "eye",
                                  w, (p.delay_even[delay_codes - 1] - p.delay_even[code]) * 1e12, code));
            ++shifted;
        }
    }
    auto next_eye = [&](int code) {
        int next = code;
        while (next < delay_codes - 1 && p.delay_even[next] - p.delay_even[code] < ui) ++next;
        return next;
    };
    outcome.figure(text("%d wires moved %.1f to %.1f ps to put an eye at code 4 or 10 and the next near code %d or %d, "
                        "their odd clocks %.1f ps later still",
                        shifted, smallest * 1e12, largest * 1e12, next_eye(4), next_eye(10), odd_skew * ui * 1e12));

    options.record = true;
    Link& link = outcome.open(analog, options);
    double time = train(link, train_limit);
    Status status = link.status();
    if (!trained(status) || time > train_limit) {
        outcome.miss(text("%s at %.2f us after reset release", status_text(status).c_str(), time * 1e6));
        return;
    }
    outcome.figure(text("done in %.2f us", time * 1e6));

    // Odd slicer one UI after the even one, within a third of a UI
    link.run_for(100e-9);
    double worst = 0;
    int in_second = 0;
    int shortest_shared = delay_codes;
    int min_window = link.read_register(Die::rx, min_window_register);
    for (int w = 0; w < wires; ++w) {
        const auto& index = link.decided_index(w);
        std::size_t n = index.size() & ~std::size_t{1};
        long bits_apart = index[n - 1] - index[n - 2];
        double apart = static_cast<double>(bits_apart) * ui + link.sampling_time(w, true) - link.sampling_time(w, false);
        worst = std::max(worst, std::fabs(apart - ui));
        if (std::fabs(apart - ui) > ui / 3)
            outcome.miss(text("wire %d: odd slicer samples %.1f ps after the even one (delays %d and %d)", w,
                              apart * 1e12, link.codes(w).delay_even, link.codes(w).delay_odd));
        if (first_code[w] >= 0 && 2 * link.codes(w).delay_even > first_code[w] + next_eye(first_code[w])) ++in_second;

        // Both slicers' windows hold the common run
        int first[2], last[2];
        for (int odd = 0; odd < 2; ++odd) {
            int window = link.read_register(Die::rx, wire_register(w, window_even_field + odd));
            first[odd] = window & 0x7f;
            last[odd] = (window >> 7) & 0x7f;
        }
        int shared = std::max(std::min(last[0], last[1]) - std::max(first[0], first[1]) + 1, 0);
        shortest_shared = std::min(shortest_shared, shared);
        if (shared < min_window)
            outcome.miss(text("wire %d: the even window %d to %d and the odd window %d to %d share %d codes, fewer "
                              "than min_window",
                              w, first[0], last[0], first[1], last[1], shared));
    }
    outcome.figure(text("odd slicers %.1f ps at most from one UI after the even ones", worst * 1e12));
    outcome.figure(text("%d of %d shifted wires trained beyond their first eye", in_second, shifted));
    outcome.figure(text("even and odd windows share %d codes or more", shortest_shared));

    // Interleaved stream, noise left on
    auto from = record_positions(link);
    link.run_for(static_cast<double>(slicer_bits + 2000) * 2 * ui);
    DecisionCount count = count_decisions(link, from);
    long errors = 0, slips = 0, fewest = count.decisions[0][0] + count.decisions[0][1];
    for (int w = 0; w < wires; ++w) {
        long wire_errors = count.errors[w][0] + count.errors[w][1];
        errors += wire_errors;
        slips += count.slips[w];
        fewest = std::min(fewest, count.decisions[w][0] + count.decisions[w][1]);
        if (wire_errors > 0 || count.slips[w] > 0)
            outcome.miss(text("wire %d: %ld errors and %ld breaks in %ld interleaved bits", w, wire_errors,
                              count.slips[w], count.decisions[w][0] + count.decisions[w][1]));
    }
    if (fewest < 2 * slicer_bits) outcome.miss(text("only %ld interleaved bits on a wire", fewest));
    outcome.figure(text("%ld errors and %ld breaks in at least %ld interleaved bits a wire", errors, slips, fewest));
}

// Case 6
void rx_restart(Context& context, Outcome& outcome) {
    Link& link = outcome.open(context.analog(ChannelName::long_channel), context.options(ChannelName::long_channel));
    Watch watch;
    watch.attach(link);
    double time = train(link, train_limit);
    if (!trained(link.status())) {
        outcome.miss(text("first training: %s at %.2f us", status_text(link.status()).c_str(), time * 1e6));
        return;
    }
    std::array<WireCodes, wires> first = all_codes(link);

    auto compare_trims = [&](const std::string& how) {
        int worst = 0;
        for (int w = 0; w < wires; ++w) {
            WireCodes now = link.codes(w);
            int even = std::abs(now.trim_even - first[w].trim_even);
            int odd = std::abs(now.trim_odd - first[w].trim_odd);
            worst = std::max({worst, even, odd});
            if (even > restart_trim_tolerance)
                outcome.miss(text("%s: wire %d even trim %d, first training %d", how.c_str(), w, now.trim_even,
                                  first[w].trim_even));
            if (odd > restart_trim_tolerance)
                outcome.miss(text("%s: wire %d odd trim %d, first training %d", how.c_str(), w, now.trim_odd,
                                  first[w].trim_odd));
        }
        return worst;
    };

    // Hold quiet, restart, release in state 2, by the restart bit and then by the die's reset
    for (int by_reset = 0; by_reset < 2; ++by_reset) {
        std::string how = by_reset ? "reset of the RX die" : "restart bit";
        write_through(link, Die::tx, tx_control, tx_hold_quiet);
        for (int k = 0; k < 8; ++k) next_word(link);
        int line = link.read_register(Die::tx, tx_line_state);
        if (line != line_quiet) outcome.miss(text("%s: hold quiet left the TX line state at %d", how.c_str(), line));

        double started = link.now();
        if (by_reset)
            link.reset(Die::rx, reset_time);
        else
            link.write_register(Die::rx, rx_control, rx_restart_bit);
        bool restarted = run_until_status(link, 1e-6, [](const Status& s) { return s.state <= state_offset && !ended(s); });
        bool offset_done =
            restarted && run_until_status(link, restart_limit, [](const Status& s) { return s.state >= state_activity || s.fail; });
        if (!offset_done || link.status().fail) {
            outcome.miss(text("%s with the TX quiet: %s, %.2f us after the restart", how.c_str(),
                              status_text(link.status()).c_str(), (link.now() - started) * 1e6));
            break;
        }
        line = link.read_register(Die::tx, tx_line_state);
        if (line != line_quiet)
            outcome.miss(text("%s: the TX line state was %d when the offset step ended", how.c_str(), line));
        write_through(link, Die::tx, tx_control, 0);
        run_until_status(link, train_limit, ended);
        Status status = link.status();
        double taken = link.now() - started;
        if (!trained(status)) {
            outcome.miss(text("%s procedure: %s at %.2f us", how.c_str(), status_text(status).c_str(), taken * 1e6));
            break;
        }
        int worst = compare_trims(how);
        outcome.figure(text("%s procedure done in %.2f us, trims within %d codes", how.c_str(), taken * 1e6, worst));
    }

    // Restart on live PRBS, where the quiet check must never pass
    if (trained(link.status())) {
        int line = link.read_register(Die::tx, tx_line_state);
        if (line != line_prbs) outcome.miss(text("the TX line state is %d, not PRBS, before the live restart", line));
        double started = link.now();
        link.write_register(Die::rx, rx_control, rx_restart_bit);
        bool restarted = run_until_status(link, 1e-6, [](const Status& s) { return s.state <= state_offset && !ended(s); });
        watch.clear();
        bool stopped = restarted && run_until_status(link, restart_limit, ended);
        Status status = link.status();
        double taken = link.now() - started;
        if (!stopped || !status.fail || status.cause != cause_timeout || status.state != state_offset)
            outcome.miss(text("restart on live PRBS: %s at %.2f us", status_text(status).c_str(), taken * 1e6));
        if (watch.highest_state > state_offset)
            outcome.miss(text("restart on live PRBS: the offset step ended, state %d seen", watch.highest_state));
        outcome.figure(text("live restart %s at %.2f us", status_text(status).c_str(), taken * 1e6));
    }
}

// Trains, sets payload select and waits for rx_word_valid
bool start_payload(Link& link, Outcome& outcome) {
    double time = train(link, train_limit);
    if (!trained(link.status())) {
        outcome.miss(text("training: %s at %.2f us", status_text(link.status()).c_str(), time * 1e6));
        return false;
    }
    outcome.figure(text("done in %.2f us", time * 1e6));
    link.write_register(Die::tx, tx_control, tx_payload_select);
    for (int k = 0; k < payload_start_words; ++k) {
        next_word(link);
        if (link.rx_outputs().rx_word_valid) return true;
    }
    outcome.miss(text("no rx_word_valid within %d words of payload select, %s", payload_start_words,
                      status_text(link.status()).c_str()));
    return false;
}

void add_tally(Outcome& outcome, const std::string& what, const Tally& tally) {
    outcome.figure(what + " " + tally.summary());
    if (tally.misses() == 0) return;
    outcome.miss(what + ": " + tally.summary());
    for (const auto& line : tally.first) outcome.miss(what + ": " + line);
}

// Case 7
void payload(Context& context, Outcome& outcome) {
    Link& link = outcome.open(context.analog(ChannelName::long_channel), context.options(ChannelName::long_channel));
    std::array<std::uint16_t, wires> fixed;
    for (int w = 0; w < wires; ++w) fixed[w] = fixed_word(w);
    link.set_user_words(fixed);
    if (!start_payload(link, outcome)) return;

    Tally fixed_tally;
    for (int k = 0; k < payload_words; ++k) {
        check_fixed(fixed_tally, link.rx_outputs());
        next_word(link);
    }
    add_tally(outcome, "fixed words", fixed_tally);

    // Counting from the next TX word on, which the receiver shows a few words later on every wire at once
    std::uint64_t switched = 0;
    bool counting = false;
    link.set_user_source([&](std::uint64_t cycle, std::array<std::uint16_t, wires>& words) {
        if (!counting) switched = cycle, counting = true;
        for (int w = 0; w < wires; ++w) words[w] = counting_word(w, cycle - switched);
    });
    std::array<bool, wires> all;
    all.fill(true);
    CountCheck check(all);
    for (int k = 0; k < 64 && !check.started(); ++k) {
        next_word(link);
        bool changed = false;
        for (int w = 0; w < wires; ++w) changed = changed || link.rx_outputs().rx_word[w] != fixed[w];
        if (changed) check.start(check.majority(link.rx_outputs()));
    }
    Tally count_tally;
    if (!check.started()) {
        outcome.miss("the counting words never arrived");
    } else {
        for (int k = 0; k < 2 * payload_words; ++k) {
            check.check(count_tally, link.rx_outputs());
            next_word(link);
        }
        add_tally(outcome, "counting words", count_tally);
    }
}

// Case 8
void fifo_sweep(Context& context, Outcome& outcome) {
    LinkOptions options = context.options(ChannelName::long_channel);
    options.record = true;
    Link& link = outcome.open(context.analog(ChannelName::long_channel), options);
    link.set_user_source([](std::uint64_t cycle, std::array<std::uint16_t, wires>& words) {
        for (int w = 0; w < wires; ++w) words[w] = counting_word(w, cycle);
    });
    if (!start_payload(link, outcome)) return;

    std::array<bool, wires> all;
    all.fill(true);
    CountCheck check(all);
    for (int k = 0; k < 8; ++k) next_word(link);
    int count = check.majority(link.rx_outputs());
    if (count < 0) {
        outcome.miss("no counting words after payload select");
        return;
    }
    check.start(count);

    // Lock the swept wire's words onto its decisions
    Tally before, during, after;
    std::deque<std::uint16_t> recent;
    for (int k = 0; k < 16; ++k) {
        check.check(before, link.rx_outputs());
        recent.push_back(link.rx_outputs().rx_word[swept_wire]);
        if (recent.size() > 8) recent.pop_front();
        next_word(link);
    }
    StreamCheck stream;
    std::string why;
    if (!stream.lock(link.decided_bits(swept_wire), recent, 4096, why)) {
        outcome.miss(text("wire %d: its words were not found in its decisions, ", swept_wire) + why);
        return;
    }

    // Both delays a code a step, a step every 4 words: to 0, up to 127, down to 0 and back to the trained codes
    WireCodes trained_codes = link.codes(swept_wire);
    std::vector<std::array<int, 2>> path;
    std::array<int, 2> at = {trained_codes.delay_even, trained_codes.delay_odd};
    auto walk_to = [&](int even, int odd) {
        while (at[0] != even || at[1] != odd) {
            at[0] += (even > at[0]) - (even < at[0]);
            at[1] += (odd > at[1]) - (odd < at[1]);
            path.push_back(at);
        }
    };
    walk_to(0, 0);
    walk_to(delay_codes - 1, delay_codes - 1);
    walk_to(0, 0);
    walk_to(trained_codes.delay_even, trained_codes.delay_odd);

    long stream_lost = 0, stream_repeated = 0, stream_wrong = 0;
    std::vector<std::string> stream_first;
    long off_sequence = 0;
    auto word_cycle = [&](Tally& tally) {
        int current = check.majority(link.rx_outputs());
        off_sequence += current < 0 || link.rx_outputs().rx_word[swept_wire] != counting_word(swept_wire, current);
        check.check(tally, link.rx_outputs());
        Slip slip = stream.check(link.decided_bits(swept_wire), link.rx_outputs().rx_word[swept_wire]);
        stream_lost += slip == Slip::lost;
        stream_repeated += slip == Slip::repeated;
        stream_wrong += slip == Slip::wrong;
        if (slip != Slip::none && stream_first.size() < 4)
            stream_first.push_back(text("wire %d word %ld %s at delays %d and %d", swept_wire, stream.words(),
                                        slip_name(slip), link.codes(swept_wire).delay_even,
                                        link.codes(swept_wire).delay_odd));
        next_word(link);
    };

    check.set_checked(swept_wire, false);
    int lowest = delay_codes, highest = -1;
    for (const auto& codes : path) {
        link.write_register(Die::rx, wire_register(swept_wire, delay_even_field), static_cast<std::uint16_t>(codes[0]));
        link.write_register(Die::rx, wire_register(swept_wire, delay_even_field + 1), static_cast<std::uint16_t>(codes[1]));
        for (int k = 0; k < 4; ++k) word_cycle(during);
        lowest = std::min({lowest, link.codes(swept_wire).delay_even, link.codes(swept_wire).delay_odd});
        highest = std::max({highest, link.codes(swept_wire).delay_even, link.codes(swept_wire).delay_odd});
    }
    for (int k = 0; k < 16; ++k) word_cycle(during);
    if (lowest != 0 || highest != delay_codes - 1)
        outcome.miss(text("wire %d delays reached only %d to %d", swept_wire, lowest, highest));
    if (!same_codes(link.codes(swept_wire), trained_codes))
        outcome.miss(text("wire %d did not return to its trained codes", swept_wire));

    check.set_checked(swept_wire, true);
    for (int k = 0; k < payload_words; ++k) word_cycle(after);

    add_tally(outcome, "before the sweep", before);
    add_tally(outcome, "other wires during the sweep", during);
    add_tally(outcome, "after the sweep", after);
    outcome.figure(text("wire %d swept over %zu steps, %d to %d, %ld of its words off the counting sequence",
                        swept_wire, path.size(), lowest, highest, off_sequence));
    outcome.figure(text("%ld of its words against its decisions: %ld lost, %ld repeated, %ld wrong", stream.words(),
                        stream_lost, stream_repeated, stream_wrong));
    if (stream.slips() > 0) {
        outcome.miss(text("wire %d against its decisions: %ld lost, %ld repeated, %ld wrong in %ld words", swept_wire,
                          stream_lost, stream_repeated, stream_wrong, stream.words()));
        for (const auto& line : stream_first) outcome.miss(line);
    }
}

// Case 9, PRBS31 selected on both dies after a training on PRBS7, then the restart procedure of case 6
void prbs31_restart(Context& context, Outcome& outcome) {
    LinkOptions options = context.options(ChannelName::long_channel);
    options.record = true;
    Link& link = outcome.open(context.analog(ChannelName::long_channel), options);
    double time = train(link, train_limit);
    if (!trained(link.status())) {
        outcome.miss(text("training on PRBS7: %s at %.2f us", status_text(link.status()).c_str(), time * 1e6));
        return;
    }
    outcome.figure(text("PRBS7 done in %.2f us", time * 1e6));

    write_through(link, Die::tx, tx_control, tx_prbs31);
    write_through(link, Die::rx, rx_control, rx_prbs31);

    // Hold quiet, restart, release in state 2
    write_through(link, Die::tx, tx_control, tx_prbs31 | tx_hold_quiet);
    for (int k = 0; k < 8; ++k) next_word(link);
    int line = link.read_register(Die::tx, tx_line_state);
    if (line != line_quiet) outcome.miss(text("hold quiet left the TX line state at %d", line));
    double started = link.now();
    link.write_register(Die::rx, rx_control, rx_prbs31 | rx_restart_bit);
    bool restarted = run_until_status(link, 1e-6, [](const Status& s) { return s.state <= state_offset && !ended(s); });
    bool offset_done =
        restarted && run_until_status(link, restart_limit, [](const Status& s) { return s.state >= state_activity || s.fail; });
    if (!offset_done || link.status().fail) {
        outcome.miss(text("restart with the TX quiet: %s, %.2f us after the restart", status_text(link.status()).c_str(),
                          (link.now() - started) * 1e6));
        return;
    }
    write_through(link, Die::tx, tx_control, tx_prbs31);
    run_until_status(link, train_limit, ended);
    Status status = link.status();
    double taken = link.now() - started;
    if (!trained(status)) {
        outcome.miss(text("restart on PRBS31: %s at %.2f us", status_text(status).c_str(), taken * 1e6));
        return;
    }
    outcome.figure(text("PRBS31 restart done in %.2f us", taken * 1e6));
    if (!(link.read_register(Die::tx, tx_control) & tx_prbs31) || !(link.read_register(Die::rx, rx_control) & rx_prbs31))
        outcome.miss("PRBS31 select did not hold on both dies");

    // Interleaved stream against the bits sent, and the receiver's own checkers from a clear
    write_through(link, Die::rx, rx_control, rx_prbs31 | rx_checker_clear);
    auto from = record_positions(link);
    link.run_for(static_cast<double>(slicer_bits + 2000) * 2 * link.analog().ui());
    DecisionCount count = count_decisions(link, from);
    long errors = 0, slips = 0, fewest = count.decisions[0][0] + count.decisions[0][1];
    long checker_errors = 0, off_sequence = 0, prbs7_like = 0, checked = 0;
    for (int w = 0; w < wires; ++w) {
        long wire_errors = count.errors[w][0] + count.errors[w][1];
        long decisions = count.decisions[w][0] + count.decisions[w][1];
        errors += wire_errors;
        slips += count.slips[w];
        fewest = std::min(fewest, decisions);
        if (wire_errors > 0 || count.slips[w] > 0)
            outcome.miss(text("wire %d: %ld errors and %ld breaks in %ld interleaved bits", w, wire_errors, count.slips[w],
                              decisions));

        long counted = link.read_register(Die::rx, wire_register(w, errors_field));
        checker_errors += counted;
        if (counted > 0) outcome.miss(text("wire %d: the receiver's error counter counted %ld errors", w, counted));

        // The bits decided must follow x^31 + x^28 + 1, and not x^7 + x^6 + 1
        const auto& sent = link.sent_bits(w);
        const auto& index = link.decided_index(w);
        long wire_off = 0;
        for (long n = index[from[w]]; n <= index.back(); ++n) {
            if (n < 31 || sent[static_cast<std::size_t>(n - 31)] < 0) continue;
            auto bit = [&](long k) { return sent[static_cast<std::size_t>(k)]; };
            wire_off += bit(n) != (bit(n - 31) ^ bit(n - 28));
            prbs7_like += bit(n) == (bit(n - 7) ^ bit(n - 6));
            ++checked;
        }
        off_sequence += wire_off;
        if (wire_off > 0) outcome.miss(text("wire %d: %ld bits sent off the PRBS31 sequence", w, wire_off));
    }
    if (fewest < 2 * slicer_bits) outcome.miss(text("only %ld interleaved bits on a wire", fewest));
    if (checked > 0 && 4 * prbs7_like > 3 * checked)
        outcome.miss(text("%ld of %ld bits sent also follow PRBS7", prbs7_like, checked));
    outcome.figure(text("%ld errors and %ld breaks in at least %ld interleaved bits a wire", errors, slips, fewest));
    outcome.figure(text("%ld of %ld bits sent off PRBS31, %ld following PRBS7", off_sequence, checked, prbs7_like));
    outcome.figure(text("%ld errors on the receiver's 16 error counters", checker_errors));
}

// Both dies from reset with PRBS31 selected during the TX's quiet time, so that every step of the
// training sees PRBS31. Returns the time from reset release, or a negative time if the select came late.
double train_prbs31(Link& link, double limit) {
    link.reset(Die::tx, reset_time);
    link.reset(Die::rx, reset_time);
    double released = link.now() + reset_time;
    link.run_until(released + 100e-9);
    write_through(link, Die::tx, tx_control, tx_prbs31);
    write_through(link, Die::rx, rx_control, rx_prbs31);
    if (link.read_register(Die::tx, tx_line_state) != line_quiet) return -1;
    link.run_until(released + limit, [&link] { return ended(link.status()); });
    return link.now() - released;
}

// Errors of every slicer in eye_decisions decisions at the codes strapped
std::array<std::array<long, 2>, wires> errors_at(Link& link, const std::array<WireCodes, wires>& codes) {
    strap(link, codes);
    for (int k = 0; k < 8; ++k) next_word(link);
    for (int w = 0; w < wires; ++w)
        if (!same_codes(link.codes(w), codes[w]))
            throw std::runtime_error(text("wire %d did not take its strapped codes", w));
    auto from = record_positions(link);
    link.run_for(static_cast<double>(eye_decisions + 8) * 2 * link.analog().ui());
    DecisionCount count = count_decisions(link, from);
    for (int w = 0; w < wires; ++w)
        for (int odd = 0; odd < 2; ++odd)
            if (count.decisions[w][odd] < eye_decisions)
                throw std::runtime_error(text("only %ld decisions of wire %d %s", count.decisions[w][odd], w,
                                              slicer_name(odd)));
    return count.errors;
}

// Passing run of a sweep around one of its points, as first and last point
std::pair<int, int> run_around(const std::vector<bool>& pass, int at) {
    int first = at, last = at;
    while (first > 0 && pass[first - 1]) --first;
    while (last + 1 < static_cast<int>(pass.size()) && pass[last + 1]) ++last;
    return {first, last};
}

// Case 10, every trained delay and trim of a PRBS31 training against the middle of its eye in the same
// link with noise and jitter off. The delay's eye is the error-free run of codes 0 to 127 around it at
// the trained trim. The trim's eye is taken over the threshold step's own span around the offset result,
// at the trained delay, because in the model it is taller than that span.
void prbs31_centres(Context& context, Outcome& outcome) {
    LinkOptions options = context.options(ChannelName::long_channel);
    Link& link = outcome.open(context.analog(ChannelName::long_channel), options);
    std::array<WireCodes, wires> offsets{};
    bool offsets_seen = false;
    link.on_sample([&](Link& l) {
        if (offsets_seen || l.status().state != state_threshold) return;
        offsets = all_codes(l);
        offsets_seen = true;
    });
    double time = train_prbs31(link, train_limit);
    if (time < 0) {
        outcome.miss("the TX had left its quiet time before PRBS31 was selected");
        return;
    }
    if (!trained(link.status()) || !offsets_seen) {
        outcome.miss(text("training on PRBS31: %s at %.2f us", status_text(link.status()).c_str(), time * 1e6));
        return;
    }
    outcome.figure(text("PRBS31 done in %.2f us", time * 1e6));
    std::array<WireCodes, wires> trained_codes = all_codes(link);

    LinkOptions quiet = options;
    quiet.noise_rms = 0;
    quiet.jitter_rms = 0;
    quiet.record = true;
    Link& check = outcome.open(context.analog(ChannelName::long_channel), quiet);
    if (train_prbs31(check, fail_limit) < 0 || !ended(check.status())) {
        outcome.miss("the link without noise did not stop training, so no codes could be strapped");
        return;
    }

    // Delay eyes, both slicers of every wire at each code
    std::array<std::array<std::vector<bool>, 2>, wires> delay_pass;
    for (int code = 0; code < delay_codes; ++code) {
        std::array<WireCodes, wires> codes = trained_codes;
        for (auto& c : codes) c.delay_even = c.delay_odd = code;
        auto errors = errors_at(check, codes);
        for (int w = 0; w < wires; ++w)
            for (int odd = 0; odd < 2; ++odd) delay_pass[w][odd].push_back(errors[w][odd] == 0);
    }

    // Trim eyes over every trim code, read through the threshold step's steps below
    std::array<std::array<std::vector<bool>, 2>, wires> trim_pass;
    for (int trim = -trim_limit; trim <= trim_limit; ++trim) {
        std::array<WireCodes, wires> codes = trained_codes;
        for (auto& c : codes) c.trim_even = c.trim_odd = trim;
        auto errors = errors_at(check, codes);
        for (int w = 0; w < wires; ++w)
            for (int odd = 0; odd < 2; ++odd) trim_pass[w][odd].push_back(errors[w][odd] == 0);
    }

    double worst_delay = 0, worst_trim = 0;
    int narrowest = delay_codes;
    for (int w = 0; w < wires; ++w) {
        for (int odd = 0; odd < 2; ++odd) {
            std::string slicer = text("wire %d %s", w, slicer_name(odd));
            int delay = odd ? trained_codes[w].delay_odd : trained_codes[w].delay_even;
            int trim = odd ? trained_codes[w].trim_odd : trained_codes[w].trim_even;
            int offset = odd ? offsets[w].trim_odd : offsets[w].trim_even;

            if (!delay_pass[w][odd][delay]) {
                outcome.miss(slicer + text(": delay %d makes errors in the model at trim %d", delay, trim));
            } else {
                auto [first, last] = run_around(delay_pass[w][odd], delay);
                double middle = 0.5 * (first + last);
                narrowest = std::min(narrowest, last - first + 1);
                worst_delay = std::max(worst_delay, std::fabs(delay - middle));
                if (std::fabs(delay - middle) > centre_tolerance)
                    outcome.miss(slicer + text(": delay %d, its eye %d to %d at trim %d, middle %.1f", delay, first,
                                               last, trim, middle));
            }

            // Steps of the threshold step, each at its clamped trim
            std::vector<bool> step_pass;
            int trained_step = -1;
            for (int step = -threshold_span; step <= threshold_span; ++step) {
                int code = std::clamp(offset + step, -trim_limit, trim_limit);
                step_pass.push_back(trim_pass[w][odd][code + trim_limit]);
                if (code == trim && trained_step < 0) trained_step = step + threshold_span;
            }
            if (trained_step < 0) {
                outcome.miss(slicer + text(": trim %d outside the threshold step's span around its offset result %d",
                                           trim, offset));
            } else if (!step_pass[trained_step]) {
                outcome.miss(slicer + text(": trim %d makes errors in the model at delay %d", trim, delay));
            } else {
                auto [first, last] = run_around(step_pass, trained_step);
                double middle = std::clamp(offset - threshold_span + 0.5 * (first + last), -1.0 * trim_limit,
                                           1.0 * trim_limit);
                worst_trim = std::max(worst_trim, std::fabs(trim - middle));
                if (std::fabs(trim - middle) > centre_tolerance)
                    outcome.miss(slicer + text(": trim %d, its eye over steps %d to %d of the threshold step around "
                                               "offset %d, middle %.1f",
                                               trim, first - threshold_span, last - threshold_span, offset, middle));
            }
        }
    }
    outcome.figure(text("delays at most %.1f codes and trims at most %.1f codes from the middle of their eyes "
                        "(tolerance %.0f)",
                        worst_delay, worst_trim, centre_tolerance));
    outcome.figure(text("narrowest delay eye %d codes", narrowest));
}

using CaseFunction = void (*)(Context&, Outcome&);

int run(int argc, char** argv) {
    measure::Options options(argc, argv, 1, flags);
    int status = 0;
    if (measure::answered_usage(options, argc, usage, status)) return status;

    std::vector<std::string> selected = options.all("case");
    if (selected.empty()) selected = case_names;
    for (const auto& name : selected)
        if (std::find(case_names.begin(), case_names.end(), name) == case_names.end())
            throw std::invalid_argument("unknown case '" + name + "'");

    test_checks();

    std::clock_t cpu_start = std::clock();
    Context context;
    context.parameters = read_parameters(options.require("params"));
    long long seed = options.integer("seed", 1);
    if (seed < 0) throw std::invalid_argument("--seed must not be negative");
    context.base.skew_seed = 1000 * static_cast<std::uint64_t>(seed) + 1;
    context.base.offset_seed = 1000 * static_cast<std::uint64_t>(seed) + 2;
    context.base.noise_seed = 1000 * static_cast<std::uint64_t>(seed) + 3;

    // Worst aggressor phase on wire 0 at the reset boost, as the model bench takes it
    Analog& long_analog = context.analog(ChannelName::long_channel);
    int boost = reset_probe(long_analog, context.base)->boost();
    double height = 0;
    context.aggressor_phase =
        worst_aggressor_phase(long_analog.data(boost), long_analog.packet(), long_analog.offset(boost),
                              long_analog.aggressor(boost), context.parameters.ui, 1e-12, &height);

    std::map<std::string, CaseFunction> functions = {
        {"long-and-short", long_and_short}, {"beyond-reach", beyond_reach}, {"dead-data-wire", dead_data_wire},
        {"dead-clock-wire", dead_clock_wire}, {"two-eyes", two_eyes},       {"rx-restart", rx_restart},
        {"payload", payload},                 {"fifo-sweep", fifo_sweep},   {"prbs31-restart", prbs31_restart},
        {"prbs31-centres", prbs31_centres}};

    int failures = 0;
    for (const auto& name : case_names) {
        if (std::find(selected.begin(), selected.end(), name) == selected.end()) continue;
        Outcome outcome(name);
        std::clock_t started = std::clock();
        try {
            functions.at(name)(context, outcome);
        } catch (const std::exception& error) {
            std::string where;
            if (outcome.link)
                where = text(" at %.2f us of link time, ", outcome.link->now() * 1e6) +
                        status_text(outcome.link->status());
            outcome.miss("stopped" + where + ": " + error.what());
        }
        outcome.close();
        double cpu = static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC;
        failures += !outcome.passed();

        std::string line = "# case " + name + ": " + (outcome.passed() ? "pass" : "fail") +
                           text(", link time %.2f us, %.1f s CPU", outcome.link_time * 1e6, cpu);
        for (const auto& figure : outcome.figures) line += ", " + figure;
        std::printf("%s\n", line.c_str());
        for (const auto& miss : outcome.misses) std::printf("# miss: %s: %s\n", name.c_str(), miss.c_str());
        std::fflush(stdout);
    }

    std::printf("# corner %s, %s\n", context.parameters.corner.c_str(), long_analog.summary().c_str());
    std::printf("# noise 1 mV rms, jitter 1 ps rms unless a case says otherwise; skew 5 ps rms (seed %llu), "
                "slicer offset 14 mV rms (seed %llu), noise and jitter seed %llu\n",
                static_cast<unsigned long long>(context.base.skew_seed),
                static_cast<unsigned long long>(context.base.offset_seed),
                static_cast<unsigned long long>(context.base.noise_seed));
    std::printf("# aggressor phase %.0f ps on the long channel, worst-case eye height %.2f mV on wire 0 at boost %d\n",
                context.aggressor_phase * 1e12, height * 1e3, boost);
    std::printf("# %.1f s CPU in all\n", static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC);
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", selected.size());
    return 0;
}

}  // namespace

int main(int argc, char** argv) { return measure::tool_main("scrim_logic_bench", run, argc, argv); }
