v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 140 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=in_p dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=in_n dir=in}
B 5 117.5 37.5 122.5 42.5 {name=out_p dir=out}
B 5 117.5 57.5 122.5 62.5 {name=out_n dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vbp dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=step1_b dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=step2_b dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=step3_b dir=in}
L 4 120 0 100 0 {}
T {vdd} 95 -5 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
T {vss} 95 15 0 1 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {in_p} -95 -5 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {in_n} -95 15 0 0 0.15 0.15 {}
L 4 120 40 100 40 {}
T {out_p} 95 35 0 1 0.15 0.15 {}
L 4 120 60 100 60 {}
T {out_n} 95 55 0 1 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {vbn} -95 35 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {vbp} -95 55 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {step1_b} -95 75 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {step2_b} -95 95 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
T {step3_b} -95 115 0 0 0.15 0.15 {}
T {@symname} -30 145 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
