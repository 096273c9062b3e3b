// ==============================================================================
// bathtub.h: read bathtub, counted and Gaussian estimate
// ==============================================================================

#pragma once

#include "harness.h"
#include "read_link.h"

#include <string>
#include <vector>

// Q(margin / sigma), the chance that a Gaussian of this sigma takes the
// margin away. A sigma of zero gives a step.
double gaussian_tail(double margin, double sigma);

// ------------------------------------------------------------------------------
// Estimate from the noiseless burst
// ------------------------------------------------------------------------------

// The burst the DRAM sends, sampled by every slicer edge of the compared bits
// at one delay code, with the ladder and the DQS reference settled
class EyeEstimate {
public:
    EyeEstimate(const LinkParts& parts, double ui, int sent_words, int compared_words, int offset, int trim,
                int vref);

    double error_ratio(int code) const;
    double integrated_ratio(int code) const;
    double phase(int code, int from) const;

private:
    const LinkParts* parts;
    std::vector<int> bits;
    BurstWave        wave;
    double           ui;
    size_t           compared;
    int              offset;
    int              trim;
    double           reference;
};

// ------------------------------------------------------------------------------
// Sweep
// ------------------------------------------------------------------------------

struct TubRow {
    double phase;      // UI from the trained code
    int    code;
    long   errors;
    long   bits;
    double estimate;
    double integrated;   // check of the estimate, not written
};

struct TubCodes {
    bool half;
    int  delay;
    int  offset;
    int  vref;
    int  trim;
};

struct Tub {
    std::vector<TubRow> rows;   // ascending phase
    int                 trained_code = 0;
    bool                left_closed  = false;
    bool                right_closed = false;
    long                refused      = 0;

    size_t        trained_index() const;
    const TubRow& trained() const { return rows[trained_index()]; }

    // Phases where the estimate crosses ratio on each side, interpolated in
    // log10 between codes, or the last code swept when it never does
    double left_edge(double ratio, bool integrated = false) const;
    double right_edge(double ratio, bool integrated = false) const;
    double width(double ratio, bool integrated = false) const
    {
        return right_edge(ratio, integrated) - left_edge(ratio, integrated);
    }

    // Span of the error-free codes around the trained one
    double counted_width() const;

    void write(const std::string& path, const TubCodes& codes, double noise, double jitter) const;
};

// Reads at every delay code out from the trained one, at the trained offset,
// Vref and trim, until the window closes on each side
Tub sweep_bathtub(Harness& link, const TubCodes& codes, long bits_wanted);
