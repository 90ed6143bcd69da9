# Random jitter over its bar

The model bench's estimate of the random jitter added at tap 8 (`signoff sim
signoff/mackerel_phase.toml model --corner CORNER`, schematic, no mismatch in the kick deck,
detector mismatch seed 7, model noise seed 1) reads 2.263 ps at its worst corner, ss, against
the bar of 0.5 ps. Every part is over its budget at every corner. The stages, the buffer and
vctrl have 0.3 ps together, and the decisions 0.3 ps.

| part           | tt (ps) | ss (ps) | ff (ps) |
|----------------|---------|---------|---------|
| rj_line_ps     | 1.445   | 1.534   | 1.409   |
| rj_buffer_ps   | 0.809   | 1.356   | 0.519   |
| rj_vctrl_ps    | 0.933   | 0.869   | 0.850   |
| rj_decision_ps | 0.568   | 0.416   | 0.745   |
| rj_ps          | 1.984   | 2.263   | 1.879   |

## Causes

The stages dominate. At the tt lock point (band 0, vctrl 0.306 V), a charge kick on stage 4's
output moves tap 8 by up to 1.6e4 s/C, and Gamma stays above half of that for about 60 ps,
most of it ahead of the crossing, because the CML output slews only a few mV a ps and its
load restores a kicked node slowly. `.noise` gives the node 1.4e-23 to 2.7e-23 A²/Hz of white current
noise over that window. Each node adds about 0.34 ps, and the 18 output nodes of the nine
stages add 1.44 ps.

The replica bias gives 51 nV/√Hz referred to vctrl, flat to beyond 1 GHz, with ten stages as
its load. Through the line's 0.43 ps/mV, the loop's high-pass at 6.2 MHz and the transit
average, that is 0.93 ps. The pump's own noise, integrated on the 2.4 pF capacitor, is only
0.015 ps.

The buffer's converter nodes (load_p, load_n, fold and conv) add 0.29 to 0.45 ps each at tt
and 0.39 to 0.84 ps at ss. Their kicks at the falling edge move the next rising edge nearly
as much as kicks at the rising edge, so both edges count.

The decision part is the model's tracking with the detector's 0.23 ps of input noise at tt.
The fine step at this lock point is 0.73 ps, above the 0.3 to 0.5 ps that the plan allows at
tt, and the noiseless dither alone is 0.50 ps. The budget's relation gives 0.32 ps. At ff the
fine step is 1.10 ps and the decision part 0.745 ps.

## Fix

Not fixed yet. The next steps, each to be rerun through the model bench:

1. Filter vbn and vbp with a pole far below 2.5 GHz but well above the loop's bandwidth, so
   the bang-bang dither does not grow. Most of the band would then carry no bias noise.
2. Give each stage more current, with more load capacitance to keep its delay. Gamma falls
   as the current rises and the noise current only as its square root, so the stage's
   variance falls about as the inverse of the current.
3. Speed up the buffer's converter, whose nodes hold charge from one edge to the next.
4. Bring the fine step into its 0.3 to 0.5 ps range at tt, which shrinks the dither.
