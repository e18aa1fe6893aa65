// Runs the trim_loop RTL on the word clock and asks the offset bench for each comparator decision.
//
// At every cmp_clk rise it writes the controls that the comparator and the DAC see,
//   decide <swap> <cmp_short> <cmp_trim_sign> <cmp_trim> <trim_sign> <trim_mag>
// and reads one line, 0 or 1, the comparator's latched output for that evaluation. The output
// is held until the next rise, as the SR latch holds it through the reset half.
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>

#include "Vtrim_loop.h"
#include "verilated.h"

namespace {

constexpr int kResetCycles = 4;
constexpr int kCycleLimit = 2000;

void tick(Vtrim_loop& top) {
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
}

int read_decision() {
    char line[64];
    if (!std::fgets(line, sizeof line, stdin)) return -1;
    if (std::strcmp(line, "0\n") == 0) return 0;
    if (std::strcmp(line, "1\n") == 0) return 1;
    return -1;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: %s VOTES DIVIDER\n", argv[0]);
        return 2;
    }
    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vtrim_loop>(context.get());

    top->votes = std::atoi(argv[1]);
    top->divider = std::atoi(argv[2]);
    top->override_enable = 0;
    top->override_code = 0;
    top->__SYM__abort = 0;  // Verilator renames the port abort
    top->start = 0;
    top->cmp_out = 0;

    // reset, then one start pulse
    top->rst_n = 0;
    for (int cycle = 0; cycle < kResetCycles; ++cycle) tick(*top);
    top->rst_n = 1;
    tick(*top);
    top->start = 1;
    tick(*top);
    top->start = 0;
    int cycles = 1;

    int last_clock = top->cmp_clk;
    int decisions = 0;
    while (!top->done) {
        if (top->cmp_clk && !last_clock) {
            std::printf("decide %d %d %d %d %d %d\n", top->swap, top->cmp_short, top->cmp_code >> 5 & 1,
                        top->cmp_code & 0x1f, top->pad_code >> 7 & 1, top->pad_code & 0x7f);
            std::fflush(stdout);
            const int answer = read_decision();
            if (answer < 0) {
                std::fprintf(stderr, "stepper: expected 0 or 1 for decision %d\n", decisions);
                return 1;
            }
            top->cmp_out = answer;
            ++decisions;
        }
        last_clock = top->cmp_clk;
        if (cycles >= kCycleLimit) {
            std::fprintf(stderr, "stepper: no result after %d word clocks\n", cycles);
            return 1;
        }
        tick(*top);
        ++cycles;
    }

    std::printf("result fail=%d final=%d trip_low=%d trip_high=%d cmp_code=%d clocks=%d evaluations=%d\n",
                top->fail, top->final_code, top->trip_low, top->trip_high, top->cmp_code, cycles, decisions);
    top->final();
    return 0;
}
