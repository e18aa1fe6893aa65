/* USTRO bring-up firmware */
#include "ustro_fw.h"
#include "ustro_regs.h"

struct wait {
    uint32_t start;
    uint32_t last;
    uint32_t polls;
    uint32_t stalls;
    uint32_t clocks;
};

enum poll { POLL_FRESH, POLL_STALE, POLL_DEAD, POLL_EXPIRED };

static void wait_begin(struct wait *wait, uint32_t clocks)
{
    wait->start = reg_read(USTRO_CLKWORD_COUNT);
    wait->last = wait->start;
    wait->polls = 0;
    wait->stalls = 0;
    wait->clocks = clocks;
}

/* A bus whose clock has stopped keeps returning the last word it registered,
   so one poll reads the register and then the clkword counter twice. The
   value and the count are trusted only if the two counts differ, because the
   clock then ran through all three reads. */
static enum poll wait_poll(struct wait *wait, uint32_t addr, uint32_t *value)
{
    uint32_t before;
    uint32_t after;

    *value = reg_read(addr);
    before = reg_read(USTRO_CLKWORD_COUNT);
    after = reg_read(USTRO_CLKWORD_COUNT);
    wait->polls++;

    if (after == before) {
        wait->stalls++;
        if (wait->stalls >= USTRO_FW_STALL_POLLS)
            return POLL_DEAD;
        return wait->polls >= USTRO_FW_WAIT_POLLS ? POLL_EXPIRED : POLL_STALE;
    }
    wait->stalls = 0;
    wait->last = after;
    return POLL_FRESH;
}

static int wait_over(const struct wait *wait)
{
    return wait->last - wait->start > wait->clocks || wait->polls >= USTRO_FW_WAIT_POLLS;
}

/* The register block ignores the bus until its reset synchroniser lets go,
   which is also when the clkword counter starts. */
static int wait_clock(struct ustro_fw_report *report)
{
    uint32_t first = reg_read(USTRO_CLKWORD_COUNT);
    uint32_t polls;

    for (polls = 1; polls <= USTRO_FW_CLOCK_POLLS; polls++) {
        report->polls = polls;
        if (reg_read(USTRO_CLKWORD_COUNT) != first)
            return USTRO_FW_OK;
    }
    return USTRO_FW_DEAD_CLOCK;
}

static int wait_state(struct ustro_fw_report *report, uint32_t state, int expired)
{
    struct wait wait;
    uint32_t status;
    enum poll poll;

    wait_begin(&wait, USTRO_FW_WAIT_CLOCKS);
    for (;;) {
        poll = wait_poll(&wait, USTRO_STATUS, &status);
        report->polls = wait.polls;
        if (poll == POLL_DEAD)
            return USTRO_FW_DEAD_CLOCK;
        if (poll == POLL_FRESH) {
            report->status = status;
            if (USTRO_STATUS_STATE(status) == state) {
                report->last_count = wait.last;
                return USTRO_FW_OK;
            }
            if (USTRO_STATUS_STATE(status) == USTRO_STATE_FAIL)
                return USTRO_FW_FAIL_STATE;
        }
        if (poll == POLL_EXPIRED || wait_over(&wait))
            return expired;
    }
}

/* The monitor's done is a level that may still hold the previous answer for a
   few clocks after the start pulse, so we wait to see it low before taking a
   high as the new answer. */
static int measure(struct ustro_fw_report *report, int32_t *score)
{
    struct wait wait;
    uint32_t monitor;
    enum poll poll;
    int cleared = 0;

    reg_write(USTRO_MONITOR, USTRO_MONITOR_START);
    wait_begin(&wait, USTRO_FW_MONITOR_CLOCKS);
    for (;;) {
        poll = wait_poll(&wait, USTRO_MONITOR, &monitor);
        report->polls = wait.polls;
        if (poll == POLL_DEAD)
            return USTRO_FW_DEAD_CLOCK;
        if (poll == POLL_FRESH) {
            if (!(monitor & USTRO_MONITOR_DONE)) {
                cleared = 1;
            } else if (cleared) {
                *score = USTRO_MONITOR_SCORE(monitor);
                return USTRO_FW_OK;
            }
        }
        if (poll == POLL_EXPIRED || wait_over(&wait))
            return USTRO_FW_MONITOR_SILENT;
    }
}

static int train(struct ustro_fw_report *report)
{
    uint32_t code;
    int32_t score;
    uint32_t best = 0;
    int result;

    for (code = 0; code < USTRO_BOOST_CODES; code++) {
        reg_write(USTRO_BOOST, code);
        result = measure(report, &score);
        if (result != USTRO_FW_OK)
            return result;
        report->scores[code] = score;
        report->codes_scored = code + 1;

        /* strictly greater, so the lower code wins a tie */
        if (code == 0 || score > report->scores[best])
            best = code;
    }

    report->boost = best;
    report->best_score = report->scores[best];
    reg_write(USTRO_BOOST, best);
    return USTRO_FW_OK;
}

int ustro_bringup(struct ustro_fw_report *report)
{
    uint32_t code;
    int result;

    report->result = USTRO_FW_OK;
    report->polls = 0;
    report->status = 0;
    report->boost = 0;
    report->codes_scored = 0;
    for (code = 0; code < USTRO_BOOST_CODES; code++)
        report->scores[code] = 0;
    report->best_score = 0;
    report->trim_at_train = 0;
    report->trim_final = 0;
    report->last_count = 0;
    report->clocks_at_mission = 0;

    /* trim */
    report->stage = USTRO_FW_STAGE_CLOCK;
    result = wait_clock(report);
    if (result != USTRO_FW_OK)
        goto done;
    report->stage = USTRO_FW_STAGE_TRAIN;
    reg_write(USTRO_CTRL, reg_read(USTRO_CTRL) | USTRO_CTRL_START);
    result = wait_state(report, USTRO_STATE_TRAIN, USTRO_FW_TRAIN_WAIT);
    if (result != USTRO_FW_OK)
        goto done;
    report->trim_at_train = reg_read(USTRO_TRIM_RESULT);

    /* boost training */
    report->stage = USTRO_FW_STAGE_MONITOR;
    result = train(report);
    if (result != USTRO_FW_OK)
        goto done;

    /* A best score of zero or less means no code opens the eye. The best
       code stays in BOOST for diagnosis, and the sequencer goes to FAIL. */
    if (report->best_score <= 0) {
        reg_write(USTRO_CTRL, reg_read(USTRO_CTRL) | USTRO_CTRL_TRAIN_FAIL);
        result = wait_state(report, USTRO_STATE_FAIL, USTRO_FW_FAIL_WAIT);
        if (result == USTRO_FW_OK)
            result = USTRO_FW_NO_EYE;
        goto done;
    }

    /* retrim and mission */
    report->stage = USTRO_FW_STAGE_MISSION;
    reg_write(USTRO_CTRL, reg_read(USTRO_CTRL) | USTRO_CTRL_TRAIN_DONE);
    result = wait_state(report, USTRO_STATE_MISSION, USTRO_FW_MISSION_WAIT);
    if (result != USTRO_FW_OK)
        goto done;
    report->clocks_at_mission = report->last_count;
    report->trim_final = reg_read(USTRO_TRIM_RESULT);

done:
    report->result = result;
    return result;
}
