# Power by block over the allocation

## What failed

The tap buffers with their loads draw more than their 3.0 mW allocation at every corner, and
the detector, pump, bias and monitor exceed their 0.5 mW at ff. The whole macro stays well
under the 12 mW bar. The figures come from the schematic, power bench (`benches/power.py`),
mismatch seed 7, at 5 GHz with the pump held at the lock point that the line table gives,
trim 64, averaged over two whole detector cycles after the 5 ns settling time.

| group | allocation | tt | ss | ff |
|---|---|---|---|---|
| receiver and 10 delay stages | 3.5 mW | 0.804 mW | 0.829 mW | 1.078 mW |
| 10 tap buffers and their loads | 3.0 mW | 3.436 mW | 3.020 mW | 4.249 mW |
| detector, pump, bias, monitor | 0.5 mW | 0.438 mW | 0.417 mW | 0.575 mW |
| divider | 0.3 mW | 0.009 mW | 0.008 mW | 0.011 mW |
| whole macro | 12 mW | 4.687 mW | 4.274 mW | 5.913 mW |

The tap buffers are 0.44 mW (15 %) over at tt, 0.02 mW (0.7 %) at ss and 1.25 mW (42 %) at
ff. The detector group is 0.075 mW (15 %) over at ff, where the replica bias alone draws
0.50 mW.

## Cause

Of the buffer group, the ten buffers draw 3.35 mW at tt, or 0.335 mW each. Their complement
loads, tap loads and reference load draw only 0.08 mW. Each buffer carries three tails
mirrored from `bias_n`, of 90, 120 and 20 fins, and its CMOS drivers switch the 20 fF taps.
The bench has no supply inside a buffer, so it does not say which of these dominates.

The buffer bench reads less for ten buffers with their loads (2.73 mW at tt,
2.38 mW at ss and 3.24 mW at ff, from tap_buffer_mismatch.md). In the macro the buffers are
driven by the line at the lock point and biased by the macro's own replica bias, and one of
the ten drives the divider, so the two benches do not load or bias the buffers alike. Which
of these differences accounts for the 0.7 mW at tt is not known yet.

## Fix

Not fixed yet. The receiver and the stages use less than a third of their 3.5 mW, so the
plan's allocation can move 1.3 mW to the buffers and 0.1 mW to the detector group without
touching the margin or the bar. Before that, the buffer bench should split one buffer's
current between its CML front end, its duty loop and its drivers, to see whether a tail
can be narrowed within the mismatch budget.
