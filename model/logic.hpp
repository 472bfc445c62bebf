// Ports of the two dies' logic as the link model drives them
#pragma once

#include <array>
#include <cstdint>
#include <memory>

namespace scrim::model {

constexpr int wires = 16;

struct TxInputs {
    bool clock_1p5 = false;
    bool reset_n = false;
    bool reg_write = false;
    std::uint8_t reg_address = 0;
    std::uint16_t reg_write_data = 0;
    std::array<std::uint16_t, wires> user_word{};
};

struct TxOutputs {
    bool word_clock = false;
    std::uint16_t reg_read_data = 0;
    std::array<std::uint8_t, wires> tx_word{};  // bit 0 sent first
    int swing = 0;
};

struct RxInputs {
    bool reset_n = false;
    bool clock_local = false;
    bool word_clock = false;
    std::array<bool, wires> wire_clock{};
    std::array<std::uint8_t, wires> wire_data{};  // bit 2i even decision i, 2i+1 odd decision i
    bool reg_write = false;
    std::uint8_t reg_address = 0;
    std::uint16_t reg_write_data = 0;
};

// Trims are decoded from sign-magnitude to signed codes
struct RxOutputs {
    std::uint16_t reg_read_data = 0;
    int boost = 0;
    std::array<int, wires> trim_even{};
    std::array<int, wires> trim_odd{};
    std::array<int, wires> delay_even{};
    std::array<int, wires> delay_odd{};
    std::uint8_t status = 0;
    std::array<std::uint16_t, wires> rx_word{};
    bool rx_word_valid = false;
};

// evaluate() settles the logic on the given inputs; a clock edge is an input that differs from the last call.
class TxLogic {
public:
    virtual ~TxLogic() = default;
    virtual void evaluate(const TxInputs& inputs) = 0;
    virtual void read(TxOutputs& outputs) const = 0;
};

class RxLogic {
public:
    virtual ~RxLogic() = default;
    virtual void evaluate(const RxInputs& inputs) = 0;
    virtual void read(RxOutputs& outputs) const = 0;
    virtual std::uint16_t reg_read_data() const = 0;
};

// scrim_tx and scrim_rx from rtl/, Verilated
std::unique_ptr<TxLogic> verilated_tx();
std::unique_ptr<RxLogic> verilated_rx();

inline int sign_magnitude(unsigned code) {
    int magnitude = static_cast<int>(code & 0x3f);
    return (code & 0x40) ? -magnitude : magnitude;
}

}  // namespace scrim::model
