// ==============================================================================
// placement.h: trained point against the sweep's own windows
// ==============================================================================

#pragma once

#include "pass_map.h"
#include "strobe.h"

#include <string>

struct TrainedPoint {
    int vref;
    int delay;
    int offset;
    int trim;
};

// Each slicer's sample time at every code of the sweep and at the trained
// point, with its pass masks on the trained row, as a parameter-format file
void write_placement(const std::string& path, const PassMap& map, const Strobe& strobe, const TrainedPoint& point,
                     double ui, int least);
