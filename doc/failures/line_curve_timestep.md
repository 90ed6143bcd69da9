# Time step stall on the line curve at ff

The model bench at ff stopped in the line curve deck of band 0 with "Timestep too small,
trouble with node vctrl", first 250 ps after vctrl stepped from 0.409 V to 0.459 V. With
100 fF on vctrl the same deck at other points stalled at 1.6 ns, before any step.

Fix: the line curve deck, which steps vctrl inside one transient, integrates with the gear
method. Band 0 at ff then read 149.5 and 137.2 ps at 0.309 and 0.359 V (schematic). The other
line decks keep the trapezoidal method, and the 100 fF load on vctrl (0.1 ns with the 1 kOhm
source) stays in every line deck.
