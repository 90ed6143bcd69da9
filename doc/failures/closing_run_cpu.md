# Closing run over the CPU budget

The first whole-macro netlist had about 1,100 transistor instances and simulated at about
26 s of CPU a nanosecond with a 2 ps step, so a 105 ns closing run would have taken about
45 minutes against 25. The cost follows the number of instances, not the fin count.

Fix: the cells were redrawn with merged devices: tap_buffer 39 to 15 instances,
offset_delay 10 to 4, charge_pump 61 to 30, tspc_divide2 21 to 13, the band inverters moved
out of the ten stages into band_select, and the comparator's capacitor trim (169
instances) became a resistor ladder and a trim pair.

The closing run of 131 ns still cost about 42 minutes at tt, so the loop bench now uses the
two-run form at every corner and keeps the whole run as `make closing`. One pass at tt with
mismatch seed 7 took 1380 s of CPU, split as in the table below.

| run | CPU at tt (s) |
|---|---|
| tuning, 7 points | 152 |
| pump steps at the lock point | 7 |
| trim search, 8 codes | 523 |
| settling run, 58 detector cycles | 199 |
| settling run at trim 64 | 168 |
| ten whole-macro cycles | 331 |

Slices of 10 ns at ss, taken with the earlier comparator, took 8.0 s for the settling deck,
82.5 s for the whole macro, 19.3 s for the trim deck and 22.7 s for one tuning point (3.6
ns). The trim search is the largest share, because each code is its own deck of 32 ns with
the receiver, two stages and two buffers in front of the detector.
