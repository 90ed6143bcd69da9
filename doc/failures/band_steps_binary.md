# Binary band capacitors

The stage switched two capacitors in binary weights, so band 3 carried the sum of the
band 1 and band 2 steps. Geometric bands are impossible with binary weights: with steps of
1.4 for bands 1 and 2, band 3 lands only 1.17 above band 2. At ss the span of each band is
only 1.37 to 1.54 (see line_span_at_ss.md), so every step must stay below about 1.45 for a
10 % overlap, while band 3 must still reach 420 ps at ff.

Fix: band_select decodes the band into three thermometer steps (step1_b for band 1 and up,
step2_b for band 2 and up, step3_b for band 3), and each stage carries three switched
capacitors. The stage ports changed from band0_b, band1_b to step1_b, step2_b, step3_b, and
spice/delay_line.sp follows.
