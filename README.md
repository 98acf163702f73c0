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
CI's `signoff run signoff/luazi_clock.toml` in a clean clone (RESULTS_RUN).
Each figure names its bench and says whether it comes from the transistors
(the SPICE schematics of circuits/ with the kit's BSIM-CMG models, estimated
wire loads, no layout) or from the model (the two-timescale model fitted by
that bench's own block runs on transistors at the same corner). Corners are
tt (0.70 V, 25 °C), ss (0.665 V, 100 °C, R +20%, C +10%) and ff (0.735 V,
0 °C, R −20%, C −10%). The osc rows take the worse of 0 and 100 °C.

RESULTS_TABLE

The lock figures at tt and ss come from 700 ns runs of the whole transistor
deck at a 3 ps step. The FF models need a 2 ps step (design notes, section
1.5), so at ff a settling run with a behavioural ring and prescaler fitted to
that corner's own oscillator runs (every other block on transistors, 450 ns)
and ten reference cycles of the whole transistor deck started 5 ps off lock
stand in its place, as the specification allows. The ff phase, start and
cycle figures come from the settling run, and the power and duty from the
ten-cycle run. Random jitter is an estimate from impulse-sensitivity kicks
on the ring and .noise at frozen bias points with BSIM-CMG's default noise
parameters, because the kit's model cards carry none (design notes, section
4). doc/phase_noise_tt.png shows it by source, doc/tuning_tt.png the tuning
curves and doc/lock_tt.png a lock transient.

The whole-deck 1.0 µs lock run at ff is the make target `lock-ff-whole`. Its
last recorded result, from the first landed loop, took 99 of its 100 minutes
at 2 ps and gave 0.211 ps of phase error, 30.8 ps of start error, no cycle
error, 1.38 mW and 46.1% duty (design notes, sections 1.4 and 1.7). It has
not been run on the present circuits.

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
built, and their rows are met. The spur and mismatch benches, the model's
comparison with the transistor lock run, the bring-up code, the logic's
flow and the four planted faults are not built yet. signoff/pending lists
each of them and every specification row they leave open, and CI prints that
list. The design review and its cover are in doc/design_review.rst, the logic
in doc/logic.rst, and the failures met during the design, with cause and
fix, in doc/design_notes.rst.

CI_TEXT
