#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_lock.py  lock transient plot from the loop bench
# ----------------------------------------------------------------------
# Generates doc/lock_tt.png from the phase_error.csv that benches/loop.py
# writes into its run folder.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    table = np.genfromtxt(source, delimiter=",", names=True)
    if table.size < 60 or set(table.dtype.names) != {"time_ns", "phase_error_ps"}:
        raise SystemExit(f"{source}: expected columns time_ns, phase_error_ps and 60 or more cycles")
    settled = table["phase_error_ps"][-50:].mean()

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(table["time_ns"], table["phase_error_ps"], ".-", markersize=3, linewidth=0.8)
    axis.axhspan(settled - 5, settled + 5, color="tab:green", alpha=0.15, label="settled value ±5 ps")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("phase error (ps)")
    axis.set_title("Lock from preset codes, whole transistor loop, tt")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py PHASE_ERROR_CSV PNG")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
