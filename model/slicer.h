// ==============================================================================
// slicer.h: StrongARM slicer pair decisions
// ==============================================================================

#pragma once

#include "params.h"

#include <random>

class Slicer {
public:
    explicit Slicer(const Params& params);

    // difference is v(dq_in) - v(vref) with noise already added. Inside the
    // resolution band the latch may go either way, so a fair coin decides.
    int decide(bool rise, double difference, std::mt19937_64& random) const;

    double offset_rise;
    double offset_fall;
    double min_v;
};
