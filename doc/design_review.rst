.. ----------------------------------------------------------------------------
.. design_review.rst    review findings and where each is covered
.. ----------------------------------------------------------------------------

==========================
mackerel_phase design review
==========================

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
     - charge_pump reset switch in every loop run; logic case pending
       (``dll_control``)
   * - 3
     - A 10 ps step in fine tracking tripped loss of lock and restarted the
       band search
     - high
     - locked falls only after four windows beyond +-12, the loop returns to
       coarse in its band
     - pending (``dll_control``, ``model_agreement``)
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
     - comparator trim figures in the datasheet; logic cases pending
   * - 8
     - A stopped clock froze the logic with locked set
     - medium
     - heartbeat in the cfg_clk domain resets the det_clk domain
     - pending (``dll_control``)
   * - 9
     - A 2.53 GHz input locked in band 2 0.3 % short of its end
     - medium
     - after coarse lock, a position beyond three quarters of search_limit
       takes the next band
     - pending (``dll_control``)
   * - 10
     - decision sampled on the det_clk edge that launches it
     - medium
     - one falling-edge capture flop feeds every counter
     - pending (``dll_control``, flow hold slack)
   * - 11
     - Transistor lock at ss reached 254 ns with a 0.2 ps step
     - medium
     - fine step 0.3 to 0.5 ps at tt and 0.18 ps or more at ss
     - loop bench rows lock_corners and tracking_bandwidth
   * - 12
     - Tap position budget understated, pass depended on seeds
     - medium
     - sigma_stage = sigma_buffer = 0.38 ps
     - pending (``tap_sigma``)

2. Cases of the second reading
==============================

A second reading of the plan and the specification raised six more cases.
Each was checked against what is built, and its state is given here.

.. list-table::
   :header-rows: 1
   :widths: 4 40 16 40

   * - #
     - Case
     - State
     - Covered by
   * - 1
     - A 5 % pump mismatch makes the position counter drift in steady lock
       until the search restarts
     - not built yet
     - pending (``dll_control``): the restart must come from sensed vctrl
       limits, not from the decision count after lock
   * - 2
     - A gapless or short-gap change from 2.5 to 5 GHz leaves the loop locked
       at two periods with locked set
     - not built yet
     - pending (``dll_control``): heartbeat interval compared with its value
       at lock, gapless and short-gap cases in the logic bench
   * - 3
     - The closing run could stop before the lock point and pass a static
       error that has not settled
     - fixed
     - loop bench: lock needs three decision reversals and ten held cycles,
       and the static error is the mean over whole dither cycles; a run with
       no reversal fails (``tests/test_measure.py``)
   * - 4
     - One search_limit cannot mark the band end at every corner
     - not built yet
     - pending (``dll_control``, ``charge_pump``): band end from vctrl
       threshold comparators
   * - 5
     - Trim set once at start-up drifts with temperature
     - not built yet
     - pending (``dll_control``): periodic one-step auto-zero while locked,
       a run trimmed at one temperature and measured at the other
   * - 6
     - rj_ps omits comparator and mixer noise acting through the bang-bang
       loop
     - not built yet
     - pending (``random_jitter``): decision noise through the bang-bang
       loop model at each corner's step
