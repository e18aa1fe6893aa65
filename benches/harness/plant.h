// Lane plant for the logic harness: pads, trim DAC, comparator, eye monitor
#ifndef USTRO_PLANT_H
#define USTRO_PLANT_H

#include <cstdint>
#include <map>
#include <string>
#include <vector>

struct CaseError {
    std::string message;
};

struct Case {
    double lsb_mv = 0;
    double msb_scale = 1.0;
    double dac_weights[7] = {1, 1, 1, 1, 1, 1, 1};
    double offset_mv = 0;
    double boost_offset_mv[8] = {0, 0, 0, 0, 0, 0, 0, 0};
    double cmp_offset_mv = 0;
    double cmp_step_mv = 0;
    double noise_mv = 0;
    uint64_t seed = 1;
    double scores_mv[8] = {0, 0, 0, 0, 0, 0, 0, 0};
    int votes = -1;
    int divider = -1;
    long timeout_trim = -1;
    long timeout_train = -1;
    long timeout_retrim = -1;
    bool monitor_answers = true;
    long clkword_stop_after = 0;
    int clock_parity = 0;
    std::string capture = "none";
    long max_word_clocks = 150000;
};

Case read_case(const std::string &path);

// What the lane sees of the logic's outputs at one instant
struct Controls {
    int pad_code = 0;
    int cmp_code = 0;
    int boost_code = 0;
    bool bal = false;
    bool swap = false;
    bool cmp_short = false;
    bool data_bit = false;

    bool operator!=(const Controls &other) const;
};

int signed_code(bool sign, unsigned magnitude);
int thermometer_code(unsigned bits);

class Plant {
public:
    explicit Plant(const Case &c);

    double dac_mv(int code) const;
    double pad_offset_mv(int pad_code, int boost_code) const;
    int null_code(int boost_code) const;

    // comparator, called on every cmp_clk rising edge with the controls held since the last one
    bool decide(const Controls &held);

    // eye monitor, called on every clkword rising edge
    void monitor_edge(bool start, int boost_code);
    bool mon_done() const { return done_; }
    // two's complement in 0.1 mV, as the monitor's port carries it
    uint16_t mon_score() const { return static_cast<uint16_t>(score_); }

    long decisions = 0;
    long bal_low_decisions = 0;
    long monitor_starts = 0;
    long monitor_code_changes = 0;

private:
    double gaussian();

    Case c_;
    uint64_t rng_;
    bool spare_valid_ = false;
    double spare_ = 0;
    long remaining_ = 0;
    int code_ = -1;
    bool done_ = false;
    int16_t score_ = 0;
};

std::vector<int> prbs7(int count, int state = 0x7F);

struct PrbsCheck {
    long bits = 0;
    long errors = 0;
    int phase = -1;
};
PrbsCheck check_prbs(const std::vector<uint8_t> &bits);

struct OrderCheck {
    long halves = 0;
    long transitions = 0;
    bool ok = false;
};
OrderCheck check_word_order(const std::vector<uint16_t> &halves, const std::vector<uint32_t> &words);

#endif
