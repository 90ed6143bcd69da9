# Line delay moved by the replica bias's mismatch

## What failed

The loop bench's tuning deck at tt read band 0 at 149 ps with vctrl at 0.294 V (0.42 of vdd,
5 GHz, mismatch seed 7), where the same deck without mismatch reads 202.5 ps and the line
bench 202.9 ps. With the draw on the replica bias alone the deck read 146.0 ps, and with it
on the line alone 207.6 ps (schematic, one run each). The bias's mismatch therefore moved the
whole line by about 28 %, and at seed 7 the 5 GHz lock point fell out of band 0 and near the
slow end of band 1. The model bench, which has no mismatch, predicts the other band, so the
model and the transistor loop disagreed.

## Cause

Every mirror and tail that sets vbn or vbp runs in weak inversion, with gm/I between 18 and
30 per volt at tt (Nmirror 18, Nbias and Nrep_tail 21, Nref and Nfix 30). A threshold offset
of 1 mV therefore moves a current by 2 to 3 %, and at constant swing the line delay follows
the stage tail current. The offset acts on all ten stages at once, so a single device spends
the overlap between bands.

The table below gives the delay shift of a one-sigma offset on one device at a time. Each
offset was applied to the bias alone in an operating point at tt with vctrl at 0.66 of vdd,
and the shifts of vbn and vbp were carried to the delay through the line's own sensitivity
there. That sensitivity is 2.10 ps/mV on vbn and 1.42 ps/mV on vbp, from the line bench's deck
in band 1 at tt with a 200 ps period and 5 mV forced on each node, against 196.4 ps without
mismatch (schematic). Devices that move the delay by less than 0.2 % are left out.

| device | fins before | shift before | fins now | shift now |
|---|---|---|---|---|
| Nrep_tail | 18 | -9.3 % | 72 | -4.6 % |
| Nbias | 14 | +7.4 % | 56 | +3.8 % |
| Nrep_load | 6 | +7.2 % | 24 | +3.6 % |
| Nrep_xtail | 9 | -6.7 % | 36 | -3.3 % |
| Nmirror | 16 | -6.6 % | 64 | -3.2 % |
| Nref | 20 | +6.6 % | 80 | +3.4 % |
| Nsum_load | 16 | +5.7 % | 64 | +2.9 % |
| Nfix | 16 | -4.1 % | 64 | -2.0 % |
| Namp_b | 4 | -2.9 % | 16 | -1.4 % |
| Nsteer | 48 | -2.8 % | 192 | -1.4 % |
| Namp_a | 4 | +2.6 % | 16 | +1.3 % |
| Namp_load | 4 | -2.4 % | 16 | -1.2 % |
| Namp_out | 4 | +2.3 % | 16 | +1.2 % |
| Ntune_a | 8 | -1.1 % | 32 | -0.6 % |
| Ntune_b | 8 | +0.9 % | 32 | +0.5 % |
| root sum of squares | | 20.3 % | | 10.1 % |

The swing amplifier is not the main term. The replica's own tails and load set the replica
current against the stages' and dominate, followed by the tail mirror chain.

## Fix

Every device in the table is now four times its earlier size at the same current density
(Rref 10 kOhm, Rdeg_a and Rdeg_b 1.25 kOhm, Namp_tail 40 fins), and Ccomp is 100 fF. The
replica now copies two stages rather than half of one. Every node keeps its voltage, and the
operating point at tt and 0.66 of vdd matches the earlier one to 0.01 mV. The bias draws
602 uA at tt and 0.66 of vdd instead of 170 uA. With the detector's 93 uA and the pump's and
monitor's 10 uA at 5 GHz (one 12.8 ns transient at tt), the three blocks take 0.494 mW
against their 0.5 mW allocation.

## Runs

The spread was read from the line bench's deck at vctrl 0.66 of vdd in band 1 at tt, with a
200 ps period, where the line reads 196.4 ps without mismatch. The draw was on the replica
bias alone, under the instance name of the macro (`xdut.xbias`), so that seed 7 is the loop
bench's draw. Each run took 35 to 67 s of CPU (schematic). The same seeds with Ccomp at
200 fF read within 0.3 ps of the figures below.

| seed | before (ps) | now (ps) |
|---|---|---|
| none | 196.4 | 196.2 |
| 1 | 235.3 | 211.7 |
| 2 | 168.4 | 181.1 |
| 3 | 182.1 | 189.0 |
| 4 | 244.5 | 215.9 |
| 5 | 219.2 | 206.8 |
| 6 | 217.5 | 205.9 |
| 7 | 151.9 | 171.5 |
| 8 | 154.0 | 171.4 |
| 9 | 197.6 | 197.0 |
| 10 | 160.2 | 176.8 |
| mean of seeds | 193.1 | 192.7 |
| sigma of seeds | 34.6 (17.6 %) | 17.0 (8.6 %) |

The swing loop was checked with a step of vctrl between 0.56 and 0.66 of vdd in the same
deck, band 1, no mismatch, with vbp and vbn averaged over one clock period. The table gives
the settling to 2 % of the step and the larger overshoot of the two directions.

| corner | bias | vbp settling | vbp overshoot | vbn settling | vbn overshoot |
|---|---|---|---|---|---|
| tt | before | 1.1 to 1.7 ns | 0 % | 1.5 to 1.7 ns | 1.8 % |
| tt | now | 0.58 ns | 0.1 % | 0.40 to 0.43 ns | 1.9 % |
| ss | before | 2.4 to 2.9 ns | 1.7 % | ripple | ripple |
| ss | now | ripple | 5.0 % | ripple | ripple |
| ff | now | 0.48 to 0.51 ns | 0.1 % | 0.45 to 0.52 ns | 0.1 % |

At ss the line in band 1 runs near 300 ps against the 200 ps clock, and vbn and vbp carry a
ripple of about 1 mV peak to peak from the stages with either bias, which is more than 2 % of
the step. There vbp comes within 1 mV of its final value about 1 ns after the step, against
2 ns before, and does not ring. Ccomp was first scaled to 200 fF with the amplifier's gm, but
the line bench's deck of band 3 at ff then stopped with "Timestep too small" on vctrl at
5.64 ns. It stopped at the same time with the tuning device split in four or behind a
1 kOhm gate resistor. The same deck ran with 50 and 100 fF and with the earlier bias, so
Ccomp is 100 fF.

At ss the stage tail current still rises from 122.5 uA at 0.80 of vdd to 124.8 uA at 0.82
and 126.9 uA at 0.84 (operating point, bias and one stage), exactly as before.

The line bench (`signoff sim signoff/mackerel_phase.toml line`, schematic, no mismatch) passes
at every corner with the present bias, and its band table and starting periods need no
change. At ff, fmin lies 0.7 % inside its limit, as it did with the earlier bias.

| corner | fmin (GHz) | fmax (GHz) | least overlap | band 0 (ps) | band 3 (ps) | ngspice CPU |
|---|---|---|---|---|---|---|
| tt | 1.7504 | 7.700 | 35.67 % | 129.9 to 204.2 | 347.3 to 571.3 | 768 s |
| ss | 1.4165 | 5.876 | 20.48 % | 170.2 to 248.0 | 458.3 to 706.0 | 554 s |
| ff | 2.4825 | 10.589 | 40.18 % | 94.4 to 150.9 | 242.3 to 402.8 | 696 s |

The same bench printed a least stage 8 swing of 1.49 times the full-steering voltage at ss
and 1.58 times at ff, and 1.82 times at tt in a run with Ccomp at 200 fF, against the 2.5
times of the plan. That check only prints, and the swing does not depend on these sizes,
since every bias voltage is unchanged.

The pump currents come from bias_n, which keeps its voltage, so the pump bench reads the
same steps as before (for example 1.94 mV up and 1.67 mV down at 0.313 V at tt). The fine
step at the lock point without mismatch is the pump bench's step at that vctrl times the
line's slope there, from two line decks at the corner.

| corner | band | lock vctrl | slope | fine up, down | fine step | plan |
|---|---|---|---|---|---|---|
| tt | 1 | 0.447 V | 0.246 ps/mV | 1.79, 1.85 mV | 0.447 ps | 0.3 to 0.5 ps |
| ss | 0 | 0.385 V | 0.269 ps/mV | 1.48, 1.36 mV | 0.382 ps | 0.18 ps or more |
| ff | 1 | 0.325 V | 0.316 ps/mV | 2.83, 2.52 mV | 0.844 ps | |

Each pump bench run took about 3.5 minutes of CPU (`benches/pump.py --corner`, schematic).
The runs with the present bias read the same steps to 1 uV at each corner as the runs with
Ccomp at 200 fF. The coarse step is 7.8, 7.7 and 8.0 times the fine step at the three lock
points.

## Still open

The spread is 8.6 % a sigma at tt against the 3 % aimed at. Because the sigma falls only as
the square root of the area, 3 % by sizing alone needs eight to eleven times the present
devices and currents, which the power allocation does not allow. A smaller spread needs a
bias in which these offsets do not set the stage current directly. No such bias has been
designed or reviewed yet. Until then the loop bench searches the whole usable vctrl window
(0.36 to 0.82 of vdd) for the band that holds the lock point, not only the span between the
monitor thresholds.
