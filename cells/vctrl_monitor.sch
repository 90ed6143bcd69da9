v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctrl_monitor: drawn by tools/draw_schematic.py from cells/source/vctrl_monitor.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=det_clk}
C {ipin.sym} -300 90 0 0 {name=p4 lab=vctrl}
C {opin.sym} -300 120 0 0 {name=p5 lab=vctrl_high}
C {opin.sym} -300 150 0 0 {name=p6 lab=vctrl_low}
T {window divider} 0 -70 0 0 0.3 0.3 {}
C {resistor.sym} 0 0 0 0 {name=Rtop value="\{24k*res_scale\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=high_ref}
T {high guard at 0.76 of vdd} 40 30 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 0 0 0 {name=Rmiddle value="\{34k*res_scale\}"}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=high_ref}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=low_ref}
C {resistor.sym} 720 0 0 0 {name=Rbottom value="\{42k*res_scale\}"}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=low_ref}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=vss}
T {low guard at 0.42 of vdd} 760 30 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 1080 0 0 0 {name=Chigh_ref value="\{50f*cap_scale\}"}
C {lab_pin.sym} 1080 -30 0 1 {name=l7 lab=high_ref}
C {lab_pin.sym} 1080 30 0 1 {name=l8 lab=vss}
T {holds the reference against kickback} 1120 30 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 0 200 0 0 {name=Clow_ref value="\{50f*cap_scale\}"}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=low_ref}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=vss}
T {matches Chigh_ref} 40 230 0 0 0.2 0.2 {layer=8}
T {high input pair} 0 330 0 0 0.3 0.3 {}
C {nfet.sym} 0 400 0 0 {name=Nh_tail model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=h_tail}
C {lab_pin.sym} -20 400 0 0 {name=l12 lab=det_clk}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l14 lab=vss}
C {nfet.sym} 360 400 0 0 {name=Nh_in_p model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 380 370 0 1 {name=l15 lab=h_int_n}
C {lab_pin.sym} 340 400 0 0 {name=l16 lab=vctrl}
C {lab_pin.sym} 380 430 0 1 {name=l17 lab=h_tail}
C {lab_pin.sym} 380 400 0 1 {name=l18 lab=vss}
T {12 mV sigma, a fifth of the guard} 400 430 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 400 0 0 {name=Nh_in_n model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 740 370 0 1 {name=l19 lab=h_int_p}
C {lab_pin.sym} 700 400 0 0 {name=l20 lab=high_ref}
C {lab_pin.sym} 740 430 0 1 {name=l21 lab=h_tail}
C {lab_pin.sym} 740 400 0 1 {name=l22 lab=vss}
T {matches Nh_in_p} 760 430 0 0 0.2 0.2 {layer=8}
T {high latch} 0 530 0 0 0.3 0.3 {}
C {nfet.sym} 0 600 0 0 {name=Nh_latch_p model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l23 lab=h_out_p}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=h_out_n}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=h_int_p}
C {lab_pin.sym} 20 600 0 1 {name=l26 lab=vss}
C {nfet.sym} 360 600 0 0 {name=Nh_latch_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 570 0 1 {name=l27 lab=h_out_n}
C {lab_pin.sym} 340 600 0 0 {name=l28 lab=h_out_p}
C {lab_pin.sym} 380 630 0 1 {name=l29 lab=h_int_n}
C {lab_pin.sym} 380 600 0 1 {name=l30 lab=vss}
C {pfet.sym} 720 600 0 0 {name=Nh_load_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 570 0 1 {name=l31 lab=h_out_p}
C {lab_pin.sym} 700 600 0 0 {name=l32 lab=h_out_n}
C {lab_pin.sym} 740 630 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 740 600 0 1 {name=l34 lab=vdd}
C {pfet.sym} 1080 600 0 0 {name=Nh_load_n model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 570 0 1 {name=l35 lab=h_out_n}
C {lab_pin.sym} 1060 600 0 0 {name=l36 lab=h_out_p}
C {lab_pin.sym} 1100 630 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1100 600 0 1 {name=l38 lab=vdd}
C {pfet.sym} 0 800 0 0 {name=Nh_pre_op model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l39 lab=h_out_p}
C {lab_pin.sym} -20 800 0 0 {name=l40 lab=det_clk}
C {lab_pin.sym} 20 830 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l42 lab=vdd}
C {pfet.sym} 360 800 0 0 {name=Nh_pre_on model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 380 770 0 1 {name=l43 lab=h_out_n}
C {lab_pin.sym} 340 800 0 0 {name=l44 lab=det_clk}
C {lab_pin.sym} 380 830 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 380 800 0 1 {name=l46 lab=vdd}
C {pfet.sym} 720 800 0 0 {name=Nh_pre_ip model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 770 0 1 {name=l47 lab=h_int_p}
C {lab_pin.sym} 700 800 0 0 {name=l48 lab=det_clk}
C {lab_pin.sym} 740 830 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=l50 lab=vdd}
C {pfet.sym} 1080 800 0 0 {name=Nh_pre_in model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 770 0 1 {name=l51 lab=h_int_n}
C {lab_pin.sym} 1060 800 0 0 {name=l52 lab=det_clk}
C {lab_pin.sym} 1100 830 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1100 800 0 1 {name=l54 lab=vdd}
T {high output buffers} 0 930 0 0 0.3 0.3 {}
C {pfet.sym} 0 1000 0 0 {name=Nh_buf_pp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=l55 lab=h_set}
C {lab_pin.sym} -20 1000 0 0 {name=l56 lab=h_out_n}
C {lab_pin.sym} 20 1030 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l58 lab=vdd}
T {equal loads on both latch outputs} 40 1030 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 1000 0 0 {name=Nh_buf_pn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 380 970 0 1 {name=l59 lab=h_set}
C {lab_pin.sym} 340 1000 0 0 {name=l60 lab=h_out_n}
C {lab_pin.sym} 380 1030 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 380 1000 0 1 {name=l62 lab=vss}
C {pfet.sym} 720 1000 0 0 {name=Nh_buf_np model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 970 0 1 {name=l63 lab=h_reset}
C {lab_pin.sym} 700 1000 0 0 {name=l64 lab=h_out_p}
C {lab_pin.sym} 740 1030 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 740 1000 0 1 {name=l66 lab=vdd}
T {matches Nh_buf_pp} 760 1030 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 1000 0 0 {name=Nh_buf_nn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 970 0 1 {name=l67 lab=h_reset}
C {lab_pin.sym} 1060 1000 0 0 {name=l68 lab=h_out_p}
C {lab_pin.sym} 1100 1030 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1100 1000 0 1 {name=l70 lab=vss}
T {high hold latch} 0 1130 0 0 0.3 0.3 {}
C {pfet.sym} 0 1200 0 0 {name=Nh_q_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l71 lab=h_q_m}
C {lab_pin.sym} -20 1200 0 0 {name=l72 lab=h_reset}
C {lab_pin.sym} 20 1230 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l74 lab=vdd}
T {NOR latch, holds through precharge} 40 1230 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 1200 0 0 {name=Nh_q_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1170 0 1 {name=l75 lab=vctrl_high}
C {lab_pin.sym} 340 1200 0 0 {name=l76 lab=h_held}
C {lab_pin.sym} 380 1230 0 1 {name=l77 lab=h_q_m}
C {lab_pin.sym} 380 1200 0 1 {name=l78 lab=vdd}
C {nfet.sym} 720 1200 0 0 {name=Nh_q_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 1170 0 1 {name=l79 lab=vctrl_high}
C {lab_pin.sym} 700 1200 0 0 {name=l80 lab=h_reset}
C {lab_pin.sym} 740 1230 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l82 lab=vss}
C {nfet.sym} 1080 1200 0 0 {name=Nh_q_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 1170 0 1 {name=l83 lab=vctrl_high}
C {lab_pin.sym} 1060 1200 0 0 {name=l84 lab=h_held}
C {lab_pin.sym} 1100 1230 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1100 1200 0 1 {name=l86 lab=vss}
C {pfet.sym} 0 1400 0 0 {name=Nh_h_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l87 lab=h_h_m}
C {lab_pin.sym} -20 1400 0 0 {name=l88 lab=h_set}
C {lab_pin.sym} 20 1430 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l90 lab=vdd}
C {pfet.sym} 360 1400 0 0 {name=Nh_h_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1370 0 1 {name=l91 lab=h_held}
C {lab_pin.sym} 340 1400 0 0 {name=l92 lab=vctrl_high}
C {lab_pin.sym} 380 1430 0 1 {name=l93 lab=h_h_m}
C {lab_pin.sym} 380 1400 0 1 {name=l94 lab=vdd}
C {nfet.sym} 720 1400 0 0 {name=Nh_h_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 1370 0 1 {name=l95 lab=h_held}
C {lab_pin.sym} 700 1400 0 0 {name=l96 lab=h_set}
C {lab_pin.sym} 740 1430 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 740 1400 0 1 {name=l98 lab=vss}
C {nfet.sym} 1080 1400 0 0 {name=Nh_h_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 1370 0 1 {name=l99 lab=h_held}
C {lab_pin.sym} 1060 1400 0 0 {name=l100 lab=vctrl_high}
C {lab_pin.sym} 1100 1430 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1100 1400 0 1 {name=l102 lab=vss}
T {low input pair} 0 1530 0 0 0.3 0.3 {}
C {nfet.sym} 0 1600 0 0 {name=Nl_tail model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1570 0 1 {name=l103 lab=l_tail}
C {lab_pin.sym} -20 1600 0 0 {name=l104 lab=det_clk}
C {lab_pin.sym} 20 1630 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l106 lab=vss}
C {nfet.sym} 360 1600 0 0 {name=Nl_in_p model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 380 1570 0 1 {name=l107 lab=l_int_n}
C {lab_pin.sym} 340 1600 0 0 {name=l108 lab=low_ref}
C {lab_pin.sym} 380 1630 0 1 {name=l109 lab=l_tail}
C {lab_pin.sym} 380 1600 0 1 {name=l110 lab=vss}
T {slvt keeps drive at 0.28 V and ss} 400 1630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 1600 0 0 {name=Nl_in_n model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 740 1570 0 1 {name=l111 lab=l_int_p}
C {lab_pin.sym} 700 1600 0 0 {name=l112 lab=vctrl}
C {lab_pin.sym} 740 1630 0 1 {name=l113 lab=l_tail}
C {lab_pin.sym} 740 1600 0 1 {name=l114 lab=vss}
T {matches Nl_in_p} 760 1630 0 0 0.2 0.2 {layer=8}
T {low latch} 0 1730 0 0 0.3 0.3 {}
C {nfet.sym} 0 1800 0 0 {name=Nl_latch_p model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 1 {name=l115 lab=l_out_p}
C {lab_pin.sym} -20 1800 0 0 {name=l116 lab=l_out_n}
C {lab_pin.sym} 20 1830 0 1 {name=l117 lab=l_int_p}
C {lab_pin.sym} 20 1800 0 1 {name=l118 lab=vss}
C {nfet.sym} 360 1800 0 0 {name=Nl_latch_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1770 0 1 {name=l119 lab=l_out_n}
C {lab_pin.sym} 340 1800 0 0 {name=l120 lab=l_out_p}
C {lab_pin.sym} 380 1830 0 1 {name=l121 lab=l_int_n}
C {lab_pin.sym} 380 1800 0 1 {name=l122 lab=vss}
C {pfet.sym} 720 1800 0 0 {name=Nl_load_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 1770 0 1 {name=l123 lab=l_out_p}
C {lab_pin.sym} 700 1800 0 0 {name=l124 lab=l_out_n}
C {lab_pin.sym} 740 1830 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 740 1800 0 1 {name=l126 lab=vdd}
C {pfet.sym} 1080 1800 0 0 {name=Nl_load_n model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 1770 0 1 {name=l127 lab=l_out_n}
C {lab_pin.sym} 1060 1800 0 0 {name=l128 lab=l_out_p}
C {lab_pin.sym} 1100 1830 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1100 1800 0 1 {name=l130 lab=vdd}
C {pfet.sym} 0 2000 0 0 {name=Nl_pre_op model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 1 {name=l131 lab=l_out_p}
C {lab_pin.sym} -20 2000 0 0 {name=l132 lab=det_clk}
C {lab_pin.sym} 20 2030 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l134 lab=vdd}
C {pfet.sym} 360 2000 0 0 {name=Nl_pre_on model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 380 1970 0 1 {name=l135 lab=l_out_n}
C {lab_pin.sym} 340 2000 0 0 {name=l136 lab=det_clk}
C {lab_pin.sym} 380 2030 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 380 2000 0 1 {name=l138 lab=vdd}
C {pfet.sym} 720 2000 0 0 {name=Nl_pre_ip model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 1970 0 1 {name=l139 lab=l_int_p}
C {lab_pin.sym} 700 2000 0 0 {name=l140 lab=det_clk}
C {lab_pin.sym} 740 2030 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 740 2000 0 1 {name=l142 lab=vdd}
C {pfet.sym} 1080 2000 0 0 {name=Nl_pre_in model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 1970 0 1 {name=l143 lab=l_int_n}
C {lab_pin.sym} 1060 2000 0 0 {name=l144 lab=det_clk}
C {lab_pin.sym} 1100 2030 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1100 2000 0 1 {name=l146 lab=vdd}
T {low output buffers} 0 2130 0 0 0.3 0.3 {}
C {pfet.sym} 0 2200 0 0 {name=Nl_buf_pp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2170 0 1 {name=l147 lab=l_set}
C {lab_pin.sym} -20 2200 0 0 {name=l148 lab=l_out_n}
C {lab_pin.sym} 20 2230 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l150 lab=vdd}
T {equal loads on both latch outputs} 40 2230 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 2200 0 0 {name=Nl_buf_pn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 380 2170 0 1 {name=l151 lab=l_set}
C {lab_pin.sym} 340 2200 0 0 {name=l152 lab=l_out_n}
C {lab_pin.sym} 380 2230 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 380 2200 0 1 {name=l154 lab=vss}
C {pfet.sym} 720 2200 0 0 {name=Nl_buf_np model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 2170 0 1 {name=l155 lab=l_reset}
C {lab_pin.sym} 700 2200 0 0 {name=l156 lab=l_out_p}
C {lab_pin.sym} 740 2230 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 740 2200 0 1 {name=l158 lab=vdd}
T {matches Nl_buf_pp} 760 2230 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 2200 0 0 {name=Nl_buf_nn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 2170 0 1 {name=l159 lab=l_reset}
C {lab_pin.sym} 1060 2200 0 0 {name=l160 lab=l_out_p}
C {lab_pin.sym} 1100 2230 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1100 2200 0 1 {name=l162 lab=vss}
T {low hold latch} 0 2330 0 0 0.3 0.3 {}
C {pfet.sym} 0 2400 0 0 {name=Nl_q_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2370 0 1 {name=l163 lab=l_q_m}
C {lab_pin.sym} -20 2400 0 0 {name=l164 lab=l_reset}
C {lab_pin.sym} 20 2430 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l166 lab=vdd}
T {NOR latch, holds through precharge} 40 2430 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 2400 0 0 {name=Nl_q_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 2370 0 1 {name=l167 lab=vctrl_low}
C {lab_pin.sym} 340 2400 0 0 {name=l168 lab=l_held}
C {lab_pin.sym} 380 2430 0 1 {name=l169 lab=l_q_m}
C {lab_pin.sym} 380 2400 0 1 {name=l170 lab=vdd}
C {nfet.sym} 720 2400 0 0 {name=Nl_q_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 2370 0 1 {name=l171 lab=vctrl_low}
C {lab_pin.sym} 700 2400 0 0 {name=l172 lab=l_reset}
C {lab_pin.sym} 740 2430 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 740 2400 0 1 {name=l174 lab=vss}
C {nfet.sym} 1080 2400 0 0 {name=Nl_q_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 2370 0 1 {name=l175 lab=vctrl_low}
C {lab_pin.sym} 1060 2400 0 0 {name=l176 lab=l_held}
C {lab_pin.sym} 1100 2430 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1100 2400 0 1 {name=l178 lab=vss}
C {pfet.sym} 0 2600 0 0 {name=Nl_h_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2570 0 1 {name=l179 lab=l_h_m}
C {lab_pin.sym} -20 2600 0 0 {name=l180 lab=l_set}
C {lab_pin.sym} 20 2630 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l182 lab=vdd}
C {pfet.sym} 360 2600 0 0 {name=Nl_h_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 2570 0 1 {name=l183 lab=l_held}
C {lab_pin.sym} 340 2600 0 0 {name=l184 lab=vctrl_low}
C {lab_pin.sym} 380 2630 0 1 {name=l185 lab=l_h_m}
C {lab_pin.sym} 380 2600 0 1 {name=l186 lab=vdd}
C {nfet.sym} 720 2600 0 0 {name=Nl_h_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 2570 0 1 {name=l187 lab=l_held}
C {lab_pin.sym} 700 2600 0 0 {name=l188 lab=l_set}
C {lab_pin.sym} 740 2630 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 740 2600 0 1 {name=l190 lab=vss}
C {nfet.sym} 1080 2600 0 0 {name=Nl_h_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 2570 0 1 {name=l191 lab=l_held}
C {lab_pin.sym} 1060 2600 0 0 {name=l192 lab=vctrl_low}
C {lab_pin.sym} 1100 2630 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1100 2600 0 1 {name=l194 lab=vss}
T {wire loads} 0 2730 0 0 0.3 0.3 {}
C {capacitor.sym} 0 2800 0 0 {name=Cwire_det_clk value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2770 0 1 {name=l195 lab=det_clk}
C {lab_pin.sym} 0 2830 0 1 {name=l196 lab=vss}
C {capacitor.sym} 360 2800 0 0 {name=Cwire_vctrl value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2770 0 1 {name=l197 lab=vctrl}
C {lab_pin.sym} 360 2830 0 1 {name=l198 lab=vss}
C {capacitor.sym} 720 2800 0 0 {name=Cwire_vctrl_high value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2770 0 1 {name=l199 lab=vctrl_high}
C {lab_pin.sym} 720 2830 0 1 {name=l200 lab=vss}
C {capacitor.sym} 1080 2800 0 0 {name=Cwire_vctrl_low value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2770 0 1 {name=l201 lab=vctrl_low}
C {lab_pin.sym} 1080 2830 0 1 {name=l202 lab=vss}
C {capacitor.sym} 0 3000 0 0 {name=Cwire_high_ref value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2970 0 1 {name=l203 lab=high_ref}
C {lab_pin.sym} 0 3030 0 1 {name=l204 lab=vss}
C {capacitor.sym} 360 3000 0 0 {name=Cwire_low_ref value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2970 0 1 {name=l205 lab=low_ref}
C {lab_pin.sym} 360 3030 0 1 {name=l206 lab=vss}
C {capacitor.sym} 720 3000 0 0 {name=Cwire_h_tail value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2970 0 1 {name=l207 lab=h_tail}
C {lab_pin.sym} 720 3030 0 1 {name=l208 lab=vss}
C {capacitor.sym} 1080 3000 0 0 {name=Cwire_h_int_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2970 0 1 {name=l209 lab=h_int_n}
C {lab_pin.sym} 1080 3030 0 1 {name=l210 lab=vss}
C {capacitor.sym} 0 3200 0 0 {name=Cwire_h_int_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3170 0 1 {name=l211 lab=h_int_p}
C {lab_pin.sym} 0 3230 0 1 {name=l212 lab=vss}
C {capacitor.sym} 360 3200 0 0 {name=Cwire_h_out_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3170 0 1 {name=l213 lab=h_out_p}
C {lab_pin.sym} 360 3230 0 1 {name=l214 lab=vss}
C {capacitor.sym} 720 3200 0 0 {name=Cwire_h_out_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3170 0 1 {name=l215 lab=h_out_n}
C {lab_pin.sym} 720 3230 0 1 {name=l216 lab=vss}
C {capacitor.sym} 1080 3200 0 0 {name=Cwire_h_set value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3170 0 1 {name=l217 lab=h_set}
C {lab_pin.sym} 1080 3230 0 1 {name=l218 lab=vss}
C {capacitor.sym} 0 3400 0 0 {name=Cwire_h_reset value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3370 0 1 {name=l219 lab=h_reset}
C {lab_pin.sym} 0 3430 0 1 {name=l220 lab=vss}
C {capacitor.sym} 360 3400 0 0 {name=Cwire_h_q_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3370 0 1 {name=l221 lab=h_q_m}
C {lab_pin.sym} 360 3430 0 1 {name=l222 lab=vss}
C {capacitor.sym} 720 3400 0 0 {name=Cwire_h_held value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3370 0 1 {name=l223 lab=h_held}
C {lab_pin.sym} 720 3430 0 1 {name=l224 lab=vss}
C {capacitor.sym} 1080 3400 0 0 {name=Cwire_h_h_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3370 0 1 {name=l225 lab=h_h_m}
C {lab_pin.sym} 1080 3430 0 1 {name=l226 lab=vss}
C {capacitor.sym} 0 3600 0 0 {name=Cwire_l_tail value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3570 0 1 {name=l227 lab=l_tail}
C {lab_pin.sym} 0 3630 0 1 {name=l228 lab=vss}
C {capacitor.sym} 360 3600 0 0 {name=Cwire_l_int_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3570 0 1 {name=l229 lab=l_int_n}
C {lab_pin.sym} 360 3630 0 1 {name=l230 lab=vss}
C {capacitor.sym} 720 3600 0 0 {name=Cwire_l_int_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3570 0 1 {name=l231 lab=l_int_p}
C {lab_pin.sym} 720 3630 0 1 {name=l232 lab=vss}
C {capacitor.sym} 1080 3600 0 0 {name=Cwire_l_out_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3570 0 1 {name=l233 lab=l_out_p}
C {lab_pin.sym} 1080 3630 0 1 {name=l234 lab=vss}
C {capacitor.sym} 0 3800 0 0 {name=Cwire_l_out_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3770 0 1 {name=l235 lab=l_out_n}
C {lab_pin.sym} 0 3830 0 1 {name=l236 lab=vss}
C {capacitor.sym} 360 3800 0 0 {name=Cwire_l_set value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3770 0 1 {name=l237 lab=l_set}
C {lab_pin.sym} 360 3830 0 1 {name=l238 lab=vss}
C {capacitor.sym} 720 3800 0 0 {name=Cwire_l_reset value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3770 0 1 {name=l239 lab=l_reset}
C {lab_pin.sym} 720 3830 0 1 {name=l240 lab=vss}
C {capacitor.sym} 1080 3800 0 0 {name=Cwire_l_q_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3770 0 1 {name=l241 lab=l_q_m}
C {lab_pin.sym} 1080 3830 0 1 {name=l242 lab=vss}
C {capacitor.sym} 0 4000 0 0 {name=Cwire_l_held value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3970 0 1 {name=l243 lab=l_held}
C {lab_pin.sym} 0 4030 0 1 {name=l244 lab=vss}
C {capacitor.sym} 360 4000 0 0 {name=Cwire_l_h_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3970 0 1 {name=l245 lab=l_h_m}
C {lab_pin.sym} 360 4030 0 1 {name=l246 lab=vss}
