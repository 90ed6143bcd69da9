# vctrl_monitor start-up and hold latch

The first vctrl_monitor bench started with uic and stopped at the first det_clk edge with a
time step too small on vctrl. It now starts from an operating point, which the monitor alone
reaches. With a 5 ps maximum step the run also stopped later on the same node, so the deck
uses 2 ps.

The first hold latch was a NAND pair straight on the StrongARM outputs. In a ramp of vctrl
at tt the high comparator switched at 0.81 of vdd going up and 0.73 going down, because the
latch loads the two regenerating nodes unequally by state. One equal inverter on each output
and a NOR latch behind them brought both thresholds to the divider shares, 0.760 and 0.420
of vdd, at tt, ss and ff (line bench monitor check, schematic, no mismatch).
