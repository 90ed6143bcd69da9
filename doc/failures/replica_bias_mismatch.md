# Line delay moved by the replica bias's mismatch

The loop bench's tuning deck at tt read band 0 at 149 ps with vctrl at 0.294 V (0.42 of vdd,
5 GHz, mismatch seed 7), where the same deck without mismatch reads 202.5 ps and the line
bench 202.9 ps. With the draw on the replica bias alone the deck reads 146.0 ps, and with it
on the line alone 207.6 ps (schematic, one run each). The bias's mismatch therefore moves the
whole line by about 28 %, and at seed 7 the 5 GHz lock point falls out of band 0 and near the
slow end of band 1.

The draw puts 22.5 mV on one input of the 4-fin swing amplifier (1.8 sigma), which moves the
replica's swing target, and -8.7 mV on the 14-fin tail mirror device `Nbias`, whose offset
reaches every stage tail through `vbn` at moderate inversion. Both act on all ten stages at
once, so a single device's mismatch spends the overlap between bands.

Not fixed yet. The next step is wider devices for the amplifier pair and the tail mirror
(16 and 56 fins, sigma about 6 and 3 mV), then the band table again at tt, ss and ff. Until
then the loop bench searches the whole usable vctrl window (0.36 to 0.82 of vdd) for the
band that holds the lock point, not only the span between the monitor thresholds.
