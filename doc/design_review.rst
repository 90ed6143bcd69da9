.. ----------------------------------------------------------------------------
.. design_review.rst    review findings and where each is covered
.. ----------------------------------------------------------------------------

============================
mackerel_phase design review
============================

1. Findings of the plan review
==============================

The plan was reviewed before design work against the specification alone.
Each finding below was shown with a failing case and fixed in the plan. The
last column names the run or test that now covers it, or the pending row that
stands in until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band table set at tt alone leaves fmax near 4.4 GHz at ss and fmin near
       2.9 GHz at ff
     - high
     - Band 0 minimum 140 ps or less, band 3 maximum 600 ps or more at tt, table
       set from measured corner factors
     - line bench rows fmin, fmax and band_overlap at tt, ss and ff
   * - 2
     - Band 3 entered at the vctrl left by band 2 starts in the basin of 2T at
       2.5 GHz, so an in-range input sets no_lock
     - high
     - vctrl_reset and a cleared position count at every band entry
     - logic bench band_3_only and lock_2g5; model bench lock_us_2g5
   * - 3
     - A 10 ps step in fine tracking tripped loss of lock and restarted the
       band search
     - high
     - locked falls only after four windows beyond +-12, the loop returns to
       coarse in its band
     - logic bench step_10ps; loop bench settle_error_pct
   * - 4
     - ref_b and tap8_b drove unequal loads, 1 to 5 ps of error that auto-zero
       cannot see
     - high
     - dummy offset delay on tap8_b, replica multiplexer idle leg on tap8_b,
       the same three loads on every buffer's complement
     - phase_detector and delay_line netlists; loop bench static_phase_error
   * - 5
     - Static phase error allocation summed to 2.3 ps
     - high
     - closing vote in auto-zero, 0.2 ps sigma buffer skew, systematic plus
       root sum of squares allocation
     - loop bench static_phase_error; auto-zero vote in the loop bench
   * - 6
     - CPU plan near 48 minutes on 8 cores, lock_ns timed over the trim search
     - high
     - band, trim and vctrl from block benches, closing run timed from
       pump_enable
     - loop bench; CI wall time of each landing
   * - 7
     - A 6-bit trim could not meet both LSB and range
     - high
     - 7-bit trim, mid-scale 64, LSB 1.5 mV
     - detector bench trim case; logic bench auto_zero_up_0p95_lsb,
       auto_zero_down_0p95_lsb, az_fail_high and az_fail_low
   * - 8
     - A stopped clock froze the logic with locked set
     - medium
     - heartbeat in the cfg_clk domain resets the det_clk domain
     - logic bench stop_and_double
   * - 9
     - A 2.53 GHz input locked in band 2 0.3 % short of its end
     - medium
     - band ends from vctrl_monitor guards, a lock point in a guard is taken
       in the next band
     - logic bench guard_ss and guard_ff
   * - 10
     - decision sampled on the det_clk edge that launches it
     - medium
     - one falling-edge capture flop feeds every counter
     - logic bench with the model's decision delay; flow bench hold slack
       with the comparator's delay as input delay
   * - 11
     - Transistor lock at ss reached 254 ns with a 0.2 ps step
     - medium
     - fine step 0.3 to 0.5 ps at tt and 0.18 ps or more at ss
     - loop bench rows lock_corners and tracking_bandwidth
   * - 12
     - Tap position budget understated, pass depended on seeds
     - medium
     - sigma_stage = sigma_buffer = 0.38 ps
     - taps bench, 30 seeds (the row ``tap_sigma`` is unmet, pending)

2. Cases of the second reading
==============================

A second reading of the plan and the specification raised six more cases.
Each is answered in the plan and covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Answer
     - Covered by
   * - S1
     - A 5 % pump mismatch made the position counter drift in steady lock
       until the search restarted
     - high
     - band end and drift from vctrl_monitor, no position counter
     - logic bench pump_mismatch_5pct (20 us in lock)
   * - S2
     - A gapless change from 2.5 to 5 GHz left D = 2T with balanced decisions
       and locked set
     - high
     - heartbeat interval compared with the stored one in every state
     - logic bench gapless and 100 ns-gap cases
   * - S3
     - A run could stop inside +-2 ps while still slewing
     - high
     - lock needs three reversals and ten held cycles, static error averaged
       over whole dither cycles
     - loop bench lock rule (``tests/test_measure.py``)
   * - S4
     - One count limit could not mark a band end at both ss and ff
     - medium
     - as S1
     - monitor bench thresholds at every corner; logic bench guard cases
   * - S5
     - A trim set once drifted with temperature, about 1.5 ps
     - medium
     - auto-zero refresh every 256 cycles in lock
     - logic bench offset_drift_3mv; model bench refresh_worst_spe_ps
   * - S6
     - Comparator and mixer noise through the bang-bang loop was missing from
       the jitter estimate
     - high
     - second term of the jitter budget, ceiling on the fine step
     - model bench ``rj_decision_ps`` (the row ``random_jitter`` is unmet)

3. Findings of the first transistor loop
========================================

The first loop ran every block on transistors at tt and did not lock. Its
netlists and benches were read, the whole macro was run at tt with mismatch
seed 7, and the comparator was run alone on a slow input ramp. Each finding is
listed with its fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The comparator had about 56 mV of hysteresis, a dead band near 20 ps,
       because the SR latch loaded the StrongARM outputs by its state
     - high
     - equal inverters on both StrongARM outputs ahead of the latch, buffered
       decision, integrating nodes that settle before regeneration
     - detector bench ramp case, hysteresis_mv at tt, ss and ff
   * - L2
     - The samplers saw tap while the mixers saw a complement taken one
       inverter earlier, 1.6 ps apart between buffers 0 and 8 at seed 7
     - high
     - complement taken from the tap net through one inverter
     - buffer bench complement_skew_sigma_ps; loop bench static_phase_error
   * - L3
     - Tap 8 read 34.6 % duty at seed 7, because every buffer but the
       reference's saw small, slow edges
     - high
     - buffer judged when driven by a real stage at the lock point
     - buffer bench duty_sigma_pct; loop bench duty_cycle at every corner
   * - L4
     - The replica bias ran out of headroom at ss, so the fast end of every
       band grew 1.32 to 1.38 times
     - high
     - headroom in replica_bias before the band table moved
     - line bench fmax at ss
   * - L5
     - At ss and 5 GHz the line passed no clock at vctrl = 0 in band 0
     - high
     - the line passes the clock down to the vctrl_low guard, vctrl_monitor
       guards, a retry after no_lock
     - line bench at the monitor thresholds; logic bench cases
       no_lock_too_slow, no_lock_too_fast and retry_after_no_lock
   * - L6
     - Each mixer's current was set by a 2-fin device, so the gains of the two
       mixers differed by about 8 % sigma
     - medium
     - matched tails from bias_n set the current, the TD device is a switch
     - detector bench characterise case (offset and slope)
   * - L7
     - The closing run of 131 ns cost 42 minutes at tt
     - high
     - two-run form at every corner, full run a recorded make target
     - loop bench settling and ten-cycle runs; ``make closing``
   * - L8
     - The loop bench read each band's slow end at vctrl = 0 with a 200 ps
       period, where its delay measure wraps, and fixed 40 cycles
     - medium
     - search inside the usable window, fail outside half to one and a half
       periods, run length from the fitted step
     - loop bench block benches; ``tests/test_loop.py``
   * - L9
     - The leaf schematics were drawn by a script as a grid of devices joined
       by labels
     - medium
     - hand-drawn xschem schematics as the source, no schematic writer
     - ``make netlist`` from the drawn schematics, ``tools/wire_load.py`` and
       ``tests/test_wire_load.py``

4. Faults of the revised plan
=============================

One more reading of the revised plan raised five cases. Each is answered in the
plan and covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Answer
     - Covered by
   * - P1
     - A gapless change from 2.5 to 5 GHz while band 2 slews ended at D = 2T
       with locked set, because the interval was stored only at lock
     - high
     - interval stored at the end of auto-zero, retaken after each reset,
       compared in every state
     - logic bench gapless and 100 ns-gap cases, before and after lock
   * - P2
     - A 6:2 vote in each refresh left the trim a whole step off about a
       quarter of the time
     - high
     - each refresh ends with the closing vote of the first auto-zero
     - logic bench offset_drift_3mv; model bench refresh_worst_spe_ps over 16
       refreshes
   * - P3
     - After drift into band 1's guard the loop could wrap to band 3 in the
       basin of 2T while locked stayed set
     - high
     - a band change after lock clears locked, goes coarse and disarms both
       drift rules, never below band 0
     - logic bench drift_to_slow_end and drift_to_fast_end
   * - P4
     - A band 0 minimum of 140 ps at tt became 185 to 193 ps at ss, so a 5 GHz
       start pinned vctrl
     - high
     - band 0 at most 180 ps at the vctrl_high threshold at every corner
     - line bench fmax at every corner; logic bench guard_ss and guard_ff
   * - P5
     - At ss the 0.18 ps step needed about 230 ns of settling, 23 minutes with a
       third of the macro on transistors
     - medium
     - settling netlist holds only detector, pump, bias and monitor, each run
       timed on a 10 ns slice at ss
     - loop bench settling run CPU at ss

5. Changes after the second loop
================================

Later changes to the plan's logic and benches were worked through the same way. Each row gives
the case that failed and the change that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Band 3 reaches 399 to 403 ps at its vctrl_low threshold at ff, so the
       2.5 GHz lock point lies in its guard, and the logic took the guard for an
       input too slow for every band (lock from reset 10.2 µs, model, ff)
     - high
     - band 3 ends only when band_end_votes decisions of a window ask for more
       delay with vctrl_low set, as band 0 ends when too fast
     - logic bench guard_last_band and no_lock_too_slow; model bench
       lock_us_2g5 at ff
   * - C2
     - The loop bench's tuning runs counted edges from the clock's start, and
       buffers that start from rest swallow edges, so a delay read a period off
     - high
     - the period turn is read from the sum of the quarter-line delays
     - ``tests/test_loop.py`` chain and absolute delay tests
   * - C3
     - A pump step that repeats the last one is 23 % larger than an alternating
       one, and the model took the alternating size for all (settling 22 % off
       at ss)
     - medium
     - the pump bench reads both sizes and the model takes the repeated size for
       a repeated step
     - loop bench settle_error_pct at every corner; ``tests/test_pump.py``

6. Review of the sign-off's CPU
===============================

The sign-off's CPU was reviewed against two machines and two core counts. Each row gives the
case that failed and the change that covers it. The runs named here are listed with their wall
and CPU times in README section 5.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U6
     - A clean clone took 261 CPU-minutes on 8 cores, 35 % of it in the four
       faults, and ended red after 182.5 minutes on two cores
     - high
     - the whole ``.ci/run`` within 180 CPU-minutes as a two-core run counts
       them, each bench within its share, the faults within 20
     - the clean-clone ``.ci/run`` of ee55865 under ``taskset -c 0,1`` with an
       empty HOME (90.5 minutes, 168 CPU-minutes, green); ``tools/cpu_table.py``
       prints each bench's CPU beside its share at its end
   * - U8
     - The logic bench of the lock-window fault waited its whole 10-minute
       time-out for a simulator slot behind the other faults' runs of higher
       priority
     - high
     - waiting runs are served by arrival less a head start of 180 s a
       level, so none starves, and the logic bench ranks first
     - ``tests/test_slots.py`` (a short bench before every other level, a long
       waiter before fresh higher ones, the head start in both orders); the faults
       phase of the two-core run of ee55865, whose logic fault took 9 CPU-s
   * - V1
     - A fault share of 15 CPU-minutes could not hold while the model fault
       reran the model bench at three corners and the other faults their
       benches whole
     - high
     - the monitor fault aims at the own row lock_time_5g_typical (model bench
       at tt alone), the band fault at band_overlap_typical (line bench at tt
       alone, at fmin_fast at ff before), the period fault is a command that
       times the routed logic again
     - the faults check of the two-core run of ee55865, all four caught in
       1168 CPU-s against the share of 1200
   * - V3
     - The later work orders still asked for 45 minutes on 8 cores and 300
       CPU-minutes, which take about 164 minutes on two cores
     - high
     - the budget of the plan's verification section holds for them, a bench
       added to CI names its share
     - the CPU table of every CI run, each bench beside its share
   * - V4
     - The taps share of 25 CPU-minutes cannot be met on the present line,
       whose failing draws cost more than draws that settle
     - medium
     - the 30-draw cost on the present line is recorded, and the share binds the
       offset-free line
     - ``make taps`` on the present line under ``taskset -c 0,1`` (commit
       d88a3b8, 2149 CPU-s, README section 2.6)
   * - V5
     - Chopped duty sensing reads whole chop periods of 6.4 ns, so a taps draw
       would take 170 to 210 CPU-s
     - medium
     - one taps draw is timed with each sensing option before the choice
     - not run yet: the timed draws come with the offset-free tap buffer, before
       its sensing is chosen

7. Benches that hold for every draw
===================================

The same review ran the loop bench with another mismatch draw and at a finer time step, and
read the trim decks, the band table and the simulator's failure pattern. Each row gives the
case that failed, the change that covers it and the test or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The trim decks started each code from rest and read three votes 9 to
       15 ns after it was set, while the trim ladder still moved, so the
       bench's auto-zero was not the logic's
     - medium
     - both trim ladders and gate dividers at 0.4 of their resistance; the
       trim decks step each code from the previous code's end state and read
       the decision after the logic's wait, in the logic's order of visits
     - ``make trim`` at tt, ss and ff: a 32-code step settles to half a
       step in 3.49, 4.57 and 2.55 ns and the retry's 63-code step in 4.04,
       5.30 and 2.96 ns, against the wait of 6.40 ns (note "Trim ladder
       settling"); ``tests/test_trim.py``; ``tests/test_loop.py``
       (``test_auto_zero_visits_the_codes_in_the_logics_order_each_from_the_last``,
       ``test_a_trim_run_counts_after_the_wait_and_fails_on_a_missing_decision``)
   * - U2
     - The whole-macro and settling decks take a 2 ps step that was never
       compared with 1 ps in the datasheet
     - low
     - ``make step_check`` runs the loop bench at tt with its own steps
       (settling runs 3 ps, ten cycles 2 ps) and with 1 ps in both
     - ``make step_check`` at tt, commit 4d48c23 (datasheet section 7.3):
       at 1 ps ``spe_ps`` 0.961 against 0.999 ps at 2 ps and ``lock_ns``
       95.2 against 98.4 ns, at 1.7 to 1.8 times the CPU of the two decks;
       its run with the bench's own steps is given beside them there
   * - U3
     - The settling run was sized from the mean fine step with no margin, so
       a draw stepping 1.52 mV up and 0.67 mV down printed no lock
     - high
     - the run lasts the slew at the smaller step in the slewing direction,
       plus the lock rule's reversals and hold, and an undecided run goes on
       from its end state in blocks of 16 cycles up to twice its length
     - ``tests/test_settling.py``; ``make loop_draws`` (README section 2.2),
       where that draw (seed 3) locks at 101.6 ns
   * - U4
     - Band-table points at ss and ff still moved by up to 0.56 ps a cycle
       when read
     - medium
     - every band-table point is read once its mean delay moves by 0.01 ps a
       cycle or less, continuing from its own end state; the worst drift is
       printed
     - ``tests/test_line.py`` (``test_a_drifting_point_continues_from_its_own_end_state``,
       ``test_a_delay_alternating_about_a_steady_mean_reads_still``,
       ``test_the_search_reports_its_worst_drift``); the line bench's
       ``line.table_drift_ps`` in every CI run
   * - U5
     - The failure pattern matched the warning that gmin stepping prints on
       its way to a converged operating point
     - low
     - only fatal messages fail a run: an aborted analysis, a timestep too
       small, a failed transient solution and lines that start ``Error:``
     - ``tests/test_spice.py`` (a converged, a failed and an aborted log, a
       node named error, and two real decks)
   * - U7
     - The loop bench was the library of five other benches, and the line and
       monitor benches imported each other
     - low
     - ``benches/macro.py`` holds the flattening, logic levels, state readers,
       tuning and whole-macro decks; the monitor bench holds its thresholds
       and imports no other bench
     - the full pytest suite, and every bench of the CI run
   * - V2
     - A settling run at 1.5 times the slew at the slower step stacked two
       margins and would take the whole loop share at a 0.10 ps step
     - high
     - the first run lasts the slew alone and continues in blocks of 16
       cycles up to twice its length; the fine step's window at the 5 GHz
       lock point is 0.12 to 0.27 ps, since below about 0.12 ps lock from
       10 ps at the slower step no longer stays within 200 ns
     - ``tests/test_settling.py`` (``test_continuations_stop_at_twice_the_first_length``);
       the loop share is timed again at the smallest step before the finer
       step is fixed, which has not been done yet

8. Review after the benches that hold for every draw
====================================================

A review ran the two-core sign-off, a newcomer's set-up, the loop bench at tt on four draws
never run before with a probe of one stopped draw, and a DC sweep of the bias reference over
the supply. A second reading of the plan built on its findings followed. Each row gives the
case, its fix and the test or run that covers it. Rows whose fix comes with a later change of
the cells say so.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Four draws never run before stopped the clock at the slow end of band
       0 in their first tuning run, because the DC-coupled stages added
       their offsets to about -80 mV by stage 7 at a swing of 90 to 190 mV
     - high
     - no stage passes its offset on, the swing is 2.5 times full steering
       over every band's whole window, and a line draws run of 30 draws
     - not built yet: the offset-free line and ``make line_draws`` come with
       the line's redesign; the line bench prints its least swing ratio as
       not met, and ``make loop_draws`` records the stopped draws (README
       section 2.2)
   * - W2
     - Every current mirrored ``bias_n`` from 10 kΩ into a diode, which moved
       2.0 % for 10 mV of supply, and with it every tail, pump step and mixer
     - medium
     - ``bias_reference``: a beta multiplier whose amplifier holds both
       mirror halves at equal voltages, with its start-up, and the gate of
       its output copy filtered at 1.6 MHz
     - ``make reference`` at tt, ss and ff with 20 draws each (README
       section 2.4), whose worst draw moves 0.0028, 0.0070 and 0.0049 %
       for 10 mV; ``tests/test_reference.py``; the ripple bench in every CI
       run
   * - W3
     - The README gave its results in twelve subsections with the histories
       of earlier runs between them, and no one table of every row
     - medium
     - one table of every row at every corner after the block diagram, the
       histories in the notes
     - not built yet: comes with the tap position row
   * - W4
     - Nothing showed the logic's answer to a line that stops passing the
       clock during the band search
     - medium
     - logic bench cases with the model's line dead below a vctrl, tap 8
       held high, low and at mid-rail
     - not built yet: comes with the offset-free tap buffers
   * - X1
     - An AC-coupled converter leaves its output at mid-rail when its input
       stops, so det_clk and tap 8 would sit at undefined levels
     - high
     - the divider's buffer stays DC coupled, the tap converters hold a
       defined level, and the dead-line case holds tap 8 at mid-rail too
     - not built yet: comes with the offset-free tap buffers
   * - X2
     - Chopped duty sensing either needs a loop too slow for a taps draw or
       toggles each rising edge by its sensing offset in step with the
       detector
     - high
     - no chopping: the duty sensor is sized for 0.1 % σ, or the duty loop
       moves only the falling edge
     - not built yet: comes with the offset-free tap buffers
   * - X3
     - A filtered reference settles in about a microsecond, while auto-zero
       started as soon as det_clk ran, so the trim was taken on part of the
       mixers' current
     - medium
     - the reference comes before the bands are set again; after every reset
       of the det_clk domain the logic waits ``bias_wait`` detector cycles
       (reset value 320, 1.02 µs at 5 GHz) before auto-zero
     - ``make reference``: the mirrored current comes within 1 % of its
       settled value in 0.66, 0.81 and 0.50 µs after a 1 ns supply ramp at
       tt, ss and ff over 20 draws, and within a slow ramp; the logic bench
       case ``bias_wait_first_code`` (ss, first code 55 after the wait, as
       with a settled reference, and 60 without it); ``tests/test_rtl.py``;
       every power-up deck starts the reference settled, as after the wait
       (note "Bias reference in the benches", ``tests/test_reference.py``)
   * - X4
     - An AC-coupled line started from its DC operating point opens with a
       recovery of about five coupling time constants in every deck
     - high
     - every deck restarts from a saved clocked state and prints its largest
       coupling-capacitor departure at its first measured cycle
     - not built yet: comes with the AC-coupled line
   * - X5
     - The open work order on bias noise and the fine step still asked for
       300 CPU-minutes and a fine step below the 0.12 ps floor
     - medium
     - that order was ended and filed again with the budgets of the plan's
       verification section
     - the CPU table of every CI run, each bench beside its share
   * - X6
     - Range, crossing and lock-time figures of the cells before the bias
       reference and the bias wait read as the shipped macro's
     - low
     - each figure names its run, marked where no present run exists
     - none, documents only
