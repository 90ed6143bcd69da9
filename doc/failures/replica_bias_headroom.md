# Replica bias headroom at ss

At ss the stage tail current rose only 1.71 times from vctrl = 0.36 to 0.82 of vdd, against
1.83 at tt, and the fast end of every band was 1.32 to 1.38 times its tt delay. A slow DC
ramp of vctrl on the replica bias with one stage showed two limits. The swing amplifier's
slvt input pair held its tail node at 0.24 V, so vbp could not fall below 0.28 V and the
replica output sank to 0.393 V against a 0.428 V reference. The stage swing therefore grew
by 15 % at the fast end. The lvt summing diode also held the sum node at 0.41 V, which left
the tuning device with about 0.11 V across it.

Fix: rvt inputs on the swing amplifier (tail node near 0.14 V), slvt devices for the summing
diode and its mirror, a tuning centre of its own at 0.59 of vdd, 8-fin tuning devices, and
Nsteer at three times Nfix. In the same DC ramp (schematic) the tail current from 0.36 to
0.82 of vdd now rises 2.16 times at tt, 1.96 times at ss and 2.26 times at ff, and at ss it
still climbs by 7.4 uA from 0.77 to 0.84 of vdd. The line bench at ss (schematic, no
mismatch) reads band 0 at 172.2 ps at the vctrl_high threshold, where it read 214 ps at
0.82 of vdd before.

The replica output still sits 30 mV under its reference at 0.82 of vdd and ss (12 mV at
tt), because vbp reaches 0.21 V and the amplifier's output device nears triode. The fast
end at ss therefore swings about 15 % more than the slow end. Not fixed yet. Wider stage
loads would lift vbp but shrink the band spans at ss (line_span_at_ss.md).

The swing reference also moved from 0.357 to 0.3 of vdd. That raised the band 0 span at ss
from 1.45 to 1.52 between the window ends, because the loads stay nearer triode.
