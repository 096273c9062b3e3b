// ==============================================================================
// harness.h: Verilated hs_ctrl and rx_gear clocked around the link
// ==============================================================================

#pragma once

#include "dram.h"
#include "params.h"
#include "read_link.h"
#include "slicer.h"
#include "strobe.h"
#include "vref.h"
#include "registers.h"
#include "zq.h"

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <queue>
#include <random>
#include <vector>

class VerilatedContext;
class Vhs_ctrl;
class Vrx_gear;


namespace bit {
constexpr int zq_busy       = 0;
constexpr int zq_done       = 1;
constexpr int zq_fail       = 2;
constexpr int zq_timeout    = 3;
constexpr int train_busy    = 4;
constexpr int train_done    = 5;
constexpr int train_fail    = 6;
constexpr int train_timeout = 7;
constexpr int idle          = 8;
constexpr int ready         = 9;
constexpr int idle_timeout  = 10;
constexpr int rate_refused  = 11;
constexpr int data_busy     = 12;
constexpr int read_timeout  = 13;
constexpr int half_rate     = 14;
}  // namespace bit

// SEQUENCE register
namespace done {
constexpr int read          = 0;
constexpr int read_refused  = 1;
constexpr int write         = 2;
constexpr int write_refused = 3;
constexpr int train_refused = 4;
constexpr int zq_refused    = 5;
constexpr int read_repeat   = 6;
constexpr int write_repeat  = 7;
constexpr int train_repeat  = 8;
constexpr int zq_repeat     = 9;
}  // namespace done

// ------------------------------------------------------------------------------
// Harness
// ------------------------------------------------------------------------------

struct SlicerEvent {
    double time;
    bool   rise;
    double edge;     // source time of the edge that made it
    long   order;    // gate edges in the order they were made
    bool operator>(const SlicerEvent& other) const
    {
        return time > other.time || (time == other.time && order > other.order);
    }
};

// The read link's parts. A set that holds only the ZQ tables has none.
struct LinkParts {
    explicit LinkParts(const Params& params);

    StepPair read_steps;
    StepPair write_steps;
    Strobe   strobe;
    Vref     vref;
    Slicer   slicer;
    double   noise_v;
    double   jitter_s;
    double   bias_start_s;
    double   dq_delay_s;    // DRAM source edge to the middle of a bit's rise at the slicer
    double   lag_s = 0.0;   // strobe lag added to every slicer clock edge
};

struct Firmware {
    int vref_wait;
    int bias_wait;
    int codes_per_ui[2];
    int vref_first;
    int vref_last;
};

class Harness {
public:
    Harness(const Params& params, uint64_t seed, bool zq_only = false);
    ~Harness();

    // Clock and bus
    void tick();
    void run(long cycles);
    void write_register(int address, int data);
    int  read_register(int address);
    bool status(int position);
    long wait_status(int position, bool value, long limit);
    void control(int pulses);

    // Firmware steps
    Firmware firmware_settings() const;
    void     program(const Firmware& settings);
    void     set_burst(int words);
    bool     set_idle(bool idle);
    void     set_rate(bool half);
    long     calibrate();
    long     train();
    bool     read_once(long& errors, long& bits);
    void     watch_read(int words);
    void     stop_watching() { watching = false; }
    bool     sequence(int position);

    // Words that rx_gear handed over during the last read, and their bit
    // errors against the DRAM's pattern, counted here apart from the logic
    long read_words   = 0;
    long read_counted = 0;

    // Last read as the model saw it
    struct FirstBit {
        bool   sampled = false;   // a strobe edge decided bit 0
        double phase   = 0.0;     // its sample time in UI from bit 0's start
        int    edge    = 0;       // strobe edge index that decided it
    };
    FirstBit first_bit() const { return first; }

    // Source time at which the DRAM releases DQS after the last burst it
    // was asked for, and the flight from the DRAM to the slicer
    double released() const;
    double flight() const { return parts->dq_delay_s; }

    ZqComparator               zq;
    std::unique_ptr<LinkParts> parts;
    Dram                       dram;

    long   cycle = 0;
    double now   = 0.0;
    long   clock_edges = 0;
    long   reads       = 0;

    Vhs_ctrl* ctrl() { return control_model.get(); }

    // Called after every clk125 edge, once the outputs have moved
    std::function<void()> on_edge;

    static constexpr double clock_period = 8e-9;

private:
    void edge_inputs();
    void after_edge();
    void deliver(double until);
    void generate(double from, double to);
    void receive(double time, bool high);
    void start(const ReadBurst& burst);
    void follow(const ReadBurst& burst);
    void gate(double time);
    double line(double t) const;

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vhs_ctrl>         control_model;
    std::unique_ptr<Vrx_gear>         gear;
    std::mt19937_64                   random;
    std::normal_distribution<double>  normal{0.0, 1.0};

    std::priority_queue<SlicerEvent, std::vector<SlicerEvent>, std::greater<SlicerEvent>> events;
    std::deque<StrobeChange> strobe_pending;
    std::deque<BurstWave>    waves;
    std::deque<ReadBurst>    bursts;

    bool   zq_q        = false;
    bool   zq_clk_seen = false;
    bool   rx_en       = false;
    bool   bias_on     = false;
    bool   rx_valid    = false;
    double bias_valid  = 1e9;
    bool   dqs_level   = true;    // DQS at the DRAM side, terminated high when idle
    bool   rx_level    = false;   // receiver output
    bool   gate_level  = false;   // rx_en and receiver output, into the delay line
    int    idle_bit    = 1;
    int    rate_bit    = 0;
    int    code        = 0;
    int    trim        = 8;
    FirstBit first;
    int    edge_index  = 0;
    double last_event  = 0.0;
    long   event_count = 0;
    bool   watching    = false;
    std::vector<int> watch_bits;
};
