// ==============================================================================
// harness.cpp: Verilated hs_ctrl and rx_gear clocked around the link
// ==============================================================================

#include "harness.h"

#include "Vhs_ctrl.h"
#include "Vrx_gear.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>

LinkParts::LinkParts(const Params& params)
    : read_steps(params, "read"),
      write_steps(params, "write"),
      strobe(params, read_steps),
      vref(params),
      slicer(params),
      noise_v(params.scalar("noise_v_rms")),
      jitter_s(params.scalar("jitter_s_rms")),
      bias_start_s(params.scalar("rx_bias_start_s")),
      dq_delay_s(read_steps.crossing(true, 0.5 * (read_steps.high() + read_steps.low())))
{
}

Harness::Harness(const Params& params, uint64_t seed, bool zq_only)
    : zq(params),
      parts(zq_only ? nullptr : new LinkParts(params)),
      context(new VerilatedContext),
      random(seed)
{
    context->debug(0);
    control_model.reset(new Vhs_ctrl(context.get(), "hs_ctrl"));
    gear.reset(new Vrx_gear(context.get(), "rx_gear"));

    // Reset
    Vhs_ctrl* c = control_model.get();
    c->clk125        = 0;
    c->rst_n         = 0;
    c->reg_addr      = 0;
    c->reg_write     = 0;
    c->reg_wdata     = 0;
    c->zq_q          = 0;
    c->rx_word       = 0;
    c->rx_word_valid = 0;
    gear->clk125     = 0;
    gear->rst_n      = 0;
    gear->clear      = 1;
    gear->words      = 4;
    gear->ui_offset  = 0;
    gear->clk        = 0;
    gear->clkb       = 1;
    gear->q_rise     = 0;
    gear->q_fall     = 0;
    c->eval();
    gear->eval();
    run(3);
    c->rst_n    = 1;
    gear->rst_n = 1;
    c->eval();
    gear->eval();
    run(2);
}

Harness::~Harness()
{
    control_model->final();
    gear->final();
}

// ==============================================================================
// Clock
// ==============================================================================

void Harness::tick()
{
    double edge = static_cast<double>(cycle + 1) * clock_period;
    deliver(edge);

    Vhs_ctrl* c = control_model.get();
    c->rx_word       = gear->word;
    c->rx_word_valid = gear->word_valid;
    if (watching && gear->word_valid) {
        for (size_t i = 0; i < 16; i++) {
            size_t index = 16 * static_cast<size_t>(read_words) + i;
            if (index < watch_bits.size() && static_cast<int>((gear->word >> i) & 1) != watch_bits[index]) read_counted++;
        }
        read_words++;
    }
    c->zq_q          = zq_q;
    c->clk125        = 1;
    gear->clk125     = 1;
    c->eval();
    gear->eval();
    cycle++;
    now = edge;

    after_edge();

    c->clk125    = 0;
    gear->clk125 = 0;
    c->eval();
    gear->eval();
}

void Harness::run(long cycles)
{
    for (long i = 0; i < cycles; i++) tick();
}

// Outputs that moved on this edge reach rx_gear, the ZQ level, the ladder,
// the receiver and the DRAM before the next strobe event.
void Harness::after_edge()
{
    Vhs_ctrl* c = control_model.get();

    gear->clear     = c->rx_clear;
    gear->words     = c->rx_words;
    gear->ui_offset = c->ui_offset;
    gear->eval();

    if (c->zq_clk && !zq_clk_seen) zq_q = zq.decide(c->zq_sel, c->zq_swap, c->zq_pu, c->zq_pd);
    zq_clk_seen = c->zq_clk;

    if (!parts) {
        if (on_edge) on_edge();
        return;
    }

    parts->vref.dq.set(now, c->vref_en, c->vref_code);
    parts->vref.dqs.set(now, c->vref_en, c->dqs_trim);
    code = c->rx_delay;
    trim = c->dqs_trim;

    if (c->bias_en && !bias_on) bias_valid = now + parts->bias_start_s;
    if (!c->bias_en) {
        bias_valid = 1e9;
        rx_valid   = false;
        rx_level   = false;
        gate(now);
    }
    bias_on = c->bias_en;

    if (c->rd_req) {
        double    ui    = c->half_rate ? 1e-9 : 0.5e-9;
        ReadBurst burst = dram.read(now, clock_period, ui, c->rd_words);
        if (!bursts.empty() && bursts.back().ui == ui && std::fabs(bursts.back().end() - burst.first_bit) < 0.01 * ui)
            follow(burst);
        else
            start(burst);
        reads++;
    }

    generate(now, now + clock_period);
    if (on_edge) on_edge();
}

// ==============================================================================
// Strobe path
// ==============================================================================

// rx_en gates the receiver output into the delay line. Both are compared at
// the DRAM's source time, which takes the enable path as long as the DQS path
// to the gate. A rising gate makes a clk rise and a falling gate a clkb rise.
void Harness::generate(double from, double to)
{
    bool en = control_model->rx_en;
    if (en != rx_en) {
        rx_en = en;
        gate(from);
    }

    // A waking reference moves across the idle DQS level with no strobe
    // change, and the receiver output follows it there.
    if (rx_valid) receive(from, dqs_level);

    for (;;) {
        double change = strobe_pending.empty() ? 1e9 : strobe_pending.front().time;
        double valid  = (bias_on && !rx_valid) ? std::max(bias_valid, from) : 1e9;
        double t      = std::min(change, valid);
        if (t >= to) break;

        if (valid <= change) {
            rx_valid = true;
            receive(t, dqs_level);
        } else {
            dqs_level = strobe_pending.front().high;
            strobe_pending.pop_front();
            if (rx_valid) receive(t, dqs_level);
        }
    }
}

// A reference still waking may sit outside the DQS swing, and the receiver
// output then stays where the reference puts it.
void Harness::receive(double time, bool high)
{
    double reference = parts->vref.dqs.at(time);
    double shift     = 0.0;
    bool   level     = high;
    if (!parts->strobe.shift(high, trim, reference, shift)) {
        level = reference < parts->read_steps.low();
        shift = 0.0;
    }
    if (level == rx_level) return;
    rx_level = level;
    gate(time + shift);
}

void Harness::gate(double time)
{
    bool level = rx_en && rx_level;
    if (level == gate_level) return;
    gate_level = level;

    // Edges leave the delay line in the order they entered it. A pulse that
    // its rise and fall delays would close, such as the gate closing on a
    // strobe edge, ends with both edges together and the clock low.
    SlicerEvent event;
    event.rise  = level;
    event.edge  = time;
    event.time  = std::max({time + parts->strobe.delay(level, trim, code) + parts->lag_s + parts->jitter_s * normal(random),
                            now, last_event});
    event.order = event_count++;
    last_event  = event.time;
    events.push(event);
}

// ------------------------------------------------------------------------------
// Read bursts from the DRAM
// ------------------------------------------------------------------------------

void Harness::start(const ReadBurst& burst)
{
    bursts.push_back(burst);
    waves.emplace_back(parts->read_steps, burst.first_bit, burst.ui, burst.bits);
    for (const auto& change : burst.strobe) strobe_pending.push_back(change);
    std::stable_sort(strobe_pending.begin(), strobe_pending.end(),
                     [](const StrobeChange& a, const StrobeChange& b) { return a.time < b.time; });
    while (bursts.size() > 2) {
        bursts.pop_front();
        waves.pop_front();
    }
    first = FirstBit();
}

// A read whose first bit follows the last bit of the one before runs on
// seamlessly: the earlier postamble and this preamble are never sent.
void Harness::follow(const ReadBurst& burst)
{
    ReadBurst& last   = bursts.back();
    double     margin = 0.25 * burst.ui;
    while (!strobe_pending.empty() && strobe_pending.back().time > last.end() - margin) strobe_pending.pop_back();
    for (const auto& change : burst.strobe)
        if (change.time > burst.first_bit - margin) strobe_pending.push_back(change);
    last.bits.insert(last.bits.end(), burst.bits.begin(), burst.bits.end());
    waves.back() = BurstWave(parts->read_steps, last.first_bit, last.ui, last.bits);
}

double Harness::released() const
{
    if (bursts.empty()) return 0.0;
    return bursts.back().end() + 2.0 * bursts.back().ui;
}

double Harness::line(double t) const
{
    for (auto wave = waves.rbegin(); wave != waves.rend(); ++wave) {
        if (wave->start <= t) return wave->at(t);
    }
    return parts->read_steps.high();
}

// ------------------------------------------------------------------------------
// Slicer events into rx_gear
// ------------------------------------------------------------------------------

void Harness::deliver(double until)
{
    if (!parts) return;
    while (!events.empty() && events.top().time < until) {
        SlicerEvent event = events.top();
        events.pop();

        double level    = line(event.time) + parts->noise_v * normal(random);
        double reference = parts->vref.dq.at(event.time);
        int    decision = parts->slicer.decide(event.rise, level - reference, random);

        if (!bursts.empty()) {
            const ReadBurst& burst = bursts.back();
            long index = std::lround((event.edge - burst.first_bit) / burst.ui);
            if (index == -static_cast<long>(gear->ui_offset)) {
                first.sampled = true;
                first.edge    = static_cast<int>(index);
                first.phase   = (event.time - burst.first_bit - parts->dq_delay_s) / burst.ui;
            }
        }

        gear->clk  = event.rise;
        gear->clkb = !event.rise;
        gear->eval();
        if (event.rise) gear->q_rise = decision;
        else            gear->q_fall = decision;
        gear->eval();
        clock_edges++;
    }
}

// ==============================================================================
// Register bus
// ==============================================================================

void Harness::write_register(int address, int data)
{
    Vhs_ctrl* c = control_model.get();
    c->reg_addr  = address & 31;
    c->reg_wdata = data & 0xFFFF;
    c->reg_write = 1;
    c->eval();
    tick();
    c->reg_write = 0;
    c->eval();
}

int Harness::read_register(int address)
{
    Vhs_ctrl* c = control_model.get();
    c->reg_addr = address & 31;
    c->eval();
    return c->reg_rdata;
}

bool Harness::status(int position)
{
    return (read_register(reg::status) >> position) & 1;
}

long Harness::wait_status(int position, bool value, long limit)
{
    for (long cycles = 0; cycles < limit; cycles++) {
        if (status(position) == value) return cycles;
        tick();
    }
    return -1;
}

void Harness::control(int pulses)
{
    write_register(reg::control, pulses | (idle_bit << 8) | (rate_bit << 9));
}

// ==============================================================================
// Firmware
// ==============================================================================

// Settings as a firmware takes them from the parameter set:
//   vref_wait     wake curve inside a quarter of a ladder step of the
//                 highest tap, in clk125 cycles, plus two
//   bias_wait     receiver start-up in clk125 cycles, plus one
//   codes_per_ui  one UI over the mean delay step, for each rate
//   vref sweep    every tap between the settled low and high read levels
Firmware Harness::firmware_settings() const
{
    Firmware settings;
    double step      = (parts->vref.dq.target(63) - parts->vref.dq.target(0)) / 63.0;
    double tolerance = 0.25 * std::fabs(step) / std::max(parts->vref.dq.target(63), parts->vref.dq.target(0));
    settings.vref_wait = static_cast<int>(std::ceil(parts->vref.settle_time(tolerance) / clock_period)) + 2;
    settings.bias_wait = static_cast<int>(std::ceil(parts->bias_start_s / clock_period)) + 1;
    for (int rate = 0; rate < 2; rate++) {
        double ui = rate ? 1e-9 : 0.5e-9;
        settings.codes_per_ui[rate] = std::min(255, static_cast<int>(std::lround(ui / parts->strobe.delay_step())));
    }
    settings.vref_first = 63;
    settings.vref_last  = 0;
    for (int tap = 0; tap < 64; tap++) {
        double level = parts->vref.dq.target(tap);
        if (level > parts->read_steps.low() && level < parts->read_steps.high()) {
            settings.vref_first = std::min(settings.vref_first, tap);
            settings.vref_last  = std::max(settings.vref_last, tap);
        }
    }
    if (settings.vref_first > settings.vref_last) {
        settings.vref_first = 0;
        settings.vref_last  = 63;
    }
    settings.vref_wait = std::min(settings.vref_wait, 0xFFFF);
    return settings;
}

void Harness::program(const Firmware& settings)
{
    write_register(reg::vref_wait, settings.vref_wait);
    write_register(reg::bias_wait, settings.bias_wait);
    write_register(reg::latency, (4 << 8) | dram.latency);
    write_register(reg::codes_per_ui, settings.codes_per_ui[0] | (settings.codes_per_ui[1] << 8));
    write_register(reg::vref_sweep, settings.vref_first | (settings.vref_last << 8));
    write_register(reg::sweep_option, 1 | (2 << 8));
    set_burst(4);
}

void Harness::set_burst(int words)
{
    write_register(reg::burst, words);
}

bool Harness::set_idle(bool idle)
{
    idle_bit = idle;
    control(0);
    return wait_status(bit::idle, idle, 2000000) >= 0;
}

void Harness::set_rate(bool half)
{
    rate_bit = half;
    control(0);
}

long Harness::calibrate()
{
    long start = cycle;
    control(1);
    run(2);
    if (wait_status(bit::zq_done, true, 200000) < 0) return -1;
    return cycle - start;
}

long Harness::train()
{
    long start = cycle;
    control(2);
    run(2);
    if (wait_status(bit::train_done, true, 50000000) < 0) return -1;
    return cycle - start;
}

bool Harness::sequence(int position)
{
    return (read_register(reg::sequence) >> position) & 1;
}

// Words handed over from here on are checked against a burst of this length
void Harness::watch_read(int words)
{
    read_words   = 0;
    read_counted = 0;
    watch_bits   = Prbs7::bits(16 * static_cast<size_t>(words));
    watching     = true;
}

// The count is read once busy has fallen, so it holds this read's errors.
bool Harness::read_once(long& errors, long& bits)
{
    long before_reads = reads;
    int  before       = read_register(reg::prbs_errors);
    if (before > 0x8000) {
        write_register(reg::prbs_errors, 0);
        before = 0;
    }

    int words = read_register(reg::burst) & 15;
    watch_read(words);

    control(4);
    run(2);
    long waited = wait_status(bit::data_busy, false, 100000);
    watching    = false;
    if (waited < 0) return false;
    if (sequence(done::read_refused) || reads == before_reads) return false;
    errors = read_register(reg::prbs_errors) - before;
    bits   = 16L * words;
    return true;
}
