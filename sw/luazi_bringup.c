/* ----------------------------------------------------------------------
 * luazi_bringup.c  start, lock wait and rate change of the helper
 * ---------------------------------------------------------------------- */

#include <stdio.h>
#include <string.h>

#include "luazi_bringup.h"

static const char *const state_names[] = {
    "IDLE", "BIAS_WAIT", "BAND_SEARCH", "GAIN_TRIM",
    "FREQ_TRACK", "PHASE_LOCK", "LOCKED", "FAIL"
};

const char *luazi_state_name(unsigned state)
{
    return state < sizeof state_names / sizeof state_names[0] ? state_names[state] : "unknown";
}

const char *luazi_message(int outcome)
{
    switch (outcome) {
    case LUAZI_OK:             return "locked";
    case LUAZI_LOST:           return "lock lost";
    case LUAZI_USAGE:          return "usage error";
    case LUAZI_NDIV_REFUSED:   return "NDIV refused by the logic (ERR set), nothing started";
    case LUAZI_GAIN_REFUSED:   return "GAIN_TARGET refused by the logic (ERR set), nothing started";
    case LUAZI_NO_BAND:        return "no band reaches 4N (FAIL reason 1)";
    case LUAZI_TRIM_RANGE:     return "oscillator gain out of the trim's reach (FAIL reason 2)";
    case LUAZI_NO_TRACK:       return "frequency tracking did not converge (FAIL reason 3)";
    case LUAZI_LOST_TOO_OFTEN: return "lock lost too often (FAIL reason 4)";
    case LUAZI_LOGIC_TIME_OUT: return "time-out of a waiting state in the logic (FAIL reason 5)";
    case LUAZI_WAIT_TIME_OUT:  return "no LOCKED or FAIL within the logic's longest path, helper stopped";
    case LUAZI_SHIM_FAULT:     return "register shim fault";
    case LUAZI_UNKNOWN_REASON: return "FAIL with a reason the logic does not define";
    case LUAZI_NOT_STARTED:    return "sequence not running (state IDLE)";
    case LUAZI_DETECTOR_DEAD:  return "detector not working (FAIL reason 6)";
    default:                   return "unknown outcome";
    }
}

/* ---------------------------------------------------------------- status */
int luazi_decode_status(uint16_t word, struct luazi_status *status)
{
    status->state  = word & 0xFu;
    status->locked = (word & LUAZI_STATUS_LOCKED) != 0;
    status->fail   = (word & LUAZI_STATUS_FAIL) != 0;
    status->err    = (word & LUAZI_STATUS_ERR) != 0;
    status->reason = (word >> 7) & 0x7u;

    /* LOCKED and FAIL are decoded from the state in the logic, so a word in
     * which they disagree with it is not the logic's. */
    if (word & LUAZI_STATUS_UNUSED)
        return -1;
    if (status->state > LUAZI_FAIL)
        return -1;
    if (status->locked != (status->state == LUAZI_LOCKED))
        return -1;
    if (status->fail != (status->state == LUAZI_FAIL))
        return -1;
    return 0;
}

static int shim_fault(struct luazi_shim *shim, struct luazi_result *result)
{
    snprintf(result->detail, sizeof result->detail, "%s", shim->fault);
    return LUAZI_SHIM_FAULT;
}

static int read_status(struct luazi_shim *shim, struct luazi_result *result)
{
    uint16_t word;

    if (shim->read(shim->context, LUAZI_STATUS, &word))
        return shim_fault(shim, result);
    result->status_word = word;
    if (luazi_decode_status(word, &result->status)) {
        if ((word & 0xFu) > LUAZI_FAIL && !(word & LUAZI_STATUS_UNUSED))
            snprintf(result->detail, sizeof result->detail,
                     "unknown state code %u in STATUS 0x%04x", word & 0xFu, word);
        else
            snprintf(result->detail, sizeof result->detail,
                     "STATUS 0x%04x is not a word the logic can return", word);
        return LUAZI_SHIM_FAULT;
    }
    return LUAZI_OK;
}

static int read_field(struct luazi_shim *shim, unsigned address, uint16_t mask,
                      uint16_t *value, struct luazi_result *result)
{
    if (shim->read(shim->context, address, value))
        return shim_fault(shim, result);
    if (*value & ~mask) {
        snprintf(result->detail, sizeof result->detail,
                 "register %u reads 0x%04x, outside its field 0x%04x", address, *value, mask);
        return LUAZI_SHIM_FAULT;
    }
    return LUAZI_OK;
}

static int fail_outcome(const struct luazi_status *status, struct luazi_result *result)
{
    snprintf(result->detail, sizeof result->detail, "STATUS 0x%04x, reason field %u",
             result->status_word, status->reason);
    switch (status->reason) {
    case LUAZI_REASON_NO_BAND:        return LUAZI_NO_BAND;
    case LUAZI_REASON_TRIM_RANGE:     return LUAZI_TRIM_RANGE;
    case LUAZI_REASON_NO_TRACK:       return LUAZI_NO_TRACK;
    case LUAZI_REASON_LOST_TOO_OFTEN: return LUAZI_LOST_TOO_OFTEN;
    case LUAZI_REASON_TIME_OUT:       return LUAZI_LOGIC_TIME_OUT;
    case LUAZI_REASON_DETECTOR_DEAD:  return LUAZI_DETECTOR_DEAD;
    default:                          return LUAZI_UNKNOWN_REASON;
    }
}

/* ---------------------------------------------------------------- writes */
static int write_checked(struct luazi_shim *shim, unsigned address, uint16_t value,
                         int refused, struct luazi_result *result)
{
    int outcome;

    if (shim->write(shim->context, address, value))
        return shim_fault(shim, result);
    outcome = read_status(shim, result);
    if (outcome != LUAZI_OK)
        return outcome;
    if (result->status.err) {
        snprintf(result->detail, sizeof result->detail, "wrote %u to register %u, STATUS 0x%04x",
                 value, address, result->status_word);
        return refused;
    }
    return LUAZI_OK;
}

/* ---------------------------------------------------------------- lock figures */
static int read_lock(struct luazi_shim *shim, unsigned ndiv, struct luazi_result *result)
{
    uint16_t band, trim, ofs, c_m, delta;
    int outcome;

    if ((outcome = read_field(shim, LUAZI_BAND, 0x000Fu, &band, result)) != LUAZI_OK)
        return outcome;
    if ((outcome = read_field(shim, LUAZI_TRIM, 0x000Fu, &trim, result)) != LUAZI_OK)
        return outcome;
    if ((outcome = read_field(shim, LUAZI_OFS, 0x00FFu, &ofs, result)) != LUAZI_OK)
        return outcome;
    if ((outcome = read_field(shim, LUAZI_CAL_M, 0xFFFFu, &c_m, result)) != LUAZI_OK)
        return outcome;
    if ((outcome = read_field(shim, LUAZI_CAL_D, 0xFFFFu, &delta, result)) != LUAZI_OK)
        return outcome;

    result->lock.ndiv  = ndiv;
    result->lock.band  = band;
    result->lock.trim  = trim;
    result->lock.c_m   = c_m;
    result->lock.delta = delta >= 0x8000u ? (int)delta - 0x10000 : (int)delta;
    result->lock.c_h   = (long)c_m + result->lock.delta;
    result->lock.ofs   = ofs;
    return LUAZI_OK;
}

/* ---------------------------------------------------------------- own time-out
 * The logic is still running when the wait gives up, so STOP is written
 * to leave the ring disabled. STATUS must then read IDLE, and anything
 * else means the write did not reach the logic. */
static int stop_after_time_out(struct luazi_shim *shim, struct luazi_result *result)
{
    const char *state = luazi_state_name(result->status.state);
    int outcome;

    result->polled      = result->status;
    result->polled_word = result->status_word;

    if (shim->write(shim->context, LUAZI_CTRL, LUAZI_CTRL_STOP)) {
        snprintf(result->detail, sizeof result->detail,
                 "own time-out in state %s, reason %u, and STOP was not written: %s",
                 state, result->polled.reason, shim->fault);
        return LUAZI_SHIM_FAULT;
    }
    result->stopped = 1;

    outcome = read_status(shim, result);
    if (outcome != LUAZI_OK)
        return outcome;
    if (result->status.state != LUAZI_IDLE) {
        snprintf(result->detail, sizeof result->detail,
                 "own time-out in state %s, reason %u, and STATUS reads 0x%04x (%s) after STOP",
                 state, result->polled.reason, result->status_word,
                 luazi_state_name(result->status.state));
        return LUAZI_SHIM_FAULT;
    }

    snprintf(result->detail, sizeof result->detail,
             "state %s, reason %u, STATUS 0x%04x after %u polls %u cycles apart; "
             "STOP written, STATUS 0x%04x", state, result->polled.reason,
             result->polled_word, LUAZI_POLLS, LUAZI_POLL_CYCLES, result->status_word);
    return LUAZI_WAIT_TIME_OUT;
}

/* ---------------------------------------------------------------- bounded wait
 * LOCKED counts only after a poll of this wait has seen another state, so
 * that a STATUS read before a restart took effect is never taken for the
 * new lock. The figures are read and STATUS is read again, and a lock lost
 * in between sends the wait on. */
int luazi_wait_lock(struct luazi_shim *shim, unsigned ndiv, struct luazi_result *result)
{
    int left_locked = 0;
    unsigned poll;
    int outcome;

    for (poll = 1; poll <= LUAZI_POLLS; poll++) {
        if (shim->wait(shim->context, LUAZI_POLL_CYCLES))
            return shim_fault(shim, result);
        outcome = read_status(shim, result);
        if (outcome != LUAZI_OK)
            return outcome;

        switch (result->status.state) {
        case LUAZI_FAIL:
            return fail_outcome(&result->status, result);
        case LUAZI_IDLE:
            snprintf(result->detail, sizeof result->detail, "STATUS 0x%04x at poll %u",
                     result->status_word, poll);
            return LUAZI_NOT_STARTED;
        case LUAZI_LOCKED:
            if (!left_locked)
                break;
            outcome = read_lock(shim, ndiv, result);
            if (outcome != LUAZI_OK)
                return outcome;
            outcome = read_status(shim, result);
            if (outcome != LUAZI_OK)
                return outcome;
            if (result->status.state == LUAZI_LOCKED) {
                result->lock.polls = poll;
                return LUAZI_OK;
            }
            if (result->status.state == LUAZI_FAIL)
                return fail_outcome(&result->status, result);
            break;
        default:
            left_locked = 1;
            break;
        }
    }
    return stop_after_time_out(shim, result);
}

/* ---------------------------------------------------------------- start and rate */
int luazi_start(struct luazi_shim *shim, unsigned ndiv, unsigned gain_target,
                struct luazi_result *result)
{
    int outcome;

    memset(result, 0, sizeof *result);

    /* CLEAR drops a sticky ERR from before and both overrides */
    if (shim->write(shim->context, LUAZI_CTRL, LUAZI_CTRL_CLEAR))
        return shim_fault(shim, result);

    outcome = write_checked(shim, LUAZI_NDIV, (uint16_t)ndiv, LUAZI_NDIV_REFUSED, result);
    if (outcome != LUAZI_OK)
        return outcome;
    outcome = write_checked(shim, LUAZI_GAIN_TARGET, (uint16_t)gain_target,
                            LUAZI_GAIN_REFUSED, result);
    if (outcome != LUAZI_OK)
        return outcome;

    if (shim->write(shim->context, LUAZI_CTRL, LUAZI_CTRL_START))
        return shim_fault(shim, result);
    return luazi_wait_lock(shim, ndiv, result);
}

/* A legal NDIV restarts the logic at band search by itself, so no START
 * is written, and the refused one leaves the old rate running. */
int luazi_set_rate(struct luazi_shim *shim, unsigned ndiv, struct luazi_result *result)
{
    int outcome;

    memset(result, 0, sizeof *result);
    outcome = write_checked(shim, LUAZI_NDIV, (uint16_t)ndiv, LUAZI_NDIV_REFUSED, result);
    if (outcome != LUAZI_OK)
        return outcome;
    return luazi_wait_lock(shim, ndiv, result);
}

/* ---------------------------------------------------------------- watch
 * Polls a lock until POLLS polls have passed or the lock is lost, and
 * counts the polls taken in USED. */
int luazi_watch(struct luazi_shim *shim, unsigned polls, unsigned *used,
                struct luazi_result *result)
{
    int outcome;

    for (*used = 0; *used < polls; ) {
        if (shim->wait(shim->context, LUAZI_POLL_CYCLES))
            return shim_fault(shim, result);
        (*used)++;
        outcome = read_status(shim, result);
        if (outcome != LUAZI_OK)
            return outcome;

        switch (result->status.state) {
        case LUAZI_LOCKED:
            break;
        case LUAZI_FAIL:
            return fail_outcome(&result->status, result);
        case LUAZI_IDLE:
            snprintf(result->detail, sizeof result->detail, "STATUS 0x%04x while watching the lock",
                     result->status_word);
            return LUAZI_NOT_STARTED;
        default:
            snprintf(result->detail, sizeof result->detail, "STATUS 0x%04x (%s)",
                     result->status_word, luazi_state_name(result->status.state));
            return LUAZI_LOST;
        }
    }
    return LUAZI_OK;
}
