.. ----------------------------------------------------------------------
.. design_review.rst  review findings against the plan and their cover
.. ----------------------------------------------------------------------

====================================
luazi-clock design review
====================================

1. Scope
========

The plan was reviewed before circuit design by reviewers who had only the
specification and the plan. Each finding below was shown with a concrete
failing case. A second reading of the plan added findings 9 to 11, and a review of the
first landed loop, which recomputed its figures with an independent loop
calculation from the lock runs' presets, added findings 12 to 14. A review
of the calibrated loop, which reran the lock bench at other settings, reran
CI in a clean clone, applied hand-made slips to a copy of the code and tried
the project as a new user, added findings 15 to 21. A review of the
released integer loop added findings 23 to 31, and a review of the plan's
comparator and lock check added findings P1 to P3. A review of the
comparator and the detector check as built added findings 32 to 37, and a
review of the plan's balance trim added findings P6 to P9. A review of the
locked loop after a temperature move added finding 38. Findings 24, 27 to
31 and 38 are open, and the table says so. No limit of the specification was eased by
any fix.

2. Findings
===========

The table gives each finding, its severity, the fix taken and the test or run
that covers it. Where the covering part is not built yet, the part is named and
listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff the filter zero rises to 1.58 MHz, and with C1 = 70 pF peaking
       reaches 1.65 dB at the low end of the gain window.
     - high
     - C1 = 100 pF, R = 2 kOhm, C2 = 2 pF. The pulse width is held by
       finding 12's fix.
     - Rows jitter_peaking, bandwidth_low and bandwidth_high at every corner
       (model bench).
   * - 2
     - The old band plan left 7.0 GHz unreached at ss and a gap between the
       fastest bands. A search counting only at VM could declare a good ring
       failed.
     - high
     - Bands set from the ring's measured spread over corners, fine range at
       least 1.4 times the largest step, 16 GHz ceiling, end band recounted
       at VH or VL before failure.
     - osc bench at both temperature ends of every corner (band_coverage_low,
       band_coverage_high, band_overlap, oscillator_ceiling,
       prescaler_range). The recount is in band_search (logic bench), and
       the calibrate bench runs cold starts at N = 20 to 28 at every corner.
   * - 3
     - A gain trim taking the argmin over codes can never fail, so a ring
       with a third of the gain still locks with 6.5 MHz of bandwidth.
     - high
     - Unclamped code c* = G c_M/Delta - 8 (finding 12), FAIL outside -0.5
       to 15.5 or under a floor of Delta, GAIN_TARGET range-checked.
     - The calibrate cases gain_too_low and gain_too_high, and the logic
       bench's trim and register cases. The loop bench's preset uses the
       same rule (luazi/trim.py) on its own counts at the ladder's taps.
   * - 4
     - Cold start took 11 to 12 us: the band search stopped a step away, the
       hold stayed at VH, the helper slewed slowly through R and steered on
       accumulated phase.
     - high
     - Fifth window on the neighbour band, hold back at VM before release,
       60 uA straight into C1, frequency steps on d before steering.
     - cold_start row at every corner (calibrate bench, cold starts at
       N = 20 to 28).
   * - 5
     - Hand-over admitted 16 to 27 MHz of error, and pull-in from there took
       7 us and tripped loss of lock.
     - high
     - Dead zone of one count, hand-over only once e holds within one count
       for 8 windows, SSEN raised during those windows, pump linear to
       +-0.2 V.
     - The calibrate case handover_16mhz at every corner.
   * - 6
     - A lock that settles at e = 2 satisfies neither LOCKED nor loss of lock,
       so the sequencer hangs with no reason.
     - medium
     - e latched as e0, loss of lock at abs(e - e0) >= 3, a time-out on every
       waiting state, bounded retries ending in FAIL with a reason.
     - The calibrate cases lock_at_e2 and loss_of_lock, and the logic
       bench's time-out cases.
   * - 7
     - Signed loop figures against one-sided limits pass a lock one harmonic
       low and fail a valid lagging start.
     - medium
     - Judged figures are magnitudes. Signed values go out as
       start_error_signed_ps and cycle_error_signed.
     - tests/test_measure.py (cases of +-1 cycle and +-30 ps) and the loop
       bench rows lock_start_error and lock_cycle_count.
   * - 8
     - A 1 us lock run is needed at ss because a preset error in C1 decays
       with R C1.
     - medium
     - The preset is found on the whole deck itself (design notes, section
       1.1), well inside 5 mV. The run is 550 ns, shown against a 1.0 us run
       of the present loop in design notes, section 6.7 (finding 13).
     - lock_every_corner at ss.
   * - 9
     - Steering C1 on the accumulated error e is a double integrator, so the
       helper overshoots to the opposite frequency error and times out.
     - high
     - Steer on frequency: at abs(e) = 2, one charge proportional to e over
       the windows elapsed, then clear e and measure again.
     - freq_track in the logic bench, and the calibrate bench's cold starts
       at all nine N with swept start voltage and phase.
   * - 10
     - A bias-tracked pulse delay follows R C, so the 400 ps pulse moves by
       +32% and -28% over corners, beyond the whole gain window.
     - high
     - The pump is gated for the hold half-period, from just after SCK falls
       to just before it rises, and gm is cut to one fifth (about 6.6 uS at
       TRIM = 7). The width then moves only by two gate delays in 2 ns.
     - Superseded by finding 12, which times the pulse by an RC of the
       slope network's kinds so that S tau holds. The project's own row
       charge_slope_product (model bench, finding 18) replaces
       pump_pulse_width.
   * - 11
     - LOCKED rises within 1 us with a dead detector 5 MHz off, because d
       stays within one count for any error under 62.5 MHz.
     - high
     - LOCKED only after e stays within one count of a latched value for 32
       windows, restarting whenever it leaves, and the failed-return count
       cleared only then.
     - lock_detect in the logic bench and the calibrate case
       dead_detector.
   * - 12
     - The loop gain after trim goes as 1/(R C N). The slope network makes S
       follow 1/(R C) while the pulse was the fixed hold half-period, and
       the trim held (8 + TRIM) Kv rather than Kv/f0. From the first loop's
       presets the bandwidth is 11.1, 7.3 and 17.7 MHz at tt, ss and ff for
       N = 24, about 6 MHz at ss for N = 28 and 21 MHz at ff for N = 20.
     - high
     - PULSE is timed by an RC delay of the slope network's own resistor and
       capacitor kinds, so S tau holds. The trim divides Delta by the count
       at VM (c* = G c_M / Delta - 8), so it holds Kv/f0. GAIN_TARGET 61
       (G = 0.953) puts TRIM at 7 to 8 at tt, and the pump's mirror ratio of
       16/11 sets the level (design notes, sections 2.10 and 2.11).
     - Rows bandwidth_low, bandwidth_high and jitter_peaking at every corner
       over N = 20, 24 and 28 (model bench), and the project's own row on
       the measured charge slope times R (model bench, finding 18) in place
       of pump_pulse_width.
   * - 13
     - CI had no time left. The ff lock run at 2 ps took 99 of its 100
       minutes, CI took 107 of its 120, and the benches still to come need
       the cores that the osc bench frees. A 2-core machine could not finish.
     - high
     - Lock runs cut to the length the settling needs, at most 30 minutes on
       one core. Where the whole deck is slower (ff at 2 ps), a settling run
       with a behavioural ring and prescaler plus ten reference cycles of the
       whole transistor deck stand in its place. The osc bench is cut to the
       points its rows use. No more jobs than cores.
     - .ci/run prints its wall time and summed CPU time against 40 minutes
       and 200 core-minutes. lock_typical and lock_every_corner stay met.
       Not met after four recorded attempts: the clean-clone runs took 47,
       57, 50 and 68 minutes and about 229, 232.9, 235.5 and 290.1
       core-minutes, the last with the spur and mismatch benches and two
       faults added, and its loop benches about 30 CPU-minutes each with
       their presets and fits. The fifth, with the mismatch seeds in three
       processes, the slope fault aimed at a one-crossing row and the flow
       added, took 46 minutes and 230.0 core-minutes (ci_budget in
       signoff/pending; design notes, sections 6.10, 6.12 and 6.18). Every
       lock run now takes under 30 CPU-minutes.
   * - 14
     - The output duty rests on a one-fin P:N skew in the output buffer's
       first stage. It follows corner and frequency (49.7, 54.5 and 46.1% at
       tt, ss and ff), and the doubled wire load or a 1.1 sigma mismatch
       puts ss past 55%.
     - medium
     - A slow duty-cycle correction at the stub's end sets a balanced first
       stage.
     - The project's own row on the duty at 5.0, 6.0 and 7.0 GHz with the
       ring open loop (duty bench) at every corner, with a row on the duty
       loop's distance from the rails beside it, output_duty in lock, the
       project's own row on the worst duty over the ten mismatch seeds in
       lock at ss (mismatch bench), and the doubled wire load at every
       corner in doc/wire_loads.rst.
   * - 15
     - loop.model_error_pct was the largest difference of the model's and
       the transistors' phase error as a share of the start error (8.6, 7.2
       and 1.4%), while the row defines the rms difference relative to the
       transistors'. The rms form was 29.3% at tt and 29.6% at ss, and 57.8%
       at ss for N = 20, because the detector sweep drove OSC_S from an
       ideal 6.0 GHz source through a taper and the model settled 2.0 to
       6.0 ps from the transistors. At ff the reference was the settling
       run, called transistors.
     - high
     - The row's rms form is judged and the largest difference is printed
       beside it as model_error_max_pct. The detector sweep drives the
       sampler from the ring's own isolation inverter in the run's band, the
       ring steered to the run's frequency, with the reference placed at each
       offset from a free run, and the slopes are read evenly over a window
       about the zero. Every model figure names the run it is compared with,
       at ff the settling run, and make lock-ff-whole compares the model
       with the whole deck (design notes, sections 5.15, 5.16 and 6.13).
     - model_agreement at every corner (loop bench). The loop bench at
       N = 20 and 28 at tt and ss (make lock-range) puts the model's settled
       phase within 0.11 to 0.84 ps of the transistors', except 1.21 ps at ss
       for N = 20 (design notes, section 6.15). make lock-ff-whole was not
       run on these circuits.
   * - 16
     - The gain trim had one code to spare at 7.0 GHz on the slow process.
       At ss with C +10%, c* reached 15.99 at N = 28 with R nominal and
       17.37 at N = 27 and 28 with R -20%, both FAIL, and the top codes
       delivered 2.55 of the nominal 2.875 units, because the one-fin shared
       cascodes left the slices too little drain voltage.
     - high
     - GAIN_TARGET 61 to 50 with the pump's unit gm raised in proportion
       (4-bit trim and ports unchanged), 12-fin output and dump cascodes,
       keepers on the off slices, tails of 3 fins and RDEG 144 kOhm. TRIM
       15 over TRIM 0 is now 2.62 to 2.76 at every corner and crossing
       (design notes, sections 2.12 and 2.13).
     - The project's own rows trim_headroom at every corner (model bench)
       and trim_headroom_ss_r_nominal and trim_headroom_ss_r_low at ss with
       R 1.0 and 0.8 (calibrate bench), each at least one code.
   * - 17
     - An NDIV write in LOCKED changed only the count target. At 24 to 20
       lock detection read a loss and tracking on band 10 ended in FAIL,
       and at 24 to 25 the loop relocked with the old trim. The model hid
       the fault, because it extended band 10 linearly below its lowest
       measured point (0.223 V, 5.72 GHz) to 5.0 GHz, where the transistors
       give 5.58 GHz.
     - medium
     - A legal NDIV written while EN is high restarts band search, a
       tracking failure after a loss searches the bands again, and before
       LOCKED lock detection takes its reference afresh where e settles
       within one count of the hand-over value. The model measures its
       shape band from 0 V to VDD and holds each curve at its measured ends,
       never extending it, and a calibrate case fails when VCTRL leaves 0.15
       to 0.50 V (design notes, sections 5.17, 7.8 and 7.9).
     - Calibrate cases ndiv_24_to_20 and ndiv_24_to_25 at every corner,
       judged by the cold-start limit from the write, the logic bench's
       rate-change, retry and refresh tests, and a model test that a band
       beyond its measured range holds at the measured end.
   * - 18
     - The S tau row did not follow the loop gain. From ff to ff with the ss
       passives S tau moved 0.1% while the bandwidth rose about 35%,
       because the pump lost a fixed part of each pulse, a larger share of
       ff's 0.96 ns pulse than of ss's 1.84 ns.
     - medium
     - The loss was mostly the pump's saturation beyond about 80 mV of VS,
       which the ±12 ps slope fit reaches at ff, and its settling. The
       stronger cascodes remove it (under 1% at tt and ff), and the row
       charge_slope_product holds the measured charge slope times R within
       8% of tt. RT 75 kOhm leaves the pulse timer 316 ps before the half
       period at ss (design notes, sections 2.13 and 2.14).
     - charge_slope_product and pulse_timer_margin at every corner (model
       bench), and the bandwidth rows. Not met at two of the four
       crossings (+9.9% at ff, 100 C and 0.665 V, +11.7% at ss with the ff
       passives), listed in signoff/pending with seven recorded attempts.
   * - 19
     - make stopped with an error after 18 minutes, because signoff sim
       --corner tt put the two tenfold rows given at ff alone at tt, where
       the loop bench printed nothing. make also overwrote the committed
       plots, the tuning plot showed six bands as lone points, no plot
       named its run, NDIV was fixed at 24 in the loop bench, and the README
       gave no versions or run times.
     - high
     - The tenfold run and its two rows at every corner. make runs the loop
       and osc_curves benches at tt and draws under build/plots, and make
       doc-plots alone redraws doc/*.png, each caption naming its bench,
       corner, N and commit. The osc_curves bench runs every band over the
       compliance range. The loop bench takes N (make lock N=28). The
       README gives the results with a met or missed mark, then their
       source, then set-up with versions and run times.
     - make in a clean clone with an empty HOME.
   * - 20
     - The model bench at tt with R -20% and C -10% stopped, because the
       jitter estimate's frozen-bias deck of the reference path was
       singular there (refpath_squarer).
     - medium
     - Frozen nodes are held through noiseless 1 S transconductances in
       place of voltage sources, and the kit driver's input, which had been
       left at 0 V, is frozen too (design notes, section 4.6).
     - The crossings target runs the model bench at tt at both passive ends
       (tt with R -20% and C -10% ran clean: 9.08 to 9.33 MHz, 1.09 dB,
       1.12 ps rms estimate).
   * - 21
     - Of 21 hand-made slips in luazi/ the unit tests caught 13, and of 4 in
       rtl/ the logic bench caught 3. Among the survivors were the rms
       agreement, the lock-point search, the model's loop delay, the
       detector's held-sample read, the duty settling check on a falling
       duty, a tenfold count with a missing edge and lock detection at a
       jump of exactly LOSS_LIMIT. Three tests could not fail.
     - medium
     - Known-answer tests for each of them, in both orders and both signs,
       and the three tests now assert on the product's own figures. Two
       product faults found on the way were fixed: the duty settling check
       failed with an IndexError on an empty record, and the model's plant
       accepted a missing or misplaced pump pulse.
     - A slip check on copies of the code: 31 slips in luazi/, of which
       the tests caught 7 before and 31 after, and 25 in rtl/, of which the
       logic bench caught 24 (design notes, section 7.10). The one survivor
       is a tick given for a window that a restart discards in
       error_track.
   * - 23
     - The model and calibrate benches read one block fit through a
       content-keyed cache under build/ that whichever ran first wrote, so
       one bench's figures depended on another's run and a fault's rerun
       could read a fit made by the product.
     - high
     - The cache and LUAZI_FIT_CACHE are removed. Each of the two benches
       runs its own block fit at its own corner.
     - CI's budget line in .ci/run, and no bench reads a file under build/
       that another bench wrote (design notes, section 6.21).
   * - 24
     - The tenfold run at ss for N = 20 starts 4.49 ps late with the hold
       ladder and the off bank plates away from their lock values, and puts
       -0.12 fC on the filter.
     - high
     - Open. The run is to start from the lock run's own state.
     - lock_tenfold_correction in make lock-range, listed in signoff/pending
       (lock_range_tenfold_ss_n20).
   * - 25
     - A dead detector ends in FAIL after 42.5 to 63.8 µs, but the bring-up
       code polled for 40.96 µs, exited without the logic's reason and
       never wrote STOP.
     - high
     - The wait is bounded by the logic's longest path to a verdict, taken
       from the RTL's time-outs and retry limits by a generator whose
       header the C code includes, and a test ties the two. On its own
       time-out the program writes STOP and reports the state and reason.
     - The bring-up case with a dead detector at every corner (calibrate
       bench), and tests/test_bringup*.py.
   * - 26
     - With a dead detector and a hand-over residual under about 2 MHz, e
       moves less than a count in 32 windows, so LOCKED rose, and LOCKED
       cleared the retry count, so the loop cycled between lock and loss
       without reaching FAIL.
     - high
     - A comparator on VS against the pump's VREF with a trimmed offset,
       and a nudge on the pump. LOCKED also needs the offset servo settled
       and held, and the comparator's block average to flip and return
       after a nudge of each sign. The retry counts are cleared only after
       LOCKED has held for a stretch, and a failed check ends in FAIL with
       reason 6 (detector not working).
     - Dead-detector cases at 0.5, 1, 2 and 5 MHz of either sign and at the
       helper's own residual and a dead pump 1.5 MHz off, each expecting
       FAIL with reason 6 and no LOCKED, and lock with the offsets at +3 and
       -3 sigma at N = 20, 24 and 28, at every corner (calibrate bench,
       model with the logic). The logic bench's lock-check cases, among
       them an e ramp at 0.5 to 3.0 MHz with a dead comparator that must
       never assert LOCKED (design notes, sections 3.5 to 3.9 and 7.11).
   * - 27
     - The model and calibrate benches sweep the detector at N = 24's band
       alone and stretch that characteristic to N = 20 and 28.
     - medium
     - Open. One characteristic for each band that N = 20, 24 and 28 pick.
     - Not built; the bandwidth and cold-start rows will cover it.
   * - 28
     - The PULSE timer's 316 ps margin at ss rests on a one-fin replica
       inverter of about 50 ps sigma, and its output wire takes most of the
       76 ps lost at the doubled wire load.
     - medium
     - Open. A four-fin replica with RDEG retrimmed, and the margin read in
       the mismatch seeds.
     - Not built; wire_double_charge_timer in signoff/pending.
   * - 29
     - Tests that compare seconds, coulombs or V²/Hz with pytest.approx's
       rel= alone keep an absolute floor of 1e-12 and pass a doubled jitter
       or a charge that ignores the trim.
     - medium
     - Open. Compare in ps, fC, mV or dB, or pass abs=.
     - Not built; a slip check on copies of the code.
   * - 30
     - From a start of the other sign the model and the transistors differ
       by 27 and 29% rms at ss, against the row's 20%.
     - medium
     - Open. The characteristic is to be fitted over the whole range that a
       step of either sign crosses.
     - Not built; model_agreement from starts of both signs in make
       lock-range.
   * - 31
     - The oscillator measurement skips four start-up cycles, but the low
       bands take up to 26 to settle, so the tuning plot shows band 5 above
       band 6.
     - medium
     - Open. Measure from the first cycle after which the periods hold
       within 0.5% of the run's last ones.
     - Not built; the osc and model benches' tuning, and the tuning plot.
   * - 32
     - The pump's input-referred offset spread about 57 mV sigma at ss and
       61 mV at ff over the mismatch seeds, and the comparator's 6-bit trim
       reached only +51 mV at ss and +30 mV at ff, so on many working dies
       the servo railed and the die ended in FAIL 6.
     - critical
     - The trim moved onto the pump: OFS[7:0] drives an R-2R ladder whose
       voltage a degenerated pair turns into a current at the core's diode
       nodes DA and DB, so it scales with (8 + TRIM)/13 as the signal does
       and PULSE gates it. Code 128 adds nothing and a higher code lowers
       the balance. The comparator lost its capacitive trim and compares VS
       with VREF.
     - pump_trim_range_margin at ss and ff and pump_trim_largest_step at ss
       (pump_seeds bench: 42.7 and 65.5 mV of margin, largest step
       1.297 mV, every seed monotonic, runs of e9c7df6); the calibrate
       cases at tt, ss and ff with the fitted step (design notes, sections
       2.20 and 3.11). The offset cases at the measured spread are
       offset_cases_spread in signoff/pending.
   * - 33
     - The pump's offset moves the lock point down the sampled
       characteristic, where the detector gain, and the bandwidth with it,
       falls, and no bench measured the bandwidth over the seeds.
     - high
     - The servo puts the lock point at VREF on every die. VREF lay well
       up the sampled RC edge, so a pull-up on the slope network lifts the
       edge's foot to 0.22 VDD, and the lock point sits near the steepest
       point. The mismatch bench finds each seed's OFS by the servo's
       search and scales the corner's fit by the seed's gm and slope at its
       lock point.
     - detector_gain_at_lock at every corner (model bench) and the
       bandwidth rows over the seeds (make mismatch-seeds, in
       signoff/pending with their figures) (design notes, sections 5.19
       and 8.7).
   * - 34
     - Nudges 144 cycles apart meet alternating half-beats of a dead pump at
       4.34 MHz and pass 44% of checks, and the plant held a dead
       sampler's VS with no noise.
     - medium
     - Before each of eight alternating nudges the check waits 0 to 63
       cycles drawn from a fixed-seed LFSR. FAIL reason 6 is given whenever
       PHASE_LOCK was entered since START or the last NDIV write and no
       check passed. The plant's comparator decides on the noisy sample
       plus a seeded noise of 1 mV rms, so a dead sampler held on the
       threshold gives a sign density near 50%.
     - The logic bench's check cases (synthetic signs of a dead pump at
       +4.34 and -4.34 MHz pass 1.5% and 1.0% of 200 checks, against 46%
       and 45.5% for the four-nudge check, f18911a), and the calibrate
       cases dead_pump_p4_34mhz, dead_pump_m4_34mhz, dead_sampler_p0_5mhz
       and dead_sampler_p2mhz, each in FAIL 6 with no LOCKED at tt, ss and
       ff (a052fb4, model with the logic; design notes, section 7.12).
   * - 35
     - The comparator strobed in LOCKED, where nothing read it, and its
       kick of 0.37 ps at tt disturbed the pump every cycle.
     - medium
     - CEN gates the strobe and the input switch. The logic raises it in
       PHASE_LOCK and for one servo block every 4096 cycles in LOCKED. The
       spur, mismatch and tenfold decks run it idle. The input switch
       closes only until a gate before the latch fires.
     - comparator_kick and comparator_kick_decision at every corner
       (0.047, 0.034 and 0.046 ps, and 0.018, 0.024 and 0.015 ps at tt, ss
       and ff, comparator bench, run of 535752f) and the logic bench's CEN
       cases (design notes, sections 2.21 and 3.11).
   * - 36
     - Model agreement at ff was 24.5% against 20, and CI took 47 minutes
       and 256.2 core-minutes.
     - high
     - The comparator's input switch carries a share of the last sample
       into the next, so the detector sweep's zero moved with the sweep's
       order. The sweep now runs each dense offset twice and reads the
       second cycle when the comparator is strobed. The comparator bench
       finds thresholds from short narrowing staircases, the calibrate
       bench fits only c*'s blocks at the ss crossings, and the osc and
       duty benches lost runs that no row read.
     - model_agreement at every corner (11.88% at ff and 3.71% at tt, loop
       bench, runs of c0526c9 and d40ed15) and CI's budget line (design
       notes, sections 5.18 and 6.21).
   * - 37
     - The plant's trim step was a fixed 0.6 mV against the circuit's 1.07
       to 1.88 mV, and dead_detector_m5mhz stopped at its own 80 us bound
       while the logic's verdict can take 520.3 us.
     - medium
     - The plant takes the trim's step and reach from the fit's own pump
       DC deck at the corner, and every dead-detector case runs to the
       logic's own bound, read from the bring-up wait's generated header.
     - The calibrate cases at tt, ss and ff (40 of 40 and 11 of 11
       bring-up cases on a052fb4). Every case that must fail runs to the
       bring-up wait's bound, now 1183.9 us, and dead_detector_m5mhz ends
       in FAIL 6 at 65.4 us at ss.
   * - 38
     - Band and TRIM held in LOCKED lose loop gain when temperature moves.
     - high
     - Not fixed: a re-trim needs a lock-point sensor.
     - temp_move bench; two rows pending (design notes, section 5.21).
   * - P1
     - The plan's detector check kicked the loop with one REFO cycle of
       FUP, 220 fC, a 22 ps excursion that saturates the detector and slips
       cycles at ff.
     - high
     - NUP and NDN on the pump put a few fC into VCTRL for one PULSE, a
       phase step of a few ps through the proportional path that the loop
       removes on its fast pole.
     - The working-loop calibrate cases at every corner, which pass the
       check, and cold_start, which is judged by phase with the nudges in
       place (design notes, section 3.8).
   * - P2
     - The comparator's threshold was VREF, while the loop locks where VS
       equals VREF plus the pump's own offset, so a working loop read one
       sign and would have failed the check.
     - high
     - A 6-bit offset trim OFS on the comparator, servoed to a 50% sign
       density in PHASE_LOCK before the check, with flips judged on block
       averages. The model plant carries the pump's and the comparator's
       offsets and a seeded sampled noise of 1 ps rms.
     - The calibrate cases with both offsets at +3 and -3 sigma at every
       corner, and the comparator bench's OFS range against the offsets it
       must cancel.
   * - P3
     - A pump that is dead while the sampler and comparator work, handed
       over 1.5 MHz off, passed a check of flip and return, because the
       sign is a square wave at the beat.
     - high
     - LOCKED also needs stationarity (OFS within 4 steps over 128 cycles)
       and, after each nudge, a return within 16 cycles that then holds
       for 128.
     - The dead-pump calibrate case at every corner, expecting FAIL with
       reason 6 and no LOCKED.
   * - P6
     - A trim on the pair's reference input would push the tails into
       triode on positive dies at 0.665 V.
     - high
     - The trim current is injected at DA and DB and leaves the pair and
       tails at their operating point.
     - The pump DC deck's trim sweep at every corner, with its monotonic
       check, and pump_seeds over the seeds (design notes, section 2.20).
   * - P7
     - At mid-code a die at +3 sigma barely captures, and gm spread 8 to 11%
       sigma over the seeds.
     - high
     - Tails degenerated and widened to 12 fins, diodes and slices of two
       fins a unit, the trim pair's standing current returned. The offset
       spreads 27.0 and 27.9 mV sigma at ss and ff and gm 4.74 and 5.28%,
       against the plan's about 20 mV and 5%. The servo slews a code a
       cycle after 32 equal decisions. A loss in PHASE_LOCK before any
       stationary stretch presets OFS to 192 and then 64 before it is
       counted. FREQ_TRACK doubles a steering charge that repeats the last
       one's direction, so a ring drifting on the pump's balance while it
       beats is carried past lock and drifts back into capture.
     - pump_seeds at ss and ff; pump_matching_budget in signoff/pending with
       three attempts (design notes, section 2.20). The calibrate cases
       offsets_plus_nN and offsets_minus_nN lock dies at the measured mean
       and 3 sigma of the pump (3.98 +- 80.7, 2.41 +- 81.0 and 3.80 +- 83.7
       mV at tt, ss and ff) with the comparator's 3 sigma of 9.94 mV
       opposed, at N = 20, 24 and 28, with OFS 58 and 213 to 214 at ss, at
       least 7 codes from either rail (a052fb4), and the logic bench's
       case tries_192_then_64_before_a_loss_counts. The plant moves the
       balance in VS, held to a transistor beat by beat_charge_agreement;
       offsets_low_nN puts a die 1.5 sigma low at every N, and make
       offset-spread runs -3 to +3 sigma (design notes, section 7.15).
   * - P8
     - Nothing held the lock point against temperature in integer LOCKED.
     - medium
     - One servo block every 4096 cycles in LOCKED with CEN raised for it.
       The balance drifts -3.16 mV on average and -7.18 mV at worst from
       0 to 100 C at a fixed code over the seeds at ss (pump_seeds, e9c7df6).
     - The logic bench's cases servo_in_locked_takes_its_block_only and
       locked_block_every_interval, and the calibrate case temperature_step,
       in which the periodic block restores the balance after the pump's
       offset moves by its worst 0 to 100 C drift.
   * - P9
     - An OFS computed from the DC balance leaves out the pulsed pump, the
       comparator's spread and the DAC's steps, and a bandwidth row at ss
       alone misses the greatest bandwidth at ff.
     - medium
     - The mismatch bench's servo search on each seed's own pulsed deck
       against its own comparator, at ss and ff.
     - make mismatch-seeds, whose bandwidth rows stand in signoff/pending
       (design notes, section 8.7).
