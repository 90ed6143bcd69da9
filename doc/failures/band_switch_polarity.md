# Band capacitors that did not switch in

The band capacitors were first switched by NMOS devices with their gates at vdd. Their
sources sit at the CML levels, 0.45 to 0.70 V, so the gate drive was 0 to 0.25 V and the
capacitors hung off the output through several kilohms. The bands stepped by far less than
designed.

Fix: PMOS switches with their gates pulled to vss, which see 0.45 to 0.70 V of drive, driven
by one shared band_select cell so that each stage carries no inverters of its own.
