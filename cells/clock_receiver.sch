v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_receiver    CML input amplifier that squares the clock} -240 -440 0 0 0.4 0.4 {}
C {iopin.sym} -240 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -240 0 0 0 {name=p3 lab=in_p}
C {ipin.sym} -240 -60 0 0 {name=p4 lab=in_n}
C {ipin.sym} -240 120 0 0 {name=p5 lab=bias_n}
C {opin.sym} 680 -100 0 0 {name=p6 lab=out_p}
C {opin.sym} 680 -140 0 0 {name=p7 lab=out_n}
N -240 -280 340 -280 {lab=vdd}
N -240 200 180 200 {lab=vss}
T {loads} 140 -340 0 0 0.3 0.3 {}
C {resistor.sym} 20 -200 0 0 {name=Rload_n value="\{1.55k*res_scale\}"}
T {matches Rload_p} 120 -220 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 340 -200 0 0 {name=Rload_p value="\{1.55k*res_scale\}"}
T {swing into stage 0 equal to a stage's at 5 GHz} 440 -220 0 0 0.2 0.2 {layer=8}
N 20 -280 20 -230 {lab=vdd}
N 340 -280 340 -230 {lab=vdd}
N 20 -170 20 -30 {lab=out_n}
N 340 -170 340 -30 {lab=out_p}
N 20 -140 680 -140 {lab=out_n}
N 340 -100 680 -100 {lab=out_p}
T {input pair} 120 -110 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nin_p model=nmos_slvt l=20n nfin=40}
T {steers fully at 150 mV a side} 140 -20 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 320 0 0 0 {name=Nin_n model=nmos_slvt l=20n nfin=40}
T {matches Nin_p} 460 -20 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l2 lab=vss}
N -240 0 -20 0 {lab=in_p}
N -240 -60 300 -60 {lab=in_n}
N 300 -60 300 0 {lab=in_n}
N 20 30 340 30 {lab=tail}
C {lab_wire.sym} 100 30 0 0 {name=l3 lab=tail}
T {tail} 40 60 0 0 0.3 0.3 {}
C {nfet.sym} 160 120 0 0 {name=Ntail model=nmos_lvt l=20n nfin=180}
T {about 115 uA at tt, 0.18 V across the load} 310 100 0 0 0.2 0.2 {layer=8}
N 180 30 180 90 {lab=tail}
N 180 120 180 150 {lab=vss}
N 180 150 180 200 {lab=vss}
N -240 120 140 120 {lab=bias_n}
