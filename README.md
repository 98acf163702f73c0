# luazi-clock

luazi-clock is the per-channel clock generator of a wide stacked-memory PHY on
an ASAP7 logic base die. It is a sub-sampling PLL that makes 5.0 to 7.0 GHz
from a 250 MHz reference at integer N of 20 to 28, with 6.0 GHz at N = 24 as
the main rate, from 0.7 V ±5% over 0 to 100 °C. The buffered reference samples
the ring oscillator's own waveform, so there is no divider in the loop and the
detector gain is the edge slope of the sampled waveform. A pulse-gated
transconductor with a 4-bit trim turns the held sample into charge for a
passive RC filter that tunes a three-stage banded ring. A counter-based
frequency-locked helper selects the band, trims the pump so that detector gain
times oscillator gain holds still over PVT, and steers the ring into the
detector's capture range before it hands over.

## 1. Block diagram

```
 REF ─►[refbuf]─ SCK, SCKB ──────►[sampler]◄── OSC_S ◄──────────┐
          │  └── PULSE ─────────┐     │ VS                        │
          │ REFO                ▼     ▼                           │
          │              [pump gm×(8+TRIM)]──► VCTRL ──►[ring, 3 stages, 16 bands]── OSC_O ─►[outbuf + spine stub]─► CLKOUT
          │               ▲ FUP FDN SSEN   [filter R, C1, C2, hold ladder]   │ BAND[3:0]
          ▼               │ (into C1)        ▲ HOLD HSEL                     └─ OSC_D ─►[prescaler ÷8]─► PRE
   [helper logic: sequencer, band search, gain trim, tracking, lock detect, registers] ◄── PRE
          └── BAND TRIM HOLD HSEL FUP FDN SSEN EN ──► analog            [bias] ─► VBN VBP
```

## 2. Results

The table below gives every row built so far at the three corners, from
CI's `signoff run signoff/luazi_clock.toml` in a clean clone of commit
f92dd30 with an empty HOME on 8 cores, which ended SIGNOFF OPEN and .ci/run
green.
Each figure names its bench and says whether it comes from the transistors
(the SPICE schematics of circuits/ with the kit's BSIM-CMG models, estimated
wire loads, no layout) or from the model (the two-timescale model fitted by
that bench's own block runs on transistors at the same corner). Corners are
tt (0.70 V, 25 °C), ss (0.665 V, 100 °C, R +20%, C +10%) and ff (0.735 V,
0 °C, R −20%, C −10%). The osc rows take the worse of 0 and 100 °C, and a
dash marks a row that the specification gives at fewer corners.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency of the slowest band (GHz) | ≤ 5.0 | 2.99 | 2.15 | 4.09 | osc, transistors |
| highest frequency of the fastest band (GHz) | ≥ 7.0 | 10.17 | 7.66 | 13.00 | osc, transistors |
| least overlap of adjacent bands in 5 to 7 GHz (% of step) | ≥ 20 | 106.0 | 74.9 | 137.4 | osc, transistors |
| fastest frequency of any band (GHz) | ≤ 16 | 10.62 | 7.92 | 13.68 | osc, transistors |
| bands the prescaler fails to divide by 8 | 0 | 0 | 0 | 0 | osc, transistors |
| least closed-loop bandwidth, N = 20, 24, 28 after trim (MHz) | ≥ 7 | 10.04 | 8.73 | 9.02 | model |
| greatest closed-loop bandwidth, N = 20, 24, 28 after trim (MHz) | ≤ 14 | 10.33 | 10.97 | 9.23 | model |
| greatest jitter peaking (dB) | ≤ 1.5 | 0.79 | 0.70 | 1.09 | model |
| integrated jitter, 10 kHz to 125 MHz at 6.0 GHz (ps rms, estimate) | ≤ 4 (stretch 3) | 1.14 | – | – | model |
| S × tau referred to the tt ladder step (mV), the project's own row | 10502 to 12328 | 11415 | 11427 | 10777 | model's detector run, transistors |
| phase error about its settled value, last 50 cycles (ps) | ≤ 5 | 0.613 | 0.406 | 1.254 | loop, transistors |
| start error from the settled value (ps) | ≥ 20 | 38.0 | 46.2 | 31.8 | loop, transistors |
| output cycles in 32 reference cycles less 32N | 0 | 0 | 0 | 0 | loop, transistors |
| output-cycle error in ten cycles started in lock, the project's own row | 0 | – | – | 0 | loop, transistors |
| pump charge corrects a 5 ps offset (1 = yes), the project's own row | 1 | – | – | 1 | loop, transistors |
| largest model less transistor phase error over the lock run, % of the start error | ≤ 20 | 8.7 | 6.6 | 1.8 | loop, model against transistors |
| power in lock at 6.0 GHz (mW) | ≤ 20 at tt | 0.96 | – | – | loop, transistors |
| duty cycle at the end of the spine stub in lock (%) | 45 to 55 | 50.3 | 50.9 | 50.0 | loop, transistors |
| duty farthest from 50% at 5.0, 6.0 and 7.0 GHz, ring open loop (%), the project's own row | 45 to 55 | 50.38 | 51.10 | 49.86 | duty, transistors |
| failed calibrate cases (17 a corner) | 0 | 0 | 0 | 0 | calibrate, model with the logic |
| cold start to ±5 ps, worst of N = 20 to 28 (µs) | ≤ 10 | 6.51 | 6.58 | 6.19 | calibrate, model with the logic |
| failed cases of the logic's own benches (60) | 0 | 0 | – | – | logic, RTL |
| output bits unknown after reset in Icarus | 0 | 0 | – | – | logic, RTL |
| Verilator -Wall warnings, the project's own row | 0 | 0 | – | – | logic, RTL |
| latches after Yosys synthesis, the project's own row | 0 | 0 | – | – | logic, RTL |

The reference spur and its mismatch spread, the bring-up code and the
logic's flow are not built, and their rows stand in signoff/pending.

The lock figures at tt and ss come from 550 ns runs of the whole transistor
deck at a 3 ps step, whose settled phase lies 0.81 ps from that of a 1.0 µs
run at tt (design notes, section 6.7). The FF models need a 2 ps step (design
notes, section 1.5), so at ff a settling run with a behavioural ring and
prescaler fitted to that corner's own oscillator runs (every other block on
transistors, 350 ns) and ten reference cycles of the whole transistor deck
started 5 ps off lock stand in its place, as the specification allows. The
ff phase, start and cycle figures come from the settling run, and the power
and duty from the ten-cycle run. The loop bench then fits the model from
block runs of its own and steps it from the same presets and first phase
error; the model row gives the largest difference of the two trajectories
against the transistors' step (design notes, section 6.8), at ff against
the settling run. The duty in lock at ss with the doubled wire load was
50.89% (design notes, section 6.9). Random jitter is an estimate from impulse-sensitivity kicks
on the ring and .noise at frozen bias points with BSIM-CMG's default noise
parameters, because the kit's model cards carry none (design notes, section
4). doc/phase_noise_tt.png shows it by source, doc/tuning_tt.png the tuning
curves and doc/lock_tt.png a lock transient.

The whole-deck 1.0 µs lock run at ff is the make target `lock-ff-whole`. Its
last recorded result, on the present circuits at 2 ps (`make lock-ff-whole`,
transistors), took 68.2 CPU-minutes and gave 0.005 ps of phase error about
a settled phase of -21.58 ps, 31.5 ps of start error, no cycle error,
1.41 mW and 49.97% duty (design notes, section 6.7). The settling run's
settled phase at 350 ns lies 0.52 ps from it.

## 3. Set-up

The project needs ngspice 45, Icarus Verilog, Verilator, Yosys, Python 3 with
the packages in requirements.txt (python-control and cocotb among them), and
the sign-off command `signoff`, which judges every row of the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failure listed in signoff/pending.

```
make          # typical lock run of the whole transistor loop, and its plots
make test     # unit tests, then signoff run signoff/luazi_clock.toml
```

`make model`, `make calibrate`, `make duty` and `make logic` run one bench at
tt, `make phase-noise` redraws doc/phase_noise_tt.png from the model bench,
and `make lint` runs Verilator alone. `make wire-double` repeats the sign-off
with 0.30 fF on every local net, and `make lock-ff-whole` runs the 1.0 µs
whole-deck lock at ff. `make dev-loop` and `make dev-swap` run the
development decks, which give no sign-off figure.

## 4. Contents

The repository is laid out as follows.

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level pll.sp |
| rtl/ | the helper logic, one SystemVerilog module a file |
| tb/ | cocotb benches and the reset test of the logic, and the calibrate cases |
| benches/ | sign-off bench commands and the development decks |
| luazi/ | measurements, the ngspice runner, the model and the jitter estimate |
| tests/ | pytest unit tests |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | logic datasheet, design review, design notes and plots |
| scripts/ | plot generators |

## 5. Status

The whole loop of section 1 locks on transistors at tt, ss and ff from
preset codes, and the helper logic brings it from reset to lock around the
model at every corner. The model, the random jitter estimate, the logic with
its own benches, the calibrate bench and the output duty correction are
built, and their rows are met, the model's agreement with the transistor
lock run among them. The spur and mismatch benches, the bring-up code, the
logic's flow and the four planted faults are not built yet. signoff/pending lists
each of them and every specification row they leave open, and CI prints that
list. The design review and its cover are in doc/design_review.rst, the logic
in doc/logic.rst, and the failures met during the design, with cause and
fix, in doc/design_notes.rst.

CI (.ci/run) printed a wall time of 3049 s (50 minutes) on this 8-core
machine in that clean-clone run, against an aim of 30 and a budget of 40,
and 235.5 core-minutes summed over every job against a budget of 180, over both. The
benches' own CPU figures were loop 39.4, 40.1 and 43.0 minutes at tt, ss and
ff, calibrate 8.3, 8.0 and 11.9, model 11.5, 6.6 and 10.9, osc 6.3 to 10.0
a temperature run (43.2 in all), duty 2.9, 2.9 and 3.7, and logic 1.8. On
a 2-core machine that is about 120 minutes, CI's hard limit. ngspice's speed
on this machine moved by about half from hour to hour: the same loop
benches took 30.6 to 33.7 CPU-minutes run beside each other earlier that
day (design notes, section 6.10). The budget is missed after three recorded
attempts (47 minutes and about 229 CPU-minutes, then 57 and 232.9, then 50
and 235.5), and stays in signoff/pending with those figures.
