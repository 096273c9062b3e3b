// ==============================================================================
// vref.h: reference ladder with its wake curve
// ==============================================================================

#pragma once

#include "params.h"

#include <vector>

// One ladder output. After en rises it is the target times the wake
// fraction. A code change while enabled moves it from its value at the
// change to the new target along the same curve, scaled to run from 0 to 1.
class LadderOutput {
public:
    LadderOutput(const std::vector<double>& table, const std::vector<double>& wake, double wake_dt);

    void set(double t, bool enabled, int code);
    double at(double t) const;
    double target(int code) const { return table[static_cast<size_t>(code) % table.size()]; }

private:
    double fraction(double elapsed) const;

    std::vector<double> table;
    std::vector<double> wake;
    double              wake_dt;
    double              changed = -1.0;
    double              from    = 0.0;
    double              to      = 0.0;
    bool                enabled = false;
    bool                waking  = false;
    int                 code    = -1;
};

class Vref {
public:
    explicit Vref(const Params& params);

    // Time after which the wake curve stays within tolerance of one
    double settle_time(double tolerance) const;

    LadderOutput        dq;
    LadderOutput        dqs;
    double              wake_dt;
    std::vector<double> wake;
};
