#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dev_pulse.py  detector slope, pump pulse and gm at one corner
# ----------------------------------------------------------------------
# A development deck only, so it prints no sign-off figure. It runs the
# whole transistor PLL open loop (pump disabled, C1 preset) to read the slope
# at the hold node and the pump pulse, a DC sweep of bias and pump for gm at
# every trim code, and the hold ladder's taps. The budget command combines
# those results with the osc bench's tuning tables into trim codes and the
# continuous-time loop bandwidth at N = 20, 24 and 28.

import argparse
import csv
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import loop, measure, ngspice, osc, trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- plan
BLOCKS       = ("bias", "refbuf", "sampler", "pump", "filter", "ring", "prescaler", "outbuf")
LOCK_RUN     = Path("build/signoff/luazi_clock.sim.loop/spec/loop/tt")
DELAY        = 4e-9
PERIODS      = 3
TRACK_SKIP   = 0.3e-9
VS_SWEEP     = (0.15, 0.55, 0.002)
STEPS        = (3e-12, 2e-12)
SPICEINIT    = ("set num_threads=1\n"
                "set ng_nomodcheck\n"
                "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
SIGNALS      = ["v(xpll.osc_s)", "v(xpll.vs)", "v(xpll.sck)", "v(xpll.pulse)", "v(xpll.xpump.vref)",
                "v(xpll.xrefbuf.nx)", "v(xpll.xrefbuf.tq)", "v(xpll.xrefbuf.tr)", "v(xpll.xrefbuf.tn)"]

# ---------------------------------------------------------------- loop plan
RESISTOR     = 2e3
C1           = 100e-12
C2           = 2e-12
REFERENCE_HZ = loop.REFERENCE_HZ
NDIVS        = (20, 24, 28)
WINDOW_MHZ   = (7.0, 14.0)
KV_SPAN      = 0.015


class PulseError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlist

def kit_netlist(netlist, folder):
    """The cells netlist with the project's blocks taken out and today's circuits included."""
    text = Path(netlist).read_text()
    pattern = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?")
    kept = pattern.sub(lambda found: "" if found.group(1).lower() in BLOCKS else found.group(0), text)
    includes = "\n".join(f'.include "{ROOT}/circuits/{block}.sp"' for block in BLOCKS)
    path = Path(folder) / "cells.spice"
    path.write_text(f"* kit cells from {netlist}, blocks from circuits/\n{kept}\n{includes}\n")
    return path


def corner_header(header, params, folder):
    """The corner's header with later .param lines for a passive crossing."""
    lines = [f'.include "{Path(header).resolve()}"']
    lines += [f".param {name}={value}" for name, value in params.items()]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header_vdd(header):
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text())
    if not found:
        raise PulseError(f"{header} sets no vdd")
    return float(found[-1])


def header_params(header, names=("rscale", "cscale")):
    text = Path(header).read_text()
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*(\S+)", text)
        if not found:
            raise PulseError(f"{header} sets no {name}")
        values[name] = float(found[-1])
    return values


# ---------------------------------------------------------------- open-loop run

def transient_deck(header, netlist, band, vctrl, trim_code, step, stop, out):
    rail = {0: "0", 1: "vip"}
    bands = " ".join(rail[bit] for bit in loop.bits(band))
    codes = " ".join(rail[bit] for bit in loop.bits(trim_code))
    period = 1 / REFERENCE_HZ
    return f"""luazi-clock pulse and slope, open loop
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/pll.sp"

* ---------------------------------------------------------------- supplies
Vip    vip    0 {{vdd}}
Vbench vbench 0 {{vdd}}

* ---------------------------------------------------------------- reference
* 30 ps edges from the source, then a kit inverter as the real driver
Vsrc src 0 PULSE(0 {{vdd}} {DELAY:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
Xdrv 0 vbench src ref INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- loop, pump disabled
Xpll vip 0 ref vip {bands} {codes} 0 0 0 0 0 0 clkout pre refo pll

* ---------------------------------------------------------------- logic clock loads
Xpreload 0 vbench pre  0 prequiet DFFHQNx1_ASAP7_75t_R
Xrefload 0 vbench refo 0 refquiet DFFHQNx1_ASAP7_75t_R

.ic v(xpll.c1top)={vctrl:.6f} v(xpll.vctrl)={vctrl:.6f} v(xpll.xring.tap1)=0
""" + ngspice.transient(step, stop, SIGNALS, out)


def edges_between(times, start, end):
    return times[(times > start) & (times < end)]


def pulse_figures(time, data, vdd, level_vs):
    """Slope at the hold node, pulse width and its timing against SCK, from the last full periods."""
    level = vdd / 2
    sck_fall = measure.crossings(time, data["v(xpll.sck)"], level, "fall")
    sck_rise = measure.crossings(time, data["v(xpll.sck)"], level, "rise")
    pulse_rise = measure.crossings(time, data["v(xpll.pulse)"], level, "rise")
    pulse_fall = measure.crossings(time, data["v(xpll.pulse)"], level, "fall")
    nx_rise = measure.crossings(time, data["v(xpll.xrefbuf.nx)"], level, "rise")
    tq_fall = measure.crossings(time, data["v(xpll.xrefbuf.tq)"], level, "fall")
    tn_fall = measure.crossings(time, data["v(xpll.xrefbuf.tn)"], level, "fall")
    sck_fall = sck_fall[sck_fall > DELAY]
    complete = sck_fall[sck_fall < sck_rise[-1]] if len(sck_rise) else sck_fall[:0]

    widths, starts, ends, margins, trips = [], [], [], [], []
    for sample in complete[-2:]:
        rise = edges_between(pulse_rise, sample, sample + 1e-9)
        if len(rise) != 1:
            raise PulseError(f"no single PULSE rise within 1 ns after the SCK fall at {sample * 1e9:.3f} ns")
        fall = edges_between(pulse_fall, rise[0], rise[0] + 0.5 / REFERENCE_HZ)
        after = edges_between(sck_rise, sample, sample + 1 / REFERENCE_HZ)
        if len(fall) != 1 or not len(after):
            raise PulseError(f"PULSE from {rise[0] * 1e9:.3f} ns has no single fall before SCK rises")
        widths.append(fall[0] - rise[0])
        starts.append(rise[0] - sample)
        ends.append(after[0] - fall[0])
        half = edges_between(nx_rise, sample, sample + 1 / REFERENCE_HZ)
        timer = edges_between(tq_fall, rise[0], rise[0] + 0.5 / REFERENCE_HZ)
        if not len(half) or not len(timer):
            raise PulseError(f"no timer or half-period end after {rise[0] * 1e9:.3f} ns")
        margins.append(half[0] - timer[0])
        trip = edges_between(tn_fall, rise[0] - 0.2e-9, rise[0] + 0.5 / REFERENCE_HZ)
        if len(trip):
            trips.append(float(np.interp(trip[0], time, data["v(xpll.xrefbuf.tr)"])))
    if len(widths) < 2:
        raise PulseError(f"only {len(widths)} pulses after {DELAY * 1e9:g} ns")

    # slope of VS through VREF on rising edges inside the track phases
    # The run starts from uic and VREF settles through 50 kOhm and 50 fF, so the
    # level is the pump's DC balance point, where the locked loop holds VS.
    vs = data["v(xpll.vs)"]
    vref = level_vs
    slopes = []
    for high, low in zip(sck_rise, sck_rise[1:].tolist() + [time[-1]]):
        end = edges_between(sck_fall, high, low)
        if not len(end) or high < DELAY:
            continue
        window = (time > high + TRACK_SKIP) & (time < end[0])
        index = np.nonzero(window[:-1] & window[1:] & (vs[:-1] < vref) & (vs[1:] >= vref))[0]
        slopes += list((vs[index + 1] - vs[index]) / (time[index + 1] - time[index]))
    if len(slopes) < 4:
        raise PulseError(f"only {len(slopes)} rising crossings of VREF in the track phases")

    rises = measure.crossings(time, data["v(xpll.osc_s)"], level, "rise")
    rises = rises[rises > DELAY]
    return {
        "slope_mv_per_ps": float(np.median(slopes)) * 1e3 / 1e12,
        "slope_spread_pct": float(100 * np.ptp(slopes) / np.median(slopes)),
        "pulse_ps": float(np.mean(widths)) * 1e12,
        "start_after_sck_ps": float(min(starts)) * 1e12,
        "sck_after_end_ps": float(min(ends)) * 1e12,
        "timer_margin_ps": float(min(margins)) * 1e12,
        "trip_v": float(np.mean(trips)) if trips else float("nan"),
        "level_v": vref,
        "vref_end_v": float(data["v(xpll.xpump.vref)"][-1]),
        "ring_ghz": float((len(rises) - 1) / (rises[-1] - rises[0])) / 1e9,
    }


# ---------------------------------------------------------------- pump transfer

def gm_deck(header, netlist, vdd, vctrl, codes):
    lines = [
        "luazi-clock pump transfer at every trim code",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "Vip   vip   0 {vdd}",
        "Vvs   vs    0 0.35",
        f"Vctl  vctrl 0 {vctrl:.4f}",
        "Vt3   t3    0 0",
        "Vt2   t2    0 0",
        "Vt1   t1    0 0",
        "Vt0   t0    0 0",
        "Xbias vip 0 vip vbn vbp bias",
        "* C1's top shares the VCTRL source, because a source of its own meets only",
        "* the idle helper switches",
        "Xpump vip 0 vbn vbp vs vip vip t3 t2 t1 t0 0 0 vctrl vctrl pump",
        ".control",
    ]
    for code in codes:
        for bit, level in zip((3, 2, 1, 0), loop.bits(code)):
            lines.append(f"alter vt{bit} = {vdd * level:.4f}")
        lines.append(f"dc Vvs {VS_SWEEP[0]} {VS_SWEEP[1]} {VS_SWEEP[2]}")
        lines.append(f"wrdata gm_{code:02d}.dat i(vctl)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_gm(text, folder, codes):
    """The sweeps, accepting only the singular-matrix warnings that gmin stepping clears."""
    try:
        ngspice.run(text, folder, "gm")
        return
    except ngspice.StepFailure:
        raise
    except ngspice.SimulationError as fault:
        if "singular matrix" not in str(fault):
            raise
    log = (Path(folder) / "gm.log").read_text()
    rest = re.sub(r"(?im)^warning: singular matrix:.*$", "", log)
    if ngspice.FAILURE.search(rest) or re.search(r"(?i)gmin stepping failed|no convergence", log):
        raise PulseError(f"the pump sweeps did not converge; see {folder}/gm.log")
    if log.count("Dynamic gmin stepping completed") < log.count("Starting dynamic gmin stepping"):
        raise PulseError(f"a gmin stepping run did not complete; see {folder}/gm.log")
    missing = [code for code in codes if not (Path(folder) / f"gm_{code:02d}.dat").is_file()]
    if missing:
        raise PulseError(f"no sweep written for codes {missing}")


def transconductance(vs, current):
    """gm (S) at the output current's zero as VS rises, with the sign that pulls VCTRL down."""
    zero = measure.crossings(vs, current, 0.0, "fall")
    if len(zero) != 1:
        zero_up = measure.crossings(vs, current, 0.0, "rise")
        raise PulseError(f"the pump current crosses zero {len(zero)} times falling and {len(zero_up)} rising")
    slope = np.gradient(current, vs)
    return float(-np.interp(zero[0], vs, slope)), float(zero[0])


# ---------------------------------------------------------------- measure

def prepare(args):
    """Header, netlist and folder of a run, from signoff's environment or stand-alone files."""
    if "SIGNOFF_HEADER" in os.environ and args.header is None:
        header, netlist, folder = ngspice.environment_header()
        label = args.label or os.environ.get("SIGNOFF_CORNER", "corner")
        folder = Path(folder) / "dev_pulse"
    else:
        header = args.header or LOCK_RUN / "header.spice"
        netlist = args.netlist or LOCK_RUN / "cells.spice"
        for path in (header, netlist):
            if not Path(path).is_file():
                raise PulseError(f"{path} does not exist")
        label = args.label or "standalone"
        folder = args.folder / label
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        for place in (folder, folder / "ladder"):
            place.mkdir(exist_ok=True)
            (place / ".spiceinit").write_text(SPICEINIT)

    params = dict(item.split("=", 1) for item in args.param)
    vdd = float(params.get("vdd", header_vdd(header)))
    passives = header_params(header)
    passives.update({name: float(params[name]) for name in passives if name in params})
    header = corner_header(header, params, folder)
    netlist = kit_netlist(netlist, folder)
    return header, netlist, folder, label, vdd, passives


def run_measure(args):
    header, netlist, folder, label, vdd, passives = prepare(args)
    cpu = {}

    # ---------------------------------------------------------------- ladder
    taps = loop.ladder_taps(header, netlist, folder / "ladder")

    # ---------------------------------------------------------------- gm at every code
    codes = range(16)
    before = children_cpu()
    run_gm(gm_deck(header, netlist, vdd, args.vctrl, codes), folder, codes)
    cpu["gm_s"] = children_cpu() - before
    gm, zeros = [], []
    for code in codes:
        vs, data = measure.read_wrdata(folder / f"gm_{code:02d}.dat", ["i(vctl)"])
        value, zero = transconductance(vs, data["i(vctl)"])
        gm.append(value)
        zeros.append(zero)

    if args.dc_only:
        result = json.loads((folder / "pulse.json").read_text())
        result.update({"gm_us": [value * 1e6 for value in gm], "gm_zero_v": zeros, "ladder_v": list(taps),
                       "gm_r": gm[args.trim] * RESISTOR * passives["rscale"]})
        result["cpu"]["gm_s"] = cpu["gm_s"]
        (folder / "pulse.json").write_text(json.dumps(result, indent=2) + "\n")
        show(result, args.trim)
        return

    # ---------------------------------------------------------------- slope and pulse
    stop = DELAY + PERIODS / REFERENCE_HZ
    before = children_cpu()
    for step in STEPS:
        try:
            ngspice.run(transient_deck(header, netlist, args.band, args.vctrl, args.trim, step, stop,
                                             "pulse.dat"), folder, "pulse", stop_time=stop, timeout=3600)
            break
        except ngspice.StepFailure:
            continue
    else:
        raise PulseError("every step stopped with 'timestep too small'")
    cpu["transient_s"] = children_cpu() - before
    time, data = measure.read_wrdata(folder / "pulse.dat", SIGNALS)
    figures = pulse_figures(time, data, vdd, zeros[args.trim])
    if not args.keep:
        (folder / "pulse.dat").unlink()

    result = {
        "label": label, "header": str(header), "vdd": vdd, **passives, "band": args.band, "vctrl": args.vctrl,
        "step_ps": step * 1e12, **figures,
        "s_tau_mv": figures["slope_mv_per_ps"] * figures["pulse_ps"],
        "gm_us": [value * 1e6 for value in gm], "gm_zero_v": zeros,
        "gm_r": gm[args.trim] * RESISTOR * passives["rscale"],
        "ladder_v": list(taps), "cpu": cpu,
    }
    (folder / "pulse.json").write_text(json.dumps(result, indent=2) + "\n")
    show(result, args.trim)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show(result, code):
    print(f"corner {result['label']}  vdd {result['vdd']:.3f} V  rscale {result['rscale']:g}"
          f"  cscale {result['cscale']:g}  step {result['step_ps']:g} ps  (development, transistors)")
    print(f"  slope at VS through VREF   {result['slope_mv_per_ps']:8.3f} mV/ps"
          f"  (spread {result['slope_spread_pct']:.1f}%)")
    print(f"  PULSE width                {result['pulse_ps']:8.1f} ps")
    print(f"  slope x width              {result['s_tau_mv']:8.0f} mV")
    print(f"  PULSE after SCK falls      {result['start_after_sck_ps']:8.1f} ps")
    print(f"  SCK rises after PULSE      {result['sck_after_end_ps']:8.1f} ps")
    print(f"  timer ahead of half period {result['timer_margin_ps']:8.1f} ps")
    print(f"  VS level, VREF at the end  {result['level_v']:8.4f} V {result['vref_end_v']:8.4f} V")
    print(f"  TR when the timer trips    {result['trip_v']:8.4f} V")
    print(f"  gm at TRIM {code:<2d}              {result['gm_us'][code]:8.3f} uS"
          f"  gm R {result['gm_r']:.4f}")
    print(f"  gm per unit, codes 0 and 15  {result['gm_us'][0] / 8:6.4f} {result['gm_us'][15] / 23:6.4f} uS")
    print(f"  ladder VL VM VH            {' '.join(f'{v:.4f}' for v in result['ladder_v'])} V")
    print(f"  ring                       {result['ring_ghz']:8.3f} GHz")
    print(f"  cpu                        {' '.join(f'{k} {v:.1f}' for k, v in result['cpu'].items())}")


# ---------------------------------------------------------------- oscillator gain at the trim taps

def scan_bands(scan):
    return sorted(band for band, _ in scan)


def run_gain(args):
    """Counts at the ladder's VM and VH and Kv/f0 at the lock point, for each N, on the osc deck."""
    header, netlist, folder, label, vdd, passives = prepare(args)
    _, vm, vh = json.loads(Path(args.pulse).read_text())["ladder_v"]
    first, last = args.bands
    bands = range(first, last + 1)
    before = children_cpu()
    scan = osc.measure_points([(band, vm) for band in bands], header, netlist, folder / "osc", vdd)
    rows = []
    for ndiv in args.ndiv:
        target = ndiv * REFERENCE_HZ
        # a band at the end of the scan may have a nearer neighbour outside it
        while True:
            band = min(scan_bands(scan), key=lambda code: abs(scan[(code, vm)][0] - target))
            outside = band - 1 if band == min(scan_bands(scan)) else band + 1
            if band not in (min(scan_bands(scan)), max(scan_bands(scan))) or not 0 <= outside <= 15:
                break
            scan.update(osc.measure_points([(outside, vm)], header, netlist, folder / "osc", vdd))
        f_vm = scan[(band, vm)][0]
        f_vh = osc.measure_points([(band, vh)], header, netlist, folder / "osc", vdd)[(band, vh)][0]
        guess = vm + (target - f_vm) * (vh - vm) / (f_vh - f_vm)
        near = [(band, round(guess - KV_SPAN, 4)), (band, round(guess + KV_SPAN, 4))]
        local = osc.measure_points(near, header, netlist, folder / "osc", vdd)
        (low, f_low), (high, f_high) = [(v, local[(band, v)][0]) for _, v in near]
        kv = (f_high - f_low) / (high - low)
        vlock = low + (target - f_low) / kv
        rows.append({"ndiv": ndiv, "band": band, "f_vm": f_vm, "f_vh": f_vh, "vlock": vlock,
                     "kv_per_f0": kv / target})
        print(f"  N {ndiv}  band {band:2d}  f(VM) {f_vm / 1e9:.4f}  f(VH) {f_vh / 1e9:.4f} GHz"
              f"  lock {vlock:.4f} V  Kv/f0 {kv / target:.4f} /V", flush=True)
    result = {"label": label, "vdd": vdd, **passives, "vm": vm, "vh": vh, "rows": rows,
              "scan_ghz": {band: scan[(band, vm)][0] / 1e9 for band in scan_bands(scan)},
              "cpu_s": children_cpu() - before}
    (folder / "gain.json").write_text(json.dumps(result, indent=2) + "\n")
    print(f"  cpu {result['cpu_s']:.0f} s")


# ---------------------------------------------------------------- budget

def read_tuning(path):
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            table.setdefault(int(row["band"]), []).append((float(row["vctrl"]), float(row["f_ghz"]) * 1e9))
    for band, points in table.items():
        if len(points) != 3:
            raise PulseError(f"{path}: band {band} has {len(points)} points, not 3")
        points.sort()
    if sorted(table) != list(range(16)):
        raise PulseError(f"{path}: bands {sorted(table)} are not 0 to 15")
    return table


def open_loop(f, slope, gm, pulse, resistor, c1, c2, kv_per_f0):
    s = 2j * np.pi * f
    impedance = 1 / (1 / (resistor + 1 / (s * c1)) + s * c2)
    period = 1 / REFERENCE_HZ
    return slope * gm * (pulse / period) * impedance * kv_per_f0 / s * np.exp(-s * period / 2)


def closed_loop(parameters):
    """-3 dB bandwidth (Hz) and peaking (dB) of L/(1+L)."""
    def gain(f):
        value = open_loop(f, *parameters)
        return abs(value / (1 + value))
    grid = np.logspace(5, 8.6, 2000)
    response = np.array([gain(f) for f in grid])
    below = np.nonzero((response < 2 ** -0.5) & (grid > 1e6))[0]
    if not len(below):
        raise PulseError("no -3 dB point below 400 MHz")
    first = below[0]
    bandwidth = brentq(lambda f: gain(f) - 2 ** -0.5, grid[first - 1], grid[first])
    return bandwidth, 20 * np.log10(response.max())


def points_from_tuning(table, vm, vh):
    """Per N: band, f at VM and VH, lock VCTRL and Kv/f0 there, from a quadratic through each band's 3 points."""
    fits = {band: np.polyfit(*zip(*points), 2) for band, points in table.items()}
    rows = []
    for ndiv in NDIVS:
        target = ndiv * REFERENCE_HZ
        band = min(fits, key=lambda b: abs(np.polyval(fits[b], vm) - target))
        fit = fits[band]
        roots = np.roots(fit - np.array([0, 0, target]))
        lock = [r.real for r in roots if abs(r.imag) < 1e-12 and 0.1 < r.real < 0.6]
        if not lock:
            raise PulseError(f"band {band} reaches {target / 1e9:g} GHz nowhere in 0.1 to 0.6 V")
        kv = np.polyval(np.polyder(fit), lock[0])
        rows.append({"ndiv": ndiv, "band": band, "f_vm": np.polyval(fit, vm), "f_vh": np.polyval(fit, vh),
                     "vlock": lock[0], "kv_per_f0": kv / target})
    return rows


def run_budget(args):
    pulses = {}
    for item in args.pulse:
        name, path = item.split("=", 1)
        pulses[name] = json.loads(Path(path).read_text())
    points = {}
    for item in args.tuning:
        name, path = item.split("=", 1)
        _, vm, vh = pulses[name]["ladder_v"]
        points[name] = points_from_tuning(read_tuning(path), vm, vh)
    for item in args.gain:
        name, path = item.split("=", 1)
        points[name] = json.loads(Path(path).read_text())["rows"]
    missing = set(pulses) - set(points)
    if missing:
        raise PulseError(f"no tuning table or gain run for {sorted(missing)}")

    rows = []
    for name, pulse in pulses.items():
        rscale, cscale = pulse["rscale"], pulse["cscale"]
        for point in points[name]:
            c_mid, c_high = trim.counts(point["f_vm"], point["f_vh"])
            row = {"corner": name, "ndiv": point["ndiv"], "band": point["band"], "c_mid": c_mid,
                   "c_high": c_high, "vlock": point["vlock"], "kv_per_f0": point["kv_per_f0"]}
            try:
                code = trim.trim_code(c_mid, c_high, args.gain_target)
            except trim.TrimError as fault:
                rows.append(row | {"fault": str(fault)})
                continue
            gm = pulse["gm_us"][code] * 1e-6 * args.gm_scale
            parameters = (pulse["slope_mv_per_ps"] * 1e9, gm, pulse["pulse_ps"] * 1e-12, RESISTOR * rscale,
                          C1 * cscale, C2 * cscale, point["kv_per_f0"])
            bandwidth, peaking = closed_loop(parameters)
            product = parameters[0] * gm * parameters[2] * parameters[3] * parameters[6]
            rows.append(row | {"code": code, "c_star": trim.unclamped(c_mid, c_high, args.gain_target),
                               "bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking, "product": product})

    reference = next((row["product"] for row in rows if row["corner"] == args.reference and row["ndiv"] == 24
                      and "product" in row), None)
    print(f"GAIN_TARGET {args.gain_target} (G = {args.gain_target / 64:.4f}), continuous-time loop")
    print(f"{'corner':<8} {'N':>3} {'band':>4} {'c_M':>5} {'c_H':>5} {'c*':>6} {'TRIM':>4} {'VCTRL':>6}"
          f" {'Kv/f0':>6} {'BW MHz':>7} {'pk dB':>6} {'rel %':>6}")
    for row in rows:
        if "fault" in row:
            print(f"{row['corner']:<8} {row['ndiv']:>3} {row['band']:>4} {row['c_mid']:>5} {row['c_high']:>5}"
                  f"  {row['fault']}")
            continue
        relative = 100 * (row["product"] / reference - 1) if reference else float("nan")
        row["relative_pct"] = relative
        print(f"{row['corner']:<8} {row['ndiv']:>3} {row['band']:>4} {row['c_mid']:>5} {row['c_high']:>5}"
              f" {row['c_star']:>6.2f} {row['code']:>4} {row['vlock']:>6.3f} {row['kv_per_f0']:>6.3f}"
              f" {row['bandwidth_mhz']:>7.2f} {row['peaking_db']:>6.2f} {relative:>+6.1f}")
    if args.out:
        Path(args.out).write_text(json.dumps(rows, indent=2) + "\n")


# ---------------------------------------------------------------- command line

def band_range(text):
    try:
        first, last = (int(part) for part in text.split("-"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a band range such as 9-15") from None
    if not 0 <= first < last <= 15:
        raise argparse.ArgumentTypeError(f"{text!r} is not a rising range inside 0 to 15")
    return first, last


def main():
    parser = argparse.ArgumentParser(description="Slope, pulse and gm at one corner (development, never sign-off).")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("measure")
    one.add_argument("--header", type=Path, default=None, help="stand-alone corner header")
    one.add_argument("--netlist", type=Path, default=None, help="cells netlist holding the kit cells")
    one.add_argument("--param", action="append", default=[], help="later .param, for example rscale=0.8")
    one.add_argument("--label", default=None)
    one.add_argument("--folder", type=Path, default=Path("build/dev_pulse"))
    one.add_argument("--band", type=int, default=10)
    one.add_argument("--vctrl", type=float, default=0.325)
    one.add_argument("--trim", type=int, default=8)
    one.add_argument("--keep", action="store_true", help="keep the waveform file")
    one.add_argument("--dc-only", action="store_true", help="redo gm and the ladder, keep the slope and pulse")
    gain = commands.add_parser("gain")
    gain.add_argument("--header", type=Path, default=None, help="stand-alone corner header")
    gain.add_argument("--netlist", type=Path, default=None, help="cells netlist holding the kit cells")
    gain.add_argument("--param", action="append", default=[], help="later .param, for example rscale=0.8")
    gain.add_argument("--label", default=None)
    gain.add_argument("--folder", type=Path, default=Path("build/dev_pulse"))
    gain.add_argument("--pulse", required=True, help="pulse.json of the same corner, for the ladder taps")
    gain.add_argument("--bands", type=band_range, default=(0, 15), help="bands of the scan at VM, for example 9-15")
    gain.add_argument("--ndiv", type=int, nargs="+", default=list(NDIVS))
    two = commands.add_parser("budget")
    two.add_argument("--pulse", action="append", default=[], help="NAME=pulse.json")
    two.add_argument("--tuning", action="append", default=[], help="NAME=tuning.csv of the osc bench")
    two.add_argument("--gain", action="append", default=[], help="NAME=gain.json of the gain command")
    two.add_argument("--gain-target", type=int, default=trim.GAIN_TARGET)
    two.add_argument("--reference", default="tt")
    two.add_argument("--gm-scale", type=float, default=1.0, help="what-if factor on the measured gm")
    two.add_argument("--out", type=Path, default=None)
    args = parser.parse_args()
    {"measure": run_measure, "gain": run_gain, "budget": run_budget}[args.command](args)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, PulseError, trim.TrimError, ValueError, OSError) as failure:
        print(f"dev_pulse failed: {failure}", file=sys.stderr)
        sys.exit(1)
