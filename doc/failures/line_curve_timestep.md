# Time step stall on the line curve at ff

The model bench at ff stopped in the line curve deck of band 0 with "Timestep too small,
trouble with node vctrl" 250 ps after vctrl stepped from 0.409 V to 0.459 V. The deck drove
vctrl through 1 kOhm onto nothing but the tuning device's gate and the wire load.

Fix: 100 fF on vctrl in the line decks, 0.1 ns with the 1 kOhm source, well inside the 1 ns
that each step is given to settle. The same points then ran at ff (126.6 and 116.9 ps at
0.409 and 0.459 V, band 0, schematic).
