// ==============================================================================
// pass_map.cpp: training pass map recorded from hs_train
// ==============================================================================

#include "pass_map.h"

#include "Vhs_ctrl.h"
#include "Vhs_ctrl___024root.h"

#include <fstream>
#include <stdexcept>

namespace {
constexpr int step_sweep = 2;   // STEP_SWEEP of hs_train
}

// The sweep takes a result on the edge where burst_done is high, with the
// code and Vref row still those of the burst.
void PassMap::attach(Harness& link)
{
    Vhs_ctrl* model = link.ctrl();
    link.on_edge = [this, model]() {
        auto* root = model->rootp;
        if (root->hs_ctrl__DOT__training__DOT__step != step_sweep) return;
        if (!root->hs_ctrl__DOT__training__DOT__burst_done) return;
        int vref = root->hs_ctrl__DOT__training__DOT__vref & 63;
        int code = root->hs_ctrl__DOT__training__DOT__code & 255;
        bool pass = root->hs_ctrl__DOT__training__DOT__burst_pass;
        cells[static_cast<size_t>(vref * 256 + code)] = pass ? root->hs_ctrl__DOT__training__DOT__burst_shift : -1;
        rows[static_cast<size_t>(vref)] = true;

        bool timed_out = root->hs_ctrl__DOT__training__DOT__burst_timeout;
        rise[static_cast<size_t>(vref * 256 + code)] = timed_out ? 0 : ~root->hs_ctrl__DOT__training__DOT__rise_error & 15;
        fall[static_cast<size_t>(vref * 256 + code)] = timed_out ? 0 : ~root->hs_ctrl__DOT__training__DOT__fall_error & 15;
        trims.insert(model->dqs_trim);
    };
}

std::vector<PassMap::Window> PassMap::windows(int vref, int least) const
{
    std::vector<Window> runs;
    for (int code = 0; code < 256; code++) {
        int shift = at(vref, code);
        if (shift < 0) continue;
        if (!runs.empty() && runs.back().last == code - 1 && runs.back().shift == shift) runs.back().last = code;
        else runs.push_back({code, code, shift});
    }

    std::vector<Window> result;
    for (const auto& run : runs)
        if (run.last - run.first + 1 >= least) result.push_back(run);
    return result;
}

void PassMap::write(const std::string& path, int vref, int delay) const
{
    std::ofstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot write");
    file << "# vref_code delay_code shift, -1 where the burst failed; chosen " << vref << " " << delay << "\n";
    for (int row = 0; row < 64; row++) {
        if (!seen(row)) continue;
        for (int code = 0; code < 256; code++) file << row << " " << code << " " << at(row, code) << "\n";
    }
}
