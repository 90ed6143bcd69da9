v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {fill=false}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in_p dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=in_n dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=bias_n dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out_p dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=out_n dir=out}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
T {vdd} 0 -56 0 0 0.15 0.15 {hcenter=true}
T {vss} 0 44 0 0 0.15 0.15 {hcenter=true}
T {in_p} -75 -26 0 0 0.15 0.15 {}
T {in_n} -75 -6 0 0 0.15 0.15 {}
T {bias_n} -75 34 0 0 0.15 0.15 {}
T {out_p} 75 -26 0 1 0.15 0.15 {}
T {out_n} 75 -6 0 1 0.15 0.15 {}
T {@symname} 0 14 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
