v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 180 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=clk dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=in_p dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=in_n dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=trim0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=trim1 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=trim2 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=trim3 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=trim4 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=trim5 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=trim6 dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=decision dir=out}
L 4 0 -120 0 -100 {}
T {vdd} 0 -95 0 0 0.15 0.15 {hcenter=true}
L 4 0 180 0 200 {}
T {vss} 0 160 0 0 0.15 0.15 {hcenter=true}
L 4 -120 0 -100 0 {}
T {clk} -95 -5 0 0 0.15 0.15 {}
L 4 -120 -60 -100 -60 {}
T {in_p} -95 -65 0 0 0.15 0.15 {}
L 4 -120 -40 -100 -40 {}
T {in_n} -95 -45 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {trim0} -95 35 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {trim1} -95 55 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {trim2} -95 75 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {trim3} -95 95 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
T {trim4} -95 115 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
T {trim5} -95 135 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
T {trim6} -95 155 0 0 0.15 0.15 {}
L 4 100 -40 120 -40 {}
T {decision} 95 -45 0 1 0.15 0.15 {}
T {@symname} 0 30 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -120 0 0 0.2 0.2 {}
