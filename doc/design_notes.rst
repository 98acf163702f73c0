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

3. Sign-off runs
================

The loop bench and the osc bench set CI's time. With the 1.0 us lock runs
(45 to 55 minutes at tt and ss, 95 to 99 at ff, section 1.4) CI took 98 to
107 of its 120 minutes. This section gives the length that a lock run needs,
the cheaper presets and oscillator runs, and the two runs that replace the
lock run at ff.

3.1 Lock run length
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
  point. In 6 ns runs of the ff behavioural deck at 2 ps (section 3.3) the
  CPU time was 31.7 s with them and 17.0 s without, at the same 3.7 Newton
  iterations a point, because their extracted networks add devices and
  nodes to every iteration. A lighter clock load that is still the logic's
  own first clock stage would bring a 700 ns run to about 20 to 27 minutes.
- A start error nearer the row's 20 ps would shorten the pull-in and the
  overshoot, but the settled phase moves whenever the pulse timing changes,
  and a start error under 20 ps fails lock_start_error.

3.2 Presets
-----------

The presets at tt now take 1.7 minutes of one core, against 12.2 for the
landed bench in the 1.0 us run of section 3.1 (measured with 16 cycles a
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

3.3 Settling and tenfold runs at ff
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
no row reads. Its last result is that of sections 1.4 and 1.7: 99 of its
100 minutes at 2 ps (511,955 points at about 11.6 ms), phase error 0.211 ps,
start error 30.8 ps, no cycle error, 1.38 mW, 46.1% duty and a 1971 ps PULSE
(transistors), from CI's clean-clone run.

The tenfold figures are the project's own, and two rows are proposed for
them at the corners that run it: loop.tenfold_cycle_error at most 0, and
loop.correction_sign_ok at least 1.

3.4 Oscillator bench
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

3.5 CPU time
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
