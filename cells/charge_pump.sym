v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 140 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=det_clk dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=decision dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=pump_enable dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=coarse dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=vctrl_reset dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=pump_p dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=pump_n dir=in}
B 5 117.5 37.5 122.5 42.5 {name=vctrl dir=inout}
L 4 120 0 100 0 {}
T {vdd} 95 -5 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
T {vss} 95 15 0 1 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {det_clk} -95 -5 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {decision} -95 15 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {pump_enable} -95 35 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {coarse} -95 55 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {vctrl_reset} -95 75 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {pump_p} -95 95 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
T {pump_n} -95 115 0 0 0.15 0.15 {}
L 4 120 40 100 40 {}
T {vctrl} 95 35 0 1 0.15 0.15 {}
T {@symname} -30 145 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
