# Band span at ss

At ss (0.665 V, 125 C) each band spans far less than at tt. In the line bench (schematic, no
mismatch) band 0 runs from 173.3 to 249.7 ps between the vctrl_high and vctrl_low thresholds,
a span of 44 %, and the other bands span 54 to 56 %. The plan asks for 70 % at every corner.

The slow end falls short. There the stage 8 swing of band 0 is 284 mV peak to peak
differential, against the 400 mV that the replica sets at ss. A DC sweep of one stage needs
160 mV of differential input to reach 90 % of its output at ss, so the least swing in the
table is only 1.50 times that, against the 2.5 times the plan asks for. The stages never
steer fully at 125 C, the falling output settles slowly against a load near saturation, and
a smaller current gives a smaller swing rather than a longer delay. Band 0 at the slow end
moved little when the current changed.

These changes were tried on band 0 at ss, each read at the locked period at the window ends
(0.36 and 0.82 of vdd):

| change | slow end (ps) | fast end (ps) | span |
|---|---|---|---|
| replica headroom fix, 0.25 V swing | 245.7 | 177.1 | 1.39 |
| 8-fin loads instead of 12 | 290.2 | 197.6 | 1.47 |
| Nsteer 44, Nfix 20 | 244.5 | 168.6 | 1.45 |
| Nsteer 48, Nfix 16 | 248.4 | 172.2 | 1.44 |
| swing reference 0.3 of vdd | 244.0 | 161.0 | 1.52 |
| 7 kOhm resistor beside each load | 210.8 | 151.4 | 1.39 |
| 4-fin diode clamp beside each load | 245.3 | 180.3 | 1.36 |

These runs started vbp at 0 V and read the ss slow end about 4 % fast
(line_bench_settling.md), so the spans in the table are somewhat low, but their order holds.
The 0.3 vdd swing was kept. The 8-fin loads pushed vbp below the amplifier's range at the
fast end, and the resistor and the clamp made the slow-end swing smaller still.

Not fixed yet. The bands are spaced for the ss spans, so the specification's 10 % overlap
holds, but the plan's 25 % overlap and 70 % span do not hold at ss. Next is a stage with more
large-signal gain at 125 C (a stronger aligner or a lower swing with wider input devices),
or a line current that rises with temperature so that ss and ff sit closer together.
