# Time step stall on vctrl at ff

The model bench at ff stopped in the line curve deck of band 0 with "Timestep too small,
trouble with node vctrl", first 250 ps after vctrl stepped from 0.409 V to 0.459 V. With
100 fF on vctrl the same deck stalled at 1.6 ns, before any step, and the line bench's own
table at ff stalled the same way at 1.96 ns in band 0.

Fix: every line deck integrates with the gear method. Band 0 at ff then read 149.5 and
137.2 ps at 0.309 and 0.359 V in the curve deck (schematic). The 100 fF load on vctrl (0.1 ns
with the 1 kOhm source) stays in every line deck. The loop bench's decks keep the
trapezoidal method.

The gear method reads a 2 ps step 0.3 % long against a 1 ps step (band 0 at tt, 130.15
against 129.84 ps), where trap at 2 ps reads 129.84 ps for about a fifth less CPU. The line
decks now integrate with trap at 2 ps, and a run that stops on a too-small step or a
singular matrix is run again with gear. At tt, ss and ff every deck of the line bench ran
through with trap, and every band-table delay moved by 0.32 % or less (line bench,
schematic, 22 December 2026).
