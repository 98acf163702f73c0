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

RESULTS_TABLE

## 3. Set-up

The project needs ngspice 45, Python 3 with the packages in requirements.txt,
and the sign-off command `signoff`, which judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A
run that ends `SIGNOFF OPEN` has every failure listed in signoff/pending.

```
make          # typical lock run of the whole transistor loop, and its plots
make test     # unit tests, then signoff run signoff/luazi_clock.toml
```

`make wire-double` repeats the sign-off with 0.30 fF on every local net and
`make dev-loop` runs the behavioural development loop.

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

STATUS_TEXT
