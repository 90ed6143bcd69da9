v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {fill=false}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=in_p dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=in_n dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=out_p dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=out_n dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbn dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vbp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=step1_b dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=step2_b dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=step3_b dir=in}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 120 -60 100 -60 {}
L 4 120 -40 100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
T {vdd} 0 -96 0 0 0.15 0.15 {hcenter=true}
T {vss} 0 84 0 0 0.15 0.15 {hcenter=true}
T {in_p} -95 -66 0 0 0.15 0.15 {}
T {in_n} -95 -46 0 0 0.15 0.15 {}
T {out_p} 95 -66 0 1 0.15 0.15 {}
T {out_n} 95 -46 0 1 0.15 0.15 {}
T {vbn} -95 -6 0 0 0.15 0.15 {}
T {vbp} -95 14 0 0 0.15 0.15 {}
T {step1_b} -95 34 0 0 0.15 0.15 {}
T {step2_b} -95 54 0 0 0.15 0.15 {}
T {step3_b} -95 74 0 0 0.15 0.15 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -120 0 0 0.2 0.2 {}
