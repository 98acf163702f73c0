# ----------------------------------------------------------------------
# duty.py  output duty runs: deck, settling and worst pick
# ----------------------------------------------------------------------

import math
import numbers
import re

import numpy as np

from . import measure

TARGETS_HZ       = (5.0e9, 6.0e9, 7.0e9)
STEPS            = (2.5e-12, 2.0e-12, 1.5e-12)
FREQ_TIME        = 3.0e-9
FREQ_FROM        = 1.0e-9
FREQ_TOLERANCE   = 0.015
RUN_TIME         = 20.0e-9
WINDOW           = 4.0e-9
SETTLE_TOLERANCE = 0.3
VCTRL_RANGE      = (0.15, 0.50)
TRIM_NODE        = "xobuf.vadj"
RAIL_GUARD       = 0.05
SIGMA_VT         = 12e-3

# Band and VCTRL near each output frequency, read from short runs of this
# deck at each corner, with the relative tuning gain (1/V) used to correct
# VCTRL after one frequency run.
START_POINTS = {
    "tt": {5.0e9: (8, 0.265), 6.0e9: (10, 0.296), 7.0e9: (12, 0.270)},
    "ss": {5.0e9: (11, 0.358), 6.0e9: (13, 0.340), 7.0e9: (15, 0.309)},
    "ff": {5.0e9: (3, 0.270), 6.0e9: (6, 0.280), 7.0e9: (8, 0.310)},
}
GAIN_PER_VOLT = 0.7

SIGNALS = ["v(osc_d)", "v(clkout)", f"v({TRIM_NODE})"]


class DutyError(ValueError):
    pass


# ---------------------------------------------------------------- deck

def deck(header, netlist, band, vctrl, vdd, step, stop, out, preset=None):
    """Ring open loop with its real loads, the output buffer and the stub.

    The ring's taps feed the prescaler and sampler as in the PLL, so that
    its frequency matches the osc bench. PRESET sets the trim node at the
    start."""
    if not 0 <= band <= 15:
        raise DutyError(f"band {band} is outside 0 to 15")
    if not 0.0 <= vctrl <= vdd:
        raise DutyError(f"VCTRL {vctrl} V is outside the supply")
    bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
    sources = [f"VBAND{k} band{k} 0 {'{vdd}' if bit else '0'}" for k, bit in zip((3, 2, 1, 0), bits)]
    ic = f"v(xring.tap1)={vdd:.4f}"
    if preset is not None:
        ic += f" v({TRIM_NODE})={preset:.4f}"
    lines = [
        f"* output duty, band {band} at VCTRL {vctrl:.4f} V",
        f".include {header}",
        f".include {netlist}",
        "",
        "VDD    vdd    0  {vdd}",
        "VEN    en     0  {vdd}",
        f"VCTRL  vctrl  0  {vctrl:.6f}",
        *sources,
        "",
        "XRING  vdd 0 vctrl band3 band2 band1 band0 en osc_s osc_d osc_o  ring",
        "XPRE   vdd 0 osc_d pre  prescaler",
        "XSAMP  vdd 0 osc_s vdd 0 vs  sampler",
        "XOBUF  vdd 0 osc_o clkout  outbuf",
        "XCNT   0 vdd pre cnt_d cnt_d  DFFHQNx1_ASAP7_75t_R",
        "",
        "* From uic every other node starts at 0 V, as at power-up.",
        f".ic {ic}",
        ".options method=trap",
        ".control",
        "set noaskquit",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
        "set wr_singlescale=false",
        f"wrdata {out} {' '.join(SIGNALS)}",
        "let last_time = time[length(time)-1]",
        "print last_time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- frequency

def ring_frequency(time, osc, vdd, start):
    """Mean frequency of OSC from its rising crossings after START."""
    rises = measure.crossings(time, osc, vdd / 2, "rise")
    rises = rises[rises > start]
    if rises.size < 5:
        raise DutyError(f"the ring gave {rises.size} rising crossings after {start:.3g} s")
    return (rises.size - 1) / (rises[-1] - rises[0])


def next_point(band, vctrl, frequency, target, gain=GAIN_PER_VOLT, span=VCTRL_RANGE):
    """Band and VCTRL expected to give TARGET from one measured point.

    VCTRL moves by the relative error over the tuning gain. Outside the
    pump's control range the band moves by one, towards the target."""
    if frequency <= 0 or target <= 0 or gain <= 0:
        raise DutyError("frequency, target and gain must be positive")
    vctrl = vctrl + (target / frequency - 1.0) / gain
    if vctrl > span[1] and band < 15:
        return band + 1, sum(span) / 2
    if vctrl < span[0] and band > 0:
        return band - 1, sum(span) / 2
    if not span[0] <= vctrl <= span[1]:
        raise DutyError(f"no band reaches {target / 1e9:g} GHz from band {band}")
    return band, vctrl


# ---------------------------------------------------------------- duty

def stuck_duty(time, clock, vdd, start, end):
    """0 or 100 (%) when CLOCK stays on one side of VDD/2 from START to END, else None.

    A clock that has stopped has a duty all the same, and the row must see
    it fail rather than the bench stop."""
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(clock[inside])):
        raise DutyError("no clock samples in the window")
    high = clock[inside] >= vdd / 2
    if high.all():
        return 100.0
    if not high.any():
        return 0.0
    return None


def settled_duty(time, clock, vdd, window=WINDOW, tolerance=SETTLE_TOLERANCE):
    """Duty (%) over the last WINDOW, and its move from the window before.

    Fails when the two differ by more than TOLERANCE points, since the
    correction has then not settled."""
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    if time.ndim != 1 or time.shape != clock.shape or time.size < 2:
        raise DutyError(f"the clock record has {clock.size} points against {time.size} times")
    end = float(time[-1])
    if end - 2 * window < time[0]:
        raise DutyError(f"the run of {end - time[0]:.3g} s is shorter than two windows")
    stuck = stuck_duty(time, clock, vdd, end - window, end)
    if stuck is not None:
        return stuck, 0.0
    last = measure.duty(time, clock, vdd / 2, end - window, end)
    before = measure.duty(time, clock, vdd / 2, end - 2 * window, end - window)
    drift = last - before
    if abs(drift) > tolerance:
        raise DutyError(f"duty moved {drift:+.2f} points between its last two windows, not settled")
    return last, drift


def trim_window(time, trim, window=WINDOW):
    """Mean and peak-to-peak of the trim node over the last WINDOW (V)."""
    inside = time >= time[-1] - window
    if np.count_nonzero(inside) < 2:
        raise DutyError("no trim samples in the last window")
    return float(np.mean(trim[inside])), float(np.ptp(trim[inside]))


def rail_headroom(trim, vdd):
    """Distance (V) of the trim node's mean from the nearer rail; under RAIL_GUARD the trim has run out of range."""
    if not math.isfinite(trim) or not 0 < vdd:
        raise DutyError(f"trim {trim!r} V or supply {vdd!r} V is not usable")
    return min(trim, vdd - trim)


def worst(duties):
    """(name, duty) of the duty farthest from 50%, the first one on a tie."""
    if not duties:
        raise DutyError("no duty values to pick the worst from")
    offsets = {}
    for key, value in duties.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise DutyError(f"duty of {key!r} is not a finite number: {value!r}")
        offsets[key] = value - 50.0
    name, _ = measure.worst(offsets)
    return name, float(duties[name])


# ---------------------------------------------------------------- mismatch

def mismatched(netlist_text, cell, seed, sigma=SIGMA_VT):
    """The netlist with a seeded delvtrand on every device of the subcircuit CELL.

    Each threshold shift is drawn at SIGMA over the root of the fin count.
    Every other line is kept as it was."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise DutyError(f"no subcircuit {cell!r} in the netlist")
    generator = np.random.default_rng(seed)
    lines = []
    for line in match.group(0).splitlines():
        if re.match(r"(?i)^N\w*\s", line):
            fins = re.search(r"(?i)\bnfin\s*=\s*(\d+)", line)
            if not fins or int(fins.group(1)) < 1:
                raise DutyError(f"device without a fin count: {line.strip()}")
            if re.search(r"(?i)\bdelvtrand\b", line):
                raise DutyError(f"device already carries delvtrand: {line.strip()}")
            shift = generator.normal(0.0, sigma / math.sqrt(int(fins.group(1))))
            line = f"{line} delvtrand={shift:.6e}"
        lines.append(line)
    return netlist_text[:match.start()] + "\n".join(lines) + netlist_text[match.end():]
