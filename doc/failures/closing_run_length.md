# Closing run too short to judge lock

The full transistor closing run (`make closing`, tt, mismatch seed 7, 40 detector cycles from
tap 8 9.4 ps early, schematic) slewed at 0.37 ps a cycle, first reversed in cycle 28 and then
dithered between +0.39 and +1.40 ps, inside the 2 ps window. Its third reversal came in cycle
33, so the 40 cycles ended before ten more were held and the lock rule gave no lock_ns. The
run gave a static error of +0.89 ps over its whole dither cycles, a tracking bandwidth of
3.16 MHz, 0.68 % duty error and 4.86 mW, against 3.13 MHz, 0.95 ps, 0.68 % and 4.83 mW from the
two-run form at the same corner. It took 2604 s of CPU for the whole macro, and 2110 s more for
its block benches.

The run length was set before the fine step fell from 0.50 to 0.29 ps with the present replica
bias and pump. The closing run now lasts 50 cycles. It has not been run again.
