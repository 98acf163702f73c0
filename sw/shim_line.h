/* ----------------------------------------------------------------------
 * shim_line.h  register shim over a line protocol
 * ---------------------------------------------------------------------- */

#ifndef SHIM_LINE_H
#define SHIM_LINE_H

#include <stdio.h>

#include "luazi_shim.h"

struct shim_line {
    FILE              *in;
    FILE              *out;
    unsigned long      requests;
    struct luazi_shim *shim;
};

void shim_line_open(struct luazi_shim *shim, struct shim_line *line, FILE *in, FILE *out);

#endif
