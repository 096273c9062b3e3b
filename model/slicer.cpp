// ==============================================================================
// slicer.cpp: StrongARM slicer pair decisions
// ==============================================================================

#include "slicer.h"

#include <cmath>

Slicer::Slicer(const Params& params)
    : offset_rise(params.table("slicer_offset_v", 2)[0]),
      offset_fall(params.table("slicer_offset_v", 2)[1]),
      min_v(params.scalar("slicer_min_v"))
{
}

int Slicer::decide(bool rise, double difference, std::mt19937_64& random) const
{
    double input = difference - (rise ? offset_rise : offset_fall);
    if (std::fabs(input) < min_v) return static_cast<int>(random() & 1);
    return input > 0.0 ? 1 : 0;
}
