v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=det_clk dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=decision dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pump_enable dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=coarse dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vctrl_reset dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=pump_p dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=pump_n dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vctrl dir=inout}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
T {vdd}          -9 -96 0 0 0.15 0.15 {}
T {vss}          -9 84 0 0 0.15 0.15 {}
T {det_clk}     -95 -65 0 0 0.15 0.15 {}
T {decision}    -95 -45 0 0 0.15 0.15 {}
T {pump_enable} -95 -25 0 0 0.15 0.15 {}
T {coarse}      -95 -5 0 0 0.15 0.15 {}
T {vctrl_reset} -95 15 0 0 0.15 0.15 {}
T {pump_p}      -95 35 0 0 0.15 0.15 {}
T {pump_n}      -95 55 0 0 0.15 0.15 {}
T {vctrl}        95 -5 0 1 0.15 0.15 {}
T {@symname}     -5 -45 0 0 0.2 0.2 {}
T {@name}         5 -120 0 0 0.2 0.2 {}
