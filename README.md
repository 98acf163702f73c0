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

The table below gives the first results. Every figure comes from the
transistors (the SPICE schematics of circuits/ with the kit's BSIM-CMG models,
no layout). The osc figures come from `signoff sim signoff/luazi_clock.toml osc
--corner C` runs, and the lock figures from the lock runs of CI's
`signoff run signoff/luazi_clock.toml`. The osc bench runs each corner at 0 and
100 °C and the worse of the two is given. Corners are tt (0.70 V, 25 °C), ss
(0.665 V, 100 °C, R +20%, C +10%) and ff (0.735 V, 0 °C, R −20%, C −10%).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| lowest frequency of the slowest band (GHz) | ≤ 5.0 | 2.98 | 2.11 | 4.08 |
| highest frequency of the fastest band (GHz) | ≥ 7.0 | 10.17 | 7.65 | 12.99 |
| least overlap of adjacent bands in 5 to 7 GHz (% of step) | ≥ 20 | 105.9 | 74.8 | 137.4 |
| fastest frequency of any band (GHz) | ≤ 16 | 10.62 | 7.91 | 13.68 |
| bands the prescaler fails to divide by 8 | 0 | 0 | 0 | 0 |
| phase error about its settled value, last 50 cycles (ps) | ≤ 5 | 0.054 | 0.256 | 0.211 |
| start error from the settled value (ps) | ≥ 20 | 36.7 | 47.2 | 30.8 |
| output cycles in 32 reference cycles less 32N | 0 | 0 | 0 | 0 |
| power in lock at 6.0 GHz (mW) | ≤ 20 at tt | 0.93 | 0.68 | 1.38 |
| duty cycle at the end of the spine stub (%) | 45 to 55 | 49.7 | 54.5 | 46.1 |
| width of PULSE in lock (ps), the project's own row | 1802 to 2116 | 1959 | 1941 | 1971 |

The lock runs start from the band nearest 6.0 GHz at VCTRL = 0.325 V, a trim
code from the measured oscillator gain, C1 preset by open-loop runs of the
whole deck to within 0.5 MHz of 6.0 GHz, and a first sampling instant about
40 ps from where the loop settles. They then run 1.0 µs of the whole transistor
deck with the trapezoidal rule. The ff lock run needs a 2 ps step (design
notes, section 1.5) and took about 95 minutes in the clean-clone CI run that
gave this table. Every lock figure above comes from that run of .ci/run
(6405 s, SIGNOFF OPEN), and tt and ss repeat the two earlier CI runs to every
printed digit. The duty cycle is the row with least margin: 0.5 points inside
the limit at ss and 1.1 points at ff. The lock transient at tt is in
doc/lock_tt.png and the tuning curves at tt and 0 °C in doc/tuning_tt.png.

The presets of the lock runs are given below.

| lock run | tt | ss | ff |
|---|---|---|---|
| band, TRIM | 10, 1 | 13, 2 | 5, 2 |
| oscillator gain at VCTRL = 0.325 V (GHz/V) | 4.63 | 4.03 | 4.21 |
| C1 preset (V) | 0.298 | 0.344 | 0.367 |
| settled phase, rising crossing less sampling instant (ps) | −27.8 | −38.4 | −21.2 |
| maximum step (ps) | 3 | 3 | 2 |

The loop dynamics, jitter, spur, calibration, cold start, logic and flow rows
are not built yet. They stand in signoff/pending with every other part still
to be built.

## 3. Set-up

The project needs ngspice 45, Python 3 with the packages in requirements.txt,
and the sign-off command `signoff`, which judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A
run that ends `SIGNOFF OPEN` has every failure listed in signoff/pending.

```
make          # typical lock run of the whole transistor loop, and its plots
make test     # unit tests, then signoff run signoff/luazi_clock.toml
```

`make wire-double` repeats the sign-off with 0.30 fF on every local net.
`make dev-loop` runs the behavioural development loop, and `make dev-swap` the
development runs that move one block at a time from its behavioural stand-in
to transistors. Neither development deck gives a sign-off figure.

## 4. Contents

The repository is laid out as follows.

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level pll.sp |
| benches/ | sign-off bench commands (osc, loop) and the development decks |
| luazi/ | bench and measurement code in Python |
| tests/ | pytest unit tests of the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, logic plan and plots |
| scripts/ | plot generators |

## 5. Status

The whole loop of section 1 exists as first-cut transistors and locks at
tt, ss and ff from preset codes. The helper logic (doc/logic.rst), the model,
the spur and mismatch benches, the calibration bench, the bring-up code, the
flow and the planted faults are not built. signoff/pending lists each of them
and every specification row they leave open, and CI prints that list. The
design review of the plan and its cover are in doc/design_review.rst, and the
failures met during the design, with cause and fix, in doc/design_notes.rst.

CI (.ci/run) took 6405 s (107 minutes) in a clean clone with an empty HOME
on this 8-core machine, against an aim of 30 minutes and a limit of 120, and
an earlier CI run of the project, which failed on the ff waveform's repeated
time stamps (design notes, section 1.7), took 5217 s. The 1.0 µs lock runs set
it, above all the one at ff with its 2 ps step, which took about 95 of those
minutes, close to its 100-minute time-out. Making the ff run pass at 3 ps is open
(design notes, section 1.5).
