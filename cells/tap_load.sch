v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_load: drawn by tools/draw_schematic.py from cells/source/tap_load.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=clock}
T {sampler clock devices} 0 -70 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clock}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clocked tail of one StrongARM sampler} 40 30 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 0 0 0 {name=Nreset_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=clock}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {its two precharge devices} 400 30 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 720 0 0 0 {name=Nreset_n model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=clock}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {other lanes and wiring} 0 130 0 0 0.3 0.3 {}
C {capacitor.sym} 0 200 0 0 {name=Clanes value="\{20f*cap_scale\}"}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=clock}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=vss}
T {wire loads} 0 330 0 0 0.3 0.3 {}
C {capacitor.sym} 0 400 0 0 {name=Cwire_clock value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 370 0 1 {name=l15 lab=clock}
C {lab_pin.sym} 0 430 0 1 {name=l16 lab=vss}
