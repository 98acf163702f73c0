/* ----------------------------------------------------------------------
 * main.c  bring-up program of the luazi-clock helper logic
 * ---------------------------------------------------------------------- */

#define _POSIX_C_SOURCE 200809L

#include <errno.h>
#include <signal.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "luazi_bringup.h"
#include "shim_line.h"

#define PROGRAM        "luazi_bringup"
#define GAIN_DEFAULT   50u
#define WATCH_MAX      1000000ul
#define OFS_CENTRE     128
#define STEP_MAX_UV    100000ul

/* The trim's mean step at tt over the pump's mismatch seeds, for a part
 * with no step of its own given on the command line. */
#define STEP_DEFAULT_UV 1260u

static const char usage[] =
    "usage: " PROGRAM " --ndiv N [--gain-target G] [--rate N2] [--watch POLLS] [--ofs-step-uv U]\n"
    "       [--fds IN,OUT]\n"
    "  Starts the helper at N, waits for LOCKED and reports band, trim, c_M, c_H and OFS,\n"
    "  with OFS read as the pump's offset in mV.\n"
    "  --rate N2      then rewrites NDIV to N2 and waits for LOCKED again\n"
    "  --watch POLLS  then polls the lock POLLS times, relocking after a loss\n"
    "  --ofs-step-uv U  the balance trim's step in uV a code (default 1260)\n"
    "  --fds IN,OUT   speaks the register protocol on these descriptors, not stdin and stdout\n"
    "  The report goes to stderr. Exit codes: 0 locked, 2 usage, 3 NDIV refused,\n"
    "  4 GAIN_TARGET refused, 5 to 9 FAIL reasons 1 to 5, 14 FAIL reason 6,\n"
    "  10 own time-out (STOP written), 11 shim fault, 12 FAIL with an undefined\n"
    "  reason, 13 sequence not running.\n";

/* ---------------------------------------------------------------- arguments */
struct options {
    unsigned      ndiv;
    unsigned      gain_target;
    unsigned      rate;
    unsigned long watch;
    unsigned long step_uv;
    int           has_ndiv;
    int           has_rate;
    int           fd_in;
    int           fd_out;
};

static int number(const char *text, unsigned long limit, unsigned long *value)
{
    char *end;

    if (text == NULL || *text < '0' || *text > '9')
        return -1;
    errno = 0;
    *value = strtoul(text, &end, 10);
    return (errno != 0 || *end != '\0' || *value > limit) ? -1 : 0;
}

static int descriptors(const char *text, int *in, int *out)
{
    unsigned long first, second;
    char copy[32];
    char *comma;

    if (text == NULL || strlen(text) >= sizeof copy)
        return -1;
    strcpy(copy, text);
    comma = strchr(copy, ',');
    if (comma == NULL)
        return -1;
    *comma = '\0';
    if (number(copy, 1024, &first) || number(comma + 1, 1024, &second))
        return -1;
    *in = (int)first;
    *out = (int)second;
    return 0;
}

static int parse(int count, char **words, struct options *options)
{
    unsigned long value;
    int index;

    memset(options, 0, sizeof *options);
    options->gain_target = GAIN_DEFAULT;
    options->step_uv = STEP_DEFAULT_UV;
    options->fd_in = 0;
    options->fd_out = 1;

    /* NDIV and GAIN_TARGET go to the logic as 16-bit words, which judges them */
    for (index = 1; index < count; index++) {
        const char *word = words[index];
        const char *next = index + 1 < count ? words[index + 1] : NULL;

        if (strcmp(word, "--ndiv") == 0 && !number(next, 0xFFFFul, &value)) {
            options->ndiv = (unsigned)value;
            options->has_ndiv = 1;
        } else if (strcmp(word, "--gain-target") == 0 && !number(next, 0xFFFFul, &value)) {
            options->gain_target = (unsigned)value;
        } else if (strcmp(word, "--rate") == 0 && !number(next, 0xFFFFul, &value)) {
            options->rate = (unsigned)value;
            options->has_rate = 1;
        } else if (strcmp(word, "--watch") == 0 && !number(next, WATCH_MAX, &value)) {
            options->watch = value;
        } else if (strcmp(word, "--ofs-step-uv") == 0 && !number(next, STEP_MAX_UV, &value) && value > 0) {
            options->step_uv = value;
        } else if (strcmp(word, "--fds") == 0 && !descriptors(next, &options->fd_in, &options->fd_out)) {
            ;
        } else {
            fprintf(stderr, PROGRAM ": error: usage error: bad or incomplete argument '%s'\n%s",
                    word, usage);
            return -1;
        }
        index++;
    }
    if (!options->has_ndiv) {
        fprintf(stderr, PROGRAM ": error: usage error: --ndiv is required\n%s", usage);
        return -1;
    }
    return 0;
}

/* ---------------------------------------------------------------- report */
/* A higher code lowers the pump's balance, so a code above mid-code reads a
 * pump whose balance sat above VREF: its offset is (OFS - 128) steps. */
static void report_lock(const struct luazi_result *result, unsigned long step_uv)
{
    const struct luazi_lock *lock = &result->lock;
    long offset_uv = ((long)lock->ofs - OFS_CENTRE) * (long)step_uv;
    unsigned long size = (unsigned long)(offset_uv < 0 ? -offset_uv : offset_uv);

    fprintf(stderr, PROGRAM ": locked at N = %u after %u polls: band %u, trim %u, c_M %u, c_H %ld, "
            "ofs %u, pump offset %c%lu.%03lu mV\n", lock->ndiv, lock->polls, lock->band, lock->trim,
            lock->c_m, lock->c_h, lock->ofs, offset_uv < 0 ? '-' : '+', size / 1000, size % 1000);
}

static int report_failure(int outcome, const struct luazi_result *result)
{
    fprintf(stderr, PROGRAM ": error: %s: %s\n", luazi_message(outcome), result->detail);
    return outcome;
}

/* ---------------------------------------------------------------- main */
int main(int count, char **words)
{
    struct options options;
    struct luazi_result result;
    struct luazi_shim shim;
    struct shim_line line;
    FILE *in = stdin;
    FILE *out = stdout;
    unsigned long left;
    unsigned used;
    int outcome;

    if (parse(count, words, &options))
        return LUAZI_USAGE;

    /* a closed pipe must end in a shim fault, not in a signal */
    signal(SIGPIPE, SIG_IGN);
    if (options.fd_in != 0)
        in = fdopen(options.fd_in, "r");
    if (options.fd_out != 1)
        out = fdopen(options.fd_out, "w");
    if (in == NULL || out == NULL) {
        fprintf(stderr, PROGRAM ": error: %s: descriptors %d,%d cannot be opened (%s)\n",
                luazi_message(LUAZI_SHIM_FAULT), options.fd_in, options.fd_out, strerror(errno));
        return LUAZI_SHIM_FAULT;
    }
    shim_line_open(&shim, &line, in, out);

    outcome = luazi_start(&shim, options.ndiv, options.gain_target, &result);
    if (outcome != LUAZI_OK)
        return report_failure(outcome, &result);
    report_lock(&result, options.step_uv);

    if (options.has_rate) {
        fprintf(stderr, PROGRAM ": rate change to N = %u\n", options.rate);
        outcome = luazi_set_rate(&shim, options.rate, &result);
        if (outcome != LUAZI_OK)
            return report_failure(outcome, &result);
        report_lock(&result, options.step_uv);
    }

    for (left = options.watch; left > 0; left -= used) {
        outcome = luazi_watch(&shim, (unsigned)left, &used, &result);
        if (outcome == LUAZI_OK)
            break;
        if (outcome != LUAZI_LOST)
            return report_failure(outcome, &result);

        fprintf(stderr, PROGRAM ": lock lost at watch poll %u: %s, relocking\n",
                (unsigned)(options.watch - left + used), result.detail);
        outcome = luazi_wait_lock(&shim, result.lock.ndiv, &result);
        if (outcome != LUAZI_OK)
            return report_failure(outcome, &result);
        report_lock(&result, options.step_uv);
    }
    return LUAZI_OK;
}
