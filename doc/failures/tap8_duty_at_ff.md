# Tap 8 duty cycle at ff

## What failed

The loop bench's ten-cycle run at ff (0.735 V, -40 C, mismatch seed 7, band 2, trim 62,
5 GHz, vctrl about 0.281 V) read tap 8 at 44.69 % duty, while taps 1 to 7 read 49.44 to
50.97 %. The worst duty error, 5.31 %, is outside the specification's 3 %. At tt and ss tap 8
read 49.47 and 49.69 %. All figures in this note are from the schematic.

## Cause

The loop bench's tuning deck at ff (band 2, vctrl 0.2812 V, seed 7) shows the same error,
and a run of 40 cycles shows that it has settled. Tap 8 reads 46.30 % from 3 to 8 ns after
the clock starts, and its complement 53.52 %. The `hold` node of buffer 8 sits at 221 mV
against 513 mV on `err_d`, so the correction pair steers its whole 35 uA into one load and
the duty loop can do no more. Buffer 0 holds 506 mV against 513 mV, near the middle of its
range.

Each part was then taken out in turn from the same deck (20 cycles each).

| change | tap 8 duty | hold of buffer 8 |
|---|---|---|
| none | 45.52 % | 212 mV |
| mismatch removed from buffer 8 | 50.05 % | 485 mV |
| mismatch removed from stage 8 | 47.97 % | 240 mV |
| detector replaced by the load of taps 1 to 7 on `ref_b` and `tap8_b` | 40.80 % | 180 mV |
| correction tail of buffer 8 doubled to 70 uA | 49.90 % | 469 mV |

The detector's load on `tap8_b` is not the cause. Replacing it made tap 8 worse, and the
crossing duty of stage 8 itself moved from 47.4 to 43.8 %, so the detector reaches the
line's duty by another path. Its mixers share `bias_n` with the buffers and the receiver,
which is the likely path. The cause is buffer 8's own draw at seed 7, added to the duty
error of the stage ahead of it. Stage 8 swings only 203 mV peak to peak differential there,
against 329 mV at stage 0, and its crossing duty is 47.4 %.

The buffer bench did not show this, because its driving stage has near 50 % duty and about
320 mV of swing. With buffer 8's seed 7 draw copied onto its buffer (ff, band 0, 0.36 of
vdd) the `hold` node moved from 497 to 442 mV and stayed in range. Applied one group at a
time, the converter mirrors moved it by 26 mV, the input pair and diode loads by 12 mV, and
each other group by less than 10 mV. Without mismatch, band 2 at vctrl 0.2812 V passes no
clean clock at ff (stage 8 stays on one side of zero for whole cycles), so the deck without
mismatch was not read at that point.

## Fix

The correction tail of `tap_buffer` grew from 70 to 120 fins (35 to 60 uA), and the hold
capacitor from 50 to 100 fF. The larger range brought new problems in the buffer bench,
and these variants were tried.

| variant | result |
|---|---|
| 120-fin tail, 50 fF from `hold` to vss | ff seed 3 rang with a 1.2 ns period and dropped every third edge, and the bench stopped on its drift check |
| 120-fin tail, 100 fF to vss (kept) | all 20 seeds pass at tt and ff; at ss seeds 17 and 20 still move by 0.23 and 0.31 % across the window, because `hold` slews up from 0 V on the amplifier's 10 uA for about 5.5 ns |
| 24-fin correction pair, 60 fF to vss | ss seed 17 settled within 4.8 ns and ff seed 3 held, but ff seed 7 fell into the same 1.2 ns cycle |
| 100 fF to vdd | `hold` starts near `err_d` and ss seed 17 settles within 2.8 ns, but in the tuning deck at ss (seed 7) buffer 8 started into a third of the clock rate and stayed there |

The duty loop cannot see a dropped edge, because a tap at a third of the clock rate still
has 50 % duty, so that state is a second equilibrium of the loop. The drift check of the
buffer bench catches it while the loop is still cycling, and the tuning deck showed it as a
tap 8 period of 600 ps.

The tuning deck with seed 7 (40 cycles, duty over the last 5 ns) gives these duties before
and after the change.

| corner, band, vctrl | design | ref | taps 1 to 7 | tap 8 | hold of buffer 8 | ref to tap 8 |
|---|---|---|---|---|---|---|
| ff, 2, 0.2812 V | 35 uA, 50 fF | 50.17 % | 49.38 to 51.07 % | 46.30 % | 221 mV | 199.53 ps |
| ff, 2, 0.2812 V | 60 uA, 100 fF | 50.20 % | 49.39 to 51.09 % | 49.84 % | 463 mV | 200.91 ps |
| tt, 1, 0.3007 V | 35 uA, 50 fF | 50.14 % | 49.54 to 50.71 % | 49.62 % | 423 mV | 193.24 ps |
| tt, 1, 0.3007 V | 60 uA, 100 fF | 50.13 % | 49.58 to 50.73 % | 49.84 % | 474 mV | 199.48 ps |
| ss, 0, 0.2532 V | 35 uA, 50 fF | 50.21 % | 49.56 to 50.65 % | 49.72 % | 481 mV | 200.20 ps |
| ss, 0, 0.2532 V | 60 uA, 100 fF | 50.23 % | 49.63 to 50.72 % | 49.87 % | 508 mV | 205.44 ps |

The buffer bench (seeds 1 to 20, mismatch on the stage and the buffer) gives these figures.
At ss the bench stops at seed 17, so that row is read from the other 18 seeds.

| corner | design | duty mean | duty sigma | worst error | delay sigma | skew sigma | ten buffers | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 35 uA, 50 fF | 50.08 % | 0.38 % | 1.00 % | 3.71 ps | 0.12 ps | 2.73 mW | |
| tt | 60 uA, 100 fF | 50.01 % | 0.35 % | 0.82 % | 4.32 ps | 0.12 ps | 3.26 mW | 380 s |
| ss | 35 uA, 50 fF | 50.18 % | 0.39 % | 1.17 % | 2.01 ps | 0.19 ps | 2.38 mW | |
| ss | 60 uA, 100 fF | 50.16 % | 0.39 % | 1.19 % | 2.07 ps | 0.17 ps | 2.84 mW | |
| ff | 35 uA, 50 fF | 50.08 % | 0.49 % | 1.21 % | 4.49 ps | 0.08 ps | 3.24 mW | |
| ff | 60 uA, 100 fF | 49.92 % | 0.45 % | 0.87 % | 4.37 ps | 0.08 ps | 3.89 mW | 435 s |

The ten-cycle deck of the loop bench was run alone at ff with the kept buffer (whole macro,
seed 7, band 2, trim 62, started at vctrl 0.2812 V, 659 s of CPU). Taps 1 to 8 read 50.27,
50.44, 49.98, 49.45, 49.61, 50.20, 51.00 and 49.78 %, so the worst duty error is 1.00 % at
tap 7. Every detector cycle counted 16 reference edges, the error moved the way the decision
asked in every cycle, and the macro drew 5.87 mW against 5.15 mW before. The whole loop
bench, with its own block benches and settling runs, has not been rerun at any corner.

The line bench at ff (`signoff sim signoff/mackerel_phase.toml line --corner ff`, 649 s of
CPU) reads fmin 2.483 GHz, fmax 10.554 GHz and a least overlap of 40.65 %, against
2.484 GHz, 10.59 GHz and 40.5 % in the README's run with the first buffer.

## Still open

The buffer bench fails at ss, where seeds 17 and 20 have not settled 5 ns after power-up.
The next step is a start-up aid for `hold`, such as a short clamp to `err_d` released by
the first tap edges, which must not open the state at a third of the clock rate. The
larger tail costs about 0.5 mW over ten buffers at tt and 0.65 mW at ff, so they now exceed
their 3.0 mW allocation at every corner. The delay sigma at tt rose from 3.71 to 4.32 ps,
and at one vctrl the delay from ref to tap 8 moved by 1.4 to 6.2 ps, which the loop takes up
in its lock point. The buffer bench still drives the buffer from a stage with near 50 %
duty, so it does not show how much of the correction range the duty error of a whole line
uses. A bench whose lead stages carry mismatch too would show it.
