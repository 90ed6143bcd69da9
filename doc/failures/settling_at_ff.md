# Settling run without reversal at ff

At ff (loop bench, mismatch seed 7, band 1, lock at vctrl 0.2916 V, trim code 66 from
auto-zero) the settling run slewed tap 8 from -9.5 ps to +8.5 ps in 39 detector cycles with
every decision 1, so it gave no lock. The same settling netlist at trim code 64, started at
the lock point, dithered about -0.86 ps, and the ten whole-macro cycles at trim code 66
reversed near +2.4 ps. Two trim codes should move the balance by about 1 ps, so the fitted
line and the transistor line disagree at ff by far more than a trim step. These runs used
the detector of this round with the earlier line and buffers, and all figures are from the
schematic.

Not fixed yet. The next run is the settling deck at ff started at the lock point with trim
66, writing both mixer outputs, against the ten-cycle deck's mixer outputs, to find whether
the fitted complement edges (tap8_b duty 0.67 at ff against 0.48 for ref_b) or the 200 ohm
drive sets the offset.
