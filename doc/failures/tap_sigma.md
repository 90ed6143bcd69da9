# Tap position error with mismatch

## What failed

The taps bench (`benches/taps.py`) draws threshold mismatch on the receiver, band select, ten
delay stages and ten tap buffers over seeds 101 to 130, and imposes the detector's lock on
each draw at 5 GHz in band 1 at tt. The specification allows 1.0 ps sigma at the worst tap
(0.6 ps stretch). At the present sizes the bench fails. Ten of the 30 draws stop the clock
at a late tap or never settle, and the 20 draws that pass give 4.94 ps sigma at tap 6. That
figure leaves out the worst draws, so the true spread is larger still. The figures below are
from the schematic.

| run | draws that fail | tap 1 | tap 2 | tap 3 | tap 4 | tap 5 | tap 6 | tap 7 | CPU |
|---|---|---|---|---|---|---|---|---|---|
| stages and buffers | 10 of 30 | 3.47 | 3.99 | 3.93 | 4.44 | 4.15 | 4.94 | 4.64 | 2195 s |
| stages only | 9 of 30 | 2.25 | 2.12 | 3.11 | 3.63 | 3.95 | 4.59 | 3.95 | 2112 s |
| buffers only | none | 2.51 | 2.65 | 2.15 | 1.77 | 2.27 | 2.64 | 3.15 | 1217 s |

Sigmas are in ps, over the draws that pass. Tap 8 is zero by construction. In the first two
runs nine draws stop the clock at tap 5, 6, 7 or 8 (seeds 105, 110, 111, 112, 115, 120, 121,
123 in both, and 101). Seed 117 with the full draw and seed 101 with the stages alone still
move by 2.6 % and 1.0 % of duty 10 ns after power-up. With the buffers alone every draw
passes and the worst tap reads 3.15 ps. The stage mismatch therefore both stops the clock and
gives the larger part of the spread, and the buffers by themselves are three times the row.

Without mismatch the line locks at vctrl 0.446 V. Its taps already sit off their eighths by
+0.39, -0.68, -0.66, -0.57, -1.69, -1.35 and -0.07 ps (taps 1 to 7), because the stage swing
falls along the line and the later buffers switch later. The line draws 0.90 mW and the ten
buffers 3.13 mW there, against 3.5 mW and 3.0 mW in the power budget.

## Cause

The plan expects 0.38 ps sigma a stage and 0.38 ps a buffer, which would give 0.71 ps at tap
4. The table below compares the runs with the plan's Brownian bridge fitted to them. The
buffer-only run fits a buffer sigma of 1.96 ps, and the stage-only run a stage sigma of
2.76 ps, seven and five times the plan's figures.

| tap | full draw | root sum of the two parts | bridge with 2.76 and 1.96 ps | bridge with 0.38 and 0.38 ps |
|---|---|---|---|---|
| 1 | 3.47 | 3.37 | 3.68 | 0.47 |
| 2 | 3.99 | 3.39 | 4.20 | 0.59 |
| 3 | 3.93 | 3.78 | 4.49 | 0.67 |
| 4 | 4.44 | 4.04 | 4.58 | 0.71 |
| 5 | 4.15 | 4.55 | 4.49 | 0.67 |
| 6 | 4.94 | 5.29 | 4.20 | 0.59 |
| 7 | 4.64 | 5.05 | 3.68 | 0.47 |

The stage part does not follow the bridge. It grows toward the end of the line and peaks at
tap 6, and the taps that stop the clock are all at the end of the line. The stages are DC
coupled, and the phase aligner raises the small-signal gain of a stage to 3.1 at zero
differential input (one stage loaded by the next, vctrl 0.446 V, tt, transfer deck of the
line bench). Each stage's offset is therefore amplified by every stage after it. Late in
the line the output offset is a large part of the swing, which is itself smaller there, so
the crossings move by picoseconds and in some draws the signal no longer crosses zero. At
seed 101 with the stages alone, stage 8 swings from +20 to +184 mV differential at the
nominal lock point and buffer 8 passes two edges in three.

The buffer part is the converter's spread described in `tap_buffer_mismatch.md`. Driven by
the line, its 1.96 ps agrees with the 2.07 ps that the buffer bench reads for the buffer's
own draw.

## Bench

Each draw restarts from the nominal line's state at the lock point, saved from an 8 ns
power-up, and measures four cycles after 2.5 ns. A draw whose taps still move by more than
0.05 ps or 0.2 % of duty across those cycles, or whose clock stops, is run again after 5 ns
and then from power-up with 10 ns to settle, and only the power-up run can fail it. A restart
far from the nominal state can leave a duty loop stuck for some nanoseconds (seed 102 stopped
tap 2 after a restart and passed from power-up). The lock is imposed to first order, through
each tap's slope against vctrl on the nominal line, measured 10 mV either side.

The bench runs at a 2 ps maximum step. At 1 ps the nominal errors move by 0.02 ps at most,
inside the 0.05 ps allowed, and a 4 ps step stops on a time step too small. A restart
settled 2.5 ns after a 40 mV vctrl step agrees with an 8 ns power-up to 0.02 ps. A draw that
settles within 2.5 ns costs about 20 s of CPU, and one that needs the power-up about 115 s.
A 10 ns slice at ss costs 91 s. On the present cells the whole bench takes 37 minutes of CPU
at tt, above the 15 minutes aimed at, because most draws need a second run.

## Attempts

## Still open
