# Time step stall on vctrl at ff

The model bench at ff stopped in the line curve deck of band 0 with "Timestep too small,
trouble with node vctrl", first 250 ps after vctrl stepped from 0.409 V to 0.459 V. With
100 fF on vctrl the same deck stalled at 1.6 ns, before any step, and the line bench's own
table at ff stalled the same way at 1.96 ns in band 0.

Fix: every line deck integrates with the gear method. Band 0 at ff then read 149.5 and
137.2 ps at 0.309 and 0.359 V in the curve deck (schematic). The 100 fF load on vctrl (0.1 ns
with the 1 kOhm source) stays in every line deck. The loop bench's decks keep the
trapezoidal method.
