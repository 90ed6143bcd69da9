# Comparator hysteresis

The first comparator hung its SR latch (two NAND gates) directly on the StrongARM outputs
and resolved within 25 to 35 ps of the clock edge. On the detector bench's ramp deck at tt
without mismatch (trim 64, inputs through 10 kOhm and 75 fF, pump enabled, ±60 mV over 40
cycles each way, 3 mV a decision, schematic) it flipped to 1 at +20.3 mV going up and back
to 0 at -20.3 mV going down, so its hysteresis was 40.6 mV. The gate load of the NAND inputs
follows the stored state, and the outputs regenerated before the input pair had built up
enough difference to override it. At about 2.5 mV/ps that is a dead band of some 16 ps,
which is why the first tt closing run slewed through zero without a reversal.

Fix: each StrongARM output drives one 2-fin inverter, whose load is the same whatever the
latch holds, and a NOR latch sits behind the two inverters. `decision` leaves through its
own inverter, so the pump's switch gates never reach the latch. The tail was cut from 12 to
4 fins and 10 fF was added on each integrating node, so the pair integrates for 36 to 70 ps
before the latch regenerates.

The table gives the ramp case (`benches/detector.py ramp`, no mismatch, trim 64, 0.2 mV a
decision, schematic) after the fix. A negative value means the two thresholds fell within
one step of each other in the reverse order.

| corner | up (mV) | down (mV) | hysteresis (mV) | integration (ps) | slowest decision (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.17 | 0.06 | 0.11 | 52 | 126 | 208 |
| ss | 0.18 | 0.10 | 0.08 | 70 | 177 | 219 |
| ff | 0.11 | 0.18 | -0.07 | 36 | 93 | 206 |

The hysteresis stays within the ramp's resolution at every corner, against a limit of half a
trim step (0.75 mV). The slowest decision comes on the cycle nearest the threshold, so
`decision` is valid well before the logic captures it on the falling edge of det_clk.
