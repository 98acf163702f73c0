#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dev_swap.py  block-by-block swap of the development loop
# ----------------------------------------------------------------------
# A development deck only. Ideal sources, switches and integrators stand in
# for every block that is not swapped in, so no figure from it is a sign-off
# figure. Its runs settle the order in which the transistor blocks join the
# loop and show which block breaks lock.

import argparse
import concurrent.futures
import dataclasses
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import loop, measure, ngspice  # noqa: E402

# ---------------------------------------------------------------- plan
# the header and cells of the typical lock run that make lock leaves
LOCK_RUN     = Path("build/signoff/luazi_clock.sim.loop/spec/loop/tt")
BLOCKS       = ("refbuf", "sampler", "pump", "bias", "filter", "ring", "prescaler", "outbuf")
SEQUENCE     = (("a", ()),
                ("b", ("refbuf",)),
                ("c", ("refbuf", "sampler")),
                ("d", ("refbuf", "sampler", "pump", "bias")),
                ("e", ("refbuf", "sampler", "pump", "bias", "filter")),
                ("f", ("refbuf", "sampler", "pump", "bias", "filter", "ring")),
                ("g", BLOCKS))
VDD          = 0.7
STEP         = 3e-12
RUN_TIME     = 400e-9
TOLERANCE    = 1e6
LOCK_BAND    = 5.0
DEFAULT_BAND = 10
DEFAULT_TRIM = 1
VCTRL_GUESS  = 0.298
GAIN_SPAN    = 0.015
SPICEINIT    = ("set num_threads=1\n"
                "set ng_nomodcheck\n"
                "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
SIGNALS      = ["v(osc_s)", "v(sck)", "v(vctrl)"]
OPEN_SIGNALS = SIGNALS + ["v(vbn)", "v(vbp)", "v(xpump.vref)", "i(vsense_d)", "i(vsense_o)"]

# ---------------------------------------------------------------- stand-ins
# Each stand-in uses the node names of circuits/pll.sp, so a swapped block
# meets exactly the nets it meets in the top level.
STANDIN = {
    # Smooth tanh steps of 10 mV take the place of comparisons, because hard
    # steps cost several Newton iterations at every edge.
    "refbuf": """
* refbuf stand-in, ideal squarer and non-overlap logic
Bsq    sqi    0  V = {vdd}*{high(v(ref))}
Rsq    sqi    sq 1k
Csq    sq     0  5f
Bsck   scki   0  V = {vdd}*{high(v(sq))}*{low(v(pulsed))}
Rsck   scki   sck 500
Csck   sck    0  10f
Bsckb  sckb   0  V = {vdd} - v(sck)
Bpul   pulsei 0  V = {vdd}*{low(v(sq))}*{low(v(sckd))}
Rpul   pulsei pulse 500
Cpul   pulse  0  10f
Brefo  refo   0  V = v(sq)
* guard delays, 58 ps time constants cross VDD/2 after 40 ps
Bsckd  sckdi  0  V = v(sck)
Rsckd  sckdi  sckd 5.8k
Csckd  sckd   0  10f
Bpuld  puldi  0  V = v(pulse)
Rpuld  puldi  pulsed 5.8k
Cpuld  pulsed 0  10f
""",
    # the transistor sampler's slope network is kept, since it sets the
    # detector slope of 15 mV/ps that the loop was planned on
    "sampler": """
* sampler stand-in, slope network then ideal switch
Rsin   osc_s  sin  2.4k
Csin   sin    0    8f
Bsw    sin    vs   I = (v(sin) - v(vs))*(2m*{high(v(sck))} + 1p)
Cs     vs     0    5f
""",
    "pump": """
* pump stand-in, gated transconductor
Bpump  0 vctrl I = {gm}*({vref} - v(vs)) *{high(v(pulse))}*{high(v(ssen))}
""",
    "bias": """
* bias stand-in, fixed gate voltages
Vvbn   vbn 0 {vbn}
Vvbp   vbp 0 {vbp}
""",
    "filter": """
* filter stand-in, no hold ladder
Rz     vctrl c1top 2k
C1     c1top 0     100p
C2     vctrl 0     2p
""",
    # phase in cycles on a 1 F capacitor, taps 2/3 of a cycle apart
    "ring": """
* ring stand-in, phase integrator
Bfreq  0 phase I = {f0} + {kv}*(v(vctrl) - {v0})
Cphase phase 0 1
Bosc_s osc_s 0 V = {vdd/2} + {vdd/2}*tanh({sharp}*sin(6.283185307*v(phase)))
Bosc_d osc_d 0 V = {vdd/2} + {vdd/2}*tanh({sharp}*sin(6.283185307*(v(phase) - 0.666667)))
Bosc_o osc_o 0 V = {vdd/2} + {vdd/2}*tanh({sharp}*sin(6.283185307*(v(phase) - 0.333333)))
""",
    "prescaler": """
* prescaler stand-in, input load only
Cpre   osc_d_in 0 {c_prescaler}
Rpre   pre      0 1meg
""",
    "outbuf": """
* outbuf stand-in, input load only
Cout   osc_o_in 0 {c_outbuf}
Rclk   clkout   0 1meg
""",
}

TRANSISTOR = {
    "bias":      "Xbias    vip 0 vip vbn vbp                                     bias",
    "refbuf":    "Xrefbuf  vip 0 ref sck sckb pulse refo                         refbuf",
    "sampler":   "Xsampler vip 0 osc_s sck sckb vs                               sampler",
    "pump":      "Xpump    vip 0 vbn vbp vs pulse ssen {trim} 0 0 vctrl c1top    pump",
    "filter":    "Xfilter  vip 0 vctrl c1top 0 0 0                               filter",
    "ring":      "Xring    vip 0 vctrl {band} vip osc_s osc_d osc_o              ring",
    "prescaler": "Xpre     vip 0 osc_d_in pre                                    prescaler",
    "outbuf":    "Xoutbuf  vip 0 osc_o_in clkout                                 outbuf",
}


@dataclasses.dataclass
class Standins:
    vbn: float
    vbp: float
    vref: float
    gm: float
    f0: float
    kv: float
    v0: float
    edge: float
    c_prescaler: float
    c_outbuf: float

    @property
    def sharp(self):
        return self.edge / (VDD / 2 * 2 * np.pi * self.f0)


class SwapError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck

def rails(value, width=4):
    return " ".join("vip" if bit else "0" for bit in loop.bits(value, width))


def step(found):
    sign = "" if found.group(1) == "high" else "-"
    return f"0.5*(1 + tanh({sign}({found.group(2)} - {VDD / 2:g})/0.01))"


def deck(header, netlist, transistors, standins, *, band, trim, vctrl, delay, ssen, stop, out, signals=SIGNALS):
    unknown = set(transistors) - set(BLOCKS)
    if unknown:
        raise SwapError(f"unknown block {sorted(unknown)}; blocks are {', '.join(BLOCKS)}")
    values = dataclasses.asdict(standins) | {"sharp": standins.sharp, "vdd": VDD}
    parts = []
    for block in BLOCKS:
        if block in transistors:
            parts.append(TRANSISTOR[block].format(trim=rails(trim), band=rails(band)))
        else:
            text = re.sub(r"\{(high|low)\((v\(\w+\))\)\}", step, STANDIN[block])
            for name, value in values.items():
                text = text.replace("{" + name + "}", f"{value:.6g}")
            parts.append(text.strip())
    # The kit flip-flops cost more than the stand-ins together, so each
    # logic clock load is placed only behind a transistor driver.
    loads = []
    if "prescaler" in transistors:
        loads.append("Xpreload 0 vbench pre  0 prequiet DFFHQNx1_ASAP7_75t_R")
    if "refbuf" in transistors:
        loads.append("Xrefload 0 vbench refo 0 refquiet DFFHQNx1_ASAP7_75t_R")
    loads = chr(10).join(loads) or "* none behind stand-ins"
    if "ring" in transistors:
        start = "v(xring.tap1)=0"
    else:
        start = "v(phase)=0"
    return f"""luazi-clock block-swap development deck
.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------- supplies
Vip    vip    0 {VDD}
Vbench vbench 0 {VDD}
Vssen  ssen   0 {VDD if ssen else 0}

* ---------------------------------------------------------------- reference
Vsrc src 0 PULSE(0 {VDD} {delay:.6e} 30p 30p {0.5 / loop.REFERENCE_HZ - 30e-12:.6e} {1 / loop.REFERENCE_HZ:.6e})
Xdrv 0 vbench src ref INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- blocks
{chr(10).join(parts)}

* ---------------------------------------------------------------- load sense
Vsense_d osc_d osc_d_in 0
Vsense_o osc_o osc_o_in 0

* ---------------------------------------------------------------- logic clock loads
{loads}

.ic v(c1top)={vctrl:.6f} v(vctrl)={vctrl:.6f} {start}
""" + ngspice.transient(STEP, stop, signals, out, extra=["rusage all"])


def simulate(text, folder, name, stop):
    log = ngspice.run(text, folder, name, stop_time=stop, timeout=6 * 3600)
    found = re.search(r"Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    if not found:
        raise SwapError(f"{name}: ngspice printed no analysis time")
    return float(found.group(1))


# ---------------------------------------------------------------- open loop

def open_loop(header, netlist, folder, transistors, standins, band, trim, vctrl, name, signals=SIGNALS):
    out = f"{name}.dat"
    cpu = simulate(deck(header, netlist, transistors, standins, band=band, trim=trim, vctrl=vctrl,
                        delay=4e-9, ssen=0, stop=loop.OPEN_TIME, out=out, signals=signals),
                   folder, name, loop.OPEN_TIME)
    time, data = measure.read_wrdata(Path(folder) / out, signals)
    frequency, first = loop.free_running(time, data["v(osc_s)"], data["v(sck)"], VDD, 4e-9, name)
    return frequency, first, cpu, time, data


def lock_point(header, netlist, folder, transistors, standins, band, trim, log):
    guesses, found, cpu = [standins.v0 + (loop.TARGET_HZ - standins.f0) / standins.kv], [], 0.0
    for attempt in range(5):
        frequency, first, used, _, _ = open_loop(header, netlist, folder, transistors, standins, band, trim,
                                                 guesses[-1], f"open{attempt}")
        (Path(folder) / f"open{attempt}.dat").unlink()
        cpu += used
        found.append((guesses[-1], frequency))
        log.append(f"open loop {attempt}: vctrl {guesses[-1]:.5f} V gives {frequency / 1e9:.5f} GHz")
        if abs(frequency - loop.TARGET_HZ) < TOLERANCE:
            return guesses[-1], frequency, first, cpu
        slope = standins.kv
        if len(found) > 1 and found[-1][0] != found[-2][0]:
            slope = (found[-1][1] - found[-2][1]) / (found[-1][0] - found[-2][0])
        if slope <= 0:
            raise SwapError("the ring's frequency does not rise with VCTRL")
        guesses.append(guesses[-1] + (loop.TARGET_HZ - frequency) / slope)
    raise SwapError(f"no C1 preset within {TOLERANCE / 1e6:g} MHz of {loop.TARGET_HZ / 1e9:g} GHz: {found}")


# ---------------------------------------------------------------- stand-in values

def characterise(header, netlist, folder, band, trim, guess):
    """Bias voltages, pump gm, ring gain and edge, and the output blocks' input loads, all transistors at tt."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # pump transfer at DC, gate held open
    sweep = f"""luazi-clock pump transfer
.include "{header}"
.include "{netlist}"
Vip   vip   0 {VDD}
Vvs   vs    0 0.35
Vctl  vctrl 0 {guess}
Vc1   c1top 0 {guess}
{TRANSISTOR['bias']}
{TRANSISTOR['pump'].format(trim=rails(trim)).replace(' pulse ssen ', ' vip vip ')}
.dc Vvs 0.25 0.45 0.002
.control
run
wrdata pump.dat v(vbn) v(vbp) v(xpump.vref) i(vctl)
.endc
.end
"""
    ngspice.run(sweep, folder, "pump")
    names = ["v(vbn)", "v(vbp)", "v(xpump.vref)", "i(vctl)"]
    vs, data = measure.read_wrdata(folder / "pump.dat", names)
    current = data["i(vctl)"]
    zero = measure.crossings(vs, current, 0.0, "fall")
    if len(zero) != 1:
        raise SwapError(f"the pump current crosses zero {len(zero)} times over the VS sweep")
    vref = float(zero[0])
    gm = float(-np.interp(vref, vs[1:], np.diff(current) / np.diff(vs)))
    vbn = float(np.interp(vref, vs, data["v(vbn)"]))
    vbp = float(np.interp(vref, vs, data["v(vbp)"]))
    replica = float(np.interp(vref, vs, data["v(xpump.vref)"]))
    if not 0.1 < vbn < 0.6 or not 0.1 < vbp < 0.7 or gm <= 0:
        raise SwapError(f"bias or pump off: VBN {vbn:.3f} V, VBP {vbp:.3f} V, gm {gm:.3g} S")

    # ring gain, edge and loads, whole deck with the pump off
    placeholder = Standins(vbn, vbp, vref, gm, loop.TARGET_HZ, loop.KV_NOMINAL, guess, 85e9, 1e-15, 1e-15)
    levels = (guess - GAIN_SPAN, guess + GAIN_SPAN)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(open_loop, header, netlist, folder, BLOCKS, placeholder, band, trim, level,
                            f"gain{index}", OPEN_SIGNALS) for index, level in enumerate(levels)]
        results = [job.result() for job in jobs]
    (f_low, _, _, time, data), (f_high, *_) = results
    kv = (f_high - f_low) / (levels[1] - levels[0])

    keep = time > loop.OPEN_FROM
    slope = np.gradient(data["v(osc_s)"][keep], time[keep])
    middle = np.abs(data["v(osc_s)"][keep] - VDD / 2) < 0.1 * VDD
    edge = float(np.median(slope[middle & (slope > 0)]))
    span = time[keep][-1] - time[keep][0]
    loads = {}
    for name, probe in (("c_prescaler", "i(vsense_d)"), ("c_outbuf", "i(vsense_o)")):
        charge = np.trapezoid(np.clip(data[probe][keep], 0, None), time[keep])
        loads[name] = float(charge / (span * f_low) / VDD)
    vbn_ring = float(np.mean(data["v(vbn)"][keep]))
    vbp_ring = float(np.mean(data["v(vbp)"][keep]))
    for index in range(2):
        (folder / f"gain{index}.dat").unlink()

    values = Standins(vbn=vbn_ring, vbp=vbp_ring, vref=vref, gm=gm, f0=f_low, kv=kv, v0=levels[0],
                      edge=edge, **loads)
    notes = {"replica_vref_v": replica, "vbn_dc_v": vbn, "vbp_dc_v": vbp, "f_high_hz": f_high,
             "band": band, "trim": trim}
    return values, notes


# ---------------------------------------------------------------- lock run

def lock_figures(path):
    time, data = measure.read_wrdata(path, SIGNALS)
    rises = measure.crossings(time, data["v(osc_s)"], VDD / 2, "rise")
    samples = measure.crossings(time, data["v(sck)"], VDD / 2, "fall")
    samples = samples[(samples > rises[0] + 0.5e-9) & (samples < rises[-1] - 0.5e-9)]
    errors = measure.phase_errors(samples, rises) * 1e12
    lock = measure.lock_figures(errors * 1e-12, loop.SETTLE_CYCLES)
    cycles, _ = measure.cycle_error(rises, samples, loop.NDIV, loop.COUNT_WINDOW)
    period = float(np.median(np.diff(rises))) * 1e12

    # a slip shows as a jump of about one period in the nearest-edge error
    slips = int(np.count_nonzero(np.abs(np.diff(errors)) > period / 2))
    tail = errors[-loop.SETTLE_CYCLES:]
    drift = float(np.mean(tail[-10:]) - np.mean(tail[:10]))
    locked = lock["phase_error_ps"] <= LOCK_BAND and slips == 0 and cycles == 0
    return {"locked": locked, "first_error_ps": float(errors[0]), "start_error_ps": lock["start_error_signed_ps"],
            "settled_ps": lock["settled_mean_ps"], "tail_ps": lock["phase_error_ps"], "drift_ps": drift,
            "slips": slips, "cycle_error": cycles, "vctrl_end_v": float(data["v(vctrl)"][-1])}, samples, errors


def swap_run(header, netlist, folder, label, transistors, standins, band, trim, stop):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = []
    vctrl, frequency, first, cpu_open = lock_point(header, netlist, folder, transistors, standins, band, trim, log)

    # The ring runs free of the reference until the pump first acts, so moving
    # the reference by the measured first error sets the start offset exactly.
    delay = 4e-9 + first - loop.START_OFFSET
    cpu = simulate(deck(header, netlist, transistors, standins, band=band, trim=trim, vctrl=vctrl, delay=delay,
                        ssen=1, stop=stop, out="lock.dat"), folder, "lock", stop)
    values, samples, errors = lock_figures(folder / "lock.dat")
    np.savetxt(folder / "phase_error.csv", np.column_stack([samples * 1e9, errors]), fmt="%.6f",
               delimiter=",", header="time_ns,phase_error_ps", comments="")
    (folder / "lock.dat").unlink()
    (folder / "presets.txt").write_text("\n".join(log) + "\n")
    return values | {"run": label, "transistors": "+".join(transistors) or "none", "vctrl_preset_v": vctrl,
                     "f_open_ghz": frequency / 1e9, "stop_ns": stop * 1e9, "cpu_open_s": cpu_open,
                     "cpu_lock_s": cpu}


# ---------------------------------------------------------------- command line

def parse_blocks(text):
    names = [name for name in text.split(",") if name]
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        raise argparse.ArgumentTypeError(f"unknown block {', '.join(unknown)}; blocks are {', '.join(BLOCKS)}")
    return tuple(name for name in BLOCKS if name in names)


def load_standins(folder):
    path = folder / "standins.json"
    if not path.is_file():
        raise SwapError(f"{path} does not exist; run the characterise step first")
    return Standins(**json.loads(path.read_text())["values"])


def report(row):
    state = "locked" if row["locked"] else "NOT LOCKED"
    print(f"{row['run']:>2} {row['transistors']:<52} {state:<10} start {row['start_error_ps']:+7.1f} ps"
          f"  settled {row['settled_ps']:+6.2f} ps  tail {row['tail_ps']:5.2f} ps  drift {row['drift_ps']:+5.2f} ps"
          f"  slips {row['slips']}  cycles {row['cycle_error']}  cpu {row['cpu_open_s'] + row['cpu_lock_s']:7.0f} s",
          flush=True)


def main():
    parser = argparse.ArgumentParser(description="Block-swap development loop at tt (never a sign-off figure).")
    parser.add_argument("command", choices=("characterise", "run", "sequence"))
    parser.add_argument("--transistor", type=parse_blocks, default=(), help="comma list of blocks on transistors")
    parser.add_argument("--only", default="", help="sequence steps to run, for example fg")
    parser.add_argument("--header", type=Path, default=LOCK_RUN / "header.spice")
    parser.add_argument("--netlist", type=Path, default=LOCK_RUN / "cells.spice")
    parser.add_argument("--folder", type=Path, default=Path("build/dev_swap"))
    parser.add_argument("--band", type=int, default=DEFAULT_BAND)
    parser.add_argument("--trim", type=int, default=DEFAULT_TRIM)
    parser.add_argument("--stop-ns", type=float, default=RUN_TIME * 1e9)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at once")
    parser.add_argument("--whole-stop-ns", type=float, default=None, help="shorter stop for step g")
    args = parser.parse_args()

    for path in (args.header, args.netlist):
        if not path.is_file():
            raise SwapError(f"{path} does not exist")
    header, netlist = args.header.resolve(), args.netlist.resolve()
    folder = args.folder.resolve()

    if args.command == "characterise":
        values, notes = characterise(header, netlist, folder / "characterise", args.band, args.trim, VCTRL_GUESS)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "standins.json").write_text(json.dumps({"values": dataclasses.asdict(values), "notes": notes},
                                                         indent=2) + "\n")
        for name, value in (dataclasses.asdict(values) | notes).items():
            print(f"{name} = {value:.6g}")
        return

    standins = load_standins(folder)
    stop = args.stop_ns * 1e-9
    if args.command == "run":
        label = "+".join(args.transistor) or "behavioural"
        report(swap_run(header, netlist, folder / label, "-", args.transistor, standins, args.band, args.trim, stop))
        return

    steps = [(label, blocks) for label, blocks in SEQUENCE if not args.only or label in args.only]
    if not steps:
        raise SwapError(f"--only {args.only!r} names no step of {''.join(label for label, _ in SEQUENCE)}")

    # longest runs first, so the two slots finish together
    rows, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {}
        for label, blocks in reversed(steps):
            length = stop
            if label == "g" and args.whole_stop_ns:
                length = args.whole_stop_ns * 1e-9
            jobs[pool.submit(swap_run, header, netlist, folder / f"step_{label}", label, blocks, standins,
                             args.band, args.trim, length)] = label
        for job in concurrent.futures.as_completed(jobs):
            label = jobs[job]
            try:
                rows[label] = job.result()
                report(rows[label])
            except (ngspice.SimulationError, SwapError, ValueError) as failure:
                failures[label] = str(failure)
                print(f"{label:>2} failed: {failure}", flush=True)
    summary = folder / f"sequence_{''.join(label for label, _ in steps)}.json"
    summary.write_text(json.dumps({"rows": rows, "failures": failures}, indent=2) + "\n")
    print("\nsequence")
    for label, _ in steps:
        if label in rows:
            report(rows[label])
        else:
            print(f"{label:>2} failed: {failures[label]}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, SwapError, ValueError) as failure:
        print(f"dev_swap failed: {failure}", file=sys.stderr)
        sys.exit(1)
