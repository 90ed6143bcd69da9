# Planted band switch fault

## What failed

The first planted circuit fault drew the band capacitor switches of delay_stage as NMOS with
their gates on step1_b to step3_b. In the clean-clone sign-off run of commit 058b2cb it was
not counted as caught. The line bench stopped at every corner on a delay outside half to one
and a half periods (at tt, band 1's slow end fell from 294 to 200 ps and a later band read
tap 8 at 836 ps against a 601 ps period), so fmin gave no value, and a row that gives no value
does not go from pass to fail.

## Fix

The line bench keeps stopping on a delay it cannot trust. The planted circuit fault is now a
slip that the bench measures: the band step 3 capacitors written as 0.71 fF instead of 7.1 fF
(`tests/faults/band_step_decade.patch`). Band 3 then ends close to band 2, and fmin rises
above 2.5 GHz.

The line bench also stopped when no band held a 400 ps period, before it printed fmin, so a
line that misses 2.5 GHz gave no figure at all. It now checks the clock only at the lock points
that some band holds, prints that no band holds the period, and reports the gap through fmin
or fmax.

## Band fault at tt

The faults of the two-core sign-off of 6f6844c ran 28 CPU-s over their share of 20 CPU-minutes,
and the band-step fault's line bench at ff took 412 CPU-s of it, where two of its band 3 runs
stalled and ran again with gear. A row at tt is cheaper, but the decade slip moves fmin at tt only
to about 2.4 GHz, inside the limit. The band fault now aims at band_overlap_typical (the band
overlap row at tt alone).

A first slip for it took step 2 of the band-select decoder from band0 instead of band1, so bands
1 and 2 traded places. The line bench at tt stopped on "the line does not pass the clock": band 1's
fast end, started at band 1's period of 175 ps with band 2's load, passed no clock, and the bench
gave no figure. The slip kept (`tests/faults/band_step_gate.patch`) draws the gates of band step
2's switches in delay_stage on step3_b. Band 2 then has band 1's delays (172.3 to 288.5 ps at tt),
band 3 starts 59 ps above band 2's end, and the line bench at tt reads a least overlap of -52.9 %
in 255 CPU-s, every band table point measured (8 cores, 23 December 2026).
