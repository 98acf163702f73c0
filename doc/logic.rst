.. ----------------------------------------------------------------------
.. logic.rst  frequency-locked helper logic, datasheet
.. ----------------------------------------------------------------------

=======================================
luazi-clock helper logic
=======================================

1. Design
=========

The helper logic ``luazi_ctrl`` brings the ring to the reference from a cold
start, checks that the sub-sampling detector works, and watches the lock
afterwards. It runs on REFO (250 MHz, 4 ns) except
for a free-running 8-bit Gray counter on PRE. A two-flop synchroniser brings
that counter into the reference domain every cycle, and the window counter
takes the difference of two samples 32 cycles apart. Windows follow each
other with no gap, so no prescaled edge is lost between them. Each window
gives a count c and its error d = c - 4N. The accumulated error e, the sum of
d since it was last cleared, is the phase of the prescaled clock in units of
8 output cycles. One count is 62.5 MHz of output frequency.

A block that moves the band, the hold or the tap restarts the window, so that
every count belongs to one setting. A window that ends in the cycle of a
restart is discarded.

The reset is asserted asynchronously and released through a two-flop
synchroniser in each clock domain. Every control output is a flip-flop that
the reset sets directly, so it is known as soon as rst_n falls. bus_rdata is
a multiplexer of registers.

The blocks are listed in the table below, one SystemVerilog module a file in
rtl/.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - luazi_ctrl
     - Top level, register bus and analog control outputs
   * - sequencer
     - State machine, time-outs, hold settling and the registered outputs
   * - band_search
     - Binary band search at VM with a neighbour window and an end-band recount
   * - gain_trim
     - Counts at VM and VH, trim code and its range check
   * - freq_track
     - Frequency steps on d, then steering on the mean frequency error
   * - lock_detect
     - LOCKED on 32 steady windows and a passed detector check, loss of lock
   * - offset_servo
     - Pump balance trim OFS, servoed to a 50% sign density
   * - detector_check
     - Stationarity of OFS and eight nudges after random gaps, with their
       flips and returns
   * - regs
     - Register bank with range checks
   * - gray_counter
     - Free-running Gray counter on PRE
   * - sync2
     - Two-flop synchroniser of the Gray count
   * - window_counter
     - Count over 32 reference cycles, with restart
   * - error_track
     - d and the saturating 8-bit e
   * - divider
     - Sequential restoring divider with a saturating quotient
   * - reset_sync
     - Reset release in each clock domain

2. Ports
========

The ports are listed in the table below. Every port except ``pre`` is in the
REFO domain. ``comp`` comes from the clocked comparator, which decides in the
hold half-period about 2 ns before REFO rises, and is taken by one flop.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - REFO, 250 MHz
   * - rst_n
     - in
     - 1
     - Reset, active low, asynchronous assertion
   * - pre
     - in
     - 1
     - Prescaled ring clock (ring / 8), 300 MHz to 2 GHz
   * - comp
     - in
     - 1
     - Comparator decision of the cycle, 1 when VS lies above VREF plus the
       trimmed threshold
   * - bus_addr
     - in
     - 4
     - Register address
   * - bus_wdata
     - in
     - 16
     - Write data
   * - bus_write
     - in
     - 1
     - One-cycle write strobe
   * - bus_rdata
     - out
     - 16
     - Read data of bus_addr, combinational from the registers
   * - en
     - out
     - 1
     - Bias and ring enable
   * - band
     - out
     - 4
     - Ring band, code 0 slowest
   * - trim
     - out
     - 4
     - Pump trim, gm = gm_u (8 + TRIM)
   * - hold
     - out
     - 1
     - Ties C1's top plate to the ladder tap
   * - hsel
     - out
     - 2
     - Tap: 00 VM, 01 VL, 10 VH, 11 VM
   * - fup
     - out
     - 1
     - Helper current into C1
   * - fdn
     - out
     - 1
     - Helper current out of C1
   * - ssen
     - out
     - 1
     - Sub-sampling pump enable
   * - locked
     - out
     - 1
     - LOCKED
   * - ofs
     - out
     - 8
     - Pump balance trim, code 128 adds none, a higher code lowers the
       pump's balance by about 1.2 to 1.4 mV a code
   * - cen
     - out
     - 1
     - Comparator enable, high through PHASE_LOCK and for the last 16
       cycles of every 4096 in LOCKED
   * - nup
     - out
     - 1
     - Nudge into VCTRL during PULSE of one cycle
   * - ndn
     - out
     - 1
     - Nudge out of VCTRL during PULSE of one cycle

The outputs after reset are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Output
     - Reset value
     - Note
   * - en
     - 0
     - Ring and bias off
   * - hold, hsel
     - 1, 00
     - C1 held at VM
   * - ssen, fup, fdn
     - 0
     - No current into the filter
   * - band, trim
     - 8, 8
     - Middle codes
   * - locked
     - 0
     -
   * - ofs
     - 128
     - Trim at its middle code
   * - cen
     - 0
     - Comparator idle
   * - nup, ndn
     - 0
     - No nudge

3. Registers
============

The registers are 16 bits wide and are listed in the table below. Reserved
bits read 0 and writes to them are ignored, except where a field is checked
on the whole word.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 50 20

   * - Addr
     - Name
     - Access
     - Fields
     - Reset
   * - 0
     - CTRL
     - rw
     - [0] START, [1] STOP, [2] BAND_OVR, [3] TRIM_OVR, [4] CLEAR
     - 0x0000
   * - 1
     - NDIV
     - rw
     - [4:0] N, legal 20 to 28
     - 24
   * - 2
     - BAND
     - rw
     - [3:0] write: override band; read: band output
     - 8
   * - 3
     - TRIM
     - rw
     - [3:0] write: override trim; read: trim output
     - 8
   * - 4
     - GAIN_TARGET
     - rw
     - [7:0] G in units of 1/64, legal 32 to 192
     - GAIN_TARGET_RESET
   * - 5
     - STATUS
     - ro
     - [3:0] state, [4] LOCKED, [5] FAIL, [6] ERR, [9:7] fail reason
     - 0x0000
   * - 6
     - COUNT
     - ro
     - [7:0] last window count c, [15:8] e, signed
     - 0x0000
   * - 7
     - CAL_M
     - ro
     - c_M, sum of 8 windows at VM
     - 0x0000
   * - 8
     - CAL_D
     - ro
     - Delta = c_H - c_M over 8 windows, signed
     - 0x0000
   * - 9
     - OFS
     - ro
     - [7:0] pump balance trim
     - 0x0080

START, STOP and CLEAR are strobes and read 0. BAND_OVR and TRIM_OVR read back
as written. A write of NDIV outside 20 to 28, or of GAIN_TARGET outside 32 to
192, is refused: the register keeps its value and ERR is set. Both are checked
on the whole 16-bit word, so stray upper bits are refused as well. ERR is
sticky and is cleared only by CLEAR. While ERR is set, START is refused and
nothing starts. START is judged against ERR as it stood before the write, so
START in the same write as CLEAR is refused. STOP wins over START in one write.

START is taken in every state and restarts the sequence at BIAS_WAIT, with
the fail reason and the retry counts cleared and OFS set to 128. STOP returns to IDLE with en
low. A legal NDIV written while en is high sends the sequence back to
BAND_SEARCH in the next cycle, again with the fail reason and the retry
counts cleared, because a new rate needs a new band and trim. OFS keeps its
code, because the pump's balance does not depend on N. This holds in
every state from BAND_SEARCH to FAIL, and a band search already running
starts again from band 8. In BIAS_WAIT the new value is taken and the wait
goes on, and in IDLE nothing starts. ERR does not block this, because the
register takes a legal value whether or not ERR is set. An illegal NDIV
changes nothing but ERR. With BAND_OVR set, band search is skipped and the band output follows
BAND. With TRIM_OVR set, gain trim is skipped and the trim output follows
TRIM. Writes to read-only registers are ignored.

4. States and fail reasons
==========================

The state codes in STATUS[3:0] are listed in the table below with the outputs
that each state drives.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 14 10 40

   * - Code
     - State
     - en
     - hold, hsel
     - ssen
     - Leaves on
   * - 0
     - IDLE
     - 0
     - 1, VM
     - 0
     - START
   * - 1
     - BIAS_WAIT
     - 1
     - 1, VM
     - 0
     - 100 cycles and a window of at least 8 counts
   * - 2
     - BAND_SEARCH
     - 1
     - 1, VM (VH or VL in a recount)
     - 0
     - band found, or FAIL 1
   * - 3
     - GAIN_TRIM
     - 1
     - 1, VM then VH then VM
     - 0
     - trim set and hold settled at VM, or FAIL 2
   * - 4
     - FREQ_TRACK
     - 1
     - 0
     - 0, then 1
     - hand-over, band search after a loss, or FAIL 3
   * - 5
     - PHASE_LOCK
     - 1
     - 0
     - 1
     - LOCKED, or loss of lock or a failed detector check
   * - 6
     - LOCKED
     - 1
     - 0
     - 1
     - loss of lock
   * - 7
     - FAIL
     - 1
     - 1, VM
     - 0
     - START or STOP

Every state from BAND_SEARCH on also leaves for BAND_SEARCH on a legal NDIV
write (section 3). FAIL keeps the ring running, so that COUNT can still be
read. The fail reasons in STATUS[9:7] are listed in the table below.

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
     - Trim out of range: Delta under its floor, or c* outside -0.5 to 15.5
   * - 3
     - Tracking did not converge: 16 frequency steps, or 16 steering charges,
       without hand-over, before any loss of lock or after the second band
       search
   * - 4
     - Lock lost too often: a loss after two returns and a second band search,
       with the counts not cleared between them
   * - 5
     - Time-out of a waiting state
   * - 6
     - Detector not working: reason 3, 4 or 5 when PHASE_LOCK was entered
       at least once since START or the last NDIV write and no detector
       check passed

5. Sequence
===========

5.1 Bias and band search
------------------------

BIAS_WAIT raises en and lasts 100 cycles, and longer until a window has
counted at least 8 prescaled edges, so that a ring that never starts ends in
its time-out. The hold sits at VM from reset, and the settling count starts
again when en rises, so the hold has settled by the end of BIAS_WAIT.

Band search holds VCTRL at VM. It tries band 8 and then decides one bit a
window from the most significant, keeping a trial bit while the count is at
or below 4N. The fifth window counts the neighbour across 4N from the fourth
trial, and the band whose count is nearer 4N is kept. On a tie the fourth
trial is kept. It is always an odd band, so a tie keeps the upper band when
that trial counts above 4N and the lower band otherwise. If the band kept is band 15 and still below 4N, it is counted once
more at VH. If it is band 0 and still above 4N, it is counted once more at VL.
A recount that does not reach 4N ends in FAIL with reason 1. Each band change
waits 4 cycles before its window starts.

5.2 Gain trim
-------------

Gain trim sums 8 windows at VM (c_M), moves the tap to VH, waits for the hold
to settle, and sums 8 windows at VH (c_H). It then moves the tap back to VM,
and the divider runs while the hold settles there. With Delta = c_H - c_M and
G = GAIN_TARGET / 64 the unclamped code is

   c* = G c_M / Delta - 8.

The divider returns q = floor(2 G c_M / Delta). The code is legal when
15 <= q <= 46, which is c* from -0.5 up to but not including 15.5, and then
TRIM = (q + 1) / 2 - 8, which rounds c* half up. Delta under DELTA_FLOOR (16,
two counts a window, a quarter of the typical step) or a code outside that
range ends in FAIL with reason 2.
CAL_M and CAL_D hold the last counts whether or not the trim passed. The hold
is released only after it has settled back at VM.

5.3 Hold settling
-----------------

The ladder settles C1 with a time constant of about 115 ns at ss. Every count
taken under the hold waits until HOLD and HSEL have stood still for
SETTLE_CYCLES (100 cycles, 400 ns) and until en has been high as long.

5.4 Frequency tracking
----------------------

FREQ_TRACK releases the hold with SSEN low. Each window with abs(d) > 1 is
followed by FUP (d < 0) or FDN (d > 0) for STEP_GAIN abs(d) cycles, at most
STEP_MAX, and three idle cycles before the next window starts. The helper's
60 uA into C1 (100 pF) moves VCTRL by about 2.4 mV a cycle, and one count is
about 14 mV at a Kv of 4.5 GHz/V, so STEP_GAIN is 6.

Once a window has abs(d) <= 1, e is cleared and SSEN rises. Steering is then
on frequency and not on e, because charge into C1 bypasses R and steering on
e itself would be a double integrator that overshoots to the opposite error.
When abs(e) reaches 2 after n windows, one charge of STEP_GAIN (abs(e) - 1/2)
/ n cycles, rounded half up, is applied against the sign of e. e is then
cleared and a new window starts. Half a count is taken off because e first
reads 2 when the phase has moved by between 1 and 2 counts.

A steering charge the same way as the one before it is doubled. While the
ring beats, a pump balance off VREF adds a steady charge every cycle, which
drifts the ring by up to about 20 MHz a microsecond for a die at 3 sigma. A
charge against the mean error alone leaves the ring on the side from which
the drift carries it away, where the detector cannot capture it, and the
steering then repeats until STEER_LIMIT ends it in FAIL. The doubled charge
carries the ring past the rate, and the drift brings it back through the
detector's capture range.

Hand-over to PHASE_LOCK follows once e has stayed within one count of a value
latched at the start of a stretch for HOLD_WINDOWS (16) windows. The stretch
restarts whenever e leaves. This bounds the frequency error at hand-over to
under 2 counts in 16 windows, 7.8 MHz of output frequency, inside the
detector's pull-in. Eight windows let up to 15.6 MHz through, which the
detector at times failed to pull in (design notes, section 8.6).

5.5 Lock detect
---------------

In PHASE_LOCK, LOCKED is asserted once e has stayed within one count of a
latched value for LOCK_WINDOWS (32) windows and the detector check of
section 5.6 has passed. The value is latched at hand-over, and the stretch
restarts with a new latched value whenever e leaves, so with the check
already passed LOCKED comes on the 32nd window after the last restart. A
stretch that ends before the check holds its count, and LOCKED follows in
the cycle after the check passes, unless e has moved by then. d within one
count is not used, because it holds for any error under 62.5 MHz, a dead
detector included. e alone is not enough either, because a dead detector
with a hand-over residual under about 2 MHz moves e by less than a count in
32 windows.

Loss of lock is abs(e - e0) >= LOSS_LIMIT (3), in PHASE_LOCK or LOCKED. e0
is the value of e at hand-over, and until LOCKED it takes the value of e
again whenever e holds for a whole window within one count of the hand-over
value. e is a count of whole prescaled edges, so hand-over can come one
count from where the detector then holds e, and a later move of two counts
would otherwise read as a loss. e0 never follows e further than one count
from the hand-over value, so that a dead detector's slow drift is still
caught. At LOCKED, e0 becomes the latched value of the confirming stretch.

5.6 Offset servo and detector check
-----------------------------------

The loop locks where the pump's charge is zero, which is VS = VREF plus the
pump's own offset (about 27 mV sigma over the mismatch seeds) and not
VS = VREF, while the comparator compares VS with VREF. In PHASE_LOCK the
servo therefore moves the pump's balance trim OFS so that comp reads 1 in
half the cycles, which puts the lock point on VREF. It counts the ones of
each block of SERVO_BLOCK (16) cycles and steps OFS up by one when the count
is at least 11, down by one when it is at most 5, and holds it otherwise.
From the SLEW_RUN-th (32nd) equal decision in a row it slews one code a
cycle until the sign changes, so that a die far from mid-code reaches its
balance in about a microsecond without a cycle slip. 32 cycles is longer
than the half-beat of any beat above 3.9 MHz, so a dead pump's beat does not
swing OFS. OFS stops at 0 and 255. In LOCKED the servo keeps its code, and
cen is high for the last SERVO_BLOCK (16) cycles of every SERVO_INTERVAL
(4096) counted from LOCKED and low otherwise. The servo takes one block
step from those 16 decisions alone and never slews there, so the balance
follows the pump's offset as it drifts with temperature. comp is taken one
cycle behind cen, through the flop that retimes it, and a block that spans
a change of state is dropped.

The reset and START set OFS to mid-code (128). The code is kept in every
other state, so a return to lock starts from the last balance. A die whose
first lock point sits far up the sampled characteristic keeps little
detector gain, and while its ring beats the pump's offset drifts it by
about 28 MHz/us at ss, so it may never hold still long enough for the
servo to start. An attempt whose check has not yet seen a stationary stretch
when it ends in a loss is therefore not counted. The sequencer presets OFS
to 128 + OFS_TRY (192) and returns to FREQ_TRACK, and after a second such
attempt to 128 - OFS_TRY (64). The loss after the second try is counted as
usual, and OFS then returns to 128, so the next attempt starts the round
again. OFS_TRY is 64 codes, about half the characteristic's amplitude A at
ss (128 mV at about 1 mV a code), the corner where a die far up the
characteristic keeps the least gain. A at tt and ff is 197 and 286 mV, so
there the tries sit nearer the middle, where the gain is ample. A loss
after a stationary stretch, in PHASE_LOCK or LOCKED, is counted at once and
keeps the code.

The check runs once each time PHASE_LOCK is entered and must pass before
LOCKED. Its steps are given in the table below, with the cycle counts of
the default parameters.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Step
     - Rule
   * - Stationarity
     - A stretch of STATION_CYCLES (128) in which OFS stays within
       STATION_STEPS (4) of its value at the stretch start and comp reads 1 in
       48 to 80 cycles. A stretch that breaks either rule starts again. No
       stretch passed within STATION_LIMIT (2048) cycles of PHASE_LOCK is a
       failed check.
   * - Rail
     - A stretch of 128 cycles in which OFS sits at 0 or 255 and every
       decision has the same sign is a failed check at once, because the
       trim cannot reach the balance, as with a dead sampler.
   * - Gap
     - Before each nudge, a gap of 0 to 63 cycles, the low GAP_BITS (6) bits
       of an 8-bit LFSR (x^8 + x^6 + x^5 + x^4 + 1, seed 0xB5) advanced by
       seven shifts a draw.
   * - Nudge
     - NUDGES (8) nudges of one cycle each, NUP first and alternating. Each
       comes NUDGE_END (144) cycles plus its gap after the one before, and
       the first its gap after the stationary stretch. The servo is frozen
       from the end of that stretch to the end of the last nudge.
   * - Flip
     - In cycles 3 to 10 after each nudge, comp reads 1 in at least 5 of 8
       after NUP and in at most 3 of 8 after NDN.
   * - Return and hold
     - From cycle 16 after each nudge, four blocks of 32 cycles, none of which
       reads all 1 or all 0.
   * - Pass
     - The hold of the eighth nudge ends with no rule broken.

The LFSR is set only by the reset and moves on by one draw a gap, so
successive checks, and the attempts of one start-up, take different gaps.
Seven shifts are coprime to the LFSR's period of 255, so the draws visit
every state, and every gap from 0 to 63 occurs.

NUP raises VCTRL, so the ring's edge moves earlier and VS, sampled on a
falling slope, rises: comp reads 1. The nudge moves the phase by 2.35 to
3.91 ps through the filter's resistor (noiseless model plant on the
calibrate bench's fits at tt, ss and ff, runs of commits b1287c6 and
605ad5a), and a working loop removes it on its fast pole within about 20
cycles. In the circuit the first moved sign reaches the logic in cycle 2,
after the comparator's decision and the retiming flop. The calibrate
testbench applies the nudge one cycle later, so the flip window starts at
cycle 3 to read alike in both.

A dead detector passes neither step. With a dead sampler VS stands still, so
after the servo has settled comp is constant while the servo is frozen, and
one nudge of each pair fails its flip. With a dead pump comp is a square
wave at the beat, and a nudge moves the phase for good: a beat slower than
about 4 MHz fills a block of 32 with one sign, and a faster one moves e by
more than a count in 32 windows. Nudges at a fixed spacing meet a fixed
part of the beat. At 144 cycles, 2.5 beats of a dead pump at 4.34 MHz either
way, alternating nudges met alternating half-beats, so every flip came out
right for a start phase in a wide range and the four-nudge check passed
44% of such pumps (a script that follows the rules, on synthetic signs).
The random gaps put each nudge at its own phase of the beat, and eight of
them must all flip.

A check that fails counts as a loss of lock. Its verdict waits for
FAIL_TICKS (2) window ticks first, because a disturbance that upsets the
check, such as a step of the ring's frequency, also moves e, and lock
detection then reports the loss within those windows. A loss reported in
the same cycle as the failed check, or before it, is an ordinary loss and
does not count as a failed check.

The four-nudge check with fixed spacing was sized on the model plant at tt,
ss and ff with 1 ps rms of sampled noise (development runs of a script that
followed the RTL's rules then, not part of any bench). Working loops with
the pump and comparator offsets at 0 and +-3 sigma failed 1 check in 90 at
ff with 3-sigma offsets and none otherwise, and 270 runs with a dead pump at
0.1 to 2 MHz and 270 with a dead sampler at 0.5 to 5 MHz all failed. A
comparator that answers only noise passes one flip in 2.8. Those runs were
not repeated for the eight-nudge check.

5.7 Retries
-----------

A loss or a failed check drops LOCKED and returns to FREQ_TRACK. A loss in
PHASE_LOCK before the check's first stationary stretch first takes the two
try codes of section 5.6 (TRY_LIMIT, 2), and only the loss after them is
counted. After RETURN_LIMIT (2) counted returns the next one starts band
search again, and after
SEARCH_LIMIT (2) band searches the next one ends in FAIL with reason 4. A
tracking failure after a loss or a try starts band search at once, or ends in FAIL
with reason 3 once the searches are spent. The counts of returns and band
searches are cleared only after LOCKED has held for CLEAR_CYCLES (8192
cycles, 32.8 us), and by START or an NDIV write. A loop that cycles between
lock and loss therefore ends in FAIL. The stretch is longer than the time a
dead detector 0.75 MHz off takes to move e by three counts, so a lock that
e alone would have let through does not clear the counts.

When PHASE_LOCK has been entered since START or the last legal NDIV write
and no detector check has passed, a FAIL with reason 3, 4 or 5 carries
reason 6 instead. The rule does not depend on a check's verdict, because a
dead detector's e can be lost before the check reaches one, and the loss
then reads as an ordinary loss of lock. A dead detector can end in any of
the three reasons: a failed check returns to FREQ_TRACK with the ring still
a few MHz off, where a steering charge of STEP_GAIN (abs(e) - 1/2) / n
rounds to no cycles at all, and the state then ends in its time-out. The
flag that records a passed check is cleared only by START and by a legal
NDIV write, so a start-up whose check passed once reports its own reason
for a later failure. Reasons 1 and 2 keep their own meaning in every case,
because band search and gain trim do not use the detector.

6. Timing
=========

The duration of each step in reference cycles is given in the table below.
The minimum follows from the RTL. The observed figures are from the test
cold_start_every_range_end of the logic bench (cocotb on the table ring in
Icarus, N = 20, 24 and 28, and N = 28 again with the helper at 68%), which is
not the model.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Step
     - Cycles
     - Observed
     - Time-out
   * - BIAS_WAIT
     - 100, more until a window counts 8 edges
     - 100
     - 1024
   * - BAND_SEARCH
     - 5 windows of 32 + 6 each; a recount adds about 140
     - 197
     - 1024
   * - GAIN_TRIM
     - 16 windows of 32, two settles of 100, about 10 more
     - 722
     - 2048
   * - FREQ_TRACK
     - each step 32 + 6 abs(d) + 3; at least 16 windows of steering
     - 549 to 988
     - 8192
   * - PHASE_LOCK
     - a passed detector check, 1281 at least, and 32 steady windows
     - 1623
     - 5120

Hand-over came 1568 to 1734 cycles (6.3 to 6.9 us) after START in that test
with the full helper current, and 2007 cycles (8.0 us) with the helper at
68%. LOCKED followed 1623 cycles after hand-over, when the detector check
passed, at commit 9c91eb5. The check then took the first eight gaps after
reset (259 cycles in all). The step sizes of FREQ_TRACK were checked with
the table ring off by -300 to +300 MHz at full and 68% helper current, with
the detector's capture off, in a development sweep (not part of the bench)
with HOLD_WINDOWS at 8: hand-over came at most 854 cycles after FREQ_TRACK
began. The test steering_settles_without_detector, which keeps three of
those offsets, took at most 1301 cycles with HOLD_WINDOWS at 16, and its
worst error at hand-over was 4.2 MHz. The cold-start
figure itself comes from the calibrate bench around the model.

The detector check's longest path from PHASE_LOCK's first cycle to its
verdict is 1 + STATION_LIMIT + NUDGES (63 + NUDGE_END) + FAIL_TICKS x 32 =
3769 cycles (15.1 us). A check that passes does so by cycle 3705, and LOCKED
may then wait for a whole confirming stretch of 33 windows, so a loop that
locks leaves PHASE_LOCK within 4761 cycles, which TIMEOUT_PHASE (5120)
holds. scripts/wait_bound.py computes both figures from the parameters of
luazi_ctrl, refuses a TIMEOUT_PHASE under the second, and allows TRY_LIMIT
+ 1 stays in FREQ_TRACK and PHASE_LOCK in every counted return. The bound
of the bring-up wait in sw/luazi_wait.h is then 295977 cycles (1.184 ms),
against 130065 cycles (520.3 us) with the four-nudge check and no tries.

7. Parameters
=============

The parameters of ``luazi_ctrl`` are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Parameter
     - Default
     - Function
   * - GAIN_TARGET_RESET
     - 50
     - Reset value of GAIN_TARGET (G = 0.781), which puts TRIM near 5 at tt
       and N = 24 and keeps c* at least one code inside -0.5 to 15.5 at
       every corner and passive crossing
   * - BIAS_CYCLES
     - 100
     - Least length of BIAS_WAIT
   * - SETTLE_CYCLES
     - 100
     - Hold settling before a count
   * - BAND_WAIT
     - 4
     - Cycles after a band change before its window
   * - DELTA_FLOOR
     - 16
     - Least Delta over 8 windows
   * - STEP_GAIN
     - 6
     - FUP or FDN cycles per count of d
   * - STEP_MAX
     - 64
     - Longest frequency step or charge
   * - STEP_LIMIT, STEER_LIMIT
     - 16, 16
     - Steps and charges before FAIL with reason 3
   * - HOLD_WINDOWS
     - 16
     - Steady windows before hand-over
   * - LOCK_WINDOWS
     - 32
     - Steady windows before LOCKED
   * - LOSS_LIMIT
     - 3
     - abs(e - e0) that is a loss of lock
   * - TIMEOUT_BIAS, _BAND, _TRIM, _TRACK, _PHASE
     - 1024, 1024, 2048, 8192, 5120
     - Time-out of each waiting state in cycles. TIMEOUT_PHASE must hold
       the check's longest pass and a confirming stretch (section 6)
   * - RETURN_LIMIT
     - 2
     - Returns to FREQ_TRACK after a loss or a failed check before band search
   * - SEARCH_LIMIT
     - 2
     - Band searches before FAIL
   * - TRY_LIMIT
     - 2
     - Uncounted returns at the try codes before a loss without a
       stationary stretch is counted, at most 2
   * - CLEAR_CYCLES
     - 8192
     - Cycles of LOCKED that clear the retry counts, at most 16383
   * - SERVO_BLOCK, SERVO_BAND
     - 16, 5
     - Servo block, and the margin from either end that steps OFS
   * - SERVO_INTERVAL
     - 4096
     - Cycles from one servo block to the next in LOCKED
   * - SLEW_RUN
     - 32
     - Equal decisions in a row from which OFS slews a code a cycle
   * - OFS_TRY
     - 64
     - Distance of the try codes from 128
   * - STATION_CYCLES, STATION_STEPS, STATION_ONES
     - 128, 4, 16
     - Stationarity stretch, its OFS bound and its bound on the ones from half
   * - STATION_LIMIT
     - 2048
     - Cycles of PHASE_LOCK allowed for the first stationary stretch
   * - NUDGES
     - 8
     - Nudges of the check, alternating from NUP
   * - GAP_BITS
     - 6
     - Bits of the gap drawn before each nudge, at most 7
   * - FLIP_DELAY, FLIP_CYCLES, FLIP_ONES
     - 3, 8, 5
     - Flip window after a nudge and the ones it needs
   * - RETURN_CYCLES, HOLD_BLOCK, HOLD_CYCLES
     - 16, 32, 128
     - Start of the hold after a nudge, its block and its length
   * - FAIL_TICKS
     - 2
     - Window ticks a failed check waits for a loss of e, at most 3

8. Verification
===============

The logic bench (benches/logic.py, ``signoff sim signoff/luazi_clock.toml
logic``) lints the RTL with Verilator -Wall, synthesises it with Yosys
(read_slang) to the ASAP7 RVT TT cells, runs an Icarus reset test that counts
every output bit that is X or Z in reset, after release and after START, and
runs the self-checking cocotb benches in tb/ in Icarus and Verilator.

The cocotb benches drive PRE from a behavioural ring whose frequency is a
table of bands times a linear fine range. VCTRL follows the ladder under the
hold, steps 2.4 mV a cycle of FUP or FDN, and is pulled to N x 250 MHz once
SSEN is high and the ring is within 16 MHz. Its comparator reads the phase
with 1 ps rms of noise against a balance at OFS 40.3. A captured loop takes a
nudge as a 4.4 ps step that decays by 0.88 a cycle, and without capture the
phase beats at the frequency error. A test can also freeze the comparator
at the balance (a dead sampler) or script it. The cases cover the register
reset values, read-back and range checks, the band found at every N, both
end bands, a band search and a trim that fail, trim codes on both sides of
-0.5 and 15.5, the length of a frequency step, steering with the capture off,
steering of a ring that a pump balance off VREF pulls by 14 MHz a
microsecond either way, which the table ring captures only from the side the
pull drives it toward (the logic of the commit before the doubled charge
failed it), lock detect restarting after a jump of 2 counts, loss of lock and its
retries, a dead pump 5 MHz off at every hand-over that ends in FAIL with
reason 6 and never reaches LOCKED, and the time-out of every waiting state. Lock detection is tested at its bounds:
jumps of 2 and 3 counts of either sign in PHASE_LOCK and in LOCKED, LOCKED
on exactly the 32nd steady window, a jump in the 32nd window that restarts
the stretch, a one-count move that does not, and e0 following a settled e
one count from hand-over but not two. The retry tests cover four losses,
each soon after a LOCKED, that take two returns, a band search and FAIL with
reason 4, the counts cleared after CLEAR_CYCLES of LOCKED, a tracking failure
after a loss that searches the bands again and a second one that ends in
FAIL with reason 3. The detector check is tested by the servo's direction
and rails with the comparator held at 1 and at 0, the servo settling within
2.5 codes of the balance, OFS moving 5 codes in 128 cycles (no nudge, a
failed check at STATION_LIMIT) against 1 code (nudges), OFS held at its rail
with every sign 1 (no nudge, then the first try code), the eight nudges with
OFS frozen, spaced 144 cycles plus the gaps that tb/gaps.py computes from
the LFSR, a sign that ignores the nudge, one that flips and stays, one that
returns and then beats, a dead sampler that ends in FAIL with reason 6
with OFS at 128, 192 and 64 in every counted attempt, and the ring held 0.5
to 3.0 MHz off (and -0.5 to -2.5 MHz) with a frozen or beating comparator,
which never asserts LOCKED. The try codes are tested by a die that loses e
at 128 and 192 and locks at 64 with no return counted. Reason 6 is tested
with checks that fail after their balance (every loss counted, no try code),
with e moved before every check's verdict (no failed check at all), and
after a passed check followed by START or an NDIV write with the detector
dead. A start-up that ended in FAIL 6, then START on a working detector that
locks, then repeated losses ends in reason 4.

Two blocks are also tested on their own, in both simulators, each rule one
count either side of its threshold. For detector_check these are 47, 48,
80 and 81 ones in a stationary stretch, OFS moved 4 and 5 codes either way,
a stretch that ends on the last cycle before STATION_LIMIT and one on it,
a rail with every sign alike against one sign different or code 254 or 1,
5 and 4 ones after NUP and 3 and 4 after NDN with the cycles just outside
the flip window set the other way, hold blocks of 32, 31, 0 and 1 ones, the
failure on the second window tick and not the first, PASSED at the end of
the eighth hold, and the gaps of 32 checks (256 draws) against tb/gaps.py,
which take every value from 0 to 63. For offset_servo they are blocks of
11, 10, 6, 5, 16 and 0 ones, runs of 31, 32 and 40 equal decisions, the
freeze, the presets and both rails, and in LOCKED a CEN window of exactly
16 cycles every 4096 with one block step each and no slew.

Synthetic signs of a dead pump 4.34 MHz off either way (a square wave at the
beat, each nudge a lasting 4 ps step of the sampled phase) pass the
eight-nudge check from 3 and 2 of 200 start phases (1.5% and 1.0%), and the
test fails above 15%. The same test run on the four-nudge check of commit
014b209 passed 92 and 91 of 200 (46% and 45.5%) (Icarus runs of
detector_check alone, the earlier one a scratch build). The rate
tests write NDIV in IDLE, BIAS_WAIT, every state from BAND_SEARCH to FAIL,
and LOCKED, where the loop locks again at 5.0 and 7.0 GHz and an illegal
value leaves the lock alone. The time-outs of BAND_SEARCH, GAIN_TRIM,
FREQ_TRACK and PHASE_LOCK are reached in four Icarus builds with that
time-out shortened, and that of BIAS_WAIT on a ring that never starts.

The results of the logic bench in the clean-clone CI run of commit bfab856
are given in the table below. They come from the RTL
and its Yosys netlist, and no analog corner applies.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - failures
     - 0
     - of 150 cases, Icarus and Verilator
   * - unknown_outputs
     - 0
     - of 47 output bits
   * - lint_warnings
     - 0
     - Verilator 5.046 -Wall
   * - latches
     - 0
     - Yosys, before and after mapping
   * - cells
     - 3691
     - ASAP7 RVT TT
   * - cpu_s
     - 346
     - the whole bench, one core

The planted fault lock_count_not_restarted (tests/faults/) was applied to a
copy of the RTL and testbenches of commit 94e0473, and the Icarus run of
test_sequence then failed lock_count_restarts and
lock_after_32_steady_windows. Both cases apply their jump late in the
detector check, because an early jump restarts a stretch that would end
before the check passes in any case.

9. Layout
=========

The logic is placed and routed by the stock OpenROAD-flow-scripts flow of
the asap7 platform. flow/run.sh runs it on the RTL in rtl/ with the design
configuration flow/config.mk and the constraints flow/constraint.sdc, and
every file it writes stays in its work folder under build/. Yosys reads the
SystemVerilog through its slang front end and maps it to the RVT cells of
the slow library. Every later step repairs timing at the slow and fast
Liberty corners together, and hold is repaired 20 ps past zero. The core is
filled to 30%, and every cell is placed with one site of padding on each
side at a density of 0.50. Global routing leaves M2 mostly to the cells'
pins (flow/fastroute.tcl), and the detailed router reuses the pin access
points that global routing stored. OR_SEED is fixed, so a run is
repeatable on the same tools.

The flow bench (benches/flow.py, ``signoff sim signoff/luazi_clock.toml flow
--corner tt``) runs the script on one core and then times the routed layout
in one OpenROAD run per corner, with only that corner's Liberty loaded,
the flow's extracted parasitics, propagated clocks and a derate of 5% early
and late on cells and nets. Setup and hold slack are each the worst over
both corners, and recovery and removal checks count with them. A warning
that OpenSTA raises against the SDC while reading it, or one from
check_setup (an unclocked register, an unconstrained endpoint or a port
without delay), fails the bench, because its slack would then leave paths
out. The routing
figure is the detailed router's DRC count from the flow's own metrics,
checked against its DRC report, plus the nets that fail the antenna check.

9.1 Constraints
---------------

The constraints are listed in the table below, in ps and fF as the kit's
Liberty gives them.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Item
     - Constraint
   * - REFO (clk)
     - 4000 ps period
   * - PRE (pre)
     - 500 ps period, the prescaled counter's 2 GHz
   * - Clock uncertainty
     - 20 ps for setup, 10 ps for hold, 20 ps clock transition
   * - Register bus inputs
     - 1600 ps late and 0 early after REFO, driven by BUFx2
   * - Analog controls and bus_rdata
     - 1000 ps late and 0 early before REFO, 4 fF load
   * - ofs, cen, nup, ndn
     - 2200 ps late and 0 early before REFO, 4 fF load, because PULSE and the
       comparator's strobe follow mid-cycle
   * - comp
     - 2000 ps late and 0 early after REFO, driven by BUFx2
   * - rst_n
     - 1600 ps late and 0 early after REFO, driven by BUFx2
   * - rst_n to the PRE domain
     - at most 4000 ps, no hold check
   * - PRE to REFO (the Gray count)
     - at most 500 ps without clock latency, no hold check

The Gray count crosses into REFO through the two-flop synchroniser, so it
keeps a bound of one PRE period and not a false path. Each bit then arrives
within one count of the others. rst_n clears the PRE domain's reset
synchroniser asynchronously, and only the bound of one reference cycle is
kept on its release.

9.2 Results
-----------

The results of the flow bench in the clean-clone CI run of commit bfab856,
the RTL with the doubled repeat steer, are given in the table below. They
come from the routed logic (OpenROAD-flow-scripts on asap7, one core,
OR_SEED 1). Each slack is the worst of its corner with the 5% derate,
recovery and removal included.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - setup_slack_ns, slow
     - 0.1410
     - 0.1393 at 2a447f6
   * - setup_slack_ns, fast
     - 0.3194
     - 0.3191 at 2a447f6
   * - hold_slack_ns, slow
     - 0.0586
     - 0.0542 at 2a447f6
   * - hold_slack_ns, fast
     - 0.0199
     - 0.0194 at 2a447f6
   * - route_violations
     - 0
     - no DRC error and no antenna net
   * - cpu_minutes
     - 19.55
     - one core, 13.67 at 2a447f6 in a faster hour

The figures in the rest of this section are from the earlier run at commit
3474ca4, before the servo and the check were added, and were not read again
for c2e6cdc, 2a447f6 or bfab856.

The routed block is 42.2 um square, and its cells other than tap and fill
cells take 476 um2 (33% of the core). Besides 351 tap cells it holds 4,037
cells, among them 397 flip-flops, 399 tie cells on the flip-flops' unused
set inputs and 319 buffers outside the clock tree, 170 of them for hold.
The detailed router takes 6 of the 9 CPU-minutes, 2.5 in its first
iteration, which ends with 448 violations, and 3.0 in its second. The
causes of the router's time and the settings tried against it are given
in the design notes, section 9.2.

The picture doc/logic_layout.png is drawn by scripts/plot_layout.py from the
GDS of that run (``make flow``, then ``make layout-plot``). It shows metal 1
to metal 6.

9.3 Planted fault
-----------------

The fault layout_hold_margin_sign (tests/faults/layout_hold_margin_sign.patch)
sets the flow's hold margin to -20 ps in place of 20 ps. On a scratch copy of
commit 3474ca4 with the patch applied, the flow bench gave a hold slack of
-0.0138 ns at the fast corner and -0.0048 ns at the slow one (bus_wdata[12]
to control.search_again), so the row logic_hold_slack fails, in 9.09
CPU-minutes. Setup slack (0.1689 ns) and routing (no violation) passed. On
a scratch copy of commit a97cb36, with the comparator's ports, the same
patch gave a hold slack of -0.0107 ns and the row failed again, with setup
slack (0.1421 ns) and routing (no violation) passing.
