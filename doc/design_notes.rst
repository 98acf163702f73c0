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

3. Logic
========

3.1 Steering charge hunted
--------------------------

The first steering charge was STEP_GAIN |e| / windows. With the detector's
capture off, a ring 10.6 MHz fast (cocotb on the table ring, helper at
60 uA) never handed over: e first read 2 after seven windows, the charge came
to 2 cycles of FDN (21.6 MHz), and the error swung to -10.9 MHz and back for
the whole run. e first reads 2 when the phase has moved by between 1 and 2
counts, so the estimate was biased high by about half a count. The charge is
now STEP_GAIN (|e| - 1/2) / windows, rounded half up. A development sweep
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
cold start).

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
specification's 10 us. The cold_start row is judged by the calibrate bench
on the model, which is not built.

3. Behavioural model
====================

The model splits the loop into fast and slow parts, as in Efficient and
Flexible Simulation of Phase Locked Loops, Part I (Sections III to V). The
fast parts run open loop on transistors at the corner, and the slow part is a
phase-domain loop stepped once per reference cycle. luazi/model.py holds both.
The model bench (benches/model.py) runs every block fit at its corner, saves
the fit as fit.json in its run folder and prints the loop figures for N = 20,
24 and 28.

3.1 Block fits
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
       neighbour across 4N at VM, each pick at VH and the N = 24 pick at VL

The timing offset is the oscillator's rising crossing less SCK's falling
crossing, both at VDD/2, positive when the oscillator is late, as in the
loop bench. The detector sweep runs at TRIM 8, and other codes scale its
charge by the DC gm ratio. Bands not measured take a monotone cubic of the
period in the band code between measured bands, and the end segments' slopes
beyond them. The tuning curve is the N = 24 pick's, normalised at
VM and scaled per band by its own VM-to-VH gain, and it is extended linearly
beyond VL and VH.

3.2 Phase-domain loop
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
V_CTRL as a constant current over PULSE. Controls sampled at the REFO edge act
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

3.3 Fitted figures
------------------

The figures below come from one `signoff sim signoff/luazi_clock.toml model
--corner X` run a corner here, with the first cut of the pulse and the trim
rule with GAIN_TARGET = 96 (block figures on transistors, loop figures from
the model). These are the last runs, after the tuning points were cut. An
earlier run a corner with band 0 among the tuning points gave the same
figures at tt and ss and moved the ff fit slightly (section 3.8). The table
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
-33.5 and -21.1 ps here. The ss gap of 4.9 ps was not traced. The sweep's
OSC_S comes from a driver with a fixed tap load rather than from the ring, so
its edge at ss is one suspect.

3.4 Loop dynamics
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
spread of 3.3 to 1. S x tau alone moves by 2.13 to 1 from ss to ff, because S
goes as 1/(R C) of the slope network while PULSE stays the hold half-period.
At ss and N = 28 the top band's Kv/f0 at its lock voltage of 0.295 V is 0.50
per volt, against 0.63 to 0.72 elsewhere, which the trim could take up only
with a legal code. Peaking stays at or under 0.99 dB at TRIM 15 and reaches
1.39 to 1.84 dB at TRIM 0 (same fits), so it rises as the loop gain falls.
GAIN_TARGET = 62 puts the tt codes at 7 and 8, and with it the rule passes at
every point of these fits, but the loop still spans 5.2 MHz (ss, N = 28, TRIM
15) to 12.3 MHz (ff, N = 28, TRIM 9), 2.4 to 1 (model, same fits). These rows
stay unmet until the pulse is timed by the slope network's own resistor and
capacitor kinds and GAIN_TARGET is set again for codes near the middle at tt.

3.5 Singular node in the detector's operating point
---------------------------------------------------

The first detector sweep computed an operating point, and its gmin stepping
warned of a singular matrix at the internal drain of the sampler's shorted
dummy. The shared runner fails any run whose log holds that line. The sweep
now starts from uic with C1 and VCTRL set, and two settling cycles let the
bias start before the first kept cycle.

3.6 Step failures in the detector and control step
--------------------------------------------------

At a 4 ps step the detector sweep stopped at 56 ps with 'timestep too small'
at the output of the kit reference inverter. It runs at 3 ps, and redoes the
sweep at 2 ps and 1.5 ps after such a stop. At ff the control step stopped
the same way at 3.0 ps and passed at 1.5 ps, so it halves its step up to
twice. The logic-edge deck does the same from 3 ps.

3.7 Detector slope from two points
----------------------------------

A sweep of 16 offsets spread evenly over the oscillator period (10.4 ps apart)
left two points within 15 ps of the zero, where the curve is linear over
about 12 ps each way. Ten offsets 4.5 ps apart now cover the zero's spread
over the corners (-21 to -34 ps), and the slope is fitted within 12 ps of it.
Moving from 4 ps to 4.5 ps spacing changed the tt charge slope by 2.4% (0.106
to 0.108 fC/ps), which gives the fit's resolution.

3.8 Tuning points
----------------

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

3.9 Kit cells in the operating point
------------------------------------

The logic-edge deck's operating point failed at the kit clock inverter's
output ('Timestep too small; initial timepoint'). It starts from uic and gives
the bias 3 ns before the first clock edge.

3.10 Control low-pass below resolution
--------------------------------------

The lag of the ring's frequency after a 30 mV step came out at -0.7 ps and
2.4 ps in two tt runs of one deck, within the few ps that the edge fit can
resolve. It is kept as measured where positive and floored at 0.1 ps, a pole
far above the loop's bandwidth either way.

3.11 Bandwidth from python-control
----------------------------------

control.bandwidth gave 9.976 MHz for a first-order loop of 10 MHz. The model
finds the -3 dB point by root finding on the closed-loop gain, which the
first- and second-order tests hold to 0.1%.

5. Logic around the model
=========================

The calibrate bench (benches/calibrate.py) fits the model at its corner with
model.fit_corner, from the model's own block runs, and then runs luazi_ctrl
and its modules in Icarus under cocotb with the model's Plant as the analog
side. At each REFO rising edge the testbench samples the logic's outputs,
steps the plant one reference period with them, and drives PRE with a 100 ps
pulse at each edge time that the plant returns. The register bus writes NDIV,
GAIN_TARGET (the value of the shared trim rule in luazi/trim.py) and START,
and reads STATUS and COUNT on alternate cycles. Every figure in this section
comes from the model with the logic. The model is noiseless, so a settled
phase holds to well under 1 fs and the +-5 ps band is judged on a smooth
trajectory.

5.1 Cases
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

5.2 Results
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
fail at every corner for the one cause of 5.5, and gain_too_low,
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
its 32 confirming windows require. The miss at ss is described in 5.6.

5.3 Writes lost behind the reset synchroniser
---------------------------------------------

In the first runs every N calibrated as N = 24: the band search chose band
10 for N = 20 to 28 alike, and COUNT showed d measured against 96. The
testbench wrote NDIV in the second cycle after it released rst_n, while the
logic's own two-flop reset synchroniser still held the registers in reset,
so the write was dropped. The testbench now leaves the bus idle for three
cycles after the release, as the contract's synchronous release requires.

5.4 A phase step carries no edges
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

5.5 GAIN_TARGET 96 puts every code out of range
-----------------------------------------------

With GAIN_TARGET 96 (G = 1.5) the gain trim fails with reason 2 at every N
and every corner. The sequence at tt and N = 24 is: BIAS_WAIT from 0.056 us,
BAND_SEARCH from 0.464 us (band 8, d -12), GAIN_TRIM from 1.248 us at band
10 (d +3), CAL_M 793 and CAL_D 48, so c* = 1.5 x 793 / 48 - 8 = 16.8, and
FAIL with reason 2 at 3.768 us with TRIM left at its reset value of 8. The
table below gives the ratio c_M / Delta that the logic measured in the
sign-off runs of 5.2, against the 5.0 to 15.7 that G = 1.5 maps into -0.5 to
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
with the model bench's dynamics rows. Until it moves, the calibration and
cold_start rows stay unmet.

5.6 A failed first pull-in at ss
--------------------------------

In the development run of 5.2 (GAIN_TARGET 56) the cold start at ss and
N = 23 passed every check except time. The sequence was: GAIN_TRIM from
1.248 us at band 13, TRIM 9 (c* 8.94), FREQ_TRACK from 4.136 us with d +3,
SSEN at 4.508 us, and hand-over to PHASE_LOCK at 6.120 us with e = 1 and
VCTRL 0.282 V. The detector did not capture: e reached 4 at 7.656 us, which
is loss of lock against the e latched at hand-over, and control returned to
FREQ_TRACK. The second hand-over came at 8.832 us, LOCKED at 12.928 us, and
the cold-start time was 10.58 us. e moved three counts in 1.5 us after
hand-over, an average slip of about 16 MHz, above the 9 MHz that the
detector's pull-in is budgeted for and at the 15.6 MHz bound of the hand-over
rule (section 3.2, Hand-over residual). The fix lies with the hand-over rule
(HOLD_WINDOWS 16 for a 7.8 MHz bound) or the detector's pull-in range, and
the case stays in as the check. On an earlier ss fit the same happened at
N = 20 (10.05 us).
