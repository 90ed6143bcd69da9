# Tuning runs too short at ss

The loop bench starts its ten transistor cycles at the lock point that its tuning runs find.
At ss (mismatch seed 7, band 0) the ten-cycle run started with tap 8 2.7 ps early and slewed
through all ten cycles with every decision 1, so no static error could be read there.

Two causes were found, both in the tuning runs and both from the schematic.

| cause | effect at ss, band 0, vctrl 0.261 V |
|---|---|
| vbp started from the replica bias without mismatch | vbp 0.330 V against 0.277 V for the macro's own bias |
| 20 clock cycles, read on the last 6 edges | 201.45 ps after 20 cycles, 197.47 ps after 60; the buffers' duty loops settle in about 25 cycles |

Fixed in the loop bench. Every deck now starts vbp where the macro's own replica bias, with
the bench's mismatch draw, settles at that vctrl, and the tuning runs last 40 cycles. The
ten-cycle run starts at the lock point of the tuning runs, which no longer depends on the
settling run's static error.

Later, a run from power-up reads its delay after 28 cycles where its drift check passes (0.01
ps a cycle over the last two), and otherwise goes on from its own end state to 40 cycles in all.
At ss the slow end of band 0 still swings by about 0.5 ps over about eight cycles, so it takes
the 40 cycles there.
