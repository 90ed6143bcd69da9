# No decision reversal in the tt closing run

With mismatch seed 7, band 0, trim code 76 from auto-zero and a starting vctrl of 0.2967 V,
the tt closing run slewed tap 8 from -9.5 ps through zero to +5.9 ps in 40 detector cycles,
and every decision was 1 (add delay). The same happened with a 2.7 pF control capacitor,
where the run reached +0.7 ps. The detector's lock point in tracking therefore lay beyond
+6 ps, although auto-zero balanced the comparator with both mixers on ref_b.

The first settling run at tt (loop bench, mismatch seed 7, band 0, trim code 77 from
auto-zero, detector, pump and bias on transistors behind the fitted line, 1.5 pF pump) showed
the same. Tap 8 slewed from -9.6 ps to +8.6 ps in 44 detector cycles with every decision 1.
At trim code 64 the same run started at 0 ps, slewed early to -8.9 ps and reversed once,
then slewed late again.

The comparator's hysteresis was the cause. The detector bench's ramp deck read about 40 mV
between its up and down thresholds at tt (schematic, no mismatch), a dead band of some 16 ps
at the mixers' slope, and auto-zero had balanced the comparator inside that band.

Fix: the redrawn comparator reads below 0.1 mV of hysteresis at tt, ss and ff
(`comparator_hysteresis.md`). With it and the mixer tails on bias_n, the settling run at tt
(loop bench, mismatch seed 7, band 0, trim code 64 from auto-zero, 2.4 pF pump) reverses
after 34 detector cycles and locks 120.8 ns after pump_enable, with a static error of
+0.65 ps over whole dither cycles. The figures are from the schematic.
