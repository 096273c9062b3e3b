// ==============================================================================
// read_link.cpp: read waveform by step-response superposition
// ==============================================================================

#include "read_link.h"

#include <algorithm>
#include <cmath>

StepPair::StepPair(const Params& params, const std::string& prefix)
    : dt(params.scalar(prefix + "_dt")),
      rise_v(params.table(prefix + "_rise_v")),
      fall_v(params.table(prefix + "_fall_v"))
{
    if (!(dt > 0.0)) throw ParamsError(params.path + ": " + prefix + "_dt must be positive");
    if (rise_v.size() != fall_v.size())
        throw ParamsError(params.path + ": " + prefix + "_rise_v and " + prefix + "_fall_v differ in length");
    if (!(high() > low())) throw ParamsError(params.path + ": " + prefix + " steps do not start apart");

    // Each step ends where the other starts, so a rise and a fall return the
    // line to its level. The tables end a few tenths of a millivolt apart,
    // which would pile up over a long burst; a ramp over each table closes it.
    double n         = static_cast<double>(rise_v.size() - 1);
    double rise_miss = fall_v.front() - rise_v.back();
    double fall_miss = rise_v.front() - fall_v.back();
    for (size_t i = 1; i < rise_v.size(); i++) {
        rise_v[i] += rise_miss * static_cast<double>(i) / n;
        fall_v[i] += fall_miss * static_cast<double>(i) / n;
    }
}

double StepPair::lookup(const std::vector<double>& table, double t) const
{
    if (t <= 0.0) return table.front();
    double position = t / dt;
    if (position >= static_cast<double>(table.size() - 1)) return table.back();
    size_t index    = static_cast<size_t>(position);
    if (index + 1 >= table.size()) return table.back();
    double fraction = position - static_cast<double>(index);
    return table[index] + fraction * (table[index + 1] - table[index]);
}

double StepPair::crossing(bool rising, double level) const
{
    const auto& table = rising ? rise_v : fall_v;
    for (size_t i = 1; i < table.size(); i++) {
        double a = table[i - 1] - level;
        double b = table[i] - level;
        if ((rising && a < 0.0 && b >= 0.0) || (!rising && a > 0.0 && b <= 0.0))
            return dt * (static_cast<double>(i - 1) + a / (a - b));
    }
    return -1.0;
}

// ------------------------------------------------------------------------------
// Superposed burst
// ------------------------------------------------------------------------------

BurstWave::BurstWave(const StepPair& steps_in, double start_in, double ui_in, const std::vector<int>& bits)
    : start(start_in), ui(ui_in), steps(&steps_in)
{
    int    level = 1;
    double sum   = 0.0;
    double rise_settled = steps->rise(steps->length()) - steps->low();
    double fall_settled = steps->fall(steps->length()) - steps->high();

    auto change = [&](double t, bool up) {
        settled.push_back(sum);
        times.push_back(t);
        rising.push_back(up);
        sum += up ? rise_settled : fall_settled;
    };
    for (size_t k = 0; k < bits.size(); k++) {
        if (bits[k] != level) change(start + ui * static_cast<double>(k), bits[k] != 0);
        level = bits[k];
    }
    if (level == 0) change(start + ui * static_cast<double>(bits.size()), true);
    settled.push_back(sum);
}

double BurstWave::at(double t) const
{
    // changes older than the response length count only their settled step
    size_t last  = static_cast<size_t>(std::upper_bound(times.begin(), times.end(), t) - times.begin());
    size_t first = static_cast<size_t>(std::upper_bound(times.begin(), times.end(), t - steps->length()) - times.begin());
    double v = steps->high() + settled[first];
    for (size_t i = first; i < last; i++) {
        double tau = t - times[i];
        v += rising[i] ? steps->rise(tau) - steps->low() : steps->fall(tau) - steps->high();
    }
    return v;
}
