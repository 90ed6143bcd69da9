v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_delay: drawn by tools/draw_schematic.py from cells/source/offset_delay.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=in}
C {opin.sym} -300 90 0 0 {name=p4 lab=out}
T {input inverter} 0 -70 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nin_pu model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {same input as the dummy on tap8_b} 40 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 0 0 0 {name=Nin_pd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {matches Nin_pu} 400 30 0 0 0.2 0.2 {layer=8}
T {rc delay} 0 130 0 0 0.3 0.3 {}
C {resistor.sym} 0 200 0 0 {name=Rdelay value="\{37k*res_scale\}"}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=in_b}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=slow}
T {into the output gate only, trims TD to 35 ps at tt} 40 230 0 0 0.2 0.2 {layer=8}
T {mixer gate driver} 0 330 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=Nout_pu model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l12 lab=slow}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l14 lab=vdd}
T {its gate is the delay capacitor, so TD does not follow cap_scale} 40 430 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 400 0 0 {name=Nout_pd model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 380 370 0 1 {name=l15 lab=out}
C {lab_pin.sym} 340 400 0 0 {name=l16 lab=slow}
C {lab_pin.sym} 380 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l18 lab=vss}
T {balances the rising and falling TD} 400 430 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 530 0 0 0.3 0.3 {}
C {capacitor.sym} 0 600 0 0 {name=Cwire_in value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 570 0 1 {name=l19 lab=in}
C {lab_pin.sym} 0 630 0 1 {name=l20 lab=vss}
C {capacitor.sym} 360 600 0 0 {name=Cwire_out value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 570 0 1 {name=l21 lab=out}
C {lab_pin.sym} 360 630 0 1 {name=l22 lab=vss}
C {capacitor.sym} 720 600 0 0 {name=Cwire_in_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 570 0 1 {name=l23 lab=in_b}
C {lab_pin.sym} 720 630 0 1 {name=l24 lab=vss}
C {capacitor.sym} 1080 600 0 0 {name=Cwire_slow value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 570 0 1 {name=l25 lab=slow}
C {lab_pin.sym} 1080 630 0 1 {name=l26 lab=vss}
