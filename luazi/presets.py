# ----------------------------------------------------------------------
# presets.py  band, trim and C1 presets of the transistor loop
# ----------------------------------------------------------------------

import dataclasses
import resource
import sys

from . import loop, ngspice, osc, trim

VM        = 0.325
KV_SPAN   = 0.02
RING_KICK = {"tap1": 0.0}

OPEN_RUN = "open-loop runs, whole transistor deck"
OSC_RUN  = "oscillator deck, transistors"


# ---------------------------------------------------------------- oscillator deck
def band_frequency(sweep, band):
    """f(band, VM), the run sized from the nearest band already measured."""
    known = {b: f for (b, v), (f, _) in sweep.results.items() if v == VM}
    if band in known:
        return known[band]
    if not known:
        return sweep.frequency(band, VM)
    near = min(known, key=lambda b: (abs(b - band), b))
    estimate = known[near] * osc.CODE_RATIO ** (band - near)
    return sweep.frequency(band, VM, bounds=(estimate * osc.BAND_RATIO, estimate / osc.BAND_RATIO))


def band_search(sweep):
    """The logic's band search at VM: a binary search from the top bit, then the neighbour across the target."""
    code = 0
    for bit in (8, 4, 2, 1):
        if band_frequency(sweep, code | bit) <= loop.TARGET_HZ:
            code |= bit
    near = [code] + ([code + 1] if code < 15 else [])
    # the logic keeps its last binary trial, an odd band, on a tie
    return min(near, key=lambda band: (abs(band_frequency(sweep, band) - loop.TARGET_HZ), band % 2 == 0))


def oscillator_gain(sweep, band, vctrl, estimate):
    """Kv (Hz/V) from two runs KV_SPAN either side of VCTRL, both at one step."""
    bounds = (1.1 * estimate, estimate / 1.1)
    low = sweep.frequency(band, vctrl - KV_SPAN, bounds=bounds)
    high = sweep.frequency(band, vctrl + KV_SPAN, bounds=bounds)
    return (high - low) / (2 * KV_SPAN)


# ---------------------------------------------------------------- whole deck
def presets_at_working_step(header, netlist, folder, preset, kv, ring_kick, notes, model=None, name="open"):
    """C1 preset by open-loop runs at the first step of loop.STEPS that runs clean.

    The FF models below room temperature stop the whole deck with 'timestep
    too small' at 3 ps (design notes, section 1.5). The open-loop search and
    the runs after it share one step, because the ring's simulated frequency
    moves with it."""
    for step in loop.STEPS:
        trial = dataclasses.replace(preset, step=step)
        try:
            vlock, frequency, first, found = loop.find_lock_point(header, netlist, folder, trial, kv, ring_kick,
                                                                  notes, model, name)
            return dataclasses.replace(trial, vctrl=vlock), frequency, first, found
        except ngspice.StepFailure as failure:
            notes.append(f"{name} at {step * 1e12:g} ps: {failure}")
    raise ngspice.SimulationError("every step stopped with 'timestep too small': " + "; ".join(notes))


@dataclasses.dataclass
class CornerPresets:
    sweep: object
    taps: dict
    kv: float
    preset: loop.Preset
    frequency: float
    first: float
    figures: dict


def corner_presets(header, netlist, folder, notes):
    """Band and trim as the logic picks them, then C1 on the whole deck, open loop, within loop.FREQ_TOLERANCE."""
    sweep = osc.corner_sweep(folder / "osc")
    band = band_search(sweep)
    f_band = band_frequency(sweep, band)
    kv = oscillator_gain(sweep, band, VM, f_band)
    guess = VM + (loop.TARGET_HZ - f_band) / kv

    # The trim counts at the ladder's own taps, as the gain trim does.
    vl_tap, vm_tap, vh_tap = loop.ladder_taps(header, netlist, folder / "ladder")
    bounds = (1.25 * f_band, f_band / 1.1)
    f_mid = sweep.frequency(band, vm_tap, bounds=bounds)
    f_high = sweep.frequency(band, vh_tap, bounds=bounds)
    c_mid, c_high = trim.counts(f_mid, f_high)
    trim_code = loop.trim_code(f_mid, f_high)
    figures = {"band": (band, OSC_RUN), "trim": (trim_code, OSC_RUN), "c_mid": (c_mid, OSC_RUN),
               "c_high": (c_high, OSC_RUN), "vm_tap_v": (vm_tap, "ladder operating point"),
               "vh_tap_v": (vh_tap, "ladder operating point"), "kv_ghz_per_v": (kv / 1e9, OSC_RUN)}

    preset = loop.Preset(band=band, trim=trim_code, vctrl=guess)
    preset, frequency, first, _ = presets_at_working_step(header, netlist, folder, preset, kv, RING_KICK, notes)
    figures |= {"vctrl_preset_v": (preset.vctrl, OPEN_RUN), "f_open_ghz": (frequency / 1e9, OPEN_RUN),
                "step_ps": (preset.step * 1e12, OPEN_RUN)}
    taps = {"vl": vl_tap, "vm": vm_tap, "vh": vh_tap}
    return CornerPresets(sweep, taps, kv, preset, frequency, first, figures)


# ---------------------------------------------------------------- bench output
def print_figures(figures):
    """Each figure as 'name = value  (run)', this process's CPU time with its ngspice runs last."""
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime
    figures = dict(figures) | {"cpu_minutes": (cpu / 60, "this bench and its ngspice runs"),
                               "cpu_seconds": (cpu, "this bench and its ngspice runs")}
    for name, (value, run) in figures.items():
        print(f"{name} = {value:.6g}  ({run})")


def run_bench(main, name):
    """MAIN, with a simulation or measurement failure reported on stderr and exit status 1."""
    try:
        main()
    except (ngspice.SimulationError, osc.OscError, trim.TrimError, ValueError) as failure:
        print(f"{name} bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
