/* ----------------------------------------------------------------------
 * luazi_bringup.h  bring-up calls of the luazi-clock helper logic
 * ---------------------------------------------------------------------- */

#ifndef LUAZI_BRINGUP_H
#define LUAZI_BRINGUP_H

#include <stdint.h>

#include "luazi_shim.h"
#include "luazi_wait.h"

/* ---------------------------------------------------------------- registers */
#define LUAZI_CTRL          0x0u
#define LUAZI_NDIV          0x1u
#define LUAZI_BAND          0x2u
#define LUAZI_TRIM          0x3u
#define LUAZI_GAIN_TARGET   0x4u
#define LUAZI_STATUS        0x5u
#define LUAZI_COUNT         0x6u
#define LUAZI_CAL_M         0x7u
#define LUAZI_CAL_D         0x8u
#define LUAZI_OFS           0x9u

#define LUAZI_CTRL_START    0x01u
#define LUAZI_CTRL_STOP     0x02u
#define LUAZI_CTRL_BAND_OVR 0x04u
#define LUAZI_CTRL_TRIM_OVR 0x08u
#define LUAZI_CTRL_CLEAR    0x10u

#define LUAZI_STATUS_LOCKED 0x0010u
#define LUAZI_STATUS_FAIL   0x0020u
#define LUAZI_STATUS_ERR    0x0040u
#define LUAZI_STATUS_UNUSED 0xFC00u

/* ---------------------------------------------------------------- states and reasons */
enum luazi_state {
    LUAZI_IDLE, LUAZI_BIAS_WAIT, LUAZI_BAND_SEARCH, LUAZI_GAIN_TRIM,
    LUAZI_FREQ_TRACK, LUAZI_PHASE_LOCK, LUAZI_LOCKED, LUAZI_FAIL
};

enum luazi_reason {
    LUAZI_REASON_NONE, LUAZI_REASON_NO_BAND, LUAZI_REASON_TRIM_RANGE,
    LUAZI_REASON_NO_TRACK, LUAZI_REASON_LOST_TOO_OFTEN, LUAZI_REASON_TIME_OUT,
    LUAZI_REASON_DETECTOR_DEAD
};

/* ---------------------------------------------------------------- bounded wait
 * LUAZI_POLLS polls LUAZI_POLL_CYCLES apart cover the logic's longest path
 * from START to LOCKED or FAIL (luazi_wait.h, generated from the RTL). */
_Static_assert(LUAZI_POLLS * LUAZI_POLL_CYCLES >= LUAZI_VERDICT_CYCLES + LUAZI_POLL_CYCLES,
               "the bring-up wait is shorter than the logic's longest path");

/* ---------------------------------------------------------------- outcomes
 * Every outcome is also the program's exit code, except LUAZI_LOST, which
 * luazi_watch returns so that the caller can relock through luazi_wait_lock. */
enum luazi_outcome {
    LUAZI_OK               = 0,
    LUAZI_LOST             = 1,
    LUAZI_USAGE            = 2,
    LUAZI_NDIV_REFUSED     = 3,
    LUAZI_GAIN_REFUSED     = 4,
    LUAZI_NO_BAND          = 5,
    LUAZI_TRIM_RANGE       = 6,
    LUAZI_NO_TRACK         = 7,
    LUAZI_LOST_TOO_OFTEN   = 8,
    LUAZI_LOGIC_TIME_OUT   = 9,
    LUAZI_WAIT_TIME_OUT    = 10,
    LUAZI_SHIM_FAULT       = 11,
    LUAZI_UNKNOWN_REASON   = 12,
    LUAZI_NOT_STARTED      = 13,
    LUAZI_DETECTOR_DEAD    = 14
};

struct luazi_status {
    unsigned state;
    unsigned reason;
    int      locked;
    int      fail;
    int      err;
};

struct luazi_lock {
    unsigned ndiv;
    unsigned band;
    unsigned trim;
    unsigned c_m;
    int      delta;
    long     c_h;
    unsigned ofs;
    unsigned polls;
};

/* Result of the last call: the logic's STATUS as last read, and the lock
 * figures once LOCKED has been reached. After the wait's own time-out,
 * polled holds the last poll's STATUS, read before STOP was written. */
struct luazi_result {
    struct luazi_status status;
    struct luazi_lock   lock;
    uint16_t            status_word;
    struct luazi_status polled;
    uint16_t            polled_word;
    int                 stopped;
    char                detail[240];
};

int luazi_decode_status(uint16_t word, struct luazi_status *status);

int luazi_start(struct luazi_shim *shim, unsigned ndiv, unsigned gain_target,
                struct luazi_result *result);
int luazi_set_rate(struct luazi_shim *shim, unsigned ndiv, struct luazi_result *result);
int luazi_wait_lock(struct luazi_shim *shim, unsigned ndiv, struct luazi_result *result);
int luazi_watch(struct luazi_shim *shim, unsigned polls, unsigned *used,
                struct luazi_result *result);

const char *luazi_message(int outcome);
const char *luazi_state_name(unsigned state);

#endif
