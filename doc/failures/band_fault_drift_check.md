# Planted band fault stopped by the drift check

The two-core clean-clone `.ci/run` of commit 92dee33 (23 December 2026) ended SIGNOFF FAIL,
because the planted band fault (band 3's capacitors a decade small) was not caught. The line
bench at ff on the planted copy gave no fmin. Its band-table search for band 3 at the
vctrl_low threshold started at a 411 ps period, far from the planted line's delay, and the run
there read a delay that alternated by 0.026 ps from one cycle to the next. The drift check
then read the largest change from one cycle to the next, so it continued the run six times
at 0.026 ps a cycle and stopped the bench with "still drifts 0.026 ps a cycle after 6
continuations". signoff counts a bench without a figure as an error, not as the row failing.

The cause is the bench. A delay that alternates about a steady mean has settled, and the
tuning runs' own check reads it on means for that reason.

Fix: the band table's drift check reads the change of the mean delay a cycle, the mean of the
last half of the cycles read against the half before. A steady alternation reads as still, and
a delay that moves steadily reads as before. Tests hold an alternating record, a drifting record
of either sign and a short or garbled one.

After the fix (commit 9df2548), the line bench at ff on a copy with the fault planted read fmin 3.2395 GHz, with
the worst drift read 0.0057 ps a cycle (two cores, 424 CPU-s), and the clean bench at tt, ss and ff
read the figures of the run of 92dee33 within 0.001 GHz. The whole faults check of signoff has
not been run on the fix.
