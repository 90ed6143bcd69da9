# Tap position error with mismatch

## What failed

The taps bench (`benches/taps.py`) draws threshold mismatch on the receiver, band select, ten
delay stages and ten tap buffers over seeds 101 to 130, and imposes the detector's lock on
each draw at 5 GHz in band 1 at tt. The specification allows 1.0 ps sigma at the worst tap
(0.6 ps stretch). At the present sizes the bench fails. Ten of the 30 draws stop the clock at
a late tap or never settle, and the 20 draws that pass give 4.66 ps sigma at tap 6 (`signoff
sim` of the taps bench at tt). That figure leaves out the worst draws, so the true spread is
larger still. The figures below are from the schematic.

| run | draws that fail | tap 1 | tap 2 | tap 3 | tap 4 | tap 5 | tap 6 | tap 7 | CPU |
|---|---|---|---|---|---|---|---|---|---|
| stages and buffers, each draw locked | 10 of 30 | 3.41 | 3.82 | 3.70 | 4.21 | 4.03 | 4.66 | 4.44 | 3369 s |
| stages and buffers | 10 of 30 | 3.47 | 3.99 | 3.93 | 4.44 | 4.15 | 4.94 | 4.64 | 2195 s |
| stages only | 9 of 30 | 2.25 | 2.12 | 3.11 | 3.63 | 3.95 | 4.59 | 3.95 | 2112 s |
| buffers only | none | 2.51 | 2.65 | 2.15 | 1.77 | 2.27 | 2.64 | 3.15 | 1217 s |

Sigmas are in ps, over the draws that pass. Tap 8 is zero by construction. The first run
brought each draw to its own lock point, as the bench now does. The other three moved each
draw to its lock point to first order on the nominal line's slope, which is off by up to about
1 ps on a draw, as the section on the bench explains. With the stages in the draw, the clock
stops at tap 5, 6, 7 or 8 for seeds 105, 110, 111, 112, 115, 120, 121 and 123, and for seed
101 when the buffers are drawn too. Seed 117 with the full draw and seed 101 with the stages
alone still move by 2.6 % and 1.0 % of duty 10 ns after power-up. With the buffers alone every
draw passes and the worst tap reads 3.15 ps. The stage mismatch therefore both stops the clock
and gives the larger part of the spread, and the buffers by themselves are three times the
row.

Without mismatch the line locks at vctrl 0.446 V. Its taps already sit off their eighths by
+0.39, -0.68, -0.66, -0.57, -1.69, -1.35 and -0.07 ps (taps 1 to 7). The line draws 0.90 mW
and the ten buffers 3.13 mW there, against 3.5 mW and 3.0 mW in the power budget.

## Cause

The plan expects 0.38 ps sigma a stage and 0.38 ps a buffer, which would give 0.71 ps at tap
4. The table below compares the first-order runs with the plan's Brownian bridge fitted to
them. The buffer-only run fits a buffer sigma of 1.96 ps, and the stage-only run a stage sigma
of 2.76 ps, seven and five times the plan's figures.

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
tap 6, and the taps that stop the clock all lie in the second half of the line. The stages are
DC coupled, and the phase aligner raises the small-signal gain of a stage to 3.1 at zero
differential input (one stage loaded by the next, vctrl 0.446 V, tt, transfer deck of the line
bench). Each stage's offset is therefore amplified by every stage after it. Late in the line
the output offset is a large part of the swing, which is itself smaller there, so the
crossings move by picoseconds and in some draws the signal no longer crosses zero. At seed 101
and vctrl 0.44 V, stage 8 swings from +20 to +184 mV differential with the stages' draw alone,
and with the full draw tap 8 passes two edges in three.

The buffer part is the converter's spread described in `tap_buffer_mismatch.md`. Driven by the
line, its 1.96 ps agrees with the 2.07 ps that the buffer bench reads for the buffer's own
draw.

## Bench

The nominal line is powered up for 8 ns at the lock point and restarted there for 2.5 ns, and
the end state of that restart is kept. Each draw's first run starts from an operating point
solved with every node held at that end state, and measures four cycles after 3 ns. A draw's
later runs start in the same way from the end of its own previous run and measure after 2 ns.
The start is solved because a start taken as given (uic) leaves the models' internal nodes at
0 V, and the line needs about 1.3 ns to recover from that.

A run whose taps still move by more than 0.05 ps or 0.2 % of duty across its cycles goes on
once from its own end for another 2 ns, and then restarts from the nominal power-up state with
5 ns to settle. A run in which a tap stops goes straight to a power-up with 10 ns to settle, and
only the power-up run can fail a draw. A restart far from the nominal state can leave a duty
loop stuck for some nanoseconds. Seeds 101, 102 and 105 stopped a tap after both restarts, and
seed 102 passed from power-up and from the solved start.

Over seeds 101 to 108 at tt, the first runs of the six passing draws drifted by 0.03 to 0.13 ps
after 2 ns and by 0.014 ps at most after 3 ns, and their later runs by 0.022 ps at most after
2 ns. Against the earlier first run, a uic restart from the power-up state after which five of
the six draws needed the 5 ns restart or the power-up, the errors moved by 0.011 ps at most,
the same two draws failed, and a draw took 46 s of CPU instead of 100 s. An earlier solved
start from the power-up state, measured after 1.4 ns, still drifted by 0.19 to 0.45 ps. The
draws run side by side, one a simulator slot.

The lock was first imposed to first order, through each tap's slope against vctrl on the
nominal line, measured 10 mV either side. A rerun at the corrected vctrl showed that a draw's
own slope differs from the nominal one by up to a third. At seed 102 (38 mV move, the doubled
stage of the attempts below) the errors moved by up to 1.1 ps, and at seed 105 (a 100 mV move)
tap 8 came out at 180.5 ps and the errors moved by 18.7 ps. On the present cells seeds 104 and
113 moved by 0.5 and 0.8 ps. Each draw is therefore now run again at its corrected vctrl until
tap 8 lies within 0.3 ps of a period on the nominal slope or 1.0 ps on the draw's own slope
between its last two runs, and that small remainder is moved on the draw's own slope. A draw
takes two or three runs.

The bench runs at a 2 ps maximum step. At 1 ps the nominal errors move by 0.02 ps at most,
inside the 0.05 ps allowed, and a 4 ps step stops on a time step too small. A restart settled
2.5 ns after a 40 mV vctrl step agrees with an 8 ns power-up to 0.02 ps. A 10 ns slice at ss
costs 91 s. Over all 30 draws at tt (`--every-draw`, two cores) the bench took 34 minutes of
CPU, against 49 minutes with the earlier first run. A passing draw takes 36 to 70 s, 49 s on
average, since every one needs a second run for its own lock and one a third. The ten failing
draws take 962 s together, since each ends in a run from power-up. The same ten draws fail as
before, the sigmas moved by 0.004 ps at most, and the errors of 19 of the 20 passing draws by
0.011 ps at most. Seed 113 moved by 0.11 ps, because its second run read tap 8 at 200.999 ps
against 201.002 ps before, on either side of the 1.0 ps agreement, so it now stops there where
it took a third run before. That is the resolution that the agreement gives a draw's errors.
With the first-order lock the bench took 37 minutes.

## Attempts

Sizing alone cannot close the gap. Both parts must shrink four to six times, and at 1/sqrt of
the area that is 16 to 36 times the area of the stages and of the buffers' converters. At the
same current density the stages would draw 16 to 36 times their 0.90 mW against a 3.5 mW
allocation, and the buffers already exceed theirs. One attempt was run to measure how the
stage part scales.

The attempt doubled every device and capacitor of delay_stage at the same current density
(Ntail 72, Nin_p and Nin_n 48, Naux 36, Nx_p and Nx_n 24, Nload_p and Nload_n 24 fins, Cfix
10.6 fF, switches 6, 8 and 12 fins, Cs1 9.4 fF, Cs2 10.0 fF, Cs3 14.2 fF), with the replica
bias unchanged. The replica then sets each stage to twice its earlier current at the same
swing. It was run on the taps bench with the first-order lock, so its figures carry the error
described above.

| cells | lock vctrl | tap 8 at vctrl 0.446 V | line | ten buffers | draws that fail | worst tap over the 20 draws both pass |
|---|---|---|---|---|---|---|
| present | 0.446 V | 200.4 ps | 0.90 mW | 3.13 mW | 10 of 30 | 4.94 ps (tap 6) |
| stage doubled | 0.413 V | 191.8 ps | 1.60 mW | 3.13 mW | 5 of 30 | 4.13 ps (tap 6) |

Over its own 25 passing draws the doubled stage reads 6.77 ps at tap 7, where seed 105 moves
by 100 mV and its first-order errors reach 23.8 ps. The doubled stage halves the draws that
stop the clock and cuts the spread by 16 %, close to the 3.9 ps that halving the variance of
the stage part at tap 6 predicts. It misses the row by four times, so it is not adopted and
delay_stage keeps its present sizes. The line bench was therefore not rerun. No buffer sizing
attempt was run here, since `tap_buffer_mismatch.md` records that wider loads, mirrors and
sinks at the same currents gave no better spread.

## Still open

The row is not met. The bench fails at tt, and the 20 draws that pass give 4.66 ps at the
worst tap, against 1.0 ps. To keep CI short, the bench now stops at its first failing draw
(seed 101) unless `--every-draw` is given, as `make taps` does. The next steps are these.

- Keep a stage's offset from reaching the next stage. The stages need a DC gain below one for
  an offset, while keeping their gain at the clock frequency, for example an offset servo on
  each stage's output average, as the buffers' duty loops do on the taps.
- A buffer whose delay spread is a fifth of today's, such as a converter with gain ahead of
  its mirrors.
- The per-tap servo named as later work in the specification, which equalises the stage
  delays against the eighths of the period, would take out both parts.
- The bench's CPU falls with the spread, since a draw near the nominal state settles within
  the first restart and locks in one or two runs.
