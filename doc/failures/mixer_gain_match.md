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
