# Line bench bias settling

Every line run started with uic, so vbp began at 0 V and the swing amplifier charged it with
5 uA through the loads' gates and Ccomp. After the 2.5 ns settling time, band 0 at ss and a
204 ps period read 227.0 ps at 0.42 of vdd, against 237.2 ps after 5 ns and 237.1 ps after
8 ns. The error fell to 0.8 % at 0.76 of vdd, where vbp starts nearer its final value.

Fix: each line run first runs the replica bias alone for 40 ns, checks that vbp has settled,
and starts the line with vbp there. Band 0 at ss then reads 236.7 ps at 0.42 of vdd and
178.4 ps at 0.76 of vdd after the same 2.5 ns, so the bench keeps its CPU time. Band tables
taken before this fix read the ss slow ends about 4 % fast.
