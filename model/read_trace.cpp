// ==============================================================================
// read_trace.cpp: Verilated read controls of hs_ctrl
// ==============================================================================

#include "dram.h"
#include "registers.h"
#include "Vhs_ctrl.h"
#include "verilated.h"

#include <cstdio>
#include <cstdlib>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// ------------------------------------------------------------------------------
// Status and control bits
// ------------------------------------------------------------------------------

constexpr int READY        = 9;
constexpr int DATA_BUSY    = 12;
constexpr int READ_DONE    = 0;
constexpr int START_READ   = 1 << 2;
constexpr int IDLE_REQUEST = 1 << 8;
constexpr int RATE_REQUEST = 1 << 9;

// The read latency is the link model DRAM's, so a deck's burst follows rd_req
// as the model's does.
constexpr int  WRITE_LATENCY = 4;
const int      READ_LATENCY  = Dram().latency;
constexpr long WAIT_CYCLES   = 400;

const char* const usage =
    "usage: read_trace --rate 2|1 --words N --delay CODE --offset M --vref CODE --trim CODE --out FILE\n";

struct Options {
    int         rate   = 2;
    int         words  = 4;
    int         delay  = -1;
    int         offset = -1;
    int         vref   = -1;
    int         trim   = -1;
    std::string out;
};

int number(const char* text, const char* name, int low, int high)
{
    char* end   = nullptr;
    long  value = std::strtol(text, &end, 10);
    if (*text == '\0' || *end != '\0' || value < low || value > high)
        throw std::invalid_argument(std::string(name) + " must be an integer from " + std::to_string(low)
                                    + " to " + std::to_string(high));
    return static_cast<int>(value);
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int k = 1; k < argc; k++) {
        std::string name = argv[k];
        if (k + 1 >= argc) throw std::invalid_argument(name + " needs a value");
        const char* value = argv[++k];
        if (name == "--rate") options.rate = number(value, "--rate", 1, 2);
        else if (name == "--words") options.words = number(value, "--words", 1, 15);
        else if (name == "--delay") options.delay = number(value, "--delay", 0, 255);
        else if (name == "--offset") options.offset = number(value, "--offset", 0, 3);
        else if (name == "--vref") options.vref = number(value, "--vref", 0, 63);
        else if (name == "--trim") options.trim = number(value, "--trim", 0, 15);
        else if (name == "--out") options.out = value;
        else throw std::invalid_argument("unknown option " + name);
    }
    if (options.delay < 0 || options.offset < 0 || options.vref < 0 || options.trim < 0 || options.out.empty())
        throw std::invalid_argument("--delay, --offset, --vref, --trim and --out are needed");
    return options;
}

// ------------------------------------------------------------------------------
// Logic and trace
// ------------------------------------------------------------------------------

// hs_ctrl alone: no strobe reaches an rx_gear, so the read ends on its word
// time-out, long after the last cycle a read deck takes.
class Reader {
public:
    explicit Reader(const Options& options)
        : options(options), context(new VerilatedContext)
    {
        control.reset(new Vhs_ctrl(context.get(), "hs_ctrl"));
        control->rst_n         = 0;
        control->rx_word       = 0;
        control->rx_word_valid = 0;
        control->zq_q          = 0;
        control->eval();
        for (int k = 0; k < 4; k++) cycle();
        control->rst_n = 1;
        control->eval();
        for (int k = 0; k < 2; k++) cycle();
    }

    ~Reader() { control->final(); }

    void run();
    void write(std::FILE* file) const;

private:
    void cycle();
    void write_register(int address, int data);
    int  read_register(int address);
    void wait_for(int address, int position, bool level);
    int  rate_bits() const { return options.rate == 1 ? RATE_REQUEST : 0; }

    const Options&                     options;
    std::unique_ptr<VerilatedContext>  context;
    std::unique_ptr<Vhs_ctrl>          control;
    long                               clk125_count = 0;
    long                               first_cycle  = 0;
    bool                               tracing      = false;
    std::vector<int>                   levels;
};

// Levels are taken just after the rising edge, as a flop of hs_ctrl holds
// them for the cycle.
void Reader::cycle()
{
    control->clk125 = 1;
    control->eval();
    if (tracing) levels.push_back(control->rx_en | control->rx_clear << 1 | control->rd_req << 2);
    control->clk125 = 0;
    control->eval();
    clk125_count++;
}

// Written on the falling edge of clk125 and taken on the next rising edge
void Reader::write_register(int address, int data)
{
    control->reg_addr  = address;
    control->reg_wdata = data;
    control->reg_write = 1;
    control->eval();
    cycle();
    control->reg_write = 0;
    control->eval();
}

int Reader::read_register(int address)
{
    control->reg_addr = address;
    control->eval();
    return control->reg_rdata;
}

void Reader::wait_for(int address, int position, bool level)
{
    for (long waited = 0; ((read_register(address) >> position) & 1) != level; waited++) {
        if (waited > WAIT_CYCLES) throw std::runtime_error("the logic never reached the awaited status");
        cycle();
    }
}

// ------------------------------------------------------------------------------
// Read
// ------------------------------------------------------------------------------

void Reader::run()
{
    int rate_slot = options.rate == 1 ? 4 : 0;

    write_register(reg::vref_wait, 4);
    write_register(reg::bias_wait, 4);
    write_register(reg::latency, WRITE_LATENCY << 8 | READ_LATENCY);
    write_register(reg::rx_codes + rate_slot, options.delay | options.offset << 8);
    write_register(reg::vref_codes + rate_slot, options.vref | options.trim << 8);
    write_register(reg::burst, options.words);
    write_register(reg::control, IDLE_REQUEST | rate_bits());
    cycle();
    cycle();
    write_register(reg::control, rate_bits());
    wait_for(reg::status, READY, true);
    for (int k = 0; k < 8; k++) cycle();
    if (control->half_rate != (options.rate == 1)) throw std::runtime_error("the rate was not applied");
    if (control->rx_delay != options.delay || control->ui_offset != options.offset
        || control->vref_code != options.vref || control->dqs_trim != options.trim)
        throw std::runtime_error("the read codes did not reach the outputs");

    first_cycle = clk125_count;
    tracing     = true;
    write_register(reg::control, START_READ | rate_bits());
    wait_for(reg::sequence, READ_DONE, true);
    wait_for(reg::status, DATA_BUSY, false);
    for (int k = 0; k < 4; k++) cycle();

    int requests = 0;
    for (int value : levels) requests += value >> 2 & 1;
    if (requests != 1) throw std::runtime_error(std::to_string(requests) + " read requests in one read");
    if (control->rd_words != options.words) throw std::runtime_error("the read asked for another length");
}

// ------------------------------------------------------------------------------
// Trace file
// ------------------------------------------------------------------------------

void Reader::write(std::FILE* file) const
{
    std::fprintf(file, "# hush-strobe read trace, hs_ctrl\n");
    std::fprintf(file, "rate_gbps %d\nwords %d\n", options.rate, options.words);
    std::fprintf(file, "delay %d\noffset %d\nvref %d\ntrim %d\n", options.delay, options.offset, options.vref,
                 options.trim);
    std::fprintf(file, "latency %d\nfirst_cycle %ld\n", READ_LATENCY, first_cycle);
    std::fprintf(file, "# clk125 cycle, then rx_en rx_clear rd_req after its edge\n");
    for (size_t k = 0; k < levels.size(); k++) {
        int value = levels[k];
        std::fprintf(file, "rx %ld %d %d %d\n", first_cycle + static_cast<long>(k), value & 1, value >> 1 & 1,
                     value >> 2 & 1);
    }
    std::fprintf(file, "end\n");
}

}  // namespace

int main(int argc, char** argv)
{
    Verilated::commandArgs(1, argv);
    try {
        Options options = parse(argc, argv);
        Reader  reader(options);
        reader.run();
        std::FILE* file = std::fopen(options.out.c_str(), "w");
        if (!file) throw std::runtime_error("cannot write " + options.out);
        reader.write(file);
        if (std::fclose(file) != 0) throw std::runtime_error("cannot write " + options.out);
        return 0;
    } catch (const std::invalid_argument& error) {
        std::fprintf(stderr, "read_trace: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "read_trace: %s\n", error.what());
        return 1;
    }
}
