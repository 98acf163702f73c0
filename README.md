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

The table below gives every row built so far at the three corners. The
nominal figures come from CI's `signoff run signoff/luazi_clock.toml` in a
clean clone of commit 5ce426e with an empty HOME on 8 cores. That run ended
SIGNOFF FAIL on two items: one calibrate case at ff that had passed before
(lock_at_e2, design notes, section 8.4), and the planted duty fault, whose
stopped output made the duty bench exit with an error instead of failing
the row (design notes, section 8.5). Commit b9fa431 lists that case in
signoff/pending and has the duty bench read a stopped output as 0% or 100%,
with no change to circuits. The clean-clone CI run of b9fa431 ended
SIGNOFF OPEN and .ci/run green, in 3713 s and 271.7 core-minutes, with
both faults caught. Beside each corner
stands the same row with 0.30 fF in place of 0.15 fF on every local net.
Those figures come from `signoff sim ... -D wire=double` at commit 814add5,
which has the circuits of 5ce426e, for the benches that hold refbuf (model,
calibrate, loop, spur and mismatch) and for the duty bench, and from
`signoff run -D wire=double` at commit dd27140 for the osc and logic
benches, whose cells have not changed since. Each figure names its bench
and says whether it comes from the transistors (the SPICE schematics of
circuits/ with the kit's BSIM-CMG models, estimated wire loads, no layout)
or from the model (the two-timescale model fitted by that bench's own block
runs on transistors at the same corner). Corners are tt (0.70 V, 25 °C), ss
(0.665 V, 100 °C, R +20%, C +10%) and ff (0.735 V, 0 °C, R −20%, C −10%).
The osc rows take the worse of 0 and 100 °C, and a dash marks a row that the
specification gives at fewer corners.

The table is made by scripts/results_table.py from those runs' values.csv files.

| row | limit | tt | tt, doubled | ss | ss, doubled | ff | ff, doubled | bench |
|---|---|---|---|---|---|---|---|---|
| lowest frequency of the slowest band (GHz) | ≤ 5.0 | 2.99 | 2.98 | 2.15 | 2.15 | 4.09 | 4.07 | osc, transistors |
| highest frequency of the fastest band (GHz) | ≥ 7.0 | 10.17 | 10.15 | 7.66 | 7.64 | 13.00 | 12.98 | osc, transistors |
| least overlap of adjacent bands in 5 to 7 GHz (% of step) | ≥ 20 | 106.0 | 107.4 | 74.9 | 74.7 | 137.4 | 135.9 | osc, transistors |
| fastest frequency of any band (GHz) | ≤ 16 | 10.62 | 10.60 | 7.92 | 7.90 | 13.68 | 13.66 | osc, transistors |
| bands the prescaler fails to divide by 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | osc, transistors |
| least closed-loop bandwidth, N = 20, 24, 28 after trim (MHz) | ≥ 7 | 10.84 | 10.16 | 8.71 | 8.43 | 8.50 | 9.10 | model |
| greatest closed-loop bandwidth, N = 20, 24, 28 after trim (MHz) | ≤ 14 | 11.16 | 10.53 | 10.94 | 10.61 | 8.70 | 10.04 | model |
| least bandwidth at ss with R −20% and C −10% (MHz), the project's own row | ≥ 7 | – | – | 7.59 | 7.63 | – | – | model |
| greatest jitter peaking (dB) | ≤ 1.5 | 0.76 | 0.79 | 0.71 | 0.72 | 1.14 | 1.09 | model |
| integrated jitter, 10 kHz to 125 MHz at 6.0 GHz (ps rms, estimate) | ≤ 4 (stretch 3) | 1.11 | 1.12 | – | – | – | – | model |
| reference spur at 6.0 GHz (dBc) | ≤ −32 (stretch −35) | – | – | −82.0 | −89.9 | – | – | spur, transistors |
| reference spur, mean plus three sigma over 10 mismatch seeds (dBc) | ≤ −32 | – | – | −71.7 | −72.3 | – | – | mismatch, transistors |
| S × tau referred to the tt ladder step (mV), the project's own row | 10502 to 12328 | 11725 | 11022 | 11563 | 11444 | 11080 | 10856 | model's detector run, transistors |
| phase error about its settled value, last 50 cycles (ps) | ≤ 5 | 0.720 | 0.704 | 0.629 | 0.714 | 1.283 | 1.385 | loop, transistors |
| start error from the settled value (ps) | ≥ 20 | 38.1 | 38.9 | 46.5 | 47.0 | 31.0 | 32.3 | loop, transistors |
| output cycles in 32 reference cycles less 32N | 0 | 0 | 0 | 0 | 0 | 0 | 0 | loop, transistors |
| output-cycle error in ten cycles started in lock, the project's own row | 0 | – | – | – | – | 0 | 0 | loop, transistors |
| pump charge corrects a 5 ps offset (1 = yes), the project's own row | 1 | – | – | – | – | 1 | 1 | loop, transistors |
| largest model less transistor phase error over the lock run, % of the start error | ≤ 20 | 8.6 | 6.2 | 7.2 | 7.4 | 1.4 | 11.0 | loop, model against transistors |
| power in lock at 6.0 GHz (mW) | ≤ 20 at tt | 0.96 | 0.96 | – | – | – | – | loop, transistors |
| duty cycle at the end of the spine stub in lock (%) | 45 to 55 | 50.3 | 50.3 | 50.9 | 50.9 | 50.0 | 50.0 | loop, transistors |
| duty farthest from 50% at 5.0, 6.0 and 7.0 GHz, ring open loop (%), the project's own row | 45 to 55 | 50.38 | 50.40 | 51.10 | 51.11 | 49.86 | 49.87 | duty, transistors |
| distance of the duty loop's trim node from the nearer rail (mV), the project's own row | ≥ 50 | 321.1 | 322.0 | 295.1 | 294.3 | 291.6 | 293.0 | duty, transistors |
| duty farthest from 50% over 10 mismatch seeds in lock (%), the project's own row | 45 to 55 | – | – | 51.41 | 51.42 | – | – | mismatch, transistors |
| failed calibrate cases (17 a corner) | 0 | 0 | 0 | 0 | 0 | 1 | 1 | calibrate, model with the logic |
| cold start to ±5 ps, worst of N = 20 to 28 (µs) | ≤ 10 | 6.64 | 6.22 | 6.73 | 7.02 | 6.13 | 13.33 | calibrate, model with the logic |
| failed cases of the logic's own benches (60) | 0 | 0 | 0 | – | – | – | – | logic, RTL |
| output bits unknown after reset in Icarus | 0 | 0 | 0 | – | – | – | – | logic, RTL |
| Verilator -Wall warnings, the project's own row | 0 | 0 | 0 | – | – | – | – | logic, RTL |
| latches after Yosys synthesis, the project's own row | 0 | 0 | 0 | – | – | – | – | logic, RTL |

The bring-up code and the logic's flow are not built, and their rows stand
in signoff/pending. The calibrate case lock_at_e2 fails at ff, because
the logic's lock detection judges a loss from the count at hand-over, which
came one count off after the sampling-edge fix of design notes section 8.3
(design notes, section 8.4), and the calibration row is listed there too.

The reference spur is judged as the specification gives it, from the ripple
on VCTRL at 250 MHz times the ring's gain at the lock point, in the whole
transistor deck started in lock from the loop's presets (spur bench, ss).
The output's own edges at the stub's end give a second figure, which also
holds the sampler's kick on the ring: −58.5 dBc in the same run. The
mismatch bench repeats the spur run over the fixed seeds 1 to 10, with
delvtrand on each of the 224 FinFETs of the blocks at 12 mV over the root of
its fin count, each seed with its own C1 preset (design notes, sections 8.1
and 8.2).

doc/wire_loads.rst gives the margin of every row at both wire loads and the
block benches at the four crossings of the specification's ranges (ss at
0 °C, ff at 100 °C and 0.665 V, and each process with the other's
passives). Every row is met at the crossings. At the doubled load every row
is met except the calibrate case cold_start_n26 at ff, which takes
13.33 µs against 10 (model with the logic), so calibration and cold_start
miss there; it is listed in signoff/pending. The doubled load first also took
S × tau at ff out of its window, and a stronger SCK predriver, with RT
re-centring the product, mended it (design notes, sections 6.11 and 8.3).

The lock figures at tt and ss come from 450 ns runs of the whole transistor
deck at a 3 ps step, whose settled phase lies 1.46 ps from that of a 1.0 µs
run at tt (design notes, section 6.7). The FF models need a 2 ps step (design
notes, section 1.5), so at ff a settling run with a behavioural ring and
prescaler fitted to that corner's own oscillator runs (every other block on
transistors, 350 ns) and ten reference cycles of the whole transistor deck
started 5 ps off lock stand in its place, as the specification allows. The
ff phase, start and cycle figures come from the settling run, and the power
and duty from the ten-cycle run. The loop bench then fits the model from
block runs of its own and steps it from the same presets and first phase
error, and the model row gives the largest difference of the two
trajectories against the transistors' step (design notes, section 6.8), at
ff against the settling run. Random jitter is an estimate from
impulse-sensitivity kicks on the ring and .noise at frozen bias points with
BSIM-CMG's default noise parameters, because the kit's model cards carry
none (design notes, section 4). doc/phase_noise_tt.png shows it by source,
doc/tuning_tt.png the tuning curves and doc/lock_tt.png a lock transient,
each from the run its title names.

The whole-deck 1.0 µs lock run at ff is the make target `lock-ff-whole`. Its
last recorded result, on the circuits of f92dd30 (before the SCK predriver
and RT of section 8.3) at 2 ps (`make lock-ff-whole`, transistors), took
68.2 CPU-minutes and gave 0.005 ps of phase error about a settled phase of
-21.58 ps, 31.5 ps of start error, no cycle error, 1.41 mW and 49.97% duty
(design notes, section 6.7).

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
and `make lint` runs Verilator alone. `make spur` and `make mismatch` run the
spur benches at ss. `make wire-double` repeats the sign-off with 0.30 fF on
every local net, `make crossings` runs the osc, duty and model benches at
the four crossings, and scripts/margins.py writes doc/wire_loads.rst from
those runs' values.csv files. `make lock-ff-whole` runs the 1.0 µs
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
| tests/ | pytest unit tests, and the planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | logic datasheet, design review, design notes and plots |
| scripts/ | plot, results-table and margins generators |

## 5. Status

The whole loop of section 1 locks on transistors at tt, ss and ff from
preset codes, and the helper logic brings it from reset to lock around the
model at every corner. The model, the random jitter estimate, the logic with
its own benches, the calibrate bench, the output duty correction, the spur
and mismatch benches, the wire-load and crossing margins and two planted
circuit faults (a doubled slope-network capacitor, caught by the least
bandwidth, and the duty integrator's inputs swapped, caught by the duty
bench) are built, and every row they feed is met at the three corners. The
bring-up code, the logic's flow and the two faults that guard the logic and
its layout are not built yet. signoff/pending lists each of them, every
specification row they leave open, the doubled-load miss of section 2 and
CI's budget, and CI prints that list. The design review and its cover are
in doc/design_review.rst, the logic in doc/logic.rst, the margins in
doc/wire_loads.rst, and the failures met during the design, with cause and
fix, in doc/design_notes.rst.

CI (.ci/run) printed a wall time of 4105 s (68 minutes) on this 8-core
machine in the clean-clone run of 5ce426e, against an aim of 30 and a
budget of 40, and 290.1 core-minutes summed over every job against a budget
of 180, over both. The mismatch bench alone took 50.7 CPU-minutes on one
core and set the wall time, the loop benches 29.5, 31.0 and 34.9 minutes at
tt, ss and ff, calibrate 7.5, 7.5 and 10.5, model 10.3, 5.5 and 10.6 (and
5.5 at the crossing row), osc 5.2 to 8.7 a temperature run, spur 6.9, duty
2.5 to 3.2, and the faults check reran the model and duty benches at the
three corners. On a 2-core machine that is about 145 minutes, over CI's
hard limit of 120. The budget is missed after four recorded attempts (47
minutes and about 229 CPU-minutes, then 57 and 232.9, then 50 and 235.5,
then 68 and 290.1), and stays in signoff/pending with those figures
(design notes, sections 6.10 and 6.12).
