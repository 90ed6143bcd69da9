.. ----------------------------------------------------------------------------
.. datasheet.rst    datasheet of the eight-phase DLL
.. ----------------------------------------------------------------------------

========================
mackerel_phase datasheet
========================

1. Description
==============

mackerel_phase is an eight-phase delay-locked loop that supplies the receive
clock of a four-lane 10 to 20 Gb/s serial macro. It takes one 2.5 to 5.0 GHz
differential CML clock from the lane-shared PLL and returns eight CMOS taps
spaced an eighth of a period apart (25 ps at 5 GHz). Each tap drives one
transistor sampler and 20 fF for the other lanes and the wiring. The macro is
a pre-layout design on the ASAP7 predictive FinFET models at 0.70 V ±5 % and
-40 to 125 °C. Every figure in this datasheet comes from the schematic, the RTL
or the Python model of the loop, and each table says which.

The clock is squared by a CML receiver and enters stage 0, whose buffer gives
the reference. Stages 1 to 8 follow, and a ninth stage is a dummy load on stage
8. Stages 0 to 8 each drive the next stage and one CML-to-CMOS tap buffer, so
the reference and tap 8 see the same edges and the same load. Four coarse bands of
switched load capacitance cover the range, and the control voltage ``vctrl``
tunes the delay within a band through a replica bias that holds the CML swing
constant. In lock, tap 8 rises one period after the reference.

An edge-by-edge phase-frequency detector and pump run out of speed at 5 GHz, so
the loop uses a mixing phase detector. Two NMOS AND mixers with matched tails
average their inputs to DC through an RC filter. The track mixer takes the
complementary tap 8 output (``tap8_b``) against the complementary reference
(``ref_b``) delayed by the offset delay TD (35 ps by design). The replica mixer
takes ``ref_b`` against the same delayed reference. The difference of the two
outputs equals the rising-edge error of tap 8 whatever the duty cycle, and TD
cancels. A StrongARM comparator with a 7-bit offset trim compares the two
outputs once a detector cycle, and a current pump steps ``vctrl`` by a fine or
a coarse step. The loop is a first-order bang-bang loop.

For auto-zero, a multiplexer in front of the track mixer swaps its input from
``tap8_b`` to ``ref_b``, so both mixers see the same signal, and the control
logic trims the comparator until its decisions balance. The trim is held as a
digital code and is refreshed while the loop is locked, so it follows the
comparator's drift with temperature. A TSPC divide-by-16 clocks the comparator,
the pump and the logic at 156 to 312 MHz. Two clocked comparators in
``vctrl_monitor`` tell the logic when ``vctrl`` lies in a guard at either end of
its window.

The detector curve has a stable zero at a line delay D equal to the period T
and an unstable one at D = 2·TD, so a start anywhere between 2·TD and T + 2·TD
ends at D = T. Each band is entered with ``vctrl`` at its minimum-delay end,
each band's minimum delay exceeds 2·TD, and its maximum delay stays below two
periods. Acquisition therefore covers a full period without false or harmonic
lock.

2. Block diagram and operation
==============================

2.1 Block diagram
-----------------

The macro and its control logic are arranged as shown below.

::

   clk_p, clk_n
        |
        v
    receiver --> stage 0 --> stage 1 --> ... --> stage 8 --> dummy stage
        |           |           |                   |
     buffer      buffer 0    buffers 1 to 7      buffer 8
        |           |           |                   |
    divide by 16  ref, ref_b  tap1 ... tap7        tap8, tap8_b
        |           |                                    |
        |           +--> TD ---+-----------+             |
        |           |          |           |             |
        |           |          v           v             v
        |           +---> replica mixer  track mixer <-- mux <-- ref_b in auto-zero
        |                      |           |
     det_clk ---------> comparator with 7-bit trim --> decision
        |                                                 |
        |                      vctrl <-- charge pump <----+
        |                        |
        |                        +--> replica bias --> stages 0 to 8 and dummy
        |                        |
        +------------------> vctrl_monitor --> vctrl_high, vctrl_low

   dll_control (det_clk, cfg_clk)
     in:  decision, vctrl_high, vctrl_low, register port
     out: band, autozero, trim, coarse, pump_enable, vctrl_reset, status

The decision drives the pump directly, so the loop tracks without the logic in
its path. The logic sets the band, the trim and the pump step, and supervises
lock.

2.2 Start-up
------------

After reset the logic runs the sequence below on ``det_clk``.

#. Bias wait. The pump is held and ``vctrl_reset`` asserted for ``bias_wait``
   detector cycles (320 by default), while the bias reference settles from
   power-up, so that auto-zero trims the mixers at their settled currents.
#. Auto-zero. The track mixer is switched to the reference and the trim is
   found by a 7-bit binary search from code 64, with a majority of eight
   decisions for each bit. A closing vote then compares the final code with the
   next one and keeps the code nearer balance. Auto-zero takes 112 detector
   cycles.
#. Band search. The search starts in band 0. Every band entry asserts
   ``vctrl_reset``, which puts ``vctrl`` at the minimum-delay end, and clears
   the decision counts. The pump then runs with the coarse step. When
   ``vctrl_low`` is asserted for ``band_end_hold`` cycles, the loop has reached
   the maximum-delay guard, and the next band is entered. Band 3 ends as
   described in section 2.4.
#. Acquisition. Decisions are counted in windows of 32. A window whose net
   count lies within ``lock_window`` ends coarse acquisition, and the pump
   changes to the fine step.
#. Lock. A second quiet window asserts ``locked``.
#. Refresh. Every ``refresh_interval`` locked cycles the pump is held, the
   multiplexer is switched to the reference, and eight decisions are counted at
   the present code and eight at its neighbour on the side the first count
   leans to. The refresh ends with the closing vote over both codes, 16
   decisions a code. ``locked`` stays asserted through it.

The lock times from reset are given in section 7.

2.3 Tracking
------------

In fine tracking the decisions dither about the lock point by one fine step.
A 10 ps input step costs 25 to 50 decisions of one sign, which the logic treats
as ordinary slewing. ``locked`` is deasserted only after ``unlock_count``
consecutive windows whose net count exceeds ``unlock_window``, and the loop
then returns to the coarse step in the same band without a reset.

When ``vctrl`` drifts into a guard after lock, the band is changed. ``vctrl_low``
held for ``band_end_hold`` cycles takes the next band, and ``vctrl_high`` held
as long takes the band before it, except in band 0. A band change clears
``locked``, selects the coarse step and disables both drift rules until
``locked`` is asserted again, so the two rules cannot trigger each other.

2.4 Faults and retries
----------------------

An input too slow for band 3 or too fast for band 0 sets ``no_lock``. In band 3,
``band_end_votes`` decisions of a window that ask for more delay while
``vctrl_low`` is asserted mean the input is too slow. A lock point inside band
3's guard therefore still locks. In band 0 before the first coarse lock,
``band_end_votes`` decisions of a window that ask for less delay while
``vctrl_high`` is asserted mean the input is too fast. ``no_lock`` holds the pump,
and the whole start-up is retried after ``retry_interval`` detector cycles.

A trim that ends at code 0 or 127 sets ``az_fail``.

A heartbeat (``det_clk`` divided by 64) is timed in ``cfg_clk`` cycles. No
heartbeat for ``clock_timeout`` cycles, or an interval that differs from the one
stored at the end of auto-zero by more than the stored interval shifted right by
``rate_tolerance``, resets the ``det_clk`` domain at once. ``locked`` and
``pump_enable`` go low and ``vctrl_reset`` is asserted. The release is
synchronised to ``det_clk``, and the start-up runs again, bias wait included. A
rate change without a gap, before or after lock, is caught in this way and
cannot leave the line locked at two periods. A retry after ``no_lock`` skips the
bias wait.

2.5 Bias reference
------------------

Every current of the macro mirrors ``bias_n`` from ``bias_reference``, a beta
multiplier with an 8:1 pair in weak inversion. Its amplifier holds both halves
of the PMOS mirror and both sides of the pair at equal voltages, so the current
is set by the pair and one resistor and does not follow the supply. A start-up
pulls the mirror's gate down while the core is off. The gate of the output copy
is filtered at 1.6 MHz against vdd, and ``bias_n`` is the copy's diode. The
current rises with temperature, so the tails carry 1.13 times the tt current at
ss and 0.92 at ff. The reference bench (``make reference``, outside CI) gives
the figures below, from its runs of 23 December 2026 with no mismatch and seeds
201 to 220 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 14 22 22

   * - Corner
     - Current (µA)
     - Worst change for 10 mV, 21 draws
     - Current σ
     - -40 / 25 / 125 °C (µA)
     - 1 % settling after a 1 ns ramp, worst draw
   * - tt
     - 92.35
     - 0.0028 %
     - 3.68 %
     - 72.8 / 92.4 / 118.5
     - 0.66 µs
   * - ss
     - 104.64
     - 0.0070 %
     - 3.12 %
     - 63.6 / 80.8 / 104.6
     - 0.81 µs
   * - ff
     - 85.15
     - 0.0049 %
     - 4.67 %
     - 85.2 / 108.0 / 137.6
     - 0.50 µs

Every draw starts from a 1 ns and a 10 µs supply ramp. The offset of the
reference's own 160-fin diode gives an 80-fin tail 6.3 to 10.1 % σ of current
over the draws.

3. Operating conditions
=======================

The rows of the specification are judged at the three design corners, and the
shortest bench of each block is also run once at the four crossing corners
outside CI. Resistors and capacitors are ideal and scaled with the corner. The
corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 14 34

   * - Corner
     - Process
     - vdd (V)
     - Temp (°C)
     - R and C scale
     - Use
   * - tt
     - tt
     - 0.700
     - 25
     - 1.00
     - sign-off
   * - ss
     - ss
     - 0.665
     - 125
     - 1.15
     - sign-off
   * - ff
     - ff
     - 0.735
     - -40
     - 0.85
     - sign-off
   * - ss_cold
     - ss
     - 0.665
     - -40
     - 1.15
     - crossing, slow and cold
   * - ff_hot_low
     - ff
     - 0.665
     - 125
     - 0.85
     - crossing, fast and hot at low supply
   * - ss_fast_passives
     - ss
     - 0.665
     - 125
     - 0.85
     - crossing, fast passives on slow transistors
   * - ff_slow_passives
     - ff
     - 0.735
     - -40
     - 1.15
     - crossing, slow passives on fast transistors

The figures of this datasheet were measured under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Input clock
     - 2.5 to 5.0 GHz, 400 mV peak-to-peak differential, common mode 0.15 V
       below vdd, 20 ps edges, through 50 Ω on each side
   * - Tap load
     - one ``tap_load`` cell on each tap (one transistor sampler and 20 fF)
   * - Wire load
     - 0.15 fF on every net but vdd and vss, scaled by ``wire_scale``
   * - Mismatch, where applied
     - threshold offset of 25 mV σ on one fin, divided by the square root of
       the fin count, as ``delvtrand`` with fixed seeds
   * - ``cfg_clk``
     - 156 MHz or more (the logic bench uses 200 MHz)

4. Ports of the macro
=====================

The analog top ``mackerel_phase`` has the ports listed below. The control
inputs come from ``dll_control``, and the decision and monitor outputs go to
it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 56

   * - Port
     - Direction
     - Level
     - Description
   * - vdd, vss
     - supply
     - 0.70 V
     - supply and ground
   * - clk_p, clk_n
     - in
     - CML
     - input clock, 2.5 to 5.0 GHz
   * - tap1 to tap8
     - out
     - CMOS
     - taps, each loaded by one transistor sampler and 20 fF
   * - det_clk
     - out
     - CMOS
     - detector clock, the input divided by 16 (156 to 312 MHz)
   * - decision
     - out
     - CMOS
     - comparator decision, 1 adds delay, valid within 0.5 ns of the rising
       edge of ``det_clk``
   * - vctrl_high, vctrl_low
     - out
     - CMOS
     - ``vctrl`` above 0.76 of vdd (minimum-delay guard) or below 0.42 of vdd
       (maximum-delay guard), valid with ``decision``
   * - band0, band1
     - in
     - CMOS
     - coarse band, band1 is the more significant bit, 0 is the fastest
   * - autozero
     - in
     - CMOS
     - 1 switches the track mixer input to the reference
   * - trim0 to trim6
     - in
     - CMOS
     - comparator offset trim, trim6 is the most significant bit, 64 is
       mid-scale
   * - coarse
     - in
     - CMOS
     - 1 selects the coarse pump step
   * - pump_enable
     - in
     - CMOS
     - 0 holds ``vctrl``
   * - vctrl_reset
     - in
     - CMOS
     - 1 sets ``vctrl`` to the minimum-delay end
   * - vctrl
     - inout
     - analog
     - control voltage on the pump's 2.4 pF capacitor, brought out for test

5. dll_control ports and registers
==================================

``dll_control`` is the SystemVerilog control logic. It runs on ``det_clk`` and
keeps its register block on the host clock ``cfg_clk``. The two clocks are
asynchronous. ``decision``, ``vctrl_high`` and ``vctrl_low`` are each captured
in one flop on the falling edge of ``det_clk``, because they resolve within the
capture window of the rising edge that launches them. These three half-cycle
paths are the only ones in the design. Status crosses to ``cfg_clk`` through
two-flop synchronisers.

5.1 Ports
---------

The ports of ``dll_control`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 56

   * - Port
     - Direction
     - Width
     - Description
   * - det_clk
     - in
     - 1
     - detector clock, 156 to 312 MHz
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released through synchronisers
   * - cfg_clk
     - in
     - 1
     - host clock of the register block, 156 MHz or more
   * - decision
     - in
     - 1
     - comparator decision, 1 adds delay
   * - vctrl_high, vctrl_low
     - in
     - 1 each
     - ``vctrl`` within the guard of its minimum-delay or maximum-delay end
   * - band
     - out
     - 2
     - coarse band, 0 is the fastest
   * - autozero
     - out
     - 1
     - 1 switches the track mixer to the reference
   * - trim
     - out
     - 7
     - comparator offset trim, 64 is mid-scale
   * - coarse
     - out
     - 1
     - 1 selects the coarse pump step
   * - pump_enable
     - out
     - 1
     - 0 holds ``vctrl``
   * - vctrl_reset
     - out
     - 1
     - 1 sets ``vctrl`` to the minimum-delay end
   * - locked, no_lock, az_fail
     - out
     - 1 each
     - status
   * - cfg_write
     - in
     - 1
     - write strobe, sampled on the rising edge of ``cfg_clk``
   * - cfg_address
     - in
     - 4
     - register address
   * - cfg_write_data
     - in
     - 16
     - write data
   * - cfg_read_data
     - out
     - 16
     - read data of ``cfg_address``, combinational

5.2 Registers
-------------

The registers are listed below. Configuration is quasi-static and is read by
the ``det_clk`` logic without synchronisers. It should therefore be written
while the ``hold`` bit keeps the ``det_clk`` domain in reset. Unused bits read
as 0.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 7 7 50

   * - Address
     - Name
     - Access
     - Bits
     - Reset
     - Meaning
   * - 0
     - status
     - read
     - [14:0]
     -
     - [0] locked, [1] no_lock, [2] az_fail, [3] clock fault, [5:4] band,
       [6] interval stored, [14:8] trim
   * - 1
     - lock_window
     - read, write
     - [5:0]
     - 6
     - net count of a quiet 32-decision window
   * - 2
     - unlock_window
     - read, write
     - [5:0]
     - 12
     - net count beyond which a window counts against lock
   * - 3
     - unlock_count
     - read, write
     - [3:0]
     - 4
     - consecutive such windows that clear ``locked``
   * - 4
     - band_end_hold
     - read, write
     - [5:0]
     - 8
     - cycles of ``vctrl_low`` or ``vctrl_high`` that end a band
   * - 5
     - band_end_votes
     - read, write
     - [5:0]
     - 24
     - decisions of a window that mean the input is too fast for band 0 or
       too slow for band 3
   * - 6
     - settle_cycles
     - read, write
     - [3:0]
     - 1
     - cycles discarded after a trim, multiplexer or band change, besides the
       one in flight
   * - 7
     - retry_interval
     - read, write
     - [15:0]
     - 1024
     - detector cycles from ``no_lock`` to the retry
   * - 8
     - clock_timeout
     - read, write
     - [15:0]
     - 1024
     - ``cfg_clk`` cycles without a heartbeat that reset the loop
   * - 9
     - refresh_interval
     - read, write
     - [15:0]
     - 256
     - locked cycles between refreshes, 0 stops them
   * - 10
     - interval_measured
     - read
     - [15:0]
     - 0
     - last heartbeat interval in ``cfg_clk`` cycles
   * - 11
     - interval_stored
     - read
     - [15:0]
     - 0
     - interval stored at the end of auto-zero
   * - 12
     - sequencer
     - read
     - [3:0]
     - 11
     - sequencer state, table below
   * - 13
     - control
     - read, write
     - [0]
     - 0
     - [0] hold, 1 keeps the ``det_clk`` domain in reset
   * - 14
     - rate_tolerance
     - read, write
     - [2:0]
     - 3
     - allowed interval change, as a right shift of the stored interval
   * - 15
     - bias_wait
     - read, write
     - [9:0]
     - 320
     - detector cycles from the release of the ``det_clk`` reset to auto-zero,
       0 waits one cycle

The sequencer states read at address 12 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 40 10 40

   * - Code
     - State
     - Code
     - State
   * - 0
     - auto-zero start
     - 6
     - locked
   * - 1
     - binary search
     - 7
     - refresh at the present code
   * - 2
     - closing vote
     - 8
     - refresh at the neighbour
   * - 3
     - band entry
     - 9
     - refresh end
   * - 4
     - coarse
     - 10
     - no lock, waiting to retry
   * - 5
     - fine
     - 11
     - waiting for the bias reference

Every release of the ``det_clk`` reset enters state 11, which holds the outputs
as at the auto-zero start for ``bias_wait`` detector cycles. The mixers' tail
currents mirror ``bias_n`` from the bias reference, which comes within 1 % of
its settled current 0.81 µs after power-up at ss, so the default of 320 cycles
(1.02 µs at 5 GHz) lets auto-zero trim the offset of settled mixers. A retry
after ``no_lock`` enters state 0 directly.

6. Band table at each corner
============================

The line bench reads the delay from the reference to tap 8, at the period equal
to it, at the ``vctrl_high`` and ``vctrl_low`` thresholds of the monitor (0.76
and 0.42 of vdd), without mismatch. These thresholds bound the delay that the
loop can hold, so fmin and fmax are judged there.

The band table below is from the cells before the bias reference, in the line
bench runs made while the bands were set (schematic). Those runs also preceded
the present tap buffer with its duty loop and the gear integration of the line
decks. The present cells take their currents from the bias reference of
section 2.5 and have band step 3 at 5.4 fF. Of their band ends only band 3 at ss
is on record, 375.8 to 533.1 ps, overlapping band 2 by 19.6 % (line bench,
23 December 2026, schematic).

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 14 14 9 9 10

   * - Corner
     - Band 0 (ps)
     - Band 1 (ps)
     - Band 2 (ps)
     - Band 3 (ps)
     - fmin (GHz)
     - fmax (GHz)
     - Least overlap
   * - tt
     - 130.9 to 207.7
     - 173.9 to 293.7
     - 243.3 to 405.5
     - 348.1 to 575.9
     - 1.74
     - 7.64
     - 35.8 %
   * - ss
     - 173.3 to 249.7
     - 222.6 to 347.9
     - 315.2 to 492.8
     - 460.7 to 707.9
     - 1.41
     - 5.77
     - 18.7 %
   * - ff
     - 95.6 to 151.9
     - 126.6 to 211.2
     - 173.4 to 290.9
     - 243.5 to 405.7
     - 2.47
     - 10.46
     - 40.8 %

The range is given below. fmin at every corner and the least overlap at ss are
from the line bench runs of 23 December 2026 on the present cells, which set
band step 3 at 5.4 fF (schematic, no mismatch). No run on the present cells has
given fmax, or the least overlap at tt and ff, so those figures are from the
sign-off of commit 6f6844c (23 December 2026, schematic) on the cells before the
bias reference, and are marked so.

.. list-table::
   :header-rows: 1
   :widths: 14 18 34 34

   * - Corner
     - fmin (GHz)
     - fmax (GHz)
     - Least overlap
   * - tt
     - 1.868
     - 7.695, cells before the bias reference
     - 35.0 %, cells before the bias reference
   * - ss
     - 1.876
     - 5.872, cells before the bias reference
     - 16.0 %
   * - ff
     - 2.107
     - 10.59, cells before the bias reference
     - 40.3 %, cells before the bias reference

The least overlap at ss lies between bands 1 and 2. The bias reference is PTAT,
so against the first reference it lengthens the delays at ff (-40 °C) and
shortens them at ss (125 °C). Band 3 at ff now reaches 474.6 ps (1/fmin) at its
``vctrl_low`` threshold.

The tuning curves below are the line points of the model's fitted parameter
sets at each corner, from the line block bench on the present cells
(schematic). Their band 3 reaches 525.6, 528.3 and 466.9 ps at the
``vctrl_low`` threshold at tt, ss and ff, within 2 % of the line bench.

.. figure:: tuning_curves.png

   Delay from the reference to tap 8 against ``vctrl``, every band and corner
   (schematic block bench points).

7. Specification rows
=====================

7.1 Figures
-----------

The table below gives every row of the specification with its figure at each
corner. Most figures are from the sign-off run of the two-core clean-clone
``.ci/run`` of 23 December 2026 (commit 6f6844c), which ran the cells before
the bias reference and the logic before the bias wait. The loop, power, jitter,
logic and flow figures therefore describe those cells and that logic. Of the
loop runs on the present cells only the tt settling run of section 7.2 is
recorded. fmin at every corner and ``band_overlap`` at ss come from the line
bench on the present cells (section 6). ``lock_time_2g5`` and ``lock_time_5g``
come from the model with ``dll_control`` under cocotb on the fitted sets of the
present cells, with ``bias_wait`` at its reset default, run on 24 December 2026
at commit 884759a (Loop model, section 5). Each includes the bias wait of
2.05 µs at 2.5 GHz and 1.02 µs at 5 GHz. The supply ripple at ss and ff and the taps
bench's spread over the draws that pass come from earlier runs named in
sections 8 and 9.3. The loop bench uses mismatch seed 7 and the model noise
seed 1. A row with a figure at tt alone is judged at tt alone, because the
specification states it there or because no analog corner reaches the RTL and
its flow. The stretch rows are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 17 10 11 8 8 8 22 16

   * - Row
     - Unit
     - Limit
     - tt
     - ss
     - ff
     - Run
     - Source
   * - fmin
     - GHz
     - 2.5 or less
     - 1.868
     - 1.876
     - 2.107
     - line bench, 23 December 2026
     - schematic
   * - fmax
     - GHz
     - 5.0 or more
     - 7.695
     - 5.872
     - 10.59
     - line bench, cells before the bias reference
     - schematic
   * - band_overlap
     - %
     - 10 or more
     - 35.0
     - 16.0
     - 40.3
     - line bench, 23 December 2026 at ss, cells before the bias reference at
       tt and ff
     - schematic
   * - lock_typical
     - ns
     - 250 or less
     - 98.4
     -
     -
     - loop bench, settling run
     - schematic
   * - lock_corners
     - ns
     - 250 or less
     - 98.4
     - 114.4
     - 82.4
     - loop bench, settling run
     - schematic
   * - static_phase_error
     - ps
     - 2.0 or less
     - 1.05
     - 1.20
     - 0.89
     - loop bench, ten cycles
     - schematic
   * - static_phase_error_raw
     - ps
     - printed (stretch)
     - 3.37
     - 5.26
     - 2.40
     - loop bench, ten cycles and both settling runs
     - schematic
   * - duty_cycle
     - %
     - 3.0 or less
     - 0.68
     - 0.68
     - 0.97
     - loop bench, ten cycles
     - schematic
   * - power
     - mW
     - 12 or less at tt
     - 4.84
     - 4.10
     - 6.06
     - loop bench, ten cycles
     - schematic
   * - tracking_bandwidth
     - MHz
     - 15 or less
     - 3.13
     - 2.60
     - 4.15
     - loop bench, settling run
     - schematic
   * - model_agreement
     - %
     - 20 or less
     - 0.35
     - 0.51
     - 0.58
     - loop bench, model against the settling run
     - model and schematic
   * - tap_sigma
     - ps
     - 1.0 or less at tt
     - no figure, 10 of 30 draws stop the clock, 4.66 over the others (section 8)
     -
     -
     - taps bench
     - schematic
   * - tap_sigma_stretch
     - ps
     - 0.6 or less at tt (stretch)
     - no figure (section 8)
     -
     -
     - taps bench
     - schematic
   * - random_jitter
     - ps rms
     - 0.5 or less
     - 1.989
     - 2.263
     - 1.888
     - model bench, noise estimate
     - model
   * - lock_time_2g5
     - µs
     - 8 or less
     - 3.702
     - 3.965
     - 3.843
     - model on the fitted sets, 24 December 2026
     - model
   * - lock_time_5g
     - µs
     - 8 or less
     - 1.701
     - 1.701
     - 1.813
     - model on the fitted sets, 24 December 2026
     - model
   * - supply_ripple_jitter
     - ps pp
     - 1.0 or less (stretch)
     - 3.43
     - 4.48
     - 3.14
     - ripple bench
     - schematic
   * - logic_failures
     -
     - 0
     - 0
     -
     -
     - logic bench
     - RTL with the model
   * - logic_cases
     -
     - 6 or more
     - 28
     -
     -
     - logic bench
     - RTL with the model
   * - reset_unknowns
     -
     - 0
     - 0
     -
     -
     - Icarus reset test of the logic bench
     - RTL
   * - setup_slack
     - ns
     - 0 or more
     - 0.256
     -
     -
     - flow bench
     - routed logic
   * - hold_slack
     - ns
     - 0 or more
     - 0.024
     -
     -
     - flow bench
     - routed logic
   * - route_violations
     -
     - 0
     - 0
     -
     -
     - flow bench
     - routed logic

The settling run starts tap 8 10 ps early with the line, its buffers and the
divider behavioural and fitted to the tuning runs of the same bench, and the
detector, pump, replica bias and ``vctrl_monitor`` on transistors. The ten-cycle
run holds the whole macro on transistors for ten detector cycles, started at the
lock point found by the tuning runs. It counted 16 input periods a detector
cycle and a correction of the right sign at every corner.
``static_phase_error_raw`` is the ten-cycle error moved by the difference
between the settling run at the auto-zero trim and a second settling run at
trim 64. The loop bench took 833, 840 and 899 s of CPU at tt, ss and ff in
the same sign-off. The loop locked in band 1 at tt, band 0 at ss and band 2 at
ff, with trim codes 59, 56 and 61. The fine step at the lock point was 0.293,
0.276 and 0.362 ps. Against the sign-off of commit 92dee33, whose tuning runs
stepped 1 ps and whose settling runs stepped 2 ps, ``lock_typical`` moved from
95.2 to 98.4 ns (one detector cycle, with the tuning runs' step),
``static_phase_error`` at ss from a bound of 1.54 ps to a static error of
1.20 ps, since the ten cycles now hold a whole dither cycle, and
``static_phase_error_raw`` at ff from 2.15 to 2.40 ps. README section 2.2 gives
every change.

7.2 Lock transients
-------------------

The tt settling run of the loop bench in the sign-off of commit dfaeb6f, on the
present cells, is shown below (written by tools/plot_lock.py from that run). It
locks 92 ns after ``pump_enable`` rises and holds a static error of -0.04 ps.

.. figure:: lock_transient.png

   Error of tap 8 and decisions in the tt settling run (schematic, seed 7).

The full transistor closing run from 10 ps at tt (``make closing``, outside CI)
is shown below. Its run of 21 December 2026 (40 detector cycles, whole macro on
transistors, seed 7) slewed from 9.4 ps early at 0.37 ps a cycle and dithered
between +0.39 and +1.40 ps from cycle 28 on. It read a static error of
+0.89 ps, 3.16 MHz of tracking bandwidth, 0.68 % duty error and 4.86 mW, and
took 2604 s of CPU for the macro run. It ended three cycles before ten cycles
were held after the third reversal, so it gave no lock time. The target now
runs 50 cycles.

.. figure:: closing_transient.png

   Error of tap 8 and decisions in the tt closing run (schematic, seed 7).

7.3 Time step of the loop runs
------------------------------

The ten-cycle deck takes a largest time step of 2 ps. The settling runs take
trap at 3 ps at tt and ss and gear at 3 ps at ff, where trap stalls on that step,
and the tuning runs 2 ps. ``make step_check`` runs the loop bench at tt on seed 7
with its own steps and with 1 ps in the settling and ten-cycle decks. Its run of
23 December 2026 (commit 2ce3c62, schematic, the two jobs on two cores each while
other runs held four more) is given below, beside the run of commit 4d48c23,
when the settling runs took 2 ps and the tuning runs 1 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - own steps, 2ce3c62
     - 1 ps, 2ce3c62
     - 2 ps, 4d48c23
     - 1 ps, 4d48c23
   * - ``lock_ns`` (settling run)
     - 98.41
     - 98.41
     - 98.41
     - 95.21
   * - ``track_bw_mhz``
     - 3.125
     - 3.124
     - 3.137
     - 3.137
   * - ``settle_error_pct``
     - 0.351
     - 0.341
     - 0.265
     - 0.256
   * - ``spe_ps`` (ten cycles)
     - 1.052
     - 1.013
     - 0.999
     - 0.961
   * - ``spe_raw_ps``
     - 3.370
     - 3.398
     - 3.104
     - 3.291
   * - ``duty_error_pct``
     - 0.682
     - 0.683
     - 0.682
     - 0.684
   * - ``power_mw``
     - 4.840
     - 4.839
     - 4.840
     - 4.839
   * - ten-cycle errors, range
     - +0.51 to +1.54 ps
     - +0.46 to +1.52 ps
     - +0.55 to +1.46 ps
     - +0.51 to +1.43 ps
   * - CPU of the ten-cycle run
     - 314 s
     - 505 s
     - 265 s
     - 457 s
   * - CPU of both settling runs
     - 213 s
     - 535 s
     - 285 s
     - 515 s

At 1 ps the ten-cycle errors read 0.03 to 0.05 ps lower, with the same
decisions, in both commits. In 2ce3c62 the settling run locked in the same
detector cycle at both steps, and in 4d48c23 one detector cycle earlier at
1 ps, so ``lock_ns`` is given to two detector cycles (6.4 ns). The run at trim
64 balanced at +2.47 ps at its own step against +2.64 ps at 1 ps, which moved
``spe_raw_ps`` by 0.03 ps. The ten-cycle deck keeps 2 ps and the settling runs
3 ps, at 0.6 and 0.4 times the CPU of 1 ps. The CPU of the two commits' runs is
not comparable, since the load on the machine's other cores differed.

8. Tap position error
=====================

The position error of tap k is the time from the rising edge of the reference
to that of tap k, less k/8 of the period. The taps bench draws mismatch on every
device of the line and its buffers for 30 fixed seeds at 5 GHz and tt, with the
loop's lock condition imposed on each draw. The figure at each tap is the
standard deviation of its error over the 30 draws. ``tap_sigma`` is judged at
the worst tap against 1.0 ps, and ``tap_sigma_stretch`` against 0.6 ps.

The design budget allows 0.38 ps σ for each stage and each buffer, which gives
0.71 ps at the worst tap (tap 4). The present cells miss the row by four to five
times. At tt, 10 of the 30 draws stop the clock at tap 5 to 8, and the 20 draws
that pass give 4.66 ps σ at tap 6 with each draw at its own lock point (run of
21 December 2026, schematic). In CI the bench stops at its first failing draw
(seed 101) and prints no figure, and ``make taps`` runs every draw.

The table below gives the nominal position of each tap without mismatch and the
spread over the passing draws of three runs that imposed the lock to first order
through the nominal line's slope, which moves a draw's errors by up to 1 ps. The
runs draw mismatch on stages and buffers together (20 draws pass), on the stages
alone (21 pass) and on the buffers alone (all 30 pass). Tap 8 is held at one
period by the lock condition. Figures are in ps, from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Tap
     - Ideal position
     - Nominal error
     - σ, stages and buffers
     - σ, stages alone
     - σ, buffers alone
   * - 1
     - 25
     - +0.39
     - 3.47
     - 2.25
     - 2.51
   * - 2
     - 50
     - -0.68
     - 3.99
     - 2.12
     - 2.65
   * - 3
     - 75
     - -0.66
     - 3.93
     - 3.11
     - 2.15
   * - 4
     - 100
     - -0.57
     - 4.44
     - 3.63
     - 1.77
   * - 5
     - 125
     - -1.69
     - 4.15
     - 3.95
     - 2.27
   * - 6
     - 150
     - -1.35
     - 4.94
     - 4.59
     - 2.64
   * - 7
     - 175
     - -0.07
     - 4.64
     - 3.95
     - 3.15

The stage part grows toward the end of the line instead of following the
Brownian bridge of independent stages. The stages are DC coupled and a stage's
gain at zero differential input is 3.1, so each stage's offset is amplified by
the stages after it, and in some draws a late stage no longer crosses zero.
Fitted to the bridge, the runs give 2.76 ps σ a stage and 1.96 ps a buffer. A
stage of twice the width at the same current density cut the worst tap by 16 %
and halved the failing draws, so sizing alone would need 16 to 36 times the
area and the stage power. An offset servo on each stage, a buffer converter
with gain ahead of its mirrors, or the per-tap servo of later work is needed.

9. Noise budget and phase noise
===============================

9.1 Random jitter
-----------------

ngspice has no periodic noise analysis, and its devices are silent in transient,
so the random jitter added at tap 8 is an estimate. Device noise comes from
``.noise`` at the bias points of the cycle, and the sensitivity of tap 8's edge
to each node comes from 20 to 50 small charge kicks in one transient. The
comparator's and mixers' input-referred noise acts through the bang-bang loop,
where the delay variance is about 0.63 times the fine step times the detector
noise, both in ps. This term sets a ceiling on the fine step at each corner.

The model bench makes the estimate at each corner at the 5 GHz lock point of
its own fit, without mismatch in the kick deck. Stage 4's output stands for the
18 output nodes of the nine stages, and six nodes of the tap 8 buffer and the
receiver's output are kicked too. The loop follows every source below its
bandwidth, so each is weighted by f²/(f² + b²). The bias part is the replica
bias's output noise referred to vctrl and the pump's noise integrated on the
control capacitor, through the line's delay gain. The decision part is the
model's own tracking run with the detector's measured input noise, which also
makes the bang-bang dither random. ``model/README.md`` section 6 gives the
equations.

The estimate misses the row by about four times at every corner. The table
below gives the model bench's runs of 21 December 2026 (model fitted to the
schematic block benches, detector mismatch seed 7, model noise seed 1), in ps
rms from 1 MHz to 2.5 GHz, against the budget.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 12 12 12

   * - Part
     - Sources
     - Budget (ps rms)
     - tt
     - ss
     - ff
   * - line (``rj_line_ps``)
     - receiver and the nine stages
     - 0.30 with the next two
     - 1.445
     - 1.534
     - 1.409
   * - buffer (``rj_buffer_ps``)
     - tap 8 buffer and its load
     -
     - 0.809
     - 1.356
     - 0.519
   * - bias (``rj_vctrl_ps``)
     - replica bias, pump and control capacitor
     -
     - 0.933
     - 0.869
     - 0.850
   * - decision (``rj_decision_ps``)
     - comparator and mixers through the bang-bang loop
     - 0.30
     - 0.568
     - 0.416
     - 0.745
   * - total (``rj_ps``)
     - root sum of squares
     - 0.42, bar 0.5
     - 1.984
     - 2.263
     - 1.879

Each stage output node adds about 0.34 ps, because the CML output slews only a
few mV a ps and a kick stays effective for about 60 ps of the cycle. The replica
bias gives 51 nV/√Hz referred to vctrl, flat beyond 1 GHz, against 0.015 ps from
the pump itself. The fine step at the model's 5 GHz lock point (0.73 ps at tt
and 1.10 ps at ff) is above the design's 0.3 to 0.5 ps, which enlarges the
decision part. A filter on vbn and vbp above the loop bandwidth, more stage
current at the same delay and a faster buffer converter are the next steps.

9.2 Phase noise by source
-------------------------

The phase noise added at tap 8 by each source at tt is plotted below, from the
same estimate (``tools/plot_phase_noise.py``).

.. figure:: phase_noise.png

   Phase noise added at tap 8 by source at tt, estimated from .noise and impulse
   sensitivity (model).

9.3 Supply ripple
-----------------

The ripple bench runs the whole macro on transistors in closed loop at 5 GHz,
started at its lock point without mismatch and at trim 64, with a ripple of
10 mV amplitude at 50 MHz on the vdd pin through 0.2 Ω and 20 pH of grid and
200 pF of grid decoupling. The figure is the peak-to-peak of the ripple's first
two harmonics, fitted with a constant and a linear drift to tap 8's rising-edge
error against the input clock over three ripple periods. The row is judged at
tt. The table below gives the tt figures of the sign-off of 22 December 2026 (commit 3fc33f3) and
the ss and ff figures of the ``make ripple`` runs of 21 December 2026, outside
CI (schematic). The stretch row of 1.0 ps is missed at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - jitter at tap 8 against the input clock (ps pp)
     - 3.43
     - 4.48
     - 3.14
   * - jitter at tap 8 against ref (ps pp)
     - 1.99
     - 2.68
     - 2.01

Each tap buffer moves its edge by about 2 ps for a 20 mV step of vdd, against
0.2 to 0.8 ps for the eight stages together, so the buffers carry most of the
supply sensitivity. The loop's decisions also lock to the ripple, and vctrl
carries 1.8 to 3.8 mV of it.

10. Power by block
==================

The power bench runs the whole macro at 5 GHz with its own supply source on
each block, the pump held at the lock point that the line table gives and
trim 64, and averages each supply over two whole detector cycles. The table
below gives its runs of 21 December 2026 (schematic, mismatch seed 7). The sum
of the blocks equals the bench supply at every corner.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Block
     - Allocation (mW)
     - tt (mW)
     - ss (mW)
     - ff (mW)
   * - receiver and ten delay stages
     - 3.5
     - 0.804
     - 0.829
     - 1.078
   * - ten tap buffers with their loads
     - 3.0
     - 3.436
     - 3.020
     - 4.249
   * - detector, pump, replica bias and monitor
     - 0.5
     - 0.438
     - 0.417
     - 0.575
   * - divider
     - 0.3
     - 0.009
     - 0.008
     - 0.011
   * - whole macro
     - 12
     - 4.687
     - 4.274
     - 5.913

The tap buffers exceed their allocation at every corner, and the detector group
exceeds its own at ff, where the replica bias draws 0.50 mW. The whole macro
stays under 6 mW. The loop bench's ten-cycle run, with the pump acting at the
lock point of its tuning runs, reads 3 to 4 % more in all (section 7).

11. Area
========

11.1 Analog cells
-----------------

The analog part has no layout, so its area is not given. The table below gives
the transistors and fins of one instance of each leaf cell, counted in the
netlists drawn from the schematics, with the number of instances in the macro.
Ideal resistors and capacitors are counted apart, and the wire loads are left
out.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 12 10 12 18

   * - Cell
     - Instances
     - Transistors
     - Fins
     - Ideal R
     - Ideal C
     - Fins in the macro
   * - clock_receiver
     - 1
     - 3
     - 260
     - 2
     - 0
     - 260
   * - band_select
     - 1
     - 10
     - 28
     - 0
     - 0
     - 28
   * - delay_stage
     - 10
     - 14
     - 176
     - 0
     - 8
     - 1760
   * - tap_buffer
     - 10
     - 23
     - 966
     - 2
     - 2
     - 9660
   * - tap_load
     - 1
     - 3
     - 8
     - 0
     - 1
     - 8
   * - offset_delay
     - 10
     - 4
     - 19
     - 1
     - 0
     - 190
   * - mixer
     - 10
     - 11
     - 288
     - 1
     - 1
     - 2880
   * - comparator
     - 1
     - 55
     - 259
     - 34
     - 4
     - 259
   * - charge_pump
     - 1
     - 30
     - 250
     - 0
     - 2
     - 250
   * - bias_reference
     - 1
     - 13
     - 5986
     - 6
     - 2
     - 5986
   * - replica_bias
     - 1
     - 21
     - 829
     - 7
     - 1
     - 829
   * - vctrl_monitor
     - 1
     - 46
     - 96
     - 3
     - 2
     - 96
   * - tspc_divide2
     - 4
     - 13
     - 27
     - 0
     - 0
     - 108
   * - macro
     -
     - 753
     -
     - 92
     - 122
     - 22314

Ten tap buffers serve the reference, the eight taps and the divider. Two
offset delays and two mixers form the detector. The other eight of each load
the complements of taps 1 to 7 and of the divider's buffer, so that every buffer
sees the same load as ``ref_b`` and ``tap8_b``. The ``tap_load`` cells of taps
1 to 8 belong to the lanes and are not counted, while the one on the reference
is counted.

11.2 Logic
----------

``dll_control`` is placed and routed by the kit's stock OpenROAD flow on a
30 µm square core, and timed on the routed layout with its extracted
parasitics at the kit's slow (0.63 V, 100 °C) and fast (0.77 V, 0 °C) libraries
with a 5 % derate, one corner a session. The decision input is constrained
85 to 180 ps after det_clk, as the comparator delivers it. The table below
gives the flow bench's run in the sign-off of 22 December 2026 (commit 3fc33f3).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Value
   * - cell area of ``dll_control`` (µm²)
     -
     - 412
   * - cells besides fill and tap cells
     -
     - 3382, of them 341 flops
   * - worst setup slack (ns)
     - 0 or more
     - 0.256 (slow)
   * - worst hold slack (ns)
     - 0 or more
     - 0.024 (fast)
   * - routing DRC markers
     - 0
     - 0

12. Doubled wire loads
======================

``make wires`` runs the benches again through ``signoff sim`` with
``wire_scale`` = 2, so every net but vdd and vss carries 0.30 fF instead of
0.15 fF, and ``make wire_table`` sets each figure beside the last sign-off run
with its shift. Failures are kept. The table below comes from the runs named in
its first line. The loop bench stops at ss with doubled wires, because band 0's
slow end no longer passes the clock in its first tuning run, and the model bench
stops at ff, because its monitor block run ends on a time step too small. The
taps bench gives no figure with or without them (section 8). Every figure that
was measured still meets its limit, and the rows missed before are missed still.
Both columns come from the cells before the bias reference. The
``lock_time_2g5`` and ``lock_time_5g`` rows also predate the bias wait, so they
lack its 2.05 µs at 2.5 GHz and 1.02 µs at 5 GHz.

.. include:: wire_table.rst

13. Crossing corners
====================

``make -j2 crossings`` runs the shortest bench of each block once at each
crossing corner of section 3, outside CI. A bench that fails is logged and the
others still run. The table below gives its run of 21 December 2026
(schematic, no mismatch except the detector's seed 7 and the buffer bench's
seeds 1 to 3), which predates the bias reference. The line at ff_hot_low and
ss_fast_passives is given as it stands on the present cells. None of the
failing cases is mended, and each is listed here and in section 14.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - line
     - passes, fmin 1.135 GHz, fmax 5.738 GHz, overlap 44.5 %
     - fails, band 3 falls well short of 400 ps at its vctrl_low threshold, so
       the low end of the range is not covered
     - fails, band 3 falls short of 400 ps at its vctrl_low threshold, so
       2.5 GHz is not covered, and band 1 stops a 5 GHz clock at vctrl_low
     - fails, band 2 passes no clock at vctrl_high in the band search
   * - buffer, three seeds
     - passes, delay σ 2.54 ps
     - passes, delay σ 2.67 ps
     - passes, delay σ 2.15 ps
     - passes, delay σ 3.11 ps
   * - detector, seed 7
     - passes, offset 6.86 mV, slope -2.40 mV/ps
     - passes, offset 13.51 mV, slope -3.40 mV/ps
     - passes, offset 13.35 mV, slope -2.83 mV/ps
     - passes, offset 4.87 mV, slope -3.34 mV/ps
   * - pump
     - passes
     - passes
     - passes
     - passes
   * - monitor
     - passes, 0.759 and 0.420 of vdd
     - passes, 0.760 and 0.420 of vdd
     - passes, 0.759 and 0.420 of vdd
     - stops on a time step too small
   * - divider
     - passes, 16 at 5 and 2.5 GHz
     - passes
     - passes
     - passes

At ff and 125 °C with the low supply, band 3 of the present cells falls well
short of 400 ps at its ``vctrl_low`` threshold, so the low end of the range is
not covered. At ss with fast passives, the passives raise the bias reference's
current through its resistor and shrink the band capacitors, so band 3 falls
short of 400 ps there too and 2.5 GHz lies in no band's window. In the run of
21 December, at both crossings a stage at the ``vctrl_low`` threshold no longer
gave the next stage a swing it could steer at 5 GHz (band 2 at ff_hot_low,
band 1 at ss_fast_passives), beyond the lock point of the band that holds
5 GHz. The detector's offset at trim 64 moves 5.8 mV between -40 and 125 °C at
ss (seed 7), about four trim steps or 2 ps, which the auto-zero refresh every
256 locked cycles removes.

14. Open items
==============

The two rows below stand unmet in ``signoff/pending`` and are printed by every
sign-off run. No release is made while either stands, and neither has yet the
three recorded attempts that would let it stand at a release as out of reach.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Row
     - Reason
   * - tap_sigma
     - At tt, 10 of 30 seeded draws stop the clock at tap 5 to 8, and the 20
       that pass give 4.66 ps σ at tap 6 against 1.0 ps (section 8). Stage
       offsets grow along the DC-coupled line and the buffer converters spread
       about five times the budget. One sizing attempt is recorded.
   * - random_jitter
     - The estimate reads 1.98, 2.26 and 1.88 ps at tt, ss and ff against
       0.5 ps (section 9.1). The stages and the replica bias's noise on vctrl
       dominate.

The stretch rows ``tap_sigma_stretch`` and ``supply_ripple_jitter`` are missed
(sections 8 and 9.3). These cases are listed and not mended: the range at
ff_hot_low and ss_fast_passives, where band 3 falls short of 400 ps at its
``vctrl_low`` threshold, the line's band search at ff_slow_passives (section 13,
whose crossing run predates the bias reference), the doubled-wire loop bench at
ss and model bench at ff (section 12), and the budgets of the design that the
present cells miss, which the README lists with their notes in
``doc/failures``.
