# Bias reference start-up

The bias reference is a beta multiplier whose amplifier holds `ratio` at the level of `diode`,
so its current ignores the supply, with a start-up that pulls `gate_p` down while `diode` is low.
Two drafts of the cell failed on the way to the drawn one. The figures are from the reference
alone with its mirror and the gate load of the macro's bias_n blocks (schematic, tt, ss and ff,
a 1 ns supply ramp).

## Start node stalled the solver

The first start-up pulled its sense node up through a stack of four one-fin rvt PMOS with their
gates on vss. Every power-up with a supply ramp between 0.1 and 1 ns stopped with "timestep too
small" on a node of the stack at 0.37 to 0.46 V of supply, with trap or gear and at a first step
of 0.1 ps. With 2 fF on each stack node it ran, so the stack's three nodes of 0.15 fF were the
cause.

Fix: the pull-up is one resistor, `Rstart` (100 kOhm, 7 uA at tt). The start node holds under
60 mV once `diode` is up at every corner. The bench's power-up runs step at most 0.2 ns, because
at 1 ns the solver still stalled where the start node falls, at ff and at ss -40 °C, for 6 of 26
draws.

## The core crept up for microseconds

With the amplifier's tail at 8 fins, a fortieth of the core's current, the amplifier slewed
`gate_p` with about 0.1 uA while the core was still low, and the mirrored current came within 1 %
of its settled value 2.9 us after the ramp at tt and 3.0 us at ss. The 1.6 MHz filter alone
settles in about 0.5 us.

Fix: the tail is 128 fins (19 uA), the pair 64 fins and the load 16, and the start device `Nstart`
two lvt fins. The current now settles in 0.63, 0.78 and 0.47 us at tt, ss and ff, and 0.95 us at
ss -40 °C, about the filter's own settling plus 0.15 to 0.3 us for the core.
