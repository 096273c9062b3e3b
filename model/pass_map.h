// ==============================================================================
// pass_map.h: training pass map recorded from hs_train
// ==============================================================================

#pragma once

#include "harness.h"

#include <string>
#include <vector>

// One burst of the delay sweep: -1 failed, else the bit shift that passed
class PassMap {
public:
    void attach(Harness& link);

    int  at(int vref, int code) const { return cells[static_cast<size_t>(vref * 256 + code)]; }
    bool seen(int vref) const { return rows[static_cast<size_t>(vref)]; }

    // Runs of passing codes with one shift on a row, each as first, last, shift.
    // Runs narrower than least count as failing codes, as in hs_train.
    struct Window {
        int first;
        int last;
        int shift;
    };
    std::vector<Window> windows(int vref, int least) const;

    void write(const std::string& path, int vref, int delay) const;

private:
    std::vector<int>  cells = std::vector<int>(64 * 256, -1);
    std::vector<bool> rows  = std::vector<bool>(64, false);
};
