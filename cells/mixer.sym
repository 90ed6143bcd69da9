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
B 5 -102.5 -42.5 -97.5 -37.5 {name=in0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=sel dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=td dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=bias_n dir=in}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
T {vdd}     -9 -56 0 0 0.15 0.15 {}
T {vss}     -9 44 0 0 0.15 0.15 {}
T {in0}    -75 -45 0 0 0.15 0.15 {}
T {in1}    -75 -25 0 0 0.15 0.15 {}
T {sel}    -75 -5 0 0 0.15 0.15 {}
T {td}     -75 15 0 0 0.15 0.15 {}
T {bias_n} -75 35 0 0 0.15 0.15 {}
T {out}     75 -5 0 1 0.15 0.15 {}
T {@symname} -25 -20 0 0 0.25 0.25 {}
T {@name}      5 -80 0 0 0.2 0.2 {}
