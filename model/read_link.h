// ==============================================================================
// read_link.h: read waveform by step-response superposition
// ==============================================================================

#pragma once

#include "params.h"

#include <vector>

class StepPair {
public:
    StepPair(const Params& params, const std::string& prefix);

    // Response to one step at t = 0, held at its last sample beyond the table
    double rise(double t) const { return lookup(rise_v, t); }
    double fall(double t) const { return lookup(fall_v, t); }

    double high() const { return fall_v.front(); }
    double low() const { return rise_v.front(); }
    double length() const { return dt * static_cast<double>(rise_v.size() - 1); }

    // First time the rising or falling step crosses level, or a negative
    // number if it never does
    double crossing(bool rising, double level) const;

    double dt;

private:
    double lookup(const std::vector<double>& table, double t) const;

    std::vector<double> rise_v;
    std::vector<double> fall_v;
};

// One burst on a line that idles high. Bit k leaves its driver at
// start + k * ui, and every change of level adds its own step response.
class BurstWave {
public:
    BurstWave(const StepPair& steps, double start, double ui, const std::vector<int>& bits);

    double at(double t) const;

    double start;
    double ui;

private:
    const StepPair*     steps;
    std::vector<double> times;
    std::vector<bool>   rising;
    std::vector<double> settled;   // sum of settled deltas before each change
};
