// ==============================================================================
// pass_map.h: training pass map recorded from hs_train
// ==============================================================================

#pragma once

#include "harness.h"

#include <set>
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

    // Shifts at which each slicer's bits all matched, one bit a shift, none
    // where the burst timed out
    int rise_mask(int vref, int code) const { return rise[static_cast<size_t>(vref * 256 + code)]; }
    int fall_mask(int vref, int code) const { return fall[static_cast<size_t>(vref * 256 + code)]; }

    // DQS trim of the sweep, -1 when none was recorded or it changed
    int sweep_trim() const { return trims.size() == 1 ? *trims.begin() : -1; }

private:
    std::vector<int>  cells = std::vector<int>(64 * 256, -1);
    std::vector<bool> rows  = std::vector<bool>(64, false);
    std::vector<int>  rise  = std::vector<int>(64 * 256, 0);
    std::vector<int>  fall  = std::vector<int>(64 * 256, 0);
    std::set<int>     trims;
};
