v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: drawn by tools/draw_schematic.py from cells/source/comparator.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 90 0 0 {name=p4 lab=in_p}
C {ipin.sym} -300 120 0 0 {name=p5 lab=in_n}
C {ipin.sym} -300 150 0 0 {name=p6 lab=trim0}
C {ipin.sym} -300 180 0 0 {name=p7 lab=trim1}
C {ipin.sym} -300 210 0 0 {name=p8 lab=trim2}
C {ipin.sym} -300 240 0 0 {name=p9 lab=trim3}
C {ipin.sym} -300 270 0 0 {name=p10 lab=trim4}
C {ipin.sym} -300 300 0 0 {name=p11 lab=trim5}
C {ipin.sym} -300 330 0 0 {name=p12 lab=trim6}
C {opin.sym} -300 360 0 0 {name=p13 lab=decision}
T {input pair} 0 -70 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {slow enough to integrate for about 40 ps} 40 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 0 0 0 {name=Nin_p model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=int_n}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {6 mV sigma offset} 400 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 0 0 0 {name=Nin_n model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=int_p}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {matches Nin_p} 760 30 0 0 0.2 0.2 {layer=8}
T {trim pair} 0 130 0 0 0.3 0.3 {}
C {nfet.sym} 0 200 0 0 {name=Ntrim_p model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=int_n}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=trim_v}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {its ratio to the input pair sets the step} 40 230 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 200 0 0 {name=Ntrim_n model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 380 170 0 1 {name=l17 lab=int_p}
C {lab_pin.sym} 340 200 0 0 {name=l18 lab=trim_m}
C {lab_pin.sym} 380 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 380 200 0 1 {name=l20 lab=vss}
T {matches Ntrim_p} 400 230 0 0 0.2 0.2 {layer=8}
T {latch} 0 330 0 0 0.3 0.3 {}
C {nfet.sym} 0 400 0 0 {name=Nlatch_p model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=out_p}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=out_n}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=int_p}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {light on the integrating nodes} 40 430 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 400 0 0 {name=Nlatch_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 370 0 1 {name=l25 lab=out_n}
C {lab_pin.sym} 340 400 0 0 {name=l26 lab=out_p}
C {lab_pin.sym} 380 430 0 1 {name=l27 lab=int_n}
C {lab_pin.sym} 380 400 0 1 {name=l28 lab=vss}
C {pfet.sym} 720 400 0 0 {name=Nload_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 740 370 0 1 {name=l29 lab=out_p}
C {lab_pin.sym} 700 400 0 0 {name=l30 lab=out_n}
C {lab_pin.sym} 740 430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=l32 lab=vdd}
T {same strength as Nlatch_p} 760 430 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 1080 400 0 0 {name=Nload_n model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 370 0 1 {name=l33 lab=out_n}
C {lab_pin.sym} 1060 400 0 0 {name=l34 lab=out_p}
C {lab_pin.sym} 1100 430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1100 400 0 1 {name=l36 lab=vdd}
T {precharge} 0 530 0 0 0.3 0.3 {}
C {pfet.sym} 0 600 0 0 {name=Nreset_op model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=out_p}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vdd}
T {recharged well within half a cycle} 40 630 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 600 0 0 {name=Nreset_on model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 570 0 1 {name=l41 lab=out_n}
C {lab_pin.sym} 340 600 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 380 630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 380 600 0 1 {name=l44 lab=vdd}
C {pfet.sym} 720 600 0 0 {name=Nreset_ip model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 570 0 1 {name=l45 lab=int_p}
C {lab_pin.sym} 700 600 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 740 630 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 740 600 0 1 {name=l48 lab=vdd}
C {pfet.sym} 1080 600 0 0 {name=Nreset_in model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 570 0 1 {name=l49 lab=int_n}
C {lab_pin.sym} 1060 600 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 1100 630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1100 600 0 1 {name=l52 lab=vdd}
T {output inverters} 0 730 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=Ninv_set_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l53 lab=set}
C {lab_pin.sym} -20 800 0 0 {name=l54 lab=out_n}
C {lab_pin.sym} 20 830 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l56 lab=vdd}
T {the only load on out_n} 40 830 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 800 0 0 {name=Ninv_set_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 770 0 1 {name=l57 lab=set}
C {lab_pin.sym} 340 800 0 0 {name=l58 lab=out_n}
C {lab_pin.sym} 380 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l60 lab=vss}
C {pfet.sym} 720 800 0 0 {name=Ninv_rst_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 770 0 1 {name=l61 lab=reset}
C {lab_pin.sym} 700 800 0 0 {name=l62 lab=out_p}
C {lab_pin.sym} 740 830 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=l64 lab=vdd}
T {matches Ninv_set_p on out_p} 760 830 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 800 0 0 {name=Ninv_rst_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 770 0 1 {name=l65 lab=reset}
C {lab_pin.sym} 1060 800 0 0 {name=l66 lab=out_p}
C {lab_pin.sym} 1100 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1100 800 0 1 {name=l68 lab=vss}
T {SR latch} 0 930 0 0 0.3 0.3 {}
C {pfet.sym} 0 1000 0 0 {name=Nhold_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l69 lab=hold_m}
C {lab_pin.sym} -20 1000 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 20 1030 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l72 lab=vdd}
C {pfet.sym} 360 1000 0 0 {name=Nhold_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 970 0 1 {name=l73 lab=held}
C {lab_pin.sym} 340 1000 0 0 {name=l74 lab=held_b}
C {lab_pin.sym} 380 1030 0 1 {name=l75 lab=hold_m}
C {lab_pin.sym} 380 1000 0 1 {name=l76 lab=vdd}
C {nfet.sym} 720 1000 0 0 {name=Nhold_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 970 0 1 {name=l77 lab=held}
C {lab_pin.sym} 700 1000 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 740 1030 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 740 1000 0 1 {name=l80 lab=vss}
C {nfet.sym} 1080 1000 0 0 {name=Nhold_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 970 0 1 {name=l81 lab=held}
C {lab_pin.sym} 1060 1000 0 0 {name=l82 lab=held_b}
C {lab_pin.sym} 1100 1030 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1100 1000 0 1 {name=l84 lab=vss}
C {pfet.sym} 0 1200 0 0 {name=Nheld_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l85 lab=held_m}
C {lab_pin.sym} -20 1200 0 0 {name=l86 lab=set}
C {lab_pin.sym} 20 1230 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l88 lab=vdd}
C {pfet.sym} 360 1200 0 0 {name=Nheld_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1170 0 1 {name=l89 lab=held_b}
C {lab_pin.sym} 340 1200 0 0 {name=l90 lab=held}
C {lab_pin.sym} 380 1230 0 1 {name=l91 lab=held_m}
C {lab_pin.sym} 380 1200 0 1 {name=l92 lab=vdd}
C {nfet.sym} 720 1200 0 0 {name=Nheld_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 1170 0 1 {name=l93 lab=held_b}
C {lab_pin.sym} 700 1200 0 0 {name=l94 lab=set}
C {lab_pin.sym} 740 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l96 lab=vss}
C {nfet.sym} 1080 1200 0 0 {name=Nheld_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 1170 0 1 {name=l97 lab=held_b}
C {lab_pin.sym} 1060 1200 0 0 {name=l98 lab=held}
C {lab_pin.sym} 1100 1230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1100 1200 0 1 {name=l100 lab=vss}
T {decision buffer} 0 1330 0 0 0.3 0.3 {}
C {pfet.sym} 0 1400 0 0 {name=Nout_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1370 0 1 {name=l101 lab=decision}
C {lab_pin.sym} -20 1400 0 0 {name=l102 lab=held_b}
C {lab_pin.sym} 20 1430 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l104 lab=vdd}
T {drives the pump and the logic} 40 1430 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 1400 0 0 {name=Nout_n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 380 1370 0 1 {name=l105 lab=decision}
C {lab_pin.sym} 340 1400 0 0 {name=l106 lab=held_b}
C {lab_pin.sym} 380 1430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 380 1400 0 1 {name=l108 lab=vss}
T {gives exactly the mid-scale reference below.} 0 1530 0 0 0.3 0.3 {}
C {resistor.sym} 0 1600 0 0 {name=Rbit0 value="\{100k*res_scale\}"}
C {lab_pin.sym} 0 1570 0 1 {name=l109 lab=trim0}
C {lab_pin.sym} 0 1630 0 1 {name=l110 lab=node0}
T {2R of an R-2R ladder} 40 1630 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 1600 0 0 {name=Rend value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 1570 0 1 {name=l111 lab=node0}
C {lab_pin.sym} 360 1630 0 1 {name=l112 lab=vss}
C {resistor.sym} 720 1600 0 0 {name=Rstep0 value="\{50k*res_scale\}"}
C {lab_pin.sym} 720 1570 0 1 {name=l113 lab=node0}
C {lab_pin.sym} 720 1630 0 1 {name=l114 lab=node1}
T {R of the ladder} 760 1630 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 1080 1600 0 0 {name=Rbit1 value="\{100k*res_scale\}"}
C {lab_pin.sym} 1080 1570 0 1 {name=l115 lab=trim1}
C {lab_pin.sym} 1080 1630 0 1 {name=l116 lab=node1}
C {resistor.sym} 0 1800 0 0 {name=Rstep1 value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 1770 0 1 {name=l117 lab=node1}
C {lab_pin.sym} 0 1830 0 1 {name=l118 lab=node2}
C {resistor.sym} 360 1800 0 0 {name=Rbit2 value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 1770 0 1 {name=l119 lab=trim2}
C {lab_pin.sym} 360 1830 0 1 {name=l120 lab=node2}
C {resistor.sym} 720 1800 0 0 {name=Rstep2 value="\{50k*res_scale\}"}
C {lab_pin.sym} 720 1770 0 1 {name=l121 lab=node2}
C {lab_pin.sym} 720 1830 0 1 {name=l122 lab=node3}
C {resistor.sym} 1080 1800 0 0 {name=Rbit3 value="\{100k*res_scale\}"}
C {lab_pin.sym} 1080 1770 0 1 {name=l123 lab=trim3}
C {lab_pin.sym} 1080 1830 0 1 {name=l124 lab=node3}
C {resistor.sym} 0 2000 0 0 {name=Rstep3 value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 1970 0 1 {name=l125 lab=node3}
C {lab_pin.sym} 0 2030 0 1 {name=l126 lab=node4}
C {resistor.sym} 360 2000 0 0 {name=Rbit4 value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 1970 0 1 {name=l127 lab=trim4}
C {lab_pin.sym} 360 2030 0 1 {name=l128 lab=node4}
C {resistor.sym} 720 2000 0 0 {name=Rstep4 value="\{50k*res_scale\}"}
C {lab_pin.sym} 720 1970 0 1 {name=l129 lab=node4}
C {lab_pin.sym} 720 2030 0 1 {name=l130 lab=node5}
C {resistor.sym} 1080 2000 0 0 {name=Rbit5 value="\{100k*res_scale\}"}
C {lab_pin.sym} 1080 1970 0 1 {name=l131 lab=trim5}
C {lab_pin.sym} 1080 2030 0 1 {name=l132 lab=node5}
C {resistor.sym} 0 2200 0 0 {name=Rstep5 value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 2170 0 1 {name=l133 lab=node5}
C {lab_pin.sym} 0 2230 0 1 {name=l134 lab=node6}
C {resistor.sym} 360 2200 0 0 {name=Rbit6 value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 2170 0 1 {name=l135 lab=trim6}
C {lab_pin.sym} 360 2230 0 1 {name=l136 lab=node6}
T {ladder output, halved toward vdd} 0 2330 0 0 0.3 0.3 {}
C {resistor.sym} 0 2400 0 0 {name=Rscale value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 2370 0 1 {name=l137 lab=node6}
C {lab_pin.sym} 0 2430 0 1 {name=l138 lab=trim_v}
T {halves the ladder swing} 40 2430 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 2400 0 0 {name=Rlift value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 2370 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 360 2430 0 1 {name=l140 lab=trim_v}
T {centres it near the mixer outputs} 400 2430 0 0 0.2 0.2 {layer=8}
T {mid-scale reference with the same source resistance} 0 2530 0 0 0.3 0.3 {}
C {resistor.sym} 0 2600 0 0 {name=Rmid_a value="\{100k*res_scale\}"}
C {lab_pin.sym} 0 2570 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 0 2630 0 1 {name=l142 lab=mid}
C {resistor.sym} 360 2600 0 0 {name=Rmid_b value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 2570 0 1 {name=l143 lab=mid}
C {lab_pin.sym} 360 2630 0 1 {name=l144 lab=vss}
C {resistor.sym} 720 2600 0 0 {name=Rmid_s value="\{50k*res_scale\}"}
C {lab_pin.sym} 720 2570 0 1 {name=l145 lab=mid}
C {lab_pin.sym} 720 2630 0 1 {name=l146 lab=trim_m}
C {resistor.sym} 1080 2600 0 0 {name=Rmid_l value="\{100k*res_scale\}"}
C {lab_pin.sym} 1080 2570 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1080 2630 0 1 {name=l148 lab=trim_m}
C {capacitor.sym} 0 2800 0 0 {name=Cfilter_v value="\{50f*cap_scale\}"}
C {lab_pin.sym} 0 2770 0 1 {name=l149 lab=trim_v}
C {lab_pin.sym} 0 2830 0 1 {name=l150 lab=vss}
T {holds the gate against kickback} 40 2830 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 360 2800 0 0 {name=Cfilter_m value="\{50f*cap_scale\}"}
C {lab_pin.sym} 360 2770 0 1 {name=l151 lab=trim_m}
C {lab_pin.sym} 360 2830 0 1 {name=l152 lab=vss}
T {wire loads} 0 2930 0 0 0.3 0.3 {}
C {capacitor.sym} 0 3000 0 0 {name=Cwire_clk value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2970 0 1 {name=l153 lab=clk}
C {lab_pin.sym} 0 3030 0 1 {name=l154 lab=vss}
C {capacitor.sym} 360 3000 0 0 {name=Cwire_in_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2970 0 1 {name=l155 lab=in_p}
C {lab_pin.sym} 360 3030 0 1 {name=l156 lab=vss}
C {capacitor.sym} 720 3000 0 0 {name=Cwire_in_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2970 0 1 {name=l157 lab=in_n}
C {lab_pin.sym} 720 3030 0 1 {name=l158 lab=vss}
C {capacitor.sym} 1080 3000 0 0 {name=Cwire_trim0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2970 0 1 {name=l159 lab=trim0}
C {lab_pin.sym} 1080 3030 0 1 {name=l160 lab=vss}
C {capacitor.sym} 0 3200 0 0 {name=Cwire_trim1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3170 0 1 {name=l161 lab=trim1}
C {lab_pin.sym} 0 3230 0 1 {name=l162 lab=vss}
C {capacitor.sym} 360 3200 0 0 {name=Cwire_trim2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3170 0 1 {name=l163 lab=trim2}
C {lab_pin.sym} 360 3230 0 1 {name=l164 lab=vss}
C {capacitor.sym} 720 3200 0 0 {name=Cwire_trim3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3170 0 1 {name=l165 lab=trim3}
C {lab_pin.sym} 720 3230 0 1 {name=l166 lab=vss}
C {capacitor.sym} 1080 3200 0 0 {name=Cwire_trim4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3170 0 1 {name=l167 lab=trim4}
C {lab_pin.sym} 1080 3230 0 1 {name=l168 lab=vss}
C {capacitor.sym} 0 3400 0 0 {name=Cwire_trim5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3370 0 1 {name=l169 lab=trim5}
C {lab_pin.sym} 0 3430 0 1 {name=l170 lab=vss}
C {capacitor.sym} 360 3400 0 0 {name=Cwire_trim6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3370 0 1 {name=l171 lab=trim6}
C {lab_pin.sym} 360 3430 0 1 {name=l172 lab=vss}
C {capacitor.sym} 720 3400 0 0 {name=Cwire_decision value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3370 0 1 {name=l173 lab=decision}
C {lab_pin.sym} 720 3430 0 1 {name=l174 lab=vss}
C {capacitor.sym} 1080 3400 0 0 {name=Cwire_tail value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3370 0 1 {name=l175 lab=tail}
C {lab_pin.sym} 1080 3430 0 1 {name=l176 lab=vss}
C {capacitor.sym} 0 3600 0 0 {name=Cwire_int_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3570 0 1 {name=l177 lab=int_n}
C {lab_pin.sym} 0 3630 0 1 {name=l178 lab=vss}
C {capacitor.sym} 360 3600 0 0 {name=Cwire_int_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3570 0 1 {name=l179 lab=int_p}
C {lab_pin.sym} 360 3630 0 1 {name=l180 lab=vss}
C {capacitor.sym} 720 3600 0 0 {name=Cwire_trim_v value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3570 0 1 {name=l181 lab=trim_v}
C {lab_pin.sym} 720 3630 0 1 {name=l182 lab=vss}
C {capacitor.sym} 1080 3600 0 0 {name=Cwire_trim_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3570 0 1 {name=l183 lab=trim_m}
C {lab_pin.sym} 1080 3630 0 1 {name=l184 lab=vss}
C {capacitor.sym} 0 3800 0 0 {name=Cwire_out_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3770 0 1 {name=l185 lab=out_p}
C {lab_pin.sym} 0 3830 0 1 {name=l186 lab=vss}
C {capacitor.sym} 360 3800 0 0 {name=Cwire_out_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3770 0 1 {name=l187 lab=out_n}
C {lab_pin.sym} 360 3830 0 1 {name=l188 lab=vss}
C {capacitor.sym} 720 3800 0 0 {name=Cwire_set value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3770 0 1 {name=l189 lab=set}
C {lab_pin.sym} 720 3830 0 1 {name=l190 lab=vss}
C {capacitor.sym} 1080 3800 0 0 {name=Cwire_reset value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3770 0 1 {name=l191 lab=reset}
C {lab_pin.sym} 1080 3830 0 1 {name=l192 lab=vss}
C {capacitor.sym} 0 4000 0 0 {name=Cwire_hold_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3970 0 1 {name=l193 lab=hold_m}
C {lab_pin.sym} 0 4030 0 1 {name=l194 lab=vss}
C {capacitor.sym} 360 4000 0 0 {name=Cwire_held value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3970 0 1 {name=l195 lab=held}
C {lab_pin.sym} 360 4030 0 1 {name=l196 lab=vss}
C {capacitor.sym} 720 4000 0 0 {name=Cwire_held_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3970 0 1 {name=l197 lab=held_b}
C {lab_pin.sym} 720 4030 0 1 {name=l198 lab=vss}
C {capacitor.sym} 1080 4000 0 0 {name=Cwire_held_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3970 0 1 {name=l199 lab=held_m}
C {lab_pin.sym} 1080 4030 0 1 {name=l200 lab=vss}
C {capacitor.sym} 0 4200 0 0 {name=Cwire_node0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 4170 0 1 {name=l201 lab=node0}
C {lab_pin.sym} 0 4230 0 1 {name=l202 lab=vss}
C {capacitor.sym} 360 4200 0 0 {name=Cwire_node1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 4170 0 1 {name=l203 lab=node1}
C {lab_pin.sym} 360 4230 0 1 {name=l204 lab=vss}
C {capacitor.sym} 720 4200 0 0 {name=Cwire_node2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 4170 0 1 {name=l205 lab=node2}
C {lab_pin.sym} 720 4230 0 1 {name=l206 lab=vss}
C {capacitor.sym} 1080 4200 0 0 {name=Cwire_node3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 4170 0 1 {name=l207 lab=node3}
C {lab_pin.sym} 1080 4230 0 1 {name=l208 lab=vss}
C {capacitor.sym} 0 4400 0 0 {name=Cwire_node4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 4370 0 1 {name=l209 lab=node4}
C {lab_pin.sym} 0 4430 0 1 {name=l210 lab=vss}
C {capacitor.sym} 360 4400 0 0 {name=Cwire_node5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 4370 0 1 {name=l211 lab=node5}
C {lab_pin.sym} 360 4430 0 1 {name=l212 lab=vss}
C {capacitor.sym} 720 4400 0 0 {name=Cwire_node6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 4370 0 1 {name=l213 lab=node6}
C {lab_pin.sym} 720 4430 0 1 {name=l214 lab=vss}
C {capacitor.sym} 1080 4400 0 0 {name=Cwire_mid value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 4370 0 1 {name=l215 lab=mid}
C {lab_pin.sym} 1080 4430 0 1 {name=l216 lab=vss}
