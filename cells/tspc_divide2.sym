v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
T {vdd}  -9 -56 0 0 0.15 0.15 {}
T {vss}  -9 44 0 0 0.15 0.15 {}
T {clk} -75 -5 0 0 0.15 0.15 {}
T {out}  75 -5 0 1 0.15 0.15 {}
T {@symname} -32 -35 0 0 0.2 0.2 {}
T {@name}      5 -80 0 0 0.2 0.2 {}
