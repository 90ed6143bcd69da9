# Bias reference corner behaviour

## What failed

The bias reference's current rises with temperature, as a beta multiplier in weak inversion
does, so against the first reference (10 kOhm from vdd into a diode) the tails carry more
current at ss (125 °C) and less at ff (-40 °C). A DC sweep of the replica bias at ss gave a tail
current of 101 to 161 uA from the vctrl_low to the vctrl_high threshold, against 80 to 134 uA
with the first reference, and the summing node's steering fell from 1.66 to 1.59 times over the
window. With band step 3 at 7.1 fF the line bench at ss read bands of 35 to 49 % span, and band
3's fast end at 396.0 ps against band 2's slow end at 398.8 ps, an overlap of 2.3 % against the
limit of 10 (schematic, no mismatch). At tt the band table was unchanged within 0.1 ps, and at ff
band 3's slow end moved from 403 to 505 ps.

## Fix

Band step 3 is 5.4 fF. Band 3 then spans 375.8 to 533.1 ps at ss and overlaps band 2 by 19.6 %,
the least overlap at ss is 16.0 % (bands 1 and 2), and fmin is 1.868, 1.876 and 2.107 GHz at tt,
ss and ff (line bench, 23 December 2026). The spans at ss stay below the plan's 70 %, as before,
and the swing below 2.5 times full steering, which the line's redesign takes up.
