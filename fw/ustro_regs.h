/* USTRO register map, host bus byte addresses */
#ifndef USTRO_REGS_H
#define USTRO_REGS_H

#include <stdint.h>

#define USTRO_CTRL            0x00u
#define USTRO_STATUS          0x04u
#define USTRO_BOOST           0x08u
#define USTRO_TRIM_RESULT     0x0Cu
#define USTRO_TRIM_OVERRIDE   0x10u
#define USTRO_TRIM_CONFIG     0x14u
#define USTRO_TIMEOUT_TRIM    0x18u
#define USTRO_TIMEOUT_TRAIN   0x1Cu
#define USTRO_TIMEOUT_RETRIM  0x20u
#define USTRO_CLKWORD_COUNT   0x24u
#define USTRO_MONITOR         0x28u
#define USTRO_HOST_WORD       0x2Cu

/* CTRL */
#define USTRO_CTRL_START          (1u << 0)
#define USTRO_CTRL_DATA_HOST      (1u << 1)
#define USTRO_CTRL_TRAIN_DONE     (1u << 2)
#define USTRO_CTRL_TRIM_OVERRIDE  (1u << 3)
#define USTRO_CTRL_TRAIN_FAIL     (1u << 4)

/* STATUS */
#define USTRO_STATUS_STATE(v)      ((v) & 0x7u)
#define USTRO_STATUS_CAUSE(v)      (((v) >> 4) & 0x7u)
#define USTRO_STATUS_TRIM_FAIL     (1u << 8)
#define USTRO_STATUS_TRAIN_DONE    (1u << 9)
#define USTRO_STATUS_TRIM_BUSY     (1u << 10)

#define USTRO_STATE_WAIT_CLOCKS  0u
#define USTRO_STATE_TRIM         1u
#define USTRO_STATE_TRAIN        2u
#define USTRO_STATE_RETRIM       3u
#define USTRO_STATE_MISSION      4u
#define USTRO_STATE_FAIL         7u

#define USTRO_CAUSE_NONE            0u
#define USTRO_CAUSE_TRIM_TIMEOUT    1u
#define USTRO_CAUSE_TRIM_RANGE      2u
#define USTRO_CAUSE_TRAIN_TIMEOUT   3u
#define USTRO_CAUSE_RETRIM_TIMEOUT  4u
#define USTRO_CAUSE_RETRIM_RANGE    5u
#define USTRO_CAUSE_TRAIN_NO_EYE    6u

/* BOOST */
#define USTRO_BOOST_CODES  8u
#define USTRO_BOOST_MASK   0x7u

/* TRIM_RESULT, codes are {sign, magnitude} with sign 1 the positive direction */
#define USTRO_TRIM_FINAL(v)      ((v) & 0xFFu)
#define USTRO_TRIM_TRIP_LOW(v)   (((v) >> 8) & 0xFFu)
#define USTRO_TRIM_TRIP_HIGH(v)  (((v) >> 16) & 0xFFu)
#define USTRO_TRIM_CMP(v)        (((v) >> 24) & 0x3Fu)

/* TRIM_CONFIG */
#define USTRO_TRIM_CONFIG_VALUE(votes, divider)  (((uint32_t)(votes) & 0xFFu) | (((uint32_t)(divider) & 0xFFu) << 8))

/* TIMEOUT_* */
#define USTRO_TIMEOUT_MASK  0xFFFFFFu

/* MONITOR, the score is two's complement in 0.1 mV and a shut eye reads zero or less */
#define USTRO_MONITOR_START      (1u << 0)
#define USTRO_MONITOR_DONE       (1u << 0)
#define USTRO_MONITOR_SCORE(v)   ((int32_t)((((v) >> 16) & 0xFFFFu) ^ 0x8000u) - 0x8000)

#endif
