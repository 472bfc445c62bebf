// scrim_tx and scrim_rx as Verilated for the link model
#include <array>
#include <cstdint>
#include <memory>

#include "Vscrim_rx.h"
#include "Vscrim_tx.h"
#include "model/logic.hpp"
#include "verilated.h"

namespace scrim::model {

namespace {

template <class Wide>
unsigned field(const Wide& wide, int lsb, int width) {
    unsigned value = 0;
    for (int k = 0; k < width; ++k) {
        int bit = lsb + k;
        value |= ((wide[bit / 32] >> (bit % 32)) & 1u) << k;
    }
    return value;
}

// Fields of 8 or 16 bits never straddle a 32-bit word
template <class Wide, class Field, std::size_t count>
void pack(Wide& wide, const std::array<Field, count>& fields) {
    constexpr int width = 8 * sizeof(Field);
    constexpr int per_word = 32 / width;
    for (std::size_t k = 0; k < count / per_word; ++k) {
        std::uint32_t word = 0;
        for (int m = 0; m < per_word; ++m) word |= static_cast<std::uint32_t>(fields[k * per_word + m]) << (width * m);
        wide[k] = word;
    }
}

class VerilatedTx : public TxLogic {
public:
    VerilatedTx() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vscrim_tx>(context_.get(), "tx")) {}
    ~VerilatedTx() override { top_->final(); }

    void evaluate(const TxInputs& in) override {
        top_->clock_1p5 = in.clock_1p5;
        top_->reset_n = in.reset_n;
        top_->reg_write = in.reg_write;
        top_->reg_address = in.reg_address & 0xf;
        top_->reg_write_data = in.reg_write_data;
        pack(top_->user_word, in.user_word);
        top_->eval();
    }

    void read(TxOutputs& out) const override {
        out.word_clock = top_->word_clock;
        out.reg_read_data = top_->reg_read_data;
        for (int w = 0; w < wires; ++w) out.tx_word[w] = static_cast<std::uint8_t>(field(top_->tx_word, 8 * w, 8));
        out.swing = top_->swing;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vscrim_tx> top_;
};

class VerilatedRx : public RxLogic {
public:
    VerilatedRx() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vscrim_rx>(context_.get(), "rx")) {}
    ~VerilatedRx() override { top_->final(); }

    void evaluate(const RxInputs& in) override {
        top_->reset_n = in.reset_n;
        top_->clock_local = in.clock_local;
        top_->word_clock = in.word_clock;
        unsigned clocks = 0;
        for (int w = 0; w < wires; ++w) clocks |= static_cast<unsigned>(in.wire_clock[w]) << w;
        top_->wire_clock = static_cast<std::uint16_t>(clocks);
        pack(top_->wire_data, in.wire_data);
        top_->reg_write = in.reg_write;
        top_->reg_address = in.reg_address;
        top_->reg_write_data = in.reg_write_data;
        top_->eval();
    }

    void read(RxOutputs& out) const override {
        out.reg_read_data = top_->reg_read_data;
        out.boost = top_->boost;
        for (int w = 0; w < wires; ++w) {
            out.trim_even[w] = sign_magnitude(field(top_->trim_even, 7 * w, 7));
            out.trim_odd[w] = sign_magnitude(field(top_->trim_odd, 7 * w, 7));
            out.delay_even[w] = static_cast<int>(field(top_->delay_even, 7 * w, 7));
            out.delay_odd[w] = static_cast<int>(field(top_->delay_odd, 7 * w, 7));
            out.rx_word[w] = static_cast<std::uint16_t>(field(top_->rx_word, 16 * w, 16));
        }
        out.status = top_->status;
        out.rx_word_valid = top_->rx_word_valid;
    }

    std::uint16_t reg_read_data() const override { return top_->reg_read_data; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vscrim_rx> top_;
};

}  // namespace

std::unique_ptr<TxLogic> verilated_tx() { return std::make_unique<VerilatedTx>(); }
std::unique_ptr<RxLogic> verilated_rx() { return std::make_unique<VerilatedRx>(); }

}  // namespace scrim::model
