// ==============================================================================
// strobe.h: DQS source edge to slicer clock timing
// ==============================================================================

#pragma once

#include "params.h"
#include "read_link.h"

#include <vector>

class Strobe {
public:
    Strobe(const Params& params, const StepPair& steps);

    // DRAM source edge to the slicer clock edge it makes, at a settled
    // DQS reference: rising DQS gives clk rise, falling DQS gives clkb rise
    double delay(bool rising, int trim, int code) const;

    // Shift of the receiver's crossing when its reference is at level
    // rather than settled. Returns false when DQS never crosses it.
    bool shift(bool rising, int trim, double level, double& seconds) const;

    double delay_span() const { return dly_s.back() - dly_s.front(); }
    double delay_step() const { return delay_span() / 255.0; }

private:
    const StepPair*     steps;
    std::vector<double> rise_s;
    std::vector<double> fall_s;
    std::vector<double> dly_s;
    std::vector<double> reference;
};
