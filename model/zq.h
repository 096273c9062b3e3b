// ==============================================================================
// zq.h: ZQ level and comparator decisions
// ==============================================================================

#pragma once

#include "params.h"

#include <vector>

class ZqComparator {
public:
    enum class Pin { resistor, open, shorted };

    explicit ZqComparator(const Params& params);

    // q as the comparator gives it, inverted while swap is high
    bool decide(bool sel, bool swap, int pu_code, int pd_code) const;

    double node(bool sel, int pu_code, int pd_code) const;

    Pin    pin = Pin::resistor;
    double resistor_ohm;

private:
    std::vector<double> pu_ohm;
    std::vector<double> pd_ohm;
    double              vddq;
    double              divider_v;
    double              offset_v;
};
