# Auto-zero residual with comparator hysteresis

The logic bench case `auto_zero_up_0p95_lsb` places the comparator's balance 0.95 of a trim
step above code 76, so the closing vote must pick code 77. With the tt case parameters
(1.2 mV of hysteresis, 0.7 mV of noise, noise seed 1) auto-zero ended at code 76 with
1.43 mV left, against the 1.35 mV that half a step and half the hysteresis allow. That is
0.52 ps at the tt slope of 2.75 mV/ps (model, logic bench, tt case set).

The hysteresis holds the comparator on its last decision, so code 77 read all ones after code
78 and code 76 read all zeros. The two counts split exactly, which leaves the vote no
information about where the balance lies between the codes, and it keeps the code of the
search. The case `auto_zero_down_0p95_lsb`, with the balance 0.95 of a step below the same
code, passes. The same case passes with noise seeds 2 to 5, so the miss depends on the draw.
With the hysteresis at half a step (0.75 mV) both cases pass with seed 1, and so they do with
no hysteresis at all.

Fix: the closing vote now visits its two codes twice in turn, 16 decisions a code, so the
code near balance is always entered from the far side (`trim_vote_ties.md`). Both cases at
0.95 of a step pass with noise seeds 1 to 12 (logic bench, tt case set). The redrawn
comparator also reads below 0.1 mV of hysteresis at every corner (`comparator_hysteresis.md`).
