# Tap buffer delay mismatch

## What failed

The first tap_buffer, a pair of mirror converters with a duty latch, showed a delay sigma of
1.5 ps in a 16-draw mismatch run at tt (delvtrand sigma 25 mV/sqrt(nfin) on every device).
The next one, one wide mirror converter, read 0.98 ps for the tap rise and 0.38 ps for the
true-to-complement skew, but it was fed from an ideal source with fast edges. The plan
allocates 0.38 ps sigma to each buffer's delay and 0.2 ps sigma to the tap to complement
skew.

## Complement skew

The complement used to come from the converter node, one inverter ahead of the tap, so the
detector saw an edge the samplers did not see. It is now taken from the tap net through one
inverter of 34 and 28 fins. With 20 and 16 fins the buffer bench read 0.16 ps sigma at tt
but 0.26 ps at ss (schematic, seeds 1 to 20, stage and buffer mismatch), so the inverter was
widened.

## Delay

Driven by a real stage at the lock point, the buffer takes about 45 ps from the stage's
differential crossing to the tap, and 21 ps of that is spent at the converter node, which
ramps with the mirror currents. Every device that sets a current therefore moves the delay,
and the duty loop turns any remaining offset into a shift of the rising edge almost alone.
A one-sigma offset on one device at a time (tt, nominal run, schematic, with the earlier
error amplifier of 64-fin inputs and 24-fin loads) gave these shifts of the tap delay.

| device | fins | shift |
|---|---|---|
| Ntail | 90 | -0.76 ps |
| Nerr_mirror | 24 | +0.82 ps |
| Nerr_load | 24 | -0.75 ps |
| Nconv_pd | 14 | -0.73 ps |
| Nfold | 24 | -0.71 ps |
| Nsink | 12 | +0.57 ps |
| Nin_p, Nin_n | 20 | +0.44, +0.38 ps |
| Ncorr_tail | 70 | +0.36 ps |

The error amplifier was then widened to 96 and 72 fins. Two changes to the converter were
tried and not kept. A 2x mirror cut the nominal delay by 1.5 ps at tt but raised the power
of one buffer from 267 to 299 uW. Loads, mirrors and sinks widened to 24, 36, 24 and 28 fins
at the same currents read 2.05 ps with the buffer's draw alone and 3.88, 2.20 and 4.82 ps
with the stage's at tt, ss and ff, no better than the sizes kept. The buffer bench gives
these figures for the present buffer, from the schematic over seeds 1 to 20, with the draw
on the parts named.

| corner | mismatch on | delay sigma | complement skew sigma | power of ten buffers |
|---|---|---|---|---|
| tt | stage and buffer | 3.71 ps | 0.12 ps | 2.73 mW |
| tt | buffer | 2.07 ps | 0.12 ps | 2.73 mW |
| tt | stage | 2.70 ps | 0.01 ps | 2.74 mW |
| ss | stage and buffer | 2.01 ps | 0.19 ps | 2.38 mW |
| ff | stage and buffer | 4.49 ps | 0.08 ps | 3.24 mW |

The power of ten buffers with their loads meets its 3.0 mW allocation at tt and ss, and
exceeds it by 8 % at ff (0.735 V, -40 C).

## Still open

The delay budget of 0.38 ps is not met. The next step is a faster converter with gain ahead
of the mirrors, so that the buffer's delay and its spread shrink together. The driving
stage's own delay spread is several times its 0.38 ps allocation and belongs to the stage.
