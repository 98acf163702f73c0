#!/usr/bin/env python3
# ----------------------------------------------------------------------
# osc.py  oscillator bench, band ends and prescaler range
# ----------------------------------------------------------------------

import argparse
import csv
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import osc  # noqa: E402

BANDS      = range(16)
LOW        = 0.15
MIDDLE     = 0.325
HIGH       = 0.50
WINDOW_GHZ = (5.0, 7.0)
CENTRE_GHZ = 6.0

# The plotted curves span the pump's compliance range in four equal steps.
CURVE_VCTRL = (0.15, 0.2375, 0.325, 0.4125, 0.50)


def high_end(sweep, band):
    return sweep.results[(band, HIGH)][0]


def low_end(sweep, band, reference):
    """Low end of BAND, its run sized from the tuning ratio of the REFERENCE band."""
    ratio = sweep.results[(reference, LOW)][0] / high_end(sweep, reference)
    estimate = high_end(sweep, band) * ratio
    return sweep.frequency(band, LOW, bounds=(1.05 * estimate, estimate / 1.1))


def window_bands(sweep):
    """Low ends of every band whose high end reaches 5.0 GHz, up to the first band that starts above 7.0 GHz."""
    reaching = [band for band in BANDS if high_end(sweep, band) / 1e9 >= WINDOW_GHZ[0]]
    if not reaching:
        raise osc.OscError(f"no band reaches {WINDOW_GHZ[0]} GHz at VCTRL {HIGH} V")
    inside, reference = [], 0
    for band in reaching:
        if low_end(sweep, band, reference) / 1e9 > WINDOW_GHZ[1]:
            break
        inside.append(band)
        reference = band
    return inside


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "f_ghz", "prescaler_ok"])
        for band, v in sorted(table):
            frequency, ok = table[(band, v)]
            writer.writerow([band, f"{v:.4f}", f"{frequency / 1e9:.4f}", "" if ok is None else int(ok)])


def cpu_minutes():
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def centre_gain(table):
    """(band, VCTRL, Kv/f0 per volt) of the band whose ends lie about 6.0 GHz, from runs at LOW, MIDDLE and HIGH."""
    ranges = {band: (table[(band, LOW)][0], table[(band, HIGH)][0]) for band in BANDS
              if (band, LOW) in table and (band, HIGH) in table and (band, MIDDLE) in table}
    if not ranges:
        raise osc.OscError(f"no band was run at {LOW}, {MIDDLE} and {HIGH} V")
    centre = min(ranges, key=lambda band: abs(sum(ranges[band]) / 2e9 - CENTRE_GHZ))
    vctrl = min((LOW, MIDDLE, HIGH), key=lambda v: abs(table[(centre, v)][0] / 1e9 - CENTRE_GHZ))
    gain = osc.gain_per_volt(table[(centre, LOW)][0], table[(centre, MIDDLE)][0], table[(centre, HIGH)][0],
                             LOW, HIGH)
    return centre, vctrl, gain


def curves(sweep, folder):
    """Every band at every CURVE_VCTRL point, frequency only, fastest first, for the tuning plot."""
    for band in reversed(BANDS):
        for vctrl in reversed(CURVE_VCTRL):
            sweep.frequency(band, vctrl)
    write_table(folder / "tuning.csv", sweep.results)
    centre, centre_vctrl, gain = centre_gain(sweep.results)
    print(f"curve_points = {len(sweep.results)}")
    print(f"f_low_curves_ghz = {min(f for f, _ in sweep.results.values()) / 1e9:.4f}")
    print(f"f_high_curves_ghz = {max(f for f, _ in sweep.results.values()) / 1e9:.4f}")
    print(f"kv_per_v_6ghz = {gain:.4f}")
    print(f"band_6ghz = {centre}")
    print(f"vctrl_6ghz = {centre_vctrl:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


def main():
    parser = argparse.ArgumentParser(description="oscillator bench of luazi-clock at the corner of the environment")
    parser.add_argument("--curves", action="store_true",
                        help="every band over the compliance range, for the tuning plot; no row reads it")
    args = parser.parse_args()
    started = time.time()
    header, netlist, folder, vdd = osc.corner_from_environment()
    sweep = osc.Sweep(header, netlist, folder / "osc", vdd)
    if args.curves:
        curves(sweep, folder)
        return

    # ---------------------------------------------------------------- fastest point of every band
    # f rises with VCTRL, so each band's fastest point is at the top of the
    # pump's compliance range, and a TSPC divider fails first at its fastest
    # input, so the prescaler is checked there.
    for band in reversed(BANDS):
        sweep.measure(band, HIGH)

    # ---------------------------------------------------------------- low ends
    # The tuning range is well under 1.6 to 1, so band 0's run is sized from its
    # high end, and every later band's from the band below it.
    sweep.frequency(0, LOW, bounds=(high_end(sweep, 0), high_end(sweep, 0) / 1.6))
    inside = window_bands(sweep)

    # The middle point of the band about 6.0 GHz, for its gain, is run by
    # the tuning curves (make curves) and not here, because no row reads it.
    ranges = {band: (sweep.results[(band, LOW)][0] / 1e9, sweep.results[(band, HIGH)][0] / 1e9)
              for band in BANDS if (band, LOW) in sweep.results}
    table = {point: result for point, result in sweep.results.items()}
    write_table(folder / "tuning.csv", table)

    failing = sorted(band for band in BANDS if not table[(band, HIGH)][1])
    overlap = osc.least_overlap({band: ranges[band] for band in inside}, *WINDOW_GHZ)

    print(f"f_low_ghz = {ranges[0][0]:.4f}")
    print(f"f_high_ghz = {table[(15, HIGH)][0] / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"f_max_ghz = {max(table[(band, HIGH)][0] for band in BANDS) / 1e9:.4f}")
    print(f"prescaler_errors = {len(failing)}")
    print(f"oscillator_runs = {len(table)}")
    print(f"reruns_at_half_step = {len(osc.RERUNS)}")
    print(f"run_seconds = {time.time() - started:.0f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if failing:
        print("prescaler miss at bands " + " ".join(str(b) for b in failing), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except osc.OscError as fault:
        print(f"osc bench error: {fault}", file=sys.stderr)
        sys.exit(1)
