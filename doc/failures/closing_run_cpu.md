# Closing run over the CPU budget

The first whole-macro netlist had about 1,100 transistor instances and simulated at about
26 s of CPU a nanosecond with a 2 ps step, so a 105 ns closing run would have taken about
45 minutes against 25. The cost follows the number of instances, not the fin count.

Fix: the cells were redrawn with merged devices: tap_buffer 39 to 15 instances,
offset_delay 10 to 4, charge_pump 61 to 30, tspc_divide2 21 to 13, the band inverters moved
out of the ten stages into band_select, and the comparator's capacitor trim (169
instances) became a resistor ladder and a trim pair.
