.. ----------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------

==================================
luazi-clock design notes
==================================

1. Loop
=======

The loop numbers were first settled by hand on a behavioural deck of ideal
blocks (commit 1ba470c, development only, never a sign-off figure, removed
since), with S = 15 mV/ps, Kv = 2.8 GHz/V, gm = 6.6 uS, tau/T = 0.47 and the
filter of the architecture.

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

The benches ran in parallel in CI, which took about 80 to 100 minutes on 8
cores against the aim of 30. The first CI run stopped the ff lock run at the
bench's 60-minute limit, and the second at the runner's own 60-minute
time-out. The lock run's time-out was then raised to 100 minutes and the
bench's to 110. In a `signoff sim signoff/luazi_clock.toml loop --corner ff`
run here, with a clean-clone CI run and short decks sharing the cores, the ff
lock run at 2 ps took 99 minutes of its 100: 511,955 time points at about
11.6 ms each, against about 9.7 ms at tt.

Cause: every point sits at the maximum step, so the run's length is set by
the step and the device count, and the kit's flip-flop loads add devices to
every point.

Fix: the lock run was cut from 1.0 us to 450 ns, the flip-flop clock loads
gave way to the root buffer, and ff runs a settling run and a tenfold run in
place of the lock run (sections 6.1, 6.3, 6.6 and 6.7). Every lock run now
takes under 30 minutes on one core (section 6.18).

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
transistors one group at a time in a development deck of commit 6fcdd47
(removed since, tt, band 10, TRIM 1, 400 ns at a 3 ps step, C1 preset within
1 MHz of 6.0 GHz, start 40 ps off). Its stand-ins took their values from the
transistor blocks: VBN 0.339 V, VBP 0.356 V, gm 4.16 uS at TRIM 1,
Kv 4.43 GHz/V and a 71 mV/ps edge at OSC_S. The table below gives each run's outcome. Step g is the whole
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
8 Newton iterations a point. The flip-flops were then put only behind
transistor drivers, and the behavioural steps became 10 mV tanh edges. An
ideal switch straight on OSC_S gave a 71 mV/ps detector, so the sampler
stand-in kept the slope network. Swapping in the ring moved the C1 preset by 8.9 mV, because the
capacitor stand-ins for the prescaler and output buffer loaded the ring less
than the real blocks. A second open-loop run found the new preset.

1.7 Repeated time stamps in the ff lock waveform
------------------------------------------------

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

These were measured on the block benches (transistors) and are not
mended in the circuit. The model's block fits measure both (section 5.1),
so the calibrate cases run with them.

- The hold ladder settles C1 with a time constant of about 115 ns at ss
  against 80 ns, because of three series transmission gates and the ladder's
  own resistance.
- FUP falls to 41 uA at ss with C1TOP at 0.50 V, because the rvt source runs
  out of headroom.

The TRIM codes also compressed at the top, giving a range of 2.55 against
2.875. Section 2.12 gives the cause and the fix.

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
stage was then made 1:4 (P:N), which trips low and rises slowly. In lock
(loop bench, CI's sign-off runs at tt and ss, and the ff run of section 1.7)
CLKOUT was at 49.7% at tt, 54.5% at ss and 46.1% at ff. That fix follows
the P:N ratio of the corner, so ss and ff sat within 0.5 and 1.1 points of the
specification's 45 to 55%. The correction loop of section 2.9 replaced it
and holds the duty near the middle.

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
0.952 mW against 0.93 mW. The lock runs at ss and ff with this buffer came
later (section 6.6).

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

2.10 Pump pulse and gain trim
-----------------------------

After trim the loop gain in seconds of timing error is S gm (tau/T) Z(s)
(Kv/f0)/s with half a reference period of delay, and each factor is now held
by its own means. The sampled slope S goes as 1/(R C) of the slope network,
so PULSE is timed by an RC of the same kinds. At the start of the hold phase
a 4-fin switch charges CT (20 fF, scaled by cscale) through RT (86 kOhm,
scaled by rscale), and PULSE ends when CT reaches the trip of an inverter
that replicates the pump's VREF inverter. The width is then RT CT
ln(VDD/(VDD - Vtrip)) plus a few gate delays, which does not depend on the
supply, while S at the lock level goes as (VDD - VREF)/(R C). Because the
timer trips at the replica's level and S is read at the same level, S x tau
depends on that level only through x ln(1/x) with x = 1 - Vtrip/VDD near 0.5.
A 10 mV shift of the trip then moves S x tau by about 1%, where it would move
a width timed alone by 4%. PULSE still starts one guard after SCK falls, and
the half period still ends it if the timer has not, so the non-overlap with
SCK is kept at every corner.

The gain trim divides Delta by the count at VM, so (8 + TRIM) Kv/f0 is held
at G/(VH - VM). The ladder step VH - VM and S both follow VDD, so the supply
cancels in the trimmed product. RDEG was 98 kOhm and GAIN_TARGET 61
(G = 0.953), which put tt at TRIM 7 (c* = 7.43) and 9.8 MHz at N = 24. The
pair's own 2/gm (about 85 kOhm) was close to RDEG, and gm_u R still holds
because the pair runs in weak inversion on the beta multiplier's current,
which tracks 1/R. At tt the pump's gm stayed above half its peak over 266 mV
of VS, which is plus or minus 15 ps of timing error at the measured slope.
The trim rule in Python is luazi/trim.py, with a Delta floor of 16 counts.
RT has since gone to 75 kOhm, RDEG to 144 kOhm and GAIN_TARGET to 50
(sections 2.12 to 2.14).

The figures below come from the pulse deck, a development deck of commit
4fe3ce5 that printed no sign-off figure. It was removed later, since the
model bench prints S x tau and the timer margin at every corner (sections
2.14 and 5.15). The pulse deck ran the whole PLL open loop with the pump
disabled and C1 preset, REF from a kit inverter fed by a 30 ps edge source,
at a 3 ps step and 2 ps with the FF models (transistors). S is the slope of VS through the
pump's DC balance level during the track phase, which is where the locked
loop holds the sample. The crossings are the SS models with R -20% and
C -10% (ss-x) and the FF models with R +20% and C +10% (ff-x). The runs
away from tt were made with RDEG at 58 kOhm, which moves the balance level by
about 1 mV and S at tt by 0.3%. Their gm and ladder taps were redone at
98 kOhm.

.. list-table::
   :header-rows: 1

   * - Corner
     - S (mV/ps)
     - PULSE (ps)
     - S x tau (mV)
     - VH - VM (mV)
     - S x tau referred to 88.1 mV (mV, % from tt)
     - Timer ahead of the half period (ps)
   * - tt
     - 8.88
     - 1351
     - 11995
     - 88.1
     - 11995 (0.0)
     - 604
   * - ss
     - 5.88
     - 1838
     - 10802
     - 80.7
     - 11792 (-1.7)
     - 98
   * - ff
     - 12.85
     - 955
     - 12272
     - 93.2
     - 11600 (-3.3)
     - 1012
   * - ss-x
     - 9.36
     - 1065
     - 9972
     - 72.7
     - 12089 (+0.8)
     - 873
   * - ff-x
     - 7.59
     - 1679
     - 12744
     - 98.7
     - 11372 (-5.2)
     - 288

With RDEG at 98 kOhm, gm_u R (from code 0) is 1.346e-3 at tt and 1.349e-3,
1.361e-3, 1.352e-3 and 1.361e-3 at ss, ff, ss-x and ff-x, so it holds within
1.1%. At code 7 the top slices compress more at ss, and gm R there is 2.6%
(ss) and 3.1% (ss-x) under tt. PULSE started 31 to 61 ps after SCK fell at
every corner, and the timer ended it at least 98 ps (ss) before the half
period would. Each run took 1 to 2.6 minutes of CPU, most of it in the
16 ns transient.

S x tau alone falls by 9.9% at ss and by 16.9% at ss-x. At ss about half of
it is the supply, as intended. The rest, and the spread between the passive
extremes of one process, comes from the transistor parts of the slope
network (the isolation inverter, the switch and the loads on VS), which do
not scale with the passives, so S follows R C with an exponent near 0.8
while the timer follows it almost fully. The ladder's step moves with rscale
in the same sense, because its switches are in series with the resistors,
so S x tau referred to the ladder step stays within -5.2% to +0.8% of tt.
That referred figure is what the trimmed loop gain sees. A timer that made
S x tau alone flat over the passives would move the trimmed gain by the
ladder's 11% instead, so the timer must follow any later change of the
ladder's switches.

The counts, codes and bandwidths below are a continuous-time calculation of
the loop from transistor figures: S, tau and gm at the code from the pulse
deck, R, C1 and C2 scaled to the corner, and Kv/f0 from runs of the osc deck
at the lock point (the pulse deck's gain command, 9.6 minutes of CPU at tt
and 5.2 at ss over fewer bands). The counts are those of the ladder's own
taps, and the bandwidth is the -3 dB point of L/(1 + L).

.. list-table::
   :header-rows: 1

   * - Corner
     - N
     - Band
     - c_M
     - c_H
     - TRIM (c*)
     - Kv/f0 at lock (/V)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Loop gain from tt, N = 24 (%)
   * - tt
     - 20
     - 7
     - 630
     - 670
     - 7 (7.01)
     - 0.715
     - 9.4
     - 0.83
     - -3.6
   * - tt
     - 24
     - 10
     - 793
     - 842
     - 7 (7.43)
     - 0.741
     - 9.8
     - 0.80
     - +0.0
   * - tt
     - 28
     - 11
     - 864
     - 916
     - 8 (7.84)
     - 0.652
     - 9.0
     - 0.85
     - -7.3
   * - ss
     - 20
     - 11
     - 623
     - 660
     - 8 (8.05)
     - 0.734
     - 9.0
     - 0.69
     - -9.1
   * - ss
     - 24
     - 13
     - 755
     - 794
     - 10 (10.45)
     - 0.663
     - 8.9
     - 0.70
     - -10.0
   * - ss
     - 28
     - 15
     - 906
     - 944
     - 15 (14.72)
     - 0.549
     - 8.7
     - 0.71
     - -11.7


At tt the loop gain stays within -7.3% to 0% of N = 24 over N = 20 to 28,
which is the curvature of the tuning between the trim levels and the lock
point. At ss it sits 9% to 12% low, mostly because the top slices of the
pump compress more there, and every bandwidth lies in 8.7 to 9.8 MHz. At ss
and N = 28 c* reaches 14.72, within 0.8 of the trim's upper bound. The
gain-trim runs at ff and the crossings were not made. From the pulse deck's
figures alone, S x tau referred to the ladder step times gm R at code 7
puts the loop gain at -1.7% (ff), -2.3% (ss-x) and -3.2% (ff-x) from tt,
before the curvature and quantisation terms.

The loop bench at tt (`signoff sim signoff/luazi_clock.toml loop --corner
tt`, transistors) counted c_M = 793 and c_H = 842 at the taps of 0.3404 and
0.4285 V in band 10, preset TRIM 7 by the rule, and found C1's preset at
0.2978 V. Its 1.0 us lock run kept lock_typical met, with 0.074 ps of phase
error about a settled phase of -28.1 ps over the last 50 cycles, 37.1 ps of start error, no cycle
error, 0.93 mW, 49.6% duty at the stub's end and a PULSE of 1352 ps. The run
took 86 minutes of CPU on a shared machine.

Four failures were met on the way.

- With RT at 100 kOhm the first width was 1552 ps at tt. The slow ramp on
  CT (about 0.2 mV/ps at the trip) leaves the one-fin inverter behind, so
  PULSE ends when CT reads 0.362 V where the replica's static trip is
  0.348 V. RT was cut to 86 kOhm. The lag scales with the ramp time, so it
  follows R C as the rest of the width does.
- The slope first read at the pump's VREF node came out low. The deck started
  from uic and VREF settles through 50 kOhm and 50 fF, so it was still 25 mV
  low during the run. The level was then taken at the pump's DC balance
  point at the trim code, which the same deck found in its gm sweep.
- The slope at tt was 8.9 mV/ps, not the 15 mV/ps read earlier from the
  settled offsets, and Kv/f0 at the lock point was 0.74 /V. A first choice
  of RDEG 58 kOhm and GAIN_TARGET 53 was made with Kv/f0 and the counts
  taken from the osc bench's tuning table by a quadratic through its three
  points per band. That fit gave Kv/f0 0.54 /V and Delta 42 counts at tt,
  where runs at the lock point and at VH give 0.74 /V and 49 counts, so the
  loop bench set TRIM 5 and the loop would have run near 11.5 MHz. The
  pulse deck then measured the counts at the ladder's own taps and Kv/f0 at
  the lock point (its gain command), and the loop bench counts at the taps
  as the gain trim does.
- The gm sweep at tt stopped on singular-matrix warnings at the idle helper
  switches and the steering gate drivers. C1TOP then shared the VCTRL
  source, and the remaining warnings, which dynamic gmin stepping clears,
  were accepted only when every sweep completed and no other fault was
  logged.

2.11 Loop gain from the model's own fit
---------------------------------------

The model bench measures the detector's charge per reference cycle against
the timing offset directly, with the pulse's edges and the pump's settling in
it. With RDEG at 98 kOhm its charge slope at TRIM 8 was 0.099 fC/ps at tt, 22%
under S gm tau from the pulse deck, and the loop came out at 7.2 to 7.5 MHz at
tt, 7.2 to 8.2 MHz at ss and 6.5 to 6.6 MHz at ff, with 1.37 dB of peaking at
ff (model bench, `signoff sim signoff/luazi_clock.toml model --corner
tt,ss,ff`, block fits on transistors). The spread over corners and N was only
1.25 to 1, so the loop gain was held and only its level was low.

RDEG at 55 kOhm raised the charge slope at ff by 13% alone, because 2/gm_pair
of the weak-inversion pair is most of the degeneration, and the pump's DC deck
of the model bench then stopped on a singular matrix at tt and ss (section
2.13 gives what was found of that warning). The value was returned to
98 kOhm. The pump's diodes went from 16 to 11 fins instead, so
the output slices copy the pair at 16/11 and the loop gain rises by 1.45 with
the bias and the trim codes unchanged. The same bench then gave the figures
below (model, block fits on transistors).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth at N = 20, 24, 28 (MHz)
     - TRIM at N = 20, 24, 28
     - Worst peaking (dB)
   * - tt
     - 10.4, 10.6, 10.2
     - 7, 8, 8
     - 0.79
   * - ss
     - 11.0, 10.3, 8.7
     - 8, 10, 15
     - 0.71
   * - ff
     - 9.2, 9.0, 9.6
     - 8, 8, 9
     - 1.09

2.12 Trim range and slice weights
---------------------------------

The calibrate bench at ss with R nominal (C +10%) failed N = 28 with
c* = 15.99, and with R -20% failed N = 27 and 28 with c* = 17.37, each with
FAIL reason 2, at GAIN_TARGET 61 (design review, finding 16). The top codes
also delivered less than their weight. The pump's DC gm at TRIM 15 over that
at TRIM 0, whose nominal ratio is 2.875, is given below. The first column
comes from the model bench's pump deck at VM on the circuits of e8940f2, run
outside sign-off at each case's models, temperature, supply and passives, and
the second from the model bench runs of the last table of section 2.13 on the present circuits
(transistors).

.. list-table::
   :header-rows: 1

   * - Case
     - One-fin cascodes, e8940f2
     - Twelve-fin cascodes, present pump
   * - tt
     - 2.30
     - 2.72
   * - ss
     - 2.00
     - 2.66
   * - ff
     - 2.38
     - 2.74
   * - ss at 0 C
     - 2.40
     - 2.74
   * - ff at 100 C and 0.665 V
     - 2.00
     - 2.66
   * - ss with R -20% and C -10%
     - 1.86
     - 2.62
   * - ff with R +20% and C +10%
     - 2.47
     - 2.76

The output slices share one cascode on each side, and those were one fin
wide. From code 0 to 15 their current rises from 8 to 23 units, so their Vgs
grew by about n Vt ln(23/8), 50 mV at ss. At code 15 and ss this put PSUM at
0.600 V and NSUM at 0.067 V (pump DC deck, operating point), which leaves the
slices about 65 mV of drain voltage, 2 Vt at 100 C, so each added slice
copied less than the one before. The slices' own switches drop 5 to 8 mV,
and doubling them moved the top code by under 1%, so they stay one fin.

Fix: the two output cascodes and the two dump cascodes are 12 fins. In the
pump DC deck at ss alone the ratio was 2.51 with 2 fins, 2.64 with 3, 2.69
with 4 and 2.74 with 6, and 12 fins keep the density of 4 with the tripled
tail current of section 2.13. With 4 fins the ratio at ss and VCTRL = 0.50 V
went from 1.91 to 2.67, so the compliance gained as well. An off slice's
drain is now held at its rail by a one-fin keeper, and each idle helper
source's drain likewise.

GAIN_TARGET is now 50 (G = 0.781) and gm_u was raised with it (section
2.13), so the 4-bit registers and ports are unchanged. The bandwidth at tt
went from 10.84 to 11.16 MHz to 8.98 to 9.56 MHz, nearer the middle of the
specification's window. c* + 8 scales by 50/61. The calibrate and
model benches print the least headroom over N = 20 to 28, in codes from c* to
the nearer end of -0.5 to 15.5, from the fit's counts (trim_headroom_codes,
with the N and c* beside it). The logic's own counts in the calibrate cases
are printed with each case. The table below gives both, from the runs named
in it (model with the logic, block fits on the present circuits).

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - Least headroom, fit (codes, N, c*)
     - Largest c* of the logic (N, c_M, Delta)
     - Calibrate cases failed
   * - tt
     - model bench
     - 4.79 (20, 4.29)
     - not run
     - not run
   * - ss
     - model bench
     - 4.87 (28, 10.63)
     - not run
     - not run
   * - ff
     - model bench
     - 5.42 (20, 4.92)
     - not run
     - not run
   * - ss, R nominal, C +10%
     - calibrate bench, ``--corner ss --at rscale=1.0``
     - 4.39 (28, 11.11)
     - 11.66 (28, 906, 36)
     - 0 of 17, cold start 5.86 us
   * - ss, R -20%, C +10%
     - calibrate bench, ``--corner ss --at rscale=0.8``
     - 3.32 (28, 12.18)
     - 12.80 (27 and 28, 905, 34)
     - 0 of 17, cold start 5.95 us
   * - ss, R -20%, C -10%
     - model bench
     - 5.24 (27, 10.26)
     - not run
     - not run
   * - ss at 0 C
     - model bench
     - 4.00 (20, 3.50)
     - not run
     - not run
   * - ff at 100 C and 0.665 V
     - model bench
     - 7.23 (20, 6.73)
     - not run
     - not run
   * - ff, R +20%, C +10%
     - model bench
     - 4.40 (20, 3.90)
     - not run
     - not run

The fit's c* lies about 0.6 code under the logic's at ss, because the fit
interpolates each band's VH point from the shape band while the logic counts
the ring itself. Both leave at least 2.7 codes at each end.

2.13 Charge slope over corners
------------------------------

The model bench's detector run gives the pump's charge per reference cycle
against the timing offset, and its slope at the zero-charge offset times R,
referred to the tt ladder step of 88.1 mV, is what the trimmed loop gain
sees. At e8940f2 it fell by 21% from tt to ff while S x tau referred moved
by 5.5%, and the charge slope fell short of S gm tau by 3% at ss and by 28%
at ff. The figures below come from the model bench's own block decks (ladder
taps, pump DC sweep, detector sweep at TRIM 8), run outside sign-off at each
case's models, temperature, supply and passives (transistors). The loss is
1 - (charge slope)/(S gm tau), with gm from the DC sweep.

.. list-table::
   :header-rows: 1

   * - Case
     - S (mV/ps)
     - Loss (%)
     - Charge slope x R referred (mV, % from tt)
   * - tt
     - 8.96
     - 10.4
     - 284.1 (0.0)
   * - ss
     - 5.95
     - 3.1
     - 278.9 (-1.8)
   * - ff
     - 12.67
     - 27.9
     - 223.3 (-21.4)
   * - ss at 0 C
     - 5.86
     - 4.9
     - 286.3 (+0.8)
   * - ff at 100 C and 0.665 V
     - 11.46
     - 17.2
     - 248.1 (-12.7)
   * - ss with R -20% and C -10%
     - 9.50
     - 10.8
     - 255.3 (-10.1)
   * - ff with R +20% and C +10%
     - 7.64
     - 12.1
     - 275.4 (-3.1)

The loss follows S, not the pulse width, so it is not a fixed time. The
detector deck of attempt 1 below (four-fin cascodes, otherwise e8940f2) at
ff, rerun with the pump's inner nodes saved, showed two parts. The pump's
current reached 56% of its final value 80 ps after SCK fell, 80% at 150 ps
and 98% at 300 ps, because the diodes ran on 0.8 uA and the P side's diode
node carried 34 fins of 60 nm gates. That cost about 60 ps, 7% of ff's 925
ps pulse. The larger part was the pump's linear range. With 0.8 uA tails and
98 kOhm the charge saturated beyond about 80 mV of VS from VREF, while the
detector's slope is fitted over 12 ps either side of the zero, which is 152
mV at ff's slope and 72 mV at ss's. The fitted slope therefore took in the
saturation at ff and not at ss.

Fix: the tails are three fins (about 2.4 uA each at tt), RDEG is 144 kOhm
and the diodes 13 fins. The linear range, about I_tail (RDEG + 2/gm_pair),
is estimated three times wider, and the diodes run on three times the
current. gm_u R, from the model bench's fit of gm over the codes, stays
within -0.4% to +3.4% of tt at the seven cases of the last table below. RT went to 75 kOhm for section 2.14. The attempts are given below,
from the same block decks, as charge slope x R referred in mV and in % from
tt of the same attempt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss
     - ff
     - ss at 0 C
     - ff at 100 C, 0.665 V
     - ss, R -20%, C -10%
     - ff, R +20%, C +10%
   * - 1. cascodes 4 fins
     - 330.7
     - not run
     - 255.6 (-22.7)
     - not run
     - not run
     - not run
     - not run
   * - 2. tails 2 fins, cascodes 8, RT 75 kOhm
     - 403.8
     - not run
     - 356.4 (-11.7)
     - not run
     - not run
     - not run
     - not run
   * - 3. as 2 with RDEG 130 kOhm
     - 335.4
     - 347.6 (+3.6)
     - 305.6 (-8.9)
     - not run
     - stopped
     - 351.4 (+4.8)
     - 315.3 (-6.0)
   * - 4. tails 3 fins, cascodes 12, RDEG 144 kOhm
     - 344.7
     - stopped
     - 328.3 (-4.8)
     - 342.6 (-0.6)
     - 375.9 (+9.1)
     - 379.0 (+10.0)
     - 323.0 (-6.3)
   * - 5. as 4 with cascodes 24, RDEG 160 kOhm
     - 326.6
     - stopped
     - 309.7 (-5.2)
     - not run
     - 364.8 (+11.7)
     - 371.8 (+13.8)
     - not run
   * - 6. present circuit with input pair 12 fins
     - 294.8
     - not run
     - 279.1 (-5.3)
     - not run
     - 316.1 (+7.2)
     - 319.5 (+8.4)
     - not run
   * - 7. present circuit with input pair 24 fins
     - 289.2
     - not run
     - 271.7 (-6.0)
     - not run
     - not run
     - 276.7 (-4.3)
     - not run

A "stopped" case is a pump DC deck that ngspice ended with a singular-matrix
warning inside its gmin stepping, which the bench reads as a failure. The
warning came and went with a 2% change of RDEG. Every operating point of
these decks goes through gmin stepping because of the bias (a deck of the
bias alone does too), so the present circuit's pump DC deck was run clean at
all seven cases before the sign-off runs below.

The loss of attempt 4 was under 1% at tt, ss at 0 C and ff. What remains is
the supply. At 0.665 V the charge slope exceeds S gm tau by about 5%, and
the ladder step falls faster than the supply (81.0 mV at ff, 100 C and
0.665 V against 93.2 mV at ff, 0.735 V), so the referred product goes about
as VDD^-1.3 over the corners. Attempt 5 shows that a larger RDEG moves the
0.665 V cases less than the others, because the three-fin tails' output
conductance then shares the degeneration. The present circuit is attempt 4
with 13-fin diodes, which scales the level by 11/13. Its figures from the
model bench are given in the table below (``signoff sim
signoff/luazi_clock.toml model`` with the corner and crossing named, circuits
of f14ed25, model with block fits on transistors, N = 20, 24 and 28).

.. list-table::
   :header-rows: 1

   * - Case
     - Charge slope x R referred (mV, % from tt)
     - Timer margin (ps)
     - Bandwidth, least to greatest (MHz)
     - Worst peaking (dB)
     - CPU (min)
   * - tt
     - 297.0 (0.0)
     - 765
     - 8.98 to 9.56
     - 0.85
     - 7.4
   * - ss
     - 311.1 (+4.7)
     - 316
     - 9.76 to 10.15
     - 0.66
     - 4.3
   * - ff
     - 282.0 (-5.0)
     - 1125
     - 8.88 to 9.08
     - 1.10
     - 7.3
   * - ss at 0 C (``--corner ss --at temp=0``)
     - 294.7 (-0.8)
     - 306
     - 8.02 to 9.47
     - 0.74
     - 3.7
   * - ff at 100 C and 0.665 V (``--corner ff --at temp=100 --at vdd=0.665``)
     - 326.3 (+9.9)
     - 1083
     - 10.25 to 10.44
     - 1.01
     - 3.9
   * - ss with R -20% and C -10% (``--corner ss``, the row's own crossing)
     - 331.8 (+11.7)
     - 996
     - 9.89 to 10.90
     - 1.03
     - 4.5
   * - ff with R +20% and C +10% (``--corner ff --at rscale=1.2 --at cscale=1.1``)
     - 276.7 (-6.8)
     - 491
     - 8.92 to 9.04
     - 0.70
     - 5.8

The loop bench at tt on the same circuits (``signoff sim
signoff/luazi_clock.toml loop --corner tt``, transistors, N = 24) counted
c_M = 793 and c_H = 842, set TRIM 5 and preset C1 at 0.2974 V. Its 450 ns
lock run held 0.87 ps of phase error about a settled phase of -28.9 ps, from
38.0 ps of start error, with no cycle error, 0.96 mW and 50.26% duty at the
stub's end. The model's largest difference from that run was 9.4% of the
start error and its rms difference 35.9%. The run took 20.9 CPU-minutes.

Attempts 6 and 7 were made after those runs, on the present circuit with
only the input pair changed, and are not in it. At 0.665 V the charge grows
faster than linearly when VS falls below VREF (at ss with R -20% and C -10%,
16 fC/V just above the balance and 22 fC/V 100 mV below it), so the slope
fitted over 12 ps reads high. The likely cause is the pair's Vgs on three
times the current, which leaves the tails little drain voltage on that side,
and a wider pair, with a lower Vgs, did reduce it. Twelve fins brought the two 0.665 V crossings to +7.2% and
+8.4%, and 24 fins took away the excess there but cut S by 8.5% at ss with
R -20% and C -10% (9.51 to 8.70 mV/ps), because the pair's gates load the
5 fF hold node. A pair near 16 fins is the next step, and it needs the
sampler's figures rerun with it.

The row charge_slope_product holds the figure within 8% of tt's 297.0 mV
(273.3 to 320.7 mV) at tt, ss and ff. At two crossings it is
missed, both at 0.665 V with the fast passives' R: 326.3 mV (+9.9%) at ff,
100 C and 0.665 V, and 331.8 mV (+11.7%) at ss with R -20% and C -10%.
These stood in signoff/pending with the seven attempts above until the crossings were rerun on b5d91b0 (below). Every bandwidth above
lies within the specification's 7 to 14 MHz and every peaking under 1.5 dB.
All lie within 8.5 to 11.5 MHz except ss at 0 C, where N = 24 and 28 give
8.46 and 8.02 MHz. There band 15 locks N = 28 at 0.266 V, 74 mV under VM,
and c* of 4.40 rounds down to code 4 at N = 24, but the shortfall has not
been traced further. The jitter estimate at tt is 1.17 ps rms (model bench
at tt, from simulated sensitivities and .noise with BSIM-CMG's default noise
parameters).

2.14 Pulse timer margin for a delayed sampling edge
---------------------------------------------------

PULSE ends at the half period if the timer has not ended it first, and at
e8940f2 the ss timer ended only 159 ps before that (model bench's detector
deck, pulse delay 61 ps and width 1780 ps). A sampling edge delayed by up to
about 220 ps, as the fractional mode plans, would then cut PULSE. RT is now
75 kOhm, which shortens PULSE by about 9%, and the pump's gm made up the
loop gain (section 2.13), so that GAIN_TARGET did not have to change for
it. The model
bench prints the margin as T/2 less the pulse's delay after SCK falls and its
width (timer_margin_ps), and the row pulse_timer_margin holds it at 250 ps or
more. It is 316 ps at ss and 765 ps at tt (table of section 2.13).

2.15 Crossings and the doubled wire load on the present circuits
----------------------------------------------------------------

After the ring-driven detector sweep (5.16 and 5.17) the crossings were rerun
with ``make crossings`` on b5d91b0 (model bench, block fits on transistors).
The charge slope x R referred to the tt ladder step was 280.0 mV at ss and
0 C, 305.3 mV at ff, 100 C and 0.665 V, 308.5 mV at ss with R -20% and
C -10%, and 274.8 mV at ff with R +20% and C +10%, so every crossing now lies
in the window of 273.3 to 320.7 mV, and the row of section 2.13 left
signoff/pending. What moved the 0.665 V crossings back was not traced apart
from the merged sweep. The bandwidth lay within 8.43 to 10.35 MHz and the peaking under
1.11 dB at all four, and within 9.26 to 10.42 MHz at tt with either end of
the passives.

The calibrate and model benches were then run with ``-D wire=double`` at tt,
ss and ff on b5d91b0 (doc/wire_loads.rst, run wire-b5d91b0). Calibration
failed no case and the worst cold start was 6.75 us, but two of the
project's own rows were missed. The charge slope x R fell to 270.98 mV at tt
(-7.3% from its nominal-load figure) and 272.49 mV at ff, and the PULSE
timer margin at ss fell from 315.8 to 239.6 ps. In the model bench's
detector figures the sampled slope S fell from 8.75 to 7.86 mV/ps at tt
(-10%) and from 12.72 to 11.93 mV/ps at ff. Most of that loss comes from the
wire on the sampling clock's predriver output, not from the sampler's own
capacitors (section 2.16). PULSE grew longer with the
slower edges (1193 to 1239 ps at tt), which made up less than half of that.
At ss PULSE began 14.6 ps later and lasted 61.6 ps longer, which took 76 ps
from the timer margin. Relative to the doubled load's own tt figure the spread over tt, ss and ff
is 0 to +7.8%, so the loop gain is still held over corners, and the
bandwidth stayed within 8.39 to 11.23 MHz. The window is fixed at the
nominal load's tt, though, so both rows stand in signoff/pending. No design
attempt had been made then, and section 2.16 gives the attempts since.

2.16 Charge product and PULSE timer at the doubled wire load
------------------------------------------------------------

The doubled wire load of section 2.15 costs the charge slope x R referred
7.3% at tt, where the wire adds about 2% to the sampler's two capacitors,
and it costs the ss timer 76 ps. To find where the loss comes from, the
model bench's own detector deck was taken from the nominal-load model run of
the clean-clone CI run of 4ce4e79 (circuits of f14ed25, as in run
wire-b5d91b0) and rerun with ngspice outside sign-off, with the wire doubled
on one group of nets at a time and the deck's source shifts kept
(transistors). The deck reproduced the bench's figures to four digits with
no net changed. The results at tt are given in the table below.

.. list-table::
   :header-rows: 1

   * - Nets with 0.30 fF (tt)
     - S (mV/ps, % from nominal)
     - Charge slope (fC/ps)
     - PULSE width (ps)
   * - none
     - 8.75 (0.0)
     - 0.1461
     - 1192.8
   * - sampler (SIN, VS)
     - 8.58 (-1.9)
     - 0.1433
     - 1192.8
   * - reference path to SCK (NA, NX, REFO, P1M, PHI1, SCKN, SCK, SCKB)
     - 8.00 (-8.5)
     - 0.1334
     - 1193.1
   * - SCKN alone
     - 8.11 (-7.3)
     - 0.1349
     - 1193.0
   * - SCK alone
     - 8.44 (-3.5)
     - 0.1407
     - 1192.9
   * - SCKB alone
     - 8.57 (-2.1)
     - 0.1428
     - 1192.8
   * - NA, NX, REFO, P1M and PHI1
     - 8.83 (+1.0)
     - 0.1478
     - 1192.8
   * - hold phase, timer, PULSE and guards (15 nets)
     - 8.79 (+0.4)
     - 0.1527
     - 1238.9
   * - every local net (model bench, run wire-b5d91b0)
     - 7.86 (-10.1)
     - 0.1355
     - 1238.9

The three main groups add up to -10.0%, against -10.1% with every net
doubled, which leaves little for the wire of the pump, the ring and the
other blocks, whose groups were not run alone. The sampler's own nets account for 1.9%, which
is what their capacitance predicts. Most of the loss is on SCKN, the
predriver's output, whose gates and drains come to only about 0.86 fF (ramp
deck at tt, transistors), so the doubled wire adds 15% to that node. SCKN
drives the gate of the SCK pull-down, and with the wire on SCKN alone the
top of SCK's fall, from 90 to 70% of VDD, took 1.62 ps where it took
1.22 ps, while the part from 60 to 40% did not slow. The switch, holding VS
near 0.34 V, turns off in the upper part of that fall. A simple aperture
estimate, S = s a/(a + s) with SCK falling at a = 115 mV/ps, gives only
about 3% for the slower top, and the four parts of the reference path add
up to -11.9% against -8.5% together, so they interact. The rest of the
mechanism was not traced. A wider SCK pull-down did not restore S, and a
wider predriver pull-up did, in runs of the deck of run wire-b5d91b0 at the
doubled load with one device changed:

.. list-table::
   :header-rows: 1

   * - Change (doubled load, tt)
     - S (mV/ps)
     - Charge slope (fC/ps)
   * - none (run wire-b5d91b0)
     - 7.86
     - 0.1355
   * - NNK2 10 fins
     - 7.94
     - 0.1366
   * - NPK1 8 fins
     - 8.63
     - 0.1494
   * - NPK1 8 fins and NNK2 8 fins
     - 8.62
     - 0.1493

At ss the same deck split the timer's loss as follows. The wire on the
timer's nets (PHB, TC, TR, TN, TP and TQ) lengthened PULSE from 1623.5 to
1683.4 ps, and the wire on the guard nets (SD1, SDLY, PD1 and PDLY) moved
its start from 60.7 to 69.1 ps after SCK falls. With every net doubled the
bench gave 1685.1 and 75.3 ps. CT's own share is about 10 ps (0.15 fF more
on 22 fF at ss). Most of the rest is on TN, the output of the replica
inverter, whose devices come to about 0.13 fF, so the doubled wire takes
that node from about 0.28 to 0.43 fF. CT ramps slowly through the replica's
trip, so TN moves only as fast as the replica's small current at its trip
allows. With the replica at two fins a side (NPTD and NNTD, the same ratio
and trip) the doubled-load deck gave 1643.9 ps and a margin of 280.8 ps at
ss. Larger hold and slope capacitors would address only the sampler's 1.9%,
and a shorter RT would shorten PULSE at every corner, so the charge product
at tt would fall further.

Three attempts were made on scratch copies of 3e15202 with the model bench
(``signoff sim signoff/luazi_clock.toml model --corner C -j 1``, with
``-D wire=double`` for the doubled load, model with block fits on
transistors). A run with ``--corner`` also figures the fast-passive row (R
-20% and C -10%) at that corner. Their judged figures are given in the
table below, with the product's figures for comparison (nominal load from
the CI run of 4ce4e79, doubled load from run wire-b5d91b0).

.. list-table::
   :header-rows: 1

   * - Case
     - Charge slope x R referred (mV)
     - Timer margin (ps)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Trim headroom (codes)
   * - product, nominal, tt / ss / ff
     - 292.3 / 288.7 / 281.6
     - 765 / 316 / 1125
     - 9.29 to 10.93 / 9.73 to 9.94 / 9.04 to 10.44
     - 0.83 / 0.66 / 1.09
     - 4.79 / 4.87 / 5.42
   * - product, doubled, tt / ss / ff
     - 271.0 / 292.1 / 272.5
     - 709 / 240 / 1087
     - 8.39 to 9.99 / 9.83 to 10.11 / 8.68 to 11.23
     - 0.89 / 0.66 / 1.12
     - 4.77 / 4.91 / 5.38
   * - 1. NPK1 8 fins, replica 2 fins, nominal, tt / ss / ff
     - stopped / 299.8 / 265.9
     - stopped / 344 / 1139
     - stopped / 10.19 to 10.41 / 8.50 to 9.79
     - stopped / 0.64 / 1.14
     - stopped / 4.87 / 5.42
   * - 1. as above, doubled, tt / ss / ff
     - 291.0 / 298.1 / 277.8
     - 741 / 281 / 1107
     - 9.12 to 10.90 / 10.08 to 10.36 / 8.87 to 11.49
     - 0.84 / 0.65 / 1.10
     - 4.77 / 4.91 / 5.38
   * - 2. RDEG 138 kOhm, replica 2 fins, nominal, tt
     - 295.3
     - 786
     - 9.41 to 11.07
     - 0.83
     - 4.79
   * - 2. as above, doubled, tt / ss / ff
     - 271.7 / 293.0 / 273.3
     - 741 / 281 / 1107
     - 8.42 to 10.03 / 9.87 to 10.15 / 8.71 to 11.27
     - 0.89 / 0.65 / 1.12
     - 4.77 / 4.91 / 5.38
   * - 3. NPK1 6 fins, replica 2 fins, nominal, tt / ss / ff
     - 284.2 / 296.0 / 266.9
     - 786 / 344 / 1139
     - 8.99 to 10.56 / 10.03 to 10.25 / 8.53 to 9.83
     - 0.85 / 0.65 / 1.13
     - 4.79 / 4.87 / 5.42
   * - 3. as above, doubled, tt / ss / ff
     - 284.2 / 297.0 / 277.7
     - 741 / 281 / 1107
     - 8.86 to 10.58 / 10.04 to 10.32 / 8.86 to 11.49
     - 0.86 / 0.65 / 1.10
     - 4.77 / 4.91 / 5.38

Attempt 1 met both rows at tt, ss and ff at the doubled load, and at ss at
the nominal load. Its fast-passive row at ss came to 9.63 MHz (nominal) and
9.49 MHz (doubled), with the charge product there at 313.5 and 318.1 mV. At
the nominal load and ff, though, the charge product fell to 265.9 mV, under
the window, because S fell from 12.72 to 12.28 mV/ps. At the nominal load
and tt the bench stopped in its jitter estimate with 'singular matrix' at
the inner drain node of NP2B in the frozen squarer deck (the deck of section
4.6), so it printed no figure and exited 1. Its saved block fit, read with
the bench's own formulae, gives 280.7 mV and S of 8.54 mV/ps there, below
the product's 8.75 mV/ps. The same deck passed at the doubled load and with
the fast passives at tt (303.4 mV, 1.11 ps rms, estimate from simulated
sensitivities and .noise). At the nominal load S is therefore near its
greatest with the present 4-fin predriver, and a stronger one lowers it,
while at the doubled load it raises S by 10%. Attempt 1 is rejected.

Attempt 2 left the predriver alone and raised the pump's gm by 3% to make
up the charge instead. The timer held (281 ps at ss, doubled), but the
charge product at tt and the doubled load came to 271.7 mV, because the
shorter PULSE took back most of the gain, and the pump DC deck stopped with
'singular matrix' in its gmin stepping at the fast passives at tt and ss,
as it had near other values of RDEG (section 2.13). Attempt 2 is rejected.

Attempt 3 took the predriver's pull-up to 6 fins. At tt it gave 284.2 mV at
both loads, so the wire no longer moved the product there, and at the
doubled load and ff it gave 277.7 mV. At the nominal load and ff, though, it
gave 266.9 mV, under the window, with S at 12.32 mV/ps against the product's
12.72 mV/ps and PULSE 14 ps shorter (829.6 ps against 843.5 ps), which is
the replica's share. At ss it held both rows at both loads (296.0 and 297.0
mV, 344 and 281 ps), and its fast-passive row at ss came to 9.40 MHz
(nominal) and 9.21 MHz (doubled), with the charge product there at 307.0 and
309.5 mV. Attempt 3 is rejected.

Some runs were stopped once one of their two cases had printed (attempt 1
at ff and the nominal load, attempt 2 at ff and the doubled load, attempt 3
at tt and ff), so attempt 3 has no fast-passive case at tt. At ff the two
cases are the same, since the ff corner's passives are already R -20% and
C -10%.

Neither attempt that held the doubled load held the nominal load at ff, and
the reason is the same in both. A stronger predriver lowers S by about 3% at
ff and the nominal load, and the replica shortens PULSE by 1.6% there, while
the product at ff sits only 3.0% above the window's floor. At tt the replica
alone costs about 2.8% of the charge (attempt 2, taking the charge as
proportional to gm), so the timer's fix and the charge product compete for
the same margin. A gain raised evenly at every corner cannot make it up
either, since the product's own figures at both loads, 271.0 to 313.9 mV
with the ss fast-passive case, already span 90% of the 47.4 mV window. The
next candidate must make S insensitive to SCKN's edge without lowering it at
ff, and none has been tried. Both rows therefore stay in signoff/pending
with the product's figures of section 2.15, and the product is unchanged.

2.17 Comparator on the held sample
----------------------------------

The comparator compares the held sample VS with the pump's own VREF plus a
trimmed offset, once a reference cycle. Its input switch closes one
inverter after SCK falls, a 40-fin symmetric pair with cascodes and 30 kOhm
loads drives a StrongARM latch about 280 ps later, and inverters and a NOR
pair hold the decision on COMP through the track phase. The threshold is
moved by OFS through binary capacitors on the VREF-side gate VG, whose
plates switch only in the track phase. The failures below were met on
scratch copies of the comparator bench's deck at tt (ngspice outside
sign-off, held input stepped by 1.25 mV a cycle, transistors) unless a run
is named.

1. A ratioed pair (32 fins on VS, 96 on VG, 1:3 loads) was the first cut, so
   that the VREF side's mismatch would count a third. The latch's
   common-mode kick on PA and PB recovered three times faster on the
   low-ohm side and read as about 15 mV of offset. The pair is symmetric.
2. Trim plates driven by the strobe's own inverters switched as SCK fell and
   left VG 4 mV from its final level when the latch fired. The plates now
   move with TP, a 0.8 ns pulse at the start of the track phase.
3. A NAND pair on QA and QB loaded the latch through its held state and gave
   a hysteresis of about 10 mV at the input (a rising staircase turned
   between +10 and +14 mV, a falling one between -4 and -8 mV). Inverters
   now stand between the latch and a NOR pair, and both staircases turn
   within the same 4 mV step.
4. The latch's kick on PA and PB reached VS through the cascodes as a 3 mV
   dip and came back to the pair as 5 mV of offset. PA and PB carry 3 fF
   each and the latch fires about 280 ps after SCK falls.
5. With RG at 1 MOhm, VG took about 50 ns to settle from a start or a new
   code, and the bench's first thresholds drifted with it. RG is 300 kOhm.
   VG then decays between TP's fall and the latch, so the step depends on
   the corner, and a 24 aF unit gave only 0.67 mV a code at ff, which left
   OFS short at ff. The unit is 40 aF, for 1.50, 1.88 and 1.07 mV a code at
   tt, ss and ff (comparator bench, runs of e6bf434's circuits).
6. The trim of the first plan, about 20 mV in 64 steps, cannot cancel the
   pump's systematic offset of about 7 mV plus three sigma of the pump's
   6.9 mV (its 6-fin pair) and the comparator's 2.7 mV, about 29 mV. The
   step is larger instead (item 5), about 0.17 ps at tt against the loop's
   8.66 mV/ps. The seeds later showed the pump's spread far larger than the
   plan's figure (see below).
7. With the pair wired straight to VS (comparator of 7b65e38), the model
   bench at ff gave a sampled slope of 10.53 mV/ps against 12.56 before the
   comparator, a charge slope x R of 232.4 mV against the window's floor of
   273.3 mV, and a least bandwidth of 7.37 MHz at the ss fast-passive
   crossing (``signoff sim signoff/luazi_clock.toml model --corner ff``,
   transistors). The pair's 0.7 fF loaded VS while the sampler tracked. A
   transmission gate driven by H and HB now joins the pair's gate CI to VS
   only in the hold phase. The same run with the switch, before the ST
   capacitor and the stiffer cascode bias of 1b54067, gave 12.58 mV/ps,
   277.2 mV and 8.89 MHz.
8. The floating CI followed the tail node ST through the pair's gate and
   rose about 12 mV during the track phase, and VS took 1.4 mV of it back
   when the switch closed. Half-size dummies on CI raised the step to
   16 mV and were removed. A 20 fF capacitor on ST brought it to 6 mV.
9. CI keeps the last hold's value, so the switch shares each new sample
   with it and an input that alternates each cycle reaches VS about a
   quarter smaller. The bench's decision-time run drives OSC_S by 0.7 mV
   either way and prints the least held overdrive beside the figure.
10. The sampler's shorted dummy stopped the bench's operating point with
   'singular matrix' at ss, so the bench starts from uic with VREF, VG, the
   trim plates and the preamp's nodes at their levels.

The kick on VS is still over its row. On the bench's runs of e6bf434's
circuits it is 1.30, 0.71 and 1.96 mV averaged over the hold window at
tt, ss and ff. At tt about 0.4 mV comes as the switch closes (CI's
track-phase offset shared with VS) and the rest after the latch fires, in a
rise that lasts about 0.7 ns and does not go back within the hold phase. Scratch runs at tt tried, in turn:
the ST capacitor (final step 1.35 to 1.10 mV), a cascode bias of a third of
the impedance with 20 fF (no change, 1.15 mV), and half-size dummies on CI
(2.3 mV, removed). The path of the part after the latch has not been
traced. The row stays in signoff/pending.

The mismatch seeds show two larger problems, neither traced. At ss the
comparator's threshold at OFS 32 spreads far more than its 40-fin pair
allows (seeds 1 to 7 gave -6.9 to +18.9 mV, against 2.7 mV sigma from the
pair). At code 32 the TN and TP plates each step about 1.3 fF by the full
supply onto VG in opposite directions, so a small mismatch between their
drivers' edges leaves a residual on VG, and this is the first suspect. The
pump's own offset, read as its DC balance less VREF at TRIM 8, spreads
56.5 mV (one sigma over seeds 1 to 10 at ff) against the 7 mV the plan took
from its input pair, so the trim would have to reach about 170 mV. The
pump's mirrors and slices, referred through its degenerated gm, are the
likely cause. Both stay in signoff/pending.

2.18 Pump nudge and VREF port
-----------------------------

The pump's VREF is a port for the comparator, and NUP and NDN turn on a
source and a sink of about 3 uA (three fins on VBP or VBN, l = 40 nm) into
VCTRL while PULSE is high. The first cut put a single-fin switch in series
with each source, and the idle source's drain floated to its rail. The bias
and pump operating point that reads VREF then failed with every node at NaN
at ff and 0 C. Keepers on the idle drains fixed ff, but the pump's DC sweep
of the detector benches then stopped with a singular matrix at tt. Each
source's gate is now switched between its bias and its rail, as the output
slices' cascodes are, so no node floats. The VREF deck still found no point
at ff with source stepping alone, so it keeps gmin stepping on, and it gives
the same VREF to seven digits at tt and ss (0.34752 and 0.33782 V) and
0.35997 V at ff, as the pump before the nudge did.

2.19 Nudge sources over corners
-------------------------------

The nudge sources of section 2.18 were rvt copies of the beta multiplier's
bias. That bias runs in weak inversion, so its current goes as n Vt ln(8)/R
and rises with temperature. At ss (100 C, R +20%) the two effects nearly
cancel. A scratch DC deck of the pump and bias of commit 2c6d5cb
(schematic) gave NUP and NDN currents of 2.46 to 2.48 uA at ss and 2.77 to
2.79 uA at ff against 2.37 to 2.39 uA at tt, at VCTRL = 0.35 V. That ratio
of 1.1 from ff to ss does not narrow the spread of the phase step
(section 3.8).

NWS and NZS are now single-fin slvt devices on the rvt bias (l = 96 nm and
180 nm). A lower threshold than the bias's own gains more current at 0 C
than at 100 C, and the ratio of ff to ss grows to 1.8 to 1.9 at 0.35 V. The
currents from the calibrate bench's own pump DC deck at each corner
(schematic, runs of commit b1287c6 at tt and 605ad5a at ss and ff, which
differ only in tests) are given in the table below, over VCTRL from 0.15 to
0.50 V with SSEN low, PULSE high and the trim at 0.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - NUP current into VCTRL (uA)
     - 2.11 to 2.42
     - 1.44 to 1.79
     - 2.99 to 3.30
   * - NDN current out of VCTRL (uA)
     - 2.01 to 2.38
     - 1.47 to 1.78
     - 2.71 to 3.20
   * - current into VCTRL with NUP and NDN low (nA)
     - 0.07 to 0.13
     - 1.77 to 2.39
     - -0.03 to 0.02

The idle current at ss is the two sources' leakage at 100 C. It is under
0.2% of either nudge current, and the fit fails where it passes 1% of the
smaller one. In scratch runs of the same deck a pmos source of 100 or
120 nm gave a singular matrix at tt on the device's thermal node in the NDN
sweep. Gmin stepping recovered, but the runs treat that warning as a
failure. Lengths of 96 and 104 nm passed at tt, ss and ff, so NWS is 96 nm.

With the longer pump DC deck the model bench at tt (run of commit 605ad5a,
model on the schematic's block fits) met every row it prints: bandwidth
9.07 to 10.65 MHz, peaking 0.84 dB, charge slope x R 286.3 mV, PULSE timer
margin 764.0 ps, trim headroom 4.79 codes, 1.13 ps rms of random jitter
(estimate from simulated sensitivities and .noise with BSIM-CMG's default
noise parameters) and 9.18 MHz of least bandwidth at rscale 0.8 and cscale
0.9. The loop, spur, comparator and duty benches, whose transistor decks
carry the pump with its nudge sources idle, were not rerun with these
sources.

2.20 Pump sized for matching, with its balance trim
---------------------------------------------------

.. rubric:: Balance trim

OFS7..OFS0 drive an R-2R ladder (2 MOhm legs, 1 MOhm series, 2 MOhm
terminator to VSS) straight from the register lines, so its output GA runs
from 0 to VDD x 255/256, and VM is held at VDD/2 by two 100 kOhm resistors.
RGA (420 kOhm) between GA and VM sets the full scale. A pair with a common
tail (NOA and NOB, 24 slvt fins each, 30 kOhm in each source, a six-fin tail
NOT on VBN) turns GA - VM into a current at DB and DA, where it scales with
(8 + TRIM)/13 as the signal does and reaches VCTRL only through the slices,
so PULSE gates it. A higher code pulls more from DB and lowers the balance
VS. Code 128 puts GA on VM and adds nothing but the pair's own mismatch.
NCA and NCB (16 rvt fins on VBP, 22 kOhm in each source) return the pair's
standing current to DA and DB. The trim in mV of input is a ratio of
resistors of one kind times VDD, because the trim pair's degenerated gm
follows the core's, so it holds over corners as gm R does. The trim adds
5 devices to the pump (95 in all) and 20 resistors.

The balance is monotonic by construction, because the ladder is linear in
the code and the pair's current is a monotonic function of GA - VM.

.. rubric:: Pump DC deck

The deck measures the trim at TRIM 8 with one DC sweep of OFS over every
code at 21 VS points, 0.05 to 0.65 V (OFS rises to 255 and returns to 0 in
steps of 15, and the return pass must agree with the rising one). Each
code's balance is read from a cubic through the four points about its zero
crossing. It gives the mean step, the reach from code 128 to 0 and to 255,
the largest step between adjacent codes, and fails when the balance rises
anywhere.

Cause and fix of the deck's convergence failures. Every DC sweep starts
from a cold operating point, and each went through gmin stepping. About one
in a hundred of those passed a singular matrix on an OSDI thermal or
internal drain node (nws#t, nzs#t, nzs#di), on fupb or on VREF, or stopped
with 'timestep too small' at VS = 0.05 V or in the FUP sweep, on some
mismatch seeds. A nested sweep of the trim codes left points unconverged at
ff (jumps of 0.2 to 0.4 uA at code 4), and a walk of all trim codes in one
sweep failed to converge where a code switched its slices at ff. The fix:
the trim sweeps run from the top of VS, the OFS sweep never jumps from 255
to 0, every sweep is seeded by a .nodeset from one operating point of the
same circuit, and a run that meets a singular matrix or gives up is rerun
once unseeded, which cleared every case tried (seed 3 and 6 at ss, seeds 3
and 7 at ff, seed 4 at ss). A figure always comes from a run with a clean log. The deck's own
operating point is retried 0.1 V higher in VS after such a failure, and
pump_seeds reads each seed's VREF from it, because the separate VREF deck
met a singular matrix on seed 3 at tt (run of 35479de).

.. rubric:: Sizing for matching

A current error e in the tails, diodes or slices refers to the input as
about e x 0.2 V. The figures below are predictions from the pump DC deck at
ss and TRIM 8 with a 10 mV delvtrand on one device at a time, root sum of
squares at 12 mV over the root of the fin count (transistors, scratch decks
of commits 4a895e2 and d59e977). They overstate the seeds' spread.

.. list-table::
   :header-rows: 1

   * - Case
     - Offset sigma (mV)
     - gm sigma (%)
   * - first cut with the trim, trim pair's 0.8 uA left in the diodes
     - 64.0
     - 14.8
   * - 1. diodes and slices three times the fins, tails 9 fins at 120 nm
     - 45.8
     - 12.3
   * - 1 with a six-fin trim tail, 2.4 uA left in each diode
     - 55.8
     - 16.2
   * - 2. diodes and slices at 120 nm, tails 9 fins at 120 nm
     - 54.1
     - 11.8
   * - 3. tails 12 fins with 21 kOhm (about 50 mV) on VBN, trim current
       returned by NCA and NCB, diodes and slices of two fins a unit
     - 32.0
     - 9.3

Attempt 3 is kept. The tails cannot take more degeneration (SA sits about
0.19 V at ss) and the diodes and slices none, because the slices' drains
already sit about 4 Vt from the rail and the compliance range leaves no
room, so the mirrors are reduced by area alone, and in weak inversion only
as the root of the fin count. Their share (about 10 to 13 mV each of the four
largest) remains.

Area and settling cost. The pump's mirrors went from 13 to 26 fins a diode
and from 29 to 58 fins of slices (16 to 32 at TRIM 8), the tails from 6 to
24 fins, and the trim adds 48 fins of pair, 6 of tail and 32 of return
sources. On the model bench at ff (transistors), gm at TRIM 8 rose 10.3%
from the run of 4a895e2 to that of RDEG 130 kOhm with the doubled mirrors
(16.75 to 18.47 uS), while the charge slope x R rose only 1.0% (274.3 to
277.0 mV), so the doubled diode nodes cost about 8.5% of the charge at ff
in settling. RDEG went to 124 kOhm to centre the product.

.. rubric:: Results over the mismatch seeds

The bench pump_seeds runs the pump DC deck on each of seeds 1 to 10
(delvtrand at 12 mV over the root of the fin count on the pump's devices
only), reads each seed's offset as its balance at OFS 128 and TRIM 8 less its
own VREF, and runs a second deck of each seed at 0 and 100 C for the
balance's drift. The table gives its figures at tt, ss and ff (runs of
e9c7df6, make pump-seeds and signoff sim pump_seeds --corner tt),
transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - pump offset, mean (mV)
     - 3.98
     - 2.41
     - 3.80
   * - pump offset, sigma (mV)
     - 26.9
     - 27.0
     - 27.9
   * - gm at TRIM 8, sigma (%)
     - 5.13
     - 4.74
     - 5.28
   * - OFS step, mean over the seeds (mV)
     - 1.258
     - 1.166
     - 1.350
   * - largest OFS step, all seeds and codes (mV)
     - 1.397
     - 1.297
     - 1.515
   * - seeds whose balance falls at every code
     - 10
     - 10
     - 10
   * - least reach from code 128 (mV)
     - 141.0
     - 126.1
     - 153.1
   * - range margin (mV)
     - 56.4
     - 42.7
     - 65.5
   * - balance drift from 0 to 100 C at OFS 128, mean (mV)
     - -4.32
     - -3.16
     - -5.17
   * - balance drift, worst seed (mV)
     - -8.33
     - -7.18
     - -8.95
   * - CPU (s)
     - 197
     - 194
     - 183

The seeds' offsets were 29.9, 20.2, 52.9, -1.0, -23.5, -6.2, 5.4, -2.1, -8.7
and -42.7 mV at ss. The offset's spread is about half that of the first cut
(57 mV at ss and 61 mV at ff, seeds 2 to 10) but above the plan's 20 mV,
and gm's spread is at the plan's 5% at ss and just over it at ff. Seed 3 at
ss needed the unseeded rerun of its DC deck in the runs of 35479de and e9c7df6
(its seeded run met a singular matrix on nzs#di, the unseeded one was clean).

.. rubric:: Model bench on the final circuit

The model bench ran at tt, ss and ff on the circuit of d59e977 (pump.sp has
not changed since), each with its crossing of R -20% and C -10% (signoff sim
model --corner X -j 1, model with the blocks fitted on transistors). The
first cut with the trim alone (4a895e2) gave 274.3 mV of charge slope x R
at ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - charge slope x R (mV, 273.3 to 320.7)
     - 302.96
     - 299.75
     - 285.30
   * - PULSE timer margin (ps, at least 250)
     - 764.0
     - 314.9
     - 1124.7
   * - trim headroom (codes, at least 1)
     - 4.79
     - 4.87
     - 5.42
   * - least and greatest bandwidth (MHz)
     - 9.64, 11.34
     - 10.07, 10.36
     - 9.15, 10.57
   * - peaking (dB)
     - 0.81
     - 0.65
     - 1.08
   * - gm at TRIM 8 (uS)
     - 15.40
     - 12.53
     - 19.14
   * - least bandwidth with R -20% and C -10% (MHz)
     - 9.43
     - 9.41
     - 9.15

Jitter at tt is 1.108 ps rms (estimate).

Compliance. The output current at VS 40 mV either side of the balance was
read over VCTRL of 0.15 to 0.50 V against its value at 0.33 V (scratch DC
decks, transistors). The worst deviation at ss is 12.5 to 16.1% over TRIM 0,
8 and 15 (19.9 to 22.1% on the circuit of 3cadcf9 by the same reading) and
4.7 to 5.7% at ff, so this reading of the 10% budget is not met at ss, as it
was not before.


2.21 Comparator without its trim
--------------------------------

The comparator bench reads each threshold from short staircases of held
inputs, each rising through the bracket that the last one left, and times
the decision and measures the kick on blocks of equal inputs against a
reference run with CEN low. The notes below were met on the way.

1. VS and VREF take about four reference cycles to settle from the bench's
   uic start, VREF rising about 5 mV in the first 2 ns and decaying over
   the next cycles. Setting every named node of the bias, refbuf, pump and
   comparator from a DC run did not shorten it, and the cause is not traced.
   A run from its operating point instead of uic started settled at tt and
   ss, but its operating point failed at ff ('timestep too small'), as did
   a DC run of the bench's blocks with the pump in it. Every bench run
   therefore keeps four settling cycles (scratch runs at tt, ss and ff,
   transistors).
2. With two settling cycles a narrowing staircase gave a bracket of 1.36 mV
   from the held inputs, because its first steps were read while VS was
   still settling (scratch run at tt, transistors).
3. With the trim gone the kick was still over its row: 1.02 mV, 0.29 ps on
   the bench's 3.49 mV/ps at tt (comparator bench at tt, run of e14dcb0,
   transistors). Held VS rose about 1.4 mV over the first nanosecond after
   the switch closed, with the latch firing or not. A scratch deck with the
   pair's gate taken off CI still rose, so the switch itself was the
   source. RD loaded H, whose NOR could not hold it up, so H rose its last
   60 mV over about 0.5 ns, and NQN's gate carried that onto the held VS.
   RD now hangs on an inverter of its own (HBB).
4. H then rose cleanly, but VS stepped by the same 1.4 mV as the switch
   closed. The charge that the switch sends to the tracking VS as it opens
   comes back onto the held VS as it closes, whatever the closing edges do.
   NQN opens first, so all of its charge reaches VS, and only NQP's share
   on the VS side. Scratch runs at tt gave the step after closing as
   +1.4 mV with 2 fins on NQN and 2 on NQP, -1.0 mV with 1 and 2, -2.4 mV
   with 1 and 3, +0.04 mV with 2 and 3, and -0.56 mV with 3 and 5. A one-fin
   dummy on VS driven by HB gave -1.9, -1.6 and -1.3 mV as slvt, lvt and
   rvt, and a one-fin dummy on CI changed nothing, because CI's own charge
   is shared back at the next closing. With NQP at 3 fins and NQN at 2
   (commit 18ab615) the bench gave a kick of 0.163, -0.402 and 0.674 mV,
   0.048, 0.205 and 0.137 ps on slopes of 3.43, 1.96 and 4.93 mV/ps at tt,
   ss and ff, and decision parts of 0.009, 0.013 and 0.008 ps (comparator
   bench at each corner, transistors). The balance of NQN's whole charge
   against NQP's share on the VS side moves with the edge rates, so no
   pair of sizes holds both ss and ff within 0.1 ps.
5. The switch now closes only for about 0.2 ns of the hold phase. SW, a NOR
   of HB and HD, opens it as HD crosses mid-supply, about one gate before
   the latch fires, so the charge the switch takes from the held VS as it
   closes goes back as it opens, and the latch's kick lands on CI alone.
   Scratch runs at tt and ss with 2 fins on each side of the switch gave
   steady-window kicks within 0.17 and 0.08 mV, and with NQP at 3 fins
   within 0.36 and 0.40 mV. NQN and NQP have 2 fins each. The bench then
   gave a kick of 0.169, 0.075 and 0.254 mV, 0.048, 0.035 and 0.048 ps on
   slopes of 3.54, 2.15 and 5.35 mV/ps at tt, ss and ff, and decision parts
   of 0.018, 0.023 and 0.015 ps (comparator bench at each corner, run of
   ac8adfc, transistors).
6. A staircase's bracket of 0.44 mV left the threshold too coarse at ss
   for the timing run's 0.9 mV steps, and a held input fell 0.13 mV from
   it. The second staircase now has 9 levels, for a bracket near 0.3 mV.
7. A narrowing staircase read on OSC_S's levels could end its bracket on a
   cycle that followed a 6 mV step, whose held input fell short of its
   level by about 0.9 mV through the switch's memory, so four of ten seeds
   came out to 1.4 mV only. Each staircase now fills the turn of the held
   inputs themselves, and every seed turned within 0.4 to 0.6 mV (comparator
   seeds at ss, runs of ac8adfc and 4ff703a, transistors).
8. The comparator's own offset is over its row. Over seeds 1 to 10 at ss
   with mismatch on the comparator alone the threshold spread 6.42 mV sigma
   about a mean of 1.30 mV (comparator seeds at ss, run of 4ff703a,
   transistors; 6.32 mV and 1.18 mV from the run of ac8adfc). A
   least-squares fit of the ten thresholds on the devices' drawn threshold
   shifts, with 0.79 mV rms left over, gives -0.96 mV per mV of NIV less
   NIR, 0.48 of NNA less NNB, -0.10 of NPA less NPB and 0.22 of NLA less
   NLB, that is about 2.6 mV sigma from the 40-fin pair and 4.1 mV from the
   latch's 4-fin cross-coupled NMOS. The preamp's gain near 4 does not hold
   the latch's mismatch under the pair's.
9. Scratch seeds 1 to 4 at ss moved from -6.58, -7.87, 6.10 and -6.07 mV
   to -4.62, -4.27 and 2.76 mV (seeds 1 to 3) with 48-fin latch inputs and
   1 fF on PA and PB, and to -4.59 and -3.72 mV (seeds 1 and 2) with 45 kOhm
   loads and 2 fF (scratch runs of the comparator seeds, transistors). Both
   changes are now in: RLV and RLR are 45 kOhm, CA and CB 1 fF, and NLA and
   NLB have 48 fins (commit 535752f). Over seeds 1 to 10 at ss the threshold
   then spread 3.31 mV sigma about a mean of 0.96 mV (comparator seeds at
   ss, run of 535752f, transistors), still over the row's 3 mV. The same fit
   now gives 2.5 mV sigma from the 40-fin pair, 1.0 mV from the
   cross-coupled NMOS and under 0.5 mV from each other pair, with 0.53 mV
   rms left over, so the next step is the input pair itself, whose gate
   adds to the switch's memory of the last sample. The kick rows held: 0.047,
   0.034 and 0.046 ps for the mean and 0.018, 0.024 and 0.015 ps for the
   decision part at tt, ss and ff (comparator bench, run of 535752f,
   transistors).

2.22 Comparator bench after the slope network's pull-up
-------------------------------------------------------

The comparator bench drives OSC_S at VREF plus a level through 1 kOhm and
read the held input as that level less a pedestal. With the pull-up the
held input is a line of the applied level, about 0.72 times it plus 84 to
103 mV, so every staircase of the clean-clone CI run of 071a341 held inputs
80 to 110 mV above the threshold, and the bench stopped at every corner
with 'the threshold lies outside'. A first short run now maps the applied
level to the held input (two levels, the last two of four cycles each), and
the staircases and the kick's blocks aim through that map. The beat run
that reads S drove OSC_S from a one-drive kit inverter, which could not
pull OSC_S down against the pull-up and read S as 0.41 mV/ps at tt, so the
kick came out at 0.42 ps. The kit's thirteen-drive inverter now stands in
for the isolation inverter there and in the servo's deck. The bench then
gave input gains of 0.716, 0.728 and 0.700, S of 7.94, 4.91 and 11.57
mV/ps, mean kicks of 0.022, 0.015 and 0.022 ps and decision parts of
0.008, 0.011 and 0.007 ps at tt, ss and ff (comparator bench, transistors,
runs of 494e756), each within its row.


3. Logic
========

3.1 Steering charge hunted
--------------------------

The first steering charge was STEP_GAIN abs(e) / windows. With the detector's
capture off, a ring 10.6 MHz fast (cocotb on the table ring, helper at
60 uA) never handed over: e first read 2 after seven windows, the charge came
to 2 cycles of FDN (21.6 MHz), and the error swung to -10.9 MHz and back for
the whole run. e first reads 2 when the phase has moved by between 1 and 2
counts, so the estimate was biased high by about half a count. The charge is
now STEP_GAIN (abs(e) - 1/2) / windows, rounded half up. A development sweep
(cocotb on the table ring, offsets of -300 to +300 MHz at full and 68% helper
current, not part of the logic bench) then handed over every time, within 854
cycles of the start of FREQ_TRACK. Rounding down in place of half up took up
to 1047 cycles. The test steering_settles_without_detector keeps three of
those offsets at both currents and fails on the old charge.

3.2 Hand-over residual
----------------------

Hand-over waits for e to stay within one count of a latched value for 8
windows. e is a count of whole prescaled edges, so that rule bounds the drift
only to under 2 counts in 8 windows, 15.6 MHz of output frequency, and not to
the 9 MHz that the detector's pull-in is budgeted for. In the development
sweep of 3.1 the worst residual at hand-over was 13.6 MHz, and 9.2 MHz in
steering_settles_without_detector (logic bench). One cycle of FUP moves the ring
by about 10.8 MHz (2.4 mV at 4.5 GHz/V), so steering cannot settle finer than
about 5 MHz. The detector's pull-in range must therefore be checked against
15.6 MHz on the model, or HOLD_WINDOWS raised to 16 (7.8 MHz, 1 us more of
cold start). The calibrate cases met this residual twice (sections 7.6 and
8.6), and HOLD_WINDOWS is now 16 (section 8.6).

3.3 Cold start over its design budget with a weak helper
--------------------------------------------------------

The cold-start budget gives 6.1 us to the steps before the detector's
pull-in. In cold_start_every_range_end (logic bench, cocotb on the table
ring, not the model) hand-over came 1312 to 1478 cycles (5.2 to 5.9 us) after
START with the full helper current, and 1751 cycles (7.0 us) at N = 28 with
the helper at 68% and Kv/f0 at 0.6 /V. The fixed steps take 1019 cycles:
BIAS_WAIT 100, band search 197, and gain trim 722, which is 0.3 us over its
budget because the hold must settle twice (at VH, and back at VM before
release). Tracking took the other 732 cycles, because the frequency step and
each steering charge fall short by the helper's 32%, so a second and third
steering charge are needed before the 8 steady windows. The test holds
hand-over to 2250 cycles, which leaves the 1 us of pull-in inside the
specification's 10 us. No step was shortened for it, because the whole cold
start stays inside that limit. The cold_start row is judged by the calibrate
bench on the model (section 7), and section 8.6 gives its latest figures.

3.4 Bring-up wait set by LOCKED, and a stalled testbench
--------------------------------------------------------

The bring-up program polls STATUS 160 times, 64 reference cycles apart, so it
waits at most 10240 cycles (40.96 us) for LOCKED. The bound must be set from
LOCKED and not from the specification's cold start limit of 10 us, because
LOCKED comes 32 steady windows (4.1 us) after the phase has pulled in. In the
calibrate bench at tt, ss and ff, each run with both R settings of the ss
crossing rows as well (model with the logic, runs of commit d83efc6), the
program saw LOCKED 10.68 to 13.28 us after START or after the NDIV write.
The cold-start cases of the three corner runs settled the phase to within
5 ps after 4.6 to 6.3 us at N = 20, 24 and 28. A bound of 10 us would have timed out before every one
of those locks, so the bound is 40.96 us, 3.1 times the latest LOCKED seen.

The first unit test of a reply cut off before its line end hung until the
test's own deadline. The shim reads each reply up to its newline, and a far
end that neither ends the line nor closes the pipe leaves it waiting. The
shim's waits are counted in reference cycles and it has no wall-clock
time-out, so the testbench holds that limit (30 s a request in the calibrate
bench, 20 s a conversation in the unit tests). A reply cut off and then
closed is a shim fault (exit code 11), and the test now checks that case.

The bring-up case of no band reaching 4N first slowed the ring by a
frequency offset that put band 15 at VH at 90% of 4N at N = 28. It passed at
tt and ss, but at ff the offset of -7.32 GHz left band 8 at VM at -0.08 GHz
(calibrate bench at ff, model with the logic, run of commit 40d452f). The
ring never counted in BIAS_WAIT, so the logic ended in its time-out (FAIL
reason 5, exit code 9) and not in FAIL reason 1. At ff the bank spans about
1.9 to 1 from band 15 at VH to band 8 at VM, so no single offset can slow
the one below 7 GHz and keep the other counting. The case now speeds the
ring up instead. An offset puts band 0 at VL 10% above 4N at N = 20, which
is +2.46 GHz at tt, +3.39 GHz at ss and +1.30 GHz at ff, with band 8 at VM
at 7.1 to 8.5 GHz, well inside the 8-bit window count. A scratch rerun of
that case on the three corners' fits ended in FAIL reason 1 and exit code 5
at each, and so did the whole bench at tt, ss and ff on commit d83efc6.

3.5 LOCKED with a dead detector
-------------------------------

Lock detection judged e alone. e counts whole prescaled edges, 62.5 MHz of
output frequency a count a window, so a dead detector handed over less than
about 2 MHz off moves e by under a count in 32 windows and LOCKED rose. LOCKED
also cleared the retry counts, so a loop that cycled between lock and loss
never reached FAIL. The new test e_ramp_with_dead_comparator_never_locks
(logic bench, cocotb on the table ring) reproduces the ramp with the ring
held 0.5 to 3.0 MHz off: on the old rule LOCKED rose, and with the check it
never does, with a frozen comparator or one that beats.

LOCKED now also needs the comparator's evidence (luazi-clock helper logic,
section 5.6), a failed check counts as a loss, and the counts are cleared
only after 8192 cycles of LOCKED. The planted fault lock_count_not_restarted
was refreshed against the new lock_detect, with its first lines unchanged,
and on copies of commits d886326 and c2e6cdc with the patch applied the
Icarus run of test_sequence failed lock_count_restarts and
lock_after_32_steady_windows.

3.6 False check failures in a working loop
------------------------------------------

The first check (two nudges, flip on 6 of 8 cycles from cycle 2, hold on
blocks of 16, servo stepping at 12 of 16) failed a working loop once at tt
in the calibrate cases on a saved fit (loss_of_lock, model with the logic),
through its NDN flip. The testbench applies a nudge one cycle later than the
circuit would, so the window's first cycle was not yet moved. The servo also
stopped 4 to 5 codes short of the balance, at 38 or 39 against 43.7, because
its dead band let it rest at a density of 60 to 65%, and on the table ring
about one check in ten lost a hold block of 16 to a run of one sign.

A script that follows the RTL's rules on the model plant (development runs,
not part of a bench) then sized the check at tt, ss and ff. Steps at 11 and
5 of 16 bring the servo within a code or two of the balance, the flip
window starts at cycle 3, holds are judged on blocks of 32, and four nudges
make up for a flip that passes on 5 of 8. With the fixed 3 uA nudge the
phase step is only 2.3 to 2.6 ps at ff, where flips on 6 of 8 failed 4 to 9%
of working checks.

3.7 A dead detector ended in its time-out
-----------------------------------------

With the check in place, the calibrate case dead_detector (ring set 5 MHz
off at every hand-over, saved tt fit) ended in FAIL with reason 5, not 6.
The check failed within 560 cycles of hand-over, while the ring was still
5 MHz off, and in FREQ_TRACK each steering charge of STEP_GAIN (abs(e) -
1/2) / n rounded to no cycles, so hand-over never came and the state timed
out after 8192 cycles. Before, e had drifted for longer first and tracking
failed with reason 3. A FAIL with reason 3, 4 or 5 after a failed check now
carries reason 6, which is what the failure was.

3.8 Nudge size over corners
---------------------------

The nudge of the model is a fixed 3 uA for the PULSE width, its nominal
design value, which the calibrate bench does not fit yet. Its phase step
runs 3.95 to 4.42 ps at tt, 4.96 to 6.95 ps at ss and 2.30 to 2.58 ps at ff
for N = 20, 24 and 28 (noiseless model plant on the block fits that the
calibrate bench made at tt, ss and ff). The step goes as Kv/f0 x Q x R, and against tt
that product is 1.41 times larger at ss and 0.48 times at ff (PULSE 1.62 and
0.84 ns against 1.19, R x 1.2 and x 0.8, Kv/f0 0.67 and 0.65 /V against
0.77). At ss the step leaves the +-5 ps band that cold start is judged on,
so the last nudge sets the cold-start time, and at ff it is only about two
noise sigma. No fixed current meets both, because the band needs the ss step
under about 4.3 ps and the flips need the ff step over about 2.5 ps, a ratio
of 1.7 against the corners' 2.9.

Three attempts were made on the model.

1. The nominal 3 uA. The cocotb cases on the saved ss fit gave cold starts of
   9.41 to 11.24 us.
2. A fixed 2.2 uA. The steps are 3.63 to 5.09 ps at ss and 1.68 to 1.89 ps at
   ff (noiseless plant), so N = 20 at ss still leaves the band and ff flips
   would fail more often. Not run further.
3. A nudge charge equal to the pump's own charge for 30 ps of timing error at
   the trim in use, which holds the step at 3.92 to 4.73 ps at every corner
   and N (noiseless plant). On a scratch copy of commit ca4e3e5 with only the
   plant's nudge changed, the calibrate cases on the saved ss fit all passed
   (35 of 35), with cold starts of 4.81 to 6.40 us and 4.97 to 5.58 us with
   the offsets at 3 sigma.

The third needs the pump's nudge to be drawn from its trimmed slices, a
circuit change outside the logic, and it was not made. The fourth attempt
changed the circuit's own sources instead.

4. Nudge sources sized over corners and measured by the fit. The pump DC
   deck now reads the NUP and NDN currents into VCTRL at the corner, and the
   plant takes the measured current at the present VCTRL for the PULSE
   width. The sources of section 2.19 give 2.0 to 2.4 uA at tt, 1.4 to
   1.8 uA at ss and 2.7 to 3.3 uA at ff. On the calibrate bench's own fits
   (runs of commit b1287c6 at tt and 605ad5a at ss and ff) the noiseless
   plant, locked at the band and trim that the helper picks, gives steps of
   2.93 to 3.47 ps at tt, 2.68 to 3.91 ps at ss and 2.35 to 2.77 ps at ff
   over N = 20 to 28 and both signs. In the whole bench every cold start
   came within 10 us at every corner (worst 7.246 us at tt, 6.326 us at ss
   and 6.366 us at ff) and every flip of a working loop passed. One case
   missed at tt, dead_detector_m5mhz, and section 7.11 gives it.

3.9 A frequency step read as a dead detector
--------------------------------------------

In the whole calibrate bench at tt (commit ca4e3e5, model with the logic)
the bring-up case bringup_lost_too_often ended in FAIL with reason 6 where
it expects 4. The case steps the ring by 200 MHz once PHASE_LOCK or LOCKED
has lasted 128 cycles. After the first return OFS is kept, so the check was
already in its first nudge by then, the step spoilt the flip, and the check
failed 13 cycles after the step, before e had closed the window that shows
the loss. A failed check now waits two window ticks, and a loss of e in the
same cycle or before makes it an ordinary loss. A scratch rerun of the same
stepping on the saved tt fit then ended in FAIL with reason 4.

3.10 Bring-up wait shorter than a dead detector's path to FAIL
--------------------------------------------------------------

The wait of section 3.4 was set from LOCKED alone. A dead detector reaches
its verdict only after the returns to FREQ_TRACK and a second band search,
and in the calibrate bench at tt (model with the logic, run of commit
f47023f) the case dead_detector ended in FAIL 63.84 us after reset. The
program would have given up at 40.96 us with its own time-out (exit code
10), without the logic's reason, and it never wrote STOP, so the helper
went on driving the ring after the program had exited.

The wait is now bounded by the logic's longest path to LOCKED or FAIL. A
waiting state with time-out T is left after at most T + 1 cycles. BIAS_WAIT
is passed once, BAND_SEARCH and GAIN_TRIM once a band search, and
FREQ_TRACK and PHASE_LOCK once a hand-over attempt, of which every band
search is allowed RETURN_LIMIT + 1. The bound is SEARCH_LIMIT band searches
of that kind, which does not rely on the return count being kept across a
search. LOCKED has no time-out, and the retry counts are cleared only after
CLEAR_CYCLES of LOCKED, so a shorter stay can fall between two polls and
leave the counts as they were. Each hand-over attempt is therefore allowed
one stay of CLEAR_CYCLES as well. The parameters are read from
rtl/luazi_ctrl.sv by scripts/wait_bound.py, which writes them with the bound
into the generated header sw/luazi_wait.h. A unit test regenerates the
header and fails when it differs, and the script stops on a missing
parameter, a value that is not a plain number, a TIMEOUT parameter that it
has no place for, or one that the top does not pass down. With the RTL of
commit f04c147 (TIMEOUT_BIAS 1024, _BAND 1024, _TRIM 2048, _TRACK 8192,
_PHASE 4096, RETURN_LIMIT 2, SEARCH_LIMIT 2, CLEAR_CYCLES 8192) the bound
is 130065 cycles (520.3 us), covered by 2034 polls 64 cycles apart, one more
than the cycles need for the register path's latency.

On its own time-out the program writes STOP, reads STATUS back, which must
read IDLE, and reports the state and reason of its last poll with exit code
10. FAIL reason 6 (detector not working) has its own exit code, 14. In the
run of commit f47023f the bring-up program saw the dead detector's FAIL
63.96 us after START and reported reason 3 with exit code 7, so the new case
bringup_dead_detector, which expects reason 6, was a miss until the logic's
detector check was merged.

With the detector check merged, bringup_lost_too_often ended in reason 6
and exit code 14 instead of reason 4 (calibrate bench at tt, model with the
logic, run of commit 9701596), for the cause and fix of section 3.9. The
results below are from the calibrate bench (model with the logic) at tt on
commit 1414301 and at ss on commit ae43bcb, which differs from it only in
this document.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Case
     - tt
     - ss
   * - bringup_dead_detector, outcome
     - FAIL reason 6, exit code 14, no lock reported
     - FAIL reason 6, exit code 14, no lock reported
   * - bringup_dead_detector, START to verdict
     - 49.14 us
     - 24.44 us
   * - bringup_lost_too_often, outcome
     - FAIL reason 4, exit code 8
     - FAIL reason 4, exit code 8
   * - failed bring-up cases
     - 0 of 11
     - 0 of 11
   * - LOCKED seen after START
     - 10.68 to 11.20 us
     - 10.68 to 11.20 us

The same runs at the R crossings of the trim headroom rows (tt and ss with R
nominal and R -20%) also failed 0 of 11 bring-up cases, with the dead
detector's verdict 23.66 to 71.50 us after START, well inside the bound of
520.3 us.

3.11 Offset servo on the pump's trim and CEN
--------------------------------------------

.. rubric:: Dead detectors ended in FAIL 3 or 4

A dead sampler's VS no longer follows OFS in either plant, because the trim
now moves the pump and not the comparator's threshold (b65bdb3, 97b83b7).
Its sign is then one-sided. The calibrate bench at tt on a scratch copy of
5cc7f15, with a nominal trim of 1.5 mV a code written into the pump record
because the pump DC deck did not yet measure it (model with the logic),
passed 31 of 35 cases and 10 of 11 bring-up cases. dead_detector and
dead_detector_p5mhz ended in FAIL 3, dead_detector_m5mhz and
dead_detector_helper in FAIL 4, and bringup_dead_detector exited with
reason 3, none with LOCKED. At one code a block the servo took 2032 cycles
to code 255, and the detector check waited for STATION_LIMIT (2048 cycles,
8.2 µs), while a ring 4.4 to 5 MHz off moved e by three counts within about
6 µs. Each return was therefore taken as an ordinary loss of lock.

The servo now slews one code a cycle from the 32nd equal decision in a row
in PHASE_LOCK, and the detector check fails a 128-cycle stretch in which
OFS sits at 0 or 255 and every decision has the same sign (a82e69d). A dead
sampler now fails its check about 1.3 µs after hand-over. The same scratch
run with a run length of 8 passed all 35 and 11 cases (cold start 7.114 µs
at N = 21).

.. rubric:: A run of 8 let a dead pump's beat swing OFS

With a run length of 8 the logic bench at tt failed
test_sequence.dead_detector_never_locks in Icarus and Verilator (FAIL 4
instead of 6, working tree of a82e69d). A dead pump 5 MHz off beats with
half-periods of 25 cycles, each half-beat started the slew, and OFS swung
about 17 codes each way. Stationarity never held, the check waited for
STATION_LIMIT and e moved first. The run was raised to 32, longer than the
half-beat of any beat above 3.9 MHz, whose blocks then stay still for the
nudges to judge. The logic bench at tt then passed 102 of 102 tests (a82e69d,
lint 0, latches 0, unknown outputs 0).

.. rubric:: The table plant decided a cycle late

The logic bench's table plant (tb/plant.py) computed COMP at REFO's rise
from the outputs of the cycle just ended, so its decision reached the
retiming flop one cycle after the comparator's would. With CEN, the servo
takes COMP exactly one cycle behind CEN, and such a plant would have handed
the first cycle of every LOCKED block a held decision. The plant now
decides at REFO's fall with the cycle's own OFS, CEN and nudge, and holds
COMP while CEN is low (b65bdb3). This was found by reading, not by a failed
run.

.. rubric:: Calibrate bench at the ss crossings

The rows trim_headroom_ss_r_nominal and trim_headroom_ss_r_low read only c*,
which depends on the hold ladder's taps and the ring's tuning. The bench now
runs its cases only where SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RSCALE and
SIGNOFF_CSCALE equal the named corner's own values in the limits file, and
at a crossing it fits the ladder and the ring alone (ff8e04f). At ss with
rscale 1.0 the bench took 390 CPU-seconds before (284 for the fit and 106
for the cases, 3cadcf9) and 91 after (ff8e04f), and both runs gave a
headroom of 4.391 codes (c* = 11.109 at N = 28, model). Note that
`signoff sim ... calibrate --corner tt` also puts the two crossing rows at
tt, where rscale 1.0 is tt's own value, so that command runs the cases twice
and the crossing at rscale 0.8 once.

.. rubric:: dead_detector_m5mhz judged a sequence still retrying

After the merge of the pump's DC deck, the calibrate bench at tt (c551607,
model with the logic, trim from the fit's own pump record) passed 34 of 35
cases and 11 of 11 bring-up cases, with the worst cold start 7.138 µs at
N = 21. dead_detector_m5mhz ended in FREQ_TRACK with reason 0 at the case's
own bound of 80 µs. Its detector check had failed at 8.30 µs, but the
return's FREQ_TRACK ran to its time-out and a second band search followed,
so the logic had not yet given its verdict. The dead-detector cases now run
to the logic's longest path to a verdict, 130065 cycles (520.3 µs), read
from the bound that the bring-up wait is generated with (44c277a). The same
case then ended in FAIL 6 at 80.93 µs with no LOCKED.

The calibrate bench at tt on 44c277a passed 35 of 35 cases and 11 of 11
bring-up cases (model with the logic). The worst cold start was 7.138 µs at
N = 21. OFS settled at 136 to 138 in the cold starts, where the pump's
systematic offset of 7 mV is 9.6 codes of 0.7317 mV, and at 120 to 154 in
the offset cases. Every dead detector ended in FAIL 6 within 21.9 to
80.9 µs.

.. rubric:: Flow with the 8-bit trim and CEN

The stock flow (make flow) on the logic with the 8-bit OFS, CEN and the
servo's slew (44c277a, routed layout, slow and fast Liberty corners with a
5% derate) gave a worst setup slack of 0.1423 ns (slow corner), a worst hold
slack of 0.0225 ns (fast corner), no routing violations and no DRC errors in
13.36 CPU-minutes. Before the slew (b65bdb3) it gave 0.1459 ns and 0.0225 ns
with no violations in 12.18 CPU-minutes. CEN is constrained with OFS, NUP
and NDN, to settle within the first 45% of the cycle.

The calibrate bench at ss on 44c277a (model with the logic) passed 35 of
35 cases and 11 of 11 bring-up cases, with the worst cold start 6.926 µs at
N = 25. Its fit measured a trim step of 0.7121 mV, a reach of 87.41 mV down
and 94.17 mV up, and a largest step of 0.7982 mV. At the two ss crossings
the same command fitted the ladder and ring alone in 101 and 103
CPU-seconds and gave a headroom of 4.391 codes with R nominal and 3.321
codes with R low (model).

The calibrate bench at ff on 44c277a (model with the logic) passed 35 of
35 cases and 11 of 11 bring-up cases, with the worst cold start 6.326 µs at
N = 28. Its fit measured a trim step of 0.7549 mV, a reach of 95.73 mV down
and 96.77 mV up, and a largest step of 0.9184 mV. The crossing at rscale
1.0 fitted the ladder and ring alone in 226 CPU-seconds (headroom 5.117
codes), and the point at rscale 0.8, which is ff's own value, ran every
case again with the same figures.


4. Random jitter
================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so random jitter is an estimate from simulated sensitivities and
.noise, made by luazi/jitter.py. The kit's model cards carry no noise
parameters, so every .noise run uses BSIM-CMG's default thermal and flicker
parameters, and every figure in this section is an estimate on that basis.

4.1 Method
----------

The ring runs at the band and VCTRL nearest 6.0 GHz with its real loads
(isolation inverters, sampler, prescaler with a kit flip-flop, output
buffer). The band is the first one from band 10 whose VCTRL for 6.0 GHz,
found from one oscillator point at 0.325 V and the loop's Kv, lies within
0.1 V of 0.325 V.

The impulse sensitivity function (ISF) of tap 1 comes from 24 triangle
current kicks into the tap, each 0.25 fC over 2 ps and three cycles apart,
at phases spread over the cycle, in one transient at 200 steps a cycle. An unkicked run with
the same PWL corners at zero current is the reference, so that both runs
share their breakpoints until the first kick. Each kick's phase shift is the
change in the mean timing shift of every tap crossing, on both edges, from
1.5 cycles after the kick to the start of the next pulse.

The noise sources come from 24 points over one cycle of the unkicked run.
At each, tap 1 is held at its sampled voltage through a noiseless 1 ohm
(a VCCS), taps 2 and 3 are forced, and .noise gives each device's current
into tap 1: the white part at 1 GHz and the flicker coefficient at 10 kHz.
The three stages are taken as alike, so the ring's phase noise is three times
that of tap 1, in the form of Hajimiri and Lee ("A general theory of phase
noise in electrical oscillators", IEEE JSSC, 1998):

   S(f) = 3 [ mean(h^2 Sw) + sum over devices of mean(h sqrt(Kd))^2 / f ] / (2 pi f)^2

with h the ISF in rad/C, Sw the summed white current PSD and Kd a device's
flicker coefficient, each at the same phase. The flicker term keeps every
device apart, because independent sources add in power even where their
effective ISFs have opposite signs.

The sources inside the loop are read as below.

.. list-table::
   :header-rows: 1

   * - Source
     - Noise
     - Referred to the output through
   * - sampler
     - integrated .noise on VS while tracking, OSC_S forced at VREF, taken as
       independent samples at 250 MHz and divided by the slope S
     - L/(1+L)
   * - pump
     - input-referred .noise at TRIM 7 with PULSE and SSEN high, times gm
       squared, gated by tau/T (white) and (tau/T) squared (flicker)
     - Z(s) (Kv/f0)/s/(1+L)
   * - filter resistor
     - 4kTR in series with R
     - the divider onto C2, then (Kv/f0)/s/(1+L)
   * - reference path
     - each stage from the kit driver to the falling edge of SCK frozen at
       its output crossing, its noise current integrated over its own delay
       and divided by its current
     - L/(1+L)

L(s) is the loop gain of the architecture's loop dynamics section,
S gm (tau/T) Z(s) (Kv/f0)/s exp(-sT/2), written once in
`jitter.open_loop`. The jitter is integrated from 10 kHz to 125 MHz.

4.2 Figures at tt
-----------------

The table gives the estimate at tt from the development jitter bench
(`signoff sim signoff/luazi_clock.toml jitter --corner tt` at commit
980b7fa, transistors of the schematic, with the nominal loop figures
S = 15 mV/ps, gm = 6.6 uS, tau = 1.4 ns, R = 2 kOhm, C1 = 100 pF, C2 = 2 pF,
Kv = 4.6 GHz/V). The ring ran at band 10 and VCTRL 0.298 V, at 6.008 GHz.
Every figure is an estimate from simulated sensitivities and .noise with
BSIM-CMG's default noise parameters.

.. list-table::
   :header-rows: 1

   * - Source
     - Target (ps rms)
     - Estimate (ps rms)
   * - ring
     - 0.9
     - 0.99
   * - pump and sampler
     - 0.1
     - 0.08 and 0.02
   * - filter resistor
     - 0.2
     - 0.32
   * - reference path
     - 0.3
     - 0.07
   * - total
     - 1.0
     - 1.05

The total is 1.05 ps rms against the specification's limit of 4 ps and its
stretch of 3 ps. The free-running ring gives -82.9 dBc/Hz at 1 MHz and
-106.0 dBc/Hz at 10 MHz (-86.5 and -106.5 dBc/Hz from thermal noise alone).
The ISF has an rms of 0.0266 rad/fC and a mean of -0.0124 rad/fC. The mean is
large because a kick in the low half of the cycle delays the next falling
edge, and so the flicker noise of the fixed footer (NF1) and of the pull-up
(NP1) sets the ring's noise below about 1.3 MHz. The filter resistor is over
its share because its transfer to the output peaks near the bandwidth. The
reference path gives 0.19 ps rms an edge, the largest part in the SCK
predriver. The bench took 203 and 229 s of CPU on one core, ngspice
included, in two runs that gave the same figures.

4.3 Kick charge and symmetry
----------------------------

The first runs kicked 2 fC. Development runs at the same point (scratch
decks through the same functions, before the window fix of section 4.4),
with 2, 1, 0.5 and 0.25 fC, gave an ISF mean of -0.0206, -0.0152, -0.0132 and
-0.0123 rad/fC and an rms of 0.0299, 0.0281, 0.0271 and 0.0267 rad/fC.
The ISF moved with the charge late in the low half of the cycle, where the
tap is below the bank switches' threshold and takes the kick without the
bank. With 2 fC the same bench (before that fix) gave -81.6 dBc/Hz at
1 MHz for the free-running ring and 1.18 ps in all. The bench now kicks
0.25 fC, whose largest shift is 0.32 ps, and prints the largest spread of the shift within one settled window (kick_scatter_ps) so
that the numerical floor stays in view. It was 0.0028 ps in the run of
section 4.2.

The estimate takes the three stages as alike. Development runs that kicked
taps 2 and 3 in the same way (0.25 fC, same point, same code as the run of
section 4.2) gave an ISF rms of 0.0288 and 0.0266 rad/fC and a mean of
-0.0119 and -0.0120 rad/fC, against 0.0266 and -0.0124 rad/fC at tap 1.
Tap 2, which drives the prescaler's isolation inverter, is 8% above tap 1
in rms, so the ring's thermal part may be about 6% (0.25 dB) higher than
the estimate. The noise sources of taps 2 and 3 were not run.

4.4 Failures met
----------------

- .noise wrote no per-device vectors, and wrdata stopped with 'no such
  vector'. ngspice keeps each device's contribution only when the analysis is
  given a summary interval, so the frozen ring's .noise ends in 1.
- The frozen ring's operating point went through gmin stepping, which met a
  singular matrix at the bank switches' inner nodes before the transient op
  converged. The run helper reads that warning as a failure, so the frozen
  ring deck and the pump and sampler decks skip gmin stepping (gminsteps=0).
- Under the sign-off tool's start-up file, the reference path's operating
  point failed for biases some 10 uV away from ones that had converged, with
  the sampler's shorted dummy singular (section 1.3). The transient now starts
  from uic and uses the second reference edge, and the frozen stage decks
  leave out the loads, which change no noise current into a held node.
- After 24 kicks the crossings had moved by over 8 ps in all, more than a
  twelfth of a period, and pairing each crossing with its nearest failed.
  Crossings are now paired in order against the shift already reached.
- With 0.25 fC one settled window spread by 0.054 ps, against 0.003 ps in
  every other. Its last crossing fell inside the next pulse, which starts 1 ps
  before the kick's centre. Windows now close half a pulse width early.

4.5 In the model bench
----------------------

The model bench calls the same estimate at tt with the loop of its own fit
(the detector's measured charge slope, gm at the picked trim code, Kv/f0 at
the lock point) in place of the nominal figures above. On the present
circuits of sections 2.10 and 2.11 its run
`signoff sim signoff/luazi_clock.toml model --corner tt` gave 1.12 ps rms
from 10 kHz to 125 MHz at 6.0 GHz: ring 1.07 ps, filter resistor 0.31 ps,
pump 0.09 ps, reference path 0.06 ps and sampler 0.04 ps. The free-running
ring gave -82.8 dBc/Hz at 1 MHz and -106.0 dBc/Hz at 10 MHz. Every figure is
an estimate from simulated sensitivities and .noise with BSIM-CMG's default
noise parameters. The development jitter bench was removed once the model
bench printed the figure. doc/phase_noise_tt.png, drawn by
scripts/plot_phase_noise.py through make doc-plots, shows each source at
the output from the model bench at tt in the clean-clone CI run of commit
5fb2c95.

4.6 Singular reference-path deck with the fast passives
-------------------------------------------------------

`signoff sim signoff/luazi_clock.toml model --corner tt` also runs the
bench's ss row of R -20% and C -10% at tt, and that run stopped in the
jitter estimate with 'singular matrix' in the frozen squarer deck (commit
e8940f2), so the command exited 1. ngspice named the thermal node of refbuf's NPU1B against the
source that forced PULN. Each frozen stage deck forced every listed refbuf
node with a voltage source, and at that bias point two forced nodes closed a
loop through the device. The same run at tt with nominal passives passed.

Fix: every frozen node is held through a noiseless transconductance of 1 S
to its own source, as the stage's output already was, so no source sits on
a refbuf node. The scratch run of the reference path alone at tt
(transistors, BSIM-CMG's default noise parameters, estimate) gave the same
stage currents and noise to four figures with either hold (159.57 and
159.56 fs of white edge jitter), and the fast-passive deck now solves
(159.56 fs). After the fix the model bench at tt ran to the end at both
passive ends (model, estimate for the jitter):

.. list-table::
   :header-rows: 1

   * - Run
     - Bandwidth (MHz)
     - Peaking (dB)
     - Jitter (ps rms)
     - S x tau (mV)
   * - tt, R -20%, C -10% (model3 run of section 5.15, commit ea92ae9)
     - 8.94 to 9.18
     - 1.10
     - 1.13
     - 11273
   * - tt, R +20%, C +10% (`make crossings` line, commit 44a4641)
     - 11.37 to 11.77
     - 0.60
     - 1.12
     - 11198

The second run predates the sweep's frequency steps and the slope reading
of sections 5.15 and 5.16, and exited 0. `signoff sim
signoff/luazi_clock.toml model --corner tt` at commit 0bafba3, before the
slope reading, also exited 0, with 9.08 to 9.33 MHz, 1.09 dB, 1.12 ps and
11728 mV at R -20% and C -10%. `make crossings` now holds both lines.

The same reading found that the frozen decks never moved the kit driver's
input to its frozen source. The body of the deck was one multi-line entry,
so the line that renames the driver's input never matched, and the driver
stage was frozen with its input at the pulse source's 0 V. With the input
frozen, the driver's current at its crossing is 46.9 uA against 75.3 uA,
and the reference path's white edge jitter at tt is 177.2 fs against
159.6 fs (same scratch run).

5. Behavioural model
====================

The model splits the loop into fast and slow parts, as in Efficient and
Flexible Simulation of Phase Locked Loops, Part I (Sections III to V). The
fast parts run open loop on transistors at the corner, and the slow part is a
phase-domain loop stepped once per reference cycle. luazi/model.py holds both.
The model bench (benches/model.py) runs every block fit at its corner, saves
the fit as fit.json in its run folder and prints the loop figures for N = 20,
24 and 28.

5.1 Block fits
--------------

Every fit includes the corner's header and cells, so no number is carried
from one corner to another. The table lists the block benches.

.. list-table::
   :header-rows: 1

   * - Fit
     - Deck
     - Result
   * - Detector
     - Bias, refbuf, sampler and pump on transistors. REF comes from a kit
       inverter driven by a 30 ps edge source. OSC_S comes from a copy of the
       ring's 128-fin isolation inverter, driven by a 128-fin stage with a
       tap's load behind a taper from a 6.0 GHz source. The pump works into
       R, C1 and C2 started at VM, and a 0 V source reads its current.
     - Charge per reference cycle and held sample against the timing offset,
       15 offsets over one oscillator period (one a reference cycle after
       two settling cycles, ten of them 4.5 ps apart near the zero), the
       PULSE width and its delay after the sampling instant
   * - Pump at DC
     - Bias and pump, VS swept with PULSE and SSEN high, VCTRL and C1's top
       plate held by sources that read the currents
     - gm at all 16 trim codes, FUP and FDN against C1's top-plate voltage
   * - Hold ladder
     - Filter at DC for each HSEL, then C1 released 100 mV above VM as HOLD
       rises
     - VL, VM, VH and the settling time constant of C1
   * - Logic edge
     - Kit flip-flop clocked through a kit inverter, its QN on the pump's FUP
       input, C1's top plate held at VM
     - Delay and first-order time constant of the FUP current, from its 50%
       and 90% points after the clock edge
   * - Control step
     - Ring with its prescaler, sampler, output buffer and counter loads,
       VCTRL stepped 30 mV through 100 Ohm
     - Lag of the frequency step, where the lines fitted to the edges before
       and after it cross, used as the control low-pass's time constant
   * - Tuning
     - The osc bench's deck through measure_points
     - Bands 8 and 15 at VM, each pick for N = 20, 24 and 28 with its
       neighbour across 4N at VM, each pick at VH, and the N = 24 pick at
       VL, 0.15 V, 0.50 V and VDD

The timing offset is the oscillator's rising crossing less SCK's falling
crossing, both at VDD/2, positive when the oscillator is late, as in the
loop bench. The detector sweep runs at TRIM 8, and other codes scale its
charge by the DC gm ratio. Bands not measured take a monotone cubic of the
period in the band code between measured bands, and the end segments' slopes
beyond them. The tuning curve is the N = 24 pick's, normalised at
VM and scaled per band by its own VM-to-VH gain. It is held at its value at
0.15 V below that point, where the ring saturates, and never extended
(section 5.17).

5.2 Phase-domain loop
---------------------

The plant's state is V_C1, V_CTRL, the low-passed control voltage V_LP, its
integral, and the FUP and FDN currents. The filter (R, C1 and C2 with the
corner's rscale and cscale), the ladder's conductance while HOLD is set, the
control low-pass and the first-order switching of the helper currents form
one linear system. Each reference period is cut at the logic-edge delay, the
logic edge's 50% point, the sampling instant (T/2 after the REFO edge) and the
ends of PULSE, and every piece is advanced exactly with the zero-order-hold
matrices of scipy.signal.cont2discrete. The ring's phase grows by
f(band, V_LP) over each piece, with V_LP its mean there, and PRE rises every 8
ring cycles from a phase drawn from the seed.

At the sampling instant the timing error of the nearest rising crossing sets
the pump charge from the measured characteristic. Within 40 ps of the
zero-charge offset the curve is read in time at any ring frequency, and beyond
it the rest of the ring's period is stretched onto the rest of the measured
one, so saturation and the wrap at half a period stay in. The charge enters
V_CTRL as a constant current over PULSE. The pump acts on the held sample, so
a die's pump offset and the balance trim move its balance in VS and not the
characteristic in time. The plant reads VS at the timing error from the same
characteristic and adds tau (I(VS - dV) - I(VS)) to the charge, with dV the
balance's move from the fitted pump's (the die's offset less 7 mV, less the
trim's fall at OFS read from the pump DC deck's balance at every code), I
the pump's DC output current at TRIM 8 and tau the charge slope over S times
the DC gm. Near the zero this moves the lock point as a shift in time would,
and over a beat it also moves the mean charge a cycle, which a shift in time
leaves unchanged. Controls sampled at the REFO edge act
after the logic-edge delay: the helper currents start their exponentials
there, and HOLD, HSEL, band, trim, EN and SSEN switch at the edge's 50% point.

The table gives the plant's interface. Controls are the logic's outputs as
sampled at the REFO edge that starts a period, and each call of step advances
one reference period (4 ns).

.. list-table::
   :header-rows: 1

   * - Item
     - Meaning
   * - Plant(fit, ndiv, kv_scale, detector_scale, start_vctrl, start_phase_s, frequency_offset_hz, seed)
     - A plant at N from a CornerFit. kv_scale scales every band's tuning
       about VM, detector_scale the pump's charge (0 is a dead detector),
       frequency_offset_hz is added to every band. start_vctrl presets C1 and
       VCTRL (VM by default) and start_phase_s is the timing error at the
       first sampling instant. The seed sets the prescaler's phase.
   * - Controls(en, band, trim, hold, hsel, fup, fdn, ssen)
     - The logic's outputs for one period, checked against their widths
   * - step(controls)
     - PRE rising edges within the period (s from its start) and a State
   * - State
     - time_s at the end of the period, vctrl_v and c1_v there,
       frequency_hz, and phase_error_s at this period's sampling instant
       (late positive, NaN while EN is low)
   * - disturb(phase_s, frequency_hz)
     - A step of the ring's timing (positive later) and frequency
   * - phase_trajectory(fit, ndiv, band, trim, c1_v, start_phase_s, cycles)
     - Phase error per cycle from presets with the pump on and the helper
       idle, C1 at the model's own lock voltage when c1_v is None

For the loop figures the open-loop gain in seconds of timing error is
L(s) = (K_d/T) Z(s) (K_v/f_0) / s / (1 + s tau_lp) exp(-sT/2), with K_d the
charge slope at the trim code, Z the filter, K_v at the picked band's lock
voltage and the delay a 4th-order Pade approximant. The bandwidth is where
L/(1 + L) falls 3 dB below its DC value, and the peaking is its largest gain.
A 2 ps phase step on the stepped plant follows this linear loop within 1.5%
rms of the step (tests/test_model.py, synthetic corner).

5.3 Fitted figures
------------------

The figures below come from one `signoff sim signoff/luazi_clock.toml model
--corner X` run a corner here, with the first cut of the pulse and the trim
rule with GAIN_TARGET = 96 (block figures on transistors, loop figures from
the model). These are the last runs, after the tuning points were cut. An
earlier run a corner with band 0 among the tuning points gave the same
figures at tt and ss and moved the ff fit slightly (section 5.8). The table
gives the block fits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - S at the sampling instant (mV/ps)
     - 8.46
     - 5.70
     - 11.95
   * - PULSE width tau (ps)
     - 1960
     - 1941
     - 1971
   * - S x tau (mV)
     - 16575
     - 11056
     - 23545
   * - Charge slope at TRIM 8 (fC/ps)
     - 0.108
     - 0.062
     - 0.192
   * - Zero-charge offset (ps)
     - -26.7
     - -33.5
     - -21.1
   * - Charge limits over the period (fC)
     - -2.17, 2.05
     - -1.50, 1.73
     - -3.01, 2.53
   * - gm at TRIM 8 (uS)
     - 6.99
     - 5.65
     - 8.87
   * - gm at TRIM 15 over TRIM 0
     - 2.54
     - 2.36
     - 2.59
   * - FUP, FDN at VM (uA)
     - 54.6, 55.5
     - 53.8, 56.0
     - 64.0, 65.5
   * - VL, VM, VH (V)
     - 0.223, 0.340, 0.429
     - 0.211, 0.318, 0.399
     - 0.236, 0.360, 0.453
   * - Hold settling time constant (ns)
     - 81.6
     - 122.6
     - 53.6
   * - Logic delay, switching time constant (ps)
     - 50.8, 1.6
     - 70.6, 2.6
     - 38.2, 1.3
   * - Control low-pass (ps)
     - 2.4
     - 0.1 (floor)
     - 2.2
   * - Bench CPU time (s)
     - 362
     - 388
     - 627

gm x R holds within 3% over the corners (0.0140, 0.0136 and 0.0142 at TRIM
8), so the loop gain moves with S x tau, which spans 11056 to 23545 mV.

The whole-transistor lock runs of CI's sign-off run (the lock-run presets in
the README) give two cross-checks. They ran at N = 24 in bands 10, 13 and 5,
the model's picks, with C1 preset by open-loop runs to 0.298, 0.344 and
0.367 V, against the model's lock voltages of 0.293, 0.346 and 0.368 V. They
settled at -27.8, -38.4 and -21.2 ps, against zero-charge offsets of -26.7,
-33.5 and -21.1 ps here. The ss gap of 4.9 ps was not traced at
the time. The sweep's OSC_S came from a driver with a fixed tap load rather
than from the ring, so its edge at ss was one suspect, and section 5.15
gives the sweep on the ring's own edge that replaced it.

5.4 Loop dynamics
-----------------

The gain trim's rule fails at every corner and N with GAIN_TARGET = 96. With
VH 81 to 93 mV above VM, c_M/Delta lies between 15.7 and 23.8, and
c* = 1.5 c_M/Delta - 8 between 15.6 and 27.8, beyond 15.5. The helper would
stop in FAIL (reason 2), so the bench leaves bw_min_mhz, bw_max_mhz and
peaking_db unprinted and gives the loop at TRIM 15, the nearest legal code,
under names ending in _clamped. The table gives those figures (model, same
runs).

.. list-table::
   :header-rows: 1

   * - Corner, N
     - Band
     - c_M, c_H
     - c*
     - Bandwidth at TRIM 15 (MHz)
     - Peaking at TRIM 15 (dB)
   * - tt, 20
     - 7
     - 629, 669
     - 15.59
     - 12.36
     - 0.70
   * - tt, 24
     - 10
     - 793, 841
     - 16.78
     - 11.93
     - 0.72
   * - tt, 28
     - 11
     - 863, 915
     - 16.89
     - 11.46
     - 0.73
   * - ss, 20
     - 11
     - 623, 660
     - 17.26
     - 7.88
     - 0.75
   * - ss, 24
     - 13
     - 755, 794
     - 21.04
     - 6.80
     - 0.82
   * - ss, 28
     - 15
     - 906, 944
     - 27.76
     - 5.19
     - 0.99
   * - ff, 20
     - 2
     - 645, 684
     - 16.81
     - 17.29
     - 0.74
   * - ff, 24
     - 5
     - 764, 809
     - 17.47
     - 16.83
     - 0.75
   * - ff, 28
     - 8
     - 926, 980
     - 17.72
     - 17.06
     - 0.75

Even with a legal code at every point the window of 7 to 14 MHz is missed:
ss runs at 5.2 to 7.9 MHz and ff at 16.8 to 17.3 MHz at the same code, a
spread of 3.3 to 1. S x tau alone moves by 2.13 to 1 from ss to ff, because
S goes as 1/(R C) of the slope network while PULSE stays the hold
half-period. At ss and N = 28 the top band's Kv/f0 at its lock voltage of
0.295 V is 0.50 per volt, against 0.63 to 0.72 elsewhere, which the trim
could take up only with a legal code. Peaking stays at or under 0.99 dB at
TRIM 15 and reaches 1.39 to 1.84 dB at TRIM 0 (same fits), so it rises as
the loop gain falls. GAIN_TARGET = 62 puts the tt codes at 7 and 8, and with
it the rule passes at every point of these fits, but the loop still spans
5.2 MHz (ss, N = 28, TRIM 15) to 12.3 MHz (ff, N = 28, TRIM 9), 2.4 to 1
(model, same fits). The logic met the same failure in the calibrate cases
(section 7.5).

Fix: the pulse is timed by the slope network's own resistor and capacitor
kinds, and GAIN_TARGET was set again for codes near the middle at tt
(sections 2.10 and 2.12).

5.5 Singular node in the detector's operating point
---------------------------------------------------

The first detector sweep computed an operating point, and its gmin stepping
warned of a singular matrix at the internal drain of the sampler's shorted
dummy, as the whole deck's had (section 1.3). The shared runner fails any
run whose log holds that line. The sweep now starts from uic with C1 and
VCTRL set, and two settling cycles let the bias start before the first kept
cycle.

5.6 Step failures in the detector and control step
--------------------------------------------------

At a 4 ps step the detector sweep stopped at 56 ps with 'timestep too small'
at the output of the kit reference inverter. It runs at 3 ps, and redoes the
sweep at 2 ps and 1.5 ps after such a stop. At ff the control step stopped
the same way at 3.0 ps and passed at 1.5 ps, so it halves its step up to
twice. The logic-edge deck does the same from 3 ps.

5.7 Detector slope from two points
----------------------------------

A sweep of 16 offsets spread evenly over the oscillator period (10.4 ps apart)
left two points within 15 ps of the zero, where the curve is linear over
about 12 ps each way. Ten offsets 4.5 ps apart now cover the zero's spread
over the corners (-21 to -34 ps), and the slope is fitted within 12 ps of it.
Moving from 4 ps to 4.5 ps spacing changed the tt charge slope by 2.4% (0.106
to 0.108 fC/ps), which gives the fit's resolution.

5.8 Tuning points
-----------------

The first tt run measured both neighbours of every pick and ran 14 osc points
and 4 probes, 8.3 CPU-minutes in all. A period linear in the band code
between bands 0 and 15 placed band 10 at 5.82 GHz against 6.20 GHz measured,
so every first pick was in doubt. Band 0 alone took 68 s of CPU, because
measure_points sizes each run from the faster band before it and reran it
longer. Bands 8 and 15 now seed the picks (band 10 then falls 1.9% low at
tt), only the neighbour across 4N is measured, as the band search does, and
the picks settle on measured bands in a second pass. Band 0 is no longer
run, and bands beyond the measured ones carry the end slope of the period
(3.32 GHz for band 0 at tt from the other tt points, against 3.23 GHz
measured). The tt bench then took 6.0 CPU-minutes (11 points, 3 probes)
against 6.6 and 7.4 in two runs with band 0. At ff the picks (bands 2, 5
and 8) lie at and below the seed bands, they settled only in a third pass,
and the bench took 10.4 CPU-minutes (13 points, 4 probes) against 8.0 with
band 0. The ff osc runs also used steps of 1.3 to 2.4 ps against 1.9 to
3.5 ps at tt, since measure_points halves its step after 'timestep too small'
(section 1.5). The CPU time moves by about 10% with the machine's load, and
these figures are single runs. A ring's simulated frequency moves with the
step that measure_points takes from the points run before it, so a different
set of points moved the ff fit slightly (the N = 28 bandwidth at TRIM 15 from
17.04 to 17.06 MHz, the control low-pass from 2.4 to 2.2 ps).

5.9 Kit cells in the operating point
------------------------------------

The logic-edge deck's operating point failed at the kit clock inverter's
output ('Timestep too small; initial timepoint'). It starts from uic and gives
the bias 3 ns before the first clock edge.

5.10 Control low-pass below resolution
--------------------------------------

The lag of the ring's frequency after a 30 mV step came out at -0.7 ps and
2.4 ps in two tt runs of one deck, within the few ps that the edge fit can
resolve. It is kept as measured where positive and floored at 0.1 ps, a pole
far above the loop's bandwidth either way.

5.11 Bandwidth from python-control
----------------------------------

control.bandwidth gave 9.976 MHz for a first-order loop of 10 MHz. The model
finds the -3 dB point by root finding on the closed-loop gain, which the
first- and second-order tests hold to 0.1%.

5.12 Present figures
--------------------

The figures of sections 5.3 and 5.4 were made on the first loop's pulse and
pump with GAIN_TARGET 96. The pulse timer of section 2.10, GAIN_TARGET 61
and the pump's mirror ratio of section 2.11 came after them, and then
GAIN_TARGET 50 and the pump of sections 2.12 and 2.13. The model bench's
figures on the present circuits are those of section 2.13 and of the
README's results table.

5.13 Ring frequency still settling after four cycles
----------------------------------------------------

To save CPU the model's tuning points were moved to frequency-only runs of
the oscillator deck (four start-up cycles, then twelve measured) in one
sweep, in place of runs with the prescaler check (four start-up cycles,
then about 32 measured). In the clean-clone CI run of commit 10d998b the
calibrate bench then failed one case at ff: cold_start_n22 took 10.82 us
against 10 (model with the logic). Band 4 was handed over at VCTRL 0.31 V,
the phase lock slipped four counts, FREQ_TRACK took the loop back at
7.54 us, and LOCKED came at 14.2 us.

Cause: the ring's frequency is still falling after four cycles from the
deck's uic start. Band 4 at VM (0.35993 V) at ff, on the oscillator deck
(transistors), read:

.. list-table::
   :header-rows: 1

   * - Start-up cycles, measured cycles
     - Frequency (GHz)
   * - 4, 12 (the osc bench's frequency-only run)
     - 5.6458
   * - 4, about 32 (the run with the prescaler check)
     - 5.6348
   * - 4, 40
     - 5.6340
   * - 20, 40
     - 5.6289
   * - 40, 12
     - 5.6289

The short run reads 0.30% high and the prescaler run 0.10% high, against
the settled frequency. One count of the gain trim's eight windows is
7.8 MHz, 0.14% at 5.6 GHz, so the short runs moved the fitted band table and
Delta by about a count.

Fix: the model's tuning sweep measures after 20 start-up cycles
(TUNING_SETTLE_CYCLES), a run of 34 cycles, shorter than the prescaler
run's 38. The osc bench and the loop bench keep four: the osc bench's rows
hold margins of whole bands, and the loop bench's band search, trim and
open-loop presets all read the same kind of run, so their bias is common.
The loop bench's own fit for the model comparison (section 6.8) takes its
band's curve from those runs, so it carries the same bias.
The bias sits in osc.py's four start-up cycles, which every frequency-only
run shares; raising them there for every bench would move the osc rows and
the loop bench's band, trim and presets, and was not done or run.

5.14 A start-up SCK edge read as a sampling instant
---------------------------------------------------

At the crossing of the ss process with the ff passives (0.665 V, 100 °C,
rscale 0.8, cscale 0.9, `make crossings`) the model bench stopped with
"detector_t08: 16 cycles read, 15 expected", so the crossing has no
bandwidth, peaking or S x tau figure.

Cause: the detector sweep starts from 0 V on every node (uic), and at this
crossing SCK crosses VDD/2 upward at 7 ps and downward at 8 ps, before the
bias has started and 2 ns before the first reference edge. The sweep's
reading takes every falling SCK crossing as a sampling instant, so it found
18 against 17. The same deck run alone (transistors, 2.1 CPU-minutes)
shows that from the first true instant at 2.047 ns the refbuf works
normally: one SCK fall every 4 ns, and PULSE rising about 59 ps after each
and 1.065 ns wide.

Fix: the sweep's reading takes SCK falls only from FIRST_SAMPLE less a
quarter period, which no other corner or crossing reaches. Before the fix
was made, a scratch run of the model bench
at this crossing with the crossings before 1 ns left out (outside
signoff, no sign-off figure) printed a least bandwidth of 7.50 MHz, a
greatest of 8.94 MHz and 1.24 dB of peaking (model), and S x tau of
11368 mV (transistors), all within their rows, the least bandwidth by
0.50 MHz.

5.15 Detector sweep on the ring's own edge
------------------------------------------

The detector sweep of section 5.1 drove OSC_S from an ideal 6.0 GHz source
through a taper and a copy of the isolation inverter, so its edge was
neither the ring's nor at the frequency of the run. The model then settled
2.0 ps from the transistors at tt, 3.3 ps at ss and 6.0 ps at ss for
N = 20 (design review, finding 15).

The sweep now samples the ring itself. The ring runs free in the band of
the run, with its control held by a copy of the filter started at the run's
VCTRL, and the prescaler, the output buffer and a kit inverter for the
clock-tree root load its other taps. OSC_S comes from the ring's own
isolation inverter. Refbuf, sampler and pump are as before, with the pump
working into R, C1 and C2 started at the same VCTRL. The loop bench sweeps
at the lock run's band and C1 preset (open-loop runs, before the lock run).
The model and calibrate benches sweep at the band that N = 24 picks, from
the VCTRL at which its measured curve meets 6.0 GHz, and move VCTRL by
secant steps on the free run until the ring runs within 2 MHz of 6.0 GHz.
The first model bench run at tt, without those steps, swept the ring at
5.974 GHz, because the tuning curve's three points are read linearly.

Each sweep is two runs of one deck. A free run with unshifted reference
edges (6 ns, then three reference cycles) gives the ring's edge grid from a
straight-line fit to its rising crossings after 5 ns, and the delay from each
source edge to SCK's fall. The sweep then moves each source edge so that its
sampling instant lands on a chosen offset: twelve 4.5 ps apart from -5.5
to -55 ps, last, once the pump's VREF has settled, and the rest of the
period at most 25 ps apart, first. Two settling cycles come before them. The
offsets are read back from the sweep itself, and each sweep writes its
targets, offsets and misses to detector_t08_offsets.csv.

The table compares the model bench's fit at each corner before the change
(`signoff sim signoff/luazi_clock.toml model --corner tt`, commit e8940f2,
ideal source, and at ss and ff the README's figures of the clean-clone run
of 5ce426e) with the run after it (`signoff sim signoff/luazi_clock.toml
model --corner tt,ss,ff -j 2 --out build/signoff/model3`, commit ea92ae9,
ring, slopes read as in section 5.16). Block figures are transistors, loop
figures the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ring in the sweep (band, GHz)
     - ideal, 6.000
     - 10, 6.0000
     - ideal, 6.000
     - 13, 5.9999
     - ideal, 6.000
     - 5, 6.0007
   * - zero-charge offset (ps)
     - -26.35
     - -27.89
     - –
     - -34.94
     - –
     - -20.75
   * - sampled slope S (mV/ps)
     - 8.959
     - 8.656
     - –
     - 5.635
     - –
     - 12.56
   * - charge slope at TRIM 8 (fC/ps)
     - 0.1420
     - 0.1328
     - –
     - 0.0983
     - –
     - 0.1451
   * - S x tau referred to the tt step (mV)
     - 11725
     - 11327
     - 11563
     - 10952
     - 11080
     - 10984
   * - bandwidth over N = 20, 24, 28 (MHz)
     - 10.84 to 11.16
     - 10.00 to 10.28
     - 8.71 to 10.94
     - 7.92 to 9.92
     - 8.50 to 8.70
     - 8.35 to 8.54
   * - greatest peaking (dB)
     - 0.76
     - 0.80
     - 0.71
     - 0.75
     - 1.14
     - 1.15
   * - jitter at 6.0 GHz, estimate (ps rms)
     - 1.11
     - 1.14
     - –
     - –
     - –
     - –

Every row of the bench holds at every corner. The same run put the ss row
of R -20% and C -10% at ss, where the least bandwidth is 7.17 MHz against
7.59 before and the row's 7 MHz, and at tt, where it is 8.94 MHz with
1.10 dB of peaking and 1.13 ps (estimate). The run exited 1 only because
`--corner tt,ss,ff` also put the two jitter rows, given at tt alone, at ss
and ff, where the bench prints no jitter.

The charge slope falls by 6.5% at tt, and the bandwidth by 7.8%. Most of
it comes from reading the slope evenly over its window (section 5.16,
0.1420 to 0.1348 fC/ps on the old sweep's own record), and the rest from
the ring's edge. Note that the charge curve is steepest at its zero, about
0.15 fC/ps at tt between the two points either side of it, so a reading
over 12 ps each way lies about 12% under the small-signal slope, and the
bandwidths above lie low by as much. The phase step of section 6.13 reads
the measured curve itself, not this slope.

The free runs that steer the ring onto 6.0 GHz took 216, 165 and 285 s
of wall time at tt, ss and ff in that run, and the sweep itself 158, 149
and 250 s, against 165 s for the old sweep at tt, with other runs sharing
the machine each time. The model bench's CPU time at tt rose from 6.2 to
9.2 minutes.

5.16 Slopes that moved with the sweep's points
----------------------------------------------

Three sweeps of the ring at tt read S and the charge slope from a
least-squares line through the measured points within 12 ps of the zero,
as section 5.7 set it. They were the loop bench's (band 10, 0.2974 V,
6.0006 GHz, commit 388c1d3), the model bench's first (band 10, 0.2914 V,
5.974 GHz, commit de8e031) and its second (band 10, 0.2973 V, 6.0000 GHz,
commit 0bafba3), all on transistors. Their zeros lay within 0.05 ps of
each other, but S read 8.937, 8.719 and 8.545 mV/ps and the charge slope
0.1350, 0.1395 and 0.1376 fC/ps. The held sample's slope rises from about
8 to 10 mV/ps across the window, and in the third sweep the point 12.15 ps
from the zero fell outside it, which took 4.4% off S and S x tau.

Fix: the record is read by linear interpolation at 25 points evenly spread
over the 12 ps either side of the zero, and the line is fitted to those, so
the fit stays centred wherever the measured points fall. The record must
reach past both edges of the window, so the dense offsets now run from
-5.5 to -55 ps and cover the zeros of every corner with 12 ps to spare.
Read again this way, the three records give S of 8.661, 8.652 and
8.657 mV/ps and charge slopes of 0.1329, 0.1332 and 0.1328 fC/ps. The old
sweep's record of the model bench at tt (ideal source, commit e8940f2)
gives 8.920 mV/ps and 0.1348 fC/ps, against 8.959 and 0.1420 from its
window fit. The test holds a bent curve's slope within 1% of its
derivative at the zero while its points move by a whole spacing.

5.17 Tuning curve beyond the measured points
--------------------------------------------

The model's tuning curve was the N = 24 pick's, measured at VL, VM and VH
and extended linearly beyond them with the end slopes. Band 10 at tt,
measured down to VL (0.223 V, 5.72 GHz), so reached 5.0 GHz at 0.037 V,
where the oscillator deck gives 5.603, 5.587 and 5.584 GHz at 0.15, 0.10
and 0.037 V (transistors). A rate change from N = 24 to 20 on band 10 then
relocked in the model, which the circuit cannot do.

Band 6 at ff with the doubled wire load shows the error at both ends. The
table compares a sweep of the oscillator deck (transistors, circuits of
e8940f2, 20 start-up cycles and 12 measured, as in the model's own runs,
outside signoff) with the model fitted by the calibrate bench at ff with the
doubled load. The older fit (e8940f2) measured its shape band, band 5, at
VL, VM and VH (0.236, 0.360 and 0.453 V), and the newer one (c9792c6) also
at 0.15 V, 0.50 V and VDD. Band 6 itself is run at VM alone in both, so
its curve is band 5's shape scaled by the neighbouring picks' gain.

.. list-table::
   :header-rows: 1

   * - VCTRL (V)
     - Transistors (GHz)
     - Model, e8940f2 fit (GHz)
     - Model, c9792c6 fit (GHz)
   * - 0
     - 5.672
     - 4.837 (-14.7%)
     - 5.677 (+0.1%)
   * - 0.10
     - 5.674
     - 5.254 (-7.4%)
     - 5.677 (+0.1%)
   * - 0.15
     - 5.686
     - 5.462 (-3.9%)
     - 5.677 (-0.1%)
   * - 0.20
     - 5.741
     - 5.671 (-1.2%)
     - 5.744 (+0.1%)
   * - 0.30
     - 6.069
     - 6.086 (+0.3%)
     - 6.058 (-0.2%)
   * - 0.40
     - 6.508
     - 6.490 (-0.3%)
     - 6.495 (-0.2%)
   * - 0.50
     - 6.858
     - 6.885 (+0.4%)
     - 6.846 (-0.2%)
   * - 0.60
     - 7.066
     - 7.278 (+3.0%)
     - 7.057 (-0.1%)
   * - 0.735 (VDD)
     - 7.222
     - 7.809 (+8.1%)
     - 7.215 (-0.1%)

Below about 0.15 V the starving device is off and the ring runs on its
fixed footer alone, so the frequency holds within 0.24% down to 0 V (band 6
at ff) and 0.34% down to 0.037 V (band 10 at tt). Above 0.50 V it still
rises, by 5.3% from 0.50 V to VDD for band 6 at ff.

Fix: the shape band also runs at the pump's compliance ends (0.15 and
0.50 V) and at VDD, and the curve is held at its end values beyond the
measured points and never extended. Below 0.15 V the hold stands in for
the measured saturation, to save a run a fit. The calibrate harness stops
a case with an error naming the time, the state and the voltage once VCTRL
leaves 0.15 to 0.50 V with the ring enabled, because the model's pump and
detector were fitted inside that range. tests/test_model_tuning.py checks
the hold against band 10's points at tt, and that band 10 there cannot
reach 5.0 GHz.

The added points also move the curve between VL and VM, because the
monotone cubic's slope at VL now follows the 0.15 V point. Kv at the lock
points of the model bench's fit at tt was checked on the oscillator deck
(transistors, 20 start-up cycles, runs 10 mV either side, outside
signoff), as listed below.

.. list-table::
   :header-rows: 1

   * - Lock point at tt
     - Transistors (GHz/V)
     - Model, e8940f2 fit (GHz/V)
     - Model, 4ea3cf3 fit (GHz/V)
   * - N = 24, band 10, 0.297 V
     - 4.40
     - 4.08 (-7.4%)
     - 4.63 (+5.1%)
   * - N = 28, band 11, 0.393 V
     - 4.56
     - 4.62 (+1.2%)
     - 4.72 (+3.4%)

Both fits lie within the allocation of 10% for the curvature between the
trim levels and the lock point in the architecture's loop-gain budget, on
opposite sides at N = 24. The model bench (`signoff sim
signoff/luazi_clock.toml model --corner tt`) gave bandwidths of 10.84 to
11.16 MHz at e8940f2 and 11.31 to 12.68 MHz at 4ea3cf3, with N = 24 moving
from 10.84 to 12.68 MHz and peaking from 0.76 to 0.74 dB. At ff (4ea3cf3) it
gave 8.67 to 10.00 MHz and 1.12 dB, against 8.50 to 8.70 MHz and 1.14 dB in
the CI run of 5ce426e. At ss (4ea3cf3) it gave 9.62 to 11.66 MHz and 0.66 dB
against 8.71 to 10.94 MHz and 0.71 dB, and the row at ss with the ff
passives 7.99 MHz against 7.59 MHz. Every row that the bench printed held.
With --corner tt the ss row with the ff passives runs at tt, and there the
jitter estimate's reference-path deck stopped with 'singular matrix' at both
commits, so that crossing of tt with the ff passives has no figure. It lies
outside CI and was not examined further.

The higher Kv at the lock points also narrows the catch of the planted
fault sampler_slope_capacitor, which doubles the slope network's capacitor
and is caught on bandwidth_low. The model bench at ss on a copy with the
patch applied (outside signoff's faults check, `signoff sim ... model
--corner ss`) gave a least bandwidth of 6.26 MHz at e8940f2 and 6.86 MHz at
4ea3cf3 (N = 28, TRIM 15), so the fault is still caught, by 0.14 MHz
against 0.74 MHz before. The fault was not run at tt or ff.

The three runs took 39 s of the 221 s that the fit's oscillator runs
took in the calibrate bench at ff with the doubled load at c9792c6 (wall
time of its one process, from the files' times, 16 points). The bench
printed 294 s of CPU for its fit and 74 s for its cases there, against
333 s and 52 s at e8940f2 (13 points). The model bench at tt printed
427 s of CPU at e8940f2 (11 points) and 463 s at 4ea3cf3 (14 points), and
at 4ea3cf3 476 s at ff (16 points) and 262 s at ss (13 points). All these
runs shared the machine with other jobs, so its load moves the totals by
as much as the added runs do.

5.18 Model agreement at ff and the comparator's memory of the last sample
-------------------------------------------------------------------------

The loop bench at ff (`signoff sim signoff/luazi_clock.toml loop --corner
ff`, commit fd115ac, N = 24) gave model_error_pct 24.42% against the
settling run (behavioural ring and prescaler, every other block on
transistors), with the model settling 1.69 ps earlier than the transistors
(-21.86 against -20.17 ps over the last 50 cycles) and the two trajectories
alike in shape: from cycle 12 on they differ by 1.6 to 1.9 ps, and that
offset is most of the rms difference over a transistor spread of 6.68 ps.

Scratch runs from that bench's own decks placed the cause. The table gives
their figures (transistors, and the model against the settling run).

.. list-table::
   :header-rows: 1

   * - Run, ff
     - Figure
   * - settling run, comparator strobed (bench, fd115ac)
     - settled phase -20.17 ps, model_error_pct 24.42%
   * - settling run, comparator idle (CEN low, same deck)
     - settled phase -21.51 ps, model_error_pct 7.65% against the same model
   * - detector sweep, comparator strobed, dense offsets stepped down (bench's order)
     - zero-charge offset -20.52 ps
   * - the same sweep with the dense offsets stepped up
     - -18.84 ps
   * - detector sweep, comparator idle, stepped down
     - -20.71 ps
   * - detector sweep, comparator idle, stepped up
     - -20.71 ps

With the comparator idle the order of the sweep does not matter. With it
strobed, the zero moves by 1.68 ps when the order is reversed: its input
switch shares VS in each hold phase with the charge that the pair's gate
kept from the hold phase before, so each cycle reads part of the previous
cycle's sample. A step of 4.5 ps a cycle through the dense part put the
zero 0.84 ps early at ff, which gives a share of about 0.16. The same
reversal at tt, from the model bench's sweep, moved the zero by 1.43 ps
(-27.43 against -26.01 ps). In lock the previous sample is the same as the
present one, so the loop locks at the memory-free zero, about 1.0 ps later
than the zero with the comparator idle. Before the comparator joined the
deck the model settled 0.70 ps early at ff (run of 388c1d3), from the
behavioural ring, and the memory added about 0.8 ps to that, which crossed
the row at ff alone. At tt the older offset had the other sign (+0.44
ps), and the fix below took tt from 12.41% (CI run of a5406f8) to 3.71%.

Fix: the detector sweep, when the comparator is strobed, runs each dense
offset twice and reads the second cycle, as the loop in lock sees it. The
model bench's loop figures hold in integer LOCKED, where the comparator is
idle, so its sweep now runs with CEN low and reads each offset once. The
loop bench's sweep strobes the comparator as its lock run does. The loop
bench then gave the figures below (model against transistors).

.. list-table::
   :header-rows: 1

   * - Run
     - model_error_pct (%)
     - settled phase, model less transistors (ps)
     - CPU of the bench (minutes)
   * - ff, fd115ac, settling run
     - 24.42
     - -1.69
     - 24.9 (27.6 when run beside the next)
   * - ff, 4d4cdaa, settling run
     - 11.88
     - -0.84
     - 30.9 (on a loaded machine)
   * - ff, c0526c9, settling run
     - 11.88
     - -0.84
     - 29.0
   * - tt, d40ed15, lock run, whole deck
     - 3.71
     - -0.13
     - 28.2

The zero from the primed sweep at ff is -19.55 ps, within 0.13 ps of the
middle of the two orders. The transistor runs at ff are the same deck in
every row, and their settled phase (-20.17 ps) did not move. The remaining
-0.84 ps at ff is close to the -0.70 ps that the run of 388c1d3 showed
before the comparator, which was put down to the behavioural ring. The ss
corner was not rerun. The sweep with its dense offsets run twice is 126 ns
in place of 78 ns, which cost the loop bench about 2.0 CPU-minutes at ff.

Note that the comparator strobing every cycle moves the loop's lock point
at ff by about +1.0 ps (sweep zeros) to +1.35 ps (settling runs 87 cycles
in), while the comparator bench reports a mean kick of 0.16 ps on the loop's
slope. The lock point therefore steps by about 1 ps at the hand-over from
PHASE_LOCK to LOCKED.


In the clean-clone CI run of 0edad44, with the resized pump and the
comparator whose input switch opens before the latch fires, the loop bench
gave model_error_pct 5.29%, 11.96% and 14.85% at tt, ss and ff (model
against transistors), so the row is met at every corner.

5.19 Detector gain at the lock point
------------------------------------

The model bench now prints detector_gain_ratio_pct, the slope of the
detector run's charge characteristic at its zero-charge offset (OFS at
mid-code 128, TRIM 8) over the characteristic's largest slope anywhere in
the oscillator period, each read as a line over 12 ps either side of the
interpolated record, and the row detector_gain_at_lock holds it at 90% or
more at every corner. The held sample's own ratio, without the pump, is
printed beside it as sampled_gain_ratio_pct and is judged by no row. The
steepest point is read on a grid of 0.5 ps. Where it falls among the
coarse points, 25 ps apart, the peak reads up to 4% low, so the ratio there
errs high, never low. The table gives the model bench's figures
(`signoff sim signoff/luazi_clock.toml model --corner C`, transistors).

.. list-table::
   :header-rows: 1

   * - Run
     - charge ratio (%)
     - held ratio (%)
     - zero-charge offset (ps)
     - steepest point (ps)
   * - tt, 6d03bd3
     - 78.97
     - 83.54
     - -27.91
     - -17.92
   * - tt with R -20% and C -10%, 6d03bd3
     - 85.35
     - 86.25
     - -22.89
     - -16.86
   * - ss, d40ed15
     - 59.91
     - 72.27
     - -34.57
     - -17.33
   * - ss with R -20% and C -10%, d40ed15
     - 69.43
     - 76.92
     - -25.51
     - -16.41
   * - ff, c0526c9
     - 89.89
     - 88.07
     - -20.73
     - -16.06

The row is missed at every corner. The lock point, where the pump's charge
is zero, sits 10 to 17 ps later than the steepest point, and at ss the
pump's gm also grows toward low VS (its charge saturates at -3.0 and +4.7
fC), so the charge ratio falls further than the held sample's. This is the
pump's offset of design review finding 33 at mid-code OFS. It is left to the
balance trim and the pump's resizing, and the row's figures go to
signoff/pending. The same bench at tt before the sweep's comparator was
idled (79a2e5e) gave 77.80%, and 84.38% with the fast passives.


The sampled edge is an RC step from the isolation inverter, whose slope
falls in proportion to the distance from its final value, so it is steepest
at its foot near 0 V, and VREF lies well up it. At ss the sampling switch's
smaller overdrive at VREF takes a further part of the slope there. The
attempts below were run as detector sweeps alone on scratch copies of
014b209 (each corner's own band and VCTRL at 6.0 GHz from the CI run of
0edad44, comparator idle, TRIM 8, transistors). Charge slope is the change
against 0edad44 at the same corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss ratio (%)
     - tt ratio (%)
     - ff ratio (%)
     - charge slope change, ss, tt, ff (%)
   * - 1. switch made a transmission gate (10-fin slvt PMOS beside the NMOS)
     - 82.40
     - not run
     - not run
     - +14.5 at ss
   * - 2. NMOS switch of 20 fins, dummy of 10
     - 78.56
     - not run
     - not run
     - +6.5 at ss
   * - 3. pull-up to VDD, foot at 0.25 VDD (RIN 3.2 kOhm, RUP 9.6 kOhm)
     - 98.64
     - 98.43
     - 99.05
     - -3.9, -2.1, -4.4
   * - 4. pull-up, foot at 0.20 VDD (RIN 3.0 kOhm, RUP 12 kOhm)
     - 91.76
     - 94.75
     - 97.85
     - -0.5, +0.5, +1.3
   * - 5. pull-up, foot at 0.22 VDD (RIN 3.08 kOhm, RUP 10.9 kOhm)
     - 93.75
     - 96.32
     - 98.81
     - -1.4, -0.3, +0.2

A stronger switch raises S at VREF, but not the ratio to 90%, and it moves S
x tau at ss alone by as much as the charge-slope row's whole window. A
resistor from SIN to VDD lifts the foot of the edge toward VREF. With RIN
parallel to RUP held at the first cut's 2.4 kOhm, the slope at VREF is
unchanged to first order and the steepest slope falls to meet it. A foot at
0.28 or 0.33 VDD left no rising zero within the sweep's points, because the
held foot then sits at or above VREF, and a foot at 0.25 VDD puts the
charge product at ff 4.4% lower, under its floor of 273.3 mV. Attempt 5 was
kept (5397b8f). Its charge spans -3.35 to +2.23 fC at ss and -3.14 to
+2.64 fC at tt, where the first cut spanned -3.11 to +4.02 and -3.10 to
+3.40 fC, so the side of a pull-in on which VS lies under VREF loses a
quarter to nearly half of its charge. The detector sweep's dense points now
run from +10 to -39.5 ps, because the zero moved to -13 to -22 ps.

5.20 Model agreement after the pull-up
--------------------------------------

The lock run starts its first sampling instant START_OFFSET ahead of the
ring's rising crossing. With the pull-up the lock point moved 8 to 14 ps
later, so the 10 ps start left the step response 24.0, 31.1 and 23.4 ps
at tt, ss and ff, against 36.3, 45.1 and 31.4 ps before, and model_error_pct
rose to 18.36, 26.75 and 19.88% (loop bench, runs of 5397b8f, model against
transistors). A foot at 0.20 VDD gave 15.77 and 25.92% at tt and ss. The
model leads the transistors by 4 to 6 ps over the first eight cycles, where
the ring of the transistor deck still runs about 0.8 MHz off the open-loop
preset, and the smaller step gives that lead a larger share of its rms.
START_OFFSET is now 22 ps, which starts 36.3, 43.7 and 36.3 ps off lock, the
size of step that the bench ran before, and gives 12.89, 17.96 and 14.01%
(scratch runs of 7dc6911 with the new start). In the same runs the tenfold
run at ss put -0.153 fC on the filter from 4.63 ps late, where the 10 ps
start had given +0.125 fC from 4.59 ps. Its sign turns on the preset state,
as at N = 20 (section 6.20). The table adds three starts run at ss on
scratch copies of 0829221 (loop bench, whole transistor deck) to the runs
above, 10 ps on 5397b8f and 22 ps in the CI run of 494e756.

.. list-table::
   :header-rows: 1

   * - START_OFFSET (ps)
     - tenfold charge (fC)
     - model_error_pct (%)
   * - 10
     - +0.125
     - 26.75
   * - 16
     - -0.006
     - 22.62
   * - 18
     - -0.047
     - 21.12
   * - 20
     - -0.093
     - 19.72
   * - 22
     - -0.153
     - 17.96

The charge falls steadily with the start, and no start meets both rows, so
the 22 ps start was kept and lock_tenfold_correction at ss stands in
signoff/pending until the tenfold run starts from the lock run's own state.

5.21 Bandwidth after a temperature move
--------------------------------------

Band and TRIM are picked once, at START, and held in LOCKED, where a loss
is abs(e - e0) >= 3, which a tracking loop never reaches. A die that
calibrates at one end of 0 to 100 C and runs at the other therefore holds
N x 250 MHz by moving VCTRL along the same band. The temp_move bench fits
the blocks at 0 and 100 C at the corner's process and supply (ladder, pump,
detector sweep and every band that either end picks, with the shape band
measured up to 0.60 V), picks band and TRIM at one end by the helper's
rules and figures the loop at the other end's lock point. Its first runs,
signoff sim at each corner on the commit that adds it (model on transistor
fits), are in the table below, with each end calibrated in place for
comparison; the clean-clone CI run of 02d7b19 gave the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least bandwidth (MHz)
     - Greatest bandwidth (MHz)
     - Greatest peaking (dB)
     - In place, both ends (MHz)
   * - tt
     - 5.31 (cal. 0 C, N = 24)
     - 12.29 (cal. 100 C, N = 21)
     - 1.21 (cal. 0 C, N = 24)
     - 8.85 to 10.22
   * - ss
     - 2.59 (cal. 100 C, N = 27)
     - 12.23 (cal. 100 C, N = 22)
     - 1.68 (cal. 100 C, N = 27)
     - 7.56 to 10.16
   * - ff
     - 2.91 (cal. 0 C, N = 23)
     - 12.55 (cal. 100 C, N = 28)
     - 2.61 (cal. 0 C, N = 23)
     - 7.81 to 10.18

Two causes add. The ring slows as it warms, so the held band's lock point
rises: at ff from 0.396 to 0.604 V at N = 23, where Kv falls from about
4 to 1.18 GHz/V, and at tt by 0.04 to 0.08 V. At ss the ring's drift is
small, but band 15, the fastest, locks N = 27 at 0.223 V at 100 C and
0.173 V at 0 C, below the starving device's threshold, where Kv is 0.93
GHz/V. And the held TRIM is the calibration end's: the trim rule reads the
ring's gain between VM and VH, and at 100 C it picks 2 or 3 codes more than
at 0 C for the same band, so a die calibrated cold and run hot loses loop
gain even where Kv holds: at ss the moves from 0 to 100 C keep Kv at 3.60
to 3.96 GHz/V and give 6.51 to 8.35 MHz. Calibrated in place, every N at both ends meets 7 to 14 MHz
and 1.5 dB, so a re-calibration at the running temperature would meet the
rows.

Attempts, each the temp_move bench at ff on a scratch copy with the ring's
starving changed in all three stages (fixed footer NF, 32 fins rvt;
starving device NV, 16 fins slvt):

.. list-table::
   :header-rows: 1

   * - Ring
     - Least (MHz)
     - Greatest (MHz)
     - Peaking (dB)
     - Gain trim
   * - as built
     - 2.91
     - 12.55
     - 2.61
     - in range
   * - 1. NF 16 fins
     - 7.52
     - 11.99
     - 1.23
     - fails at every N at 0 C
   * - 2. NF 16, NV 8 fins
     - 5.81
     - 10.54
     - 1.49
     - in range
   * - 3. NF 24 fins
     - 5.23
     - 12.21
     - 1.61
     - in range
   * - 4. NV 8 slvt with 16 lvt fins
     - 5.43
     - 9.95
     - 1.57
     - in range
   * - 5. NV 8 fins
     - 0 (7 moves unreached)
     - 6.08
     - 3.24
     - fails at 7 N
   * - 6. NF 8 fins
     - 11.35
     - 18.87
     - 0.94
     - fails at every N

A lighter fixed footer puts more of the ring's current under VCTRL, which
both raises Kv and lowers the ring's drift with temperature: with NF at 16
fins band 11 at VM falls 2.7% from 0 to 100 C, against 7.2% for band 5 as
built, and the lock point moves 0.01 to 0.04 V. But Kv rises to 5.4 to 8.6
GHz/V, and the trim's c* falls to -1.3 to -0.7 at 0 C. Bringing it back
needs a pump gm per code about 1.8 times lower, which takes the detector
and pump's share of the loop gain, charge_slope_product, out of its window.
Where the trim stays in range (attempts 2 to 4) the lock point still moves
0.01 to 0.11 V and the held TRIM still differs from the running end's, and
the least bandwidth stays under 6 MHz. A seventh attempt, on the logic's gain target at tt
(model on the bench's fits), ran the target from 40 to 75: at 50 the moves
span 5.31 to 12.29 MHz, wider than the 2:1 window, so no target meets both
ends.

The fix is a re-trim from LOCKED when the lock point or the gain has moved:
for that the logic needs a sensor of the lock point, such as a comparator
of C1's top against the ladder's taps, which the macro has not got, and a
PHY that accepts the re-lock. Neither is built, so bandwidth_low_temperature_move
and peaking_temperature_move stand in signoff/pending with the product's
own figures, and bandwidth_high_temperature_move is met.

The ss fit at 0 C first stopped in the pump's DC deck, with a singular
matrix on the thermal node of the pump's NWS device unseeded and on CGN
seeded. A 1 GOhm shunt on every node, unseeded, ran it clean (10 and 1000
GOhm still stopped on VBN), so that is now the DC deck's third start
(detector.run_seeded), 0.3 nA over the control range against the pump's
microamperes.

After these rows went into signoff/pending, the datasheet's description
(section 1) and the README's opening paragraph still said that the helper
holds the loop gain still over PVT, which the held codes do not do once the
temperature moves. Both now say that the gain is set at every START and
that LOCKED holds band and TRIM, so the bandwidth moves with temperature,
and point to the datasheet's section 6.3 for the figures.

6. Sign-off runs
================

The loop bench and the osc bench set CI's time. With the 1.0 us lock runs
(45 to 55 minutes at tt and ss, 95 to 99 at ff, section 1.4) CI took 98 to
107 of its 120 minutes. This section gives the length that a lock run needs,
the cheaper presets and oscillator runs, and the two runs that replace the
lock run at ff.

6.1 Lock run length
-------------------

The lock run starts about 37 ps from its settled phase, well outside the
detector's linear range of about 13 ps, so the pump works at its limit and
the phase error falls at about 0.5 ps/ns. It crosses the settled phase at
about 90 ns, overshoots by 6.8 ps at 200 ns, and then returns with the
R C1 tail. The charge put on C1 during the pull-in, not the small preset
error of C1, sets how long the run must be.

The evidence is the 1.0 us lock run at tt made by the landed bench (whole
transistor deck, 3 ps step, band 10, TRIM 1, C1 preset 0.29778 V, start
error 36.7 ps), run with `signoff sim signoff/luazi_clock.toml loop --corner
tt`. It printed the same figures as CI's earlier runs: settled phase
-27.768 ps, phase error 0.054 ps, no cycle error, 0.928 mW and 49.66% duty.
The table below gives, from the phase error of that run, the settled phase
and the phase error over the 50 reference cycles that end at each length,
against the settled phase at 1.0 us.

.. list-table::
   :header-rows: 1

   * - Run length (ns)
     - Settled phase less the 1.0 us run's (ps)
     - Phase error about it, last 50 cycles (ps)
   * - 450
     - -3.30
     - 2.54
   * - 500
     - -2.31
     - 2.18
   * - 600
     - -1.03
     - 1.08
   * - 650
     - -0.62
     - 0.74
   * - 700
     - -0.35
     - 0.58
   * - 800
     - -0.07
     - 0.18

At today's loop gain the run must be at least 610 ns for its settled phase to
lie within 1 ps of the 1.0 us run's. A 450 ns run, the length first
planned from the 200 ns R C1 tail, would still pass lock_every_corner with
2.5 ps, but its settled phase is 3.3 ps off.

The margin for a loop gain 26% lower comes from a calculation, not a run.
A phase-domain loop of the filter of the architecture with a pump that
limits its current, stepped at 50 ps and sampled every reference period, was
fitted to the phase error of the 1.0 us run (gain and limit fitted, rms
misfit 0.6 ps). It gives a settled phase 0.48 ps off at 700 ns at today's
gain and 0.83 ps off with the pump's gain and limit both 26% lower, against
3.0 and 4.9 ps at 450 ns. The lock run is therefore 700 ns.

The 700 ns run of the new bench at tt (whole transistor deck, 3 ps step,
band 10, TRIM 1, C1 preset 0.29776 V from one open-loop run at 6.00004 GHz)
gave the figures below, beside those of the 1.0 us run.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1.0 us run
     - 700 ns run
   * - settled phase (ps)
     - -27.768
     - -28.116
   * - phase error, last 50 cycles (ps)
     - 0.054
     - 0.571
   * - start error (ps)
     - 36.7
     - 37.1
   * - cycle error
     - 0
     - 0
   * - power (mW)
     - 0.928
     - 0.928
   * - duty (%)
     - 49.66
     - 49.64
   * - width of PULSE (ps)
     - 1959.4
     - 1959.4

The settled phases differ by 0.35 ps, inside the 1 ps asked of them, and the
phase error of 0.57 ps is a ninth of the limit of lock_every_corner.

A 700 ns run at 3 ps is 233,000 points. The run above took 51.2 minutes
(13.2 ms a point) on this machine with other runs beside it, and the whole
bench 52.2 CPU minutes. At the 9.7 ms a point of CI's runs (section 1.4) it
would take 38 minutes. The lock run therefore still misses the budget of 30
minutes of one core at tt and ss. Nothing in the run's length is left to
cut. Two ways remain, and neither was tried in a lock run:

- The two kit flip-flops that load REFO and PRE take about 45% of each
  point. In 6 ns runs of the ff behavioural deck at 2 ps (section 6.3) the
  CPU time was 31.7 s with them and 17.0 s without, at the same 3.7 Newton
  iterations a point, because their extracted networks add devices and
  nodes to every iteration. A lighter clock load that is still the logic's
  own first clock stage would bring a 700 ns run to about 20 to 27 minutes.
- A start error nearer the row's 20 ps would shorten the pull-in and the
  overshoot, but the settled phase moves whenever the pulse timing changes,
  and a start error under 20 ps fails lock_start_error.

The lock deck later took the first of them (section 6.6).

6.2 Presets
-----------

The presets at tt now take 1.7 minutes of one core, against 12.2 for the
landed bench in the 1.0 us run of section 6.1 (measured with 16 cycles a
band run, and one open-loop run). The band is found at VM (0.325 V) on the
oscillator deck by the band search of the logic: a
binary search from the top bit, then the neighbour across 6.0 GHz, keeping
the band nearer to it. That takes four or five runs in place of sixteen. Each
run measures 12 cycles after 4 start-up cycles, with no prescaler check, and
takes its step and length from the nearest band already measured. The
oscillator gain is measured as before, 20 mV either side of VM, both runs at
one step.

The open-loop runs of the whole deck that set C1 now stop at 14 ns and
measure the ring from 6 ns. In a 20 ns open-loop run at ff (transistors, 2 ps
step, C1 at 0.367 V) the ring's frequency in 4 ns windows from 2 ns to 16 ns
stayed within 0.15 MHz of 5.9987 GHz, against the preset's tolerance of 0.5
MHz.

The 1.5 ps step is gone. A 700 ns run at 1.5 ps is 467,000 points, about
90 minutes.

6.3 Settling and tenfold runs at ff
-----------------------------------

The FF models at 0 C stop the deck at a 3 ps step (section 1.5), so ff runs
at 2 ps. A 700 ns whole-deck run at 2 ps is 350,000 points, about 68 minutes
at the 11.6 ms a point of section 1.4. Where the working step is under 3 ps,
the loop bench therefore runs the two runs that the specification allows in
place of the lock run.

The settling run is the lock run with the ring's core and the prescaler's
divider replaced by a behavioural model. The model is a phase on the unit
circle, integrated by two capacitors and B-sources, whose frequency is the
whole deck's open-loop frequency at the C1 preset plus Kv times the change in
VCTRL. Kv is measured on the oscillator deck 20 mV either side of that
preset. The three taps are tanh functions of the phase, 120 degrees apart,
and a second phase at one eighth of the frequency drives the prescaler's
output inverter. The trapezoidal rule turns a rotation of w h a step into
2 atan(w h / 2), so w is raised by that factor to run at the fitted
frequency. The taps' tanh gain of 1.5 was set by hand, not fitted to the
ring's edges. The isolation inverters square the edge before OSC_S, and the
settled phase came within 0.15 ps of the whole deck's (below). Every other
device is the transistor deck's own, and these ring and prescaler devices
are kept as drivers and loads:

- the three isolation inverters, so that OSC_S, OSC_D and OSC_O have their
  real drivers and loads;
- the prescaler's output inverter and the kit flip-flop on PRE;
- the gates that VCTRL and OSC_D drive, with their channels tied to the bulk.

The settling run starts from the same band and trim, with C1 set by an
open-loop run of the behavioural deck, and from the same start error as a
lock run. It gives the lock figures. The behavioural deck stops at 3 ps at ff
as well (at 0.5 ns, and at 2.0 ns with the isolation inverters removed), so
it also runs at 2 ps.

The tenfold run is ten reference cycles of the whole transistor deck at the
corner's working step, from the transistor open-loop preset, with the first
sampling instant 5 ps later than the settled phase of the settling run. It
counts the ring's rising crossings between successive sampling instants, and
takes the pump's charge from the filter, C1 dV(C1TOP) + C2 dV(VCTRL) between
the first and last sampling instants. A late ring must get positive charge,
which raises VCTRL and the ring's frequency. Power, duty and the width of
PULSE at ff also come from this run.

The bench ran at ff with the settling run at 450 ns, before the lock run was
lengthened to 700 ns. The table below gives every figure that it printed and
the run that made it. Every run named is on transistors except the ring's
core and the prescaler's divider in the settling run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - band, trim, kv_ghz_per_v
     - 5, 2, 4.2022
     - oscillator deck
   * - vctrl_preset_v, f_open_ghz, step_ps
     - 0.36732, 6.0000, 2
     - open-loop runs, whole deck
   * - model_kv_ghz_per_v
     - 4.1699
     - oscillator deck, 20 mV either side of the C1 preset
   * - model_vctrl_preset_v, model_step_ps
     - 0.36732, 2
     - open-loop run, behavioural deck (5.99993 GHz)
   * - phase_error_ps
     - 0.780
     - settling run
   * - start_error_ps
     - 31.06
     - settling run
   * - cycle_error
     - 0
     - settling run
   * - settled_phase_ps
     - -21.352
     - settling run
   * - tenfold_cycle_error
     - 0
     - tenfold run
   * - tenfold_offset_ps
     - 5.06
     - tenfold run
   * - tenfold_charge_fc
     - 3.40 (first cycle 0.23)
     - tenfold run
   * - correction_sign_ok
     - 1
     - tenfold run
   * - power_mw
     - 1.381
     - tenfold run
   * - duty_pct
     - 46.15
     - tenfold run
   * - pulse_width_ps
     - 1970.8
     - tenfold run

The settling run's settled phase lies 0.15 ps from the -21.2 ps of the
whole-deck 1.0 us run at ff (section 1.7), and power, duty and the width of
PULSE from the tenfold run repeat that run's 1.38 mW, 46.1% and 1971 ps. The
bench took 52.4 CPU minutes: 5.7 for the presets, 43.0 for the settling run
(225,000 points at 11.4 ms) and 4.2 for the tenfold run (24,300 points). At
700 ns the settling run is 350,000 points, about 67 minutes, which was not
run. The behavioural deck was no faster a point than the whole deck (11.4
ms in the settling run against 10.4 ms in the tenfold run, on a machine
shared with other runs), because the blocks that stay on transistors and
the two kit flip-flops take most of each point. ff therefore misses the 30
minutes of a lock run too.

The whole-deck 1.0 us run at ff stays as a command of its own, the bench
loop_whole of the configuration (`python3 benches/loop.py --whole`), which
no row reads. Its result at that time was that of sections 1.4 and 1.7: 99
of its 100 minutes at 2 ps (511,955 points at about 11.6 ms), phase error
0.211 ps, start error 30.8 ps, no cycle error, 1.38 mW, 46.1% duty and a
1971 ps PULSE (transistors), from CI's clean-clone run.

The tenfold figures are the project's own, and two rows hold them:
loop.tenfold_cycle_error at most 0 (lock_tenfold_count) and
loop.correction_sign_ok at least 1 (lock_tenfold_correction). Section 6.14
runs them at every corner.

6.4 Oscillator bench
--------------------

The osc bench ran every band at VCTRL of 0.15, 0.325 and 0.50 V with a
prescaler check in every run, 48 runs at each temperature. Its rows need far
fewer. f_low needs band 0 at 0.15 V, f_high and f_max band 15 at 0.50 V, and
the overlap both ends of every band that reaches into 5 to 7 GHz. A TSPC
divider fails first at its fastest input, so each band's prescaler check is
made at 0.50 V. The bench now runs:

- every band at 0.50 V with the prescaler check, fastest first, each step
  taken from the band above as before;
- band 0 at 0.15 V;
- the low end of each band whose high end reaches 5.0 GHz, from the lowest
  up, stopping at the first band that starts above 7.0 GHz;
- the middle point of the band nearest 6.0 GHz, for kv_per_v_6ghz.

The runs at 0.15 and 0.325 V measure 12 cycles with no prescaler check. The
prescaler runs check two whole PRE periods after the start-up edge, in place
of four, which still catches a ratio other than 8 and a lost or extra edge.
No run takes a step over 3.3 ps: at 0 C a run at 3.6 ps stopped with
'timestep too small', and the landed bench reran 14 points at half the step
at tt and 100 C.

The frequency of one run, measured over different windows of 12 to 32
cycles, moves by up to 0.5 MHz (transistors, the 48 runs of the landed bench
at tt and 100 C), because each edge lies between time points. A figure in GHz
is therefore good to about 0.0005 GHz, and overlap_pct to about 0.2 points.
The table below compares the landed bench with the new one at tt
(transistors, `signoff sim signoff/luazi_clock.toml osc --corner tt`). The
landed bench's 0 C run was not repeated here, so its 0 C figures are those of
section 2.6.

.. list-table::
   :header-rows: 1

   * - Figure
     - Landed, 0 C
     - New, 0 C
     - Landed, 100 C
     - New, 100 C
   * - f_low_ghz
     - 2.98
     - 2.9850
     - 2.7089
     - 2.7091
   * - f_high_ghz
     - 10.62
     - 10.6174
     - 10.1656
     - 10.1653
   * - overlap_pct
     - 123.7
     - 123.91
     - 105.89
     - 106.02
   * - f_max_ghz
     - 10.62
     - 10.6174
     - 10.1656
     - 10.1653
   * - prescaler_errors
     - 0
     - 0
     - 0
     - 0
   * - runs (reruns at half the step)
     - 48
     - 26 (1)
     - 48 (14)
     - 25 (0)
   * - CPU time (minutes)
     - not run
     - 3.90
     - 17.9 (wall)
     - 4.89

Every figure agrees within the accuracy above (0.3 MHz at most at 100 C,
and 0.2 points of overlap against the rounded 0 C figures). The bench at tt
took 8.8 CPU minutes against about 36 for the landed one (twice its 100 C
run), over the 7 that were aimed at. The slow bands cost most, because the
3.3 ps cap puts over 100 steps in each of their cycles, but a longer step
fails at 0 C.

6.5 CPU time
------------

The table below gives the CPU time of each bench at each corner after these
changes, from `/usr/bin/time -v signoff sim signoff/luazi_clock.toml BENCH
--corner C` on this 8-core machine with up to seven other simulations
running beside it. The osc bench runs twice a corner, at 0 and 100 C.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - loop (minutes)
     - 52.2 (lock run 51.2)
     - 50.3 (lock run 49.5)
     - 52.4 (settling run of 450 ns 43.0, tenfold run 4.2)
   * - osc (minutes)
     - 8.8
     - 10.7
     - 11.5

The loop bench at ff was run before the lock run became 700 ns, and with the
settling run at 700 ns it would take about 77 minutes (not run). At ss the
shorter oscillator-deck runs measured Kv as 3.99 GHz/V against 4.03, which
moved TRIM across the rounding point from 2 to 3. The 700 ns run at ss gave a
phase error of 1.06 ps, a start error of 48.5 ps, no cycle error, 0.678 mW,
54.52% duty, a 1940.9 ps PULSE and a settled phase of -39.65 ps (transistors).

The osc bench at ss and ff gave the band plan of section 2.6 again within the
accuracy above, except the overlap at ff and 0 C: 190.76% against 192.5%.
That run reran 16 points at half the step, because the FF models at 0 C stop
the oscillator deck at steps under 3.3 ps as well, and its 7.6 CPU minutes
are the most of any temperature run. The figures of the new bench (transistors)
are below.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - f_low_ghz
     - f_high_ghz
     - overlap_pct
     - Reruns at half the step
     - CPU time (minutes)
   * - ss, 0 C
     - 2.1483
     - 7.9143
     - 80.23
     - 0
     - 4.93
   * - ss, 100 C
     - 1.9141
     - 7.6522
     - 74.92
     - 0
     - 5.74
   * - ff, 0 C
     - 4.0852
     - 13.6773
     - 190.76
     - 16
     - 7.61
   * - ff, 100 C
     - 3.7101
     - 12.9925
     - 137.36
     - 3
     - 3.92

6.6 Clock loads and the present loop
------------------------------------

The two kit flip-flops that stood for the logic's clock loads on PRE and
REFO cost about 45% of every time point of the lock deck, for an input load
that a clock tree's root buffer also presents. The lock deck now loads PRE
and REFO with one kit BUFx2 each, the root buffer that the logic's clock tree
starts with. The osc, duty, model and jitter decks keep their flip-flop
loads, whose runs are short. The ff settling run is 450 ns, the length whose
run of section 6.3 settled within 0.15 ps of the 1.0 us whole-deck run at ff.

The present loop (the RC-timed pulse of section 2.10, the mirror ratio of
section 2.11, the duty loop of section 2.9 and these loads) was checked with
one `signoff sim signoff/luazi_clock.toml loop --corner tt,ss,ff -j 3` run
(transistors), with the calibrate bench at three corners running beside it.
The table gives its figures. At ff the phase, start and cycle figures come
from the settling run, and the power, duty and PULSE from the tenfold run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, TRIM
     - 10, 7
     - 13, 10
     - 5, 8
   * - phase error, last 50 cycles (ps)
     - 0.298
     - 0.200
     - 0.431
   * - start error (ps)
     - 37.4
     - 45.8
     - 31.2
   * - settled phase (ps)
     - -28.48
     - -37.00
     - -21.49
   * - cycle error
     - 0
     - 0
     - 0 (tenfold run 0, correction sign right)
   * - power (mW)
     - 0.955
     - 0.700
     - 1.415
   * - duty at the stub's end (%)
     - 50.26
     - 50.88
     - 49.99
   * - PULSE (ps)
     - 1352
     - 1839
     - 956
   * - CPU of the bench (minutes)
     - 37.3
     - 38.2
     - 39.5

The flip-flop loads' removal saved less than the 45% measured on a 6 ns run,
so the lock run still took more than the 30 minutes of its budget, and the
item stayed open in signoff/pending until the runs of section 6.18. The
700 ns length was shown against a 1.0 us run of the first loop (section
6.1). No 1.0 us run of the present loop was made. Its phase error over the last 50
cycles of these runs is 0.2 to 0.4 ps at every corner.

6.7 Run lengths of the present loop
-----------------------------------

Section 6.1 set the lock run from a 1.0 us run of the first loop. The present
loop (RC-timed PULSE, the 16/11 mirror, the duty loop and the BUFx2 clock
loads) was run for 1.0 us at tt with `signoff sim signoff/luazi_clock.toml
loop_whole --corner tt` (whole transistor deck, 3 ps step, band 10, TRIM 7,
C1 preset 0.29740 V). It printed a settled phase of -28.229 ps, a phase
error of 0.011 ps, a start error of 37.16 ps, no cycle error, 0.955 mW and
50.26% duty, in 50.9 CPU-minutes. The phase starts at +8.9 ps, crosses the
settled value at 60 ns, reaches -33.2 ps at 112 ns and then comes back with
the tail of the filter's zero (R C1 = 200 ns at tt). The table below gives,
from that run's phase error, the settled phase and the phase error over
the 50 reference cycles that end at each length (transistors).

.. list-table::
   :header-rows: 1

   * - Run length (ns)
     - Settled phase less the 1.0 us run's (ps)
     - Phase error about it, last 50 cycles (ps)
   * - 400
     - -1.93
     - 1.23
   * - 450
     - -1.46
     - 0.80
   * - 500
     - -1.12
     - 0.75
   * - 550
     - -0.81
     - 0.61
   * - 600
     - -0.58
     - 0.46
   * - 650
     - -0.39
     - 0.35
   * - 700
     - -0.26
     - 0.30
   * - 800
     - -0.08
     - 0.15

The lock run was first cut to 600 ns, 0.58 ps from the 1.0 us run, and the
loop bench at tt at that length (`signoff sim signoff/luazi_clock.toml loop
--corner tt`, transistors) printed a settled phase of -28.806 ps, the
table's figure for 600 ns, and a phase error of 0.457 ps. CI's budget
(section 6.10) then took it to 550 ns, the shortest length in the table
whose settled phase is within 1 ps of the 1.0 us run's (0.81 ps), with a
phase error of 0.61 ps. The fourth attempt at the budget took it to 450 ns,
whose settled phase lies 1.46 ps from the 1.0 us run's with a phase error of
0.80 ps, close to the 1.20 ps and 1.28 ps of the whole deck at ff read at
the settling run's 350 ns. The 700 ns runs at tt and ss of the same circuits
(loop bench, transistors), read at 450 ns, give phase errors of 0.80 and
0.65 ps and start errors of 38.6 and 46.7 ps.

At ff the settling run has the zero of R C1 at 144 ns (R -20%, C -10%). A
fit of a + b exp(-t / tau) to the 450 ns settling run of the earlier CI run
(after 150 ns) gave a = -21.18 ps and tau = 92 ns, and the settled phase of
the last 50 cycles lies 0.54 ps from a at 400 ns and 0.31 ps at 450 ns. The
settling run was therefore first cut to 400 ns. At that length the loop bench at ff
printed a settled phase of -21.728 ps, a phase error of 0.731 ps and a start
error of 31.43 ps (settling run, behavioural ring and prescaler, every other
block transistors), and the tenfold run started 5.37 ps late of it gave no
cycle error and 4.10 fC of correcting charge (whole transistor deck).

The whole-deck 1.0 us run at ff (`make lock-ff-whole`, 2 ps step, band 5,
TRIM 8, C1 preset 0.36702 V, transistors) then gave a settled phase of
-21.582 ps, a phase error of 0.005 ps, a start error of 31.51 ps, no cycle
error, 1.41 mW and 49.97% duty in 68.2 CPU-minutes. The settling run's
settled phase at 400 ns lies 0.15 ps from it, and read at 350 ns from the
same run 0.52 ps (-22.104 ps, with a phase error of 1.25 ps and a start
error of 31.81 ps). For CI's budget (section 6.10) the settling run is
therefore 350 ns. The whole deck's own settled
phase at 350, 400, 450 and 600 ns lies 1.20, 0.78, 0.47 and 0.10 ps from its
value at 1.0 us, with phase errors of 1.28, 0.91, 0.56 and 0.18 ps over the
last 50 cycles.

6.8 The model against the lock run
----------------------------------

The loop bench now fits the model at its corner from block runs of its own
and steps it from the lock run's presets (band, TRIM, and C1 at the model's
own lock voltage for the band, as the transistor run's C1 was set by
open-loop runs to lock) and from the lock run's first phase error. The
ladder taps and the ring's tuning come from the bench's own runs: the band's
curve is every point the oscillator deck ran on it (the band search's point,
the two points of Kv, the ladder's VM and VH and, at ff, the points about
the preset), kept at least 10 mV apart about VM, with the next band up at
VM as the band table's second entry. The detector sweep, the pump's
currents, the hold ladder's settling, the logic edge and the control
low-pass are the model bench's own functions, run again in this bench. That
fit costs 2.5 to 3 CPU-minutes a corner, most of it the detector sweep.

loop.model_error_pct is the largest difference between the two phase-error
trajectories, cycle by cycle over the shorter run, as a percentage of the
transistors' step (their first error less their settled value), as the
specification's row asks. Beside it the bench prints model_error_rms_pct,
the rms of the difference against the rms of the transistors' error about
their settled value, which is how the row's own text reads. The two differ
because the model settles 1.3 to 2.7 ps from the transistors (the
detector's zero-charge offset measured open loop against the closed loop's
settled phase), and after the step that offset is most of the rms
difference over the 100 cycles in which the transistors' error is almost
nothing. The judged figure was then the first, and the second was printed
only. Section 6.13 swapped them to follow the row's own text.

Figures of `signoff sim signoff/luazi_clock.toml loop --corner C` for each
corner, with the lock and settling runs of section 6.7 (model with its block
fits on transistors, against the transistor runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - compared against
     - lock run, 149 cycles
     - lock run, 149 cycles
     - settling run, 99 cycles
   * - model_error_pct
     - 8.72
     - 6.57
     - 1.85
   * - model_error_rms_pct (printed only)
     - 28.4
     - 30.7
     - 3.58
   * - settled phase, transistors and model (ps)
     - -28.81, -27.47
     - -37.23, -34.54
     - -21.73, -22.06

At ff the transistor trajectory is the settling run's, whose ring and
prescaler are themselves behavioural, so the ff figure compares the model
with a deck that shares its ring. A dry run of the comparison on the earlier
CI run's 700 ns trajectories with the model bench's own fits gave 13.6, 6.5
and 7.4%. At tt the largest difference, 3.3 ps, falls at cycle 29, where the
transistors overshoot to -33.2 ps, 5.0 ps past their settled phase, and the
model to -29.9 ps, 2.4 ps past its own. Over cycles 3 to 12 the transistors
pull in at 3.10 ps a cycle and the model at 2.90, so the model's charge
beyond the detector's linear range is about 7% low.

6.9 The loop bench at ss with the doubled wire load
---------------------------------------------------

The output duty's slow loop (section 2.9) was shown in lock at ss with the
doubled wire load by `signoff sim signoff/luazi_clock.toml loop --corner ss
-D wire=double` (0.30 fF on every local net, whole transistor deck, 600 ns
lock run at 3 ps). Beside the nominal load's run of section 6.8 it printed:

.. list-table::
   :header-rows: 1

   * - Figure (transistors)
     - ss, nominal
     - ss, doubled wire load
   * - band, TRIM, c_M, Delta
     - 13, 10, 756, 39
     - 13, 10, 754, 39
   * - Kv at VM (GHz/V)
     - 3.995
     - 3.989
   * - C1 preset (V)
     - 0.34306
     - 0.34665
   * - duty at the stub's end in lock (%)
     - 50.88
     - 50.89
   * - phase error, last 50 cycles (ps)
     - 0.299
     - 0.481
   * - start error (ps)
     - 46.07
     - 46.78
   * - settled phase (ps)
     - -37.23
     - -38.58
   * - cycle error
     - 0
     - 0
   * - power in lock (mW)
     - 0.700
     - 0.707
   * - PULSE width (ps)
     - 1838
     - 1904
   * - model_error_pct (model against this run)
     - 6.57
     - 7.74
   * - CPU of the bench (minutes)
     - 32.0
     - 29.6

The duty moves by 0.02 points with the doubled load, as in the duty bench
with the ring open loop (50.88% at 6.0 GHz and 51.11% at 7.0 GHz with the
same load, section 2.9). PULSE widens by 66 ps with the load on the RC delay's nodes.

6.10 CI's budget, second and third attempts
-------------------------------------------

CI's budget is 40 minutes on 8 cores and 180 core-minutes summed over every
job, and .ci/run prints both. The first attempt (commit c4afadd) took 47
minutes and about 229 CPU-minutes (section 6.5 and the README of that
commit).

Second attempt, commit 10d998b: lock runs of 600 ns at tt and ss and a
settling run of 400 ns at ff (section 6.7), the behavioural deck started at
the whole deck's working step, the model's Plant keeping each band's VM
frequency (the band period's interpolator was 88% of a step's time, so the
calibrate cases ran four times faster), and the model's tuning points in one
sweep of frequency-only runs. The loop bench gained the model's fit of
section 6.8 (2.5 to 3 CPU-minutes a corner). The loop benches run beside
each other one hour before (section 6.8, six simulations on the machine)
took 30.6, 32.0 and 33.7 CPU-minutes at tt, ss and ff, with lock runs of
25.9 and 26.8 minutes and a settling run of 21.7.

The clean-clone run of .ci/run on that commit printed a wall time of 3424 s
(57 minutes) and 232.9 core-minutes, and failed: the calibrate bench missed
cold_start_n22 at ff (section 5.13). The benches' own CPU figures were loop
45.3, 46.7 and 50.5 minutes at tt, ss and ff, calibrate 6.5, 6.2 and 8.5,
model 8.8, 4.3 and 6.9, osc 5.2 to 8.5 a temperature run (36.5 in all),
duty 3.0, 2.9 and 3.7, and logic 1.9. The same lock deck at tt took 40.0
minutes in that run against 25.9 an hour before, and the ff settling run
35 against 21.7, with three simulations on the machine against six, so
ngspice ran about 1.5 times slower in that hour; the osc, model and
calibrate benches, which ran in the run's first 17 minutes, took what they
had taken before.

Third attempt: the lock run cut to 550 ns and the settling run to 350 ns
(section 6.7), and the model's tuning sweep after 20 start-up cycles
(section 5.13), which gives back part of the fit's saving.

The third attempt's first clean-clone run (commit 85527b3) was stopped by
hand after the osc bench at ff and 0 C passed its 10-minute time-out at
05:46 (its runs at 3.3 ps stop with 'timestep too small' and are redone at
half the step, and ngspice ran slow that hour). The time-outs, which guard
against a hung run and are no budget, were raised: osc 25, model 40, duty
20 and calibrate 45 minutes.

The third attempt's clean-clone run (commit f92dd30, .ci/run on 8 cores
with an empty HOME) ended SIGNOFF OPEN and .ci/run green, and printed a
wall time of 3049 s (50 minutes) and 235.5 core-minutes. The benches' own
CPU figures: loop 39.4, 40.1 and 43.0 minutes at tt, ss and ff, calibrate
8.3, 8.0 and 11.9 (fit and cases), model 11.5, 6.6 and 10.9, osc 6.3 to
10.0 a temperature run (43.2 in all), duty 2.9, 2.9 and 3.7, logic 1.8. The
osc runs took 6.3 to 10.0 minutes against 5.2 to 8.5 in the second
attempt's run, with the same decks, so this hour was slower again. Its lock
figures (transistors): phase error 0.613, 0.406 and 1.254 ps, start error
38.0, 46.2 and 31.8 ps, no cycle error; model_error_pct 8.7, 6.6 and 1.8
(model against the lock runs at tt and ss and the settling run at ff).

The budget is therefore missed after three recorded attempts, and stays in
signoff/pending with these figures. What sets it, from the fast hour's
figures: the lock and settling runs take about 24, 25 and 19 CPU-minutes at
their present lengths (34.1, 33.6 and 27.7 in the third run, over the 30
minutes a lock run may take, so lock_run_time stays in signoff/pending too), and cannot be shorter than the 50-cycle window plus
the R C1 tail of section 6.7; each corner fits the model's blocks three
times (model, calibrate and loop benches, which share no results), 4 to 11
CPU-minutes each; the osc bench runs six times (0 and 100 C at each
corner). On a 2-core machine the 235.5 core-minutes are about 118 minutes,
at CI's hard limit of 120.

6.11 The doubled wire load at every corner
------------------------------------------

`signoff run signoff/luazi_clock.toml -D wire=double -j 4` (0.30 fF on
every local net, commit dd27140, whose circuits and benches are those of
f92dd30) ended SIGNOFF FAIL after 3014 s. Its benches reported 194.4
CPU-minutes: loop 109.3, osc 31.5, calibrate 23.2, model 21.3, duty 7.5
and logic 1.6. Besides the rows in signoff/pending it missed three rows,
all at ff: slope_pulse_product (9963.6 mV against at least 10502, 10777.2
at the nominal load), calibration (1 failed case) and cold_start
(12.37 µs against 10, 6.19 at the nominal load). Every other row held.
The margins of every row at both loads are in the margins datasheet
(luazi-clock margins, section 1).

S x tau at ff falls because the sampled slope falls. The model bench at
ff at both loads (transistors) printed:

.. list-table::
   :header-rows: 1

   * - Figure (transistors)
     - ff, nominal
     - ff, doubled wire load
   * - sampled slope S (mV/ps)
     - 11.93
     - 10.65
   * - PULSE width (ps)
     - 955.6
     - 989.1
   * - S x tau, unreferred (mV)
     - 11399
     - 10539
   * - ladder step VH - VM (mV)
     - 93.19
     - 93.19
   * - charge slope of the pump (fC/ps)
     - 0.1559
     - 0.1549
   * - CPU of the bench (minutes)
     - 8.3
     - 7.9

The pump's charge per picosecond of offset, which sets the loop gain, moves
by 0.6%, so the 7.5% drop of the row comes from S as read at the hold node
0.5 ns after the sample. At ss S moved by +0.7% and the row by +4.2%. Which
net's load lowers the read S at ff was not isolated in these runs, and
section 8.3 traces it to the SCK predriver.

The failed case is cold_start_n26 at ff. At both loads N = 26 takes band 6
and TRIM 8 (c_M 813 and 810, Delta 48 and 47). At the doubled load the
phase lock gave way to FREQ_TRACK at 7.38 and 10.34 µs, each time with
e = -4, and LOCKED came at 15.6 µs with VCTRL at 0.40 V. The cases were
rerun at ff on the nominal-load fit with fields of the doubled-load fit
put in (model with the logic, about 100 s on one core each):

.. list-table::
   :header-rows: 1

   * - Fit
     - cold_start_n26 (µs)
     - failed cases
   * - nominal
     - 5.59
     - 0
   * - nominal, doubled tuning table
     - 9.91
     - 0
   * - nominal, doubled detector characteristic
     - 5.67
     - 1 (lock_at_e2)
   * - nominal, doubled low-pass and logic delays
     - 5.60
     - 0
   * - doubled (the sign-off run)
     - 12.37
     - 1 (cold_start_n26)

The band table alone, 0.2 to 0.4% slower at VM, takes N = 26 to within
0.1 µs of its limit, and the detector's characteristic adds the rest.
Band 6 runs at 6.33 GHz at VM at the doubled load, so 6.5 GHz sits 2.7%
up its curve. Section 8.3 gives the fix of S x tau, and section 8.6 the
cause and fix of the cold start.

6.12 CI's budget, fourth attempt
--------------------------------

The lock run was cut to 450 ns (section 6.7). The spur and mismatch benches,
the two circuit faults and the crossing row came in the same change. The
clean-clone run of commit 5ce426e (.ci/run on 8 cores with an empty HOME)
printed a wall time of 4105 s (68 minutes) and 290.1 core-minutes, and
ended SIGNOFF FAIL on the calibrate case of section 8.4 and the duty fault
of section 8.5. The benches' own CPU figures: mismatch 50.7 minutes,
loop 29.5, 31.0 and 34.9 at tt, ss and ff (presets, lock or settling run,
tenfold run and the model's fit together), calibrate 7.5, 7.5 and 10.5
(fit and cases), model 10.3, 5.5 and 10.6 and 5.5 at the crossing row, osc
5.2 to 8.7 a temperature run, spur 6.9, duty 2.5 to 3.2. The faults check reran the
model bench at the three corners and the duty bench at the three corners.
The mismatch bench alone takes 50 minutes on one core, so it sets the wall
time as well. The lock runs alone were not timed apart from their benches;
each loop bench took about 30 minutes in all.

The budget is missed after four recorded attempts. This attempt saved
about 12 CPU-minutes on the lock runs, and the parts added with it cost
about 75 (mismatch 51, spur 7, faults about 25, crossing row 6). On a
2-core machine 290 core-minutes are about 145 minutes, over CI's hard limit
of 120.

6.13 Model agreement on the row's own figure
--------------------------------------------

The row model_agreement is the rms difference of the model's and the
transistors' phase error over the step response, relative to the
transistors'. loop.model_error_pct is now exactly that: the rms of the
difference over every cycle that both runs share, against the rms of the
transistors' error about their settled value, the mean of their own last
50 cycles. The largest difference against the transistors' step, which
section 6.8 judged, is printed beside it as model_error_max_pct and judged
by no row, with the two settled values and their difference
(settled_difference_ps). tests/test_agreement.py holds the known answers.

Before the detector sweep of section 5.15 the rms figure was 28.4 and
30.7% at tt and ss (section 6.8), over the row's 20%, because the model
settled 1.3 to 2.7 ps from the transistors, and in the 100 cycles after the
step that offset was most of the rms difference.

The loop bench was then run at each corner with the ring-driven sweep
(`signoff sim signoff/luazi_clock.toml loop --corner C -j 1 --out
build/signoff/loop_C`, N = 24, commit 388c1d3). The model is fitted by the
bench's own block runs (detector sweep at the lock run's band and C1
preset, pump, ladder, logic edge, control low-pass, tuning from the
bench's oscillator runs) and never reads the lock run. The table gives the
figures (model against transistors, and against the settling run at ff,
whose ring and prescaler are behavioural).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - compared against
     - lock run, whole deck, 112 cycles
     - lock run, whole deck, 112 cycles
     - settling run, 87 cycles
   * - model_error_pct, judged (%)
     - 12.38
     - 7.74
     - 8.00
   * - model_error_max_pct, printed only (%)
     - 4.94
     - 1.94
     - 2.90
   * - settled phase, transistors (ps)
     - -29.09
     - -37.16
     - -21.25
   * - settled phase, model (ps)
     - -28.65
     - -36.32
     - -21.95
   * - settled phase, model less transistors (ps)
     - 0.44
     - 0.84
     - -0.70
   * - CPU of the bench (minutes)
     - 25.2
     - 25.3
     - 28.0

The row is met at every corner on the first attempt, and the model settles
within 1 ps of the transistors at each. At ff the reference is the
settling run, as the specification allows where the whole-deck run is too
long, so that figure holds the model to a deck whose ring and prescaler
are behavioural. The whole-deck comparison at ff is the
make target lock-ff-whole, which now prints the same figures against its
1.0 us run and is recorded when run.

6.14 The tenfold run at every corner
------------------------------------

`make lock` ran `signoff sim signoff/luazi_clock.toml loop --corner tt`,
which put the two rows given at ff alone (lock_tenfold_count and
lock_tenfold_correction) at tt, where the bench printed no value for them,
so the command exited 1 (design review, finding 19). The tenfold run now
follows the lock run at every corner, from the lock run's own presets and
5 ps late of its settled phase, and both rows hold at every corner. At tt
and ss the power and duty rows still come from the lock run. The runs of
section 6.13 gave (whole transistor deck):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - output-cycle error in any of the ten cycles
     - 0
     - 0
     - 0
   * - start offset from the settled phase (ps)
     - 4.33
     - 4.65
     - 5.31
   * - filter charge over the ten cycles (fC)
     - 0.342
     - 0.211
     - 3.75
   * - correction sign right (1 = yes)
     - 1
     - 1
     - 1

The first cycle at tt puts -0.85 fC on the filter, against the sign of the
offset, and the ten cycles together +0.34 fC, so the figure is the charge
over the whole run and not the first pulse's.

The loop bench also takes N. The configuration's variable ndiv (24 by
default) is passed to the bench's command as --ndiv, so `make lock N=28`
runs `signoff sim signoff/luazi_clock.toml loop --corner tt -D ndiv=28`,
and the run folder's command line reads `python3 benches/loop.py --ndiv 28`.
The presets, the open-loop search, the lock and tenfold counts and the
model comparison all take that N.

6.15 The lock run at both ends of N
-----------------------------------

`make lock-range` runs the loop bench at N = 20 and 28 at tt and ss, each
into its own folder under build/signoff/lock_C_nN. The four runs were made
with the target's own command lines, three at a time (`signoff sim
signoff/luazi_clock.toml loop --corner C -D ndiv=N -j 1 --out
build/signoff/lock_C_nN`), the tt run at N = 20 at commit 0bafba3 and the
others at 6d6ce37. The table gives their figures (whole transistor deck,
and the model against the lock run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, N = 20
     - tt, N = 28
     - ss, N = 20
     - ss, N = 28
   * - band, TRIM
     - 7, 7
     - 12, 8
     - 11, 9
     - 15, 15
   * - phase error, last 50 cycles (ps)
     - 0.600
     - 0.466
     - 0.798
     - 0.989
   * - start error (ps)
     - 39.4
     - 37.7
     - 48.7
     - 44.6
   * - cycle error
     - 0
     - 0
     - 0
     - 0
   * - power in lock (mW)
     - 0.957
     - 0.966
     - 0.688
     - 0.691
   * - duty at the stub's end (%)
     - 50.12
     - 50.37
     - 50.64
     - 51.09
   * - settled phase, transistors (ps)
     - -29.87
     - -27.74
     - -39.80
     - -34.37
   * - settled phase, model less transistors (ps)
     - 0.11
     - 0.28
     - 1.21
     - 0.21
   * - model_error_pct (%)
     - 2.91
     - 11.60
     - 14.34
     - 8.93
   * - tenfold run: cycle error, offset (ps), charge (fC)
     - 0, 4.86, 2.25
     - 0, 5.16, 2.57
     - 0, 4.40, -0.62
     - 0, 5.32, 1.77
   * - correction sign right (1 = yes)
     - 1
     - 1
     - 0
     - 1
   * - exit status of signoff sim
     - 0
     - 0
     - 1
     - 0
   * - CPU of the bench (minutes)
     - 23.5
     - 18.0
     - 16.8
     - 16.9

The loop locks at every point, and the model holds to the transistors
within 15% on the row's figure. At ss for N = 20 it settles 1.21 ps from
them, against 6.0 ps with the old sweep, and so misses the aim of 1 ps
there by 0.21 ps. The other three settle within 0.3 ps.

The tenfold run at ss for N = 20 misses lock_tenfold_correction: started
4.40 ps late of the settled phase, its ten cycles put -0.62 fC on the
filter. At tt and ss the first cycle's charge is negative in every
tenfold run made here, though each starts late (-0.74, -0.78, -1.88 and
-2.05 fC for N = 20 and 28 at tt and ss, -0.85 and -1.92 fC for N = 24),
and at ff it is +0.25 fC. So the run starts with a transient that the
ten-cycle sum carries, largest at ss. One suspect is the pump's VREF,
which starts from 0 V with every node but C1's and VCTRL and takes about
30 ns to settle (section 8.1), and section 6.16 traces the first cycles to
it and gives the fix. At N = 24 the sums are +0.34 fC at tt and +0.21 fC
at ss (section 6.14), so CI's rows hold with little margin. The miss is
listed in signoff/pending.

6.16 The tenfold run's first cycles
-----------------------------------

The tenfold run of section 6.15 at ss for N = 20 was rerun alone from the
bench's own deck, with the pump's VREF, the bias and VS saved (scratch
run, whole transistor deck). It gave the bench's figures exactly (-0.617
fC over ten cycles, -1.877 fC in the first). VREF started from 0 V with
every other node, stood at 0.283 V at the first sampling instant against
its operating point of 0.338 V, and settled over about five cycles (0.316,
0.329, 0.334 and 0.336 V at the next four), while VBN and VBP had settled
before the first instant. The pump compares the held sample with VREF, so
its first cycles put charge against the offset.

Fix: the tenfold run starts VREF at its operating point, from the pump's
own operating-point deck of the jitter estimate (0.3475, 0.3378 and
0.3600 V at tt, ss and ff), because the run is to start in lock. The
tenfold decks of the N = 24 runs of section 6.14 and of the ss run at
N = 20, rerun alone with that start (scratch runs, whole transistor deck),
gave:

.. list-table::
   :header-rows: 1

   * - Run
     - Offset (ps)
     - First cycle's charge (fC)
     - Charge over ten cycles (fC)
     - Correction sign right
   * - tt, N = 24, VREF from 0 V
     - 4.33
     - -0.85
     - 0.34
     - 1
   * - tt, N = 24, VREF at its operating point
     - 4.38
     - 0.48
     - 0.50
     - 1
   * - ss, N = 24, VREF from 0 V
     - 4.65
     - -1.92
     - 0.21
     - 1
   * - ss, N = 24, VREF at its operating point
     - 4.70
     - 0.28
     - 0.96
     - 1
   * - ff, N = 24, VREF from 0 V
     - 5.31
     - 0.25
     - 3.75
     - 1
   * - ff, N = 24, VREF at its operating point
     - 5.30
     - 0.93
     - 3.77
     - 1
   * - ss, N = 20, VREF from 0 V
     - 4.40
     - -1.88
     - -0.62
     - 0
   * - ss, N = 20, VREF at its operating point
     - 4.50
     - 0.22
     - -0.07
     - 0

Every first cycle now corrects, and the margins at N = 24 grow. At ss for
N = 20 the ten cycles still sum to -0.07 fC, so lock_tenfold_correction
stays missed there, and that case stays in signoff/pending. The cause of
the rest was not traced.

The loop bench with this start (commit 7668784, transistors) confirmed
the scratch runs. `make lock` (`signoff sim signoff/luazi_clock.toml loop
--corner tt -D ndiv=24`) exited 0 with every row met: tenfold charge
+0.50 fC, first cycle +0.48 fC, model_error_pct 12.47%, settled phase
0.44 ps from the transistors'. The same bench at ss exited 0 with +0.96 fC,
7.61% and 0.84 ps, and at ss for N = 20 exited 1 on
lock_tenfold_correction alone, with -0.06 fC, 14.34% and 1.21 ps. These
three took 13.2, 13.4 and 12.7 CPU-minutes on a machine that was then
lightly loaded, against 25.2 and 25.3 minutes for the runs of section 6.13
at tt and ss, when it was full.

6.17 The loop bench's model curve after the hold at measured ends
-----------------------------------------------------------------

The clean-clone CI run of commit 54b99ee stopped the loop bench at tt with
"band 10 does not reach 6 GHz between 0 V and VDD", after the lock run and
the tenfold run had finished, so every loop row at tt had no value. The
model now holds a tuning curve at its measured ends and never extends it
(section 5.17), but the loop bench gives the model its own curve of the
run's band from the preset search's oscillator runs, which at tt lie at
0.305 V and above, while 6.0 GHz lies near 0.29 V on band 10. The held
curve then never came down to 6.0 GHz. The model and calibrate benches were
not touched, because their fits measure the shape band at the compliance
ends and at VDD.

Fix: the loop bench also runs its band at 0.15 V, 0.50 V and VDD before the
fit, so that the curve spans the lock point at every corner. The loop bench
at tt with that fix (`signoff sim signoff/luazi_clock.toml loop --corner
tt`, commit e019406, transistors and model) then met every row but
model_agreement, 20.90% against 20, with the settled phases 0.22 ps apart
and the model slower than the transistors over the first 20 cycles. Its Kv
at the lock point (0.297 V) was 3.67 GHz/V against 4.60 GHz/V measured at
VM, because the PCHIP curve between 0.15 and 0.305 V follows the ring's
saturation below VL. Two more runs, 20 mV either side of the C1 preset
(0.2774 and 0.3174 V, transistors), put into that run's saved fit gave Kv
4.65 GHz/V there and 16.0% on the row's figure (5.3% largest difference),
from the same transistor trajectory (scratch replay of the model, no new
lock run). The bench now runs those two points as well, five
frequency-only runs in all.

6.18 CI's budget, fifth attempt
-------------------------------

The mismatch bench now runs its seeds in three processes on 8 cores, and
signoff starts that many fewer jobs less one, so that no more than nproc
run at once (the Makefile's WORKERS). Alone at ss on a loaded machine it
took 26.7 minutes of wall time and 35.9 CPU-minutes, with the figures of
the one-process run (-71.68 dBc, 51.41%). The slope-capacitor fault is now
aimed at the row given at one crossing alone (bandwidth_low_ss_fast_passives),
so the faults check reruns the model bench once in place of three times
(caught at 6.45 MHz on a scratch copy of 9ef53bc). .ci/run prints each
bench's CPU minutes beside the totals, and the budget it prints is 200
core-minutes.

The clean-clone run of commit 54b99ee took 2258 s (37 minutes) and 166.3
core-minutes, but its loop bench at tt stopped after the lock run (section
6.17). The clean-clone run of commit 5fb2c95 ended SIGNOFF OPEN and .ci/run
green in 2796 s (46 minutes) and 230.0 core-minutes, with the flow, its
layout fault and two calibrate crossing rows added. Its benches printed:
loop 21.7, 21.7 and 24.4 CPU-minutes at tt, ss and ff (lock runs 15.3 and
14.9, settling run 13.4), mismatch 28.8, flow 16.1 and its fault 11.6,
calibrate 6.7 to 10.0 a run (five runs), model 5.5 to 8.5 (four runs), osc
2.7 to 4.9 a temperature run, spur 3.7, duty 1.5 to 2.0 and logic 1.6. The
same benches took about 1.4 times the CPU of the earlier run, so the
machine's speed moved again between the two hours. The loop benches start
only after the osc, model, spur and mismatch jobs that their rows follow,
and the faults stage, which runs after every other check, adds 11.6
minutes of flow on one core. The budget is missed after five recorded
attempts and stays in signoff/pending. Every lock run now takes under 30
minutes on one core, so lock_run_time is met.

6.19 CI's budget, sixth attempt
-------------------------------

Two repeated costs were removed. The model and calibrate benches ran the
same block fit at each corner (335 to 542 CPU-seconds of the calibrate
bench's 400 to 600), so they now share it through a cache under build/
whose key is a hash of the header, the cells, every included project file,
the luazi sources and the fit's arguments, and which the Makefile empties
before every sign-off run. A second bench asking for a fit waits on the
first one's lock and then loads it, and a patched copy of the project gets
another key, so a fault run never reuses the product's fit. The flow's
detailed router spent 11 of its 16 minutes on two iterations spread over
most of the block (section 9.2); with one site of cell padding, global
routing kept off M2 and the router reusing the stored pin access, the flow
bench took 9.07 CPU-minutes with the same gates met. The bring-up cases
added about 12 CPU-seconds a calibrate run, and the logic's planted fault
1.1 CPU-minutes.

The clean-clone run of commit 4ce4e79 ended SIGNOFF PASS and .ci/run green
in 2148 s (35 minutes) and 167.3 core-minutes, with all four faults caught,
so the budget of 40 minutes and 200 core-minutes is met. Its benches
printed: loop 17.8, 18.1 and 19.8 CPU-minutes at tt, ss and ff (lock runs
12.7 and 12.8, settling run 11.3), mismatch 23.7, flow 9.7 and its fault
9.3, calibrate 0.9 to 1.1 at the three corners, whose fit was loaded, and
5.7 and 5.8 at the two ss crossings, model 4.3 to 6.9, osc 2.2 to 3.5 a
temperature run, spur 2.7, duty 1.1 to 1.4 and logic 1.2. The loop and
mismatch benches took about 0.82 times their CPU of the run of 5fb2c95,
so this hour's machine was faster. On a machine 1.4 times slower, as
between the two runs of section 6.18, the same work would take about 234
core-minutes, so the margin rests on the machine.

6.20 The tenfold run at ss for N = 20
-------------------------------------

With VREF started at its operating point (section 6.16), `make lock-range`
at ss for N = 20 (`signoff sim signoff/luazi_clock.toml loop --corner ss -D
ndiv=20 -j 1`, the run of b9fce91 on the circuits of b5d91b0) still misses
lock_tenfold_correction. Its tenfold run started 4.49 ps late of the settled
phase of -39.45 ps. The first cycle put +0.19 fC on the filter, and the ten
cycles together -0.12 fC. The run folder's own decks were rerun alone in a
scratch folder with more nodes saved (whole transistor deck, ngspice at the
bench's 3 ps step), and the tenfold deck gave the bench's figures to the
last printed digit. Every figure of this section comes from these scratch
runs on transistors. The table below gives the phase error at each sampling
instant of the rerun and the charge that the cycle after it put on the
filter.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Phase error (ps)
     - Offset from the settled phase (ps)
     - Charge (fC)
     - Running sum (fC)
   * - 0
     - -34.96
     - 4.49
     - +0.189
     - +0.189
   * - 1
     - -35.49
     - 3.96
     - +0.136
     - +0.325
   * - 2
     - -36.06
     - 3.38
     - +0.080
     - +0.405
   * - 3
     - -36.59
     - 2.86
     - +0.029
     - +0.434
   * - 4
     - -37.05
     - 2.39
     - -0.017
     - +0.417
   * - 5
     - -37.46
     - 1.99
     - -0.055
     - +0.363
   * - 6
     - -37.81
     - 1.64
     - -0.086
     - +0.276
   * - 7
     - -38.11
     - 1.34
     - -0.112
     - +0.164
   * - 8
     - -38.35
     - 1.10
     - -0.134
     - +0.030
   * - 9
     - -38.53
     - 0.92
     - -0.150
     - -0.119

The charge of a cycle turns negative at cycle 4, while the phase is still
2.39 ps late of the settled phase, and the running sum turns at cycle 9.

In every run of this section the charge of a cycle follows the phase error
at its start on a straight line. From the bench's start (three runs, at
offsets of 0.07, 4.49 and 9.39 ps) the line is 0.098 fC/ps with its zero at
-36.99 ps, within 0.011 fC rms. Along the lock run's tail (cycles 60 to 110)
it is 0.091 fC/ps with its zero at -37.66 ps. The detector therefore gives
every cycle a charge of the sign of its phase against that zero, and the
ten-cycle sign is decided by where the run starts and where its zero lies.

The lock run has not settled at 450 ns. Over the last 50 cycles its phase
rises steadily by 0.028 ps a cycle, from -40.26 to -38.84 ps, and its charge
is still -0.11 fC a cycle at the end. An exponential fitted to cycles 40 to
111 has a time constant of 46 cycles (186 ns) and an end value of -38.1 ps,
and leaves 0.013 ps rms. The transient has no noise, so the 0.81 ps of
phase_error_ps is the span of this tail and not a random wander, and the
4.49 ps offset does not lie inside any random spread. The settled phase, the
mean of those 50 cycles, lies 1.79 ps before the lock run's zero-charge
phase of -37.66 ps. The other three runs of the same `make lock-range` show
the same tail, rising 0.021 to 0.027 ps a cycle at the end with the mean 0.6
to 1.5 ps before the fitted end value. The model's settled phase (-37.91 ps)
lies 0.25 ps from the lock run's zero-charge phase, so most of the 1.53 ps
between model and transistors at this N can be put down to the lock run's
unfinished tail.

The tenfold run starts from the open-loop preset of C1 and VCTRL (0.352922
V), with VREF at its operating point and every other node at 0 V. The bias
and VREF start within 0.4 mV of their lock values. The duty loop's VADJ
reads 0.198 V at the first instant and settles at its lock value of 0.329 V
by the fourth. The nodes that move through all ten cycles are given in
the table below, at the first and last sampling instants of the tenfold run
and at the end of the lock run.

.. list-table::
   :header-rows: 1

   * - Node
     - Tenfold run, first instant
     - Tenfold run, last instant
     - Lock run, end
   * - hold ladder and select tree, VM and Q (V)
     - 0.367
     - 0.479
     - 0.610
   * - plates of the off bank capacitors, SW13, SW11 and SW10 (V)
     - 0.009
     - 0.012
     - 0.035
   * - VCTRL less C1TOP between pulses (mV)
     - +0.06
     - -0.10
     - -0.12
   * - ring frequency between pulses (GHz)
     - 5.00151
     - 5.00092
     - 5.00072
   * - C1TOP (mV)
     - 352.92
     - 352.92
     - 352.90

The ladder is off in lock (HOLD low), so its nodes float and are charged by
leakage through its off top switch, and they reach 0.61 V only after about
50 cycles of the lock run. The off bank plates still rise at the end of the
lock run (0.009, 0.021 and 0.035 V at cycles 0, 50 and 110) and change the
ring's load slowly. From the bench's start the ring runs 0.8 MHz faster
between pulses than at the end of the lock run, and the detector's zero lies
0.67 ps later than in lock.

Started on the settled phase (offset 0.07 ps), the run held its phase within
0.25 ps of -39.4 ps for ten cycles and put -0.21 to -0.25 fC on the filter
in every cycle, -2.34 fC in all. That charge is the proportional path
holding a fast ring near one phase, and it belongs to the start state, not
to the offset. It is larger than the correction that a start 5 ps late earns
in ten cycles, because C1 moves only some 20 uV in that time. The ten-cycle
sums of the three runs from the bench's start lie on a line of 0.51 fC/ps
that crosses zero at an offset of 4.67 ps, within 0.03 fC. The bench's start
therefore passes only where it lands no more than 0.33 ps short of the aimed
5 ps, and at N = 20 it landed at 4.49 ps.

Three attempts were made, each on the decks of that run folder. None changes
what the row judges. Each counts the ten cycles from the first sampling
instant, takes the charge on C1 and C2 over them, and reads the offset from
the same settled phase of -39.45 ps.

1. C1 and VCTRL start at the lock run's last-cycle values (0.352899 and
   0.352775 V) in place of the open-loop preset, and every other start is
   the bench's.
2. Every node starts at the lock run's own state at 446.93 ns, 1.0 ns before
   a reference edge with the pump idle, and the reference's edges come 4.39
   ps earlier than in the lock run, so that the first instant lands about 5
   ps late of the settled phase. The state is applied by .ic without uic, so
   the operating point holds each node at its saved value and the devices'
   charges agree with it. With uic the compact model's charge states started
   out of step with the node voltages, and the ladder fell from 0.61 to 0.095
   V in the first 30 fs. A control run with the reference unmoved continued
   the lock run, with -38.844 ps at its first instant against the lock run's
   -38.838 ps at that edge and -0.108 fC in its first cycle, and -1.00 fC
   over ten cycles as the tail went on.
3. The lock run runs on for eleven more reference cycles, with those edges
   of its reference moved 5 ps earlier than the lock run's own. The source
   is a PWL source with the lock run's 30 ps edges into the same kit
   inverter, so the first 450 ns are the lock run's (settled phase -39.446
   ps and phase_error_ps 0.815 against the bench's -39.446 and 0.812). The
   same start was also run as a restart from the state of attempt 2.

The table gives the figures of each attempt (whole transistor deck).

.. list-table::
   :header-rows: 1

   * - Run
     - Offset (ps)
     - First cycle's charge (fC)
     - Charge over ten cycles (fC)
     - Cycle error
     - Correction sign right
   * - bench's start, rerun
     - 4.49
     - +0.189
     - -0.119
     - 0
     - 0
   * - attempt 1, C1 and VCTRL from the lock run
     - 4.76
     - +0.214
     - +0.338
     - 0
     - 1
   * - attempt 2, every node from the lock run
     - 4.96
     - +0.300
     - +1.219
     - 0
     - 1
   * - attempt 3, lock run continued
     - 5.58
     - +0.363
     - +1.547
     - 0
     - 1
   * - attempt 3, as a restart from the lock run's state
     - 5.55
     - +0.360
     - +1.531
     - 0
     - 1

Attempt 1 corrects by 0.34 fC, but it is not a fix. Its detector zero
(-36.90 ps) is still that of the bench's start, the ladder and the bank
plates still start far from lock, and 0.14 fC of its gain comes from the
0.27 ps by which its offset grew. Attempt 2 is the run the specification
asks for, ten cycles started in lock. Its zero is the lock run's
(-37.66 ps), and with its control run its ten-cycle sums lie on a line of
0.51 fC/ps that crosses zero at 2.56 ps, so by that line it corrects any
start later than that. Attempt 3 is attempt 2 in the form the bench can run,
because the bench cannot know the settled phase before the lock run ends and
so moves the edges by 5 ps from where the loop stands, which reads 5.58 ps
from the settled phase. Attempt 2 shows that the margin does not rest on
that larger offset. At ss for N = 28, where the bench's start passes, the
same start from that run's own lock state (its lock deck rerun with every
node saved over the last 4 ns, then restarted with the edges 5 ps earlier)
gave 5.27 ps, +0.59 fC in the first cycle and +2.90 fC over ten with no
cycle error, against the bench's 5.31 ps, +0.53 and +2.91 fC.

The miss therefore comes from the tenfold run's start, not from the detector
and not from random wander. The open-loop preset with every other node at
0 V is not in lock. The hold ladder and the bank plates take tens of cycles
to reach their lock values, the ring runs 0.8 MHz fast between pulses, and
the proportional path's answer to that outweighs a 5 ps offset over ten
cycles unless the start lands no more than 0.33 ps short of it. The settled
phase, the mean of a tail that is still rising, lies 1.8 ps before the lock
run's zero-charge phase, which the model's settled phase matches within
0.25 ps. Started from the lock run's own state, the same ten cycles correct
with 1.2 to 1.5 fC. Adopting attempt 3 at tt and ss is a change to the loop
bench. At ff, where no whole-deck lock run exists, the tenfold run would
keep its present start, which corrects there with 3.77 fC (section 6.16).
Until the change is adopted and the loop bench rerun at every corner, the
miss stays in signoff/pending.

6.21 CI's budget, seventh attempt
---------------------------------

Each bench's runs were checked against the rows that read its figures. The
table gives what was moved or cut and what it saved, with the CPU time the
benches print (transistors, runs on a machine shared with other jobs, where
the same deck's CPU time moved by up to 15% between hours).

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - CPU before and after
   * - osc
     - the middle run of the band about 6.0 GHz, read only by kv_per_v_6ghz,
       is no longer run; osc_curves (make curves and the main job) prints
       that figure from its own runs
     - ff, 0 and 100 C: 4.58 and 3.38 against 4.54 and 3.02 CPU-minutes
       (fd115ac against 18e11e0), 27 and 26 runs against 26 and 25, every
       row's figure the same
   * - duty
     - the 20 ns duty run is made at the corner's start point first, and
       the 3 ns tuning runs only after a miss; the start points hit at tt,
       ss and ff
     - tt: 84 against 63 CPU-seconds (fd115ac against 5fda9e4), the same
       figures; ss 55 and ff 75 CPU-seconds after
   * - loop
     - the model's curve no longer runs the compliance ends and VDD, which
       moved the comparison by 0.001 points at ff; the dense sweep points
       are run twice (section above)
     - ff, run side by side: 27.64 against 29.01 CPU-minutes (fd115ac
       against c0526c9), the primed sweep 5.4 against 3.4 minutes and the
       curve's runs 9 against 25 seconds
   * - model
     - the detector sweep runs with the comparator idle, as in integer
       LOCKED, so it needs no second cycle at each offset
     - the sweep deck alone at tt, run side by side: 142.8 CPU-seconds
       strobed against 144.1 idle, so no saving beyond the second cycles
       that the loop bench pays
   * - spur
     - none found: every run feeds ref_spur_dbc through the preset or Kv at
       the lock point
     - not rerun

Runs that no row reads but that were left in place: the hold ladder's
settling run and the logic-edge run in the model and loop benches (under
15 CPU-seconds a bench, kept because the fit's format needs them for the
calibrate bench's plant), and the helper and nudge sweeps of the pump's DC
deck (a few seconds).


The clean-clone CI run of commit 0edad44 (`bash .ci/run` with an empty
HOME on 8 cores) ended SIGNOFF OPEN with every failed item in
signoff/pending and all four planted faults caught, in 2797 s and 215.4
core-minutes, against 47 minutes and 256.2 core-minutes in the run of
a5406f8. The benches printed: loop 20.1, 20.0 and 27.5 CPU-minutes at tt,
ss and ff, mismatch 25.8 at ss (the spur seeds at mid-code with the
comparator idle, against 35.3), calibrate 8.5, 7.5 and 10.7 at the three
corners and 1.3 at each ss crossing, comparator 3.4 a corner, model 4.3 to
7.0, osc 1.9 to 3.1 a temperature run, pump_seeds 2.4 a corner, spur 3.1,
duty 0.8 to 1.1, logic 1.8, flow 10.2 and the faults 23.0 (the flow's own
12.0). The budget of 40 minutes and 200 core-minutes is still missed. The
wall time is the spec checks' 2055 s and the faults' 719 s, which run after
every other check, and the longest chain is the loop bench at ff.

7. Logic around the model
=========================

The calibrate bench (benches/calibrate.py) fits the model at its corner with
model.fit_corner, from the model's own block runs, and then runs luazi_ctrl
and its modules in Icarus under cocotb with the model's Plant as the analog
side. At each REFO rising edge the testbench samples the logic's outputs,
steps the plant one reference period with them, and drives PRE with a 100 ps
pulse at each edge time that the plant returns. The register bus writes NDIV,
GAIN_TARGET (the value of the shared trim rule in luazi/trim.py) and START,
and reads STATUS and COUNT on alternate cycles. Every figure in this section
comes from the model with the logic. The plant adds a seeded sampled timing
noise of 1 ps rms to what the pump and the comparator see, and the phase
that cold start is judged on is the ring's own, without that noise.

7.1 Cases
---------

The cases are in tb/calibrate/calibrate_cases.py. Each writes its figures and
its state sequence before it is judged, so that a failing case still prints
them. The table below gives each case and what it must show.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Case
     - Stimulus
     - Pass condition
   * - cold_start_n20 to cold_start_n28
     - Reset, then N = 20 to 28. The plant starts at VCTRL 0.20, 0.325 or
       0.45 V and at a phase of 0, +40 or -60 ps, each N taking one of the
       nine pairs.
     - LOCKED within 40 us and held for 2 us more, phase within +-5 ps of
       its settled value (mean of the last 50 cycles), TRIM equal to the
       trim rule's code for CAL_M and CAL_D, and a cold-start time (reset
       release to the phase entering and staying within +-5 ps) of at most
       10 us.
   * - gain_too_low, gain_too_high
     - kv_scale set from the counts of a nominal run at N = 24 so that c* + 8
       falls to 29 or to 5, that is c* near 21 or near -3.
     - FAIL with reason 2, never LOCKED, never past GAIN_TRIM, and the trim
       rule also refuses the logic's counts.
   * - dead_detector
     - detector_scale 0, and the ring set exactly 5 MHz off at each entry to
       PHASE_LOCK, for at most 80 us.
     - LOCKED never asserted, control handed back to FREQ_TRACK at least
       once, and the run ends in FAIL with reason 3, 4 or 5 or still in a
       retrying state.
   * - handover_16mhz
     - A frequency step of +16 MHz when SSEN first rises.
     - LOCKED, held, and a settled phase.
   * - lock_at_e2
     - In PHASE_LOCK, once the phase has held within 1 ps for 50 cycles, a
       burst of 1 GHz for 4 reference cycles advances the ring by 16 whole
       cycles (two counts of e).
     - LOCKED with e settled two counts from its value before the burst, and
       no return to FREQ_TRACK.
   * - loss_of_lock
     - A frequency step of +200 MHz 2 us after LOCKED.
     - LOCKED falls, control returns to FREQ_TRACK, LOCKED again and a
       settled phase.
   * - ndiv_19_refused, ndiv_29_refused
     - An illegal NDIV write, then START, then CLEAR and START.
     - ERR set, NDIV kept, START refused for 200 cycles with EN low, and
       taken once ERR is cleared.

The bench prints failures (cases that failed) and cold_start_us (the worst
cold-start time over N), and each case's figures under its own name. A cold
start that never settles counts as the whole 40 us bound. A missing
simulator, a crash, a missing case or an unreadable record makes the bench
exit non-zero.

7.2 Results
-----------

The table below gives the sign-off runs of the bench,
`signoff sim signoff/luazi_clock.toml calibrate --corner C`, with
GAIN_TARGET 96, the value that the trim rule and the logic's reset give.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - failures (of 17)
     - 13
     - 13
     - 13
   * - cold_start_us
     - 40 (the bound, no lock)
     - 40 (the bound, no lock)
     - 40 (the bound, no lock)
   * - c* at N = 20 to 28
     - 15.6 to 17.4
     - 17.3 to 27.8
     - 16.3 to 18.0
   * - model fit, CPU (s)
     - 327
     - 270
     - 612
   * - cases, CPU (s)
     - 128
     - 110
     - 143

Every cold start, dead_detector, handover_16mhz, lock_at_e2 and loss_of_lock
fail at every corner for the one cause of 7.5, and gain_too_low,
gain_too_high and both NDIV cases pass.

A development run of the same cases with GAIN_TARGET 56 written over the bus
in place of 96 (cocotb and Icarus on the fits of the sign-off runs above, not
a sign-off figure) shows how the rest of the sequence behaves once the trim
can succeed. Its figures are given below.

.. list-table::
   :header-rows: 1

   * - Figure (GAIN_TARGET 56, development run)
     - tt
     - ss
     - ff
   * - failed cases (of 17)
     - 0
     - 1 (cold_start_n23)
     - 0
   * - cold-start time, worst over N (us)
     - 6.69 (N = 23)
     - 10.58 (N = 23)
     - 5.80 (N = 20)
   * - first LOCKED after reset release (us)
     - 9.39 to 10.95
     - 9.39 to 12.91
     - 9.59 to 10.82
   * - TRIM at N = 20 to 28
     - 6 to 7
     - 7 to 13
     - 6 to 7
   * - settled phase, rising crossing less sampling instant (ps)
     - -26.7
     - -33.5
     - -21.1
   * - dead_detector end
     - FAIL, reason 4, at 40.4 us
     - FAIL, reason 4, at 42.4 us
     - FAIL, reason 4, at 38.5 us
   * - handover_16mhz, step to LOCKED (us)
     - 6.30
     - 6.06
     - 5.12
   * - loss_of_lock, step to LOCKED again (us)
     - 6.72
     - 7.70
     - 5.67
   * - cases, CPU (s)
     - 381
     - 470
     - 402

Where the trim succeeds, LOCKED follows the settled phase by about 4.1 us, as
its 32 confirming windows require. The miss at ss is described in 7.6.

7.3 Writes lost behind the reset synchroniser
---------------------------------------------

In the first runs every N calibrated as N = 24: the band search chose band
10 for N = 20 to 28 alike, and COUNT showed d measured against 96. The
testbench wrote NDIV in the second cycle after it released rst_n, while the
logic's own two-flop reset synchroniser still held the registers in reset,
so the write was dropped. The testbench now leaves the bus idle for three
cycles after the release, as the contract's synchronous release requires.

7.4 A phase step carries no edges
---------------------------------

The first lock_at_e2 case stepped the plant's phase by 16 oscillator cycles
with plant.disturb and read e = 0 at LOCKED. A phase step moves the ring's
cycle count without the edges in between, so the prescaled counter never saw
the two extra counts, and 16 whole cycles are invisible to the detector as
well. The case now advances the ring through a frequency burst of exactly 4
cycles a reference period for 4 periods, which the counter counts and the
detector does not see. Applied at the entry to PHASE_LOCK, the burst moved e
from wherever the pull-in left it, which at ss was -2 after a count slipped
during pull-in, so e settled at 0. The burst now waits
until the detector has pulled in, and the case judges the shift of e.

7.5 GAIN_TARGET 96 puts every code out of range
-----------------------------------------------

With GAIN_TARGET 96 (G = 1.5) the gain trim fails with reason 2 at every N
and every corner. The sequence at tt and N = 24 is: BIAS_WAIT from 0.056 us,
BAND_SEARCH from 0.464 us (band 8, d -12), GAIN_TRIM from 1.248 us at band
10 (d +3), CAL_M 793 and CAL_D 48, so c* = 1.5 x 793 / 48 - 8 = 16.8, and
FAIL with reason 2 at 3.768 us with TRIM left at its reset value of 8. The
table below gives the ratio c_M / Delta that the logic measured in the
sign-off runs of 7.2, against the 5.0 to 15.7 that G = 1.5 maps into -0.5 to
15.5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bands at N = 20 to 28
     - c_M / Delta
     - c* at GAIN_TARGET 96
   * - tt
     - 7 to 11
     - 15.8 to 16.9
     - 15.6 to 17.4
   * - ss
     - 11 to 15
     - 16.8 to 23.8
     - 17.3 to 27.8
   * - ff
     - 2 to 7
     - 16.2 to 17.4
     - 16.3 to 18.0

Every code is legal at the three corners for GAIN_TARGET from about 31 (tt,
N = 20, reaches -0.5) to 63 (ss, N = 28 on band 15, where Kv/f0 is lowest,
reaches 15.5). The model's own picks (model.pick on the same fits) refuse
the same points. GAIN_TARGET is set in luazi/trim.py and by the logic's
GAIN_TARGET_RESET, and its value also sets the loop bandwidth, so it belongs
with the model bench's dynamics rows, where section 5.4 gives the same
failure.

Fix: GAIN_TARGET moved to 61 (section 2.10) and later to 50 (section 2.12),
and with 61 every case passed at every corner (section 7.7).

7.6 A failed first pull-in at ss
--------------------------------

In the development run of 7.2 (GAIN_TARGET 56) the cold start at ss and
N = 23 passed every check except time. The sequence was: GAIN_TRIM from
1.248 us at band 13, TRIM 9 (c* 8.94), FREQ_TRACK from 4.136 us with d +3,
SSEN at 4.508 us, and hand-over to PHASE_LOCK at 6.120 us with e = 1 and
VCTRL 0.282 V. The detector did not capture: e reached 4 at 7.656 us, which
is loss of lock against the e latched at hand-over, and control returned to
FREQ_TRACK. The second hand-over came at 8.832 us, LOCKED at 12.928 us, and
the cold-start time was 10.58 us. e moved three counts in 1.5 us after
hand-over, an average slip of about 16 MHz, above the 9 MHz that the
detector's pull-in is budgeted for and at the 15.6 MHz bound of the hand-over
rule (section 3.2, Hand-over residual). On an earlier ss fit the same
happened at N = 20 (10.05 us). The fix, HOLD_WINDOWS 16 for a 7.8 MHz
bound, is given in section 8.6, and the case stays in as the check.

7.7 Results with GAIN_TARGET 61
-------------------------------

GAIN_TARGET moved to 61 (section 2.10) and the pump's mirror to 16/11
(section 2.11), and the logic's reset value and Delta floor of 16 follow
luazi/trim.py. The calibrate bench was then run at the three corners with
`signoff sim signoff/luazi_clock.toml calibrate --corner tt,ss,ff -j 3`
(model with the logic, block fits on transistors), beside the loop check of
section 6.6. Every case passed at every corner. The table below gives its
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - failed cases (of 17)
     - 0
     - 0
     - 0
   * - cold start to +-5 ps, worst over N (us)
     - 6.48 (N = 21)
     - 6.49 (N = 28)
     - 6.54 (N = 21)
   * - TRIM at N = 20 to 28
     - 7 to 8
     - 9 to 15
     - 7 to 8
   * - gain_too_low and gain_too_high, c*
     - 19.99, -3.06
     - 21.98, -2.93
     - 21.17, -3.11
   * - dead_detector, end state
     - FAIL, reason 4, at 39.0 us
     - FAIL, reason 4, at 39.0 us
     - FAIL, reason 4, at 38.8 us
   * - handover_16mhz, step to LOCKED (us)
     - 6.30
     - 5.12
     - 6.40
   * - lock_at_e2, e shift at LOCKED
     - 2
     - 2
     - 2
   * - loss_of_lock, step to LOCKED again (us)
     - 6.85
     - 6.60
     - 5.67
   * - CPU of the fit, of the cases (s)
     - 345, 457
     - 317, 450
     - 494, 428

The failed first pull-in of section 7.6, whose fits were made on the first
loop's pulse and pump, did not recur at ss with the present ones. TRIM
reaches 15 at ss and N = 28 (c* 14.75), within 0.75 of the trim's upper
bound, which is the least margin of the trim range.

7.8 Rate change in LOCKED
-------------------------

A write of NDIV in LOCKED used to change the target of the window count and
nothing else. Lock detection then read the first window's error as a loss,
and control went back to FREQ_TRACK with the band and trim of the old rate.
The design review ran this on a copy of the calibrate bench at tt (model
with the logic): 24 to 25 relocked on band 10 with the trim of N = 24, and
24 to 20 ended in FAIL (tracking did not converge) once the model's band 10
was given the transistors' points below 5.72 GHz, because 5.0 GHz lies
below that band's fine range. A new rate needs a new band and
trim, so a legal NDIV written while EN is high now sends the sequence back
to band search, as START does, with the fail reason and the retry counts
cleared. In BIAS_WAIT the new value is taken and the wait goes on. A
tracking failure after a loss of lock also searches the bands again before
it ends in FAIL (luazi-clock helper logic, section 5.5).

Two calibrate cases, ndiv_24_to_20 and ndiv_24_to_25, lock at N = 24 from
reset, hold LOCKED for 2 us and then write the new N. Each passes when the
write sends the sequence to BAND_SEARCH, LOCKED comes back and is held for
2 us, TRIM is the trim rule's code for the new CAL_M and CAL_D, the ring
settles within 1 MHz of N x 250 MHz with VCTRL inside the pump's compliance
range (section 2.2), and the phase enters and stays within +-5 ps of its
settled value within 10 us of the write, the specification's cold-start
limit.

Both cases were expected to pass at tt, ss and ff before the sign-off runs,
at about the cold-start time less BIAS_WAIT, because the write starts the
same band search and trim (hold settling 0.4 us, band search 0.8 us, trim
2.9 us, then tracking and pull-in). A development run of both cases on the
ff fit of the calibrate run of section 7.9 (cocotb and Icarus, model with
the logic) came first and gave 6.42 and 4.59 us from the write.

Both passed at every corner in the sign-off runs of section 7.9, as
expected. Their figures are given in the table below (model with the
logic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band and TRIM at N = 24 before the write
     - 10, 7
     - 13, 10
     - 5, 8
   * - 24 to 20: band and TRIM after
     - 7, 7
     - 11, 9
     - 2, 8
   * - 24 to 20: write to +-5 ps (us)
     - 5.07
     - 5.96
     - 6.42
   * - 24 to 20: write to LOCKED (us)
     - 10.03
     - 10.85
     - 10.90
   * - 24 to 25: band and TRIM after
     - 10, 7
     - 14, 12
     - 6, 8
   * - 24 to 25: write to +-5 ps (us)
     - 5.46
     - 5.69
     - 4.59
   * - 24 to 25: write to LOCKED (us)
     - 10.39
     - 10.66
     - 9.57
   * - settled VCTRL, 24 to 20 and 24 to 25 (V)
     - 0.363, 0.353
     - 0.355, 0.253
     - 0.346, 0.335

At tt the fresh calibration at N = 25 kept band 10 and TRIM 7, as before
the write, but from counts taken at the new rate.

7.9 Lock detection after a hand-over one count off
--------------------------------------------------

Section 8.4 traced the miss of lock_at_e2 at ff to the reference of lock
detection, which until LOCKED was the value of e at hand-over. A
development rerun of the case on the fit of the first calibrate run below
(commit 6e86259, model with the logic) gave e window by window: hand-over at
5.896 us with e = -1, e = 0 from the window that ended at 6.020 us, and the
burst at 6.40 us, which took e to 2. The phase stayed within 2 ps of its
settled -20.2 ps from hand-over on, so the count of -1 was not a move of
the phase. e counts whole prescaled edges, and where the prescaled edge
falls close to the window's sampling edge a reading can come one count
off.

Fix: until LOCKED, the reference e0 takes the value of e whenever e holds
for a whole window within one count of its value at hand-over. The bound is
needed because a dead detector 5 MHz off moves e by one count every 12.5
windows, and a reference that followed every value that held for a window
would follow that drift and never read a loss. With the bound e0 moves one
count at most, so the drift is a loss at four counts from hand-over at the
latest, about 50 windows (6.4 us), well inside PHASE_LOCK's time-out of 128
windows. The failed-return count and the band-search flag had also been
cleared at the second band search, which let six losses pass before FAIL 4.
They are now cleared only at LOCKED (and by START or a rate change), so
FAIL 4 follows the fourth loss without a LOCKED between.

The calibrate bench was then run at each corner with
`signoff sim signoff/luazi_clock.toml calibrate --corner C`. Every figure
below is from the model with the logic, with block fits on transistors at
that corner.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Failed cases
     - CPU (min)
   * - ff, before the fix (lock_detect as in section 8.4)
     - 6e86259
     - 1 of 17 (lock_at_e2)
     - 7.1
   * - tt
     - 80a6196
     - 0 of 19
     - 4.0
   * - ss
     - 9ab53dd
     - 0 of 19
     - 4.3
   * - ff
     - 817be10
     - 0 of 19
     - 7.2

The runs at tt, ss and ff carry the same logic and cases, and their figures
are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cold start to +-5 ps, worst over N (us)
     - 6.64 (N = 21)
     - 6.73 (N = 28)
     - 6.13 (N = 25)
   * - TRIM at N = 20 to 28
     - 7 to 8
     - 9 to 15
     - 8 to 9
   * - lock_at_e2, e shift at LOCKED, return to FREQ_TRACK
     - 2, no
     - 2, no
     - 2, no
   * - loss_of_lock, step to LOCKED again (us)
     - 6.01
     - 7.70
     - 5.67
   * - dead_detector, end
     - FAIL 4 at 38.2 us
     - FAIL 4 at 35.1 us
     - FAIL 4 at 36.8 us
   * - dead_detector, hand-overs, returns, band searches
     - 4, 2, 2
     - 4, 2, 2
     - 4, 2, 2
   * - handover_16mhz, step to LOCKED (us)
     - 5.46
     - 5.12
     - 6.02
   * - gain_too_low and gain_too_high, c*
     - 21.07, -3.00
     - 20.78, -3.07
     - 21.17, -3.04

The dead detector now ends in FAIL 4 after four losses, against six before
the counts were cleared only at LOCKED. The bench was run again at the three
corners on commit 17e48b3, whose logic differs only in names, and every
figure of every case came out the same (0 of 19 failed at each corner, 5.5,
5.3 and 8.1 CPU-minutes at tt, ss and ff).

The same bench with 0.30 fF on every local net at ff
(`signoff sim signoff/luazi_clock.toml calibrate --corner ff -D wire=double`,
commit 919de94, model with the logic) failed none of its 19 cases. The
case cold_start_n26, which took 13.33 us in the doubled-load run of section
8.3, took 9.67 us against the limit of 10, with one return from PHASE_LOCK
(e from -1 at hand-over to -5, a genuine slip of the pull-in) in place of
two. The margin is 0.33 us, and this run alone does not show the doubled
load met. Section 8.6 gives the cause of the slip and its fix.

7.10 Slips in the logic rules
-----------------------------

In the design review of the calibrated loop the logic bench caught 3 of 4
slips in rtl/, and lock detection at a jump of exactly LOSS_LIMIT survived. The
rules changed in sections 7.8 and 7.9 were each given a test at their bound
(luazi-clock helper logic, section 8), and 25 slips were then applied one at a time
to a copy of rtl/ (never to the product), each followed by the logic
bench's cocotb modules in Icarus. The slips were a compare at its bound,
limits and counts one off either way, a swapped sign, a sum for a
difference, a wrong reference, an inverted condition, a missing clear and a
missing gate, in lock_detect, sequencer, regs and error_track.

The first pass caught 22. The three survivors were a stretch tolerance of
zero in place of one count, a refresh bound of two counts in place of one,
and e0 at LOCKED taken from the hand-over value in place of the stretch's.
Each led to a check in the tests (a one-count move inside the stretch, a
settled e two counts from hand-over, and e0 read after a restarted
stretch). A second pass of all 25 on commit 919de94 caught 24. The
survivor is a tick given for a window that a restart discards
(error_track), a rule not changed here. Its effect needs a restart in the
last cycle of a window, which no test forces, so it stays uncovered.

7.11 Detector check in the whole bench
--------------------------------------

The calibrate bench was run whole at tt, ss and ff on commit c2e6cdc
(``signoff sim signoff/luazi_clock.toml calibrate --corner X``, model with
the logic, 35 calibrate cases and 10 bring-up cases at each corner). Its
figures are given in the table below. The cold starts are judged by phase,
and LOCKED is given beside them.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - cold start, worst of N = 20 to 28 (us)
     - 10.046 (N = 22)
     - 11.242 (N = 25)
     - 6.270 (N = 28)
   * - LOCKED after release, N = 20 to 28 (us)
     - 10.41 to 12.69
     - 10.41 to 12.31
     - 10.61 to 12.36
   * - cold start with offsets at +3 sigma, N = 20, 24, 28 (us)
     - 5.64, 5.08, 4.60
     - 10.91, 10.47, 10.38
     - 4.77, 5.26, 6.38
   * - cold start with offsets at -3 sigma, N = 20, 24, 28 (us)
     - 5.64, 9.13, 4.60
     - 9.76, 9.20, 9.29
     - 4.77, 5.26, 6.37
   * - OFS at LOCKED, +3 and -3 sigma
     - 61, 23 to 24
     - 59 to 61, 22 to 23
     - 58 to 59, 26 to 27
   * - dead detector and dead pump cases ending in FAIL 6 without LOCKED
     - 11 of 11
     - 11 of 11
     - 11 of 11
   * - longest run to that FAIL (us)
     - 41.19
     - 26.95
     - 44.68
   * - calibrate cases missed
     - 1
     - 10
     - 0
   * - bring-up cases missed
     - 0
     - 0
     - 0

Every miss is a cold start over 10 us by phase, set by the last nudge of
the check (section 3.8): cold_start_n22 at tt, and cold_start_n20 to n25,
the three offsets_plus cases and ndiv_24_to_25 at ss. The offsets at +3
sigma put 19 mV between the comparator's threshold at OFS 32 and the loop's
balance, just past the trim's reach of 18.6 mV. The servo stopped at 58 to
61, where 1 ps of noise (about 14 codes at tt) already holds the density
inside its dead band, and none of the offset cases returned from
PHASE_LOCK.

With the nudge measured by the fit and the sources of section 2.19, the
calibrate bench was run whole again (model with the logic, 35 calibrate
cases and 11 bring-up cases at each corner), on commit b1287c6 at tt and
605ad5a at ss and ff. Its figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - cold start, worst of N = 20 to 28 (us)
     - 7.246 (N = 21)
     - 6.326 (N = 25)
     - 6.366 (N = 28)
   * - LOCKED after release, N = 20 to 28 (us)
     - 10.41 to 13.20
     - 10.41 to 12.44
     - 10.61 to 12.23
   * - cold start with offsets at +3 sigma, N = 20, 24, 28 (us)
     - 5.65, 5.01, 4.61
     - 5.57, 5.58, 5.03
     - 4.65, 5.19, 6.04
   * - cold start with offsets at -3 sigma, N = 20, 24, 28 (us)
     - 5.68, 5.01, 4.60
     - 5.53, 5.59, 4.98
     - 4.64, 5.16, 6.04
   * - OFS at LOCKED, +3 and -3 sigma
     - 61 to 63, 23 to 24
     - 59 to 61, 22 to 23
     - 59 to 60, 25 to 26
   * - dead detector and dead pump cases ending in FAIL 6 without LOCKED
     - 10 of 11
     - 11 of 11
     - 11 of 11
   * - longest run to that FAIL (us)
     - 24.32
     - 27.45
     - 44.68
   * - calibrate cases missed
     - 1
     - 0
     - 0
   * - bring-up cases missed
     - 0
     - 0
     - 0

Every cold start now settles within 10 us, the offset cases included. The
one miss is dead_detector_m5mhz at tt, which ran its 80 us bound and ended
in FREQ_TRACK with reason 0, not FAIL 6. Its first return from PHASE_LOCK
came at 8.43 us on a loss of e, before the check's verdict, so it counted
as an ordinary loss. The FREQ_TRACK time-out that followed (section 3.7)
then led to a second band search and a second loss of e at 48.80 us, and
the run ended during the next time-out. On a scratch copy of commit
605ad5a whose plant took the fixed 3 uA again, the same case on the same tt
fit ended in FAIL 6 at 41.19 us, as before, and with the measured nudge it
missed as in the bench. The smaller nudge at tt therefore moves the race
between the loss of e and the check's verdict. The case stays a listed
miss, because a dead detector that loses e first reaches FAIL 6 within the
bound only with a change to the logic's rules.

7.12 The eight-nudge check and the tries
----------------------------------------

The check now waits a gap of 0 to 63 cycles from an LFSR before each of
eight alternating nudges, and it passes 1623 cycles after the hand-over,
later than the 1024-cycle stretch of 32 windows. The first logic bench run
of the change (020b228) failed lock_lost_too_often and
lock_after_32_steady_windows in Icarus and Verilator, and the PHASE_LOCK
build of shortened_time_out in Icarus. LOCKED waited for the check, so 50
windows were counted where the tests expected 32. Kicks two windows into
PHASE_LOCK came before the first stationary stretch, so they took the try
codes, and with no check passed the FAIL read 6. A 400-cycle PHASE_LOCK
time-out ends before any check can pass, so its FAIL also reads 6. The
tests now apply their jumps after the seventh nudge, the losses follow one
LOCKED and end in reason 4, and the short time-out expects reason 6
(f18911a, 146 cases, no failure).

A check that passes last (cycle 3705) after a confirming stretch restarted
just before it needs 4761 cycles, more than the 4096 of TIMEOUT_PHASE, so
TIMEOUT_PHASE is now 5120 and scripts/wait_bound.py refuses less. The
bring-up bound grew from 130065 to 295977 reference cycles (1.184 ms).

The planted fault lock_count_not_restarted stopped failing
lock_count_restarts, because its jump six windows into PHASE_LOCK restarted
a stretch that ended before the check passed anyway. The jump now comes two
nudges before the check passes, and the fault fails the test again (a copy
of 94e0473 with the patch applied).

7.13 Cases at the measured offsets
----------------------------------

The offset cases now take the resized pump's measured mean and 3 sigma at
each corner (pump_seeds, e9c7df6) with the comparator's 3 sigma of 9.94 mV
(comparator-seeds, 535752f) opposed, so that the servo takes up both. The
plant's comparator decides on the noisy sample plus a seeded 1 mV rms of
its own. The table gives the calibrate bench's figures on a052fb4 (model
with the logic, each corner's own fit).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - OFS at lock, +3 and -3 sigma, N = 20
     - 206, 64
     - 214, 58
     - 201, 64
   * - cold start, worst of N = 20 to 28 (us)
     - 7.014
     - 6.182
     - 6.310
   * - cold start of the offset cases, servo included (us)
     - 7.690
     - 8.654
     - 7.994
   * - dead pump at +4.34 and -4.34 MHz, FAIL 6 after (us)
     - 37.3, 32.0
     - 30.1, 34.2
     - 32.1, 76.6
   * - dead sampler at 0.5 and 2 MHz, FAIL 6 after (us)
     - 24.2, 25.3
     - 24.6, 25.5
     - 24.6, 25.1
   * - temperature step, balance restored after (us)
     - 63.5
     - 79.9
     - 79.9
   * - CPU of the cases (s)
     - 189
     - 196
     - 173

The offset cases keep their cold start within the 10 us limit, but up to
0.65 us over the plan's design figure of 8 us at ss, where the servo slews
about 86 codes. The tt figures come from the bench's run at tt with nominal
R, the corner's own values. The cases cost about 60 CPU-seconds more a
corner than the 35 cases before them, because the dead cases' bound grew
to 1183.9 us with the eight-nudge check, although each stops at its FAIL.
The bench's per-cycle hooks had rebuilt the whole list of states every
cycle, so a long case cost the square of its length, and they now read
only the last states.

7.14 Band ties and tests in the figure's unit
--------------------------------------------

The model and the loop bench's presets chose the lower band when two
bands' counts at VM lay equally far from 4N, but the band search keeps its
fourth binary trial, which is always an odd band. The logic therefore keeps
the upper band on a tie when that trial counts above 4N, and the lower band
otherwise. The model's nearest band and the presets' band search now keep
the odd band on a tie, and known-answer tie cases check it in the model, in
the presets and in the logic bench (tie_keeps_the_last_binary_trial, logic
bench at b1f1e5f, 148 cases, no failure). No bench was rerun for this,
because it moves a figure only where two counts tie exactly.

pytest.approx with rel= alone keeps an absolute floor of 1e-12, so tests in
seconds, coulombs and V^2/Hz had accepted a doubled rms jitter, a charge
that ignored the trim and a noise split that returned zero. These tests now
compare in ps, fs, fC, mV or dB with a tight abs=, and the identity tests of
the loop's transfers became known answers at 1, 10 and 100 MHz. Of the 19
slips that applied one at a time to a copy of 6af56ce, 14 had passed every
test, and every slip tried is now caught (luazi, sw and rtl).

7.15 A die with its pump balance low did not track
--------------------------------------------------

A die whose pump balance sat 20 to 40 mV under VREF could end calibration
in FAIL 3. FREQ_TRACK raises SSEN with OFS at 128 while the ring still
beats against the reference, and the pump is a transconductor on the held
sample, so over a beat its mean charge follows the mean of VS less the
balance. A low balance therefore adds a steady negative charge every cycle,
about -1.2 fC at tt for a die 1.5 sigma low, which slows the ring by about
14 MHz a microsecond. Each steering charge removed the mean frequency error
of its interval and left the ring on the slow side, where the drift carried
it away from lock faster than the detector could pull it in, and after 16
steering charges the state ended in FAIL 3.

The model had applied the pump's offset and OFS as a shift of the
characteristic in time. That moves the lock point correctly, but leaves the
mean charge over a beat unchanged, so no calibrate case saw the drift. The
plant now moves the pump's balance in VS, as section 5.2 gives, with the
trim's fall at each code read from the pump DC deck's balance at every
code, because the two straight sides of the earlier record put code 200
6.8 mV short of the deck's 92.7 mV at tt. The model bench holds this
against a transistor beat, the beat_charge_agreement row. In the model
bench's runs of the working tree at tt and ss (32 cycles at OFS 200) the
transistors gave -2.09 and -2.43 fC a cycle, and the model -1.99 and
-2.30 fC with the trim read at every code (0.09 and 0.14 fC apart), -1.89
and -2.18 fC with the straight-sided trim (0.20 and 0.25 fC apart), and
-0.43 and -0.72 fC at mid-code over the same offsets, which is also what
the shift in time gave at OFS 200.

With that model the calibrate cases showed the failure. On the old logic,
cases at 1.5 sigma low ended in FAIL 3 at N = 20, 22 and 23 at tt and at
N = 20 and 24 at ss, offsets_minus_n20 and n24 at ss never locked, and
offsets_minus_n28 at tt took 11.28 us (development runs of the calibrate
cases on the bench's own fits, the logic in Icarus around the model).

The fix is in freq_track. A steering charge the same way as the one before
it is doubled, so the ring is carried past the rate and the drift brings it
back through the detector's capture range. The attempts, each run on the
same fits over every calibrate case at the three corners and over make
offset-spread's 162 dies (-3 to +3 sigma, every N, comparator at its
nominal threshold), were these:

1. The doubled charge alone. Every calibrate case passed at tt, ss and ff.
   Of the 162 dies all locked, and four took over 10 us to settle: -2 sigma
   at N = 22 at tt (10.56 us), -2 sigma at N = 21 at ss (15.91 us), and
   -3 sigma at N = 22 (13.23 us) and +3 sigma at N = 20 (10.57 us) at ff.
   Kept.
2. Twice the charge and one cycle more. One die over 10 us at tt and none
   at ss, but the ring then overshot by up to 24 MHz, and at times was
   steered back just as the drift brought it into capture.
3. Attempt 2 with a steer the other way held off until e reached 3. Three
   dies over 10 us at tt and ss.
4. Attempt 1 with OFS moved 16 codes against the drift on each repeated
   steer. The spread was best (one die over 10 us, 10.60 us at tt), but a
   repeat after an ordinary undershoot moved OFS the wrong way, and the
   calibrate case offsets_plus_n20 took 10.89 us at tt.
5. Attempt 4 with OFS moved only when both steers were of two cycles or
   less. offsets_low_n20 took 14.33 us and offsets_plus_n20 11.53 us at ss.

In the clean-clone CI run of bfab856 the beat row read 0.093, 0.136 and
0.011 fC at tt, ss and ff (model bench, model against transistors), every
calibrate case passed at the three corners, the offset cases settled within
9.41, 9.01 and 9.05 us, and the nominal cold starts within 5.98, 7.15 and
7.39 us, against 7.01, 6.18 and 6.31 us in the run of 494e756 (logic in
Icarus around the model). make offset-spread on 2ba36ea gave the spread
figures of attempt 1 above, the same code. The beat run costs about 6
CPU-minutes a model-bench run, and the nine new cases about 1 to 3 a
corner, at the speed of the run of 494e756.

The logic bench's steering_carries_a_pulled_ring_into_capture pulls the
table ring 14 MHz a microsecond either way and lets it be captured only from
the side the pull drives it toward. The logic before this change failed it
(Icarus, scratch build) and the present logic passes it.

8. Margins
==========

8.1 Reference spur in lock
--------------------------

The spur bench starts the whole transistor deck at the loop bench's presets
(band and trim by the logic's rules, C1 by open-loop runs within 0.5 MHz of
6.0 GHz) with its first sampling instant 33 ps ahead of the ring's rising
crossing, near where the loop settles. After eight reference cycles it
takes four more as the window. The spur is the component of VCTRL at
250 MHz over the window, with the drift between the window's first and last
period removed, times the ring's gain at the lock point. The output's own
rising edges at the stub's end give the cross-check: their deviation from an
even grid, as phase of the carrier, at 250 MHz.

The first trial (a 64 ns run from the ss lock run's presets and settled
phase) showed that the window must not start early. The pump's reference
VREF starts from 0 V with every other node and takes about 30 ns to settle,
and the phase moves by about 4 ps while it does. The control figure read
-80.0, -75.2, -78.7, -85.8 and -89.4 dBc for windows starting at cycles 2,
4, 6, 8 and 10, so it falls as that transient dies. The edge figure held at
-57 to -60 dBc in every window, which is the sampler's kick reaching the
ring through the isolation inverter.

At ss (`signoff sim signoff/luazi_clock.toml spur --corner ss`, transistors)
the bench gave -84.5 dBc from the control ripple (7.6 uV at 250 MHz, Kv
3.94 GHz/V at the lock point) and -58.4 dBc from the output's edges, with
50.87% duty and 1.85 ps of phase motion over the window, in 5.7
CPU-minutes. Both terms lie under the -45 dBc of the architecture's spur
budget, and the row's limit is -32 dBc (stretch -35).

A C1 preset off by Df holds a steady current of Df / (Kv R) in the pump,
the same as a leakage of that size, and its ripple is a spur of its own. At
the 0.5 MHz tolerance that is about 50 nA at ss, and its pulses into C2 and
R estimate about -74 dBc. That is the floor of this measurement, 42 dB under
the limit.

8.2 Mismatch seeds
------------------

The mismatch bench draws delvtrand for each of the 224 FinFETs of the eight
blocks, with a sigma of 12 mV over the root of its fin count, from seeds 1
to 10 (numpy's default generator, in netlist order). The kit cells that
drive the reference and load PRE and REFO belong to the bench and stay
nominal. Band and trim stay at the nominal presets, and each seed gets its
own C1 by open-loop runs, because the ring moves a great deal with
mismatch: from -37.6 to +22.3 MHz at the nominal C1 over the ten seeds
(about 18 MHz a sigma). One secant step with the nominal Kv put every seed
within 0.5 MHz, so each took two open-loop runs. The spur run is then the
spur bench's.

At ss (`signoff sim signoff/luazi_clock.toml mismatch --corner ss`,
transistors) the control figure ranged from -85.4 to -72.8 dBc over the
seeds, mean plus three sigma in power -71.7 dBc, and the edge figure from
-59.4 to -58.0 dBc (-57.5 dBc at three sigma). The duty in lock ranged
from 48.84 to 51.40%. The control figures lie near the floor that the C1
tolerance sets (section 8.1), so they bound the spread rather than resolve
it. The bench took 48.9 CPU-minutes, 4.5 a seed.

8.3 Sampling edge under the doubled wire load
---------------------------------------------

The loss of S at ff under the doubled load (section 6.11) follows the
sharpness of SCK's fall. The SCK predriver was two fins, and its output
SCKN, which carries the final stage's gates, a pass gate and its wire, was
the slowest node of the sampling path, so the extra 0.15 fF there slowed
SCK's fall most where the sampled edge is steepest (ff). The switch then
closes over a longer part of the edge, and the held value follows the edge
less. The detector sweep alone at each corner (transistors, scratch runs
of luazi.detector.sweep on the corner's own decks) gave:

.. list-table::
   :header-rows: 1

   * - Corner and load
     - S, two-fin predriver (mV/ps)
     - S, four-fin predriver (mV/ps)
     - S x tau referred, four fins (mV)
   * - tt, nominal
     - 8.44
     - 8.96
     - 12108
   * - tt, doubled
     - 8.12
     - 8.12
     - 11377
   * - ss, nominal
     - 5.69
     - 5.95
     - 11943
   * - ss, doubled
     - 5.73
     - 5.68
     - 11813
   * - ff, nominal
     - 11.93
     - 12.67
     - 11446
   * - ff, doubled
     - 10.65
     - 11.99
     - 11206

Fix: the predriver is four fins a side. Every figure of the table lies
within the row's 10502 to 12328 mV. The doubled-load run of the benches
that hold refbuf (`signoff sim signoff/luazi_clock.toml mismatch loop spur
model calibrate -D wire=double`, commit 0b6c409, transistors and model)
gave S x tau of 11813 mV at ss and 11208 mV at ff.

The stronger predriver raised S by about 5% at the nominal load, which took
the crossings' model runs at that commit (transistors) to 11472 mV at ss
and 0 C, 12281 mV at ss with the ff passives, 11440 mV at ff with the ss
passives and 12382 mV at ff, 100 C and 0.665 V, over the row's 12328 mV.
The figures then spanned 11208 to 12382 mV, whose middle lies 3.3% above
the row's 11415 mV, so RT went from 86 to 83 kOhm to shorten PULSE by
about as much.

The calibrate case cold_start_n26 at ff still missed in that run, at
12.23 us against 10 (model with the logic), with the same two returns from
PHASE_LOCK to FREQ_TRACK at e = -4. Section 6.11 traces it to the ring's
band table, 0.2 to 0.4% slower at the doubled load, which leaves 6.5 GHz
high on band 6, and the case already swings from 5.6 to 9.9 us with that
table alone. After RT went to 83 kOhm the doubled-load run of the same benches (commit
814add5) gave S x tau of 11022, 11444 and 10856 mV at tt, ss and ff, and the
case took 13.33 us. Section 8.6 gives its cause and fix.

8.4 The burst case at ff after the sampling-edge fix
----------------------------------------------------

The clean-clone CI run of commit 5ce426e, the first with the four-fin SCK
predriver and RT of 83 kOhm, failed one calibrate case at ff (model with
the logic): lock_at_e2. Its burst, given once the detector has pulled in,
moved e by 2 as it should, but control went back from PHASE_LOCK to
FREQ_TRACK at 6.41 us and locked again at e = 0 by 11.68 us, so the case
read "e moved by 0, not 2". The case passed at ff in every run before the
fix, and passes at tt and ss in this one. Section 6.11 found it failing
at ff with the doubled load's detector characteristic alone, so the case
at ff turns on the detector's shape at the moment of the burst, and it
failed here with the characteristic of the new SCK edge.

Cause, from that run's trace and lock_detect.sv: until LOCKED, lock_detect
judges a loss from e_lock, the count at hand-over, and LOSS_LIMIT is 3. At
ff the hand-over came at e = -1 (PHASE_LOCK at 5.896 us), and the detector
then pulled the loop in to e = 0, where the burst found it. The burst's
two counts put e at 2, three counts from the hand-over value, which reads
as a loss. At tt the hand-over came at e = 0 and the same burst left a
distance of 2. So the sampling-edge fix only moved the hand-over by one
window count, and the fault is the logic's.

Fix: until LOCKED, lock detection takes its reference afresh once e holds
for a whole window within one count of its value at hand-over. Section 7.9
gives the bound that keeps the loss-of-lock and dead-detector cases
working, and the calibrate runs that passed every case with it at the three
corners.

8.5 A stopped output in the duty bench
--------------------------------------

In the clean-clone CI run of 5ce426e the planted fault that swaps the duty
integrator's inputs stopped CLKOUT at ss altogether, and the duty bench
stopped with "duty needs at least 3 whole cycles", an error that signoff's
faults check does not count as a catch (it had given 25% at tt). A clock
that has stopped has a duty all the same, so the bench now gives 0% or 100%
when the stub's end stays on one side of VDD/2 over its last window,
and the row fails on that figure. Its unit test of a stuck clock, which
expected an error, now expects 100% (and 0% for a clock stuck low).

8.6 Cold start at the doubled wire load
---------------------------------------

The calibrate case cold_start_n26 at ff missed its limit with 0.30 fF on
every local net (sections 6.11 and 8.3). Rerun here unchanged (`signoff
sim signoff/luazi_clock.toml calibrate --corner ff -D wire=double`,
e8940f2, model with the logic), it took 13.33 us against 10, and every
other case passed. N = 26 takes band 6 and TRIM 8 (c_M 810, Delta 47),
and the model puts band 6 at 6.5 GHz at 0.402 V. The sequence of that run
is listed below, with the ring's frequency error from the case's trace.

.. list-table::
   :header-rows: 1

   * - Time (us)
     - State
     - e
     - VCTRL (V)
     - Frequency error (MHz)
   * - 4.484
     - FREQ_TRACK, SSEN rises
     - 0
     - 0.3927
     - -36
   * - 6.096
     - PHASE_LOCK
     - -1
     - 0.3982
     - -11 to -17
   * - 7.376
     - FREQ_TRACK (loss)
     - -4
     - 0.3984
     - -13
   * - 8.552
     - PHASE_LOCK
     - -1
     - 0.3998
     - -9 to -16
   * - 10.088
     - FREQ_TRACK (loss)
     - -4
     - 0.3997
     - -11
   * - 11.256
     - PHASE_LOCK
     - -1
     - 0.4007
     - -7
   * - 15.352
     - LOCKED
     - -2
     - 0.4024
     - 0

Cause: the helper handed over with the ring 9 to 17 MHz slow, and the
detector, on since SSEN rose, did not pull that in. Over 1.3 to 1.5 us
after each hand-over VCTRL's mean moved by under 1 mV, the ring slipped three
counts, and lock detection took it as a loss. From about 7 MHz it pulled in
at once. Hand-over waits for e to stay within one count for HOLD_WINDOWS
windows, and eight windows let up to 15.6 MHz through (sections 3.2 and
7.6), above the detector's pull-in here. The band choice is right (band 6
counts 101 at VM against 104, band 7 counts 108), and the model's band 6
lies within 0.3% of the transistors from 0.25 to 0.50 V (section 5.17).
The doubled load only moved the lock point 2.7% up band 6's curve, where
the steering's last charge happened to leave 12 MHz. At the nominal load
the case took 5.59 us (section 6.11). Taking lock detection's e0 afresh
before LOCKED would not help, because the slip was real.

The case was rerun with HOLD_WINDOWS changed, on the e8940f2 fit with the
doubled load and the logic of e8940f2 otherwise (outside signoff, model
with the logic, about 100 s a case). The cold-start time is the time to
the settled phase, and LOCKED follows 32 windows after hand-over.

.. list-table::
   :header-rows: 1

   * - HOLD_WINDOWS
     - Bound at hand-over (MHz)
     - cold_start_n26 (us)
     - LOCKED (us)
   * - 8
     - 15.6
     - 13.33
     - 15.34
   * - 12
     - 10.4
     - 6.65
     - 11.91
   * - 16
     - 7.8
     - 6.65
     - 12.43

With 12 or 16 windows the stretch was still running when e reached -2 at
6.27 us, the steering charged again, and the phase settled inside the
steering stretch, where SSEN is already high. In the
same scratch runs cold_start_n20 took 5.73 us with 8 and with 16 windows,
and cold_start_n25 5.67 us with 16, so the longer stretch moved LOCKED
but not the settled phase.

The newer tuning fit of section 5.17 moves the case as well. On the
c9792c6 fit at ff with the doubled load and with HOLD_WINDOWS at 8 (scratch
runs as above), cold_start_n26 handed over once and took 7.45 us, and
cold_start_n24 7.60 us. Band 6's curve near 0.40 V moved by under 0.1%
between the two fits, so where the steering's last charge lands, and with
it the residual, turns on small changes. The fault is the rule that lets a
residual beyond the pull-in through, whichever case meets it.

Fix: HOLD_WINDOWS is 16, which bounds the residual to 7.8 MHz, inside the
detector's pull-in budget of 9 MHz. The logic bench's steering test now
holds the residual under 7.8 MHz (4.2 MHz seen) and tracking to 1536
cycles (1301 seen, logic bench at 5675785).

The longer stretch costs time where the detector would have pulled in
alone. In cold_start_n25 at ff with the nominal load (scratch runs on the
4ea3cf3 fit) eight windows handed over at 5.54 us with the ring about
6 MHz slow, and the phase settled at 6.63 us. With sixteen the stretch
went on while the detector pulled the error from about 8 MHz to 3 MHz, e
reached -2 at 6.46 us, and the steering charge that followed overshot to
+8 MHz, so the phase settled at 7.11 us.

The calibrate bench gave the figures below with the fix (model with the
logic, all 17 cases a corner). The doubled-load run at ff is c9792c6 and
the others 4ea3cf3, whose logic, model and harness are those of c9792c6.
The earlier figures are those of the clean-clone CI run of 5ce426e
(nominal) and the doubled-load run of 814add5. Every case passed in every
run, lock_at_e2 at ff among them (section 8.4), and the margins datasheet
(luazi-clock margins, section 1) carries these runs.

.. list-table::
   :header-rows: 1

   * - Corner and load
     - Failed cases
     - Worst cold start (us)
     - cold_start_n26 (us)
     - Earlier worst (us)
   * - tt, nominal
     - 0
     - 5.838 (N = 20)
     - 4.846
     - 6.64
   * - ss, nominal
     - 0
     - 6.610 (N = 27)
     - 4.930
     - 6.73
   * - ff, nominal
     - 0
     - 7.110 (N = 25)
     - 6.146
     - 6.13
   * - tt, doubled
     - 0
     - 6.802 (N = 28)
     - 6.182
     - 6.22
   * - ss, doubled
     - 0
     - 6.806 (N = 20)
     - 5.558
     - 7.02
   * - ff, doubled
     - 0
     - 6.982 (N = 24)
     - 6.638
     - 13.33

8.7 Mismatch seeds with the balance trim
----------------------------------------

The mismatch bench finds each seed's OFS code as the logic's servo would,
on the seed's own refbuf, sampler, pump and comparator (CEN high), with
delvtrand drawn on every block at 12 mV over the root of the fin count.
OSC_S is driven by a four-drive kit inverter from 20 ps edges at exactly
24 times the reference, and the pump runs into the loop filter held near
VCTRL. Each reference edge is shifted on its own, so every cycle samples
the phase that its shift sets. One run of seven cycles (the window), with
the held sample about 5 mV apart about VREF, gives the comparator's
threshold from its decisions and the pump's charge against the held
sample at the starting code. Each further code is a short run that holds
the sample at the threshold, and its charge gives the sign of the lock
point (the pump's zero-charge point) against the threshold, which is the
sign that COMP reads in lock. The search keeps the highest code with the
sign up and the lowest with it down, and stops when they are neighbours,
at the one whose lock point lies nearer the threshold. A search that
reaches code 0 or 255 with the sign unchanged is counted in
ofs_railed_seeds, which the row balance_trim_range_mismatch holds at 0.

The loop's bandwidth and peaking over the seeds come from the model's loop
equations on the corner's own fit (model.fit_corner, run by the bench),
with the fit's charge slope scaled for each seed by its pump gm at the N's
trim (the pump DC deck's gm sweeps with OFS at the seed's code) over the
fit's, and by its sampled slope at its lock point over the nominal die's
at mid-code, where the fit's detector run locks. Each slope comes from a
run of its own at a 1 ps step, three samples 1 ps apart about the lock
point after three settling cycles, read on VS itself. The rows take the least and greatest bandwidth and the greatest
peaking over seeds 1 to 10 at N = 20, 24 and 28, at ss and ff. At ss each
seed then runs the spur run at its own OFS with the comparator idle, as
before; at ff the spur runs are left out, because the spur rows are given
at ss alone.

.. rubric:: Failures met while building the bench

The search stalled at the major carry. On the merged pump (scratch run of
the nominal die at ss, commit df44f3e with the bench of 91a55c3,
transistors) codes 128 and 127 gave lock points 3.74 and 3.70 mV under the
threshold, a step of 0.04 mV against a mean step of 0.75 mV, and the
secant through them sent the next probe to code 31. The search now draws
a chord only between probes four codes or more apart, and the nominal die
starts from the mean step of the fit's pump DC deck (commit d6969e9).

The pump's DC operating point is singular on seed 1 at ff. The VREF run of
the jitter estimate (bias and pump at DC) stopped with 'singular matrix'
on seed 1's netlist (scratch run of the bench of commit d6969e9 at ff with
the fit of its first ff attempt, transistors), as the pump DC
deck had on seeds 1, 5 and 9 at ff before. Each seed's deck now starts
VREF at the nominal die's level and lets it settle in the first cycles,
and every held sample is read against VREF at its own instant (commit
ff98440).

The placement scan read the rising crossing several ps off at ff. The
comparator's input switch carries about a quarter of the last cycle's
sample into the next, and the scan steps the sample by up to 170 mV a
cycle at ff, so the nominal die's window at the scan's crossing read 25 to
53 mV with COMP high throughout and took three moves to reach the
threshold (scratch runs at ff, commit ff98440, transistors). The scan now
holds each shift for two cycles and reads the second, the crossing is read
from a cubic through the points either side, and a window that misses the
threshold moves along its own line (commit bc2b39b).

At a 3 ps step the held sample scatters about its edge. Shifts 0.5 ps
apart moved the held sample by 1.3, 0.1, 4.7, 5.4, 10.5 and 5.9 mV at ff
on seed 3, where a 1 ps step gave 5.7, 5.4, 5.2, 5.1, 4.9 and 4.8 mV
(scratch runs at ff, commit ff98440, transistors), because the sampling
instant moves against the time grid from one shift to the next. The
threshold and the lock point are read in the held sample itself and agree
at both steps (lock point -14.73 and -14.57 mV), but a slope from the
window's nearest points gave 4.31 and 10.56 mV/ps for seeds 3 and 5 against
15.44 nominal, and bandwidths of 3.5 to 6.5 MHz against 8.9 to 10.2 MHz
for the nominal die. The slope now comes from its own run at a 1 ps step
(commit bc2b39b).

The open-loop preset runs stopped on the whole deck's CEN argument. The
base commit made CEN a required argument of luazi/loop.py's deck, and the
open-loop run that sets C1 did not pass it, so every bench that presets
C1 (loop, spur, mismatch) stopped at its first open-loop run with a
TypeError (mismatch bench at ss, commit 53ef89c). The open-loop run now
holds CEN low, as nothing reads COMP with the pump off (commit f7905aa).

The slope run read a seed's VREF while it settled. A seed's deck starts
VREF at the nominal die's level, and the first slope runs read the held
sample against VREF after one settling cycle. At ss seed 7's VREF moved
from 342.1 to 349.3, 350.2 and 350.0 mV over the run's cycles, and its
slope read 2.58 mV/ps against 4.36 mV/ps for the nominal die (mismatch_bw
scratch bench at ss, commit ad131ae, transistors), which took its
bandwidth to 5.39 MHz. Read on VS itself after three settling cycles the
same decks give 3.79 and 4.05 mV/ps (scratch reruns, commit 7ec7481,
transistors). The bandwidth figures of the runs of ad131ae below carry the
first reading and are not a measurement of the rows.

.. rubric:: Runs made

The table gives the runs of commit ad131ae (pump of 35479de merged,
circuits as at e9c7df6). The ss run is a scratch bench that runs the
mismatch bench with its spur runs left out (--spur-corner none); the ff
run is the mismatch bench itself (signoff sim ... mismatch --corner ff).
Both take the slope after one settling cycle against VREF, so the slopes
and bandwidths are not valid figures of the rows (see above); the codes,
thresholds, lock points and gm are.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss (bandwidth part only)
     - ff
   * - OFS codes, seeds 1 to 10
     - 139, 93, 132, 144, 100, 157, 155, 111, 91, 120
     - 144, 101, 147, 144, 111, 156, 159, 124, 98, 129
   * - nominal die's code, mean DC step
     - 128, 1.16 mV
     - 135, 1.35 mV
   * - seeds railed
     - 0
     - 0
   * - gm at the N = 24 trim, least to greatest (uS)
     - 11.38 to 13.39
     - 14.57 to 18.70
   * - least and greatest bandwidth (MHz), peaking (dB)
     - 5.39, 12.08, 0.96 (slope reading not valid)
     - 8.24, 12.49, 1.16 (slope reading not valid)
   * - CPU (minutes)
     - 37.97
     - 42.61


The bench was then run on the merged design with the slope read on VS
after three settling cycles (make mismatch-seeds, commit 6f9e527, 3 seed
workers, model's loop equations on each corner's own fit scaled by each
seed's gm and slope on transistors). No seed railed. At ss the seeds took
codes 140, 83, 129, 141, 90, 146, 155, 118, 79 and 117, the bandwidth over
the seeds at N = 20, 24 and 28 ran from 8.44 to 11.32 MHz with peaking of
at most 0.72 dB, and the spur runs at each seed's own OFS gave -72.1 dBc at
mean plus three sigma and a worst duty of 51.67%. At ff the codes were 142,
86, 137, 135, 96, 142, 154, 125, 81 and 120, the slopes 8.08 to 8.68 mV/ps
against 8.31 nominal, the gm at the N = 24 trim 14.56 to 18.64 uS, the
bandwidth 8.87 to 13.00 MHz (greatest at seed 10, N = 28) and the peaking
at most 1.10 dB. Every row of the bench was met. The run took 77.7
CPU-minutes at ss and 46.7 at ff, so CI's mismatch bench runs the spur
seeds at OFS 128 with the comparator idle (25.8 CPU-minutes in the CI run
of 0edad44), and the bandwidth rows stand in signoff/pending with these
figures.

9. Logic layout
===============

9.1 The prescaled counter at 2 GHz
----------------------------------

The first run of the flow (flow/run.sh on the RTL of e8940f2, routed logic,
OpenROAD-flow-scripts on asap7, core utilization 40%) missed setup on PRE by
22.3 ps at the slow corner with the 5% derate. The Gray counter added one
to its whole 8-bit count and registered the Gray code of the sum in the same
cycle. Synthesis built the increment as a ripple of six half adders, so the
path from binary[1] to binary[6] took 470 ps after the clock against 500 ps,
with 97 ps of it in the asynchronous-reset flop. The flow's repair could not
shorten a ripple chain.

The counter now counts in two 4-bit halves. The carry into the upper half is
registered one count ahead, when the lower half reads 14, and the Gray code
is taken from the registered count, one PRE cycle later than before. A
constant delay of one PRE cycle drops out of every window difference. The
longest PRE path is now a 4-bit increment. A scratch testbench in Icarus,
not kept, stepped the counter over 1000 counts and found each step one more
with one Gray bit changing at a time, and the logic bench (``signoff sim
signoff/luazi_clock.toml logic --corner tt``, RTL of b94c98b) passed its 60
cases with it. Synthesis merges Gray bit 0 with bit 1 of the lower half,
which hold the same value every cycle, so the synchroniser still samples a
flop.

In the flow bench's run at commit 11b353b (routed logic,
OpenROAD-flow-scripts on asap7) the worst PRE path at the slow corner is
the upper half's increment, from high[0] to high[3], with 145.5 ps of setup
slack. The core utilization had also been lowered from 40% to 30% for that
run (helper logic datasheet, section 9.2).

9.2 Router time
---------------
In the clean-clone CI run of 5fb2c95 the flow bench took 16.1 CPU-minutes,
and 11 of them went to detailed routing: 1.5 minutes of pin access, 4.0 in
the first iteration, which ended with 729 violations, 4.5 in the second (34
left) and under a minute in the last two. Global routing took 1.7 minutes,
1.4 of them in its own pin access. The block is not congested. Global
routing filled 20% of M2, 15% of M3 and almost nothing above.

Pin access ran twice, because the platform's global routing step calls it
and the detailed router repeats it. A profile of the call (perf, on the
clock-tree database of that CI run) put most of its time in memory
allocation and in building the design rule checker's polygons for each
check, and its pattern step checks whole groups of abutting cells (2,869
groups). The power grid's M1 to M2 vias, one array of 1,059 cuts on each of
the 141 rail pairs, were suspected too. Thinned to a cut every 1.08 um in a
scratch run, they left pin access at 58.7 s against 61.1 s, so the grid
stays as the platform builds it.

The second iteration rips up and reroutes every router tile (7 by 7 routing
cells of 0.57 um, 121 tiles over the block) that holds a violation. The
first iteration was rerun alone on the global route of trial 1 below
(scratch OpenROAD run, same 759 violations) to write out its violations.
They lay in 77 of 121 squares of 4 um, so the second iteration redid most of
the block. Of the 759, 225 were M2 end-of-line keep-outs and 111 M1 spacings
at pin access vias. They lay on FAx1 cells in 115 cases (122 instances), on
DFFASRHQNx1 in 102 (397), on OA211x2 in 66 (103) and on AO21x1 in 49 (230).
The power grid took part in 47 and the clock nets in 145.

Each trial in the table below is one flow bench run (``signoff sim
signoff/luazi_clock.toml flow --corner tt``, routed logic, one core) on a
scratch copy of b5d91b0 with the flow settings changed (trial 9 on one of
4b714e9). Trials 3, 4 and 6 add their change to trial 2, trials 7 and 8
change the M2 capacity of trial 5, and trial 9 adds its change to trial 8.
Each gives the bench's cpu_minutes, the first iteration's violations, the
CPU minutes of the first two iterations and the worst setup and hold slack,
and each ended with no violation after four iterations. The CI row comes
from a more loaded machine, so its minutes are not comparable one for one
(last paragraph).

.. list-table::
   :header-rows: 1
   :widths: 8 44 12 12 10 14

   * - Trial
     - Settings
     - cpu_minutes
     - First iteration
     - Second (min)
     - Setup, hold (ns)
   * - CI
     - 5fb2c95 as committed
     - 16.1
     - 729, 4.0 min
     - 4.5
     - 0.171, 0.0226
   * - 1
     - router reuses the stored access points, layers up to M5
     - 10.94
     - 759, 3.1 min
     - 3.3
     - 0.1687, 0.0225
   * - 2
     - trial 1 with one site of cell padding, density 0.50
     - 10.30
     - 795, 3.1 min
     - 3.4
     - 0.1706, 0.0227
   * - 3
     - no full-adder cells (ADDER_MAP_FILE empty)
     - 11.06
     - 762, 3.3 min
     - 3.7
     - 0.1823, 0.0190
   * - 4
     - clock routing from M2
     - 10.61
     - 831, 3.2 min
     - 3.4
     - 0.1706, 0.0226
   * - 5
     - trial 2 up to M7, global routing keeps 20% of M2
     - 9.42
     - 510, 2.6 min
     - 3.2
     - 0.1690, 0.0223
   * - 6
     - core utilization 45%, density 0.70, up to M7
     - 10.58
     - 830, 3.3 min
     - 3.2
     - 0.1608, 0.0189
   * - 7
     - one M2 track a routing cell, M3 derated by 50%
     - 9.17
     - 464, 2.5 min
     - 3.1
     - 0.1690, 0.0222
   * - 8
     - one M2 track a routing cell
     - 9.08
     - 448, 2.4 min
     - 3.1
     - 0.1690, 0.0222
   * - 9
     - no full-adder cells
     - 10.02
     - 632, 2.7 min
     - 3.5
     - 0.1806, 0.0239

The settings of trial 8 were kept (commit 3474ca4). One site of padding on
each side of every cell leaves no abutting cells, and pin access in global
routing fell from 56 to 16 s. The placement density was raised to 0.50,
because the padded cells fill 42% of the core. The detailed router takes the
access points that global routing stored (``-no_pin_access`` in
DETAILED_ROUTE_ARGS, which replaces the platform's own arguments), and on
the CI run's global route it gave the same first iteration as with its own
pin access (729 violations, 11,269 um). Global routing is left one M2 track
in each routing cell (flow/fastroute.tcl), so it moves the horizontal wires
to M4 and leaves M2 to the pins. The first iteration then ends with about
450 violations in 2.4 minutes in place of about 760 in 3.1. Rerun alone on
the global route of the make flow run below (scratch OpenROAD run), its 448
violations lay in 56 of the 121 squares, and FAx1 cells were still in 64 of
them, but without full-adder cells (trial 9) it ended with 632.

Routing only up to M5, mapping no full adders (with M2 crowded or not),
routing the clocks from M2 and the denser core saved nothing and were
dropped. The second iteration still reroutes most of the block in about 3
minutes, because the first iteration's violations stay spread over it, so
the flow stays above half of its former time. A thread count was not tried,
because the budget counts CPU time.

The run ``make flow`` at commit 3474ca4 gave the figures of trial 8 (9.07
CPU-minutes, 448, 27, 3 and 0 violations over four iterations, setup slack
0.1690 ns, hold slack 0.0222 ns). Its detailed routing took 368 CPU-seconds
and its global routing 34, against 669 and 102 in the CI run. Global
placement, which no change touched, took 15.6 CPU-seconds against 20.0 in
the CI run, so the machine was less loaded, and the CI figure will be known
only from the next clean-clone run. Scaled by that step, the flow bench
would take about 12 CPU-minutes in CI. The planted fault
layout_hold_margin_sign, on a scratch copy of 3474ca4 with its patch
applied, still fails logic_hold_slack (-0.0138 ns at the fast corner, 9.09
CPU-minutes).
