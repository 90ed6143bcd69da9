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
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {sets the evaluation current} 40 30 0 0 0.2 0.2 {layer=8}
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
T {SR latch} 0 730 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=Nset_a model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l53 lab=decision}
C {lab_pin.sym} -20 800 0 0 {name=l54 lab=out_n}
C {lab_pin.sym} 20 830 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l56 lab=vdd}
T {drives the pump and the port} 40 830 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 800 0 0 {name=Nset_b model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 770 0 1 {name=l57 lab=decision}
C {lab_pin.sym} 340 800 0 0 {name=l58 lab=held}
C {lab_pin.sym} 380 830 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 380 800 0 1 {name=l60 lab=vdd}
C {nfet.sym} 720 800 0 0 {name=Nset_c model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 770 0 1 {name=l61 lab=decision}
C {lab_pin.sym} 700 800 0 0 {name=l62 lab=out_n}
C {lab_pin.sym} 740 830 0 1 {name=l63 lab=set_s}
C {lab_pin.sym} 740 800 0 1 {name=l64 lab=vss}
C {nfet.sym} 1080 800 0 0 {name=Nset_d model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 770 0 1 {name=l65 lab=set_s}
C {lab_pin.sym} 1060 800 0 0 {name=l66 lab=held}
C {lab_pin.sym} 1100 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1100 800 0 1 {name=l68 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=Nhold_a model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l69 lab=held}
C {lab_pin.sym} -20 1000 0 0 {name=l70 lab=out_p}
C {lab_pin.sym} 20 1030 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l72 lab=vdd}
C {pfet.sym} 360 1000 0 0 {name=Nhold_b model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 970 0 1 {name=l73 lab=held}
C {lab_pin.sym} 340 1000 0 0 {name=l74 lab=decision}
C {lab_pin.sym} 380 1030 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 380 1000 0 1 {name=l76 lab=vdd}
C {nfet.sym} 720 1000 0 0 {name=Nhold_c model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 970 0 1 {name=l77 lab=held}
C {lab_pin.sym} 700 1000 0 0 {name=l78 lab=out_p}
C {lab_pin.sym} 740 1030 0 1 {name=l79 lab=hold_s}
C {lab_pin.sym} 740 1000 0 1 {name=l80 lab=vss}
C {nfet.sym} 1080 1000 0 0 {name=Nhold_d model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 970 0 1 {name=l81 lab=hold_s}
C {lab_pin.sym} 1060 1000 0 0 {name=l82 lab=decision}
C {lab_pin.sym} 1100 1030 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1100 1000 0 1 {name=l84 lab=vss}
T {gives exactly the mid-scale reference below.} 0 1130 0 0 0.3 0.3 {}
C {resistor.sym} 0 1200 0 0 {name=Rbit0 value="\{100k*res_scale\}"}
C {lab_pin.sym} 0 1170 0 1 {name=l85 lab=trim0}
C {lab_pin.sym} 0 1230 0 1 {name=l86 lab=node0}
T {2R of an R-2R ladder} 40 1230 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 1200 0 0 {name=Rend value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 1170 0 1 {name=l87 lab=node0}
C {lab_pin.sym} 360 1230 0 1 {name=l88 lab=vss}
C {resistor.sym} 720 1200 0 0 {name=Rstep0 value="\{50k*res_scale\}"}
C {lab_pin.sym} 720 1170 0 1 {name=l89 lab=node0}
C {lab_pin.sym} 720 1230 0 1 {name=l90 lab=node1}
T {R of the ladder} 760 1230 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 1080 1200 0 0 {name=Rbit1 value="\{100k*res_scale\}"}
C {lab_pin.sym} 1080 1170 0 1 {name=l91 lab=trim1}
C {lab_pin.sym} 1080 1230 0 1 {name=l92 lab=node1}
C {resistor.sym} 0 1400 0 0 {name=Rstep1 value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 1370 0 1 {name=l93 lab=node1}
C {lab_pin.sym} 0 1430 0 1 {name=l94 lab=node2}
C {resistor.sym} 360 1400 0 0 {name=Rbit2 value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 1370 0 1 {name=l95 lab=trim2}
C {lab_pin.sym} 360 1430 0 1 {name=l96 lab=node2}
C {resistor.sym} 720 1400 0 0 {name=Rstep2 value="\{50k*res_scale\}"}
C {lab_pin.sym} 720 1370 0 1 {name=l97 lab=node2}
C {lab_pin.sym} 720 1430 0 1 {name=l98 lab=node3}
C {resistor.sym} 1080 1400 0 0 {name=Rbit3 value="\{100k*res_scale\}"}
C {lab_pin.sym} 1080 1370 0 1 {name=l99 lab=trim3}
C {lab_pin.sym} 1080 1430 0 1 {name=l100 lab=node3}
C {resistor.sym} 0 1600 0 0 {name=Rstep3 value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 1570 0 1 {name=l101 lab=node3}
C {lab_pin.sym} 0 1630 0 1 {name=l102 lab=node4}
C {resistor.sym} 360 1600 0 0 {name=Rbit4 value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 1570 0 1 {name=l103 lab=trim4}
C {lab_pin.sym} 360 1630 0 1 {name=l104 lab=node4}
C {resistor.sym} 720 1600 0 0 {name=Rstep4 value="\{50k*res_scale\}"}
C {lab_pin.sym} 720 1570 0 1 {name=l105 lab=node4}
C {lab_pin.sym} 720 1630 0 1 {name=l106 lab=node5}
C {resistor.sym} 1080 1600 0 0 {name=Rbit5 value="\{100k*res_scale\}"}
C {lab_pin.sym} 1080 1570 0 1 {name=l107 lab=trim5}
C {lab_pin.sym} 1080 1630 0 1 {name=l108 lab=node5}
C {resistor.sym} 0 1800 0 0 {name=Rstep5 value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 1770 0 1 {name=l109 lab=node5}
C {lab_pin.sym} 0 1830 0 1 {name=l110 lab=node6}
C {resistor.sym} 360 1800 0 0 {name=Rbit6 value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 1770 0 1 {name=l111 lab=trim6}
C {lab_pin.sym} 360 1830 0 1 {name=l112 lab=node6}
T {ladder output, halved toward vdd} 0 1930 0 0 0.3 0.3 {}
C {resistor.sym} 0 2000 0 0 {name=Rscale value="\{50k*res_scale\}"}
C {lab_pin.sym} 0 1970 0 1 {name=l113 lab=node6}
C {lab_pin.sym} 0 2030 0 1 {name=l114 lab=trim_v}
T {halves the ladder swing} 40 2030 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 2000 0 0 {name=Rlift value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 1970 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 360 2030 0 1 {name=l116 lab=trim_v}
T {centres it near the mixer outputs} 400 2030 0 0 0.2 0.2 {layer=8}
T {mid-scale reference with the same source resistance} 0 2130 0 0 0.3 0.3 {}
C {resistor.sym} 0 2200 0 0 {name=Rmid_a value="\{100k*res_scale\}"}
C {lab_pin.sym} 0 2170 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 0 2230 0 1 {name=l118 lab=mid}
C {resistor.sym} 360 2200 0 0 {name=Rmid_b value="\{100k*res_scale\}"}
C {lab_pin.sym} 360 2170 0 1 {name=l119 lab=mid}
C {lab_pin.sym} 360 2230 0 1 {name=l120 lab=vss}
C {resistor.sym} 720 2200 0 0 {name=Rmid_s value="\{50k*res_scale\}"}
C {lab_pin.sym} 720 2170 0 1 {name=l121 lab=mid}
C {lab_pin.sym} 720 2230 0 1 {name=l122 lab=trim_m}
C {resistor.sym} 1080 2200 0 0 {name=Rmid_l value="\{100k*res_scale\}"}
C {lab_pin.sym} 1080 2170 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1080 2230 0 1 {name=l124 lab=trim_m}
C {capacitor.sym} 0 2400 0 0 {name=Cfilter_v value="\{50f*cap_scale\}"}
C {lab_pin.sym} 0 2370 0 1 {name=l125 lab=trim_v}
C {lab_pin.sym} 0 2430 0 1 {name=l126 lab=vss}
T {holds the gate against kickback} 40 2430 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 360 2400 0 0 {name=Cfilter_m value="\{50f*cap_scale\}"}
C {lab_pin.sym} 360 2370 0 1 {name=l127 lab=trim_m}
C {lab_pin.sym} 360 2430 0 1 {name=l128 lab=vss}
T {wire loads} 0 2530 0 0 0.3 0.3 {}
C {capacitor.sym} 0 2600 0 0 {name=Cwire_clk value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2570 0 1 {name=l129 lab=clk}
C {lab_pin.sym} 0 2630 0 1 {name=l130 lab=vss}
C {capacitor.sym} 360 2600 0 0 {name=Cwire_in_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2570 0 1 {name=l131 lab=in_p}
C {lab_pin.sym} 360 2630 0 1 {name=l132 lab=vss}
C {capacitor.sym} 720 2600 0 0 {name=Cwire_in_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2570 0 1 {name=l133 lab=in_n}
C {lab_pin.sym} 720 2630 0 1 {name=l134 lab=vss}
C {capacitor.sym} 1080 2600 0 0 {name=Cwire_trim0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2570 0 1 {name=l135 lab=trim0}
C {lab_pin.sym} 1080 2630 0 1 {name=l136 lab=vss}
C {capacitor.sym} 0 2800 0 0 {name=Cwire_trim1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2770 0 1 {name=l137 lab=trim1}
C {lab_pin.sym} 0 2830 0 1 {name=l138 lab=vss}
C {capacitor.sym} 360 2800 0 0 {name=Cwire_trim2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2770 0 1 {name=l139 lab=trim2}
C {lab_pin.sym} 360 2830 0 1 {name=l140 lab=vss}
C {capacitor.sym} 720 2800 0 0 {name=Cwire_trim3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2770 0 1 {name=l141 lab=trim3}
C {lab_pin.sym} 720 2830 0 1 {name=l142 lab=vss}
C {capacitor.sym} 1080 2800 0 0 {name=Cwire_trim4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2770 0 1 {name=l143 lab=trim4}
C {lab_pin.sym} 1080 2830 0 1 {name=l144 lab=vss}
C {capacitor.sym} 0 3000 0 0 {name=Cwire_trim5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2970 0 1 {name=l145 lab=trim5}
C {lab_pin.sym} 0 3030 0 1 {name=l146 lab=vss}
C {capacitor.sym} 360 3000 0 0 {name=Cwire_trim6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2970 0 1 {name=l147 lab=trim6}
C {lab_pin.sym} 360 3030 0 1 {name=l148 lab=vss}
C {capacitor.sym} 720 3000 0 0 {name=Cwire_decision value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2970 0 1 {name=l149 lab=decision}
C {lab_pin.sym} 720 3030 0 1 {name=l150 lab=vss}
C {capacitor.sym} 1080 3000 0 0 {name=Cwire_tail value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2970 0 1 {name=l151 lab=tail}
C {lab_pin.sym} 1080 3030 0 1 {name=l152 lab=vss}
C {capacitor.sym} 0 3200 0 0 {name=Cwire_int_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3170 0 1 {name=l153 lab=int_n}
C {lab_pin.sym} 0 3230 0 1 {name=l154 lab=vss}
C {capacitor.sym} 360 3200 0 0 {name=Cwire_int_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3170 0 1 {name=l155 lab=int_p}
C {lab_pin.sym} 360 3230 0 1 {name=l156 lab=vss}
C {capacitor.sym} 720 3200 0 0 {name=Cwire_trim_v value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3170 0 1 {name=l157 lab=trim_v}
C {lab_pin.sym} 720 3230 0 1 {name=l158 lab=vss}
C {capacitor.sym} 1080 3200 0 0 {name=Cwire_trim_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3170 0 1 {name=l159 lab=trim_m}
C {lab_pin.sym} 1080 3230 0 1 {name=l160 lab=vss}
C {capacitor.sym} 0 3400 0 0 {name=Cwire_out_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3370 0 1 {name=l161 lab=out_p}
C {lab_pin.sym} 0 3430 0 1 {name=l162 lab=vss}
C {capacitor.sym} 360 3400 0 0 {name=Cwire_out_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3370 0 1 {name=l163 lab=out_n}
C {lab_pin.sym} 360 3430 0 1 {name=l164 lab=vss}
C {capacitor.sym} 720 3400 0 0 {name=Cwire_held value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3370 0 1 {name=l165 lab=held}
C {lab_pin.sym} 720 3430 0 1 {name=l166 lab=vss}
C {capacitor.sym} 1080 3400 0 0 {name=Cwire_set_s value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3370 0 1 {name=l167 lab=set_s}
C {lab_pin.sym} 1080 3430 0 1 {name=l168 lab=vss}
C {capacitor.sym} 0 3600 0 0 {name=Cwire_hold_s value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3570 0 1 {name=l169 lab=hold_s}
C {lab_pin.sym} 0 3630 0 1 {name=l170 lab=vss}
C {capacitor.sym} 360 3600 0 0 {name=Cwire_node0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3570 0 1 {name=l171 lab=node0}
C {lab_pin.sym} 360 3630 0 1 {name=l172 lab=vss}
C {capacitor.sym} 720 3600 0 0 {name=Cwire_node1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3570 0 1 {name=l173 lab=node1}
C {lab_pin.sym} 720 3630 0 1 {name=l174 lab=vss}
C {capacitor.sym} 1080 3600 0 0 {name=Cwire_node2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3570 0 1 {name=l175 lab=node2}
C {lab_pin.sym} 1080 3630 0 1 {name=l176 lab=vss}
C {capacitor.sym} 0 3800 0 0 {name=Cwire_node3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3770 0 1 {name=l177 lab=node3}
C {lab_pin.sym} 0 3830 0 1 {name=l178 lab=vss}
C {capacitor.sym} 360 3800 0 0 {name=Cwire_node4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3770 0 1 {name=l179 lab=node4}
C {lab_pin.sym} 360 3830 0 1 {name=l180 lab=vss}
C {capacitor.sym} 720 3800 0 0 {name=Cwire_node5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3770 0 1 {name=l181 lab=node5}
C {lab_pin.sym} 720 3830 0 1 {name=l182 lab=vss}
C {capacitor.sym} 1080 3800 0 0 {name=Cwire_node6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3770 0 1 {name=l183 lab=node6}
C {lab_pin.sym} 1080 3830 0 1 {name=l184 lab=vss}
C {capacitor.sym} 0 4000 0 0 {name=Cwire_mid value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3970 0 1 {name=l185 lab=mid}
C {lab_pin.sym} 0 4030 0 1 {name=l186 lab=vss}
