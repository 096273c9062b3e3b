// ==============================================================================
// dram.h: DRAM read bursts and PRBS7
// ==============================================================================

#pragma once

#include <cstddef>
#include <vector>

// x^7 + x^6 + 1 from seed 0x7F, each new feedback bit the next bit sent,
// as hs_prbs gives it
class Prbs7 {
public:
    int next()
    {
        int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state   = ((state << 1) | bit) & 0x7F;
        return bit;
    }

    static std::vector<int> bits(size_t count)
    {
        Prbs7 source;
        std::vector<int> result(count);
        for (auto& bit : result) bit = source.next();
        return result;
    }

private:
    int state = 0x7F;
};

// DQS in unit intervals from bit 0 of a burst of n bits: driven low from -4
// (one clock), one toggle at -2 and -1, an edge with every bit, one more
// toggle at n and n + 1, low for half a clock, then released at n + 2 to
// the termination, which pulls it high. DQ is released after bit n - 1.
struct StrobeChange {
    double time;
    bool   high;
};

struct ReadBurst {
    double              preamble;    // source time the preamble starts
    double              first_bit;   // source time bit 0 leaves the DRAM
    double              ui;
    std::vector<int>    bits;
    std::vector<StrobeChange> strobe;

    double end() const { return first_bit + ui * static_cast<double>(bits.size()); }
};

class Dram {
public:
    // words: 16-bit words in the burst, exactly as the request asks
    ReadBurst read(double request_edge, double clock_period, double ui, int words) const;

    int  latency = 8;     // clk125 cycles from rd_req to the preamble
    bool dead_dq = false;
};
