# Monitor bench timestep

The first monitor bench stopped with "Timestep too small, trouble with node det_clk" at a
rising edge of det_clk. It failed at tt with a 5 ps maximum step (at 272 ns, and again at
86 ns once the deck started from an operating point) and at ff with a 2 ps maximum step (at
3.2 ns). In that deck det_clk carried only the monitor's own gates behind its 200 ohm source.
Starting from uic or from an operating point made no difference, and the gear method failed
sooner.

Fix: det_clk now carries 5 fF for the comparator, pump and logic that share the net in the
macro. With it, a 30 ns slice at ff runs through, as does the same slice with a 1 ps maximum
step and no added load. The bench keeps the 2 ps maximum step, about 75 s of CPU a corner.
The figures are from the draft vctrl_monitor cell on the schematic.
