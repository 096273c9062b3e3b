// ==============================================================================
// main.cpp: hs_link command line
// ==============================================================================

#include "bathtub.h"
#include "harness.h"
#include "params.h"
#include "pass_map.h"
#include "placement.h"

#include "Vhs_ctrl.h"
#include "Vhs_ctrl___024root.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

const char* usage =
    "usage: hs_link zq PARAMS [--pin resistor|open|short]\n"
    "       hs_link link PARAMS [--seed N] [--bits N] [--vref-wait N]\n"
    "       hs_link train PARAMS [--rate 2|1] [--seed N] [--dead-dq] [--most-offset N] [--strobe-lag PS] [--reads N]\n"
    "                    [--burst N] [--map FILE] [--placement FILE]\n"
    "       hs_link reads PARAMS [--rate 2|1] [--seed N]\n"
    "       hs_link abort PARAMS [--rate 2|1] [--seed N] [--bits N]\n"
    "       hs_link stops PARAMS [--rate 2|1] [--seed N]\n"
    "       hs_link lengths PARAMS [--rate 2|1] [--seed N]\n"
    "       hs_link refusals PARAMS [--seed N]\n"
    "       hs_link drift PARAMS [--bits N]\n"
    "       hs_link rates PARAMS [--seed N] [--bits N]\n"
    "       hs_link registers PARAMS\n"
    "       hs_link eye PARAMS --pu N --pd N --vref N --trim N --delay N --out FILE [--rate 2|1]\n"
    "       hs_link bathtub PARAMS [--rate 2|1] [--bits N] [--seed N] --out FILE\n";

struct Options {
    std::string              command;
    std::string              params;
    std::map<std::string, std::string> values;
    std::vector<std::string> flags;

    bool flag(const std::string& name) const
    {
        for (const auto& item : flags)
            if (item == name) return true;
        return false;
    }

    bool has(const std::string& name) const { return values.count(name) != 0; }

    std::string text(const std::string& name) const
    {
        auto item = values.find(name);
        if (item == values.end()) throw UsageError("--" + name + " is required");
        return item->second;
    }

    long number(const std::string& name, long fallback, long low, long high) const
    {
        if (!has(name)) return fallback;
        const std::string& value = text(name);
        char* end = nullptr;
        long  result = std::strtol(value.c_str(), &end, 10);
        if (value.empty() || *end != '\0' || result < low || result > high)
            throw UsageError("--" + name + " takes a whole number from " + std::to_string(low) + " to " +
                             std::to_string(high));
        return result;
    }
};

Options parse(int argc, char** argv)
{
    static const std::vector<std::string> switches = {"dead-dq"};
    Options options;
    if (argc < 3) throw UsageError("a command and a parameter file are required");
    options.command = argv[1];
    options.params  = argv[2];
    for (int i = 3; i < argc; i++) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) throw UsageError("unexpected argument " + word);
        std::string name = word.substr(2);
        bool is_switch = false;
        for (const auto& item : switches) is_switch = is_switch || item == name;
        if (is_switch) {
            options.flags.push_back(name);
        } else {
            if (i + 1 >= argc) throw UsageError(word + " needs a value");
            if (options.values.count(name)) throw UsageError(word + " given twice");
            options.values[name] = argv[++i];
        }
    }
    return options;
}

void print(const char* name, double value)
{
    if (value == std::floor(value) && std::fabs(value) < 1e15) std::printf("%s = %.0f\n", name, value);
    else                                                       std::printf("%s = %.6g\n", name, value);
}

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

// ------------------------------------------------------------------------------
// Shared steps
// ------------------------------------------------------------------------------

struct Trained {
    long cycles   = -1;
    bool fail     = true;
    bool timeout  = false;
    int  delay    = 0;
    int  offset   = 0;
    int  vref     = 0;
    int  trim     = 0;
    int  width    = 0;
    bool crossing = false;
};

Trained codes_of(Harness& link, int rate, long cycles)
{
    Trained result;
    int status      = link.read_register(reg::status);
    int rx          = link.read_register(reg::rx_codes + 4 * rate);
    int levels      = link.read_register(reg::vref_codes + 4 * rate);
    int window      = link.read_register(reg::window + 4 * rate);
    result.cycles   = cycles;
    result.fail     = cycles < 0 || ((status >> bit::train_fail) & 1);
    result.timeout  = (status >> bit::train_timeout) & 1;
    result.delay    = rx & 255;
    result.offset   = (rx >> 8) & 3;
    result.vref     = levels & 63;
    result.trim     = (levels >> 8) & 15;
    result.width    = window & 255;
    result.crossing = (window >> 8) & 1;
    return result;
}

void print_codes(const char* suffix, const Trained& codes)
{
    auto named = [&](const char* name) { return std::string(name) + suffix; };
    print(named("training_cycles").c_str(), static_cast<double>(codes.cycles));
    print(named("train_fail").c_str(), codes.fail);
    print(named("delay_code").c_str(), codes.delay);
    print(named("ui_offset").c_str(), codes.offset);
    print(named("vref_code").c_str(), codes.vref);
    print(named("dqs_trim").c_str(), codes.trim);
    print(named("window_codes").c_str(), codes.width);
    print(named("crossing_rule").c_str(), codes.crossing);
}

// Bring-up on programmed registers: ZQ, idle exit at the rate, training there
Trained bring_up(Harness& link, bool half)
{
    link.calibrate();
    link.set_rate(half);
    link.set_idle(false);
    link.wait_status(bit::ready, true, 200000);
    long cycles = link.train();
    return codes_of(link, half, cycles);
}

// Firmware settings, then bring-up, with the trained codes printed
Trained trained_at(Harness& link, bool half)
{
    link.program(link.firmware_settings());
    Trained codes = bring_up(link, half);
    print_codes("", codes);
    return codes;
}

// Idle entry and exit at a rate, then reads from the first one hs_ctrl permits
struct ExitResult {
    long errors  = 0;
    long bits    = 0;
    long refused = 0;
};

ExitResult idle_exit(Harness& link, bool half, long bits_wanted)
{
    ExitResult result;
    link.set_idle(true);
    link.set_rate(half);
    link.set_burst(15);
    link.set_idle(false);

    // A firmware polls for ready. A refused request is counted, never a bit.
    while (result.bits < bits_wanted) {
        long errors = 0, bits = 0;
        if (link.read_once(errors, bits)) {
            result.errors += errors;
            result.bits += bits;
        } else {
            result.refused++;
            if (result.refused > 100000) break;
        }
    }
    link.set_burst(4);
    return result;
}

// ==============================================================================
// Commands
// ==============================================================================

int command_zq(const Params& params, const Options& options)
{
    Harness link(params, 1, true);
    std::string pin = options.has("pin") ? options.text("pin") : "resistor";
    if (pin != "resistor" && pin != "open" && pin != "short") throw UsageError("--pin takes resistor, open or short");
    params.scalar("vddq");
    params.finish();

    // A pin fault is calibrated after a good run, whose codes must stay
    long cycles = link.calibrate();
    int  good   = link.read_register(reg::zq_codes);
    if (pin != "resistor") {
        link.zq.pin = pin == "open" ? ZqComparator::Pin::open : ZqComparator::Pin::shorted;
        cycles      = link.calibrate();
    }

    int status = link.read_register(reg::status);
    int codes  = link.read_register(reg::zq_codes);
    print("pu_code", codes & 63);
    print("pd_code", (codes >> 8) & 63);
    print("zq_fail", cycles < 0 || ((status >> bit::zq_fail) & 1));
    print("zq_timeout", (status >> bit::zq_timeout) & 1);
    print("zq_cycles", static_cast<double>(cycles));
    if (pin != "resistor") print("codes_kept", codes == good);
    return cycles < 0 ? 1 : 0;
}

int command_link(const Params& params, const Options& options)
{
    long seed = options.number("seed", 1, 0, 1L << 62);
    long bits = options.number("bits", 1000000, 1, 1L << 40);
    Harness link(params, static_cast<uint64_t>(seed));
    params.finish();

    Firmware settings = link.firmware_settings();
    if (options.has("vref-wait")) settings.vref_wait = static_cast<int>(options.number("vref-wait", 0, 1, 0xFFFF));
    link.program(settings);

    long zq_cycles = link.calibrate();
    int  zq_codes  = link.read_register(reg::zq_codes);
    bool zq_fail   = zq_cycles < 0 || link.status(bit::zq_fail);

    // Training at both rates before the slice first sleeps
    link.set_idle(false);
    link.wait_status(bit::ready, true, 200000);
    Trained fast = codes_of(link, 0, link.train());
    link.set_idle(true);
    link.set_rate(true);
    link.set_idle(false);
    link.wait_status(bit::ready, true, 200000);
    Trained slow = codes_of(link, 1, link.train());

    ExitResult exit_fast = idle_exit(link, false, bits);
    ExitResult exit_slow = idle_exit(link, true, bits);

    print("pu_code", zq_codes & 63);
    print("pd_code", (zq_codes >> 8) & 63);
    print("zq_fail", zq_fail);
    print_codes("", fast);
    print_codes("_1g", slow);
    print("vref_wait_cycles", settings.vref_wait);
    print("bias_wait_cycles", settings.bias_wait);
    print("idle_exit_errors_2g", static_cast<double>(exit_fast.errors));
    print("idle_exit_bits_2g", static_cast<double>(exit_fast.bits));
    print("idle_exit_errors_1g", static_cast<double>(exit_slow.errors));
    print("idle_exit_bits_1g", static_cast<double>(exit_slow.bits));
    print("idle_exit_errors", static_cast<double>(exit_fast.errors + exit_slow.errors));
    print("idle_exit_bits", static_cast<double>(std::min(exit_fast.bits, exit_slow.bits)));
    print("noise_v_rms", link.parts->noise_v);
    print("jitter_s_rms", link.parts->jitter_s);
    print("cpu_s", cpu_seconds());
    return 0;
}

// Training at one rate, then one read at the trained codes
int command_train(const Params& params, const Options& options)
{
    long seed = options.number("seed", 1, 0, 1L << 62);
    long rate = options.number("rate", 2, 1, 2);
    Harness link(params, static_cast<uint64_t>(seed));
    link.dram.dead_dq = options.flag("dead-dq");
    link.parts->lag_s = 1e-12 * static_cast<double>(options.number("strobe-lag", 0, -2000, 2000));
    params.finish();

    PassMap map;
    map.attach(link);
    Firmware settings = link.firmware_settings();
    link.program(settings);
    if (options.has("most-offset"))
        link.write_register(reg::sweep_option, 1 | (static_cast<int>(options.number("most-offset", 2, 0, 3)) << 8));
    if (options.has("burst")) link.set_burst(static_cast<int>(options.number("burst", 4, 1, 15)));

    int     half  = rate == 1;
    long    reads = options.number("reads", 1, 1, 1000000);
    Trained codes = bring_up(link, half);
    long    errors = 0, bits = 0;
    bool    read   = link.read_once(errors, bits);
    Harness::FirstBit first = link.first_bit();
    for (long more = 1; read && more < reads; more++) {
        long some = 0, counted = 0;
        read = link.read_once(some, counted);
        errors += some;
        bits += counted;
    }

    // Windows on the row of the trained Vref, and the chosen code's margins
    int    least   = settings.codes_per_ui[half] < 8 ? 1 : settings.codes_per_ui[half] / 4;
    auto   rows    = map.windows(codes.vref, least);
    int    shift   = 3 - codes.offset;
    double margin  = -1.0;
    for (const auto& window : rows) {
        if (window.shift == shift && window.first <= codes.delay && codes.delay <= window.last) {
            int low  = codes.delay - window.first;
            int high = window.last - codes.delay;
            margin   = static_cast<double>(std::min(low, high)) / settings.codes_per_ui[half];
        }
    }

    print_codes("", codes);
    print("train_timeout", codes.timeout);
    print("codes_per_ui", settings.codes_per_ui[half]);
    print("windows", static_cast<double>(rows.size()));
    print("margin_ui", margin);
    print("read_done", read);
    print("read_errors", static_cast<double>(errors));
    print("read_bits", static_cast<double>(bits));
    print("first_bit_sampled", first.sampled);
    print("first_bit_phase_ui", first.phase);
    if (options.has("map")) map.write(options.text("map"), codes.vref, codes.delay);
    // A failed training has no point to place, and leaves no file
    if (options.has("placement") && !codes.fail)
        write_placement(options.text("placement"), map, link.parts->strobe,
                        {codes.vref, codes.delay, codes.offset, codes.trim}, half ? 1e-9 : 0.5e-9, least);
    print("cpu_s", cpu_seconds());
    return 0;
}

// ------------------------------------------------------------------------------
// Exact bursts, isolated reads and the error count of each read
// ------------------------------------------------------------------------------

struct ReadResult {
    long errors  = 0;    // from PRBS_ERRORS
    long counted = 0;    // counted here against the DRAM's pattern
    long words   = 0;    // words rx_gear handed over
    bool done    = false;
    bool timeout = false;
};

ReadResult read_checked(Harness& link)
{
    ReadResult result;
    long bits = 0;
    result.done    = link.read_once(result.errors, bits);
    result.counted = link.read_counted;
    result.words   = link.read_words;
    result.timeout = link.status(bit::read_timeout);
    return result;
}

// Two isolated reads in a row for each burst length, then one read at a
// code half a UI off the trained one between two reads at the trained code
int command_reads(const Params& params, const Options& options)
{
    long seed = options.number("seed", 1, 0, 1L << 62);
    long rate = options.number("rate", 2, 1, 2);
    Harness link(params, static_cast<uint64_t>(seed));
    params.finish();

    Firmware settings = link.firmware_settings();
    link.program(settings);
    bool    half  = rate == 1;
    Trained codes = bring_up(link, half);
    print_codes("", codes);

    for (int words : {1, 2, 4}) {
        link.set_burst(words);
        long errors = 0, counted = 0, delivered = 0, done = 0, timeouts = 0;
        for (int read = 0; read < 2; read++) {
            ReadResult result = read_checked(link);
            errors += result.errors;
            counted += result.counted;
            delivered += result.words;
            done += result.done;
            timeouts += result.timeout;
        }
        std::string name = "burst_" + std::to_string(words);
        print((name + "_errors").c_str(), static_cast<double>(errors));
        print((name + "_counted").c_str(), static_cast<double>(counted));
        print((name + "_words").c_str(), static_cast<double>(delivered));
        print((name + "_words_wanted").c_str(), 2.0 * words);
        print((name + "_reads_done").c_str(), static_cast<double>(done));
        print((name + "_timeouts").c_str(), static_cast<double>(timeouts));
    }

    // The failing code sits on the crossing half a UI from the trained one
    link.set_burst(4);
    int address = reg::rx_codes + 4 * (half ? 1 : 0);
    int away    = codes.delay + settings.codes_per_ui[half] / 2;
    if (away > 255) away = codes.delay - settings.codes_per_ui[half] / 2;
    ReadResult before = read_checked(link);
    link.write_register(address, away | (codes.offset << 8));
    ReadResult failing = read_checked(link);
    link.write_register(address, codes.delay | (codes.offset << 8));
    ReadResult after = read_checked(link);

    print("failing_code", away);
    print("before_errors", static_cast<double>(before.errors));
    print("failing_errors", static_cast<double>(failing.errors));
    print("failing_counted", static_cast<double>(failing.counted));
    print("failing_timeout", failing.timeout);
    print("after_errors", static_cast<double>(after.errors));
    print("cpu_s", cpu_seconds());
    return 0;
}

// ------------------------------------------------------------------------------
// Idle time-out in the middle of a burst, then idle exit
// ------------------------------------------------------------------------------

int command_abort(const Params& params, const Options& options)
{
    long seed = options.number("seed", 1, 0, 1L << 62);
    long rate = options.number("rate", 2, 1, 2);
    long bits = options.number("bits", 20000, 1, 1L << 40);
    Harness link(params, static_cast<uint64_t>(seed));
    params.finish();

    bool half = rate == 1;
    trained_at(link, half);

    // With no time-out allowed the slice aborts the read as soon as idle is
    // asked for. The request goes in once rx_gear has handed over a word.
    int timeout = link.read_register(reg::timeout);
    link.write_register(reg::timeout, 0);
    link.set_burst(15);
    Vhs_ctrl* c = link.ctrl();

    // No request may leave while the abort flag is high, and the read's done
    // waits for its burst to leave the line
    long   abort_requests = 0;
    double read_end       = -1.0;
    link.on_edge = [&]() {
        if (c->rootp->hs_ctrl__DOT__abort && c->rd_req) abort_requests++;
        if (c->rootp->hs_ctrl__DOT__read_done && read_end < 0.0) read_end = link.now;
    };
    link.control(4);
    long words = 0;
    for (long cycles = 0; cycles < 1000 && words == 0; cycles++) {
        link.tick();
        words += c->rx_word_valid;
    }
    for (int cycles = 0; cycles < 2 * (half ? 2 : 1); cycles++) {
        link.tick();
        words += c->rx_word_valid;
    }
    bool cut = words > 0 && words < 15 && link.status(bit::data_busy);
    link.set_idle(true);
    link.run(2);
    bool idle_timeout = link.status(bit::idle_timeout);
    bool read_timeout = link.status(bit::read_timeout);
    double line_gap   = 1e9 * (read_end - link.released() - link.flight());
    link.on_edge      = nullptr;
    link.write_register(reg::timeout, timeout);

    ExitResult exit = idle_exit(link, half, bits);
    link.set_burst(15);
    ReadResult first = read_checked(link);

    print("words_before_abort", static_cast<double>(words));
    print("abort_mid_burst", cut);
    print("idle_timeout", idle_timeout);
    print("read_timeout", read_timeout);
    print("abort_requests", static_cast<double>(abort_requests));
    print("abort_line_gap_ns", line_gap);
    print("errors_after", static_cast<double>(exit.errors));
    print("bits_after", static_cast<double>(exit.bits));
    print("refused_after", static_cast<double>(exit.refused));
    print("next_read_errors", static_cast<double>(first.errors));
    print("next_read_counted", static_cast<double>(first.counted));
    print("next_read_words", static_cast<double>(first.words));
    print("cpu_s", cpu_seconds());
    return 0;
}

// ------------------------------------------------------------------------------
// Training time-outs inside a burst, then a read, a write and idle entry
// ------------------------------------------------------------------------------

// Where a time-out strikes, from the burst engine's outputs: before the
// request, from the request to the first word, among the words, or with
// only the last word to come
const char* const strike_names[] = {"request", "preamble", "words", "last"};
constexpr int     strike_count   = 4;

struct StopWatch {
    long   words          = 0;      // words taken since rx_clear fell
    int    strike         = -1;
    long   strike_cycle   = 0;
    long   late_requests  = 0;      // rd_req after the edge the time-out stops
    long   sleep_outputs  = 0;      // rd_req or rx_en while the slice sleeps
    double enabled        = -1.0;   // first edge with a write driver on
};

struct StopResult {
    int    strike      = -1;
    bool   flagged     = false;     // done, fail and time-out reported
    bool   quiet       = false;     // rx_en low, rx_gear cleared, no request at done
    long   late        = 0;
    double line_gap_ns = 0.0;       // done less the last burst's release at the slicer
};

int command_stops(const Params& params, const Options& options)
{
    long seed = options.number("seed", 1, 0, 1L << 62);
    long rate = options.number("rate", 2, 1, 2);
    Harness link(params, static_cast<uint64_t>(seed));
    params.finish();

    bool half = rate == 1;
    trained_at(link, half);

    Vhs_ctrl* c = link.ctrl();
    StopWatch watch;
    link.on_edge = [&]() {
        watch.words = c->rx_clear ? 0 : watch.words + c->rx_word_valid;
        bool striking = c->rootp->hs_ctrl__DOT__training__DOT__timed_out && c->rootp->hs_ctrl__DOT__train_busy;
        if (striking && watch.strike < 0) {
            if (c->rx_clear)                    watch.strike = 0;
            else if (watch.words == 0)          watch.strike = 1;
            else if (watch.words + 1 < c->rx_words) watch.strike = 2;
            else                                watch.strike = 3;
            watch.strike_cycle = link.cycle;
        }
        if (c->rd_req && watch.strike >= 0 && link.cycle > watch.strike_cycle) watch.late_requests++;
        if (!c->vref_en && (c->rd_req || c->rx_en)) watch.sleep_outputs++;
        if ((c->dq_oe || c->dqs_oe) && watch.enabled < 0.0) watch.enabled = link.now;
    };

    int  timeout = link.read_register(reg::timeout);
    auto stopped = [&](int limit) {
        StopResult result;
        watch = StopWatch();
        link.write_register(reg::timeout, limit);
        link.control(2);
        link.run(2);
        long waited        = link.wait_status(bit::train_done, true, 1000000);
        result.strike      = watch.strike;
        result.flagged     = waited >= 0 && link.status(bit::train_fail) && link.status(bit::train_timeout);
        result.quiet       = !c->rx_en && c->rx_clear && !c->rd_req;
        result.late        = watch.late_requests;
        result.line_gap_ns = 1e9 * (link.now - link.released() - link.flight());
        link.write_register(reg::timeout, timeout);
        return result;
    };

    bool found[strike_count] = {};
    long failures            = 0;
    for (int limit = 1; limit <= 96; limit++) {
        StopResult first = stopped(limit);
        if (first.strike < 0 || found[first.strike]) continue;
        found[first.strike] = true;

        // a read
        long       requests = link.reads;
        ReadResult read     = read_checked(link);
        requests            = link.reads - requests;

        // a write
        StopResult second  = stopped(limit);
        double     release = link.released() + link.flight();
        watch.enabled      = -1.0;
        link.control(8);
        link.run(2);
        bool   written   = link.wait_status(bit::data_busy, false, 1000) >= 0 && link.sequence(done::write);
        double write_gap = 1e9 * (watch.enabled - release);

        // idle entry and exit
        StopResult third = stopped(limit);
        watch.sleep_outputs = 0;
        bool slept = link.set_idle(true);
        link.run(64);
        long sleep_outputs = watch.sleep_outputs;
        bool woke          = link.set_idle(false) && link.wait_status(bit::ready, true, 200000) >= 0;

        std::string name = std::string("stop_") + strike_names[first.strike];
        auto figure = [&](const char* what, double value) { print((name + "_" + what).c_str(), value); };
        figure("timeout", limit);
        figure("strikes_alike", second.strike == first.strike && third.strike == first.strike);
        figure("flagged", first.flagged && second.flagged && third.flagged);
        figure("quiet", first.quiet && second.quiet && third.quiet);
        figure("late_requests", static_cast<double>(first.late + second.late + third.late));
        figure("line_gap_ns", std::min({first.line_gap_ns, second.line_gap_ns, third.line_gap_ns}));
        figure("read_done", read.done);
        figure("read_requests", static_cast<double>(requests));
        figure("read_words", static_cast<double>(read.words));
        figure("read_errors", static_cast<double>(read.errors));
        figure("read_counted", static_cast<double>(read.counted));
        figure("write_done", written);
        figure("write_gap_ns", write_gap);
        figure("sleep_outputs", static_cast<double>(sleep_outputs));
        figure("idle_cycle", slept && woke);
        failures += !read.done;

        bool all = true;
        for (bool one : found) all = all && one;
        if (all) break;
    }
    for (int strike = 0; strike < strike_count; strike++)
        print((std::string("stop_") + strike_names[strike] + "_found").c_str(), found[strike]);
    print("burst_words", link.read_register(reg::burst) & 15);
    print("cpu_s", cpu_seconds());
    return 0;
}

// ------------------------------------------------------------------------------
// BURST written while a read or a write runs
// ------------------------------------------------------------------------------

// The running read or write keeps the length it started with, and the next
// one takes the new length. Each request's own length is what the DRAM sends.
int command_lengths(const Params& params, const Options& options)
{
    long seed = options.number("seed", 1, 0, 1L << 62);
    long rate = options.number("rate", 2, 1, 2);
    Harness link(params, static_cast<uint64_t>(seed));
    params.finish();

    bool half = rate == 1;
    trained_at(link, half);

    Vhs_ctrl* c = link.ctrl();
    long requested = -1;    // rd_words of the last request
    long sent      = 0;     // clk125 cycles with a write word on tx_word
    link.on_edge = [&]() {
        if (c->rd_req) requested = c->rd_words;
        if (c->tx_word != 0) sent++;
    };
    int cycles_per_word = half ? 2 : 1;

    const int reads[][2] = {{4, 2}, {4, 1}, {2, 8}};
    for (const auto& pair : reads) {
        link.set_burst(pair[0]);
        link.write_register(reg::prbs_errors, 0);
        link.watch_read(pair[0]);
        link.control(4);
        for (long cycles = 0; cycles < 1000 && link.read_words == 0; cycles++) link.tick();
        link.write_register(reg::burst, pair[1]);
        bool ended = link.wait_status(bit::data_busy, false, 100000) >= 0;
        link.stop_watching();

        std::string name = "length_read_" + std::to_string(pair[0]) + "_" + std::to_string(pair[1]);
        auto figure = [&](const char* what, double value) { print((name + "_" + what).c_str(), value); };
        figure("done", ended && link.sequence(done::read) && !link.sequence(done::read_refused));
        figure("words", static_cast<double>(link.read_words));
        figure("requested", static_cast<double>(requested));
        figure("counted", static_cast<double>(link.read_counted));
        figure("errors", link.read_register(reg::prbs_errors));
        figure("timeout", link.status(bit::read_timeout));

        ReadResult next = read_checked(link);
        figure("next_words", static_cast<double>(next.words));
        figure("next_requested", static_cast<double>(requested));
        figure("next_errors", static_cast<double>(next.errors + next.counted));
        figure("next_timeout", next.timeout);
    }

    const int writes[][2] = {{4, 1}, {2, 8}};
    for (const auto& pair : writes) {
        link.set_burst(pair[0]);
        sent = 0;
        link.control(8);
        for (long cycles = 0; cycles < 1000 && sent == 0; cycles++) link.tick();
        link.write_register(reg::burst, pair[1]);
        bool ended = link.wait_status(bit::data_busy, false, 1000) >= 0;

        std::string name = "length_write_" + std::to_string(pair[0]) + "_" + std::to_string(pair[1]);
        auto figure = [&](const char* what, double value) { print((name + "_" + what).c_str(), value); };
        figure("done", ended && link.sequence(done::write) && !link.sequence(done::write_refused));
        figure("words", static_cast<double>(sent / cycles_per_word));

        sent = 0;
        link.control(8);
        link.run(2);
        ended = link.wait_status(bit::data_busy, false, 1000) >= 0;
        figure("next_done", ended && link.sequence(done::write));
        figure("next_words", static_cast<double>(sent / cycles_per_word));
    }
    link.set_burst(4);
    print("cpu_s", cpu_seconds());
    return 0;
}

// ------------------------------------------------------------------------------
// Starts refused while another sequence runs
// ------------------------------------------------------------------------------

int command_refusals(const Params& params, const Options& options)
{
    long seed = options.number("seed", 1, 0, 1L << 62);
    Harness link(params, static_cast<uint64_t>(seed));
    params.finish();

    link.program(link.firmware_settings());
    Trained codes = bring_up(link, false);
    print_codes("", codes);

    const int zq = 1, train = 2, read = 4, write = 8;
    auto busy_of = [](int pulse) {
        return pulse == train ? bit::train_busy : pulse == zq ? bit::zq_busy : bit::data_busy;
    };
    auto flags_of = [](int pulse, int& done_flag, int& refused_flag, int& repeat_flag) {
        switch (pulse) {
            case zq:
                done_flag = -bit::zq_done; refused_flag = done::zq_refused; repeat_flag = done::zq_repeat;
                break;
            case train:
                done_flag = -bit::train_done; refused_flag = done::train_refused; repeat_flag = done::train_repeat;
                break;
            case read:
                done_flag = done::read; refused_flag = done::read_refused; repeat_flag = done::read_repeat;
                break;
            default:
                done_flag = done::write; refused_flag = done::write_refused; repeat_flag = done::write_repeat;
                break;
        }
    };
    auto flag = [&](int position) {
        // a negative position names a STATUS bit, the others SEQUENCE bits
        return position < 0 ? link.status(-position) : link.sequence(position);
    };

    struct Scenario {
        const char* name;
        int         running;
        int         refused;
    };
    const Scenario scenarios[] = {
        {"train_during_read", read, train},   {"train_during_write", write, train},
        {"train_during_train", train, train}, {"read_during_write", write, read},
        {"read_during_train", train, read},   {"zq_during_read", read, zq},
        {"write_during_read", read, write},   {"read_during_read", read, read},
        {"write_during_write", write, write}, {"zq_during_zq", zq, zq},
    };

    long failures = 0;
    for (const auto& scenario : scenarios) {
        link.set_burst(15);
        link.write_register(reg::prbs_errors, 0);
        int rx_before   = link.read_register(reg::rx_codes);
        int vref_before = link.read_register(reg::vref_codes);
        link.control(scenario.running);
        link.run(2);
        bool running = link.status(busy_of(scenario.running));
        link.control(scenario.refused);
        link.run(2);

        // A start refused beside its own kind sets its repeat flag alone
        int  done_flag = 0, refused_flag = 0, repeat_flag = 0;
        bool same      = scenario.running == scenario.refused;
        flags_of(scenario.refused, done_flag, refused_flag, repeat_flag);
        bool answered = running && (same ? flag(repeat_flag) && !flag(refused_flag) && !flag(done_flag)
                                         : flag(refused_flag) && flag(done_flag) && !flag(repeat_flag));

        // the running sequence ends with its own result
        long cycles = link.wait_status(busy_of(scenario.running), false, 50000000);
        bool kept   = cycles >= 0;
        if (scenario.running == train)
            kept = kept && link.status(bit::train_done) && !link.status(bit::train_fail) &&
                   !link.sequence(done::train_refused);
        if (scenario.running == zq)
            kept = kept && link.status(bit::zq_done) && !link.status(bit::zq_fail) && !link.sequence(done::zq_refused);
        if (scenario.running == read)
            kept = kept && link.sequence(done::read) && !link.sequence(done::read_refused) &&
                   link.read_register(reg::prbs_errors) == 0 && !link.status(bit::read_timeout);
        if (scenario.running == write) kept = kept && link.sequence(done::write) && !link.sequence(done::write_refused);
        if (scenario.running != train)
            kept = kept && link.read_register(reg::rx_codes) == rx_before && link.read_register(reg::vref_codes) == vref_before;

        print((std::string(scenario.name) + "_answered").c_str(), answered);
        print((std::string(scenario.name) + "_kept").c_str(), kept);
        failures += !answered + !kept;
    }
    link.set_burst(4);
    print("refusal_failures", static_cast<double>(failures));
    print("cpu_s", cpu_seconds());
    return 0;
}

// ------------------------------------------------------------------------------
// Level drift over a long alternating burst
// ------------------------------------------------------------------------------

// The middle of a high bit early in the burst, once the steps have settled,
// against a high bit as far from the burst's end, both a line delay late
int command_drift(const Params& params, const Options& options)
{
    long bits = options.number("bits", 100000, 2, 10000000);
    StepPair steps(params, "read");
    double   ui      = 0.5e-9;
    double   delay   = steps.crossing(true, 0.5 * (steps.high() + steps.low()));
    long     settled = static_cast<long>(std::ceil(steps.length() / ui)) + 2;
    if (settled % 2 == 1) settled++;
    if (bits < 2 * settled + 4) throw UsageError("--bits must exceed twice the step length");

    std::vector<int> pattern(static_cast<size_t>(bits));
    for (long k = 0; k < bits; k++) pattern[static_cast<size_t>(k)] = static_cast<int>(k % 2);
    BurstWave wave(steps, 0.0, ui, pattern);

    long   last  = (bits % 2 == 0 ? bits - 1 : bits - 2) - settled;
    double early = wave.at((static_cast<double>(settled) + 1.5) * ui + delay);
    double late  = wave.at((static_cast<double>(last) + 0.5) * ui + delay);
    print("bits", static_cast<double>(bits));
    print("high_early_v", early);
    print("high_late_v", late);
    print("drift_mv", 1e3 * (late - early));
    return 0;
}

// 2 -> 1 -> 2 Gb/s through idle with no training after bring-up
int command_rates(const Params& params, const Options& options)
{
    long seed = options.number("seed", 1, 0, 1L << 62);
    long bits = options.number("bits", 20000, 1, 1L << 40);
    Harness link(params, static_cast<uint64_t>(seed));
    params.finish();

    link.program(link.firmware_settings());
    Trained fast = bring_up(link, false);
    link.set_idle(true);
    link.set_rate(true);
    link.set_idle(false);
    link.wait_status(bit::ready, true, 200000);
    Trained slow = codes_of(link, 1, link.train());

    // Any training from here on shows as train_busy
    long trainings = 0;
    bool busy_before = false;
    Vhs_ctrl* model = link.ctrl();
    link.on_edge = [&]() {
        bool busy = model->rootp->hs_ctrl__DOT__train_busy;
        if (busy && !busy_before) trainings++;
        busy_before = busy;
    };
    int  codes_before[4] = {link.read_register(reg::rx_codes), link.read_register(reg::vref_codes),
                            link.read_register(reg::rx_codes + 4), link.read_register(reg::vref_codes + 4)};
    ExitResult first  = idle_exit(link, false, bits);
    bool fast_restored = !link.ctrl()->half_rate && link.ctrl()->rx_delay == (codes_before[0] & 255) &&
                         link.ctrl()->ui_offset == ((codes_before[0] >> 8) & 3);
    ExitResult second = idle_exit(link, true, bits);
    bool slow_restored = link.ctrl()->half_rate && link.ctrl()->rx_delay == (codes_before[2] & 255) &&
                         link.ctrl()->ui_offset == ((codes_before[2] >> 8) & 3);
    ExitResult third  = idle_exit(link, false, bits);

    int codes_after[4] = {link.read_register(reg::rx_codes), link.read_register(reg::vref_codes),
                          link.read_register(reg::rx_codes + 4), link.read_register(reg::vref_codes + 4)};
    int codes_changed = 0;
    for (int i = 0; i < 4; i++) codes_changed += codes_before[i] != codes_after[i];

    print("train_fail", fast.fail);
    print("train_fail_1g", slow.fail);
    print("errors_2g", static_cast<double>(first.errors));
    print("errors_1g", static_cast<double>(second.errors));
    print("errors_2g_again", static_cast<double>(third.errors));
    print("bits", static_cast<double>(std::min({first.bits, second.bits, third.bits})));
    print("codes_restored", fast_restored && slow_restored);
    print("codes_changed", codes_changed);
    print("trainings", static_cast<double>(trainings));
    print("cpu_s", cpu_seconds());
    return 0;
}

// Reset values, read-back and the codes reaching the slice
int command_registers(const Params& params, const Options&)
{
    Harness link(params, 1);
    params.finish();
    Vhs_ctrl* c = link.ctrl();
    int checks = 0, failures = 0;
    auto check = [&](bool condition, const char* what) {
        checks++;
        if (!condition) {
            failures++;
            std::printf("failed: %s\n", what);
        }
    };

    // Reset
    check(link.status(bit::idle) && !link.status(bit::ready), "slice leaves reset in idle");
    check(!c->vref_en && !c->bias_en && !c->rx_en && !c->dq_oe && !c->dq_odt && !c->tx_en, "enables low in idle");
    const int resets[][2] = {{reg::control, 0x0100},  {reg::zq_codes, 0x2020},     {reg::zq_settle, 16},
                             {reg::vref_wait, 64},    {reg::bias_wait, 32},        {reg::latency, 0x0408},
                             {reg::burst, 4},         {reg::timeout, 4096},        {reg::codes_per_ui, 0x7038},
                             {reg::vref_sweep, 0x3F00}, {reg::sweep_option, 0x0201}, {reg::prbs_errors, 0},
                             {reg::rx_codes, 0},      {reg::vref_codes, 0x0820},   {reg::window, 0},
                             {reg::tx_codes, 0}};
    for (const auto& item : resets) check(link.read_register(item[0]) == item[1], "reset value");

    // Read-back
    const int patterns[][2] = {{reg::zq_settle, 0x00A5}, {reg::vref_wait, 0x5A5A}, {reg::bias_wait, 0xA5A5},
                               {reg::latency, 0x0C09},   {reg::burst, 0x000B},     {reg::timeout, 0x1234},
                               {reg::codes_per_ui, 0x9A4D}, {reg::vref_sweep, 0x2A15}, {reg::sweep_option, 0x0103}};
    for (const auto& item : patterns) {
        link.write_register(item[0], item[1]);
        check(link.read_register(item[0]) == item[1], "register reads back");
    }

    // Codes of each rate
    link.write_register(reg::zq_codes, 0x1525);
    check(c->pu == 0x25 && c->pd == 0x15, "ZQ codes reach pu and pd");
    link.write_register(reg::rx_codes, 0x02A5);
    link.write_register(reg::vref_codes, 0x0C2B);
    link.write_register(reg::tx_codes, 0x0033);
    link.write_register(reg::rx_codes + 4, 0x0111);
    link.write_register(reg::tx_codes + 4, 0x0044);
    check(link.read_register(reg::rx_codes) == 0x02A5, "2 Gb/s delay codes read back");
    check(link.read_register(reg::rx_codes + 4) == 0x0111, "1 Gb/s delay codes read back");
    link.run(2);
    check(c->rx_delay == 0xA5 && c->ui_offset == 2 && c->vref_code == 0x2B && c->dqs_trim == 0xC && c->tx_delay == 0x33,
          "2 Gb/s codes reach the slice");
    link.set_rate(true);
    link.run(3);
    check(c->half_rate && c->rx_delay == 0x11 && c->ui_offset == 1 && c->tx_delay == 0x44,
          "1 Gb/s codes reach the slice in idle");
    link.set_rate(false);
    link.run(3);

    // Special access
    link.write_register(reg::prbs_errors, 0x1234);
    check(link.read_register(reg::prbs_errors) == 0, "PRBS_ERRORS clears on write");
    link.write_register(reg::window, 0x01FF);
    check(link.read_register(reg::window) == 0, "WINDOW is read-only");

    print("register_checks", checks);
    print("register_failures", failures);
    return 0;
}

// ------------------------------------------------------------------------------
// Read waveform for the comparison with the transistors
// ------------------------------------------------------------------------------

// Noiseless, at settled references. Bit 0 leaves the DRAM at first_bit_s.
int command_eye(const Params& params, const Options& options)
{
    Harness link(params, 1);
    params.finish();
    long pu    = options.number("pu", 0, 0, 63);
    long pd    = options.number("pd", 0, 0, 63);
    long vref  = options.number("vref", 0, 0, 63);
    long trim  = options.number("trim", 0, 0, 15);
    long delay = options.number("delay", 0, 0, 255);
    long rate  = options.number("rate", 2, 1, 2);
    std::string path = options.text("out");
    for (const char* name : {"pu", "pd", "vref", "trim", "delay"})
        if (!options.has(name)) throw UsageError(std::string("--") + name + " is required");
    (void)pu;
    (void)pd;

    const int count = 127;
    double    ui    = rate == 1 ? 1e-9 : 0.5e-9;
    double    first = 8.0 * ui;
    auto      bits  = Prbs7::bits(count);
    BurstWave wave(link.parts->read_steps, first, ui, bits);
    double    reference = link.parts->vref.dq.target(static_cast<int>(vref));
    double    high      = link.parts->read_steps.high();

    // Slicer clock edges from the preamble toggle to the last bit
    std::vector<double> rises, falls;
    for (int k = -2; k < count; k++) {
        bool rising = (k + 2) % 2 == 0;
        double t = first + k * ui + link.parts->strobe.delay(rising, static_cast<int>(trim), static_cast<int>(delay));
        (rising ? rises : falls).push_back(t);
    }
    // Ideal slicer clock with 10 ps ramps: clk rises on rising DQS, falls on falling DQS
    const double ramp = 10e-12;
    auto clock = [&](double t) {
        double rise = -1.0, fall = -1.0;
        for (double edge : rises)
            if (edge <= t) rise = edge;
        for (double edge : falls)
            if (edge <= t) fall = edge;
        if (rise < 0.0) return 0.0;
        if (rise >= fall) return std::min(1.0, (t - rise) / ramp);
        return std::max(0.0, 1.0 - (t - fall) / ramp);
    };

    std::ofstream file(path);
    if (!file) throw UsageError(path + ": cannot write");
    file << " time v(dq_in) v(vref) v(sclk) v(sclkb)\n";
    double step = link.parts->read_steps.dt;
    double stop = first + (count + 4) * ui + link.parts->strobe.delay(true, static_cast<int>(trim), 255);
    char   line[160];
    for (double t = 0.0; t <= stop; t += step) {
        double phase = clock(t);
        std::snprintf(line, sizeof line, " %.8e %.8e %.8e %.8e %.8e\n", t, wave.at(t), reference, high * phase,
                      high * (1.0 - phase));
        file << line;
    }

    print("first_bit_s", first);
    print("ui_s", ui);
    print("bits", count);
    print("clock_edges", static_cast<double>(rises.size() + falls.size()));
    return 0;
}

// ------------------------------------------------------------------------------
// Bathtub around the trained point
// ------------------------------------------------------------------------------

// Trained as by train, then swept across the UI at the trained offset, Vref
// and trim, N counted bits a delay code
int command_bathtub(const Params& params, const Options& options)
{
    long seed = options.number("seed", 1, 0, 1L << 62);
    long rate = options.number("rate", 2, 1, 2);
    long bits = options.number("bits", 100000, 1, 1L << 40);
    std::string path = options.text("out");
    Harness link(params, static_cast<uint64_t>(seed));
    params.finish();

    link.program(link.firmware_settings());
    bool    half  = rate == 1;
    Trained codes = bring_up(link, half);
    if (codes.fail) {
        print_codes("", codes);
        std::fprintf(stderr, "hs_link: training failed, so there is no bathtub\n");
        return 1;
    }

    TubCodes tub_codes{half, codes.delay, codes.offset, codes.vref, codes.trim};
    Tub      tub = sweep_bathtub(link, tub_codes, bits);
    tub.write(path, tub_codes, link.parts->noise_v, link.parts->jitter_s);

    long counted = 0;
    for (const auto& row : tub.rows) counted += row.bits;
    double one_error = 1.0 / static_cast<double>(bits);

    print_codes("", codes);
    print("codes_per_ui", link.firmware_settings().codes_per_ui[half]);
    print("phases", static_cast<double>(tub.rows.size()));
    print("bits_per_phase", static_cast<double>(bits));
    print("bits_counted", static_cast<double>(counted));
    print("reads_refused", static_cast<double>(tub.refused));
    print("left_closed", tub.left_closed);
    print("right_closed", tub.right_closed);
    print("trained_errors", static_cast<double>(tub.trained().errors));
    print("trained_ber_estimate", tub.trained().estimate);
    print("width_1e12_ui", tub.width(1e-12));
    print("left_1e12_ui", tub.left_edge(1e-12));
    print("right_1e12_ui", tub.right_edge(1e-12));
    print("center_1e12_ui", 0.5 * (tub.left_edge(1e-12) + tub.right_edge(1e-12)));
    print("width_1e12_integrated_ui", tub.width(1e-12, true));
    print("trained_ber_integrated", tub.trained().integrated);
    print("width_zero_errors_ui", tub.counted_width());
    print("width_estimate_one_error_ui", tub.width(one_error));
    print("noise_v_rms", link.parts->noise_v);
    print("jitter_s_rms", link.parts->jitter_s);
    print("cpu_s", cpu_seconds());
    return 0;
}

}  // namespace

// ==============================================================================
// Entry
// ==============================================================================

int main(int argc, char** argv)
{
    Verilated::commandArgs(1, argv);
    try {
        Options options = parse(argc, argv);
        Params  params  = Params::read(options.params);
        if (options.command == "zq") return command_zq(params, options);
        if (options.command == "link") return command_link(params, options);
        if (options.command == "train") return command_train(params, options);
        if (options.command == "rates") return command_rates(params, options);
        if (options.command == "reads") return command_reads(params, options);
        if (options.command == "abort") return command_abort(params, options);
        if (options.command == "stops") return command_stops(params, options);
        if (options.command == "lengths") return command_lengths(params, options);
        if (options.command == "refusals") return command_refusals(params, options);
        if (options.command == "drift") return command_drift(params, options);
        if (options.command == "registers") return command_registers(params, options);
        if (options.command == "eye") return command_eye(params, options);
        if (options.command == "bathtub") return command_bathtub(params, options);
        throw UsageError("unknown command " + options.command);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "hs_link: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "hs_link: %s\n", error.what());
        return 1;
    }
}
