/* ----------------------------------------------------------------------
 * shim_line.c  register shim over a line protocol
 * ---------------------------------------------------------------------- */

#include <errno.h>
#include <stdarg.h>
#include <string.h>

#include "shim_line.h"

#define LINE_CHARS 128

static int fault(struct shim_line *line, const char *format, ...)
{
    va_list arguments;

    va_start(arguments, format);
    vsnprintf(line->shim->fault, sizeof line->shim->fault, format, arguments);
    va_end(arguments);
    return -1;
}

/* ---------------------------------------------------------------- lines
 * One request a line, one reply a line, numbers in decimal:
 *
 *   R <address>           ->  D <value>
 *   W <address> <value>   ->  K
 *   T <cycles>            ->  K
 *
 * A reply of E and a text is the testbench's refusal. Anything else, and
 * an end of input, is a shim fault. */
static int send_line(struct shim_line *line, const char *format, ...)
{
    va_list arguments;
    int written;

    va_start(arguments, format);
    written = vfprintf(line->out, format, arguments);
    va_end(arguments);
    line->requests++;
    if (written < 0 || fflush(line->out) != 0)
        return fault(line, "request %lu could not be sent (%s)", line->requests, strerror(errno));
    return 0;
}

static int receive_line(struct shim_line *line, char *reply, size_t size)
{
    size_t length;

    if (fgets(reply, (int)size, line->in) == NULL) {
        if (ferror(line->in))
            return fault(line, "reply to request %lu could not be read (%s)",
                         line->requests, strerror(errno));
        return fault(line, "end of input awaiting the reply to request %lu", line->requests);
    }
    length = strlen(reply);
    if (length == 0 || reply[length - 1] != '\n')
        return fault(line, "garbled reply to request %lu (unterminated or too long)",
                     line->requests);
    reply[length - 1] = '\0';
    if (reply[0] == 'E' && (reply[1] == ' ' || reply[1] == '\0'))
        return fault(line, "the testbench refused request %lu:%.100s", line->requests, reply + 1);
    return 0;
}

/* Decimal digits only, at most 65535, and nothing after them. */
static int parse_word(const char *text, unsigned *value)
{
    unsigned long number = 0;
    const char *digit;

    if (*text == '\0')
        return -1;
    for (digit = text; *digit != '\0'; digit++) {
        if (*digit < '0' || *digit > '9' || digit - text >= 5)
            return -1;
        number = number * 10 + (unsigned long)(*digit - '0');
    }
    if (number > 0xFFFFu)
        return -1;
    *value = (unsigned)number;
    return 0;
}

static int acknowledged(struct shim_line *line)
{
    char reply[LINE_CHARS];

    if (receive_line(line, reply, sizeof reply))
        return -1;
    if (strcmp(reply, "K") != 0)
        return fault(line, "garbled reply to request %lu: '%.60s'", line->requests, reply);
    return 0;
}

/* ---------------------------------------------------------------- calls */
static int line_read(void *context, unsigned address, uint16_t *value)
{
    struct shim_line *line = context;
    char reply[LINE_CHARS];
    unsigned word;

    if (send_line(line, "R %u\n", address) || receive_line(line, reply, sizeof reply))
        return -1;
    if (reply[0] != 'D' || reply[1] != ' ' || parse_word(reply + 2, &word))
        return fault(line, "garbled reply to a read of register %u: '%.60s'", address, reply);
    *value = (uint16_t)word;
    return 0;
}

static int line_write(void *context, unsigned address, uint16_t value)
{
    struct shim_line *line = context;

    if (send_line(line, "W %u %u\n", address, (unsigned)value))
        return -1;
    return acknowledged(line);
}

static int line_wait(void *context, uint32_t cycles)
{
    struct shim_line *line = context;

    if (send_line(line, "T %lu\n", (unsigned long)cycles))
        return -1;
    return acknowledged(line);
}

void shim_line_open(struct luazi_shim *shim, struct shim_line *line, FILE *in, FILE *out)
{
    line->in       = in;
    line->out      = out;
    line->requests = 0;
    line->shim     = shim;

    shim->read     = line_read;
    shim->write    = line_write;
    shim->wait     = line_wait;
    shim->context  = line;
    shim->fault[0] = '\0';
}
