.. ----------------------------------------------------------------------
.. logic.rst  frequency-locked helper logic, planned behaviour
.. ----------------------------------------------------------------------

=======================================
luazi-clock helper logic
=======================================

1. Design
=========

The helper logic runs on REFO (250 MHz) except for a free-running 8-bit Gray
counter on PRE, which the reference domain samples through a two-flop
synchroniser every 32 reference cycles. Each window gives a count c and its
error d = c - 4N. The accumulated error e is the phase of the prescaled clock in
units of 8 output cycles. One count is 62.5 MHz of output frequency.

None of the modules below is written yet. Each is listed in signoff/pending
under its own name, and the rules here are the ones the RTL must follow.

2. Modules
==========

The modules and their duties are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Behaviour
   * - luazi_ctrl
     - Top level with the register bus and the analog control outputs (BAND,
       TRIM, HOLD, HSEL, FUP, FDN, SSEN, EN).
   * - sequencer
     - RESET, BIAS_WAIT (100 cycles), BAND_SEARCH, GAIN_TRIM, FREQ_TRACK,
       PHASE_LOCK, LOCKED and FAIL, with a time-out on every waiting state.
   * - band_search
     - VCTRL held at VM. Binary search from the most significant bit, one
       window a step, then one window on the neighbour across the target,
       keeping the band whose count is nearer 4N. An end band is counted
       once more at VH or VL before no band is declared.
   * - gain_trim
     - 8 windows at VM and 8 at VH give the count difference Delta. The
       unclamped code is c* = G/Delta - 8. FAIL if Delta is under its floor or
       c* lies outside -0.5 to 15.5, else TRIM = round(c*). The hold returns to
       VM before release.
   * - freq_track
     - SSEN low. Each window with abs(d) > 1 drives FUP or FDN for a number of
       cycles proportional to d, clamped. Once abs(d) <= 1, e is cleared and
       SSEN rises. Steering is then on frequency, not on e: when abs(e)
       reaches 2, one charge proportional to e divided by the windows since
       e was cleared is applied, e is cleared, and the error is measured
       again. Charge into C1 bypasses R, so steering on e itself would be a
       double integrator that overshoots to the opposite error.
   * - lock_detect
     - LOCKED is asserted only after e has stayed within one count of a value
       latched at the start of the stretch for 32 windows, and the stretch
       restarts whenever e leaves. d within one count is not enough, because
       it holds for any error under 62.5 MHz, a dead detector included.
       Loss of lock is abs(e - e0) >= 3 and returns control to freq_track. The
       count of failed returns is cleared only when LOCKED is asserted. After
       two failed returns band search restarts, and after two band searches
       the sequence stops in FAIL.
   * - regs
     - CTRL, NDIV, BAND, TRIM, GAIN_TARGET, STATUS and COUNT, with overrides
       for band and trim. NDIV outside 20 to 28 and GAIN_TARGET outside its
       legal range are refused with an error flag, and nothing starts.

FAIL carries a reason: no band reaches 4N, trim out of range, tracking did not
converge, or lock lost too often.
