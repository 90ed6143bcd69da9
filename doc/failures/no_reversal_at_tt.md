# No decision reversal in the tt closing run

With mismatch seed 7, band 0, trim code 76 from auto-zero and a starting vctrl of 0.2967 V,
the tt closing run slewed tap 8 from -9.5 ps through zero to +5.9 ps in 40 detector cycles,
and every decision was 1 (add delay). The same happened with a 2.7 pF control capacitor,
where the run reached +0.7 ps. The detector's lock point in tracking therefore lies beyond
+6 ps, although auto-zero balanced the comparator with both mixers on ref_b.

Not fixed yet. The next runs are the detector alone in tracking mode with tap8_b a known
time after ref_b, with and without mismatch, to find whether the offset comes from the
track mixer's tap8_b leg, the buffers' true-to-complement skew or the comparator's
kickback, and a closing run without mismatch.

The comparator's hysteresis turned out to be the cause. The detector bench's ramp deck
read about 40 mV between its up and down thresholds at tt (schematic, no mismatch), a dead
band of some 16 ps at the mixers' slope, and auto-zero had balanced the comparator inside
that band. The comparator now reads below 0.1 mV at tt, ss and ff
(`comparator_hysteresis.md`). The closing run has not been repeated with it yet.
