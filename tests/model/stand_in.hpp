// Stand-in logic for the link tests: PRBS7 on every wire and a receiver that only records
#pragma once

#include <array>
#include <cstdint>
#include <vector>

#include "measure/prbs.hpp"
#include "model/logic.hpp"

namespace scrim::model::test {

class StandInTx : public TxLogic {
public:
    explicit StandInTx(int swing = 8) : swing_(swing) {
        for (int w = 0; w < wires; ++w) generators_.emplace_back(7, 6, 0x7f ^ (w * 0x13 + 1));
    }

    void evaluate(const TxInputs& in) override {
        bool rising = in.clock_1p5 && !clock_;
        clock_ = in.clock_1p5;
        if (!in.reset_n) {
            outputs_ = TxOutputs{};
            return;
        }
        if (!rising) return;
        outputs_.word_clock = !outputs_.word_clock;
        outputs_.swing = swing_;
        for (int w = 0; w < wires; ++w) {
            std::uint8_t word = 0;
            for (int k = 0; k < 8; ++k) word |= static_cast<std::uint8_t>(generators_[w].next() << k);
            outputs_.tx_word[w] = word;
        }
    }

    void read(TxOutputs& out) const override { out = outputs_; }

private:
    int swing_;
    bool clock_ = false;
    TxOutputs outputs_;
    std::vector<measure::Prbs> generators_;
};

class StandInRx : public RxLogic {
public:
    StandInRx(int boost, int delay_even, int delay_odd) {
        outputs_.boost = boost;
        outputs_.delay_even.fill(delay_even);
        outputs_.delay_odd.fill(delay_odd);
    }

    void evaluate(const RxInputs& in) override {
        for (int w = 0; w < wires; ++w) {
            if (in.wire_clock[w] && !clocks_[w] && in.reset_n) received[w].push_back(in.wire_data[w]);
            clocks_[w] = in.wire_clock[w];
        }
    }

    void read(RxOutputs& out) const override { out = outputs_; }
    std::uint16_t reg_read_data() const override { return 0; }

    std::array<std::vector<std::uint8_t>, wires> received;

private:
    RxOutputs outputs_;
    std::array<bool, wires> clocks_{};
};

}  // namespace scrim::model::test
