# Mixer gain match

In the first mixer the 2-fin device driven by TD was the narrowest in the stack and set the
window current. Its threshold spread of 18 mV σ went straight into the current, so the track
and replica mixers differed in offset and in gain. At mismatch seed 7 the two outputs stood
32.7 mV apart in auto-zero, and their gains differed by about 8 % σ, so a trim taken at one
window width did not hold at another.

Fix: a 48-fin tail mirrored from the replica bias's `bias_n` now sets the window current of
each mixer, and the device driven by TD is an 8-fin switch above the select legs. The legs'
inputs sit directly on the tail, so each window ends on the edge of `ref_b` or `tap8_b` as
before. `mixer` and `phase_detector` gained a `bias_n` port at the end of their port lists.

With a single 48-fin tail the detector bench's slope deck (tt, mismatch seeds 1 to 7,
schematic) still read 13.2 mV σ between track and replica in auto-zero, with seed 3 at
-34.3 mV and a gain difference of about 8.5 % σ, little better than before. Removing the
offsets of every device but the two tails at seed 2 left -14.7 of its -15.1 mV, so the tails
alone set the spread. `bias_n` holds them in weak inversion, where the current follows the
threshold offset exponentially.

Each tail is now a stacked pair of 96-fin devices, which acts as one device of four times
the area. The table gives the same deck over seeds 1 to 8 at tt (schematic, about 26 s of
CPU a seed).

| figure | single 48-fin tail (seeds 1 to 7) | stacked tail (seeds 1 to 8) | limit |
|---|---|---|---|
| track against replica in auto-zero, σ | 13.2 mV | 9.3 mV | 20 mV |
| mean of that difference | -11.3 mV | -1.7 mV | |
| difference over the mixers' drop, σ | 8.5 % | 5.1 % | |
| track slope, mean | | -2.56 mV/ps | about 2 mV/ps |

The auto-zero spread now meets its limit, but the gain difference of about 5 % σ remains,
so a trim taken at one window width still moves by about 5 % of the change in the mixers'
drop at another. It is not fixed yet. The next step is a tail that conducts all the time and
is steered between the mixer and a dump path, or a bias with more overdrive than `bias_n`.
