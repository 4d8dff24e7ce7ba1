// plumsa logic bench register map
#pragma once
#include <cstdint>

namespace reg {
constexpr uint8_t CTRL = 0x00, NDIV = 0x04, ICP = 0x08, BAND = 0x0c, STATUS = 0x10;

constexpr uint32_t CTRL_ENABLE = 1u << 0, CTRL_RESTART = 1u << 1, CTRL_FORCE_BAND = 1u << 2,
                   CTRL_BYPASS = 1u << 3, CTRL_IRQ_ALL = 0xfu << 4;
constexpr uint32_t ctrl_bias_wait(uint32_t cycles) { return (cycles & 0xff) << 8; }
// reset value of CTRL: enabled, every interrupt on, 64 cycles of bias wait
constexpr uint32_t CTRL_RESET = CTRL_ENABLE | CTRL_IRQ_ALL | (64u << 8);

constexpr uint32_t STATUS_LOCK = 1u << 0, STATUS_LOSS_OF_LOCK = 1u << 1, STATUS_LOST_REF = 1u << 2,
                   STATUS_DRIFT = 1u << 3, STATUS_DONE = 1u << 4, STATUS_ERROR = 1u << 5,
                   STATUS_LOST_NOW = 1u << 6;
constexpr uint32_t status_state(uint32_t s) { return (s >> 8) & 0xf; }
enum State { START, BIAS_WAIT, PRESET_WAIT, SEARCH, NEIGHBOUR, MID_COUNT, GAIN_COUNT, RETURN_TO_MID,
             CLOSED, LOCKED, LEAVE, REF_RETURN, ERROR, IDLE };

constexpr uint32_t ndiv(int nint, uint32_t frac) { return uint32_t(nint) << 16 | (frac & 0xffff); }
constexpr uint32_t ICP_AUTO = 1u << 4;
}  // namespace reg
