// ==============================================================================
// registers.h: hs_ctrl register addresses
// ==============================================================================

#pragma once

namespace reg {
constexpr int control      = 0x00;
constexpr int status       = 0x01;
constexpr int zq_codes     = 0x02;
constexpr int zq_settle    = 0x03;
constexpr int vref_wait    = 0x04;
constexpr int bias_wait    = 0x05;
constexpr int latency      = 0x06;
constexpr int burst        = 0x07;
constexpr int timeout      = 0x08;
constexpr int codes_per_ui = 0x09;
constexpr int vref_sweep   = 0x0A;
constexpr int sweep_option = 0x0B;
constexpr int prbs_errors  = 0x0C;
constexpr int sequence     = 0x0D;
constexpr int rx_codes     = 0x10;   // plus 4 at 1 Gb/s
constexpr int vref_codes   = 0x11;
constexpr int window       = 0x12;
constexpr int tx_codes     = 0x13;
}  // namespace reg
