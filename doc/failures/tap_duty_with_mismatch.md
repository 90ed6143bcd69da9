# Tap duty cycle with mismatch

## What failed

In the tt closing run with mismatch seed 7 the taps read 34.0 to 49.9 % duty (tap 8 at
34.0 %, tap 1 at 40.3 %), while the line bench without mismatch reads 48 to 50 % at ref and
tap 8. The tap buffer's own 16-draw run had given 1.0 % sigma, but that bench fed the buffer
from an ideal source with fast edges.

## Cause

A stage deep in the line swings only 250 to 300 mV peak to peak differential at 5 GHz, with
slow edges, so a few millivolts of offset at the buffer input move each edge by picoseconds.
The buffer bench (`benches/buffer.py`) drives the buffer from a real stage at band 0, 5 GHz
and a vctrl of 0.35 of vdd. With the previous buffer it read 39.1 to 67.9 % over seeds 1 to 6
at tt (schematic). At seed 6 the driving stage's mismatch alone moved the tap from 47.3 % to
59.3 %, and the buffer's own mismatch alone to 54.1 %. The stage's output offset is as large
as the buffer's, so an open-loop buffer of any sensible size cannot hold 1 % sigma.

## Fix

The tap buffer now corrects its own duty. Two 25 kOhm resistors and a 10 fF capacitor
average the tap against its complement, an error amplifier integrates the difference onto
`hold`, and a correction pair steers up to 35 uA (60 uA since the ff fix in `tap8_duty_at_ff.md`)
between the diode loads of the input pair.
The reference is the tap's own inversion, so 1 % of duty gives 14 mV at the amplifier and no
divider is needed. The loop settles within about 4 ns of power-up at tt (seed 6).

The buffer bench gives these figures from the schematic, over seeds 1 to 20 with mismatch on
the driving stage and the buffer. Band 0 cannot reach a 200 ps line delay at ss or ff, so those
corners run at the nearest end of the usable vctrl window.

| corner | vctrl | duty mean | duty sigma | worst error | CPU |
|---|---|---|---|---|---|
| tt | 0.35 of vdd | 50.08 % | 0.38 % | 1.00 % (seed 6) | 329 s |
| ss | 0.82 of vdd | 50.18 % | 0.39 % | 1.17 % (seed 6) | 318 s |
| ff | 0.36 of vdd | 50.08 % | 0.49 % | 1.21 % (seed 6) | 353 s |

With mismatch on the buffer alone, tt reads 0.35 % sigma and 0.86 % at worst. Every run of
the bench passed its check that the duty moves by less than 0.2 % across the measured
cycles, which start 5 ns after power-up. The same loop holds at 2.5 GHz, where the ripple
at the amplifier doubles. A single run at tt with a 400 ps period read 50.05 % without
mismatch and 51.23 % with seed 6.

The table above was read with the 35 uA correction range and a 50 fF hold capacitor. The
present buffer (60 uA, 100 fF) gives 0.35 % sigma at tt, 0.45 % at ff and 0.39 % at ss, the ss
figure over 18 seeds, because seeds 17 and 20 still drift by 0.23 and 0.31 % after 5 ns there
and the bench stops on that check (`tap8_duty_at_ff.md`).

## Still open

The error amplifier has a gain of about 4, so a draw that needs most of the correction range
keeps about 1 % of error (seed 6, 51.0 to 51.2 % at the three corners). The closing run has
not been repeated with the new buffer. The duty loop must settle before the pump is enabled,
or the first detector cycles see tap 8 still moving.
