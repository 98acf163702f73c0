/* ----------------------------------------------------------------------
 * luazi_shim.h  register access of the bring-up code
 * ---------------------------------------------------------------------- */

#ifndef LUAZI_SHIM_H
#define LUAZI_SHIM_H

#include <stddef.h>
#include <stdint.h>

/* Every call returns 0 on success. On a fault it returns nonzero and leaves a
 * description in fault, and the register state is then unknown. */
struct luazi_shim {
    int  (*read)(void *context, unsigned address, uint16_t *value);
    int  (*write)(void *context, unsigned address, uint16_t value);
    int  (*wait)(void *context, uint32_t cycles);
    void *context;
    char fault[160];
};

#endif
