// ==============================================================================
// strobe.cpp: DQS source edge to slicer clock timing
// ==============================================================================

#include "strobe.h"

Strobe::Strobe(const Params& params, const StepPair& steps_in)
    : steps(&steps_in),
      rise_s(params.table("strobe_rise_s", 16)),
      fall_s(params.table("strobe_fall_s", 16)),
      dly_s(params.table("dly_s", 256)),
      reference(params.table("vref_dqs_v", 16))
{
}

double Strobe::delay(bool rising, int trim, int code) const
{
    const auto& base = rising ? rise_s : fall_s;
    return base[trim & 15] + dly_s[code & 255] - dly_s[0];
}

// DQS shares the DQ pad, driver and channel, so its edge at the receiver is
// taken as the read step response.
bool Strobe::shift(bool rising, int trim, double level, double& seconds) const
{
    double now     = steps->crossing(rising, level);
    double settled = steps->crossing(rising, reference[trim & 15]);
    if (now < 0.0 || settled < 0.0) return false;
    seconds = now - settled;
    return true;
}
