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
B 5 -102.5 -22.5 -97.5 -17.5 {name=in_p dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=in_n dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=bias_n dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=tap dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=tap_b dir=out}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
T {vdd}     -9 -56 0 0 0.15 0.15 {}
T {vss}     -9 44 0 0 0.15 0.15 {}
T {in_p}   -75 -25 0 0 0.15 0.15 {}
T {in_n}   -75 -5 0 0 0.15 0.15 {}
T {bias_n} -75 35 0 0 0.15 0.15 {}
T {tap}     75 -25 0 1 0.15 0.15 {}
T {tap_b}   75 -5 0 1 0.15 0.15 {}
T {@symname} -27 15 0 0 0.2 0.2 {}
T {@name}      5 -80 0 0 0.2 0.2 {}
