/* USTRO bring-up firmware: trim, boost training and mission */
#ifndef USTRO_FW_H
#define USTRO_FW_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* platform */
uint32_t reg_read(uint32_t addr);
void reg_write(uint32_t addr, uint32_t value);

/* results */
#define USTRO_FW_OK              0
#define USTRO_FW_DEAD_CLOCK      1
#define USTRO_FW_FAIL_STATE      2
#define USTRO_FW_TRAIN_WAIT      3
#define USTRO_FW_MONITOR_SILENT  4
#define USTRO_FW_MISSION_WAIT    5
#define USTRO_FW_NO_EYE          6
#define USTRO_FW_FAIL_WAIT       7

/* Every wait gives up after this many word clocks or polls, whichever comes
   first. The clock bounds sit above the logic's own time-outs (TIMEOUT_TRIM and
   TIMEOUT_RETRIM reset to 4096) and twice the 4096-word monitor integration. */
#define USTRO_FW_WAIT_CLOCKS     8192u
#define USTRO_FW_WAIT_POLLS      8192u
#define USTRO_FW_MONITOR_CLOCKS  8192u
#define USTRO_FW_STALL_POLLS     4u
#define USTRO_FW_CLOCK_POLLS     64u

/* stages */
#define USTRO_FW_STAGE_CLOCK    0
#define USTRO_FW_STAGE_TRAIN    1
#define USTRO_FW_STAGE_MONITOR  2
#define USTRO_FW_STAGE_MISSION  3

struct ustro_fw_report {
    int result;
    int stage;
    uint32_t polls;
    uint32_t status;
    uint32_t boost;
    uint32_t codes_scored;
    int32_t scores[8];
    int32_t best_score;
    uint32_t trim_at_train;
    uint32_t trim_final;
    uint32_t last_count;
    uint32_t clocks_at_mission;
};

int ustro_bringup(struct ustro_fw_report *report);

#ifdef __cplusplus
}
#endif

#endif
