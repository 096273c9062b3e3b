// ==============================================================================
// zq.cpp: ZQ level and comparator decisions
// ==============================================================================

#include "zq.h"

ZqComparator::ZqComparator(const Params& params)
    : resistor_ohm(params.scalar("zq_resistor_ohm")),
      pu_ohm(params.table("seg_pu_ohm", 64)),
      pd_ohm(params.table("seg_pd_ohm", 64)),
      vddq(params.scalar("vddq")),
      divider_v(params.scalar("zq_divider_v")),
      offset_v(params.scalar("zq_offset_v"))
{
}

// ------------------------------------------------------------------------------
// Replica node
// ------------------------------------------------------------------------------

// sel low: pull-up replica over the board resistor to VSSQ.
// sel high: pull-up copy at the held pull-up code over the pull-down replica.
double ZqComparator::node(bool sel, int pu_code, int pd_code) const
{
    double pull_up = pu_ohm[pu_code & 63];
    if (sel) {
        double pull_down = pd_ohm[pd_code & 63];
        return vddq * pull_down / (pull_up + pull_down);
    }
    if (pin == Pin::open) return vddq;
    if (pin == Pin::shorted) return 0.0;
    return vddq * resistor_ohm / (pull_up + resistor_ohm);
}

// ------------------------------------------------------------------------------
// Decision
// ------------------------------------------------------------------------------

// zq_offset_v is positive when it pushes the decision towards more
// conductance with swap low. Swapping the inputs reverses its sign and
// inverts q, so hs_ctrl recovers the same sense and averages the offset out.
bool ZqComparator::decide(bool sel, bool swap, int pu_code, int pd_code) const
{
    double v      = node(sel, pu_code, pd_code);
    double error  = sel ? v - divider_v : divider_v - v;
    double offset = swap ? -offset_v : offset_v;
    bool   more   = error + offset > 0.0;
    return more != swap;
}
