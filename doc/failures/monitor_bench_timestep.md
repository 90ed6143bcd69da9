# Monitor bench timestep

The first monitor bench stopped with "Timestep too small, trouble with node det_clk" at a
rising edge of det_clk. It failed at tt with a 5 ps maximum step (at 272 ns, and again at
86 ns once the deck started from an operating point) and at ff with a 2 ps maximum step (at
3.2 ns). In that deck det_clk carried only the monitor's own gates behind its 200 ohm source.
Starting from uic or from an operating point made no difference, and the gear method failed
sooner.

Fix: det_clk now carries 5 fF for the comparator, pump and logic that share the net in the
macro. With it, a 30 ns slice at ff runs through, as does the same slice with a 1 ps maximum
step and no added load. The figures are from the draft vctrl_monitor cell on the schematic.

The deck now lets the step grow to 40 ps between det_clk edges, with breakpoints every 4 ps
for 300 ps after each rising edge, where the latches resolve, and 80 ps after each falling edge. A plain
4 ps step still stops at the latch edges, mostly at ff. A run that stops on a too-small step
anyway is run again at the 2 ps step, and its first log is kept. The deck takes about 3 to 4
times fewer time points than at the 2 ps step, and the thresholds move by less than 0.1 uV
(model bench at tt, ss and ff, schematic).
