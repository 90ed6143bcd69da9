v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {fill=false}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=bias_n dir=out}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 80 0 100 0 {}
T {vdd} 0 -36 0 0 0.15 0.15 {hcenter=true}
T {vss} 0 24 0 0 0.15 0.15 {hcenter=true}
T {bias_n} 75 -6 0 1 0.15 0.15 {}
T {@symname} -10 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -60 0 0 0.2 0.2 {}
