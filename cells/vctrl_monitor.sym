v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -60 100 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=det_clk dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vctrl dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=vctrl_high dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vctrl_low dir=out}
L 4 0 -80 0 -60 {}
T {vdd} 0 -55 0 0 0.15 0.15 {hcenter=true}
L 4 0 60 0 80 {}
T {vss} 0 45 0 0 0.15 0.15 {hcenter=true}
L 4 -120 -20 -100 -20 {}
T {det_clk} -95 -25 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {vctrl} -95 15 0 0 0.15 0.15 {}
L 4 100 -20 120 -20 {}
T {vctrl_high} 95 -25 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {vctrl_low} 95 15 0 1 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -80 0 0 0.2 0.2 {}
