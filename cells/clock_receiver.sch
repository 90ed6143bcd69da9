v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_receiver: drawn by tools/draw_schematic.py from cells/source/clock_receiver.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 90 0 0 {name=p4 lab=in_n}
C {ipin.sym} -300 120 0 0 {name=p5 lab=bias_n}
C {opin.sym} -300 150 0 0 {name=p6 lab=out_p}
C {opin.sym} -300 180 0 0 {name=p7 lab=out_n}
T {tail} 0 -70 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin=180}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {about 115 uA at tt, 0.18 V across the load} 40 30 0 0 0.2 0.2 {layer=8}
T {input pair} 0 130 0 0 0.3 0.3 {}
C {nfet.sym} 0 200 0 0 {name=Nin_p model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {steers fully at 150 mV a side} 40 230 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 200 0 0 {name=Nin_n model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 380 170 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 340 200 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 380 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 380 200 0 1 {name=l12 lab=vss}
T {matches Nin_p} 400 230 0 0 0.2 0.2 {layer=8}
T {loads} 0 330 0 0 0.3 0.3 {}
C {resistor.sym} 0 400 0 0 {name=Rload_p value="\{1.55k*res_scale\}"}
C {lab_pin.sym} 0 370 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 0 430 0 1 {name=l14 lab=out_p}
T {swing into stage 0 equal to a stage's at 5 GHz} 40 430 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 400 0 0 {name=Rload_n value="\{1.55k*res_scale\}"}
C {lab_pin.sym} 360 370 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 360 430 0 1 {name=l16 lab=out_n}
T {matches Rload_p} 400 430 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 530 0 0 0.3 0.3 {}
C {capacitor.sym} 0 600 0 0 {name=Cwire_in_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 570 0 1 {name=l17 lab=in_p}
C {lab_pin.sym} 0 630 0 1 {name=l18 lab=vss}
C {capacitor.sym} 360 600 0 0 {name=Cwire_in_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 570 0 1 {name=l19 lab=in_n}
C {lab_pin.sym} 360 630 0 1 {name=l20 lab=vss}
C {capacitor.sym} 720 600 0 0 {name=Cwire_bias_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 570 0 1 {name=l21 lab=bias_n}
C {lab_pin.sym} 720 630 0 1 {name=l22 lab=vss}
C {capacitor.sym} 1080 600 0 0 {name=Cwire_out_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 570 0 1 {name=l23 lab=out_p}
C {lab_pin.sym} 1080 630 0 1 {name=l24 lab=vss}
C {capacitor.sym} 0 800 0 0 {name=Cwire_out_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 770 0 1 {name=l25 lab=out_n}
C {lab_pin.sym} 0 830 0 1 {name=l26 lab=vss}
C {capacitor.sym} 360 800 0 0 {name=Cwire_tail value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 770 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 360 830 0 1 {name=l28 lab=vss}
