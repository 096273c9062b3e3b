// ==============================================================================
// placement.cpp: trained point against the sweep's own windows
// ==============================================================================

#include "placement.h"

#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace {

void line(std::ofstream& file, const char* name, const std::vector<double>& values)
{
    char text[32];
    file << name;
    for (double value : values) {
        std::snprintf(text, sizeof text, " %.10g", value);
        file << text;
    }
    file << "\n";
}

}  // namespace

// Times are strobe source edge to slicer clock, so the strobe lag and the
// DRAM's timing drop out of every difference taken from them.
void write_placement(const std::string& path, const PassMap& map, const Strobe& strobe, const TrainedPoint& point,
                     double ui, int least)
{
    int trim = map.sweep_trim();
    if (trim < 0) throw std::runtime_error("the sweep has no single DQS trim");
    if (!map.seen(point.vref)) throw std::runtime_error("the sweep has no row at the trained Vref code");

    std::vector<double> rise_s, fall_s, rise_pass, fall_pass;
    for (int code = 0; code < 256; code++) {
        rise_s.push_back(strobe.delay(true, trim, code));
        fall_s.push_back(strobe.delay(false, trim, code));
        rise_pass.push_back(map.rise_mask(point.vref, code));
        fall_pass.push_back(map.fall_mask(point.vref, code));
    }

    std::ofstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot write");
    file << "# trained point and the sweep's windows on its Vref row; pass masks hold one bit a shift\n";
    line(file, "ui_s", {ui});
    line(file, "shift", {static_cast<double>(3 - point.offset)});
    line(file, "least_codes", {static_cast<double>(least)});
    line(file, "point_code", {static_cast<double>(point.delay)});
    line(file, "point_rise_s", {strobe.delay(true, point.trim, point.delay)});
    line(file, "point_fall_s", {strobe.delay(false, point.trim, point.delay)});
    line(file, "rise_s", rise_s);
    line(file, "fall_s", fall_s);
    line(file, "rise_pass", rise_pass);
    line(file, "fall_pass", fall_pass);
    if (!file) throw std::runtime_error(path + ": write failed");
}
