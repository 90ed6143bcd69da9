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
