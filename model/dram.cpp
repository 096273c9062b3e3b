// ==============================================================================
// dram.cpp: DRAM read bursts and PRBS7
// ==============================================================================

#include "dram.h"

// The DRAM's clocks are aligned with clk125, so its preamble starts on a
// clk125 edge. Every burst restarts the pattern, as the checker does.
ReadBurst Dram::read(double request_edge, double clock_period, double ui, int words) const
{
    ReadBurst burst;
    size_t    count = 16 * static_cast<size_t>(words);

    burst.ui        = ui;
    burst.preamble  = request_edge + latency * clock_period;
    burst.first_bit = burst.preamble + 4.0 * ui;
    burst.bits      = Prbs7::bits(count);
    if (dead_dq) burst.bits.assign(count, 1);

    // preamble, one edge a bit and the postamble toggle, then the release
    auto at = [&](double unit) { return burst.first_bit + unit * ui; };
    burst.strobe.push_back({at(-4.0), false});
    for (long k = -2; k < static_cast<long>(count) + 2; k++)
        burst.strobe.push_back({at(static_cast<double>(k)), k % 2 == 0});
    burst.strobe.push_back({at(static_cast<double>(count) + 2.0), true});
    return burst;
}
