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
T {low current, so the pair integrates before the latch fires} 40 30 0 0 0.2 0.2 {layer=8}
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
C {nfet.sym} 0 200 0 0 {name=Ntrim_p model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=int_n}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=trim_v}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {a copy of the input pair, so the step stays linear} 40 230 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 200 0 0 {name=Ntrim_n model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 380 170 0 1 {name=l17 lab=int_p}
C {lab_pin.sym} 340 200 0 0 {name=l18 lab=trim_m}
C {lab_pin.sym} 380 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 380 200 0 1 {name=l20 lab=vss}
T {matches Ntrim_p} 400 230 0 0 0.2 0.2 {layer=8}
T {integrating capacitors} 0 330 0 0 0.3 0.3 {}
C {capacitor.sym} 0 400 0 0 {name=Cint_p value="\{10f*cap_scale\}"}
C {lab_pin.sym} 0 370 0 1 {name=l21 lab=int_p}
C {lab_pin.sym} 0 430 0 1 {name=l22 lab=vss}
T {about 50 ps of integration, halves the noise} 40 430 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 360 400 0 0 {name=Cint_n value="\{10f*cap_scale\}"}
C {lab_pin.sym} 360 370 0 1 {name=l23 lab=int_n}
C {lab_pin.sym} 360 430 0 1 {name=l24 lab=vss}
T {matches Cint_p} 400 430 0 0 0.2 0.2 {layer=8}
T {latch} 0 530 0 0 0.3 0.3 {}
C {nfet.sym} 0 600 0 0 {name=Nlatch_p model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=out_p}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=out_n}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=int_p}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vss}
T {light on the integrating nodes} 40 630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 600 0 0 {name=Nlatch_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 570 0 1 {name=l29 lab=out_n}
C {lab_pin.sym} 340 600 0 0 {name=l30 lab=out_p}
C {lab_pin.sym} 380 630 0 1 {name=l31 lab=int_n}
C {lab_pin.sym} 380 600 0 1 {name=l32 lab=vss}
C {pfet.sym} 720 600 0 0 {name=Nload_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 740 570 0 1 {name=l33 lab=out_p}
C {lab_pin.sym} 700 600 0 0 {name=l34 lab=out_n}
C {lab_pin.sym} 740 630 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 740 600 0 1 {name=l36 lab=vdd}
T {same strength as Nlatch_p} 760 630 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 1080 600 0 0 {name=Nload_n model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 570 0 1 {name=l37 lab=out_n}
C {lab_pin.sym} 1060 600 0 0 {name=l38 lab=out_p}
C {lab_pin.sym} 1100 630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1100 600 0 1 {name=l40 lab=vdd}
T {precharge} 0 730 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=Nreset_op model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l41 lab=out_p}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 830 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l44 lab=vdd}
T {recharged well within half a cycle} 40 830 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 800 0 0 {name=Nreset_on model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 770 0 1 {name=l45 lab=out_n}
C {lab_pin.sym} 340 800 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 380 830 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 380 800 0 1 {name=l48 lab=vdd}
C {pfet.sym} 720 800 0 0 {name=Nreset_ip model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 770 0 1 {name=l49 lab=int_p}
C {lab_pin.sym} 700 800 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 740 830 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=l52 lab=vdd}
C {pfet.sym} 1080 800 0 0 {name=Nreset_in model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 770 0 1 {name=l53 lab=int_n}
C {lab_pin.sym} 1060 800 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 1100 830 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1100 800 0 1 {name=l56 lab=vdd}
T {output inverters} 0 930 0 0 0.3 0.3 {}
C {pfet.sym} 0 1000 0 0 {name=Ninv_set_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l57 lab=set}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=out_n}
C {lab_pin.sym} 20 1030 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l60 lab=vdd}
T {the only load on out_n} 40 1030 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 1000 0 0 {name=Ninv_set_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 970 0 1 {name=l61 lab=set}
C {lab_pin.sym} 340 1000 0 0 {name=l62 lab=out_n}
C {lab_pin.sym} 380 1030 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 380 1000 0 1 {name=l64 lab=vss}
C {pfet.sym} 720 1000 0 0 {name=Ninv_rst_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 970 0 1 {name=l65 lab=reset}
C {lab_pin.sym} 700 1000 0 0 {name=l66 lab=out_p}
C {lab_pin.sym} 740 1030 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 740 1000 0 1 {name=l68 lab=vdd}
T {matches Ninv_set_p on out_p} 760 1030 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 1000 0 0 {name=Ninv_rst_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 970 0 1 {name=l69 lab=reset}
C {lab_pin.sym} 1060 1000 0 0 {name=l70 lab=out_p}
C {lab_pin.sym} 1100 1030 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1100 1000 0 1 {name=l72 lab=vss}
T {SR latch} 0 1130 0 0 0.3 0.3 {}
C {pfet.sym} 0 1200 0 0 {name=Nhold_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l73 lab=hold_m}
C {lab_pin.sym} -20 1200 0 0 {name=l74 lab=reset}
C {lab_pin.sym} 20 1230 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l76 lab=vdd}
T {minimum size, the latch only holds the decision} 40 1230 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 1200 0 0 {name=Nhold_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1170 0 1 {name=l77 lab=held}
C {lab_pin.sym} 340 1200 0 0 {name=l78 lab=held_b}
C {lab_pin.sym} 380 1230 0 1 {name=l79 lab=hold_m}
C {lab_pin.sym} 380 1200 0 1 {name=l80 lab=vdd}
C {nfet.sym} 720 1200 0 0 {name=Nhold_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 1170 0 1 {name=l81 lab=held}
C {lab_pin.sym} 700 1200 0 0 {name=l82 lab=reset}
C {lab_pin.sym} 740 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l84 lab=vss}
C {nfet.sym} 1080 1200 0 0 {name=Nhold_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 1170 0 1 {name=l85 lab=held}
C {lab_pin.sym} 1060 1200 0 0 {name=l86 lab=held_b}
C {lab_pin.sym} 1100 1230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1100 1200 0 1 {name=l88 lab=vss}
C {pfet.sym} 0 1400 0 0 {name=Nheld_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l89 lab=held_m}
C {lab_pin.sym} -20 1400 0 0 {name=l90 lab=set}
C {lab_pin.sym} 20 1430 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l92 lab=vdd}
C {pfet.sym} 360 1400 0 0 {name=Nheld_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1370 0 1 {name=l93 lab=held_b}
C {lab_pin.sym} 340 1400 0 0 {name=l94 lab=held}
C {lab_pin.sym} 380 1430 0 1 {name=l95 lab=held_m}
C {lab_pin.sym} 380 1400 0 1 {name=l96 lab=vdd}
C {nfet.sym} 720 1400 0 0 {name=Nheld_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 1370 0 1 {name=l97 lab=held_b}
C {lab_pin.sym} 700 1400 0 0 {name=l98 lab=set}
C {lab_pin.sym} 740 1430 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 740 1400 0 1 {name=l100 lab=vss}
C {nfet.sym} 1080 1400 0 0 {name=Nheld_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 1370 0 1 {name=l101 lab=held_b}
C {lab_pin.sym} 1060 1400 0 0 {name=l102 lab=held}
C {lab_pin.sym} 1100 1430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1100 1400 0 1 {name=l104 lab=vss}
T {decision buffer} 0 1530 0 0 0.3 0.3 {}
C {pfet.sym} 0 1600 0 0 {name=Nout_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1570 0 1 {name=l105 lab=decision}
C {lab_pin.sym} -20 1600 0 0 {name=l106 lab=held_b}
C {lab_pin.sym} 20 1630 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l108 lab=vdd}
T {drives the pump and the logic} 40 1630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 1600 0 0 {name=Nout_n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 380 1570 0 1 {name=l109 lab=decision}
C {lab_pin.sym} 340 1600 0 0 {name=l110 lab=held_b}
C {lab_pin.sym} 380 1630 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 380 1600 0 1 {name=l112 lab=vss}
T {bit buffers} 0 1730 0 0 0.3 0.3 {}
C {pfet.sym} 0 1800 0 0 {name=Nbit0_bp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 1770 0 1 {name=l113 lab=trim0_b}
C {lab_pin.sym} -20 1800 0 0 {name=l114 lab=trim0}
C {lab_pin.sym} 20 1830 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l116 lab=vdd}
T {about 1 kOhm against a 400 kOhm leg} 40 1830 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 1800 0 0 {name=Nbit0_bn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 1770 0 1 {name=l117 lab=trim0_b}
C {lab_pin.sym} 340 1800 0 0 {name=l118 lab=trim0}
C {lab_pin.sym} 380 1830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 380 1800 0 1 {name=l120 lab=vss}
T {matched to the pull-up} 400 1830 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 720 1800 0 0 {name=Nbit0_tp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 740 1770 0 1 {name=l121 lab=trim0_t}
C {lab_pin.sym} 700 1800 0 0 {name=l122 lab=trim0_b}
C {lab_pin.sym} 740 1830 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 740 1800 0 1 {name=l124 lab=vdd}
T {same drive on the true ladder} 760 1830 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 1800 0 0 {name=Nbit0_tn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 1770 0 1 {name=l125 lab=trim0_t}
C {lab_pin.sym} 1060 1800 0 0 {name=l126 lab=trim0_b}
C {lab_pin.sym} 1100 1830 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1100 1800 0 1 {name=l128 lab=vss}
C {pfet.sym} 0 2000 0 0 {name=Nbit1_bp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 1970 0 1 {name=l129 lab=trim1_b}
C {lab_pin.sym} -20 2000 0 0 {name=l130 lab=trim1}
C {lab_pin.sym} 20 2030 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l132 lab=vdd}
C {nfet.sym} 360 2000 0 0 {name=Nbit1_bn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 1970 0 1 {name=l133 lab=trim1_b}
C {lab_pin.sym} 340 2000 0 0 {name=l134 lab=trim1}
C {lab_pin.sym} 380 2030 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 380 2000 0 1 {name=l136 lab=vss}
C {pfet.sym} 720 2000 0 0 {name=Nbit1_tp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 740 1970 0 1 {name=l137 lab=trim1_t}
C {lab_pin.sym} 700 2000 0 0 {name=l138 lab=trim1_b}
C {lab_pin.sym} 740 2030 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 740 2000 0 1 {name=l140 lab=vdd}
C {nfet.sym} 1080 2000 0 0 {name=Nbit1_tn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 1970 0 1 {name=l141 lab=trim1_t}
C {lab_pin.sym} 1060 2000 0 0 {name=l142 lab=trim1_b}
C {lab_pin.sym} 1100 2030 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1100 2000 0 1 {name=l144 lab=vss}
C {pfet.sym} 0 2200 0 0 {name=Nbit2_bp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2170 0 1 {name=l145 lab=trim2_b}
C {lab_pin.sym} -20 2200 0 0 {name=l146 lab=trim2}
C {lab_pin.sym} 20 2230 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l148 lab=vdd}
C {nfet.sym} 360 2200 0 0 {name=Nbit2_bn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 2170 0 1 {name=l149 lab=trim2_b}
C {lab_pin.sym} 340 2200 0 0 {name=l150 lab=trim2}
C {lab_pin.sym} 380 2230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 380 2200 0 1 {name=l152 lab=vss}
C {pfet.sym} 720 2200 0 0 {name=Nbit2_tp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 740 2170 0 1 {name=l153 lab=trim2_t}
C {lab_pin.sym} 700 2200 0 0 {name=l154 lab=trim2_b}
C {lab_pin.sym} 740 2230 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 740 2200 0 1 {name=l156 lab=vdd}
C {nfet.sym} 1080 2200 0 0 {name=Nbit2_tn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 2170 0 1 {name=l157 lab=trim2_t}
C {lab_pin.sym} 1060 2200 0 0 {name=l158 lab=trim2_b}
C {lab_pin.sym} 1100 2230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1100 2200 0 1 {name=l160 lab=vss}
C {pfet.sym} 0 2400 0 0 {name=Nbit3_bp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2370 0 1 {name=l161 lab=trim3_b}
C {lab_pin.sym} -20 2400 0 0 {name=l162 lab=trim3}
C {lab_pin.sym} 20 2430 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l164 lab=vdd}
C {nfet.sym} 360 2400 0 0 {name=Nbit3_bn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 2370 0 1 {name=l165 lab=trim3_b}
C {lab_pin.sym} 340 2400 0 0 {name=l166 lab=trim3}
C {lab_pin.sym} 380 2430 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 380 2400 0 1 {name=l168 lab=vss}
C {pfet.sym} 720 2400 0 0 {name=Nbit3_tp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 740 2370 0 1 {name=l169 lab=trim3_t}
C {lab_pin.sym} 700 2400 0 0 {name=l170 lab=trim3_b}
C {lab_pin.sym} 740 2430 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 740 2400 0 1 {name=l172 lab=vdd}
C {nfet.sym} 1080 2400 0 0 {name=Nbit3_tn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 2370 0 1 {name=l173 lab=trim3_t}
C {lab_pin.sym} 1060 2400 0 0 {name=l174 lab=trim3_b}
C {lab_pin.sym} 1100 2430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1100 2400 0 1 {name=l176 lab=vss}
C {pfet.sym} 0 2600 0 0 {name=Nbit4_bp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2570 0 1 {name=l177 lab=trim4_b}
C {lab_pin.sym} -20 2600 0 0 {name=l178 lab=trim4}
C {lab_pin.sym} 20 2630 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l180 lab=vdd}
C {nfet.sym} 360 2600 0 0 {name=Nbit4_bn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 2570 0 1 {name=l181 lab=trim4_b}
C {lab_pin.sym} 340 2600 0 0 {name=l182 lab=trim4}
C {lab_pin.sym} 380 2630 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 380 2600 0 1 {name=l184 lab=vss}
C {pfet.sym} 720 2600 0 0 {name=Nbit4_tp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 740 2570 0 1 {name=l185 lab=trim4_t}
C {lab_pin.sym} 700 2600 0 0 {name=l186 lab=trim4_b}
C {lab_pin.sym} 740 2630 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 740 2600 0 1 {name=l188 lab=vdd}
C {nfet.sym} 1080 2600 0 0 {name=Nbit4_tn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 2570 0 1 {name=l189 lab=trim4_t}
C {lab_pin.sym} 1060 2600 0 0 {name=l190 lab=trim4_b}
C {lab_pin.sym} 1100 2630 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1100 2600 0 1 {name=l192 lab=vss}
C {pfet.sym} 0 2800 0 0 {name=Nbit5_bp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2770 0 1 {name=l193 lab=trim5_b}
C {lab_pin.sym} -20 2800 0 0 {name=l194 lab=trim5}
C {lab_pin.sym} 20 2830 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 2800 0 1 {name=l196 lab=vdd}
C {nfet.sym} 360 2800 0 0 {name=Nbit5_bn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 2770 0 1 {name=l197 lab=trim5_b}
C {lab_pin.sym} 340 2800 0 0 {name=l198 lab=trim5}
C {lab_pin.sym} 380 2830 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 380 2800 0 1 {name=l200 lab=vss}
C {pfet.sym} 720 2800 0 0 {name=Nbit5_tp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 740 2770 0 1 {name=l201 lab=trim5_t}
C {lab_pin.sym} 700 2800 0 0 {name=l202 lab=trim5_b}
C {lab_pin.sym} 740 2830 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 740 2800 0 1 {name=l204 lab=vdd}
C {nfet.sym} 1080 2800 0 0 {name=Nbit5_tn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 2770 0 1 {name=l205 lab=trim5_t}
C {lab_pin.sym} 1060 2800 0 0 {name=l206 lab=trim5_b}
C {lab_pin.sym} 1100 2830 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1100 2800 0 1 {name=l208 lab=vss}
C {pfet.sym} 0 3000 0 0 {name=Nbit6_bp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2970 0 1 {name=l209 lab=trim6_b}
C {lab_pin.sym} -20 3000 0 0 {name=l210 lab=trim6}
C {lab_pin.sym} 20 3030 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l212 lab=vdd}
C {nfet.sym} 360 3000 0 0 {name=Nbit6_bn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 2970 0 1 {name=l213 lab=trim6_b}
C {lab_pin.sym} 340 3000 0 0 {name=l214 lab=trim6}
C {lab_pin.sym} 380 3030 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 380 3000 0 1 {name=l216 lab=vss}
C {pfet.sym} 720 3000 0 0 {name=Nbit6_tp model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 740 2970 0 1 {name=l217 lab=trim6_t}
C {lab_pin.sym} 700 3000 0 0 {name=l218 lab=trim6_b}
C {lab_pin.sym} 740 3030 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 740 3000 0 1 {name=l220 lab=vdd}
C {nfet.sym} 1080 3000 0 0 {name=Nbit6_tn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 2970 0 1 {name=l221 lab=trim6_t}
C {lab_pin.sym} 1060 3000 0 0 {name=l222 lab=trim6_b}
C {lab_pin.sym} 1100 3030 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1100 3000 0 1 {name=l224 lab=vss}
T {true ladder} 0 3130 0 0 0.3 0.3 {}
C {resistor.sym} 0 3200 0 0 {name=Rend_t value="\{400k*res_scale\}"}
C {lab_pin.sym} 0 3170 0 1 {name=l225 lab=true0}
C {lab_pin.sym} 0 3230 0 1 {name=l226 lab=vss}
T {2R of an R-2R ladder} 40 3230 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 3200 0 0 {name=Rbit0_t value="\{400k*res_scale\}"}
C {lab_pin.sym} 360 3170 0 1 {name=l227 lab=trim0_t}
C {lab_pin.sym} 360 3230 0 1 {name=l228 lab=true0}
C {resistor.sym} 720 3200 0 0 {name=Rstep0_t value="\{200k*res_scale\}"}
C {lab_pin.sym} 720 3170 0 1 {name=l229 lab=true0}
C {lab_pin.sym} 720 3230 0 1 {name=l230 lab=true1}
T {R of the ladder} 760 3230 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 1080 3200 0 0 {name=Rbit1_t value="\{400k*res_scale\}"}
C {lab_pin.sym} 1080 3170 0 1 {name=l231 lab=trim1_t}
C {lab_pin.sym} 1080 3230 0 1 {name=l232 lab=true1}
C {resistor.sym} 0 3400 0 0 {name=Rstep1_t value="\{200k*res_scale\}"}
C {lab_pin.sym} 0 3370 0 1 {name=l233 lab=true1}
C {lab_pin.sym} 0 3430 0 1 {name=l234 lab=true2}
C {resistor.sym} 360 3400 0 0 {name=Rbit2_t value="\{400k*res_scale\}"}
C {lab_pin.sym} 360 3370 0 1 {name=l235 lab=trim2_t}
C {lab_pin.sym} 360 3430 0 1 {name=l236 lab=true2}
C {resistor.sym} 720 3400 0 0 {name=Rstep2_t value="\{200k*res_scale\}"}
C {lab_pin.sym} 720 3370 0 1 {name=l237 lab=true2}
C {lab_pin.sym} 720 3430 0 1 {name=l238 lab=true3}
C {resistor.sym} 1080 3400 0 0 {name=Rbit3_t value="\{400k*res_scale\}"}
C {lab_pin.sym} 1080 3370 0 1 {name=l239 lab=trim3_t}
C {lab_pin.sym} 1080 3430 0 1 {name=l240 lab=true3}
C {resistor.sym} 0 3600 0 0 {name=Rstep3_t value="\{200k*res_scale\}"}
C {lab_pin.sym} 0 3570 0 1 {name=l241 lab=true3}
C {lab_pin.sym} 0 3630 0 1 {name=l242 lab=true4}
C {resistor.sym} 360 3600 0 0 {name=Rbit4_t value="\{400k*res_scale\}"}
C {lab_pin.sym} 360 3570 0 1 {name=l243 lab=trim4_t}
C {lab_pin.sym} 360 3630 0 1 {name=l244 lab=true4}
C {resistor.sym} 720 3600 0 0 {name=Rstep4_t value="\{200k*res_scale\}"}
C {lab_pin.sym} 720 3570 0 1 {name=l245 lab=true4}
C {lab_pin.sym} 720 3630 0 1 {name=l246 lab=true5}
C {resistor.sym} 1080 3600 0 0 {name=Rbit5_t value="\{400k*res_scale\}"}
C {lab_pin.sym} 1080 3570 0 1 {name=l247 lab=trim5_t}
C {lab_pin.sym} 1080 3630 0 1 {name=l248 lab=true5}
C {resistor.sym} 0 3800 0 0 {name=Rstep5_t value="\{200k*res_scale\}"}
C {lab_pin.sym} 0 3770 0 1 {name=l249 lab=true5}
C {lab_pin.sym} 0 3830 0 1 {name=l250 lab=true6}
C {resistor.sym} 360 3800 0 0 {name=Rbit6_t value="\{400k*res_scale\}"}
C {lab_pin.sym} 360 3770 0 1 {name=l251 lab=trim6_t}
C {lab_pin.sym} 360 3830 0 1 {name=l252 lab=true6}
T {complement ladder} 0 3930 0 0 0.3 0.3 {}
C {resistor.sym} 0 4000 0 0 {name=Rend_c value="\{400k*res_scale\}"}
C {lab_pin.sym} 0 3970 0 1 {name=l253 lab=comp0}
C {lab_pin.sym} 0 4030 0 1 {name=l254 lab=vdd}
C {resistor.sym} 360 4000 0 0 {name=Rbit0_c value="\{400k*res_scale\}"}
C {lab_pin.sym} 360 3970 0 1 {name=l255 lab=trim0_b}
C {lab_pin.sym} 360 4030 0 1 {name=l256 lab=comp0}
C {resistor.sym} 720 4000 0 0 {name=Rstep0_c value="\{200k*res_scale\}"}
C {lab_pin.sym} 720 3970 0 1 {name=l257 lab=comp0}
C {lab_pin.sym} 720 4030 0 1 {name=l258 lab=comp1}
C {resistor.sym} 1080 4000 0 0 {name=Rbit1_c value="\{400k*res_scale\}"}
C {lab_pin.sym} 1080 3970 0 1 {name=l259 lab=trim1_b}
C {lab_pin.sym} 1080 4030 0 1 {name=l260 lab=comp1}
C {resistor.sym} 0 4200 0 0 {name=Rstep1_c value="\{200k*res_scale\}"}
C {lab_pin.sym} 0 4170 0 1 {name=l261 lab=comp1}
C {lab_pin.sym} 0 4230 0 1 {name=l262 lab=comp2}
C {resistor.sym} 360 4200 0 0 {name=Rbit2_c value="\{400k*res_scale\}"}
C {lab_pin.sym} 360 4170 0 1 {name=l263 lab=trim2_b}
C {lab_pin.sym} 360 4230 0 1 {name=l264 lab=comp2}
C {resistor.sym} 720 4200 0 0 {name=Rstep2_c value="\{200k*res_scale\}"}
C {lab_pin.sym} 720 4170 0 1 {name=l265 lab=comp2}
C {lab_pin.sym} 720 4230 0 1 {name=l266 lab=comp3}
C {resistor.sym} 1080 4200 0 0 {name=Rbit3_c value="\{400k*res_scale\}"}
C {lab_pin.sym} 1080 4170 0 1 {name=l267 lab=trim3_b}
C {lab_pin.sym} 1080 4230 0 1 {name=l268 lab=comp3}
C {resistor.sym} 0 4400 0 0 {name=Rstep3_c value="\{200k*res_scale\}"}
C {lab_pin.sym} 0 4370 0 1 {name=l269 lab=comp3}
C {lab_pin.sym} 0 4430 0 1 {name=l270 lab=comp4}
C {resistor.sym} 360 4400 0 0 {name=Rbit4_c value="\{400k*res_scale\}"}
C {lab_pin.sym} 360 4370 0 1 {name=l271 lab=trim4_b}
C {lab_pin.sym} 360 4430 0 1 {name=l272 lab=comp4}
C {resistor.sym} 720 4400 0 0 {name=Rstep4_c value="\{200k*res_scale\}"}
C {lab_pin.sym} 720 4370 0 1 {name=l273 lab=comp4}
C {lab_pin.sym} 720 4430 0 1 {name=l274 lab=comp5}
C {resistor.sym} 1080 4400 0 0 {name=Rbit5_c value="\{400k*res_scale\}"}
C {lab_pin.sym} 1080 4370 0 1 {name=l275 lab=trim5_b}
C {lab_pin.sym} 1080 4430 0 1 {name=l276 lab=comp5}
C {resistor.sym} 0 4600 0 0 {name=Rstep5_c value="\{200k*res_scale\}"}
C {lab_pin.sym} 0 4570 0 1 {name=l277 lab=comp5}
C {lab_pin.sym} 0 4630 0 1 {name=l278 lab=comp6}
C {resistor.sym} 360 4600 0 0 {name=Rbit6_c value="\{400k*res_scale\}"}
C {lab_pin.sym} 360 4570 0 1 {name=l279 lab=trim6_b}
C {lab_pin.sym} 360 4630 0 1 {name=l280 lab=comp6}
T {gate dividers} 0 4730 0 0 0.3 0.3 {}
C {resistor.sym} 0 4800 0 0 {name=Rscale_v value="\{384k*res_scale\}"}
C {lab_pin.sym} 0 4770 0 1 {name=l281 lab=true6}
C {lab_pin.sym} 0 4830 0 1 {name=l282 lab=trim_v}
T {0.137 of the ladder swing, 1.5 mV a code} 40 4830 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 4800 0 0 {name=Rup_v value="\{116k*res_scale\}"}
C {lab_pin.sym} 360 4770 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 360 4830 0 1 {name=l284 lab=trim_v}
T {centres the gate at 0.76 vdd with the mixer outputs} 400 4830 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 720 4800 0 0 {name=Rdown_v value="\{468k*res_scale\}"}
C {lab_pin.sym} 720 4770 0 1 {name=l285 lab=trim_v}
C {lab_pin.sym} 720 4830 0 1 {name=l286 lab=vss}
C {resistor.sym} 1080 4800 0 0 {name=Rscale_m value="\{384k*res_scale\}"}
C {lab_pin.sym} 1080 4770 0 1 {name=l287 lab=comp6}
C {lab_pin.sym} 1080 4830 0 1 {name=l288 lab=trim_m}
T {matches the true side} 1120 4830 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 0 5000 0 0 {name=Rup_m value="\{116k*res_scale\}"}
C {lab_pin.sym} 0 4970 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 0 5030 0 1 {name=l290 lab=trim_m}
C {resistor.sym} 360 5000 0 0 {name=Rdown_m value="\{468k*res_scale\}"}
C {lab_pin.sym} 360 4970 0 1 {name=l291 lab=trim_m}
C {lab_pin.sym} 360 5030 0 1 {name=l292 lab=vss}
C {capacitor.sym} 720 5000 0 0 {name=Cfilter_v value="\{25f*cap_scale\}"}
C {lab_pin.sym} 720 4970 0 1 {name=l293 lab=trim_v}
C {lab_pin.sym} 720 5030 0 1 {name=l294 lab=vss}
T {2 ns with the dividers, settles within a code step} 760 5030 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 1080 5000 0 0 {name=Cfilter_m value="\{25f*cap_scale\}"}
C {lab_pin.sym} 1080 4970 0 1 {name=l295 lab=trim_m}
C {lab_pin.sym} 1080 5030 0 1 {name=l296 lab=vss}
T {wire loads} 0 5130 0 0 0.3 0.3 {}
C {capacitor.sym} 0 5200 0 0 {name=Cwire_clk value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5170 0 1 {name=l297 lab=clk}
C {lab_pin.sym} 0 5230 0 1 {name=l298 lab=vss}
C {capacitor.sym} 360 5200 0 0 {name=Cwire_in_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 5170 0 1 {name=l299 lab=in_p}
C {lab_pin.sym} 360 5230 0 1 {name=l300 lab=vss}
C {capacitor.sym} 720 5200 0 0 {name=Cwire_in_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 5170 0 1 {name=l301 lab=in_n}
C {lab_pin.sym} 720 5230 0 1 {name=l302 lab=vss}
C {capacitor.sym} 1080 5200 0 0 {name=Cwire_trim0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 5170 0 1 {name=l303 lab=trim0}
C {lab_pin.sym} 1080 5230 0 1 {name=l304 lab=vss}
C {capacitor.sym} 0 5400 0 0 {name=Cwire_trim1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5370 0 1 {name=l305 lab=trim1}
C {lab_pin.sym} 0 5430 0 1 {name=l306 lab=vss}
C {capacitor.sym} 360 5400 0 0 {name=Cwire_trim2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 5370 0 1 {name=l307 lab=trim2}
C {lab_pin.sym} 360 5430 0 1 {name=l308 lab=vss}
C {capacitor.sym} 720 5400 0 0 {name=Cwire_trim3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 5370 0 1 {name=l309 lab=trim3}
C {lab_pin.sym} 720 5430 0 1 {name=l310 lab=vss}
C {capacitor.sym} 1080 5400 0 0 {name=Cwire_trim4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 5370 0 1 {name=l311 lab=trim4}
C {lab_pin.sym} 1080 5430 0 1 {name=l312 lab=vss}
C {capacitor.sym} 0 5600 0 0 {name=Cwire_trim5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5570 0 1 {name=l313 lab=trim5}
C {lab_pin.sym} 0 5630 0 1 {name=l314 lab=vss}
C {capacitor.sym} 360 5600 0 0 {name=Cwire_trim6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 5570 0 1 {name=l315 lab=trim6}
C {lab_pin.sym} 360 5630 0 1 {name=l316 lab=vss}
C {capacitor.sym} 720 5600 0 0 {name=Cwire_decision value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 5570 0 1 {name=l317 lab=decision}
C {lab_pin.sym} 720 5630 0 1 {name=l318 lab=vss}
C {capacitor.sym} 1080 5600 0 0 {name=Cwire_tail value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 5570 0 1 {name=l319 lab=tail}
C {lab_pin.sym} 1080 5630 0 1 {name=l320 lab=vss}
C {capacitor.sym} 0 5800 0 0 {name=Cwire_int_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5770 0 1 {name=l321 lab=int_n}
C {lab_pin.sym} 0 5830 0 1 {name=l322 lab=vss}
C {capacitor.sym} 360 5800 0 0 {name=Cwire_int_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 5770 0 1 {name=l323 lab=int_p}
C {lab_pin.sym} 360 5830 0 1 {name=l324 lab=vss}
C {capacitor.sym} 720 5800 0 0 {name=Cwire_trim_v value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 5770 0 1 {name=l325 lab=trim_v}
C {lab_pin.sym} 720 5830 0 1 {name=l326 lab=vss}
C {capacitor.sym} 1080 5800 0 0 {name=Cwire_trim_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 5770 0 1 {name=l327 lab=trim_m}
C {lab_pin.sym} 1080 5830 0 1 {name=l328 lab=vss}
C {capacitor.sym} 0 6000 0 0 {name=Cwire_out_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5970 0 1 {name=l329 lab=out_p}
C {lab_pin.sym} 0 6030 0 1 {name=l330 lab=vss}
C {capacitor.sym} 360 6000 0 0 {name=Cwire_out_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 5970 0 1 {name=l331 lab=out_n}
C {lab_pin.sym} 360 6030 0 1 {name=l332 lab=vss}
C {capacitor.sym} 720 6000 0 0 {name=Cwire_set value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 5970 0 1 {name=l333 lab=set}
C {lab_pin.sym} 720 6030 0 1 {name=l334 lab=vss}
C {capacitor.sym} 1080 6000 0 0 {name=Cwire_reset value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 5970 0 1 {name=l335 lab=reset}
C {lab_pin.sym} 1080 6030 0 1 {name=l336 lab=vss}
C {capacitor.sym} 0 6200 0 0 {name=Cwire_hold_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 6170 0 1 {name=l337 lab=hold_m}
C {lab_pin.sym} 0 6230 0 1 {name=l338 lab=vss}
C {capacitor.sym} 360 6200 0 0 {name=Cwire_held value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 6170 0 1 {name=l339 lab=held}
C {lab_pin.sym} 360 6230 0 1 {name=l340 lab=vss}
C {capacitor.sym} 720 6200 0 0 {name=Cwire_held_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 6170 0 1 {name=l341 lab=held_b}
C {lab_pin.sym} 720 6230 0 1 {name=l342 lab=vss}
C {capacitor.sym} 1080 6200 0 0 {name=Cwire_held_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 6170 0 1 {name=l343 lab=held_m}
C {lab_pin.sym} 1080 6230 0 1 {name=l344 lab=vss}
C {capacitor.sym} 0 6400 0 0 {name=Cwire_trim0_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 6370 0 1 {name=l345 lab=trim0_b}
C {lab_pin.sym} 0 6430 0 1 {name=l346 lab=vss}
C {capacitor.sym} 360 6400 0 0 {name=Cwire_trim0_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 6370 0 1 {name=l347 lab=trim0_t}
C {lab_pin.sym} 360 6430 0 1 {name=l348 lab=vss}
C {capacitor.sym} 720 6400 0 0 {name=Cwire_trim1_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 6370 0 1 {name=l349 lab=trim1_b}
C {lab_pin.sym} 720 6430 0 1 {name=l350 lab=vss}
C {capacitor.sym} 1080 6400 0 0 {name=Cwire_trim1_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 6370 0 1 {name=l351 lab=trim1_t}
C {lab_pin.sym} 1080 6430 0 1 {name=l352 lab=vss}
C {capacitor.sym} 0 6600 0 0 {name=Cwire_trim2_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 6570 0 1 {name=l353 lab=trim2_b}
C {lab_pin.sym} 0 6630 0 1 {name=l354 lab=vss}
C {capacitor.sym} 360 6600 0 0 {name=Cwire_trim2_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 6570 0 1 {name=l355 lab=trim2_t}
C {lab_pin.sym} 360 6630 0 1 {name=l356 lab=vss}
C {capacitor.sym} 720 6600 0 0 {name=Cwire_trim3_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 6570 0 1 {name=l357 lab=trim3_b}
C {lab_pin.sym} 720 6630 0 1 {name=l358 lab=vss}
C {capacitor.sym} 1080 6600 0 0 {name=Cwire_trim3_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 6570 0 1 {name=l359 lab=trim3_t}
C {lab_pin.sym} 1080 6630 0 1 {name=l360 lab=vss}
C {capacitor.sym} 0 6800 0 0 {name=Cwire_trim4_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 6770 0 1 {name=l361 lab=trim4_b}
C {lab_pin.sym} 0 6830 0 1 {name=l362 lab=vss}
C {capacitor.sym} 360 6800 0 0 {name=Cwire_trim4_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 6770 0 1 {name=l363 lab=trim4_t}
C {lab_pin.sym} 360 6830 0 1 {name=l364 lab=vss}
C {capacitor.sym} 720 6800 0 0 {name=Cwire_trim5_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 6770 0 1 {name=l365 lab=trim5_b}
C {lab_pin.sym} 720 6830 0 1 {name=l366 lab=vss}
C {capacitor.sym} 1080 6800 0 0 {name=Cwire_trim5_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 6770 0 1 {name=l367 lab=trim5_t}
C {lab_pin.sym} 1080 6830 0 1 {name=l368 lab=vss}
C {capacitor.sym} 0 7000 0 0 {name=Cwire_trim6_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 6970 0 1 {name=l369 lab=trim6_b}
C {lab_pin.sym} 0 7030 0 1 {name=l370 lab=vss}
C {capacitor.sym} 360 7000 0 0 {name=Cwire_trim6_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 6970 0 1 {name=l371 lab=trim6_t}
C {lab_pin.sym} 360 7030 0 1 {name=l372 lab=vss}
C {capacitor.sym} 720 7000 0 0 {name=Cwire_true0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 6970 0 1 {name=l373 lab=true0}
C {lab_pin.sym} 720 7030 0 1 {name=l374 lab=vss}
C {capacitor.sym} 1080 7000 0 0 {name=Cwire_true1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 6970 0 1 {name=l375 lab=true1}
C {lab_pin.sym} 1080 7030 0 1 {name=l376 lab=vss}
C {capacitor.sym} 0 7200 0 0 {name=Cwire_true2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7170 0 1 {name=l377 lab=true2}
C {lab_pin.sym} 0 7230 0 1 {name=l378 lab=vss}
C {capacitor.sym} 360 7200 0 0 {name=Cwire_true3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 7170 0 1 {name=l379 lab=true3}
C {lab_pin.sym} 360 7230 0 1 {name=l380 lab=vss}
C {capacitor.sym} 720 7200 0 0 {name=Cwire_true4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 7170 0 1 {name=l381 lab=true4}
C {lab_pin.sym} 720 7230 0 1 {name=l382 lab=vss}
C {capacitor.sym} 1080 7200 0 0 {name=Cwire_true5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 7170 0 1 {name=l383 lab=true5}
C {lab_pin.sym} 1080 7230 0 1 {name=l384 lab=vss}
C {capacitor.sym} 0 7400 0 0 {name=Cwire_true6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7370 0 1 {name=l385 lab=true6}
C {lab_pin.sym} 0 7430 0 1 {name=l386 lab=vss}
C {capacitor.sym} 360 7400 0 0 {name=Cwire_comp0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 7370 0 1 {name=l387 lab=comp0}
C {lab_pin.sym} 360 7430 0 1 {name=l388 lab=vss}
C {capacitor.sym} 720 7400 0 0 {name=Cwire_comp1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 7370 0 1 {name=l389 lab=comp1}
C {lab_pin.sym} 720 7430 0 1 {name=l390 lab=vss}
C {capacitor.sym} 1080 7400 0 0 {name=Cwire_comp2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 7370 0 1 {name=l391 lab=comp2}
C {lab_pin.sym} 1080 7430 0 1 {name=l392 lab=vss}
C {capacitor.sym} 0 7600 0 0 {name=Cwire_comp3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7570 0 1 {name=l393 lab=comp3}
C {lab_pin.sym} 0 7630 0 1 {name=l394 lab=vss}
C {capacitor.sym} 360 7600 0 0 {name=Cwire_comp4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 7570 0 1 {name=l395 lab=comp4}
C {lab_pin.sym} 360 7630 0 1 {name=l396 lab=vss}
C {capacitor.sym} 720 7600 0 0 {name=Cwire_comp5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 7570 0 1 {name=l397 lab=comp5}
C {lab_pin.sym} 720 7630 0 1 {name=l398 lab=vss}
C {capacitor.sym} 1080 7600 0 0 {name=Cwire_comp6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 7570 0 1 {name=l399 lab=comp6}
C {lab_pin.sym} 1080 7630 0 1 {name=l400 lab=vss}
