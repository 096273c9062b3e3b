// ==============================================================================
// bathtub.cpp: read bathtub, counted and Gaussian estimate
// ==============================================================================

#include "bathtub.h"

#include "dram.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace {

// A quarter of the bits wrong: the sample sits on the neighbouring bit
// for most of the transitions, so the wall is well past any BER of interest.
constexpr double closed_ratio = 0.25;

// Counted bits a read, as the idle-exit runs take them
constexpr int burst_words = 15;

constexpr double lowest_ratio = 1e-300;

}  // namespace

double gaussian_tail(double margin, double sigma)
{
    if (sigma > 0.0) return 0.5 * std::erfc(margin / (sigma * std::sqrt(2.0)));
    if (margin > 0.0) return 0.0;
    if (margin < 0.0) return 1.0;
    return 0.5;
}

// ==============================================================================
// Estimate
// ==============================================================================

EyeEstimate::EyeEstimate(const LinkParts& parts_in, double ui_in, int sent_words, int compared_words, int offset_in,
                         int trim_in, int vref)
    : parts(&parts_in),
      bits(Prbs7::bits(16 * static_cast<size_t>(sent_words))),
      wave(parts_in.read_steps, 0.0, ui_in, bits),
      ui(ui_in),
      compared(16 * static_cast<size_t>(compared_words)),
      offset(offset_in),
      trim(trim_in),
      reference(parts_in.vref.dq.target(vref))
{
    // The DRAM's DQS has no edge at -3 UI, so offset 3 leaves bit 0 unsampled
    if (offset < 0 || offset > 2) throw std::runtime_error("bathtub needs a UI offset from 0 to 2");
    if (compared > bits.size()) throw std::runtime_error("bathtub compares more bits than the DRAM sends");
}

// Strobe edge j samples bit j + offset, at
//   t_j = j T + s(edge, trim) + d(code) - d(0)
// and the slicer sees the noiseless margin of that bit, its offset included,
//   m = +-(v(t_j) - Vref - offset(edge))
// with the sign that makes a right decision positive. Noise and jitter
// through the local slope add in power,
//   sigma^2 = sigma_n^2 + (sigma_j dv/dt)^2
// and a decision inside the resolution band +-x_min is a fair coin:
//   P = (Q((m - x_min) / sigma) + Q((m + x_min) / sigma)) / 2
double EyeEstimate::error_ratio(int code) const
{
    const Slicer& slicer = parts->slicer;
    double        step   = parts->read_steps.dt;
    double        sum    = 0.0;

    for (size_t b = 0; b < compared; b++) {
        long   j      = static_cast<long>(b) - offset;
        bool   rising = j % 2 == 0;
        double t      = static_cast<double>(j) * ui + parts->strobe.delay(rising, trim, code);

        double x      = wave.at(t) - reference - (rising ? slicer.offset_rise : slicer.offset_fall);
        double margin = bits[b] ? x : -x;
        double slope  = (wave.at(t + step) - wave.at(t - step)) / (2.0 * step);
        double sigma  = std::hypot(parts->noise_v, parts->jitter_s * slope);

        sum += 0.5 * (gaussian_tail(margin - slicer.min_v, sigma) + gaussian_tail(margin + slicer.min_v, sigma));
    }
    return sum / static_cast<double>(compared);
}

// The same chance with the jitter taken over its distribution rather than
// through the slope, on a grid of 0.05 sigma_j to +-8 sigma_j. It checks the
// first-order estimate where the edge bends within a few sigma_j.
double EyeEstimate::integrated_ratio(int code) const
{
    const Slicer& slicer = parts->slicer;
    const int     points = 160;
    const double  cell   = 0.05;

    std::vector<double> weight(2 * points + 1);
    double total = 0.0;
    for (int i = -points; i <= points; i++) {
        double z = i * cell;
        weight[static_cast<size_t>(i + points)] = std::exp(-0.5 * z * z);
        total += weight[static_cast<size_t>(i + points)];
    }
    for (auto& item : weight) item /= total;

    double sum = 0.0;
    for (size_t b = 0; b < compared; b++) {
        long   j      = static_cast<long>(b) - offset;
        bool   rising = j % 2 == 0;
        double t      = static_cast<double>(j) * ui + parts->strobe.delay(rising, trim, code);
        double own    = rising ? slicer.offset_rise : slicer.offset_fall;

        for (int i = -points; i <= points; i++) {
            double x      = wave.at(t + i * cell * parts->jitter_s) - reference - own;
            double margin = bits[b] ? x : -x;
            double chance = 0.5 * (gaussian_tail(margin - slicer.min_v, parts->noise_v) +
                                   gaussian_tail(margin + slicer.min_v, parts->noise_v));
            sum += weight[static_cast<size_t>(i + points)] * chance;
        }
    }
    return sum / static_cast<double>(compared);
}

double EyeEstimate::phase(int code, int from) const
{
    return (parts->strobe.delay(true, trim, code) - parts->strobe.delay(true, trim, from)) / ui;
}

// ==============================================================================
// Tub figures
// ==============================================================================

size_t Tub::trained_index() const
{
    for (size_t index = 0; index < rows.size(); index++)
        if (rows[index].code == trained_code) return index;
    throw std::runtime_error("bathtub has no row at the trained code");
}

namespace {

double log_ratio(double ratio)
{
    return std::log10(std::max(ratio, lowest_ratio));
}

// Walk out from the trained row in one direction to the first row above ratio
double edge(const std::vector<TubRow>& rows, size_t trained, double ratio, int direction, double TubRow::*figure)
{
    long index = static_cast<long>(trained);
    if (rows[trained].*figure > ratio) return rows[trained].phase;

    for (long next = index + direction; next >= 0 && next < static_cast<long>(rows.size()); next += direction) {
        const TubRow& inside  = rows[static_cast<size_t>(next - direction)];
        const TubRow& outside = rows[static_cast<size_t>(next)];
        if (outside.*figure <= ratio) continue;

        double low  = log_ratio(inside.*figure);
        double high = log_ratio(outside.*figure);
        double part = (std::log10(ratio) - low) / (high - low);
        return inside.phase + part * (outside.phase - inside.phase);
    }
    return direction < 0 ? rows.front().phase : rows.back().phase;
}

}  // namespace

double Tub::left_edge(double ratio, bool integrated) const
{
    return edge(rows, trained_index(), ratio, -1, integrated ? &TubRow::integrated : &TubRow::estimate);
}

double Tub::right_edge(double ratio, bool integrated) const
{
    return edge(rows, trained_index(), ratio, 1, integrated ? &TubRow::integrated : &TubRow::estimate);
}

double Tub::counted_width() const
{
    size_t index = trained_index();
    if (rows[index].errors > 0) return 0.0;

    size_t left = index, right = index;
    while (left > 0 && rows[left - 1].errors == 0) left--;
    while (right + 1 < rows.size() && rows[right + 1].errors == 0) right++;
    return rows[right].phase - rows[left].phase;
}

void Tub::write(const std::string& path, const TubCodes& codes, double noise, double jitter) const
{
    std::ofstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot write");
    char line[200];
    std::snprintf(line, sizeof line,
                  "# phase_ui delay_code errors bits ber_estimate; rate %d Gb/s noise %.6g V jitter %.6g s; "
                  "trained %d offset %d vref %d trim %d\n",
                  codes.half ? 1 : 2, noise, jitter, codes.delay, codes.offset, codes.vref, codes.trim);
    file << line;
    for (const auto& row : rows) {
        std::snprintf(line, sizeof line, "%.6f %d %ld %ld %.6e\n", row.phase, row.code, row.errors, row.bits,
                      row.estimate);
        file << line;
    }
}

// ==============================================================================
// Sweep
// ==============================================================================

Tub sweep_bathtub(Harness& link, const TubCodes& codes, long bits_wanted)
{
    Tub tub;
    tub.trained_code = codes.delay;

    double ui      = codes.half ? 1e-9 : 0.5e-9;
    int    address = reg::rx_codes + 4 * (codes.half ? 1 : 0);

    link.set_burst(burst_words);
    EyeEstimate estimate(*link.parts, ui, burst_words, burst_words, codes.offset, codes.trim, codes.vref);

    auto measure = [&](int code) {
        TubRow row{estimate.phase(code, codes.delay), code, 0, 0, estimate.error_ratio(code),
                   estimate.integrated_ratio(code)};
        link.write_register(address, code | (codes.offset << 8));
        long errors = 0, bits = 0, refused = 0;

        while (row.bits < bits_wanted) {
            if (link.read_once(errors, bits)) {
                row.errors += errors;
                row.bits += bits;
                refused = 0;
            } else {
                tub.refused++;
                if (++refused > 1000) throw std::runtime_error("reads refused at delay code " + std::to_string(code));
            }
        }
        return row;
    };
    auto closed = [](const TubRow& row) {
        return row.estimate >= closed_ratio || row.errors >= closed_ratio * static_cast<double>(row.bits);
    };

    tub.rows.push_back(measure(codes.delay));
    for (int direction : {-1, 1}) {
        for (int code = codes.delay + direction; code >= 0 && code <= 255; code += direction) {
            tub.rows.push_back(measure(code));
            if (!closed(tub.rows.back())) continue;
            (direction < 0 ? tub.left_closed : tub.right_closed) = true;
            break;
        }
    }
    std::sort(tub.rows.begin(), tub.rows.end(), [](const TubRow& a, const TubRow& b) { return a.phase < b.phase; });

    // Trained codes back
    link.write_register(address, codes.delay | (codes.offset << 8));
    link.set_burst(4);
    return tub;
}
