.. ----------------------------------------------------------------------
.. datasheet.rst  luazi-clock IP datasheet
.. ----------------------------------------------------------------------
.. The blocks between '.. begin generated' and '.. end generated' are
.. rewritten by scripts/datasheet_tables.py from signoff's run folders
.. (--run, --doubled, --crossing) and the pending list (--pending).

==========================================
luazi-clock sub-sampling PLL
==========================================

1. Description
==============

luazi-clock is the per-channel clock generator of a wide stacked-memory PHY
on an ASAP7 logic base die. It is a sub-sampling PLL that makes 5.0 to
7.0 GHz from a 250 MHz reference at integer N of 20 to 28, with 6.0 GHz at
N = 24 as the main rate, from a 0.7 V supply. The IP is one analog macro
(``pll``, hand-written SPICE in circuits/) and one block of helper logic
(``luazi_ctrl``, SystemVerilog in rtl/).

The buffered reference samples the ring oscillator's own waveform on a
switch and a 5 fF capacitor, so there is no divider in the loop and the
detector gain is the slope of the sampled edge. A pulse-gated transconductor
with a 4-bit trim turns the held sample into a charge packet for a passive
RC filter (R 2 kΩ, C1 100 pF, C2 2 pF), which tunes a three-stage inverter
ring with a 4-bit capacitor bank. The PHY's deskew assumes one loop
bandwidth, so the helper logic sets the loop gain at every START. It
counts the ring through a divide-by-8 prescaler over 32 reference cycles,
selects the band, trims the pump so that detector gain times oscillator gain
is the same over PVT, and steers the ring into the detector's capture range
before it hands over. LOCKED holds band and TRIM, so the bandwidth moves
with the die's temperature after that (section 6.3). A slow duty loop at
the end of the output's spine stub trims the output buffer's first stage,
so that the duty holds near 50% over corners, wire load and mismatch.

1.1 Block diagram
-----------------

The diagram shows the signal path, the helper's controls and the duty loop.
Every block except the helper logic is part of the analog macro.

::

    REF ─►[refbuf]─ SCK, SCKB ──────►[sampler]◄── OSC_S ◄──────────┐
             │  └── PULSE ─────────┐     │ VS                        │
             │ REFO                ▼     ▼                           │
             │              [pump gm×(8+TRIM)]──► VCTRL ──►[ring, 3 stages, 16 bands]── OSC_O ─►[outbuf]─► spine stub ─► CLKOUT
             │               ▲ FUP FDN SSEN   [filter R, C1, C2, hold ladder]   │ BAND[3:0]        ▲ VADJ               │
             ▼               │ (into C1)        ▲ HOLD HSEL                     │                  └──[duty integrator]◄──┘
      [helper logic: sequencer, band search, gain trim, tracking, lock detect, registers] ◄── PRE ◄─[prescaler ÷8]◄─ OSC_D
             └── BAND TRIM HOLD HSEL FUP FDN SSEN EN ──► analog            [bias] ─► VBN VBP

The blocks of the analog macro are listed in the table below, one SPICE
subcircuit a file in circuits/.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - bias
     - Beta multiplier with start-up, whose resistor is of the filter's kind, so
       that the pump's gm tracks 1/R
   * - refbuf
     - Squares REF and makes the sampling clocks SCK and SCKB, the pump pulse
       PULSE timed by an RC of the slope network's kinds, and REFO for the logic
   * - sampler
     - Slope network (3.08 kΩ from OSC_S and 10.9 kΩ to VDD into 8 fF, so
       the edge rises from 0.22 VDD), SLVT NMOS switch with a half-size
       dummy, 5 fF hold capacitor
   * - pump
     - Degenerated transconductor, gm = gm_u (8 + TRIM), gated by PULSE and
       SSEN, and the helper's currents FUP and FDN into C1's top plate
   * - filter
     - R in series with C1, C2 to ground, and a hold ladder whose tap VL, VM
       or VH HOLD connects to C1's top plate
   * - ring
     - Three 128-fin inverters starved by VCTRL, a binary capacitor bank per
       stage (code 0 slowest), and an isolation inverter on each tap
   * - prescaler
     - Three TSPC divide-by-2 stages, PRE = ring / 8
   * - outbuf
     - Trimmed first stage, tapered drivers, spine stub of three π sections
       (100 Ω and 20 fF in all) into a 5 fF receiver, and the duty integrator
       that sets VADJ

2. Pins
=======

2.1 Analog macro
----------------

The ports of the subcircuit ``pll`` in circuits/pll.sp are listed in the
table below. Every control input is driven by a register output of the
helper logic, and the loop bench ties them to the rails. Every local net
inside the macro carries the estimated wire load of section 4.

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Pin
     - Dir
     - Function
   * - VDD, VSS
     - supply
     - 0.7 V ±5% supply and ground, one supply for every block
   * - REF
     - in
     - 250 MHz reference, full-swing CMOS. The benches drive it through a kit
       inverter (INVx1_ASAP7_75t_R) from a source with 30 ps edges.
   * - EN
     - in
     - Bias and ring enable, active high
   * - BAND3 to BAND0
     - in
     - Ring band, code 0 slowest
   * - TRIM3 to TRIM0
     - in
     - Pump trim, gm = gm_u (8 + TRIM)
   * - HOLD
     - in
     - Ties C1's top plate to the ladder tap selected by HSEL
   * - HSEL1, HSEL0
     - in
     - Ladder tap: 00 VM, 01 VL, 10 VH, 11 VM
   * - FUP, FDN
     - in
     - Helper current into or out of C1's top plate, about 55 µA at tt
       (model bench of the clean-clone CI run of commit 4ce4e79, transistors)
   * - SSEN
     - in
     - Enables the sub-sampling pump's output current
   * - NUP, NDN
     - in
     - Nudge for lock detection's check, a bias-derived current into or out
       of VCTRL while PULSE is high, for one reference cycle
   * - OFS7 to OFS0
     - in
     - Pump balance trim. Code 128 adds none, and a higher code lowers the
       VS at which the pump's charge is zero by a mean step of 1.17, 1.26
       and 1.35 mV a code at ss, tt and ff, largest step over the mismatch
       seeds 1.52 mV (pump_seeds bench, run of e9c7df6, transistors)
   * - CEN
     - in
     - Comparator enable. Low holds the input switch open and the latch in
       reset, and COMP keeps its last decision.
   * - COMP
     - out
     - Comparator decision of the held sample against VREF, 1 when VS lies
       above it, decided 263 to 497 ps after the sampling edge and held
       through the track phase (comparator bench, run of 535752f,
       transistors)
   * - CLKOUT
     - out
     - Output clock at the end of the spine stub, 5.0 to 7.0 GHz, loaded
       inside the macro by the stub and its 5 fF receiver
   * - PRE
     - out
     - Ring divided by 8, to the logic's ``pre`` input. The benches load it
       with the root buffer of a clock tree (BUFx2_ASAP7_75t_R).
   * - REFO
     - out
     - Squared reference, 250 MHz, to the logic's ``clk`` input, loaded as PRE

2.2 Helper logic
----------------

The ports of ``luazi_ctrl`` are listed in section 2 of the helper logic's
own datasheet (luazi-clock helper logic, in doc/logic.rst), and its
registers are described in section 3 below. The connections between the
logic and the analog macro are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Logic port
     - Macro pin
     - Note
   * - clk
     - REFO
     - Every port but ``pre`` is in this domain
   * - pre
     - PRE
     - Counted by a free-running Gray counter
   * - en
     - EN
     -
   * - band[3:0]
     - BAND3 to BAND0
     -
   * - trim[3:0]
     - TRIM3 to TRIM0
     -
   * - hold, hsel[1:0]
     - HOLD, HSEL1, HSEL0
     -
   * - fup, fdn, ssen
     - FUP, FDN, SSEN
     -
   * - nup, ndn, ofs[7:0], cen
     - NUP, NDN, OFS7 to OFS0, CEN
     - Nudges, the offset servo's code and the comparator's enable
   * - comp
     - COMP
     - Taken by one flop on REFO's rising edge, about 2 ns after the
       decision
   * - rst_n, bus_*, locked
     - none
     - System reset, register bus and lock flag, to the PHY

2.3 Logic layout
----------------

The helper logic is placed and routed by the stock OpenROAD-flow-scripts
flow of the asap7 platform into a block 42.2 µm square (``make flow`` at
commit 3474ca4, helper logic datasheet, section 9). The analog macro has no
layout, so no figure of this datasheet comes from an extracted netlist.

.. figure:: logic_layout.png
   :width: 70%

   Routed helper logic, metal 1 to metal 6. Drawn by scripts/plot_layout.py
   (``make layout-plot``) from the GDS of the flow bench run ``make flow``
   (``signoff sim signoff/luazi_clock.toml flow --corner tt``) at commit
   3474ca4 (routed layout).

3. Registers
============

The registers are 16 bits wide on a 4-bit address and are listed in the
table below. Reserved bits read 0, and addresses 10 to 15 read 0 and ignore
writes. A write takes effect on the next REFO edge.

.. list-table::
   :header-rows: 1
   :widths: 7 14 10 8 12 49

   * - Addr
     - Name
     - Bits
     - Access
     - Reset
     - Function
   * - 0x0
     - CTRL
     - [0] START
     - w, reads 0
     - 0
     - Strobe. Restarts the sequence at BIAS_WAIT and clears the fail reason
       and retry counts. Refused while ERR is set, and in the write that sets
       STOP.
   * -
     -
     - [1] STOP
     - w, reads 0
     - 0
     - Strobe. Returns to IDLE with EN low.
   * -
     -
     - [2] BAND_OVR
     - rw
     - 0
     - Skips band search, and the band follows BAND
   * -
     -
     - [3] TRIM_OVR
     - rw
     - 0
     - Skips gain trim, and the trim follows TRIM
   * -
     -
     - [4] CLEAR
     - w, reads 0
     - 0
     - Strobe. Clears ERR.
   * - 0x1
     - NDIV
     - [4:0]
     - rw
     - 24
     - Division ratio N, legal 20 to 28. A legal write while EN is high
       restarts the sequence from BAND_SEARCH.
   * - 0x2
     - BAND
     - [3:0]
     - rw
     - 8
     - Write: band override value. Read: the band output.
   * - 0x3
     - TRIM
     - [3:0]
     - rw
     - 8
     - Write: trim override value. Read: the trim output.
   * - 0x4
     - GAIN_TARGET
     - [7:0]
     - rw
     - 50
     - Loop-gain target G in units of 1/64, legal 32 to 192. The reset value
       is the parameter GAIN_TARGET_RESET.
   * - 0x5
     - STATUS
     - [3:0] state
     - r
     - 0
     - Sequencer state (section 10.1)
   * -
     -
     - [4] LOCKED
     - r
     - 0
     - Lock detected
   * -
     -
     - [5] FAIL
     - r
     - 0
     - Sequencer in FAIL
   * -
     -
     - [6] ERR
     - r
     - 0
     - A refused write, sticky until CLEAR
   * -
     -
     - [9:7] reason
     - r
     - 0
     - Fail reason (section 10.2)
   * - 0x6
     - COUNT
     - [7:0] c
     - r
     - 0
     - Count of the last window, 4N when the ring is on frequency
   * -
     -
     - [15:8] e
     - r
     - 0
     - Accumulated count error, signed, in units of 8 output cycles
   * - 0x7
     - CAL_M
     - [15:0]
     - r
     - 0
     - c_M, the count of 8 windows at VM in the last gain trim
   * - 0x8
     - CAL_D
     - [15:0]
     - r
     - 0
     - Delta = c_H - c_M over 8 windows, signed
   * - 0x9
     - OFS
     - [7:0]
     - r
     - 128
     - The pump's balance trim as the servo leaves it; [15:8] read 0

Once the loop is locked, OFS reads the die's own pump offset: the balance
that the servo has removed is (OFS − 128) times the trim's step, positive
for a pump whose balance sat above VREF, to within a step and the
comparator's own offset (3.3 mV sigma at ss).

NDIV and GAIN_TARGET are checked on the whole 16-bit word. A value outside
the legal range, stray upper bits included, is refused: the register keeps
its value and ERR is set. While ERR is set START is refused and nothing
starts. ERR is judged as it stood before the write, so START in the same
write as CLEAR is refused, and the bring-up code writes CLEAR first. A legal
NDIV is taken even while ERR is set. The full rules are in section 3 of the
helper logic's datasheet.

4. Operating conditions
=======================

The IP is specified over the conditions in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Reference frequency
     - 250 MHz (4 ns)
   * - Output frequency
     - 5.0 to 7.0 GHz, integer N = 20 to 28 (N × 250 MHz)
   * - Supply
     - 0.7 V ±5% (0.665 to 0.735 V)
   * - Temperature
     - 0 to 100 °C
   * - Resistors
     - Ideal, ±20% over corners
   * - Capacitors
     - Ideal, ±10% over corners
   * - Wire load
     - 0.15 fF estimated on every local net (section 7 doubles it)
   * - Mismatch
     - Threshold offset of σ 12 mV for a minimum device, over the root of
       the fin count

The design is pre-layout, on the kit's predictive ASAP7 FinFET models
(BSIM-CMG). The corners of the sign-off are given in the table below. The
osc bench runs each corner at 0 and 100 °C and takes the worse figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - R scale
     - C scale
     - Wire (fF)
   * - tt
     - tt
     - 0.700
     - 25
     - 1.0
     - 1.0
     - 0.15
   * - ss
     - ss
     - 0.665
     - 100
     - 1.2
     - 1.1
     - 0.15
   * - ff
     - ff
     - 0.735
     - 0
     - 0.8
     - 0.9
     - 0.15

The crossings of these ranges are run once outside CI (section 6.2): the ss
process at 0 °C, the ff process at 100 °C and 0.665 V, each process with the
opposite passives, and tt with either set of passives.

5. Performance
==============

5.1 Sign-off figures
--------------------

Each figure says where it comes from. Transistor figures come from the
SPICE schematics of circuits/ with the kit's BSIM-CMG models and the
estimated wire loads, with no layout. Model figures come from the
two-timescale loop model, fitted by that bench's own block runs on
transistors at the same corner. RTL figures come from the logic in Icarus
and Verilator, and the slack and routing figures from the routed logic.

The lock figures at tt and ss come from 450 ns runs of the whole transistor
deck from preset codes and a phase error. The FF models need a 2 ps step,
so at ff a settling run with a behavioural ring and prescaler, fitted to
that corner's own oscillator runs (every other block on transistors),
and ten reference cycles of the whole transistor deck started 5 ps off lock
stand in its place. The power and duty at ff come from the ten-cycle run.

.. begin generated performance

.. Generated by scripts/datasheet_tables.py, do not edit by hand. Read from spec/values.csv under:
   /work/ci-clone/build/signoff/luazi_clock

The table gives every row at the three corners from the clean-clone CI run
of commit 02d7b19. A figure carries ✓ where it meets the specification's
limit or the project's own row and ✗ where it does not, and a dash marks a
row given at fewer corners. Each line names the bench and whether its figure
comes from the transistors, the model, the RTL or the routed logic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench, source
   * - lowest frequency of the slowest band (GHz)
     - ≤ 5.0
     - 2.98 ✓
     - 2.14 ✓
     - 4.08 ✓
     - osc, transistors
   * - highest frequency of the fastest band (GHz)
     - ≥ 7.0
     - 10.16 ✓
     - 7.65 ✓
     - 12.99 ✓
     - osc, transistors
   * - least overlap of adjacent bands in 5 to 7 GHz (% of step)
     - ≥ 20
     - 106.2 ✓
     - 74.9 ✓
     - 137.8 ✓
     - osc, transistors
   * - fastest frequency of any band (GHz)
     - ≤ 16
     - 10.62 ✓
     - 7.91 ✓
     - 13.68 ✓
     - osc, transistors
   * - bands the prescaler fails to divide by 8
     - 0
     - 0 ✓
     - 0 ✓
     - 0 ✓
     - osc, transistors
   * - least closed-loop bandwidth, N = 20, 24, 28 after trim (MHz)
     - ≥ 7
     - 9.47 ✓
     - 9.74 ✓
     - 9.12 ✓
     - model
   * - greatest closed-loop bandwidth, N = 20, 24, 28 after trim (MHz)
     - ≤ 14
     - 11.18 ✓
     - 10.02 ✓
     - 10.54 ✓
     - model
   * - least bandwidth at ss with R −20% and C −10% (MHz), the project's own row
     - ≥ 7
     - –
     - 9.04 ✓
     - –
     - model
   * - greatest jitter peaking (dB)
     - ≤ 1.5
     - 0.82 ✓
     - 0.66 ✓
     - 1.08 ✓
     - model
   * - least bandwidth, band and TRIM from the other temperature end, N = 20 to 28 (MHz), the project's own row
     - ≥ 7
     - 5.31 ✗
     - 2.59 ✗
     - 2.91 ✗
     - temp_move, model
   * - greatest bandwidth, band and TRIM from the other temperature end (MHz), the project's own row
     - ≤ 14
     - 12.29 ✓
     - 12.23 ✓
     - 12.55 ✓
     - temp_move, model
   * - greatest peaking, band and TRIM from the other temperature end (dB), the project's own row
     - ≤ 1.5
     - 1.21 ✓
     - 1.68 ✗
     - 2.61 ✗
     - temp_move, model
   * - integrated jitter, 10 kHz to 125 MHz at 6.0 GHz (ps rms, estimate)
     - ≤ 4 (stretch 3)
     - 1.11 ✓
     - –
     - –
     - model
   * - reference spur at 6.0 GHz (dBc)
     - ≤ −32 (stretch −35)
     - –
     - −77.9 ✓
     - –
     - spur, transistors
   * - reference spur, mean plus three sigma over 10 mismatch seeds (dBc)
     - ≤ −32
     - –
     - −72.3 ✓
     - –
     - mismatch, transistors
   * - charge slope × R referred to the tt ladder step (mV), the project's own row
     - 273.3 to 320.7
     - 299.6 ✓
     - 292.2 ✓
     - 284.4 ✓
     - model's detector run, transistors
   * - PULSE timer ahead of the half period (ps), the project's own row
     - ≥ 250
     - 764 ✓
     - 315 ✓
     - 1125 ✓
     - model's detector run, transistors
   * - least trim headroom over N = 20 to 28 (codes), the project's own row
     - ≥ 1
     - 4.79 ✓
     - 4.87 ✓
     - 5.42 ✓
     - model
   * - least trim headroom at ss with R nominal (codes), the project's own row
     - ≥ 1
     - –
     - 3.86 ✓
     - –
     - calibrate's fit, model
   * - least trim headroom at ss with R −20% (codes), the project's own row
     - ≥ 1
     - –
     - 3.34 ✓
     - –
     - calibrate's fit, model
   * - detector gain at the lock point over its peak (%), the project's own row
     - ≥ 90
     - 96.4 ✓
     - 93.6 ✓
     - 98.6 ✓
     - model's detector run, transistors
   * - model less transistors, mean charge over a beat at OFS 200 (fC), the project's own row
     - ≤ 0.3
     - 0.093 ✓
     - 0.136 ✓
     - 0.011 ✓
     - model's beat run, model against transistors
   * - balance trim's reach beyond the seeds' mean and 3 sigma (mV), the project's own row
     - ≥ 0
     - –
     - 42.7 ✓
     - 65.5 ✓
     - pump_seeds, transistors
   * - balance trim's largest step over the seeds (mV), the project's own row
     - ≤ 2
     - –
     - 1.297 ✓
     - –
     - pump_seeds, transistors
   * - comparator's mean kick on VS (ps), the project's own row
     - ≤ 0.1
     - 0.022 ✓
     - 0.015 ✓
     - 0.022 ✓
     - comparator, transistors
   * - comparator's kick that follows its decision (ps), the project's own row
     - ≤ 0.1
     - 0.008 ✓
     - 0.011 ✓
     - 0.007 ✓
     - comparator, transistors
   * - comparator's decision ahead of PULSE's end (ps), the project's own row
     - ≥ 0
     - 874 ✓
     - 1184 ✓
     - 613 ✓
     - comparator, transistors
   * - comparator's offset over 10 seeds, sigma (mV), the project's own row
     - ≤ 3
     - –
     - no figure ✗
     - –
     - comparator seeds, transistors
   * - least bandwidth over 10 mismatch seeds (MHz), the project's own row
     - ≥ 7
     - –
     - no figure ✗
     - no figure ✗
     - mismatch seeds, model with transistors
   * - greatest bandwidth over 10 mismatch seeds (MHz), the project's own row
     - ≤ 14
     - –
     - no figure ✗
     - no figure ✗
     - mismatch seeds, model with transistors
   * - greatest peaking over 10 mismatch seeds (dB), the project's own row
     - ≤ 1.5
     - –
     - no figure ✗
     - no figure ✗
     - mismatch seeds, model with transistors
   * - phase error about its settled value, last 50 cycles (ps)
     - ≤ 5
     - 0.689 ✓
     - 0.899 ✓
     - 2.028 ✓
     - loop, transistors
   * - start error from the settled value (ps)
     - ≥ 20
     - 36.3 ✓
     - 43.7 ✓
     - 36.3 ✓
     - loop, transistors
   * - output cycles in 32 reference cycles less 32N
     - 0
     - 0 ✓
     - 0 ✓
     - 0 ✓
     - loop, transistors
   * - output-cycle error in ten cycles started in lock, the project's own row
     - 0
     - 0 ✓
     - 0 ✓
     - 0 ✓
     - loop, transistors
   * - pump charge corrects a 5 ps offset (1 = yes), the project's own row
     - 1
     - 1 ✓
     - 0 ✗
     - 1 ✓
     - loop, transistors
   * - rms of model less transistor phase error over the step response, % of the transistors' rms
     - ≤ 20
     - 12.9 ✓
     - 18.0 ✓
     - 14.0 ✓
     - loop, model against transistors
   * - power in lock at 6.0 GHz (mW)
     - ≤ 20 at tt
     - 0.98 ✓
     - –
     - –
     - loop, transistors
   * - duty cycle at the end of the spine stub in lock (%)
     - 45 to 55
     - 50.3 ✓
     - 50.9 ✓
     - 50.0 ✓
     - loop, transistors
   * - duty farthest from 50% at 5.0, 6.0 and 7.0 GHz, ring open loop (%), the project's own row
     - 45 to 55
     - 50.41 ✓
     - 51.09 ✓
     - 49.85 ✓
     - duty, transistors
   * - distance of the duty loop's trim node from the nearer rail (mV), the project's own row
     - ≥ 50
     - 320.8 ✓
     - 295.3 ✓
     - 291.5 ✓
     - duty, transistors
   * - duty farthest from 50% over 10 mismatch seeds in lock (%), the project's own row
     - 45 to 55
     - –
     - 51.67 ✓
     - –
     - mismatch, transistors
   * - failed calibrate cases (49 a corner)
     - 0
     - 0 ✓
     - 0 ✓
     - 0 ✓
     - calibrate, model with the logic
   * - cold start to ±5 ps, worst of N = 20 to 28 (µs)
     - ≤ 10
     - 5.98 ✓
     - 7.15 ✓
     - 7.39 ✓
     - calibrate, model with the logic
   * - failed cases of the bring-up code through its register shim (11 a corner)
     - 0
     - 0 ✓
     - 0 ✓
     - 0 ✓
     - calibrate, C code with the logic and model
   * - failed cases of the logic's own benches (150)
     - 0
     - 0 ✓
     - –
     - –
     - logic, RTL
   * - output bits unknown after reset in Icarus
     - 0
     - 0 ✓
     - –
     - –
     - logic, RTL
   * - Verilator -Wall warnings, the project's own row
     - 0
     - 0 ✓
     - –
     - –
     - logic, RTL
   * - latches after Yosys synthesis, the project's own row
     - 0
     - 0 ✓
     - –
     - –
     - logic, RTL
   * - worst setup slack of the routed logic, slow and fast corners, 5% derate (ns)
     - ≥ 0
     - 0.141 ✓
     - –
     - –
     - flow, routed layout
   * - worst hold slack of the routed logic, slow and fast corners, 5% derate (ns)
     - ≥ 0
     - 0.0199 ✓
     - –
     - –
     - flow, routed layout
   * - violations left by the router
     - 0
     - 0 ✓
     - –
     - –
     - flow, routed layout

.. end generated performance

The loop bench also ran at N = 20 and 28 at tt and ss (``make
lock-range``, commit b9fce91 with the circuits of b5d91b0, whole transistor
deck, 14.9 to 16.7 CPU-minutes a run). Its four runs gave the figures in the
table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, N = 20
     - tt, N = 28
     - ss, N = 20
     - ss, N = 28
   * - Band, TRIM
     - 7, 4
     - 12, 5
     - 11, 6
     - 15, 11
   * - Phase error, last 50 cycles (ps)
     - 0.764 ✓
     - 0.644 ✓
     - 0.812 ✓
     - 0.897 ✓
   * - Start error (ps)
     - 39.2 ✓
     - 37.6 ✓
     - 48.3 ✓
     - 44.1 ✓
   * - Cycle error
     - 0 ✓
     - 0 ✓
     - 0 ✓
     - 0 ✓
   * - Power in lock (mW)
     - 0.961
     - 0.970
     - 0.692
     - 0.695
   * - Duty at the stub's end (%)
     - 50.12 ✓
     - 50.37 ✓
     - 50.64 ✓
     - 51.08 ✓
   * - Model less transistors, rms over the step (%)
     - 5.21 ✓
     - 6.22 ✓
     - 19.85 ✓
     - 8.13 ✓
   * - Tenfold correction of the right sign
     - 1 ✓
     - 1 ✓
     - 0 ✗
     - 1 ✓

Every run locked. At ss and N = 20 the ten-cycle run put charge of the wrong
sign on the filter (−0.12 fC over the ten cycles), which stands in
section 12. Its cause is the run's start state rather than the detector, and
a start from the lock run's own state corrects with +1.22 to +1.55 fC in
scratch runs of the same deck (design notes, section 6.20).

At ff the whole transistor deck was also run for 1.0 µs at its 2 ps step
(``make lock-ff-whole``, commit b5d91b0, band 5 and TRIM 5 as in CI). It
settled at −20.43 ps with a phase error of 0.004 ps over the last 50 cycles,
a start error of 30.39 ps, no cycle error, 1.419 mW and 49.97% duty, and the
model started from the same presets differed from it by 3.56% rms
(transistors, 39.5 CPU-minutes). Its settled phase lies 0.94 ps from that of
the settling run at ff in the clean-clone CI run (−21.37 ps).

5.2 Ring tuning
---------------

The ring's 16 bands over the pump's compliance range at tt are drawn below.
They span 2.71 to 10.62 GHz at tt over 0 and 100 °C, wide enough that 5.0 to
7.0 GHz stays covered with overlapping bands at ss and ff (osc bench of the
clean-clone CI run of commit 4ce4e79, transistors, section 5.1).

.. figure:: tuning_tt.png
   :width: 80%

   Ring frequency against VCTRL for each band at tt and 25 °C. Drawn by
   scripts/plot_tuning.py from the osc_curves bench at tt, commit e267a58
   (transistors).

5.3 Lock on transistors
-----------------------

The phase error of the lock run at tt is drawn below. It stays within ±5 ps
of its settled value (−28.9 ps) from 40 ns after the start (loop bench of
the clean-clone CI run of commit 4ce4e79, transistors; the plot below was
drawn from the same bench of the run of 5fb2c95, whose circuits are the
same).

.. figure:: lock_tt.png
   :width: 80%

   Phase error of the whole transistor loop from preset codes at tt and
   N = 24. Drawn by scripts/plot_lock.py from the loop bench of the
   clean-clone CI run of commit 5fb2c95 (transistors).

6. Loop bandwidth
=================

6.1 Bandwidth over N
--------------------

The gain trim measures the ring's gain at every start and picks the pump
code that holds (8 + TRIM)·Kv/f0 to its target, so that the bandwidth does
not move as 1/N. The design aims at 8.5 to 11.5 MHz, ±15% of tt's, inside
the specification's 7 to 14 MHz.

.. begin generated bandwidth

.. Generated by scripts/datasheet_tables.py, do not edit by hand. Read from spec/model/CORNER/command.log under:
   /work/ci-clone/build/signoff/luazi_clock

The table gives the closed-loop bandwidth and jitter peaking of the model
after trim at each N that the model bench runs, with the band and TRIM that
its trim rule picks and the ring's gain at the lock point, from the model
bench of the clean-clone CI run of commit 02d7b19. The marks are against the
specification's 7 to 14 MHz and 1.5 dB.

.. list-table::
   :header-rows: 1

   * - N
     - Output (GHz)
     - Corner
     - Band
     - TRIM
     - Kv (GHz/V)
     - Bandwidth (MHz)
     - Peaking (dB)
   * - 20
     - 5.00
     - tt
     - 7
     - 4
     - 3.67
     - 9.60 ✓
     - 0.82 ✓
   * - 20
     - 5.00
     - ss
     - 11
     - 5
     - 3.75
     - 9.74 ✓
     - 0.66 ✓
   * - 20
     - 5.00
     - ff
     - 2
     - 5
     - 3.52
     - 9.93 ✓
     - 1.03 ✓
   * - 24
     - 6.00
     - tt
     - 10
     - 5
     - 4.63
     - 11.18 ✓
     - 0.74 ✓
   * - 24
     - 6.00
     - ss
     - 13
     - 7
     - 4.01
     - 10.02 ✓
     - 0.65 ✓
   * - 24
     - 6.00
     - ff
     - 5
     - 5
     - 3.92
     - 9.12 ✓
     - 1.08 ✓
   * - 28
     - 7.00
     - tt
     - 11
     - 5
     - 4.70
     - 9.47 ✓
     - 0.82 ✓
   * - 28
     - 7.00
     - ss
     - 15
     - 11
     - 3.76
     - 10.01 ✓
     - 0.65 ✓
   * - 28
     - 7.00
     - ff
     - 8
     - 5
     - 5.20
     - 10.54 ✓
     - 0.99 ✓

.. end generated bandwidth

6.2 Bandwidth at the crossings
------------------------------

The crossings run the osc, duty and model benches (``make crossings``), and
the two tt crossings run the model bench alone.

.. begin generated crossing_loop

.. Generated by scripts/datasheet_tables.py, do not edit by hand. Read from spec/values.csv under:
   /work/main/build/signoff/crossing_ss_cold
   /work/main/build/signoff/crossing_ff_hot_low
   /work/main/build/signoff/crossing_ss_fast_rc
   /work/main/build/signoff/crossing_ff_slow_rc
   /work/main/build/signoff/crossing_tt_fast_rc
   /work/main/build/signoff/crossing_tt_slow_rc

The table gives the model bench's loop figures over N = 20, 24 and 28 after
trim at each crossing, the worst over the places that its run holds, with
its mark against the limit in the heading. A dash marks a bench that the
crossing did not run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Least bandwidth (≥ 7 MHz)
     - Greatest bandwidth (≤ 14 MHz)
     - Peaking (≤ 1.5 dB)
     - Charge slope × R (273.3 to 320.7 mV)
     - PULSE timer margin (≥ 250 ps)
     - Trim headroom (≥ 1 codes)
   * - ss process at 0 °C
     - make crossings, b5d91b0
     - 8.43 ✓
     - 9.57 ✓
     - 0.72 ✓
     - 280.0 ✓
     - 306 ✓
     - 4.00 ✓
   * - ff process at 100 °C and 0.665 V
     - make crossings, b5d91b0
     - 9.76 ✓
     - 9.98 ✓
     - 1.04 ✓
     - 305.3 ✓
     - 1082 ✓
     - 7.23 ✓
   * - ss process with ff passives
     - make crossings, b5d91b0
     - 9.46 ✓
     - 10.25 ✓
     - 1.06 ✓
     - 308.5 ✓
     - 996 ✓
     - 5.24 ✓
   * - ff process with ss passives
     - make crossings, b5d91b0
     - 9.12 ✓
     - 10.35 ✓
     - 0.69 ✓
     - 274.8 ✓
     - 491 ✓
     - 4.40 ✓
   * - tt process with ff passives
     - make crossings, b5d91b0
     - 9.26 ✓
     - 10.15 ✓
     - 1.07 ✓
     - 299.3 ✓
     - 1071 ✓
     - 5.63 ✓
   * - tt process with ss passives
     - make crossings, b5d91b0
     - 9.56 ✓
     - 10.42 ✓
     - 0.67 ✓
     - 289.6 ✓
     - 418 ✓
     - 4.48 ✓

.. end generated crossing_loop

Every crossing meets the specification's 7 to 14 MHz and 1.5 dB and the
project's rows for the charge slope, the PULSE timer and the trim headroom
(``make crossings``, commit b5d91b0, the loop figures from the model and the
charge slope and PULSE timer from the model bench's detector run on
transistors). The charge slope × R lies between 274.8 mV (ff process with ss
passives, −7.5% of tt's 297.0 mV) and 308.5 mV (ss process with ff passives,
+3.9%), inside the ±8% of its row at every crossing, so that item has left the
pending list. Only
the ss process at 0 °C falls under the design aim of 8.5 MHz, with 8.43 MHz
at N = 24 (9.57 and 8.84 MHz at N = 20 and 28, same run), and the cause is
not traced.

6.3 Bandwidth after a temperature move
--------------------------------------

Band and TRIM are picked at START and held in LOCKED, and nothing in LOCKED
picks them again while the loop tracks. The bandwidth after the die's
temperature moves is therefore out of the specification's range: a die
calibrated at one end of 0 to 100 °C and run at the other keeps its band,
whose lock point moves along the ring's curve, and its TRIM. The temp_move
bench figures this loop (model on transistor fits at 0 and 100 °C, band
and TRIM by the helper's rules at one end, the loop at the other end's lock
point, N = 20 to 28, both directions). The clean-clone CI run of commit
02d7b19 gives the figures in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least bandwidth (MHz)
     - Greatest bandwidth (MHz)
     - Greatest peaking (dB)
     - Calibrated in place (MHz)
   * - tt
     - 5.31 ✗
     - 12.29 ✓
     - 1.21 ✓
     - 8.85 to 10.22
   * - ss
     - 2.59 ✗
     - 12.23 ✓
     - 1.68 ✗
     - 7.56 to 10.16
   * - ff
     - 2.91 ✗
     - 12.55 ✓
     - 2.61 ✗
     - 7.81 to 10.18

The marks are against the specification's 7 to 14 MHz and 1.5 dB. The
worst moves are a die calibrated at 0 °C and run at 100 °C at tt (N = 24)
and ff (N = 23), and one calibrated at 100 °C and run at 0 °C at ss
(N = 27). A STOP and START at the running temperature restores the
calibrated-in-place figures. The rows stand in the open items (section 12).

7. Wire-load and crossing margins
=================================

No analog block is drawn, so the only layout step is the wire load. The
margins document (luazi-clock margins, in doc/wire_loads.rst) gives the
margin of every row at the nominal load of the clean-clone CI run of commit
4ce4e79 and at the doubled load (0.30 fF on every local net), and every
figure of the block benches at the six crossings of section 6.2.

The calibrate and model benches were run at the doubled load on the present
circuits (``signoff sim`` of both benches at tt, ss and ff with ``-D
wire=double``, commit b5d91b0), and the table below sets their figures
beside those of the clean-clone CI run. Every row of the specification that
these benches feed holds at the doubled load: the bandwidth stays within
8.39 to 11.23 MHz, the peaking at most 1.12 dB, every calibrate case passes
and the cold start stays under 6.8 µs. Three figures of the project's own
rows are missed. The charge slope × R falls to 271.0 mV at tt (−7.3%) and
272.5 mV at ff (−3.2%), under the row's 273.3 mV, and the PULSE timer margin
falls to 240 ps at ss (−24%), under its 250 ps. The doubled load is not a
corner of the sign-off, and these misses stand in section 12 as
wire_double_charge_timer, with their cause and three recorded design
attempts in the design notes (sections 2.15 and 2.16). No attempt held the
charge product at both loads, so the circuits are unchanged. The
rows of the osc, duty, loop, spur and mismatch benches at the doubled load
come from older runs, on the circuits before the pump and pulse-timer change
of commit f14ed25 for the loop, spur, mismatch and duty benches, which the
margins document lists with their commits. Every one of them held at the
doubled load.

.. begin generated doubled

.. Generated by scripts/datasheet_tables.py, do not edit by hand. Read from spec/values.csv under:
   /work/ci-clone/build/signoff/luazi_clock
   /work/main/build/signoff/wire_double_merged

The table sets the figures of the model bench with -D wire=double at commit
b5d91b0 and the calibrate bench, with its bring-up cases, with -D
wire=double at commit b810780 (0.30 fF on every local net) beside those of
the clean-clone CI run of commit 4ce4e79 (0.15 fF) for the rows of the model
and calibrate benches, at the corners where each row is given, with the mark
of the doubled load. A figure that signoff left out of values.csv is read
from the bench's command.log and says so.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Limit
     - Nominal
     - Doubled
     - Change
   * - least closed-loop bandwidth, N = 20, 24, 28 after trim (MHz)
     - tt
     - ≥ 7
     - 9.29
     - 8.39 ✓
     - −9.7%
   * - least closed-loop bandwidth, N = 20, 24, 28 after trim (MHz)
     - ss
     - ≥ 7
     - 9.73
     - 9.83 ✓
     - +1.0%
   * - least closed-loop bandwidth, N = 20, 24, 28 after trim (MHz)
     - ff
     - ≥ 7
     - 9.04
     - 8.68 ✓
     - −4.0%
   * - greatest closed-loop bandwidth, N = 20, 24, 28 after trim (MHz)
     - tt
     - ≤ 14
     - 10.93
     - 9.99 ✓
     - −8.5%
   * - greatest closed-loop bandwidth, N = 20, 24, 28 after trim (MHz)
     - ss
     - ≤ 14
     - 9.94
     - 10.11 ✓
     - +1.7%
   * - greatest closed-loop bandwidth, N = 20, 24, 28 after trim (MHz)
     - ff
     - ≤ 14
     - 10.44
     - 11.23 ✓
     - +7.5%
   * - least bandwidth at ss with R −20% and C −10% (MHz), the project's own row
     - ss cscale=0.9 rscale=0.8
     - ≥ 7
     - 9.46
     - 9.35 ✓
     - −1.1%
   * - greatest jitter peaking (dB)
     - tt
     - ≤ 1.5
     - 0.83
     - 0.89 ✓
     - +6.6%
   * - greatest jitter peaking (dB)
     - ss
     - ≤ 1.5
     - 0.66
     - 0.66 ✓
     - −0.6%
   * - greatest jitter peaking (dB)
     - ff
     - ≤ 1.5
     - 1.09
     - 1.12 ✓
     - +2.7%
   * - integrated jitter, 10 kHz to 125 MHz at 6.0 GHz (ps rms, estimate)
     - tt
     - ≤ 4
     - 1.12
     - 1.16 ✓ (command.log)
     - +3.7%
   * - charge slope × R referred to the tt ladder step (mV), the project's own row
     - tt
     - 273.3 to 320.7
     - 292.3
     - 271.0 ✗
     - −7.3%
   * - charge slope × R referred to the tt ladder step (mV), the project's own row
     - ss
     - 273.3 to 320.7
     - 288.7
     - 292.1 ✓
     - +1.2%
   * - charge slope × R referred to the tt ladder step (mV), the project's own row
     - ff
     - 273.3 to 320.7
     - 281.6
     - 272.5 ✗
     - −3.2%
   * - PULSE timer ahead of the half period (ps), the project's own row
     - tt
     - ≥ 250
     - 765
     - 709 ✓
     - −7.2%
   * - PULSE timer ahead of the half period (ps), the project's own row
     - ss
     - ≥ 250
     - 316
     - 240 ✗
     - −24.1%
   * - PULSE timer ahead of the half period (ps), the project's own row
     - ff
     - ≥ 250
     - 1125
     - 1087 ✓
     - −3.4%
   * - least trim headroom over N = 20 to 28 (codes), the project's own row
     - tt
     - ≥ 1
     - 4.79
     - 4.77 ✓
     - −0.4%
   * - least trim headroom over N = 20 to 28 (codes), the project's own row
     - ss
     - ≥ 1
     - 4.87
     - 4.91 ✓
     - +0.8%
   * - least trim headroom over N = 20 to 28 (codes), the project's own row
     - ff
     - ≥ 1
     - 5.42
     - 5.38 ✓
     - −0.7%
   * - least trim headroom at ss with R nominal (codes), the project's own row
     - ss rscale=1
     - ≥ 1
     - 4.39
     - 4.43 ✓
     - +1.0%
   * - least trim headroom at ss with R −20% (codes), the project's own row
     - ss rscale=0.8
     - ≥ 1
     - 3.32
     - 3.37 ✓
     - +1.3%
   * - failed calibrate cases (19 a corner)
     - tt
     - ≤ 0
     - 0
     - 0 ✓
     - –
   * - failed calibrate cases (19 a corner)
     - ss
     - ≤ 0
     - 0
     - 0 ✓
     - –
   * - failed calibrate cases (19 a corner)
     - ff
     - ≤ 0
     - 0
     - 0 ✓
     - –
   * - cold start to ±5 ps, worst of N = 20 to 28 (µs)
     - tt
     - ≤ 10
     - 6.80
     - 6.03 ✓
     - −11.4%
   * - cold start to ±5 ps, worst of N = 20 to 28 (µs)
     - ss
     - ≤ 10
     - 6.45
     - 6.75 ✓
     - +4.7%
   * - cold start to ±5 ps, worst of N = 20 to 28 (µs)
     - ff
     - ≤ 10
     - 6.26
     - 6.12 ✓
     - −2.2%
   * - failed cases of the bring-up code through its register shim (10 a corner)
     - tt
     - ≤ 0
     - 0
     - 0 ✓
     - –
   * - failed cases of the bring-up code through its register shim (10 a corner)
     - ss
     - ≤ 0
     - 0
     - 0 ✓
     - –
   * - failed cases of the bring-up code through its register shim (10 a corner)
     - ff
     - ≤ 0
     - 0
     - 0 ✓
     - –

.. end generated doubled

The block benches' figures at the crossings are given in the following
table, generated as that of section 6.2.

.. begin generated crossing_blocks

.. Generated by scripts/datasheet_tables.py, do not edit by hand. Read from spec/values.csv under:
   /work/main/build/signoff/crossing_ss_cold
   /work/main/build/signoff/crossing_ff_hot_low
   /work/main/build/signoff/crossing_ss_fast_rc
   /work/main/build/signoff/crossing_ff_slow_rc
   /work/main/build/signoff/crossing_tt_fast_rc
   /work/main/build/signoff/crossing_tt_slow_rc

The table gives the osc and duty benches' figures (transistors) at each
crossing, the worst over the places that its run holds, with its mark
against the limit in the heading. A dash marks a bench that the crossing did
not run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Slowest band, lowest (≤ 5 GHz)
     - Fastest band, highest (≥ 7 GHz)
     - Least overlap (≥ 20 % of step)
     - Prescaler errors (≤ 0 bands)
     - Duty (45 to 55 %)
     - Duty trim headroom (≥ 50 mV)
   * - ss process at 0 °C
     - make crossings, b5d91b0
     - 2.15 ✓
     - 7.92 ✓
     - 80.2 ✓
     - 0 ✓
     - 50.67 ✓
     - 299.7 ✓
   * - ff process at 100 °C and 0.665 V
     - make crossings, b5d91b0
     - 3.30 ✓
     - 11.47 ✓
     - 128.0 ✓
     - 0 ✓
     - 50.27 ✓
     - 266.7 ✓
   * - ss process with ff passives
     - make crossings, b5d91b0
     - 2.43 ✓
     - 8.22 ✓
     - 89.3 ✓
     - 0 ✓
     - 50.93 ✓
     - 304.4 ✓
   * - ff process with ss passives
     - make crossings, b5d91b0
     - 3.58 ✓
     - 12.25 ✓
     - 118.5 ✓
     - 0 ✓
     - 50.15 ✓
     - 303.2 ✓
   * - tt process with ff passives
     - make crossings, b5d91b0
     - –
     - –
     - –
     - –
     - –
     - –
   * - tt process with ss passives
     - make crossings, b5d91b0
     - –
     - –
     - –
     - –
     - –
     - –

.. end generated crossing_blocks

8. Jitter and phase noise
=========================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so random jitter and phase noise are estimates. The model bench
kicks the ring's tap with small charges to find its impulse sensitivity,
runs .noise at 24 frozen bias points over the cycle, and refers the
sampler, pump, filter resistor and reference path to the output through
the loop of its own fit. The kit's model cards carry no noise parameters,
so every .noise run uses BSIM-CMG's defaults.

.. begin generated jitter

.. Generated by scripts/datasheet_tables.py, do not edit by hand. Read from spec/model/tt/command.log under:
   /work/ci-clone/build/signoff/luazi_clock

The table gives the integrated jitter from 10 kHz to 125 MHz at 6.0 GHz and
N = 24 by source, from the model bench at tt of the clean-clone CI run of
commit 02d7b19. Every figure is an estimate from simulated sensitivities and
.noise with BSIM-CMG's default noise parameters, referred to the output
through the loop of the bench's own fit. The free-running ring gives −82.9
dBc/Hz at 1 MHz and −106.0 dBc/Hz at 10 MHz (estimate).

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter (ps rms, estimate)
   * - ring (thermal and flicker, ISF kicks and .noise)
     - 1.045
   * - filter resistor (4kTR)
     - 0.339
   * - pump (input-referred .noise, gated by the pulse)
     - 0.175
   * - reference path (each stage frozen at its crossing)
     - 0.061
   * - sampler (.noise on VS while tracking)
     - 0.036
   * - total, the sources added in power
     - 1.114 ✓

.. end generated jitter

The ring sets most of the jitter and the filter resistor most of the rest,
because the resistor's transfer to the output peaks near the bandwidth.

.. figure:: phase_noise_tt.png
   :width: 80%

   Phase noise at 6.0 GHz by source at tt (estimate from simulated ISF
   kicks and .noise with BSIM-CMG's default noise parameters). Drawn by
   scripts/plot_phase_noise.py from the model bench at tt, N = 24, of the
   clean-clone CI run of commit 5fb2c95.

The reference spur is judged from the ripple on VCTRL at 250 MHz times the
ring's gain at the lock point, in the whole transistor deck started in
lock at ss (section 5.1). The mismatch bench repeats it over the fixed seeds
1 to 10.

9. Power
========

.. begin generated power

.. Generated by scripts/datasheet_tables.py, do not edit by hand. Read from spec/loop/CORNER/command.log under:
   /work/ci-clone/build/signoff/luazi_clock

The table gives the supply power of the whole analog macro in lock at 6.0
GHz and N = 24 from the loop bench of the clean-clone CI run of commit
02d7b19 (transistors). The specification's limit of 20 mW holds at tt alone,
and the other corners are given for information.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power (mW)
     - Run within the loop bench
   * - tt
     - 0.981 ✓
     - lock run, whole transistor deck
   * - ss
     - 0.720
     - lock run, whole transistor deck
   * - ff
     - 1.451
     - tenfold run, whole transistor deck started in lock

.. end generated power

No bench measures power block by block, so power by block has not been
measured. The loop bench reads the current of the macro's one supply
source, and each figure above covers every analog block together. The
reference driver and the clock loads on PRE and REFO are supplied apart and
are left out.

The helper logic's power is not in those figures either. The flow's own
power report of the routed logic gives 0.38 mW at the slow Liberty corner
and 0.60 mW at the fast one (flow bench of the clean-clone CI run of commit
4ce4e79, routed logic). It is a vectorless estimate, with no activity file
and with PRE switching at its constraint of 2 GHz rather than the 750 MHz of
6.0 GHz, and not a measurement. With the fast corner's figure added, the
whole IP stays under 1.6 mW at tt against the specification's 20 mW.

10. Calibration
===============

10.1 Sequence
-------------

START (CTRL[0]) starts the sequence below from IDLE or any other state. Every
step counts the prescaled ring over windows of 32 reference cycles
(128 ns), whose expected count is 4N, and one count is 62.5 MHz of output
frequency. The state codes are those of STATUS[3:0].

.. list-table::
   :header-rows: 1
   :widths: 7 16 77

   * - Code
     - State
     - Action
   * - 0
     - IDLE
     - EN low, C1 held at VM, no current into the filter
   * - 1
     - BIAS_WAIT
     - EN high for 100 cycles and until a window counts 8 prescaled edges
   * - 2
     - BAND_SEARCH
     - VCTRL held at VM. Binary search from band 8, one window a bit, then the
       neighbour across 4N, keeping the band whose count is nearer 4N. An end
       band is counted again at VH or VL.
   * - 3
     - GAIN_TRIM
     - 8 windows at VM and 8 at VH give c_M and Delta = c_H - c_M, and
       TRIM = round(G c_M / Delta - 8). The hold returns to VM before release.
   * - 4
     - FREQ_TRACK
     - Hold released. Frequency steps of FUP or FDN while abs(d) > 1, then SSEN
       high and steering on the mean frequency error, with a charge the same
       way as the last one doubled so that a ring drifting on the pump's
       balance is carried past the rate, until e holds within one count for
       16 windows (hand-over)
   * - 5
     - PHASE_LOCK
     - The detector holds the phase and CEN is high. The offset servo
       starts from the code it holds (128 after START) and moves OFS until
       COMP's sign density is 50%, which puts the lock point on VREF,
       slewing a code a cycle from the 32nd equal decision in a row and
       otherwise stepping on 16-cycle blocks. The detector check follows:
       OFS held within 4 codes over 128 cycles, then eight nudges, NUP first
       and alternating, each after a gap of 0 to 63 cycles drawn from a
       fixed-seed LFSR. Each nudge must flip COMP's sign within cycles 3 to
       10 and let it return and hold balanced for 128 cycles. LOCKED after
       the check has passed and e has held within one count for 32 windows.
       A loss before the check's stationary stretch is not counted at once:
       OFS is tried at 192 and then at 64 (about +A/2 and -A/2 of the
       sampled characteristic at ss), each from FREQ_TRACK, and the loss
       after them is counted with OFS back at 128.
   * - 6
     - LOCKED
     - Lock watched. abs(e - e0) ≥ 3 is a loss, which returns to FREQ_TRACK.
       BAND and TRIM are held (section 6.3 gives the bandwidth after a
       temperature move). The servo keeps its code. CEN is high for the last 16 cycles of every
       4096 and low otherwise, and the servo takes one block step from those
       decisions alone, with no slew, so the balance follows the pump's
       offset as it drifts with temperature.
   * - 7
     - FAIL
     - The ring keeps running, so that COUNT can be read. Left by START or STOP.

Each waiting state has a time-out. A failed detector check counts as a loss
of lock, and repeated losses lead to a second band search and then to FAIL.
The retry counts are cleared only after LOCKED has held for 8192 cycles
(32.8 µs), so a loop that cycles between lock and loss ends in FAIL. The windows, settling waits, step
sizes, time-outs and retry rules are given in sections 4 to 7 of the helper
logic's datasheet.

10.2 Fail reasons
-----------------

The fail reasons in STATUS[9:7] are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Reason
     - Meaning
   * - 0
     - None
   * - 1
     - No band reaches 4N, even at VH (band 15) or VL (band 0)
   * - 2
     - Trim out of range: Delta under its floor, or the unclamped code outside
       -0.5 to 15.5
   * - 3
     - Tracking did not converge
   * - 4
     - Lock lost too often
   * - 5
     - Time-out of a waiting state
   * - 6
     - Detector not working: a FAIL with reason 3, 4 or 5 when PHASE_LOCK
       was entered since START or the last NDIV write and no detector check
       passed, whether or not a check reached its verdict

10.3 Cold start
---------------

The cold start is judged by the phase, within ±5 ps of its settled value,
and not by LOCKED, whose 32 confirming windows (4.1 µs) follow. The
calibrate bench runs the logic in Icarus under cocotb around the model, and
starts each N from one of three control voltages (0.20, 0.325 and 0.45 V)
and one of three phases (0, 40 and −60 ps).

.. begin generated cold_start

.. Generated by scripts/datasheet_tables.py, do not edit by hand. Read from spec/calibrate/CORNER/command.log under:
   /work/ci-clone/build/signoff/luazi_clock

The table gives the time from reset release to a phase within ±5 ps of its
settled value, against the specification's 10 µs, and to LOCKED, at every N
from the calibrate bench of the clean-clone CI run of commit 02d7b19 (the
logic in Icarus around the model).

.. list-table::
   :header-rows: 1

   * - N
     - tt, ±5 ps (µs)
     - tt, LOCKED (µs)
     - ss, ±5 ps (µs)
     - ss, LOCKED (µs)
     - ff, ±5 ps (µs)
     - ff, LOCKED (µs)
   * - 20
     - 5.83 ✓
     - 13.44
     - 6.61 ✓
     - 14.14
     - 7.39 ✓
     - 14.89
   * - 21
     - 4.63 ✓
     - 12.83
     - 5.56 ✓
     - 13.27
     - 6.48 ✓
     - 14.14
   * - 22
     - 5.95 ✓
     - 13.65
     - 6.08 ✓
     - 13.75
     - 5.89 ✓
     - 12.69
   * - 23
     - 5.90 ✓
     - 14.05
     - 6.03 ✓
     - 12.71
     - 4.57 ✓
     - 12.69
   * - 24
     - 5.54 ✓
     - 13.68
     - 4.83 ✓
     - 12.69
     - 7.27 ✓
     - 14.30
   * - 25
     - 5.98 ✓
     - 14.14
     - 5.71 ✓
     - 13.08
     - 5.49 ✓
     - 13.03
   * - 26
     - 4.62 ✓
     - 12.73
     - 6.75 ✓
     - 14.18
     - 5.47 ✓
     - 13.65
   * - 27
     - 4.35 ✓
     - 12.49
     - 5.27 ✓
     - 12.98
     - 5.96 ✓
     - 22.30
   * - 28
     - 5.20 ✓
     - 12.73
     - 7.15 ✓
     - 15.13
     - 4.63 ✓
     - 12.71

.. end generated cold_start

The worst N at each corner gives the cold-start row of section 5.1. Besides
the cold starts, the calibrate bench runs the cases below at every corner:
two oscillator gains that the trim cannot reach, which must end in FAIL
with reason 2 before the hold is released, a dead detector, which must never
assert LOCKED, the disturbances that lock detection must ride out or catch,
the rate changes and refused writes that the bring-up code relies on, and
dies whose pump balance lies 3 sigma either side of the measured mean (with
the comparator 3 sigma the other way) at N = 20, 24 and 28 and 1.5 sigma
low at every N. `make offset-spread` adds dies at 1, 2 and 3 sigma either
side at every N and corner, all of which calibrate and lock. Four of its
162 dies settle after more than 10 µs, the slowest in 15.91 µs (2 sigma
low, N = 21, ss), as signoff/pending records.

.. begin generated calibrate_cases

.. Generated by scripts/datasheet_tables.py, do not edit by hand. Read from spec/calibrate/CORNER/command.log under:
   /work/ci-clone/build/signoff/luazi_clock

The table gives the calibrate bench's cases other than the cold starts, from
the clean-clone CI run of commit 02d7b19 (the logic in Icarus around the
model). Times run from the step or the write, flags read 1 for yes, and each
case carries the bench's own verdict.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
   * - Oscillator gain under the trim's reach
     - FAIL 2 with Kv × 0.45 ✓
     - FAIL 2 with Kv × 0.52 ✓
     - FAIL 2 with Kv × 0.45 ✓
   * - Oscillator gain over the trim's reach
     - FAIL 2 with Kv × 2.58 ✓
     - FAIL 2 with Kv × 3.02 ✓
     - FAIL 2 with Kv × 2.60 ✓
   * - Detector dead, ring 5 MHz off
     - FAIL 6 after 87.8 µs ✓
     - FAIL 6 after 70.1 µs ✓
     - FAIL 6 after 61.9 µs ✓
   * - Frequency step of 16 MHz as SSEN rises
     - ±5 ps 5.11 µs, LOCKED 8.68 µs ✓
     - ±5 ps 5.67 µs, LOCKED 9.30 µs ✓
     - ±5 ps 5.63 µs, LOCKED 9.06 µs ✓
   * - Ring advanced 16 cycles after pull-in, so e moves by 2
     - LOCKED 1, back to FREQ_TRACK 0 ✓
     - LOCKED 1, back to FREQ_TRACK 0 ✓
     - LOCKED 1, back to FREQ_TRACK 0 ✓
   * - Frequency step of 200 MHz in LOCKED
     - lost 0.15 µs, ±5 ps 2.87 µs, LOCKED 11.13 µs ✓
     - lost 0.15 µs, ±5 ps 1.48 µs, LOCKED 8.93 µs ✓
     - lost 0.15 µs, ±5 ps 1.76 µs, LOCKED 10.00 µs ✓
   * - NDIV 24 to 20 written in LOCKED
     - ±5 ps 5.40 µs, LOCKED 12.80 µs ✓
     - ±5 ps 5.58 µs, LOCKED 13.86 µs ✓
     - ±5 ps 7.62 µs, LOCKED 15.26 µs ✓
   * - NDIV 24 to 25 written in LOCKED
     - ±5 ps 6.39 µs, LOCKED 14.43 µs ✓
     - ±5 ps 7.63 µs, LOCKED 15.86 µs ✓
     - ±5 ps 5.54 µs, LOCKED 13.15 µs ✓
   * - Pump balance 1.5 sigma low, N = 24
     - ±5 ps 5.51 µs, LOCKED 13.43 µs, OFS 102 ✓
     - ±5 ps 9.01 µs, LOCKED 15.24 µs, OFS 99 ✓
     - ±5 ps 7.58 µs, LOCKED 15.95 µs, OFS 104 ✓
   * - Pump balance 3 sigma low, comparator 3 sigma high, N = 24
     - ±5 ps 6.80 µs, LOCKED 13.07 µs, OFS 67 ✓
     - ±5 ps 7.35 µs, LOCKED 14.11 µs, OFS 59 ✓
     - ±5 ps 8.19 µs, LOCKED 14.91 µs, OFS 66 ✓
   * - Pump balance 3 sigma high, comparator 3 sigma low, N = 24
     - ±5 ps 7.41 µs, LOCKED 14.24 µs, OFS 201 ✓
     - ±5 ps 7.62 µs, LOCKED 13.88 µs, OFS 207 ✓
     - ±5 ps 7.15 µs, LOCKED 13.76 µs, OFS 197 ✓
   * - NDIV 19 refused
     - ERR 1, START with ERR 0, after CLEAR 1 ✓
     - ERR 1, START with ERR 0, after CLEAR 1 ✓
     - ERR 1, START with ERR 0, after CLEAR 1 ✓
   * - NDIV 29 refused
     - ERR 1, START with ERR 0, after CLEAR 1 ✓
     - ERR 1, START with ERR 0, after CLEAR 1 ✓
     - ERR 1, START with ERR 0, after CLEAR 1 ✓

.. end generated calibrate_cases

11. Bring-up code
=================

The bring-up code in sw/ is a C library (luazi_bringup.h and
luazi_bringup.c) that starts the helper, waits for lock with a bound,
reports the codes and fails cleanly, and a program, luazi_bringup, that runs
it. It is built with gcc (``make sw``, C11 with -Wall -Wextra -Werror) into
build/sw/luazi_bringup. The calibrate bench runs the program against the
logic and the model through a register shim. Its cases start the program at
N = 20, 24 and 28, with oscillator gains the trim cannot reach, with no band
reaching 4N, with NDIV 19 and GAIN_TARGET 193 refused, with the lock lost
too often while watched, with a rate change from N = 24 to 28, and with a
dead detector.

11.1 Register shim
------------------

The library reaches the registers only through ``struct luazi_shim``
(luazi_shim.h), whose calls are listed in the table below. Each returns 0 on
success, and on a fault it returns nonzero and leaves a description in the
shim's ``fault`` text. The program's own shim (shim_line.c) sends one request
a line on its standard output, or on the descriptors given by --fds, and
reads one reply a line.

.. list-table::
   :header-rows: 1
   :widths: 42 58

   * - Call
     - Function
   * - ``read(context, address, &value)``
     - Reads one 16-bit register
   * - ``write(context, address, value)``
     - Writes one 16-bit register
   * - ``wait(context, cycles)``
     - Lets the given number of reference cycles pass

11.2 Calls
----------

The library's calls are listed in the table below in the order of use.
Every call fills a ``struct luazi_result`` with the last STATUS word, its
decoded fields, the lock figures once LOCKED has been reached and a line of
detail on a failure, and returns one of the outcomes of section 11.3.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Call
     - Function
   * - ``luazi_start(shim, ndiv, gain_target, result)``
     - Writes CLEAR, then NDIV and GAIN_TARGET, reading STATUS after each so
       that a refused value (ERR set) returns before anything starts, then
       START, then waits for lock as ``luazi_wait_lock``
   * - ``luazi_wait_lock(shim, ndiv, result)``
     - Bounded wait. Polls STATUS every 64 reference cycles, at most
       LUAZI_POLLS times (4626 polls, 295977 cycles, 1.184 ms). LOCKED counts
       only after a poll has seen another state, so that a STATUS read before
       a restart took effect is never taken for the new lock. At LOCKED it
       reads BAND, TRIM, CAL_M, CAL_D and OFS and then STATUS again, and
       returns only if the lock still stands. On its own time-out it writes
       STOP, reads STATUS back, which must read IDLE, and reports the last
       state and reason it polled.
   * - ``luazi_set_rate(shim, ndiv, result)``
     - Writes NDIV, which restarts the logic at band search by itself, and
       waits for lock. A refused value leaves the old rate running.
   * - ``luazi_watch(shim, polls, &used, result)``
     - Polls a lock up to the given number of times and returns LOST at the
       first state other than LOCKED, after which ``luazi_wait_lock`` waits
       for the lock to return
   * - ``luazi_decode_status(word, &status)``
     - Decodes STATUS and refuses a word the logic cannot return (reserved
       bits set, an undefined state, or LOCKED or FAIL against the state)
   * - ``luazi_message(outcome)``, ``luazi_state_name(state)``
     - Text of an outcome and of a state code

At lock the result holds N, the band, the trim code, c_M, Delta, c_H =
c_M + Delta, OFS and the number of polls the wait took. STATUS is decoded on
every read, and a word that the logic cannot return is a shim fault.

11.3 Outcomes and exit codes
----------------------------

The outcomes are listed in the table below. Each is also the program's exit
code, except LOST, which only ``luazi_watch`` returns.

.. list-table::
   :header-rows: 1
   :widths: 8 28 64

   * - Code
     - Outcome
     - Meaning
   * - 0
     - LUAZI_OK
     - LOCKED reached and confirmed, codes reported
   * - 1
     - LUAZI_LOST
     - Lock lost while watched
   * - 2
     - LUAZI_USAGE
     - Bad or missing argument of the program
   * - 3
     - LUAZI_NDIV_REFUSED
     - NDIV refused by the logic, nothing started
   * - 4
     - LUAZI_GAIN_REFUSED
     - GAIN_TARGET refused by the logic, nothing started
   * - 5
     - LUAZI_NO_BAND
     - FAIL reason 1
   * - 6
     - LUAZI_TRIM_RANGE
     - FAIL reason 2
   * - 7
     - LUAZI_NO_TRACK
     - FAIL reason 3
   * - 8
     - LUAZI_LOST_TOO_OFTEN
     - FAIL reason 4
   * - 9
     - LUAZI_LOGIC_TIME_OUT
     - FAIL reason 5
   * - 10
     - LUAZI_WAIT_TIME_OUT
     - No LOCKED or FAIL within the logic's longest path, STOP written
   * - 11
     - LUAZI_SHIM_FAULT
     - The shim failed, or a register read a value the logic cannot return
   * - 12
     - LUAZI_UNKNOWN_REASON
     - FAIL with a reason the logic does not define
   * - 13
     - LUAZI_NOT_STARTED
     - The sequence is in IDLE
   * - 14
     - LUAZI_DETECTOR_DEAD
     - FAIL reason 6

The program is called as below, and prints its report on standard error.

::

    luazi_bringup --ndiv N [--gain-target G] [--rate N2] [--watch POLLS] [--ofs-step-uv U] [--fds IN,OUT]

It starts the helper at N (GAIN_TARGET 50 by default), reports the band,
trim, c_M and c_H at lock, then with --rate moves to N2 and waits again, and
with --watch polls the lock and relocks after a loss.

At lock the program also prints OFS and the pump offset that it reads as,
(OFS - 128) times the trim's step, positive for a pump whose balance sat
above VREF (for example ``ofs 206, pump offset +98.231 mV``). The step is
given in µV with --ofs-step-uv and defaults to 1260 µV, the mean step at tt
over the mismatch seeds. The reading also holds the comparator's offset and
the servo's residual. The calibrate bench passes each corner's own fitted
step and checks the printed value.

The wait is bounded by the logic's longest path to a verdict, LOCKED or
FAIL: BIAS_WAIT once, band search and gain trim once for each of
SEARCH_LIMIT band searches, and for each of RETURN_LIMIT + 1 counted
hand-overs in a search, FREQ_TRACK and PHASE_LOCK to their time-outs at
each of the TRY_LIMIT + 1 codes tried, and a LOCKED stay shorter than
CLEAR_CYCLES, which keeps the retry counts. The figures are
read from the parameters of rtl/luazi_ctrl.sv by scripts/wait_bound.py,
which writes sw/luazi_wait.h (``make wait-bound``), and a unit test fails
when the header and the RTL differ. In the calibrate bench at tt and ss
(model with the logic, runs of commits 1414301 and ae43bcb) the program saw
LOCKED 10.68 to 11.20 µs after START at N = 20, 24 and 28, and the dead
detector ended in FAIL with reason 6 after 49.14 µs at tt and 24.44 µs at
ss, which the program reported with exit code 14 (design notes, section
3.10).

12. Open items
==============

The items below are open, and the sign-off ends SIGNOFF OPEN while any
stands. Every row of section 5.1 that CI judges is met at every corner.

.. begin generated pending

.. Generated by scripts/datasheet_tables.py, do not edit by hand. Read from signoff/pending.

The table copies every open item of the pending list that CI prints, with
its reason as written there. A key of the form NAME:CHECK:ITEM is a row of
the sign-off, and a key with no colon is a part not built yet or a budget
not met.

.. list-table::
   :header-rows: 1

   * - Key
     - Reason
   * - ``pump_matching_budget``
     - the plan sizes the pump for an offset of about 20 mV sigma and gm within about 5% sigma; the resized pump gives 27.0 and 27.9 mV sigma at ss and ff and gm 4.74% and 5.28% sigma (pump_seeds bench, runs of e9c7df6, transistors); attempts, predicted at ss from one device perturbed at a time: 1. diodes and slices at three times the fins, tails 9 fins at 120 nm, 45.8 mV and 12.3%; 2. diodes and slices at 120 nm, 54.1 mV and 11.8%; 3. degenerated 12-fin tails, the trim pair's standing current returned, mirrors of two fins a unit, 32.0 mV and 9.3% predicted, 27.0 mV and 4.74% over the seeds (kept, best); the rest is the weak-inversion mirrors, which have no headroom for degeneration; the trim's range still covers the seeds' mean and 3 sigma with 42.7 mV to spare at ss and 65.5 at ff (design notes 2.20)
   * - ``pump_compliance_budget``
     - the plan keeps the pump's current within 10% for VCTRL 0.15 to 0.50 V; read 40 mV either side of the balance against its value at 0.33 V, the resized pump deviates 12.5 to 16.1% at ss and 4.7 to 5.7% at ff, where the pump before this change gave 19.9 to 22.1% at ss by the same reading (scratch decks of e9c7df6, transistors); no row reads it and no attempt has been made (design notes 2.20)
   * - ``loop_nudge_figures``
     - the loop bench does not yet print the nudge's phase step (ps), its return time (cycles) or OFS's settled code at each corner, because its whole-deck runs hold NUP and NDN low and OFS at code 32 with no logic acting; the step and return are measured only in the model with the logic (calibrate bench, design notes 3.8 and 7.11)
   * - ``ci_budget``
     - the clean-clone CI run of 02d7b19 took 3492 s (58 minutes) and 316.7 core-minutes against 40 minutes and 200 (benches 315.6: loop 22.4, 22.4 and 30.3 at tt, ss and ff, mismatch 26.7, temp_move 12.9, 12.8 and 16.7, calibrate 10.9, 10.8 and 14.1 and 1.7 and 1.6 at the ss crossings, model 14.2, 10.2 and 13.8 and 10.1 at the ss crossing, comparator 4.4 to 4.7 a corner, osc 1.9 to 3.1 a temperature run, pump_seeds 2.5 and 2.7, spur 2.7, logic 4.2, duty 0.8 to 1.7, flow 11.7, and the faults' reruns 10.9 (flow), 10.9 (model), 4.2 (logic) and 3.8 (duty)); the run of bfab856 took 5268 s and 457.4 core-minutes without the temp_move bench, in an hour when the benches whose code did not change ran 1.37 to 1.7 times their CPU in the run of 494e756, so the machine's speed moves the total by more than the temp_move bench's 42.4 CPU-minutes; the model bench's beat runs at the ss crossing and in the slope-capacitor fault's rerun, where its row is not judged, and skipping it there would save about 12 CPU-minutes, not done; not met after seven recorded attempts (design notes 6.10, 6.12, 6.18, 6.19, 6.21 and 7.15)
   * - ``luazi_clock:spec:comparator_offset_sigma``
     - 3.314 mV sigma (n - 1) about a 0.958 mV mean over seeds 1 to 10 at ss with mismatch on the comparator alone, against at most 3 (make comparator-seeds, run of 535752f, transistors; seed thresholds -3.77, -3.47, 0.48, -1.73, 1.38, 5.30, -0.19, 5.38, 3.52 and 2.68 mV); CI's comparator bench prints no sigma, because the seeds take 25 CPU-minutes; attempts: 1. trim removed, circuit unchanged, 6.42 mV (run of 4ff703a); 2. input switch closed only until a gate before the latch fires, 6.32 mV (ac8adfc); 3. preamp loads 45 kOhm, 1 fF on PA and PB and 48-fin latch inputs, 3.31 mV (535752f, best), where a fit on the drawn shifts puts 2.5 mV on the 40-fin input pair and 1.0 mV on the latch's cross-coupled NMOS (design notes 2.21)
   * - ``luazi_clock:spec:bandwidth_low_temperature_move``
     - with band and TRIM picked at one temperature end and the loop at the other end's lock point, the least bandwidth over N = 20 to 28 is 5.31 MHz at tt (calibrated at 0 C, N = 24), 2.59 MHz at ss (at 100 C, N = 27, lock point 0.223 to 0.173 V, Kv 0.93 GHz/V) and 2.91 MHz at ff (at 0 C, N = 23, 0.396 to 0.604 V, Kv 1.18 GHz/V) against at least 7, where each end calibrated in place gives 7.56 to 10.22 MHz (temp_move bench, clean-clone CI run of 02d7b19, model on transistor fits at 0 and 100 C; the same figures as its first runs by signoff sim); two causes: the held band's lock point moves onto the ring's flanks, and the held TRIM keeps the calibration end's code while the trim at the run end would be 2 or 3 codes higher or lower; attempts, each the temp_move bench at ff on a scratch copy: 1. fixed footers 16 fins, 7.52 MHz and 1.23 dB, but Kv rose to 5.4 to 8.6 GHz/V and the gain trim fails at every N at 0 C (c* -1.3 to -0.7), which only a lower pump gm per code, and so a charge_slope_product out of its window, would bring back; 2. footers 16 fins and starving devices 8, 5.81 MHz; 3. footers 24 fins, 5.23 MHz; 4. starving 8 slvt and 16 lvt fins, 5.43 MHz; 5. starving 8 fins, 7 moves no longer reach the rate; 6. footers 8 fins, trims fail at both ends; 7. the gain target from 40 to 75 at tt: the moves span 5.31 to 12.29 MHz at 50, more than the 2:1 window, so no target meets both ends (model); the fix is a re-trim in LOCKED, which needs a sensor of the lock point that the macro has not got; best figures are the product's own (design notes 5.21)
   * - ``luazi_clock:spec:peaking_temperature_move``
     - with band and TRIM picked at one temperature end and the loop at the other end's lock point, the greatest peaking over N = 20 to 28 is 1.68 dB at ss (calibrated at 100 C, N = 27) and 2.61 dB at ff (at 0 C, N = 23) against at most 1.5, and 1.21 dB at tt, met (temp_move bench, clean-clone CI run of 02d7b19, model on transistor fits at 0 and 100 C; the same figures as its first runs by signoff sim); the loop gain that bandwidth_low_temperature_move loses raises the peaking; the attempts there gave at ff 1.23 dB (footers 16 fins, gain trim failing), 1.49 dB (footers 16, starving 8), 1.61 dB (footers 24) and 1.57 dB (starving 8 slvt and 16 lvt); best figures are the product's own (design notes 5.21)
   * - ``luazi_clock:spec:lock_tenfold_correction``
     - at ss the tenfold run, started 4.63 ps late of the settled phase from the open-loop preset, put -0.153 fC on the filter over its ten cycles, the wrong sign (loop bench at ss, whole transistor deck, clean-clone CI run of 494e756; tt and ff met); a regression of the slope network's pull-up, whose lock point moved 8 to 14 ps later, with the lock run's start moved from 10 to 22 ps to keep model_agreement; the tenfold run's sign turns on the state the lock run leaves in the open-loop preset, not on the detector (as lock_range_tenfold_ss_n20); attempts, each the loop bench at ss on a scratch copy of 0829221 with START_OFFSET changed: 1. 16 ps, -0.006 fC and model_agreement 22.6%; 2. 18 ps, -0.047 fC and 21.1%; 3. 20 ps, -0.093 fC and 19.7%; a 10 ps start gave +0.125 fC but 26.7% (run of 5397b8f), so no start meets both rows; best figure is CI's -0.153 fC with model_agreement met; the fix is the tenfold run started from the lock run's own state (design notes 5.20 and 6.20)
   * - ``luazi_clock:spec:bandwidth_mismatch_low``
     - met outside CI, printed only by make mismatch-seeds: least bandwidth over seeds 1 to 10 at N = 20, 24 and 28 of 8.44 MHz at ss and 8.87 MHz at ff against at least 7 (make mismatch-seeds on 6f9e527, model's loop equations on each corner's own fit scaled by each seed's gm and slope on transistors); that run's balance search, slope runs and corner fit took 77.7 CPU-minutes at ss (with the spur seeds at each seed's own OFS) and 46.7 at ff, more than CI's budget leaves, so CI's mismatch bench runs the spur seeds at OFS 128 and prints no bandwidth (design notes 8.7); not rerun since the slope network's pull-up (5397b8f), which moved each corner's lock point and slope
   * - ``luazi_clock:spec:bandwidth_mismatch_high``
     - met outside CI, printed only by make mismatch-seeds: greatest bandwidth over the seeds of 11.32 MHz at ss and 13.00 MHz at ff (seed 10, N = 28) against at most 14 (make mismatch-seeds on 6f9e527, model's loop equations on each corner's own fit scaled by each seed's gm and slope on transistors); not in CI for its CPU, as bandwidth_mismatch_low (design notes 8.7); not rerun since the slope network's pull-up (5397b8f), which moved each corner's lock point and slope
   * - ``luazi_clock:spec:peaking_mismatch``
     - met outside CI, printed only by make mismatch-seeds: greatest peaking over the seeds of 0.72 dB at ss and 1.10 dB at ff against at most 1.5 (make mismatch-seeds on 6f9e527, model's loop equations on each corner's own fit scaled by each seed's gm and slope on transistors); not in CI for its CPU, as bandwidth_mismatch_low (design notes 8.7); not rerun since the slope network's pull-up (5397b8f), which moved each corner's lock point and slope
   * - ``luazi_clock:spec:balance_trim_range_mismatch``
     - met outside CI, printed only by make mismatch-seeds: no seed's balance search railed at ss (codes 140, 83, 129, 141, 90, 146, 155, 118, 79 and 117 for seeds 1 to 10) or ff (142, 86, 137, 135, 96, 142, 154, 125, 81 and 120) (make mismatch-seeds on 6f9e527, servo deck on transistors); CI's pump_seeds bench holds the trim's range margin over the same seeds (42.7 and 65.5 mV); not in CI for its CPU, as bandwidth_mismatch_low (design notes 8.7); not rerun since the slope network's pull-up (5397b8f), which moved each corner's lock point and slope
   * - ``offset_spread_cold_start``
     - make offset-spread on 2ba36ea (logic in Icarus around each corner's own model fit, dies at -3, -2, -1, +1, +2 and +3 sigma of the pump's measured offset at N = 20 to 28, comparator at its nominal threshold): all 162 dies calibrate and reach LOCKED, but four settle to +-5 ps after more than 10 us, -2 sigma at N = 22 at tt (10.56 us), -2 sigma at N = 21 at ss (15.91 us), -3 sigma at N = 22 (13.23 us) and +3 sigma at N = 20 (10.57 us) at ff, against the cold-start figure of 10 us that the specification sets for nominal dies; attempts on the steering rule, each over every calibrate case and the 162 dies: 1. repeated steers doubled, kept, every calibrate case met; 2. doubled and one cycle more, one die over 10 us, overshoots of up to 24 MHz; 3. attempt 2 with the opposite steer held to e = 3, three dies over; 4. attempt 1 with OFS moved 16 codes against the drift on each repeat, one die over (10.60 us at tt) but offsets_plus_n20 at 10.89 us at tt; 5. attempt 4 only for steers of two cycles or less, offsets_low_n20 at 14.33 us and offsets_plus_n20 at 11.53 us at ss (design notes 7.15)
   * - ``lock_range_tenfold_ss_n20``
     - make lock-range at ss for N = 20: the tenfold run started 4.49 ps late of the settled phase put -0.12 fC on the filter over its ten cycles (first cycle +0.19 fC; whole transistor deck, run of b9fce91 with the circuits of b5d91b0), so lock_tenfold_correction reads 0 there. Scratch reruns traced it to the start state, not the detector (linear, 0.098 fC/ps) nor wander (the lock run's spread is a noiseless tail still rising 0.028 ps a cycle): the open-loop preset with every other node at 0 V leaves the hold ladder at 0.37 V against 0.61 V and the off bank plates at 0.009 against 0.035 V, with the ring 0.8 MHz fast, so the sum turns positive only above a 4.67 ps offset. Three attempts on scratch decks: C1 and VCTRL from the lock run's end, +0.34 fC at 4.76 ps (not a fix); every node from the lock run's state, +1.22 fC at 4.96 ps; the lock run continued with its last eleven reference edges 5 ps earlier, +1.55 fC at 5.58 ps (best figure), all with no cycle error. The last needs a loop-bench change not yet adopted, with the loop bench rerun at every corner (design notes 6.15, 6.16 and 6.20)
   * - ``wire_double_charge_timer``
     - at the doubled wire load (0.30 fF on every local net) the calibrate and model benches of b5d91b0 gave charge slope x R of 270.98 mV at tt and 272.49 mV at ff, under the window of 273.3 to 320.7 mV, and a PULSE timer margin of 239.6 ps at ss against at least 250 (doc/wire_loads.rst, run wire-b5d91b0); per-net-group reruns of the model bench's detector deck put 7.3 of the 10% loss of S at tt on the SCK predriver's output SCKN (about 0.86 fF of devices) and 1.9% on the sampler's own capacitors, and most of the timer's 76 ps on the replica inverter's output TN (about 0.13 fF); three recorded attempts on scratch copies of 3e15202 (model bench at tt, ss and ff): 1. predriver pull-up 8 fins and replica 2 fins held both rows at the doubled load (291.0, 298.1 and 277.8 mV; 281.1 ps at ss) but gave 265.9 mV at ff and the nominal load, and its nominal tt run stopped with 'singular matrix' in the frozen squarer deck; 2. RDEG 138 kOhm and replica 2 fins gave 271.7 mV at tt, doubled, and a singular pump DC deck at the fast passives; 3. pull-up 6 fins and replica 2 fins gave 284.2 mV at tt at both loads, 297.0 mV and 281.0 ps at ss, doubled, and 277.7 mV at ff, doubled, but 266.9 mV at ff and the nominal load; a stronger predriver lowers S by about 3% at nominal ff while the product there sits 3.0% above the floor, so no attempt holds both loads and the product is unchanged; best figures are the product's own (design notes 2.15 and 2.16)

.. end generated pending
