# Tap 8 jitter under supply ripple

## What failed

The ripple bench (`benches/ripple.py`) runs the whole macro on transistors in closed loop at
5 GHz, without mismatch and at trim 64, and puts 10 mV of 50 MHz ripple on the vdd pin
through 0.2 Ω and 20 pH of grid with 200 pF of grid decoupling. The ripple is taken as an
amplitude of 10 mV, 20 mV peak to peak, the usual reading of a sinusoidal ripple. The bench
fits a constant, a linear drift and the ripple's first two harmonics to the rising-edge
error of tap 8 over three ripple periods, and reports the peak-to-peak of the two harmonics.
It reads about three to four times the specification's stretch limit of 1 ps at every
corner. Every figure in this note is from the schematic.

| corner | band, vctrl | dj_pp_ps against the input | against ref | vctrl ripple | CPU |
|---|---|---|---|---|---|
| tt | 1, 0.4468 V | 3.432 ps | 1.993 ps | 2.39 mV | 698 s |
| ss | 0, 0.3850 V | 4.485 ps | 2.684 ps | 1.79 mV | 652 s |
| ff | 2, 0.4653 V | 3.136 ps | 2.012 ps | 3.83 mV | 878 s |

The figures come from the bench as `signoff sim` runs it, and the CPU from a direct run of
the same code at each corner (ff from the sign-off run). The pin carried 10.00 mV of ripple at
every corner. The figure is the jitter against the input clock at the macro's pins, which is
what a lane sampler sees. The column against ref leaves out the receiver, stage 0 and the reference
buffer, which the ripple moves together with tap 8. The vctrl column is the 50 MHz amplitude
of vctrl in the same run.

## Cause

The tap buffers carry most of the supply sensitivity. The bench's `--sensitivity` mode runs
the tuning deck at the lock point twice, with vdd 10 mV low and 10 mV high and vctrl held,
and reads each block's delay from the crossings along the clock path. The table below gives
the change of each delay over that 20 mV step (no mismatch, 20 cycles a run).

| block | tt | ss | ff |
|---|---|---|---|
| receiver | -0.060 ps | +0.001 ps | -0.000 ps |
| stage 0 | +0.067 ps | +0.013 ps | +0.041 ps |
| stages 1 to 8 | -0.191 ps | -0.697 ps | -0.810 ps |
| buffer 0 (ref) | -1.574 ps | -1.589 ps | -1.574 ps |
| buffer 8 (tap 8) | -2.073 ps | -1.961 ps | -1.837 ps |
| input to tap 8 | -2.256 ps | -2.644 ps | -2.606 ps |
| ref to tap 8 | -0.689 ps | -1.069 ps | -1.073 ps |

Each CML-to-CMOS buffer moves by about 0.08 to 0.10 ps a mV, eight times as much as the
whole line at tt and twice as much at ss and ff.
Its diode loads, its mirror converter and the two inverters of its tap chain all run from
vdd, and nothing in the buffer holds their delay against the supply, while the CML stages
hold their swing through the replica bias. Buffer 8 moves 0.26 to 0.50 ps more than buffer 0
over the step, and that difference is what the detector sees. The loop cannot follow 50 MHz
with a tracking bandwidth of a few MHz, so at the lanes the static sensitivity alone gives
2.3 to 2.6 ps peak to peak.

The loop adds to it. The ripple moves tap 8 against ref by 0.7 to 1.1 ps peak to peak,
which is more than the pump's fine step, so the comparator's decisions follow the ripple's
sign. In every ripple period of the tt run the decisions read three ones and three zeros,
locked to the ripple, and vctrl carries 2.4 mV of amplitude at 50 MHz, against 0.31 mV in the
same run without ripple. Through the line's slope at the lock point (0.26, 0.29 and 0.24 ps a mV at
tt, ss and ff, from the last two tuning points) that gives 0.63, 0.52 and 0.92 ps of
amplitude at tap 8, lagging the ripple by 90 to 130°.

The static terms and the loop's part, added with their phases, give 0.97, 1.42 and 1.02 ps
of amplitude against the input, while the runs read 1.71, 2.24 and 1.57 ps. Most of the
difference lies between ref and tap 8 (0.54 ps expected against 1.00 ps read at tt), so the
line or buffer 8 responds more to 50 MHz than to a static step. The replica bias is the
first suspect, because its vbp is compensated to vss and its loop may not carry vbp with
vdd at 50 MHz. A ripple run that records vbp and vbn would show it, and it was not made.

## Limits of the measurement

Three ripple periods hold 18.75 detector cycles, so a bang-bang dither whose period does not
divide 60 ns leaks into the fitted harmonics. The same tt run without ripple (`--ripple 0`)
reads 0.35 ps against the input and 0.27 ps against ref, which is the floor of the figure.
The run uses a 2 ps largest step. On a 10 ns slice at ss the tap 8 edges moved by a constant
0.10 ps against a 1 ps step, varying by 0.015 ps over the slice, and the fit takes a
constant out. A whole tt run at a 1 ps step then read 3.431 ps against the input and 1.976 ps
against ref, against 3.432 and 1.993 ps at 2 ps, for 1135 s of CPU instead of 698 s.

## Still open

The row is a stretch row and no redesign was made. The jitter must fall by more than three
times to meet 1 ps, and the tap buffers carry the largest part. Candidates are a quiet supply
for the ten tap buffers, taken through a local regulator or a filter, or a converter whose
threshold and drive follow a bias that the replica loop holds against vdd. A smaller fine
step would shrink the loop's part in proportion, because the decisions follow the ripple's
sign whatever the step, but it would slow tracking and lock.
