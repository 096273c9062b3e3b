// ==============================================================================
// dram.cpp: DRAM read bursts and PRBS7
// ==============================================================================

#include "dram.h"

// The DRAM's clocks are aligned with clk125, so its preamble starts on a
// clk125 edge. Every burst restarts the pattern, as the checker does.
ReadBurst Dram::read(double request_edge, double clock_period, double ui) const
{
    ReadBurst burst;
    size_t    count = 16 * static_cast<size_t>(words);

    burst.ui        = ui;
    burst.preamble  = request_edge + latency * clock_period;
    burst.first_bit = burst.preamble + 4.0 * ui;
    burst.bits      = Prbs7::bits(count);
    if (dead_dq) burst.bits.assign(count, 1);

    auto at = [&](double unit) { return burst.first_bit + unit * ui; };
    burst.strobe.push_back({at(-4.0), false});
    burst.strobe.push_back({at(-2.0), true});
    burst.strobe.push_back({at(-1.0), false});
    for (size_t k = 0; k < count; k++) burst.strobe.push_back({at(static_cast<double>(k)), k % 2 == 0});
    if (count % 2 == 1) burst.strobe.push_back({at(static_cast<double>(count)), false});
    burst.strobe.push_back({at(static_cast<double>(count + (count % 2)) + 1.0), true});
    return burst;
}
