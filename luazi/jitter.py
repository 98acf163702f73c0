# ----------------------------------------------------------------------
# jitter.py  random jitter estimate from sensitivities and .noise
# ----------------------------------------------------------------------

import csv
import dataclasses
import math
import numbers
import os
import re
import time as clock
from pathlib import Path

import numpy as np

from . import measure, ngspice, osc

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# ---------------------------------------------------------------- plan
TARGET_HZ       = 6.0e9
VM              = 0.325
BAND_REACH      = 0.10
VCTRL_RANGE     = (0.15, 0.50)
FIRST_BAND      = 10
OFFSET_LOW_HZ   = 10e3
OFFSET_HIGH_HZ  = 125e6
OFFSET_POINTS   = 601
REPORT_OFFSETS  = (1e6, 10e6)
STAGES          = 3

# ring kicks
KICKS           = 24
# Kicks of 2, 1 and 0.5 fC gave an ISF that still moved with the charge late
# in the low half of the cycle, where the bank switches are off and the tap
# alone takes the kick.
KICK_CHARGE     = 0.25e-15
KICK_WIDTH      = 2e-12
KICK_SPACING    = 3
KICK_SETTLE     = 1.5
WARMUP_S        = 1.2e-9
STEPS_PER_CYCLE = 200
STEP_RETRIES    = (1.0, 2 / 3, 1 / 2)

# ring bias points
BIAS_POINTS     = 24
FLICKER_HZ      = 1e4
THERMAL_HZ      = 1e9
HOLD_OHM        = 1.0
FREEZE_OHM      = 1.0

# reference path, from the source edge to the sampling edge of SCK
REFERENCE_HZ    = 250e6
REFERENCE_STEP  = 1e-12
REFERENCE_DELAY = 1e-9
REFERENCE_STAGES = (
    ("driver",  "src",          "ref",          "fall"),
    ("squarer", "ref",          "xrefbuf.na",   "rise"),
    ("track",   "xrefbuf.na",   "xrefbuf.phi1", "fall"),
    ("predrive", "xrefbuf.phi1", "xrefbuf.sckn", "rise"),
    ("sck",     "xrefbuf.sckn", "sck",          "fall"),
)
REFERENCE_NODES = ("src", "ref", "refo", "sck", "sckb", "pulse", "xrefbuf.na", "xrefbuf.nx",
                   "xrefbuf.p1m", "xrefbuf.phi1", "xrefbuf.sckn", "xrefbuf.p2m", "xrefbuf.phi2",
                   "xrefbuf.puln", "xrefbuf.sd1", "xrefbuf.sdly", "xrefbuf.pd1", "xrefbuf.pdly")

PUMP_TRIM       = 7


class JitterError(ngspice.SimulationError):
    pass


# ---------------------------------------------------------------- inputs

def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise JitterError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise JitterError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


@dataclasses.dataclass(frozen=True)
class LoopParameters:
    slope_v_per_s: float
    gm_s: float
    pulse_s: float
    reference_hz: float
    r_ohm: float
    c1_f: float
    c2_f: float
    kv_hz_per_v: float
    f0_hz: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            _positive(field.name, getattr(self, field.name))
        if self.pulse_s >= 1.0 / self.reference_hz:
            raise JitterError(f"pulse_s {self.pulse_s!r} is not shorter than the reference period")


@dataclasses.dataclass
class Estimate:
    rms_s: float
    frequency_hz: float
    by_source: dict
    offsets_hz: np.ndarray
    rms_by_source_s: dict
    ring_free_rad2: np.ndarray
    ring_free_dbc: dict
    details: dict


# ---------------------------------------------------------------- loop transfer functions

def _frequencies(f_hz):
    f = np.asarray(f_hz, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise JitterError("offset frequencies must be positive and finite")
    return f


def filter_impedance(loop, f_hz):
    """(R + 1/sC1) in parallel with 1/sC2, in ohms."""
    s = 2j * np.pi * _frequencies(f_hz)
    series = loop.r_ohm + 1.0 / (s * loop.c1_f)
    return series / (1.0 + s * loop.c2_f * series)


def open_loop(loop, f_hz):
    """L(s) = S gm (tau/T) Z(s) (Kv/f0) / s exp(-s T/2), timing error in to timing error out."""
    s = 2j * np.pi * _frequencies(f_hz)
    period = 1.0 / loop.reference_hz
    detector = loop.slope_v_per_s * loop.gm_s * loop.pulse_s / period
    return (detector * filter_impedance(loop, f_hz) * loop.kv_hz_per_v / loop.f0_hz / s
            * np.exp(-s * period / 2))


def ring_transfer(loop, f_hz):
    """Output timing per unit of free-running ring timing."""
    return 1.0 / (1.0 + open_loop(loop, f_hz))


def reference_transfer(loop, f_hz):
    """Output timing per unit of timing error at the detector's input."""
    gain = open_loop(loop, f_hz)
    return gain / (1.0 + gain)


def control_transfer(loop, f_hz):
    """Output timing in seconds per volt of noise on VCTRL."""
    s = 2j * np.pi * _frequencies(f_hz)
    return loop.kv_hz_per_v / loop.f0_hz / s / (1.0 + open_loop(loop, f_hz))


def pump_transfer(loop, f_hz):
    """Output timing in seconds per ampere of noise current into VCTRL."""
    return filter_impedance(loop, f_hz) * control_transfer(loop, f_hz)


def resistor_transfer(loop, f_hz):
    """Output timing in seconds per volt of noise in series with R."""
    s = 2j * np.pi * _frequencies(f_hz)
    divider = (1.0 / (s * loop.c2_f)) / (loop.r_ohm + 1.0 / (s * loop.c1_f) + 1.0 / (s * loop.c2_f))
    return divider * control_transfer(loop, f_hz)


# ---------------------------------------------------------------- phase noise arithmetic

def offset_grid(low=OFFSET_LOW_HZ, high=OFFSET_HIGH_HZ, points=OFFSET_POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrated_rms(f_hz, phase_rad2, f0_hz, low=OFFSET_LOW_HZ, high=OFFSET_HIGH_HZ):
    """RMS timing jitter in seconds of a single-sided phase PSD over low to high."""
    f = _frequencies(f_hz)
    values = np.asarray(phase_rad2, dtype=float)
    if values.shape != f.shape:
        raise JitterError(f"{values.size} phase noise values for {f.size} frequencies")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise JitterError("phase noise must be finite and not negative")
    if np.any(np.diff(f) <= 0):
        raise JitterError("offset frequencies must increase")
    _positive("f0_hz", f0_hz)
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise JitterError(f"phase noise covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    variance = np.trapezoid(values[inside], f[inside])
    return math.sqrt(variance) / (2 * math.pi * f0_hz)


def dbc(phase_rad2):
    """L(f) in dBc/Hz from a single-sided phase PSD in rad^2/Hz."""
    return 10.0 * np.log10(np.asarray(phase_rad2, dtype=float) / 2.0)


def white_sample_psd(variance, rate_hz):
    """Single-sided PSD of independent samples at rate_hz, flat to rate_hz / 2."""
    return 2.0 * variance / rate_hz


def ring_phase_noise(f_hz, sensitivity, thermal, flicker, stages=STAGES):
    """Free-running phase noise in rad^2/Hz from an ISF and cyclostationary sources.

    sensitivity holds h in rad/C at uniformly spread phases over one cycle.
    thermal[d] holds device d's white current PSD (A^2/Hz) at those phases,
    flicker[d] its 1/f coefficient (A^2, so that the PSD is K/f). Every
    stage is taken as alike, so one tap's figure is multiplied by stages."""
    f = _frequencies(f_hz)
    h = np.asarray(sensitivity, dtype=float)
    if h.ndim != 1 or h.size < 4 or not np.all(np.isfinite(h)):
        raise JitterError("the ISF needs at least 4 finite values over the cycle")
    white = np.zeros_like(h)
    coherent = 0.0
    for name, values in thermal.items():
        values = np.asarray(values, dtype=float)
        if values.shape != h.shape or np.any(values < 0) or not np.all(np.isfinite(values)):
            raise JitterError(f"thermal noise of {name} does not match the ISF's phases")
        white += values
    for name, values in flicker.items():
        values = np.asarray(values, dtype=float)
        if values.shape != h.shape or np.any(values < 0) or not np.all(np.isfinite(values)):
            raise JitterError(f"flicker noise of {name} does not match the ISF's phases")
        coherent += float(np.mean(h * np.sqrt(values))) ** 2
    white_term = float(np.mean(h ** 2 * white))
    return stages * (white_term + coherent / f) / (2 * np.pi * f) ** 2


# ---------------------------------------------------------------- kick arithmetic

def kick_shifts(reference_edges, kicked_edges, kick_times, period, settle=KICK_SETTLE, guard=KICK_WIDTH):
    """Settled timing shift in seconds that each kick adds, positive when late.

    Both runs give their crossings of every tap on both edges. The kicked run
    must hold the same crossings, and no one kick may move them by a twelfth
    of a period."""
    reference = np.sort(np.asarray(reference_edges, dtype=float))
    kicked = np.sort(np.asarray(kicked_edges, dtype=float))
    kicks = np.asarray(kick_times, dtype=float)
    _positive("period", period)
    if reference.size != kicked.size:
        raise JitterError(f"the kicked run has {kicked.size} crossings against {reference.size} unkicked")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kick times must be given in order")
    moved = kicked - reference
    if np.any(np.abs(np.diff(moved)) > period / 12):
        raise JitterError("a kick moved a crossing by more than a twelfth of a period; charge too large")
    # a window closes as the next pulse starts, half its width before its centre
    ends = np.append(kicks[1:] - guard / 2, reference[-1] + period)
    starts = kicks + settle * period
    if np.any(starts + period / 2 > ends):
        raise JitterError("kicks are too close to settle between them")

    def level(low, high):
        inside = (reference >= low) & (reference < high)
        if np.count_nonzero(inside) < 2:
            raise JitterError(f"fewer than 2 crossings between {low:.4g} and {high:.4g} s")
        return float(np.mean(moved[inside]))

    levels = [level(kicks[0] - (ends[0] - starts[0]), kicks[0] - guard / 2)]
    levels += [level(start, end) for start, end in zip(starts, ends)]
    return np.diff(levels)


def pair_crossings(reference, kicked, period):
    """The kicked run's crossing that follows each unkicked one.

    Crossings are paired in order, each against the shift that the one before
    it had reached, so that kicks may add up to more than the spacing of
    crossings as long as no one kick moves a crossing by a twelfth of a period."""
    kicked = np.sort(np.asarray(kicked, dtype=float))
    if kicked.size < 2:
        raise JitterError("the kicked run holds fewer than 2 crossings")
    paired, moved, used = np.empty(len(reference)), 0.0, -1
    for index, moment in enumerate(reference):
        expected = moment + moved
        nearest = int(np.argmin(np.abs(kicked - expected)))
        if abs(kicked[nearest] - expected) > period / 12 or nearest <= used:
            raise JitterError(f"the kicked run lost or gained a crossing near {moment:.6g} s")
        paired[index], moved, used = kicked[nearest], kicked[nearest] - moment, nearest
    return paired


def settled_scatter(reference, kicked, kick_times, period, settle=KICK_SETTLE, guard=KICK_WIDTH):
    """Largest standard deviation of the shift over one settled window, in seconds."""
    moved = np.asarray(kicked, dtype=float) - np.asarray(reference, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    ends = np.append(kicks[1:] - guard / 2, reference[-1] + period)
    spreads = []
    for start, end in zip(kicks, ends):
        inside = (reference >= start + settle * period) & (reference < end)
        if np.count_nonzero(inside) < 2:
            raise JitterError(f"fewer than 2 settled crossings after the kick at {start:.4g} s")
        spreads.append(np.std(moved[inside]))
    return float(max(spreads))


def kick_phases(rise_times, kick_times):
    """Phase (0 to 1) of each kick within its cycle, counted from the tap's rising crossing."""
    rises = np.asarray(rise_times, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    index = np.searchsorted(rises, kicks, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= rises.size):
        raise JitterError("a kick falls outside the unkicked run's whole cycles")
    return (kicks - rises[index]) / (rises[index + 1] - rises[index])


def sensitivity(shifts, charge, period):
    """h in rad/C from settled timing shifts, a lead counting as positive phase."""
    _positive("charge", charge)
    _positive("period", period)
    return -2 * np.pi * np.asarray(shifts, dtype=float) / period / charge


def periodic_resample(phases, values, grid):
    order = np.argsort(phases)
    return np.interp(grid, np.asarray(phases)[order], np.asarray(values)[order], period=1.0)


# ---------------------------------------------------------------- flicker and white split

def split_noise(f_hz, total, flicker):
    """White level (A^2/Hz at the highest frequency) and 1/f coefficient from .noise densities."""
    f = _frequencies(f_hz)
    total = np.asarray(total, dtype=float) ** 2
    flicker = np.asarray(flicker, dtype=float) ** 2
    white = max(float(total[-1] - flicker[-1]), 0.0)
    return white, float(flicker[0] * f[0])


def fit_white_flicker(f_hz, density):
    """Least-squares A + B/f through PSD points, each weighted by its own size."""
    f = _frequencies(f_hz)
    psd = np.asarray(density, dtype=float)
    if psd.shape != f.shape or f.size < 2 or not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise JitterError("a white and flicker fit needs 2 or more positive points")
    basis = np.column_stack([np.ones_like(f), 1.0 / f]) / psd[:, None]
    (white, coefficient), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    return max(float(white), 0.0), max(float(coefficient), 0.0)


# ---------------------------------------------------------------- files

def _temperature(header):
    text = Path(header).read_text()
    found = re.search(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", text)
    if not found:
        raise JitterError(f"{header} sets no .temp")
    return float(found.group(1)) + KELVIN


def read_table(path, names):
    """A wrdata file written with wr_singlescale: one scale column, then NAMES."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no such file")
    with open(path) as handle:
        first = handle.readline().split()
    header = bool(first) and not measure.is_number(first[0])
    if header and len(first) != len(names) + 1:
        raise JitterError(f"{path}: header names {len(first)} columns, expected {len(names) + 1}")
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=int(header))
    except ValueError as fault:
        raise JitterError(f"{path}: {fault}") from None
    if data.shape[0] == 0 or data.shape[1] != len(names) + 1:
        raise JitterError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    if not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: holds values that are not finite")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def _spiceinit(folder):
    # Under sign-off SPICE_USERINIT_DIR points ngspice at the tool's own start-up
    # file, and a second one here would shadow it, so write one only when run alone.
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")


def _run(deck, folder, name, stop_time=None):
    try:
        return ngspice.run(deck, folder, name, stop_time=stop_time, timeout=osc.TIMEOUT_S)
    except ngspice.SimulationError as fault:
        raise JitterError(str(fault)) from None


def stage_devices(netlist, cell, node):
    """Devices of CELL whose drain or source reaches NODE without crossing a rail."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s+(.*?)^\s*\.ends", text)
    if not found:
        raise JitterError(f"{netlist} holds no subcircuit {cell}")
    lines = found.group(1).replace("\n+", " ").splitlines()
    rails = {"vdd", "vss", "0"}
    devices = []
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0][0] in "Nn" and len(fields) >= 5:
            devices.append((fields[0].lower(), fields[1].lower(), fields[3].lower()))
    reached, names, frontier = {node.lower()}, set(), [node.lower()]
    while frontier:
        current = frontier.pop()
        for name, drain, source in devices:
            if current in (drain, source) and name not in names:
                names.add(name)
                for other in (drain, source):
                    if other not in rails and other not in reached:
                        reached.add(other)
                        frontier.append(other)
    if not names:
        raise JitterError(f"no device of {cell} reaches {node}")
    return sorted(names)


# ---------------------------------------------------------------- decks

def _bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def _rail(bit):
    return "{vdd}" if bit else "0"


def ring_deck(header, netlist, band, vctrl, vdd, step, stop, kicks, charge, data):
    """Ring with its real loads, from uic, with triangle current kicks into tap 1."""
    lines = [f"* ring kicks, band {band} at VCTRL {vctrl:.4f} V",
             f".include {header}", f".include {netlist}", "",
             "VDD    vdd    0  {vdd}", "VEN    en     0  {vdd}", f"VCTRL  vctrl  0  {vctrl:.6f}"]
    lines += [f"VBAND{k} band{k} 0  {_rail(bit)}" for k, bit in zip((3, 2, 1, 0), _bits(band))]
    lines += ["",
              "XRING  vdd 0 vctrl band3 band2 band1 band0 en osc_s osc_d osc_o  ring",
              "XPRE   vdd 0 osc_d pre  prescaler",
              "XSAMP  vdd 0 osc_s vdd 0 vs  sampler",
              "XOBUF  vdd 0 osc_o clkout  outbuf",
              "XCNT   0 vdd pre cnt_d cnt_d  DFFHQNx1_ASAP7_75t_R", ""]

    # The unkicked run keeps the same PWL corners at zero current, so that both
    # runs share their breakpoints and step control until the first kick.
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for moment in kicks:
        points += [f"{moment - KICK_WIDTH / 2:.6e} 0", f"{moment:.6e} {peak:.6e}",
                   f"{moment + KICK_WIDTH / 2:.6e} 0"]
    lines.append("IKICK  0 xring.tap1 PWL(" + " ".join(points) + ")")
    lines += ["", f".ic v(xring.tap1)={vdd:.4f}", ".options method=trap", ".control", "set noaskquit",
              f"tran {step:.6e} {stop:.9e} 0 {step:.6e} uic",
              "set wr_singlescale=false",
              f"wrdata {data} v(xring.tap1) v(xring.tap2) v(xring.tap3)",
              "let last_time = time[length(time)-1]", "print last_time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_noise_deck(header, netlist, band, vctrl, taps, devices, files):
    """Ring frozen at each sampled point: tap 1 held through a noiseless 1 ohm, taps 2 and 3 forced."""
    lines = ["* ring noise at frozen points of the cycle",
             f".include {header}", f".include {netlist}", "",
             "VDD    vdd    0  {vdd}", "VEN    en     0  {vdd}", f"VCTRL  vctrl  0  {vctrl:.6f}"]
    lines += [f"VBAND{k} band{k} 0  {_rail(bit)}" for k, bit in zip((3, 2, 1, 0), _bits(band))]
    first = taps[0]
    lines += ["XRING  vdd 0 vctrl band3 band2 band1 band0 en osc_s osc_d osc_o  ring", "",
              "* a VCCS holds tap 1 as a noiseless conductance, so the tap's noise",
              "* current reads as volts across it",
              f"VHOLD  hold 0  {first[0]:.6f} ac 1",
              f"GHOLD  xring.tap1 hold xring.tap1 hold {1.0 / HOLD_OHM:g}",
              f"VTAP2  xring.tap2 0  {first[1]:.6f}",
              f"VTAP3  xring.tap3 0  {first[2]:.6f}", "",
              "* Gmin stepping meets a singular matrix at the bank switches' inner",
              "* nodes and only the transient op converges, so it is skipped.",
              ".options gminsteps=0",
              ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    vectors = " ".join(f"onoise_n.xring.{d} onoise_n.xring.{d}_1overf" for d in devices)
    for index, (tap1, tap2, tap3) in enumerate(taps):
        lines += [f"alter vhold dc = {tap1:.6f}", f"alter vtap2 dc = {tap2:.6f}",
                  f"alter vtap3 dc = {tap3:.6f}",
                  f"noise v(xring.tap1) vhold dec 1 {FLICKER_HZ:g} {THERMAL_HZ:g} 1",
                  f"setplot noise{2 * index + 1}",
                  f"wrdata {files[index]} onoise_spectrum {vectors}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_body(header, netlist, vctrl, vref, loads=True):
    """Kit driver and refbuf, with the sampler's switches, the pump's gating and a flip-flop as loads.

    A frozen stage forces every port of refbuf, so the loads are left out
    there: they change no noise current into the held node, and the
    sampler's shorted dummy and the flip-flop stop the operating point."""
    period = 1.0 / REFERENCE_HZ
    lines = [
        f".include {header}", f".include {netlist}", "",
        "VDD    vdd    0  {vdd}",
        "VBENCH vbench 0  {vdd}",
        f"Vsrc   src    0  PULSE(0 {{vdd}} {REFERENCE_DELAY:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})",
        "Xdrv   0 vbench src ref  INVx1_ASAP7_75t_R",
        "Xrefbuf vdd 0 ref sck sckb pulse refo  refbuf",
    ]
    if loads:
        lines += [
            "Xrefload 0 vbench refo 0 refquiet  DFFHQNx1_ASAP7_75t_R",
            f"VOSC   osc_s  0  {vref:.6f}",
            "Xsamp  vdd 0 osc_s sck sckb vs  sampler",
            "Xbias  vdd 0 vdd vbn vbp  bias",
            f"VCTRL  vctrl  0  {vctrl:.6f}",
            "Xpump  vdd 0 vbn vbp vs pulse vdd 0 vdd vdd vdd 0 0 0 0 vdd 0 0 0 0 0 0 0 vctrl vctrl vref  pump",
        ]
    return "\n".join(lines)


def reference_transient_deck(body, data, vdd):
    period = 1.0 / REFERENCE_HZ
    stop = REFERENCE_DELAY + 2 * period
    names = " ".join(f"v({node})" for node in REFERENCE_NODES)
    return "\n".join([
        "* reference path edges", body, "",
        "* The operating point of this deck converges or not with the last digit",
        "* of a bias, so the run starts from uic and the first period settles it.",
        ".options method=trap",
        ".control", "set noaskquit",
        f"tran {REFERENCE_STEP:.3e} {stop:.6e} 0 {REFERENCE_STEP:.3e} uic",
        "set wr_singlescale=false",
        f"wrdata {data} {names}",
        "let last_time = time[length(time)-1]", "print last_time",
        ".endc", ".end"]) + "\n", stop


def frozen_stage_deck(body, frozen, output, data):
    """Every listed node held at its sampled value through FREEZE_OHM, the stage's output through HOLD_OHM.

    The holds are noiseless transconductances, not sources on the nodes:
    with R -20% and C -10% at tt a source on PULN closed a loop through
    NPU1B that left the operating point singular (design notes, section 4.6)."""
    lines = ["* reference path stage frozen at its crossing", *body.splitlines(), ""]
    for index, (node, value) in enumerate(frozen.items()):
        if node == output:
            lines += [f"VHOLD  hold 0  {value:.6f} ac 1",
                      f"GHOLD  {node} hold {node} hold {1.0 / HOLD_OHM:g}"]
        elif node != "src":
            lines += [f"VF{index:02d}   frozen{index:02d} 0  {value:.6f}",
                      f"GF{index:02d}   {node} frozen{index:02d} {node} frozen{index:02d} {1.0 / FREEZE_OHM:g}"]
    lines.append(f"VSRCF  srcf 0 {frozen['src']:.6f}")
    lines = [line.replace(" src ref ", " srcf ref ") if line.startswith("Xdrv") else line for line in lines]
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              "op", f"print v({output})-v(hold)",
              f"noise v({output}) vhold dec 1 {FLICKER_HZ:g} {THERMAL_HZ:g}",
              "setplot noise1", f"wrdata {data} onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(header, netlist, vctrl, vs, data):
    """Bias and pump at TRIM 7 with PULSE and SSEN high, VCTRL held through 1 ohm."""
    bits = " ".join("vdd" if bit else "0" for bit in _bits(PUMP_TRIM))
    lines = ["* pump noise during the pulse", f".include {header}", f".include {netlist}", "",
             "VDD    vdd    0  {vdd}",
             "Xbias  vdd 0 vdd vbn vbp  bias",
             f"VVS    vs     0  {vs:.6f} ac 1",
             f"Xpump  vdd 0 vbn vbp vs vdd vdd {bits} 0 0 0 0 vdd 0 0 0 0 0 0 0 vctrl c1top vref  pump",
             f"VC1    c1top  0  {vctrl:.6f}",
             f"VHOLD  hold   0  {vctrl:.6f}",
             f"GHOLD  vctrl hold vctrl hold {1.0 / HOLD_OHM:g}", "",
             ".options gminsteps=0", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
             "op", "print v(vref)",
             "noise v(vctrl) vvs dec 2 1e3 1e9",
             "setplot noise1", f"wrdata {data} onoise_spectrum inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vref_deck(header, netlist):
    lines = ["* pump reference level", f".include {header}", f".include {netlist}", "",
             "VDD    vdd    0  {vdd}",
             "Xbias  vdd 0 vdd vbn vbp  bias",
             "VVS    vs     0  0.35",
             "Xpump  vdd 0 vbn vbp vs vdd vdd 0 vdd vdd vdd 0 0 0 0 vdd 0 0 0 0 0 0 0 vctrl vctrl vref  pump",
             "VC1    vctrl  0  0.325", "",
             # Gmin stepping stays on here: with the pump's nudge sources, source
             # stepping alone did not find this point at ff and 0 C.
             ".control", "set noaskquit", "op", "print v(vref)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sampler_deck(header, netlist, vref, data):
    """Sampler tracking, OSC_S forced at the crossing level, integrated noise on VS."""
    lines = ["* sampler noise while tracking", f".include {header}", f".include {netlist}", "",
             "VDD    vdd    0  {vdd}",
             f"VOSC   osc_s  0  {vref:.6f} ac 1",
             "Xsamp  vdd 0 osc_s vdd 0 vs  sampler", "",
             ".options gminsteps=0", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
             "noise v(vs) vosc dec 10 1e3 1e13",
             "setplot noise2", "print onoise_total", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _printed(text, name):
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise JitterError(f"ngspice printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise JitterError(f"ngspice printed {name} = {found[-1]!r}") from None


# ---------------------------------------------------------------- simulation steps

def find_operating_point(header, netlist, folder, vdd, kv):
    """Band and VCTRL nearest TARGET_HZ: one oscillator point a band, VCTRL by the loop's Kv."""
    table = {}
    band, visited = FIRST_BAND, set()
    while True:
        found = osc.measure_points([(band, VM)], header, netlist, folder, vdd)
        table[(band, VM)] = found[(band, VM)][0]
        visited.add(band)
        vctrl = VM + (TARGET_HZ - table[(band, VM)]) / kv
        step = 0 if abs(vctrl - VM) <= BAND_REACH else (1 if vctrl > VM else -1)
        if step == 0 or not 0 <= band + step <= 15 or band + step in visited:
            break
        band += step
    band = min((b for b, _ in table), key=lambda b: abs(table[(b, VM)] - TARGET_HZ))
    vctrl = float(np.clip(VM + (TARGET_HZ - table[(band, VM)]) / kv, *VCTRL_RANGE))
    return band, vctrl, table


def _all_crossings(time, waves, vdd):
    edges = []
    for wave in waves:
        for edge in ("rise", "fall"):
            edges.append(measure.crossings(time, wave, vdd / 2, edge))
    return np.sort(np.concatenate(edges))


def _kick_runs(header, netlist, folder, band, vctrl, vdd, step, stop, kicks):
    runs = {}
    for name, charge in (("isf_reference", 0.0), ("isf_kicked", KICK_CHARGE)):
        data = folder / f"{name}.dat"
        try:
            ngspice.run(ring_deck(header, netlist, band, vctrl, vdd, step, stop, kicks, charge, data.name),
                        folder, name, stop_time=stop, timeout=osc.TIMEOUT_S)
        except ngspice.StepFailure:
            raise
        except ngspice.SimulationError as fault:
            raise JitterError(str(fault)) from None
        try:
            runs[name] = measure.read_wrdata(data, ["tap1", "tap2", "tap3"])
        except ValueError as fault:
            raise JitterError(str(fault)) from None
    return runs


def kick_runs(header, netlist, folder, band, vctrl, vdd, step, stop, kicks):
    """The unkicked and kicked runs, both rerun at a smaller step after a 'timestep too small' in
    either, so that the two keep one step control until the first kick."""
    for factor in STEP_RETRIES:
        try:
            return _kick_runs(header, netlist, folder, band, vctrl, vdd, step * factor, stop, kicks)
        except ngspice.StepFailure:
            continue
    raise JitterError(f"the ring's kick runs stopped with 'timestep too small' down to "
                      f"{step * STEP_RETRIES[-1] * 1e12:.3f} ps")


def ring_sensitivity(header, netlist, folder, band, vctrl, vdd, f_guess):
    """ISF of tap 1 from charge kicks, and the tap voltages at spread phases of one cycle."""
    period_guess = 1.0 / f_guess
    step = period_guess / STEPS_PER_CYCLE
    targets = (np.arange(KICKS) + 0.5) / KICKS
    kicks = WARMUP_S + (np.arange(KICKS) * KICK_SPACING + targets) * period_guess
    stop = kicks[-1] + (KICK_SPACING + 0.5) * period_guess

    runs = kick_runs(header, netlist, folder, band, vctrl, vdd, step, stop, kicks)

    time, waves = runs["isf_reference"]
    rises = measure.crossings(time, waves["tap1"], vdd / 2, "rise")
    steady = rises[(rises > WARMUP_S / 2) & (rises < stop - period_guess)]
    if steady.size < 10:
        raise JitterError(f"the unkicked ring gave {steady.size} rising crossings")
    period = float((steady[-1] - steady[0]) / (steady.size - 1))

    reference = _all_crossings(time, waves.values(), vdd)
    kicked = _all_crossings(runs["isf_kicked"][0], runs["isf_kicked"][1].values(), vdd)
    reference = reference[(reference > WARMUP_S / 2) & (reference < stop - period)]
    kicked = pair_crossings(reference, kicked, period)
    shifts = kick_shifts(reference, kicked, kicks, period)
    scatter = settled_scatter(reference, kicked, kicks, period)
    phases = kick_phases(rises, kicks)
    h = sensitivity(shifts, KICK_CHARGE, period)

    # bias points over the cycle that starts just before the first kick
    start = rises[rises < kicks[0]][-1]
    grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = start + grid * period
    taps = np.column_stack([np.interp(moments, time, waves[name]) for name in ("tap1", "tap2", "tap3")])
    for name in runs:
        (folder / f"{name}.dat").unlink()
    return {"period_s": period, "phases": phases, "scatter_s": scatter, "h": h, "shifts_s": shifts,
            "grid": grid, "taps": taps, "h_grid": periodic_resample(phases, h, grid)}


def ring_sources(header, netlist, folder, band, vctrl, taps):
    """Per-device white and flicker current at tap 1 at every frozen point."""
    devices = stage_devices(netlist, "ring", "tap1")
    files = [f"ring_noise_{index:02d}.dat" for index in range(len(taps))]
    for name in files:
        if (folder / name).exists():
            (folder / name).unlink()
    _run(ring_noise_deck(header, netlist, band, vctrl, taps, devices, files), folder, "ring_noise")

    columns = ["total"] + [f"{d}{suffix}" for d in devices for suffix in ("", "_1overf")]
    thermal = {d: np.zeros(len(taps)) for d in devices}
    flicker = {d: np.zeros(len(taps)) for d in devices}
    total_white = np.zeros(len(taps))
    for index, name in enumerate(files):
        f, values = read_table(folder / name, columns)
        total_white[index] = values["total"][-1] ** 2 / HOLD_OHM ** 2
        for d in devices:
            white, coefficient = split_noise(f, values[d] / HOLD_OHM, values[f"{d}_1overf"] / HOLD_OHM)
            thermal[d][index] = white
            flicker[d][index] = coefficient
    return devices, thermal, flicker, total_white


def pump_reference(header, netlist, folder):
    text = _run(vref_deck(header, netlist), folder, "pump_vref")
    return _printed(text, "v(vref)")


def pump_sources(header, netlist, folder, vctrl, vref):
    """Input-referred pump noise (V^2/Hz) and its white and flicker parts."""
    data = folder / "pump_noise.dat"
    _run(pump_deck(header, netlist, vctrl, vref, data.name), folder, "pump_noise")
    f, values = read_table(data, ["onoise", "inoise"])
    white, coefficient = fit_white_flicker(f[f <= 1e8], values["inoise"][f <= 1e8] ** 2)
    gm = float(np.median(values["onoise"] / values["inoise"])) / HOLD_OHM
    return white, coefficient, gm


def sampler_variance(header, netlist, folder, vref):
    text = _run(sampler_deck(header, netlist, vref, "unused"), folder, "sampler_noise")
    return _printed(text, "onoise_total") ** 2


def reference_sources(header, netlist, folder, vdd, vctrl, vref):
    """Per-stage white and flicker edge jitter of the path to SCK's falling edge.

    Each stage's output noise current is read with the stage frozen at its
    output's crossing; the white part is taken as integrated over the stage's
    delay, the flicker part as a slow change of its delay."""
    data = folder / "refpath.dat"
    deck, stop = reference_transient_deck(reference_body(header, netlist, vctrl, vref), data.name, vdd)
    _run(deck, folder, "refpath", stop)
    try:
        time, waves = measure.read_wrdata(data, list(REFERENCE_NODES))
    except ValueError as fault:
        raise JitterError(str(fault)) from None
    data.unlink()

    period = 1.0 / REFERENCE_HZ
    start = REFERENCE_DELAY + period
    stages = {}
    previous = None
    for name, source, output, edge in REFERENCE_STAGES:
        crossings = measure.crossings(time, waves[output], vdd / 2, edge)
        crossings = crossings[crossings > (previous if previous is not None else start)]
        if crossings.size == 0:
            raise JitterError(f"{output} has no {edge} crossing after {start:.4g} s")
        moment = float(crossings[0])
        inputs = np.concatenate([measure.crossings(time, waves[source], vdd / 2, e) for e in ("rise", "fall")])
        inputs = inputs[inputs < moment]
        if inputs.size == 0:
            raise JitterError(f"{source} does not cross before {output}")
        delay = moment - float(inputs.max())
        slope = float(np.interp(moment, time, np.gradient(waves[output], time)))
        frozen = {node: float(np.interp(moment, time, waves[node])) for node in REFERENCE_NODES}

        noise_data = folder / f"refpath_{name}.dat"
        body = reference_body(header, netlist, vctrl, vref, loads=False)
        text = _run(frozen_stage_deck(body, frozen, output, noise_data.name), folder, f"refpath_{name}")
        current = abs(_printed(text, f"v({output})-v(hold)")) / HOLD_OHM
        f, values = read_table(noise_data, ["total"])
        white, coefficient = fit_white_flicker(f, (values["total"] / HOLD_OHM) ** 2)
        if current <= 0:
            raise JitterError(f"stage {name} carries no current at its crossing")
        stages[name] = {"delay_s": delay, "current_a": current, "slope_v_per_s": abs(slope),
                        "white_a2_hz": white, "flicker_a2": coefficient,
                        "variance_s2": white * delay / (2 * current ** 2),
                        "flicker_s2": coefficient * (delay / current) ** 2}
        previous = moment
    return stages


# ---------------------------------------------------------------- estimate

def estimate(header, netlist, folder, loop):
    """Random jitter at the 6.0 GHz output from ISF kicks and .noise at the environment's corner."""
    if not isinstance(loop, LoopParameters):
        raise JitterError(f"loop must be LoopParameters, got {type(loop).__name__}")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise JitterError(f"{path} does not exist")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    try:
        vdd = ngspice.corner_vdd()
    except ngspice.SimulationError as fault:
        raise JitterError(str(fault)) from None
    kelvin = _temperature(header)
    started = clock.process_time(), _children_cpu()

    # ---------------------------------------------------------------- ring
    band, vctrl, table = find_operating_point(header, netlist, folder / "points", vdd, loop.kv_hz_per_v)
    f_guess = TARGET_HZ
    kicks = ring_sensitivity(header, netlist, folder, band, vctrl, vdd, f_guess)
    ring_hz = 1.0 / kicks["period_s"]
    devices, thermal, flicker, total_white = ring_sources(header, netlist, folder, band, vctrl, kicks["taps"])

    offsets = offset_grid()
    # timing jitter holds across the few per cent between ring_hz and f0
    scale = (loop.f0_hz / ring_hz) ** 2
    free = ring_phase_noise(offsets, kicks["h_grid"], thermal, flicker) * scale
    free_report = {f: float(dbc(ring_phase_noise(np.array([f]), kicks["h_grid"], thermal, flicker)
                                * scale)[0]) for f in REPORT_OFFSETS}
    silent = {name: np.zeros_like(values) for name, values in flicker.items()}
    thermal_report = {f: float(dbc(ring_phase_noise(np.array([f]), kicks["h_grid"], thermal, silent)
                                   * scale)[0]) for f in REPORT_OFFSETS}

    # ---------------------------------------------------------------- in-band sources
    vref = pump_reference(header, netlist, folder)
    pump_white, pump_flicker, pump_gm = pump_sources(header, netlist, folder, vctrl, vref)
    sample_variance = sampler_variance(header, netlist, folder, vref)
    stages = reference_sources(header, netlist, folder, vdd, vctrl, vref)

    omega = 2 * np.pi * loop.f0_hz
    duty = loop.pulse_s * loop.reference_hz
    pump_current = loop.gm_s ** 2 * (pump_white * duty + pump_flicker / offsets * duty ** 2)
    reference_timing = sum(white_sample_psd(stage["variance_s2"], loop.reference_hz)
                           + stage["flicker_s2"] / offsets for stage in stages.values())
    sampler_timing = white_sample_psd(sample_variance / loop.slope_v_per_s ** 2, loop.reference_hz)

    by_source = {
        "ring": free * np.abs(ring_transfer(loop, offsets)) ** 2,
        "sampler": omega ** 2 * sampler_timing * np.abs(reference_transfer(loop, offsets)) ** 2,
        "pump": omega ** 2 * pump_current * np.abs(pump_transfer(loop, offsets)) ** 2,
        "resistor": omega ** 2 * 4 * BOLTZMANN * kelvin * loop.r_ohm
        * np.abs(resistor_transfer(loop, offsets)) ** 2,
        "reference": omega ** 2 * reference_timing * np.abs(reference_transfer(loop, offsets)) ** 2,
    }
    total = sum(by_source.values())
    rms_by_source = {name: integrated_rms(offsets, values, loop.f0_hz) for name, values in by_source.items()}
    cpu = (clock.process_time() - started[0]) + (_children_cpu() - started[1])

    details = {
        "band": band, "vctrl_v": vctrl, "ring_hz": ring_hz,
        "kick_charge_c": KICK_CHARGE, "kicks": KICKS, "kick_scatter_s": kicks["scatter_s"],
        "largest_shift_s": float(np.max(np.abs(kicks["shifts_s"]))), "ring_thermal_dbc": thermal_report,
        "isf_rms_rad_per_fc": float(np.sqrt(np.mean(kicks["h"] ** 2))) * 1e-15,
        "isf_dc_rad_per_fc": float(np.mean(kicks["h_grid"])) * 1e-15,
        "isf_phases": kicks["phases"].tolist(), "isf_rad_per_c": kicks["h"].tolist(),
        "tap_white_a2_hz": total_white.tolist(), "devices": devices,
        "pump_input_white_v2_hz": pump_white, "pump_input_flicker_v2": pump_flicker,
        "pump_gm_trim7_s": pump_gm, "vref_v": vref,
        "sampler_rms_v": math.sqrt(sample_variance), "reference_stages": stages,
        "temperature_k": kelvin, "cpu_s": cpu, "points": {f"{b},{v:.3f}": f for (b, v), f in table.items()},
    }
    result = Estimate(rms_s=integrated_rms(offsets, total, loop.f0_hz), frequency_hz=loop.f0_hz,
                      by_source=by_source, offsets_hz=offsets, rms_by_source_s=rms_by_source,
                      ring_free_rad2=free, ring_free_dbc=free_report, details=details)
    write_csv(result, folder / "phase_noise.csv")
    return result


def _children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def write_csv(result, path):
    """Offset and each source's L(f) at the output, in dBc/Hz."""
    names = list(result.by_source)
    total = sum(result.by_source.values())
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "ring_free"] + names + ["total"])
        columns = [result.ring_free_rad2] + [result.by_source[n] for n in names] + [total]
        for row, f in enumerate(result.offsets_hz):
            writer.writerow([f"{f:.6e}"] + [f"{float(dbc(c[row])):.3f}" for c in columns])
