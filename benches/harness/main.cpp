// USTRO logic harness: ustro_logic RTL, the bring-up firmware and the lane plant
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>
#include <vector>

#include "Vustro_logic.h"
#include "verilated.h"

#include "plant.h"
#include "ustro_fw.h"
#include "ustro_regs.h"

namespace {

// The firmware can't spin forever on a bus that answers, but a broken one
// could, so the harness stops it at this many bus cycles.
constexpr long BUS_CYCLE_LIMIT = 2000000;
constexpr int SETTLE_POLL_CLOCKS = 64;
constexpr int PRBS_CYCLES = 254;
constexpr int CAPTURE_SETTLE_CLOCKS = 8;

[[noreturn]] void fatal(const std::string &message)
{
    std::fflush(stdout);
    std::fprintf(stderr, "ustro_harness: %s\n", message.c_str());
    std::exit(3);
}

class Bench {
public:
    Bench(const Case &c, VerilatedContext *context)
        : c_(c), plant_(c), top_(new Vustro_logic{context}), context_(context) {}

    ~Bench() { top_->final(); }

    void reset();
    uint32_t bus_read(uint32_t addr);
    void bus_write(uint32_t addr, uint32_t value);
    void idle(long clocks);

    Controls controls() const;
    bool clock_stopped() const { return stopped_; }
    long word_clocks() const { return word_clocks_; }
    long bus_cycles() const { return bus_cycles_; }
    long bus_cycles_after_stop() const { return stopped_ ? bus_cycles_ - bus_cycles_at_stop_ : -1; }
    Plant &plant() { return plant_; }

    void capture(bool on) { capturing_ = on; }
    std::vector<uint16_t> halves;
    long stale_decisions = 0;

private:
    bool quarter_step();
    void word_cycle();
    void edge_work(bool word_edge, bool bit_edge, bool start_before);

    Case c_;
    Plant plant_;
    std::unique_ptr<Vustro_logic> top_;
    VerilatedContext *context_;

    long bit_edges_ = 0;
    long word_clocks_ = 0;
    long bus_cycles_ = 0;
    long bus_cycles_at_stop_ = 0;
    bool stopped_ = false;
    bool capturing_ = false;

    bool cmp_clk_ = false;
    Controls held_;
    bool held_changed_ = false;
    bool cmp_out_ = false;
};

Controls Bench::controls() const
{
    Controls now;
    now.pad_code = signed_code(top_->trim_sign, top_->trim_mag);
    now.cmp_code = signed_code(top_->cmp_trim_sign, top_->cmp_trim);
    now.boost_code = thermometer_code(top_->boost);
    now.bal = top_->bal;
    now.swap = top_->swap;
    now.cmp_short = top_->cmp_short;
    now.data_bit = top_->d & 1;
    return now;
}

void Bench::reset()
{
    top_->clkword = 0;
    top_->clk1g56 = 0;
    top_->rstb = 0;
    top_->bus_addr = 0;
    top_->bus_wdata = 0;
    top_->bus_write = 0;
    top_->bus_read = 0;
    top_->cmp_out = 0;
    top_->mon_done = 0;
    top_->mon_score = 0;
    top_->eval();

    // both clocks stay stopped through reset, as the divider chain holds them
    for (int step = 0; step < 4; ++step) {
        context_->timeInc(320);
        top_->eval();
    }
    top_->rstb = 1;
    top_->eval();

    held_ = controls();
    if (held_.boost_code < 0)
        fatal("boost output is not a thermometer code after reset");
}

// One quarter of a word clock (320 ps): clk1g56 toggles, and clkword toggles
// on the clk1g56 rising edges from the one the start parity names onward.
bool Bench::quarter_step()
{
    context_->timeInc(320);
    if (!stopped_ && c_.clkword_stop_after > 0 && word_clocks_ >= c_.clkword_stop_after && !top_->clk1g56) {
        stopped_ = true;
        bus_cycles_at_stop_ = bus_cycles_;
    }
    if (stopped_) {
        top_->eval();
        return false;
    }

    bool start_before = top_->mon_start;
    bool bit_edge = !top_->clk1g56;
    bool word_edge = false;
    top_->clk1g56 = bit_edge;
    if (bit_edge && bit_edges_++ >= c_.clock_parity) {
        top_->clkword = !top_->clkword;
        word_edge = top_->clkword;
    }
    top_->eval();
    edge_work(word_edge, bit_edge, start_before);
    return word_edge;
}

void Bench::edge_work(bool word_edge, bool bit_edge, bool start_before)
{
    if (bit_edge && capturing_)
        halves.push_back(top_->d);
    if (!word_edge)
        return;

    ++word_clocks_;
    Controls now = controls();
    if (now.boost_code < 0)
        fatal("boost output is not a thermometer code");
    plant_.monitor_edge(start_before, now.boost_code);

    // The comparator decides with the controls held since the last cmp_clk
    // rise. A change between rises is counted, because such a decision judges
    // a code the pads never settled at.
    bool rise = top_->cmp_clk && !cmp_clk_;
    cmp_clk_ = top_->cmp_clk;
    if (rise) {
        if (held_changed_)
            ++stale_decisions;
        cmp_out_ = plant_.decide(held_);
        held_ = now;
        held_changed_ = false;
    } else if (now != held_) {
        held_changed_ = true;
    }

    top_->cmp_out = cmp_out_;
    top_->mon_done = plant_.mon_done();
    top_->mon_score = plant_.mon_score();
    top_->eval();
}

// Runs to just past the next clkword rising edge, or for two word periods
// when the clocks are stopped, so a bus cycle always ends.
void Bench::word_cycle()
{
    for (int step = 0; step < 8; ++step) {
        if (quarter_step()) {
            quarter_step();
            return;
        }
    }
}

uint32_t Bench::bus_read(uint32_t addr)
{
    if (++bus_cycles_ > BUS_CYCLE_LIMIT)
        fatal("the firmware passed the harness's bus cycle limit");
    top_->bus_addr = addr;
    top_->bus_read = 1;
    top_->eval();
    word_cycle();
    uint32_t value = top_->bus_rdata;
    top_->bus_read = 0;
    top_->eval();
    return value;
}

void Bench::bus_write(uint32_t addr, uint32_t value)
{
    if (++bus_cycles_ > BUS_CYCLE_LIMIT)
        fatal("the firmware passed the harness's bus cycle limit");
    top_->bus_addr = addr;
    top_->bus_wdata = value;
    top_->bus_write = 1;
    top_->eval();
    word_cycle();
    top_->bus_write = 0;
    top_->eval();
}

void Bench::idle(long clocks)
{
    for (long count = 0; count < clocks; ++count)
        word_cycle();
}

Bench *bench = nullptr;

// output

void print_int(const char *name, long value)
{
    std::printf("%s = %ld\n", name, value);
}

void print_real(const char *name, double value)
{
    if (std::isnan(value))
        std::printf("%s = nan\n", name);
    else
        std::printf("%s = %.4f\n", name, value);
}

// register fields, nan when the stopped clock leaves them unreadable
void print_field(const char *name, double value)
{
    if (std::isnan(value))
        std::printf("%s = nan\n", name);
    else
        std::printf("%s = %ld\n", name, static_cast<long>(value));
}

int run(const Case &c, VerilatedContext *context)
{
    Bench local(c, context);
    bench = &local;
    local.reset();

    // platform setup ahead of the firmware, once the register block is out of reset
    int poll = 0;
    while (local.bus_read(USTRO_CLKWORD_COUNT) == 0 && ++poll < 64)
        local.idle(1);
    if (c.votes >= 0 || c.divider >= 0) {
        uint32_t config = local.bus_read(USTRO_TRIM_CONFIG);
        uint32_t votes = c.votes >= 0 ? static_cast<uint32_t>(c.votes) : config & 0xFFu;
        uint32_t divider = c.divider >= 0 ? static_cast<uint32_t>(c.divider) : (config >> 8) & 0xFFu;
        local.bus_write(USTRO_TRIM_CONFIG, USTRO_TRIM_CONFIG_VALUE(votes, divider));
    }
    if (c.timeout_trim >= 0)
        local.bus_write(USTRO_TIMEOUT_TRIM, static_cast<uint32_t>(c.timeout_trim));
    if (c.timeout_train >= 0)
        local.bus_write(USTRO_TIMEOUT_TRAIN, static_cast<uint32_t>(c.timeout_train));
    if (c.timeout_retrim >= 0)
        local.bus_write(USTRO_TIMEOUT_RETRIM, static_cast<uint32_t>(c.timeout_retrim));

    struct ustro_fw_report report {};
    int result = ustro_bringup(&report);
    long to_mission = result == USTRO_FW_OK ? local.word_clocks() : -1;
    long fw_after_stop = local.bus_cycles_after_stop();

    // After a firmware error the sequencer may still be counting toward its own time-out.
    uint32_t status = 0;
    if (!local.clock_stopped()) {
        status = local.bus_read(USTRO_STATUS);
        while (USTRO_STATUS_STATE(status) != USTRO_STATE_MISSION && USTRO_STATUS_STATE(status) != USTRO_STATE_FAIL &&
               local.word_clocks() < c.max_word_clocks && !local.clock_stopped()) {
            local.idle(SETTLE_POLL_CLOCKS);
            status = local.bus_read(USTRO_STATUS);
        }
    }

    // d stream
    PrbsCheck prbs;
    OrderCheck order;
    if (c.capture == "prbs") {
        local.idle(CAPTURE_SETTLE_CLOCKS);
        local.capture(true);
        local.idle(PRBS_CYCLES / 2);
        local.capture(false);
        std::vector<uint8_t> bits;
        for (uint16_t half : local.halves)
            for (int bit = 0; bit < 16; ++bit)
                bits.push_back((half >> bit) & 1);
        prbs = check_prbs(bits);
    } else if (c.capture == "host_word") {
        std::vector<uint32_t> words;
        for (uint32_t index = 0; index < 8; ++index)
            words.push_back(((0xC000u + 0x111u * index) << 16) | (0x3000u + 0x222u * index + 0x5u));
        local.bus_write(USTRO_HOST_WORD, words[0]);
        local.bus_write(USTRO_CTRL, local.bus_read(USTRO_CTRL) | USTRO_CTRL_DATA_HOST);
        local.idle(CAPTURE_SETTLE_CLOCKS);
        local.capture(true);
        for (size_t index = 1; index < words.size(); ++index) {
            local.idle(2 + static_cast<long>(index % 3));
            local.bus_write(USTRO_HOST_WORD, words[index]);
        }
        local.idle(CAPTURE_SETTLE_CLOCKS);
        local.capture(false);
        order = check_word_order(local.halves, words);
    }

    // final readout, register fields unreadable once the clock has stopped
    bool readable = !local.clock_stopped();
    uint32_t trim_result = 0;
    if (readable) {
        status = local.bus_read(USTRO_STATUS);
        trim_result = local.bus_read(USTRO_TRIM_RESULT);
        readable = !local.clock_stopped();
    }
    auto field = [readable](long value) { return readable ? static_cast<double>(value) : NAN; };
    auto code8 = [](uint32_t code) { return signed_code(code & 0x80u, code & 0x7Fu); };

    Controls now = local.controls();
    Plant &plant = local.plant();
    double residual = plant.pad_offset_mv(now.pad_code, now.boost_code);

    print_int("fw_result", result);
    print_int("fw_stage", report.stage);
    print_int("fw_polls", report.polls);
    print_int("fw_boost", report.boost);
    print_int("fw_clocks_at_mission", result == USTRO_FW_OK ? static_cast<long>(report.clocks_at_mission) : -1);
    print_int("fw_codes_scored", report.codes_scored);
    print_real("fw_best_score_mv", report.codes_scored == USTRO_BOOST_CODES ? report.best_score / 10.0 : NAN);
    bool trained = report.stage >= USTRO_FW_STAGE_MONITOR;
    print_field("first_trim_code", trained ? code8(USTRO_TRIM_FINAL(report.trim_at_train)) : NAN);
    print_field("state", field(USTRO_STATUS_STATE(status)));
    print_field("cause", field(USTRO_STATUS_CAUSE(status)));
    print_field("trim_fail", field((status & USTRO_STATUS_TRIM_FAIL) ? 1 : 0));
    print_field("train_done", field((status & USTRO_STATUS_TRAIN_DONE) ? 1 : 0));
    print_field("trip_low", field(code8(USTRO_TRIM_TRIP_LOW(trim_result))));
    print_field("trip_high", field(code8(USTRO_TRIM_TRIP_HIGH(trim_result))));
    print_field("cmp_code", field(signed_code(USTRO_TRIM_CMP(trim_result) & 0x20u, USTRO_TRIM_CMP(trim_result) & 0x1Fu)));
    print_field("result_code", field(code8(USTRO_TRIM_FINAL(trim_result))));
    print_int("boost_code", now.boost_code);
    print_int("trim_code", now.pad_code);
    int null_code = plant.null_code(now.boost_code);
    double null_residual = plant.pad_offset_mv(null_code, now.boost_code);
    print_int("null_code", null_code);
    print_real("residual_mv", residual);
    print_real("residual_lsb", residual / c.lsb_mv);
    print_real("null_residual_mv", null_residual);
    print_real("excess_lsb", (std::fabs(residual) - std::fabs(null_residual)) / c.lsb_mv);
    print_field("retrim_shift", trained ? now.pad_code - code8(USTRO_TRIM_FINAL(report.trim_at_train)) : NAN);
    print_int("word_clocks_to_mission", to_mission);
    print_int("word_clocks", local.word_clocks());
    print_int("bus_cycles", local.bus_cycles());
    print_int("clock_stopped", local.clock_stopped() ? 1 : 0);
    print_int("fw_bus_cycles_after_stop", fw_after_stop);
    print_int("decisions", plant.decisions);
    print_int("stale_decisions", local.stale_decisions);
    print_int("bal_low_decisions", plant.bal_low_decisions);
    print_int("monitor_starts", plant.monitor_starts);
    print_int("monitor_code_changes", plant.monitor_code_changes);
    if (c.capture == "prbs") {
        print_int("prbs_bits", prbs.bits);
        print_int("prbs_errors", prbs.errors);
        print_int("prbs_phase", prbs.phase);
        print_int("prbs_match", prbs.errors == 0 && prbs.bits >= 2 * 127 * 16 ? 1 : 0);
    } else if (c.capture == "host_word") {
        print_int("word_order_halves", order.halves);
        print_int("word_transitions", order.transitions);
        print_int("word_order_ok", order.ok ? 1 : 0);
    }
    bench = nullptr;
    return 0;
}

// Stream checks and DAC on made-up inputs with known answers, for the tests
int self_check()
{
    std::vector<int> reference = prbs7(127 * 32 + 40);
    std::vector<uint8_t> stream(reference.begin() + 40, reference.end());
    PrbsCheck good = check_prbs(stream);

    std::vector<uint8_t> reversed(stream);
    for (size_t start = 0; start + 16 <= reversed.size(); start += 16)
        std::reverse(reversed.begin() + start, reversed.begin() + start + 16);
    std::vector<uint8_t> flipped(stream);
    flipped[300] ^= 1;

    std::vector<uint32_t> words = {0xC0003005u, 0xC1113227u, 0xC2223449u};
    std::vector<uint16_t> right, swapped, skipped;
    for (size_t index = 0; index < words.size(); ++index) {
        for (int repeat = 0; repeat < 3; ++repeat) {
            right.insert(right.end(), {uint16_t(words[index]), uint16_t(words[index] >> 16)});
            swapped.insert(swapped.end(), {uint16_t(words[index] >> 16), uint16_t(words[index])});
            if (index != 1)
                skipped.insert(skipped.end(), {uint16_t(words[index]), uint16_t(words[index] >> 16)});
        }
    }
    std::vector<uint16_t> shifted(right.begin() + 1, right.end());

    Case c;
    c.lsb_mv = 1.0;
    c.msb_scale = 0.8;
    c.offset_mv = 10.0;
    c.boost_offset_mv[7] = 5.0;
    Plant plant(c);

    print_int("prbs_good_errors", check_prbs(stream).errors);
    print_int("prbs_good_phase", good.phase);
    print_int("prbs_reversed_errors", check_prbs(reversed).errors);
    print_int("prbs_flipped_errors", check_prbs(flipped).errors);
    print_int("order_right_ok", check_word_order(right, words).ok);
    print_int("order_shifted_ok", check_word_order(shifted, words).ok);
    print_int("order_swapped_ok", check_word_order(swapped, words).ok);
    print_int("order_skipped_ok", check_word_order(skipped, words).ok);
    print_real("dac_64_mv", plant.dac_mv(64));
    print_real("dac_minus_65_mv", plant.dac_mv(-65));
    print_real("pad_code_3_boost_7_mv", plant.pad_offset_mv(3, 7));
    return 0;
}

}  // namespace

// platform for the firmware
extern "C" uint32_t reg_read(uint32_t addr)
{
    return bench->bus_read(addr);
}

extern "C" void reg_write(uint32_t addr, uint32_t value)
{
    bench->bus_write(addr, value);
}

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s CASE_FILE | --self-check\n", argv[0]);
        return 2;
    }
    if (std::string(argv[1]) == "--self-check")
        return self_check();

    Case c;
    try {
        c = read_case(argv[1]);
    } catch (const CaseError &error) {
        std::fprintf(stderr, "ustro_harness: %s\n", error.message.c_str());
        return 2;
    }

    auto context = std::make_unique<VerilatedContext>();
    context->threads(1);
    return run(c, context.get());
}
