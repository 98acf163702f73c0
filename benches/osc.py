#!/usr/bin/env python3
# ----------------------------------------------------------------------
# osc.py  oscillator bench, every band over the control range
# ----------------------------------------------------------------------

import csv
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import osc  # noqa: E402

BANDS      = range(16)
VCTRL      = (0.15, 0.325, 0.50)
WINDOW_GHZ = (5.0, 7.0)
CENTRE_GHZ = 6.0


def nearest_centre(table):
    return min(table, key=lambda point: abs(table[point][0] / 1e9 - CENTRE_GHZ))


def gain_near_centre(table, band):
    f_low, f_mid, f_high = (table[(band, v)][0] for v in VCTRL)
    return osc.gain_per_volt(f_low, f_mid, f_high, VCTRL[0], VCTRL[-1])


def main():
    started = time.time()
    header, netlist, folder, vdd = osc.corner_from_environment()
    points = [(band, v) for band in BANDS for v in VCTRL]
    table = osc.measure_points(points, header, netlist, folder / "osc", vdd)

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "f_ghz", "prescaler_ok"])
        for band, v in sorted(table):
            frequency, ok = table[(band, v)]
            writer.writerow([band, f"{v:.3f}", f"{frequency / 1e9:.4f}", int(ok)])

    ranges = osc.band_ranges(table, BANDS, VCTRL)
    failing = sorted({band for (band, _), (_, ok) in table.items() if not ok})
    centre_band, centre_vctrl = nearest_centre(table)

    print(f"f_low_ghz = {ranges[0][0]:.4f}")
    print(f"f_high_ghz = {ranges[15][1]:.4f}")
    print(f"overlap_pct = {osc.least_overlap(ranges, *WINDOW_GHZ):.2f}")
    print(f"f_max_ghz = {max(hi for _, hi in ranges.values()):.4f}")
    print(f"prescaler_errors = {len(failing)}")
    print(f"kv_per_v_6ghz = {gain_near_centre(table, centre_band):.4f}")
    print(f"band_6ghz = {centre_band}")
    print(f"vctrl_6ghz = {centre_vctrl:.3f}")
    print(f"reruns_at_half_step = {len(osc.RERUNS)}")
    print(f"run_seconds = {time.time() - started:.0f}")
    if failing:
        print("prescaler miss at bands " + " ".join(str(b) for b in failing), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except osc.OscError as fault:
        print(f"osc bench error: {fault}", file=sys.stderr)
        sys.exit(1)
