# 2.5 GHz inside band 3's guard at ff

After the tap buffer and the pump model changed, the model bench's fit at ff put band 3 at
399.2 ps at the vctrl_low threshold, so the 2.5 GHz lock point lay 2.6 mV inside band 3's
guard. The logic took `vctrl_low` held in band 3 for eight cycles as an input too slow for
every band, set `no_lock` and retried, and the model locked from reset only after 10.2 µs at
2.5 GHz (the fitted ff set of `make params`, noise seed 1).

The plan's band table gives band 3 420 ps at the threshold, so that 2.5 GHz never lies in the
guard. The line bench reads 402.6 ps there at ff, which misses that budget. Moving band 3 alone
would close the band 2 to 3 overlap at ss, so the band table stays as it is for now.

The logic now ends band 3 as it ends band 0. `band_end_votes` of a window's decisions must ask
for more delay while `vctrl_low` is set before the input counts as too slow, so a lock point
inside band 3's guard locks and stays. The too-slow case of the logic bench now takes its input
15 % beyond band 3's reach with vctrl at 0 V, as the too-fast case takes band 0's reach at the
reset level, and the new case guard_last_band holds a lock inside band 3's guard. With the
fitted ff set the model locks at 2.5 GHz in 1.76 µs.
