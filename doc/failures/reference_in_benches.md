# Bias reference in the benches

## What failed

The bias reference is filtered at 1.6 MHz, so a deck that powered it up with the rest of the
macro would need about 1 us before its currents settle. The benches start their power-up runs
with `uic` and a 50 ps supply ramp. Presetting the reference's nodes with `.ic` under `uic` did
not hold them: the BSIM-CMG models' internal nodes (`#di`, `#t`) start at 0 V, take no `.ic`, and
pulled the core's small nodes towards 0 in the first femtoseconds. The core then restarted, and
its recovery moved bias_n through the filter by 1.9 mV, about 5 % of every tail current, decaying over
100 ns (reference alone, tt, schematic). Filtering bias_n itself left the reference stable but
let the tails' gate charge move it: as the line powered up, bias_n rose 1 mV and stayed there.

## Fix

The filter sits on the gate of the output copy `Ncopy`, with its capacitor to vdd, and bias_n is
the low impedance of `Nref`. A power-up run with the reference is started by `spice.run` from an
operating point with every node held: the reference's nodes where an operating point of the
reference alone puts them, and every other node at 0 V or at the deck's own `.ic`, with the
supply on from the start instead of the ramp. In a line deck at tt the reference's filtered gate
then stayed within 10 uV over the run, and bias_n came back within 0.5 ns of the supply step.

Decks that stepped coarsely stalled once they started this way, also with bias_n held by an
ideal source in place of the reference, so the held start and not the reference is their cause.
The bias and transfer decks of the line bench, with a first step of 0.1 ns and a longest of 0.2 to
0.5 ns, now start at 1 ps and step at most 50 ps. Band 0 at vctrl_low at ff, whose trap and gear
runs at 2 ps both stalled at 3.08 ns, now has a third try with trap at 1 ps.
