v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=det_clk dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vctrl dir=in}
B 5 117.5 37.5 122.5 42.5 {name=vctrl_high dir=out}
B 5 117.5 57.5 122.5 62.5 {name=vctrl_low dir=out}
L 4 120 0 100 0 {}
T {vdd} 95 -5 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
T {vss} 95 15 0 1 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {det_clk} -95 -5 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {vctrl} -95 15 0 0 0.15 0.15 {}
L 4 120 40 100 40 {}
T {vctrl_high} 95 35 0 1 0.15 0.15 {}
L 4 120 60 100 60 {}
T {vctrl_low} 95 55 0 1 0.15 0.15 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
