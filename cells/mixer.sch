v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mixer: drawn by tools/draw_schematic.py from cells/source/mixer.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=in0}
C {ipin.sym} -300 90 0 0 {name=p4 lab=in1}
C {ipin.sym} -300 120 0 0 {name=p5 lab=sel}
C {ipin.sym} -300 150 0 0 {name=p6 lab=td}
C {opin.sym} -300 180 0 0 {name=p7 lab=out}
C {ipin.sym} -300 210 0 0 {name=p8 lab=bias_n}
T {select buffers} 0 -70 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nsel_b_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sel_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {holds the switch gate against its own coupling} 40 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 0 0 0 {name=Nsel_b_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=sel_b}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {holds the switch gate against its own coupling} 400 30 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 720 0 0 0 {name=Nsel_t_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=sel_t}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=sel_b}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {matches Nsel_b_p} 760 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 0 0 0 {name=Nsel_t_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=sel_t}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=sel_b}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {matches Nsel_b_n} 1120 30 0 0 0.2 0.2 {layer=8}
T {load and filter} 0 130 0 0 0.3 0.3 {}
C {resistor.sym} 0 200 0 0 {name=Rload value="\{10k*res_scale\}"}
C {lab_pin.sym} 0 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 0 230 0 1 {name=l18 lab=out}
T {R*C 0.75 ns, 0.54 to 0.99 ns over corners} 40 230 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 360 200 0 0 {name=Cfilter value="\{75f*cap_scale\}"}
C {lab_pin.sym} 360 170 0 1 {name=l19 lab=out}
C {lab_pin.sym} 360 230 0 1 {name=l20 lab=vss}
T {the 10 kOhm, 75 fF source the comparator expects} 400 230 0 0 0.2 0.2 {layer=8}
T {delayed reference} 0 330 0 0 0.3 0.3 {}
C {nfet.sym} 0 400 0 0 {name=Ntd model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=td}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=common}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {a switch, its drop is small beside the tail's headroom} 40 430 0 0 0.2 0.2 {layer=8}
T {leg 0} 0 530 0 0 0.3 0.3 {}
C {nfet.sym} 0 600 0 0 {name=Nsw0 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=common}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=sel_b}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=leg0}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vss}
T {static gate, wide to keep its drop small} 40 630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 600 0 0 {name=Nin0 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 380 570 0 1 {name=l29 lab=leg0}
C {lab_pin.sym} 340 600 0 0 {name=l30 lab=in0}
C {lab_pin.sym} 380 630 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 380 600 0 1 {name=l32 lab=vss}
T {5 mV sigma, 0.14 ps of edge timing} 400 630 0 0 0.2 0.2 {layer=8}
T {leg 1} 0 730 0 0 0.3 0.3 {}
C {nfet.sym} 0 800 0 0 {name=Nsw1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 770 0 1 {name=l33 lab=common}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=sel_t}
C {lab_pin.sym} 20 830 0 1 {name=l35 lab=leg1}
C {lab_pin.sym} 20 800 0 1 {name=l36 lab=vss}
T {matches Nsw0} 40 830 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 800 0 0 {name=Nin1 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 380 770 0 1 {name=l37 lab=leg1}
C {lab_pin.sym} 340 800 0 0 {name=l38 lab=in1}
C {lab_pin.sym} 380 830 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 380 800 0 1 {name=l40 lab=vss}
T {matches Nin0} 400 830 0 0 0.2 0.2 {layer=8}
T {tail} 0 930 0 0 0.3 0.3 {}
C {nfet.sym} 0 1000 0 0 {name=Ntail_a model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 20 970 0 1 {name=l41 lab=tail}
C {lab_pin.sym} -20 1000 0 0 {name=l42 lab=bias_n}
C {lab_pin.sym} 20 1030 0 1 {name=l43 lab=stack}
C {lab_pin.sym} 20 1000 0 1 {name=l44 lab=vss}
T {stacked pair acts as one long device, half the spread} 40 1030 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 1000 0 0 {name=Ntail_b model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 380 970 0 1 {name=l45 lab=stack}
C {lab_pin.sym} 340 1000 0 0 {name=l46 lab=bias_n}
C {lab_pin.sym} 380 1030 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 1000 0 1 {name=l48 lab=vss}
T {matches Ntail_a} 400 1030 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 1130 0 0 0.3 0.3 {}
C {capacitor.sym} 0 1200 0 0 {name=Cwire_in0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1170 0 1 {name=l49 lab=in0}
C {lab_pin.sym} 0 1230 0 1 {name=l50 lab=vss}
C {capacitor.sym} 360 1200 0 0 {name=Cwire_in1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1170 0 1 {name=l51 lab=in1}
C {lab_pin.sym} 360 1230 0 1 {name=l52 lab=vss}
C {capacitor.sym} 720 1200 0 0 {name=Cwire_sel value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1170 0 1 {name=l53 lab=sel}
C {lab_pin.sym} 720 1230 0 1 {name=l54 lab=vss}
C {capacitor.sym} 1080 1200 0 0 {name=Cwire_td value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1170 0 1 {name=l55 lab=td}
C {lab_pin.sym} 1080 1230 0 1 {name=l56 lab=vss}
C {capacitor.sym} 0 1400 0 0 {name=Cwire_out value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1370 0 1 {name=l57 lab=out}
C {lab_pin.sym} 0 1430 0 1 {name=l58 lab=vss}
C {capacitor.sym} 360 1400 0 0 {name=Cwire_bias_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1370 0 1 {name=l59 lab=bias_n}
C {lab_pin.sym} 360 1430 0 1 {name=l60 lab=vss}
C {capacitor.sym} 720 1400 0 0 {name=Cwire_sel_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1370 0 1 {name=l61 lab=sel_b}
C {lab_pin.sym} 720 1430 0 1 {name=l62 lab=vss}
C {capacitor.sym} 1080 1400 0 0 {name=Cwire_sel_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1370 0 1 {name=l63 lab=sel_t}
C {lab_pin.sym} 1080 1430 0 1 {name=l64 lab=vss}
C {capacitor.sym} 0 1600 0 0 {name=Cwire_common value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1570 0 1 {name=l65 lab=common}
C {lab_pin.sym} 0 1630 0 1 {name=l66 lab=vss}
C {capacitor.sym} 360 1600 0 0 {name=Cwire_leg0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1570 0 1 {name=l67 lab=leg0}
C {lab_pin.sym} 360 1630 0 1 {name=l68 lab=vss}
C {capacitor.sym} 720 1600 0 0 {name=Cwire_tail value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1570 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 720 1630 0 1 {name=l70 lab=vss}
C {capacitor.sym} 1080 1600 0 0 {name=Cwire_leg1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1570 0 1 {name=l71 lab=leg1}
C {lab_pin.sym} 1080 1630 0 1 {name=l72 lab=vss}
C {capacitor.sym} 0 1800 0 0 {name=Cwire_stack value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1770 0 1 {name=l73 lab=stack}
C {lab_pin.sym} 0 1830 0 1 {name=l74 lab=vss}
