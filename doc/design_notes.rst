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

2.9 Pump pulse and gain trim
----------------------------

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
cancels in the trimmed product. RDEG is 98 kOhm and GAIN_TARGET is 61 (G = 0.953), which put tt at
TRIM 7 (c* = 7.43) and 9.8 MHz at N = 24. The pair's own 2/gm (about
85 kOhm) is close to RDEG, and gm_u R still holds because the pair runs in
weak inversion on the beta multiplier's current, which tracks 1/R. At tt the pump's gm stays above
half its peak over 266 mV of VS, which is plus or minus 15 ps of timing error
at the measured slope. The trim rule in Python is luazi/trim.py, with a Delta
floor of 16 counts.

The figures below come from benches/dev_pulse.py, a development deck that
prints no sign-off figure (transistors, whole PLL open loop with the pump
disabled and C1 preset, REF from a kit inverter fed by a 30 ps edge source,
3 ps step and 2 ps with the FF models). S is the slope of VS through the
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
(ss) and 3.1% (ss-x) under tt. PULSE starts 31 to 61 ps after SCK falls at every corner, and the timer ends
it at least 98 ps (ss) before the half period would. Each run takes 1 to 2.6
minutes of CPU, most of it in the 16 ns transient.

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
at the lock point (dev_pulse.py gain, 9.6 minutes of CPU at tt and 5.2 at ss
over fewer bands). The counts
are those of the ladder's own taps, and the bandwidth is the -3 dB point of
L/(1 + L).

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
- The slope first read at the pump's VREF node came out low. The deck starts
  from uic and VREF settles through 50 kOhm and 50 fF, so it was still 25 mV
  low during the run. The level is now the pump's DC balance point at the
  trim code, which the same deck finds in its gm sweep.
- The slope at tt is 8.9 mV/ps, not the 15 mV/ps read earlier from the
  settled offsets, and Kv/f0 at the lock point is 0.74 /V. A first choice
  of RDEG 58 kOhm and GAIN_TARGET 53 was made with Kv/f0 and the counts
  taken from the osc bench's tuning table by a quadratic through its three
  points per band. That fit gave Kv/f0 0.54 /V and Delta 42 counts at tt,
  where runs at the lock point and at VH give 0.74 /V and 49 counts, so the
  loop bench set TRIM 5 and the loop would have run near 11.5 MHz. The deck
  now measures the counts at the ladder's own taps and Kv/f0 at the lock
  point (its gain command), and the loop bench counts at the taps as the
  gain trim does.
- The gm sweep at tt stopped on singular-matrix warnings at the idle helper
  switches and the steering gate drivers. C1TOP now shares the VCTRL source,
  and the remaining warnings, which dynamic gmin stepping clears, are
  accepted only when every sweep completes and no other fault is logged.
