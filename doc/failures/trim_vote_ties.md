# Trim vote ties

The closing vote of auto-zero and the refresh first kept the code whose count of ones lay
nearer half of its decisions, and kept the present code on a tie. Two codes that both read
on the same side tie at the full distance (0 and 0 ones of 8), so the vote could not tell
which of them lies nearer the balance.

In the closed-loop cases of the logic bench around the loop model (params_tt, seed 1, with
1.2 mV of hysteresis and 0.7 mV of noise), auto-zero ended at code 75 against a balance at
76, and with the comparator's offset drifted by 3 mV the refreshes held code 75 with 4.5 mV
of offset left. The directed checks (`rtl/check/dll_control_check.sv`, toy loop without
noise) held code 86 against a balance at 87.9 for every refresh.

Fix: the vote keeps the upper code when the ones of both codes together fall short of half of
all their decisions, the lower when they exceed it, and the preferred code on an exact split.
This puts the choice at the midpoint between the codes whichever side they read on. An exact
split in the refresh keeps the present code, so a comparator without noise cannot toggle the
trim. After the fix the same runs end auto-zero at 76 and follow the 3 mV drift to code 78.

With 1.2 mV of hysteresis the same case set still missed once. In the case
`auto_zero_up_0p95_lsb` (seed 1) code 77, which lies 0.05 of a step from balance, read all
ones and code 76 all zeros, so the counts split exactly and the vote kept code 76. The
comparator holds its last decision, so eight decisions at a code near balance are only a few
independent samples.

Fix: the closing vote of auto-zero visits its two codes twice in turn for 16 decisions a code,
so the code near balance is always entered from the far side and its count leans away from a
tie. The refresh already votes over 16 decisions a code. Both auto-zero cases at 0.95 of a step
and the 3 mV drift case now pass with noise seeds 1 to 12 (logic bench, tt case set), at the
cost of 20 more cycles of auto-zero.
