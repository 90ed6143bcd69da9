v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -80 100 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=vctrl dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=vbn dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=vbp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=bias_n dir=in}
B 5 117.5 37.5 122.5 42.5 {name=pump_p dir=out}
B 5 117.5 57.5 122.5 62.5 {name=pump_n dir=out}
L 4 0 -100 0 -80 {}
T {vdd} 0 -75 0 0 0.15 0.15 {hcenter=true}
L 4 0 80 0 100 {}
T {vss} 0 65 0 0 0.15 0.15 {hcenter=true}
L 4 -120 0 -100 0 {}
T {vctrl} -95 -5 0 0 0.15 0.15 {}
L 4 100 -20 120 -20 {}
T {vbn} 95 -25 0 1 0.15 0.15 {}
L 4 100 -40 120 -40 {}
T {vbp} 95 -45 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {bias_n} 95 15 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
T {pump_p} 95 35 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
T {pump_n} 95 55 0 1 0.15 0.15 {}
T {@symname} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
