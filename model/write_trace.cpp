// ==============================================================================
// write_trace.cpp: Verilated writes of hs_ctrl with tx_gear
// ==============================================================================

#include "registers.h"
#include "Vhs_ctrl.h"
#include "Vhs_ctrl___024root.h"
#include "Vtx_gear.h"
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
constexpr int WRITE_DONE   = 2;
constexpr int START_WRITE  = 1 << 3;
constexpr int IDLE_REQUEST = 1 << 8;
constexpr int RATE_REQUEST = 1 << 9;

constexpr int  WRITE_LATENCY = 4;
constexpr int  READ_LATENCY  = 8;
constexpr long WAIT_CYCLES   = 400;

const char* const usage =
    "usage: write_trace --rate 2|1 --words N --writes M --pu CODE --pd CODE --tx-delay CODE\n"
    "                   [--gap CYCLES] [--continue] --out FILE\n";

struct Options {
    int         rate      = 2;
    int         words     = 4;
    int         writes    = 1;
    int         pu        = -1;
    int         pd        = -1;
    int         tx_delay  = -1;
    int         gap       = 0;
    bool        continued = false;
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
        if (name == "--continue") {
            options.continued = true;
            continue;
        }
        if (k + 1 >= argc) throw std::invalid_argument(name + " needs a value");
        const char* value = argv[++k];
        if (name == "--rate") options.rate = number(value, "--rate", 1, 2);
        else if (name == "--words") options.words = number(value, "--words", 1, 15);
        else if (name == "--writes") options.writes = number(value, "--writes", 1, 16);
        else if (name == "--pu") options.pu = number(value, "--pu", 0, 63);
        else if (name == "--pd") options.pd = number(value, "--pd", 0, 63);
        else if (name == "--tx-delay") options.tx_delay = number(value, "--tx-delay", 0, 255);
        else if (name == "--gap") options.gap = number(value, "--gap", 0, 1000);
        else if (name == "--out") options.out = value;
        else throw std::invalid_argument("unknown option " + name);
    }
    if (options.pu < 0 || options.pd < 0 || options.tx_delay < 0 || options.out.empty())
        throw std::invalid_argument("--pu, --pd, --tx-delay and --out are needed");
    return options;
}

// ------------------------------------------------------------------------------
// Logic and trace
// ------------------------------------------------------------------------------

// Clocks run in 0.5 ns slots as in the Icarus write bench: clk125 rises every
// 16 slots and clk250 every 8, both on slot 0. tx_gear takes hs_ctrl's
// outputs as they stood before a shared edge, because a flop of one clock
// must not see the other's new value on the same edge.
class Writer {
public:
    explicit Writer(const Options& options)
        : options(options), context(new VerilatedContext)
    {
        control.reset(new Vhs_ctrl(context.get(), "hs_ctrl"));
        gear.reset(new Vtx_gear(context.get(), "tx_gear"));
        control->rst_n = 0;
        gear->rst_n    = 0;
        settle();
        for (int k = 0; k < 4; k++) cycle();
        control->rst_n = 1;
        gear->rst_n    = 1;
        settle();
        for (int k = 0; k < 2; k++) cycle();
    }

    ~Writer()
    {
        control->final();
        gear->final();
    }

    void run();
    void write(std::FILE* file) const;

private:
    void settle();
    void slot(int index);
    void cycle();
    void write_register(int address, int data);
    int  read_register(int address);
    void wait_for(int address, int position);
    int  rate_bits() const { return options.rate == 1 ? RATE_REQUEST : 0; }

    const Options&                     options;
    std::unique_ptr<VerilatedContext>  context;
    std::unique_ptr<Vhs_ctrl>          control;
    std::unique_ptr<Vtx_gear>          gear;
    long                               clk125_count = 0;
    bool                               tracing      = false;
    std::vector<int>                   bytes;
    std::vector<int>                   enables;
    std::vector<long>                  starts;
};

void Writer::settle()
{
    control->eval();
    gear->half_rate = control->half_rate;
    gear->start     = control->tx_start;
    gear->word      = control->tx_word;
    gear->eval();
}

void Writer::slot(int index)
{
    bool clk125 = index < 8;
    bool clk250 = index % 8 < 4;
    bool rise   = index % 8 == 0;

    gear->half_rate = control->half_rate;
    gear->start     = control->tx_start;
    gear->word      = control->tx_word;
    gear->clk125    = clk125;
    gear->clk250    = clk250;
    gear->eval();
    control->clk125 = clk125;
    control->eval();
    settle();

    if (!tracing || !rise) return;
    bytes.push_back(gear->d);
    if (index == 0) {
        enables.push_back(control->tx_en | control->dq_oe << 1 | control->dqs_oe << 2
                          | control->dq_odt << 3 | control->dqs_odt << 4);
    }
}

void Writer::cycle()
{
    for (int index = 0; index < 16; index++) slot(index);
    clk125_count++;
}

// Written on the falling edge of clk125 and taken on the next rising edge
void Writer::write_register(int address, int data)
{
    control->reg_addr  = address;
    control->reg_wdata = data;
    control->reg_write = 1;
    settle();
    cycle();
    control->reg_write = 0;
    settle();
}

int Writer::read_register(int address)
{
    control->reg_addr = address;
    settle();
    return control->reg_rdata;
}

void Writer::wait_for(int address, int position)
{
    for (long waited = 0; !((read_register(address) >> position) & 1); waited++) {
        if (waited > WAIT_CYCLES) throw std::runtime_error("the logic never set the awaited status bit");
        cycle();
    }
}

// ------------------------------------------------------------------------------
// Writes
// ------------------------------------------------------------------------------

void Writer::run()
{
    int rate_slot = options.rate == 1 ? 4 : 0;

    write_register(reg::vref_wait, 4);
    write_register(reg::bias_wait, 4);
    write_register(reg::latency, WRITE_LATENCY << 8 | READ_LATENCY);
    write_register(reg::zq_codes, options.pu | options.pd << 8);
    write_register(reg::tx_codes + rate_slot, options.tx_delay);
    write_register(reg::control, IDLE_REQUEST | rate_bits());
    cycle();
    cycle();
    write_register(reg::control, rate_bits());
    wait_for(reg::status, READY);
    if (control->half_rate != (options.rate == 1)) throw std::runtime_error("the rate was not applied");
    if (control->pu != options.pu || control->pd != options.pd || control->tx_delay != options.tx_delay)
        throw std::runtime_error("the segment or TX delay codes did not reach the outputs");
    write_register(reg::burst, options.words);

    // The logic restarts PRBS7 at every write. With --continue the generator
    // is loaded, while the next write waits out its latency, with the state
    // that the previous write left.
    auto& root  = *control->rootp;
    CData state = 0;
    for (int k = 0; k < 4; k++) cycle();
    tracing = true;
    for (int write = 0; write < options.writes; write++) {
        write_register(reg::control, START_WRITE | rate_bits());
        for (long waited = 0; !control->wr_req; waited++) {
            if (waited > WAIT_CYCLES) throw std::runtime_error("no wr_req");
            cycle();
        }
        starts.push_back(clk125_count - 1);
        if (options.continued && write > 0) root.hs_ctrl__DOT__write_pattern__DOT__state = state;
        for (long waited = 0; root.hs_ctrl__DOT__write_state != 3; waited++) {
            if (waited > WAIT_CYCLES) throw std::runtime_error("the write never drained");
            cycle();
        }
        state = root.hs_ctrl__DOT__write_pattern__DOT__state;
        wait_for(reg::sequence, WRITE_DONE);
        for (int k = 0; k < options.gap; k++) cycle();
    }
    for (int k = 0; k < 4; k++) cycle();
}

// ------------------------------------------------------------------------------
// Trace file
// ------------------------------------------------------------------------------

void Writer::write(std::FILE* file) const
{
    std::fprintf(file, "# hush-strobe write trace, hs_ctrl with tx_gear\n");
    std::fprintf(file, "rate_gbps %d\nwords %d\nwrites %d\n", options.rate, options.words, options.writes);
    std::fprintf(file, "pu %d\npd %d\ntx_delay %d\n", options.pu, options.pd, options.tx_delay);
    std::fprintf(file, "first_cycle %ld\n", starts.empty() ? 0L : clk125_count - static_cast<long>(enables.size()));
    std::fprintf(file, "start");
    for (long start : starts) std::fprintf(file, " %ld", start);
    std::fprintf(file, "\n# clk250 edge from the first traced clk125 edge, d[7:0] after it\n");
    for (size_t k = 0; k < bytes.size(); k++) std::fprintf(file, "d %zu %02x\n", k, bytes[k]);
    std::fprintf(file, "# clk125 cycle, then tx_en dq_oe dqs_oe dq_odt dqs_odt after its edge\n");
    long first = clk125_count - static_cast<long>(enables.size());
    for (size_t k = 0; k < enables.size(); k++) {
        int value = enables[k];
        std::fprintf(file, "en %ld %d %d %d %d %d\n", first + static_cast<long>(k), value & 1, value >> 1 & 1,
                     value >> 2 & 1, value >> 3 & 1, value >> 4 & 1);
    }
    std::fprintf(file, "end\n");
}

}  // namespace

int main(int argc, char** argv)
{
    Verilated::commandArgs(1, argv);
    try {
        Options options = parse(argc, argv);
        Writer  writer(options);
        writer.run();
        std::FILE* file = std::fopen(options.out.c_str(), "w");
        if (!file) throw std::runtime_error("cannot write " + options.out);
        writer.write(file);
        if (std::fclose(file) != 0) throw std::runtime_error("cannot write " + options.out);
        return 0;
    } catch (const std::invalid_argument& error) {
        std::fprintf(stderr, "write_trace: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "write_trace: %s\n", error.what());
        return 1;
    }
}
