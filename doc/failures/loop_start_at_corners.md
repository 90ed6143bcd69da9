# Loop bench start outside the line's reach at ss

The loop bench starts the settling run with tap 8 10 ps early, so the band that it picks
must reach 190 ps inside the usable vctrl window at 5 GHz. At ss with mismatch seed 7 the
tuning bench reads 192.6 ps in band 0 at the window's fast end (0.5453 V), so no band holds
the start and the bench stops in its block benches with no settling or ten-cycle run. The
figure is from the schematic.

Not fixed yet. The redrawn line and bias, which move band 0 faster at ss, are now merged,
but the loop bench has not yet been rerun at ss with them.
