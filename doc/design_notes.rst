.. ----------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------

==================================
luazi-clock design notes
==================================

1. Loop
=======

The loop numbers were first settled on the behavioural deck
benches/dev_loop.sp (ideal blocks, development only, never a sign-off
figure). It was run by hand with S = 15 mV/ps, Kv = 2.8 GHz/V, gm = 6.6 uS,
tau/T = 0.47 and the filter of the architecture.

1.1 A 5 mV preset slips cycles
------------------------------

With C1 preset 5 mV high the behavioural loop slipped cycles for the whole
1 us and never locked. It locked from 3 mV and failed again from 4 mV.

Cause: the detector saturates once the sampled voltage reaches a rail, so the
largest error current is gm x 0.35 V during the pulse. Through R that holds at
most gm x 0.35 V x tau/T x R = 2.2 mV of error on C1. Beyond it the pump can't
hold the phase, and a beat note averages to almost no charge, so there is no
pull-in either. The plan's own preset tolerance of 5 mV lies outside this
range.

Fix: the loop bench no longer presets from the oscillator table alone. It
runs the whole deck open loop (SSEN low, C1 held) and moves C1 by the secant
rule until the ring is within 0.5 MHz of 6.0 GHz, which is about 0.15 mV.

1.2 Detector slope too steep for the pump's range
-------------------------------------------------

The first whole-deck runs (transistors, tt) showed an edge of 86 mV/ps at
OSC_S, because the isolation inverter has the ring's 128 fins and drives only
the 5 fF hold capacitor. The detector was then linear over only 2 ps, and the
gm that gives 10 MHz of bandwidth (about 0.9 uS) would hold only 0.3 mV of
error on C1.

A weaker isolation inverter was tried next, keeping the tap load with dummy
fins. With 1 to 3 fins the sampler's charge kicked OSC_S so hard that edges
went missing for a whole reference period, and 10 fins still gave 64 mV/ps.

Fix: a slope network inside the sampler, 2.4 kOhm into 8 fF, rounds the edge
to about 15 mV/ps at tt (18 mV/ps was measured with 2 kOhm). It follows R C,
so the slope moves with the passives, and the gain trim does not measure it.
Its spread over corners is left to the model bench.

1.3 Operating point does not converge
-------------------------------------

The whole deck's operating point failed in gmin and source stepping, with a
singular matrix at the internal drain of the sampler's shorted dummy and no
stable point for the ring.

Fix: the lock run starts with uic from C1, VCTRL and one ring tap, every other
node at 0 V. The bias starts from there within the first nanoseconds. The
reference is held so that the first sampling instant falls at 4 ns, after the
ring has settled and with PULSE low until then.

1.4 Lock run slower than planned
--------------------------------

The plan took 1.2 s of CPU per ns. The whole deck (about 250 devices with the
kit's flip-flop loads) takes about 2.5 s per ns at a 3 ps step, at four Newton
iterations a time point, almost all of it in the BSIM-CMG model's load. The
1.0 us lock run takes about 45 to 55 minutes at tt and ss, and well over an
hour at ff, where it needs a 2 ps step (section 1.5).

Fix: none yet. The benches run in parallel in CI, which takes about 80 to
100 minutes on 8 cores against the aim of 30. The first CI run stopped the ff
lock run at the bench's 60-minute limit, and the second at the runner's own
60-minute time-out. The lock run's time-out is now 100 minutes and the
bench's 110. In a `signoff sim signoff/luazi_clock.toml loop --corner ff` run
here, with a clean-clone CI run and short decks sharing the cores, the ff lock
run at 2 ps took 99 minutes of its 100: 511,955 time points at about 11.6 ms
each, against about 9.7 ms at tt. Every point sits at the maximum step, so
the run's length is set by the step and the device count, and the ff run
stays close to its time-out while the step is 2 ps.

1.5 Step failures with the FF models
------------------------------------

At ff (FF models at 0 C, and at 25 C) the whole deck stopped with 'timestep
too small' within the first few nanoseconds at a 3 ps step. The failure moved
in time with every change to the deck and followed no one block: it came back
with the pump, the kit driver, the flip-flop loads or the reference buffer
replaced, with the ring and the output buffer alone, with gear in place of
trap, and with a raised iteration limit, looser or tighter tolerances, KLU,
gmin, rshunt or trapezoidal damping. The same deck ran clean with the FF
models at 100 C and with the TT models at 0 C. At a 2 ps and a 1.5 ps step it
ran clean (20 ns each).

Fix: the loop bench tries 3 ps, then 2 ps, then 1.5 ps, and redoes the whole
corner (open-loop search and lock run) at the first step that passes, since the
simulated ring frequency moves with the step. The step used is printed as
step_ps. The cause inside the model was not found.

Further runs of 30 ns decks at ff (FF models, 0 C, 3 ps unless said) narrowed
it without finding the cause:

- A 2.5 ps step fails as well.
- Holding the step to 1.5 ps over the first 10 ns or 20 ns (a 1 mV source of
  its own with breakpoints every 1.5 ps) only moves the failure to about
  2 ns after the step may grow again, so it is not a start-up event.
- The ring alone, with every band switch off (its fastest band), fails the
  same way, with the TT models too, and with gear, KLU, a higher iteration
  limit, a tighter charge tolerance or a looser voltage tolerance. It runs
  clean at 2 ps, at 100 C, at band 5, with the three isolation inverters
  removed, or with every device at 32 fins in place of 128. Tying the off
  bank capacitors to ground does not help.
- The whole deck still fails with the isolation inverters cut to 32 or 64
  active fins (the rest as gate-load dummies), with the kit's reference
  driver replaced by an own inverter, and with the kit flip-flop loads also
  removed.

The failures are Newton failures that persist down to a step of 4e-24 s,
which points at a charge or Jacobian fault in the model at some bias rather
than at the step control. They stay under this note as open, and the lock run
at ff stays at 2 ps.

1.6 Block swaps
---------------

After the behavioural loop settled the numbers, the blocks were moved to
transistors one group at a time in benches/dev_swap.py (development deck, tt,
band 10, TRIM 1, 400 ns at a 3 ps step, C1 preset within 1 MHz of 6.0 GHz,
start 40 ps off). Stand-ins take their values from the transistor blocks: VBN
0.339 V, VBP 0.356 V, gm 4.16 uS at TRIM 1, Kv 4.43 GHz/V and a 71 mV/ps edge
at OSC_S. The table below gives each run's outcome. Step g is the whole
transistor loop, which the loop bench runs for 1.0 us.

.. list-table::
   :header-rows: 1

   * - Step
     - On transistors
     - Outcome
     - Settled offset (ps)
     - Largest error about it, last 50 cycles (ps)
   * - a
     - none
     - locked
     - -25.6
     - 2.52
   * - b
     - refbuf
     - locked
     - -25.5
     - 2.58
   * - c
     - refbuf, sampler
     - locked
     - -32.0
     - 3.01
   * - d
     - refbuf, sampler, pump, bias
     - locked
     - -33.3
     - 2.96
   * - e
     - as d, and filter
     - locked
     - -33.3
     - 2.97
   * - f
     - as e, and ring
     - locked
     - -35.8
     - 3.32
   * - g
     - every block
     - locked (loop bench, 1.0 us, CI's sign-off run)
     - -27.8
     - 0.05

No swap slipped a cycle, and every 32-cycle count was exact. The 400 ns runs
still drift by about 4 ps over their last 50 cycles, which is the R C1 tail.
The settled offset is where the slope network's output crosses VREF, about
2.4 kOhm x 13 fF after the OSC_S crossing. The transistor sampler adds 6.5 ps
of it (step c) and the pump's 7 mV offset most of the rest (step d).

Three failures were met on the way. The first mixed decks ran as slowly as
transistors, because the kit flip-flop loads and hard behavioural steps forced
8 Newton iterations a point. The flip-flops now sit only behind transistor
drivers, and behavioural steps are 10 mV tanh edges. An ideal switch straight
on OSC_S gave a 71 mV/ps detector, so the sampler stand-in keeps the slope
network. Swapping in the ring moved the C1 preset by 8.9 mV, because the
capacitor stand-ins for the prescaler and output buffer loaded the ring less
than the real blocks. A second open-loop run found the new preset.

1.7 Repeated time stamps in the ff lock waveform
-----------------------------------------------

The ff lock run of a CI run, and of a `signoff sim` run here, finished its
1.0 us at 2 ps and then gave no figures: the reader stopped at line 351,798 of
lock.dat with 'time 6.86048688e-07 does not increase'. At that falling edge
of the reference ngspice cut its step so hard that four points fell within
the eleven printed digits of one time.

Fix: the reader takes points that share one printed time as one instant and
keeps the last of them. Time that goes back still fails. A test writes three
points at one time and checks that the last stands. Measured again from that
run's waveform with the fixed reader, ff gives 0.211 ps of phase error, 30.8
ps of start error, no cycle error, 1.38 mW, 46.1% duty and a 1971 ps PULSE
(transistors). A clean-clone CI run with the fix printed the same figures and
ended SIGNOFF OPEN.

2. Blocks
=========

2.1 Pump input range at 0.665 V
-------------------------------

VS spans about 0.14 to 0.54 V, and no pair at normal fin density covered it.
An slvt NMOS pair at low density (Vgs near 0.15 V) with separate tails does.
At VS = VREF - 0.2 V the VS side cuts off gracefully and the tail current
returns through the degeneration resistor.

2.2 Pump compliance
-------------------

Even at l = 200 nm the output current moved 11% over VCTRL of 0.15 to
0.50 V. Switched lvt cascodes on the rvt-referenced bias fixed it to within
10% at ss (9.95% at VCTRL = 0.50 V, the edge of the budget).

2.3 Pump leakage
----------------

An slvt off switch at ss and 100 C leaks 6 to 14 nA a fin into VCTRL. Dump
cascodes now hold the steering node at its on-state level, so the off cascode
sees a negative Vgs and leaks about 0.1 nA.

2.4 Open block items
--------------------

These were measured on the block benches (transistors) and are not yet
mended:

- TRIM codes compress at the top, giving a range of 2.55 against 2.875. The
  gain trim measures the result, so the loop tolerates it.
- The hold ladder settles C1 with a time constant of about 115 ns at ss
  against 80 ns, because of three series transmission gates and the ladder's
  own resistance.
- FUP falls to 41 uA at ss with C1TOP at 0.50 V, because the rvt source runs
  out of headroom.

2.5 Reference path
------------------

The non-overlap guards of refbuf came out at 24 and 28 ps at ff. Upsizing the
second delay inverter made them shorter, because it drives the NOR faster.
Small capacitors on the first delay node fixed them (30 ps at ff). SCKB led SCK
by 3.7 ps through a 2-fin pass gate, and by 2.2 ps at most through a 1-fin
gate. The output receiver of 56 fins a side measured 6.1 fF and was cut to 46.

2.6 Band plan from the measured spread
--------------------------------------

The ring's spread was measured first on the osc bench (transistors, every
band at VCTRL of 0.15, 0.325 and 0.50 V, each corner at 0 and 100 C, one
`signoff sim` run a corner) and the bank was set from it. The table gives the
result.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Slowest band, low end (GHz)
     - Fastest band, high end (GHz)
     - Least overlap in 5 to 7 GHz (% of step)
   * - tt, 0 C
     - 2.98
     - 10.62
     - 123.7
   * - tt, 100 C
     - 2.71
     - 10.17
     - 105.9
   * - ss, 0 C
     - 2.11
     - 7.91
     - 80.3
   * - ss, 100 C
     - 1.91
     - 7.65
     - 74.8
   * - ff, 0 C
     - 4.08
     - 13.68
     - 192.5
   * - ff, 100 C
     - 3.71
     - 12.99
     - 137.4

The fastest band loses 25% from tt to ss at 100 C, and the slowest band gains
37% from tt to ff at 0 C. The plan's 3.8 to 9.5 GHz at tt would have missed
7.0 GHz at ss, so the bank spans 2.7 to 10.6 GHz at tt instead. That leaves 9%
above 7.0 GHz at ss and 18% below 5.0 GHz at ff. The prescaler divided by 8 in
every band, up to 13.7 GHz at ff and 0 C. It was not run alone at 16 GHz.

2.7 Ring and prescaler
----------------------

With an rvt VCTRL device the tuning was nearly flat below 0.3 V (4% from 0.15
to 0.325 V against 30% above). An slvt device made it close to linear.

With the bank switches on the ground side, the off capacitor's plate floated
and was pumped to -0.65 V, and runs stopped with 'timestep too small'. The
switches now sit in series on the tap side. That made each capacitor about
68% as effective, so the unit went from 6.75 to 11 fF.

From a zero start the prescaler runs two short periods before it settles,
which flagged bands 2 and 8 at ss and 100 C as miscounts. The bench now treats
the first PRE edge after the ring settles as start-up and checks four full
periods after it.

The ring's taps run high for 43% of a cycle, because VCTRL starves only the
pull-down, and CLKOUT came out at 42.7% at tt. The output buffer's first
stage is now 1:4 (P:N), which trips low and rises slowly. In lock (loop
bench, CI's sign-off runs at tt and ss, and the ff run of section 1.7) CLKOUT
is at 49.7% at tt, 54.5% at ss and 46.1% at ff. The fix follows the P:N
ratio of the corner, so ss and ff sit within 0.5 and 1.1 points of the
specification's 45 to 55% and the duty stays open as a margin item: a
correction loop on the buffer, or a ring that starves both edges, would hold
it to the middle.

2.8 Kit cells in scratch benches
--------------------------------

The kit's cell netlists use M devices, which ngspice does not bind to the
OSDI model. The sign-off tool renames them. Scratch benches need a copy with
the devices renamed to N and W removed.

2.9 Output duty correction
--------------------------

The output buffer now holds the duty cycle at the stub's end with a slow
loop, which replaces the 1:4 first stage of section 2.7. The ring still
starves only its pull-down and is unchanged.

The first stage has fixed legs of 1 P and 2 N fins and trimmed legs of 8
fins a side. The trimmed legs' slvt header and footer share one gate, VADJ,
so that a rising VADJ strengthens the pull-down and weakens the pull-up
together and raises the duty at CLKOUT. The fixed legs keep N1 switching at
either end of VADJ's range, and a 4 fF capacitor on N1 makes the trimmed
delays a useful part of the period. The taper, the stub and the receiver are
as before. CLKOUT is averaged by an RC and compared with VDD/2 by a
five-transistor integrator, whose output is VADJ. The table below gives the
loop's parts. Resistors scale with rscale and capacitors with cscale.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Reason
   * - Average (RAVG, CAVG)
     - 40 kOhm, 20 fF
     - 0.8 ns, fast enough for a short settling, 0.4 to 3.6 mV of ripple left on VADJ
   * - Reference (RREFH, RREFL, CREF)
     - 2 x 200 kOhm, 5 fF
     - the ratio holds over the passive corners
   * - Input pair (NI1, NI2)
     - slvt, 16 fins, l = 100 nm
     - about 4 mV of offset a sigma, works at VDD/2 and 0.665 V
   * - Mirror (NL1, NL2)
     - rvt, 8 fins, l = 100 nm
     - gain that holds AVG within 3 mV of REF
   * - Tail (NT)
     - rvt, 1 fin, l = 100 nm, gate on VDD
     - no bias line reaches the buffer
   * - Integrating capacitor (CADJ)
     - 80 fF to VSS
     - settles in about 8 ns from VDD/2

CADJ returns only to VSS, so that an .ic on VADJ (xobuf.vadj in the duty
bench, xpll.xoutbuf.vadj in the loop deck) is its start value. The lock run
sets none, so VADJ starts there from 0 V. In scratch runs of the duty bench's
deck (transistors, 24 ns) the duty came within 0.3 points of its settled
value after 12 ns at tt and 6.0 GHz from 0 V, after 8 ns at ff and 5.0 GHz
from 0 V, and after 14 ns at ss and 7.0 GHz from VDD.

The duty bench (benches/duty.py) runs the ring open loop with its real
loads (sampler, prescaler and its flip-flop) and the output buffer with its
stub, at the band and VCTRL that give 5.0, 6.0 and 7.0 GHz at the corner.
A table holds a start point for each, one 3 ns run checks the frequency, and
VCTRL is corrected from the tuning gain until it is within 1.5%. The duty
run then starts VADJ at VDD/2 and runs 20 ns. The duty is the mean over the
last 4 ns, and the run fails if it moved by more than 0.3 points from the
4 ns before, if VADJ ends within 50 mV of a rail, or if the ring left the
1.5% band. A corner that stops with 'timestep too small' is redone at the
next smaller step (2.5, 2.0 then 1.5 ps). The table below gives the figures
of `signoff sim signoff/luazi_clock.toml duty --corner tt,ss,ff -j 1` and of
the same bench at ss with `-D wire=double` (transistors).

.. list-table::
   :header-rows: 1

   * - Corner
     - 5.0 GHz (%)
     - 6.0 GHz (%)
     - 7.0 GHz (%)
     - Worst (%)
     - VADJ at 5, 6, 7 GHz (V)
     - CPU (s)
   * - tt
     - 50.14
     - 50.26
     - 50.38
     - 50.38
     - 0.379, 0.359, 0.343
     - 146
   * - ss
     - 50.64
     - 50.87
     - 51.10
     - 51.10
     - 0.329, 0.310, 0.295
     - 161
   * - ff
     - 49.86
     - 49.98
     - 50.08
     - 49.86
     - 0.443, 0.420, 0.401
     - 162
   * - ss, doubled wire load
     - 50.66
     - 50.88
     - 51.11
     - 51.11
     - 0.328, 0.309, 0.294
     - 103

The ff corner ran at 2 ps after its first 2.5 ps run stopped (section 1.5).
The doubled wire load moved no figure by more than 0.02 points, against the
design review's estimate of at least 1.1 points for the old stage. The rest from 50% is the integrator's
finite gain and the difference between the waveform's mean and its
mid-swing crossings, which grows with frequency as the edges take a larger
part of the period.

Mismatch was run by hand with `benches/duty.py --seed N --ghz F` in the run
folders of the ss and ff corners. It puts a seeded delvtrand on every device
of the output buffer at 12 mV over the root of its fin count. Ten seeds at ss
and 7.0 GHz gave 50.32 to 52.15% (seed 9 the highest), and six seeds at ff
and 5.0 GHz gave 49.30 to 50.22% (transistors). As a check of the mechanism,
20 mV on NI2 alone moved the duty at ss and 7.0 GHz from 51.10 to 48.20%,
which is the 3.0 points that 20 mV makes of 0.665 V.

The trimmed stage costs edge rate and a little power. At tt and 6.0 GHz
(scratch run with a second copy of the buffer on its own supply,
transistors) N1 rises in 44 ps and falls in 23 ps (10 to 90%), against 25
and 6 ps with the 1:4 stage, and the buffer draws 191 uA against 159 uA. The buffer's own noise has not been estimated. In lock at
6.0 GHz (`signoff sim signoff/luazi_clock.toml loop --corner tt`, transistors)
CLKOUT is at 50.26% against 49.7% with the 1:4 stage, and the PLL draws
0.952 mW against 0.93 mW. The lock runs at ss and ff were not run with this
buffer.

Failures met on the way, each from scratch runs of the same deck
(transistors):

- A starved stage with only the trimmed legs (rvt, 4 fins) was far too
  steep. At tt and 6.1 GHz it gave 31.9% at VADJ = 0.35 V, and N1 stuck
  at a rail at 0.30 and 0.40 V. Fix: fixed legs in parallel and slvt header and
  footer, so that the strength ratio stays bounded.
- Fixed legs with no added load on N1 moved the duty only from 39.4 to
  44.8% over VADJ of 0.1 to 0.6 V at tt, because the sharp OSC_O edges left
  the delays small. Fix: 4 fF on N1.
- Balanced fixed legs (2 and 2 fins) with 6-fin trimmed legs and 2 fF
  reached only 46.8% at the top
  of VADJ's range at ff and 6.2 GHz. Fix: fixed legs of 1 P and 2 N fins,
  8-fin trimmed legs and 4 fF, which span about 31 to 63% at ff and 5.5 GHz.
- The first loop had 80 fF from VADJ to each rail, so that a cold start
  would sit at VDD/2, 100 kOhm and 20 fF in the average and 20 fF on REF.
  With uic ngspice starts VDD at 0 V, so VDD's first step lifted a preset
  VADJ of 0.35 V to 0.69 V. REF took 8 ns to rise, and the duty swung from
  42.9 to 51.6% and settled only after 22 ns. Fix: CADJ to VSS alone,
  40 kOhm and 5 fF, which settle in 8 ns from the preset.
- The FF models stopped the first 2.5 ps run at ff with 'timestep too
  small', as in section 1.5. Fix: the bench redoes the corner at 2 ps.
