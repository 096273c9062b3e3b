// ==============================================================================
// vref.cpp: reference ladder with its wake curve
// ==============================================================================

#include "vref.h"

#include <cmath>

LadderOutput::LadderOutput(const std::vector<double>& table_in, const std::vector<double>& wake_in, double dt)
    : table(table_in), wake(wake_in), wake_dt(dt)
{
}

double LadderOutput::fraction(double elapsed) const
{
    if (elapsed <= 0.0) return wake.front();
    double position = elapsed / wake_dt;
    if (position >= static_cast<double>(wake.size() - 1)) return 1.0;
    size_t index = static_cast<size_t>(position);
    double part  = position - static_cast<double>(index);
    return wake[index] + part * (wake[index + 1] - wake[index]);
}

// Nothing reads the ladder while en is low, so it is left at zero there.
double LadderOutput::at(double t) const
{
    if (!enabled) return 0.0;
    if (waking) return to * fraction(t - changed);
    double start = wake.front();
    double part  = std::fabs(start - 1.0) < 1e-6 ? 1.0 : (fraction(t - changed) - start) / (1.0 - start);
    return from + (to - from) * part;
}

void LadderOutput::set(double t, bool enabled_now, int code_now)
{
    if (enabled_now == enabled && code_now == code) return;
    if (enabled_now) {
        from    = enabled ? at(t) : 0.0;
        to      = target(code_now);
        waking  = !enabled;
        changed = t;
    }
    enabled = enabled_now;
    code    = code_now;
}

// ------------------------------------------------------------------------------
// Ladder pair
// ------------------------------------------------------------------------------

// The DQS taps hang on the same ladder, so they wake along the same curve
Vref::Vref(const Params& params)
    : dq(params.table("vref_dq_v", 64), params.table("vref_wake_frac"), params.scalar("vref_wake_dt")),
      dqs(params.table("vref_dqs_v", 16), params.table("vref_wake_frac"), params.scalar("vref_wake_dt")),
      wake_dt(params.scalar("vref_wake_dt")),
      wake(params.table("vref_wake_frac"))
{
    if (!(wake_dt > 0.0)) throw ParamsError(params.path + ": vref_wake_dt must be positive");
}

double Vref::settle_time(double tolerance) const
{
    size_t last = 0;
    for (size_t i = 0; i < wake.size(); i++) {
        if (std::fabs(wake[i] - 1.0) > tolerance) last = i + 1;
    }
    return wake_dt * static_cast<double>(last);
}
