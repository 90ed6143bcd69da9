v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_bias: drawn by tools/draw_schematic.py from cells/source/replica_bias.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=vctrl}
C {opin.sym} -300 90 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 120 0 0 {name=p5 lab=vbp}
C {opin.sym} -300 150 0 0 {name=p6 lab=bias_n}
C {opin.sym} -300 180 0 0 {name=p7 lab=pump_p}
C {opin.sym} -300 210 0 0 {name=p8 lab=pump_n}
T {reference current} 0 -70 0 0 0.3 0.3 {}
C {resistor.sym} 0 0 0 0 {name=Rref value="\{10k*res_scale\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=bias_n}
T {about 46 uA at tt} 40 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 0 0 0 {name=Nref model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 380 -30 0 1 {name=l3 lab=bias_n}
C {lab_pin.sym} 340 0 0 0 {name=l4 lab=bias_n}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=vss}
T {0.58 uA a fin, the density the bias_n blocks use} 400 30 0 0 0.2 0.2 {layer=8}
T {swing reference} 0 130 0 0 0.3 0.3 {}
C {resistor.sym} 0 200 0 0 {name=Rtop value="\{21k*res_scale\}"}
C {lab_pin.sym} 0 170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 0 230 0 1 {name=l8 lab=vmid}
T {swing of 0.3 vdd keeps the loads in triode at ss} 40 230 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 200 0 0 {name=Rbottom value="\{49k*res_scale\}"}
C {lab_pin.sym} 360 170 0 1 {name=l9 lab=vmid}
C {lab_pin.sym} 360 230 0 1 {name=l10 lab=vss}
T {same ratio at every corner} 400 230 0 0 0.2 0.2 {layer=8}
T {tuning centre} 0 330 0 0 0.3 0.3 {}
C {resistor.sym} 0 400 0 0 {name=Rcentre_top value="\{29k*res_scale\}"}
C {lab_pin.sym} 0 370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 0 430 0 1 {name=l12 lab=center}
T {0.59 vdd, middle of the vctrl window} 40 430 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 400 0 0 {name=Rcentre_bottom value="\{41k*res_scale\}"}
C {lab_pin.sym} 360 370 0 1 {name=l13 lab=center}
C {lab_pin.sym} 360 430 0 1 {name=l14 lab=vss}
T {tuning pair} 0 530 0 0 0.3 0.3 {}
C {nfet.sym} 0 600 0 0 {name=Nfix model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=sum}
C {lab_pin.sym} -20 600 0 0 {name=l16 lab=bias_n}
C {lab_pin.sym} 20 630 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l18 lab=vss}
T {band minimum current, 3.1 mV offset} 40 630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 600 0 0 {name=Nsteer model=nmos_lvt l=20n nfin=192}
C {lab_pin.sym} 380 570 0 1 {name=l19 lab=steer}
C {lab_pin.sym} 340 600 0 0 {name=l20 lab=bias_n}
C {lab_pin.sym} 380 630 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l22 lab=vss}
T {3 x Nfix sets the band span} 400 630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 600 0 0 {name=Ntune_a model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 740 570 0 1 {name=l23 lab=sum}
C {lab_pin.sym} 700 600 0 0 {name=l24 lab=vctrl}
C {lab_pin.sym} 740 630 0 1 {name=l25 lab=src_a}
C {lab_pin.sym} 740 600 0 1 {name=l26 lab=vss}
T {wide for a low Vgs, keeps steer above 0.1 V} 760 630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 600 0 0 {name=Ntune_b model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1100 570 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l28 lab=center}
C {lab_pin.sym} 1100 630 0 1 {name=l29 lab=src_b}
C {lab_pin.sym} 1100 600 0 1 {name=l30 lab=vss}
T {matches Ntune_a} 1120 630 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 0 800 0 0 {name=Rdeg_a value="\{1.25k*res_scale\}"}
C {lab_pin.sym} 0 770 0 1 {name=l31 lab=src_a}
C {lab_pin.sym} 0 830 0 1 {name=l32 lab=steer}
T {spreads the steering over the window} 40 830 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 800 0 0 {name=Rdeg_b value="\{1.25k*res_scale\}"}
C {lab_pin.sym} 360 770 0 1 {name=l33 lab=src_b}
C {lab_pin.sym} 360 830 0 1 {name=l34 lab=steer}
T {matches Rdeg_a} 400 830 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 720 800 0 0 {name=Nsum_load model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 740 770 0 1 {name=l35 lab=sum}
C {lab_pin.sym} 700 800 0 0 {name=l36 lab=sum}
C {lab_pin.sym} 740 830 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=l38 lab=vdd}
T {slvt holds sum near 0.46 V, Ntune_a stays saturated} 760 830 0 0 0.2 0.2 {layer=8}
T {tail bias} 0 930 0 0 0.3 0.3 {}
C {pfet.sym} 0 1000 0 0 {name=Nmirror model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 20 970 0 1 {name=l39 lab=tail_d}
C {lab_pin.sym} -20 1000 0 0 {name=l40 lab=sum}
C {lab_pin.sym} 20 1030 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l42 lab=vdd}
T {copies the summed current, 3.1 mV offset} 40 1030 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 1000 0 0 {name=Nbias model=nmos_lvt l=20n nfin=56}
C {lab_pin.sym} 380 970 0 1 {name=l43 lab=tail_d}
C {lab_pin.sym} 340 1000 0 0 {name=l44 lab=tail_d}
C {lab_pin.sym} 380 1030 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 380 1000 0 1 {name=l46 lab=vss}
T {stage tails are 0.96 times this, 3.3 mV offset} 400 1030 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 720 1000 0 0 {name=Rtie value="\{1k*res_scale\}"}
C {lab_pin.sym} 720 970 0 1 {name=l47 lab=tail_d}
C {lab_pin.sym} 720 1030 0 1 {name=l48 lab=vbn}
T {filters the tail gates} 760 1030 0 0 0.2 0.2 {layer=8}
T {swing replica, two stages} 0 1130 0 0 0.3 0.3 {}
C {nfet.sym} 0 1200 0 0 {name=Nrep_tail model=nmos_lvt l=20n nfin=72}
C {lab_pin.sym} 20 1170 0 1 {name=l49 lab=rep_t}
C {lab_pin.sym} -20 1200 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 20 1230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l52 lab=vss}
T {twice Ntail, 2.9 mV offset against the stages} 40 1230 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 1200 0 0 {name=Nrep_in model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 380 1170 0 1 {name=l53 lab=rep_o}
C {lab_pin.sym} 340 1200 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 380 1230 0 1 {name=l55 lab=rep_t}
C {lab_pin.sym} 380 1200 0 1 {name=l56 lab=vss}
T {twice Nin_p} 400 1230 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 1200 0 0 {name=Nrep_xtail model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 740 1170 0 1 {name=l57 lab=rep_x}
C {lab_pin.sym} 700 1200 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 740 1230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l60 lab=vss}
T {twice Naux} 760 1230 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 1200 0 0 {name=Nrep_x model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1100 1170 0 1 {name=l61 lab=rep_o}
C {lab_pin.sym} 1060 1200 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1100 1230 0 1 {name=l63 lab=rep_x}
C {lab_pin.sym} 1100 1200 0 1 {name=l64 lab=vss}
T {twice Nx_p} 1120 1230 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 0 1400 0 0 {name=Nrep_load model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 20 1370 0 1 {name=l65 lab=rep_o}
C {lab_pin.sym} -20 1400 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 20 1430 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l68 lab=vdd}
T {twice Nload_p, 5.1 mV offset} 40 1430 0 0 0.2 0.2 {layer=8}
T {swing amplifier} 0 1530 0 0 0.3 0.3 {}
C {nfet.sym} 0 1600 0 0 {name=Namp_tail model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 20 1570 0 1 {name=l69 lab=amp_t}
C {lab_pin.sym} -20 1600 0 0 {name=l70 lab=bias_n}
C {lab_pin.sym} 20 1630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l72 lab=vss}
T {22 uA, the pair's density holds amp_t} 40 1630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 1600 0 0 {name=Namp_a model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 380 1570 0 1 {name=l73 lab=amp_d}
C {lab_pin.sym} 340 1600 0 0 {name=l74 lab=rep_o}
C {lab_pin.sym} 380 1630 0 1 {name=l75 lab=amp_t}
C {lab_pin.sym} 380 1600 0 1 {name=l76 lab=vss}
T {6.3 mV offset, 3 % of the swing} 400 1630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 1600 0 0 {name=Namp_b model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 740 1570 0 1 {name=l77 lab=vbp}
C {lab_pin.sym} 700 1600 0 0 {name=l78 lab=vmid}
C {lab_pin.sym} 740 1630 0 1 {name=l79 lab=amp_t}
C {lab_pin.sym} 740 1600 0 1 {name=l80 lab=vss}
T {matches Namp_a} 760 1630 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 1080 1600 0 0 {name=Namp_load model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1100 1570 0 1 {name=l81 lab=amp_d}
C {lab_pin.sym} 1060 1600 0 0 {name=l82 lab=amp_d}
C {lab_pin.sym} 1100 1630 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1100 1600 0 1 {name=l84 lab=vdd}
T {same offset as the pair} 1120 1630 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 0 1800 0 0 {name=Namp_out model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 1770 0 1 {name=l85 lab=vbp}
C {lab_pin.sym} -20 1800 0 0 {name=l86 lab=amp_d}
C {lab_pin.sym} 20 1830 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l88 lab=vdd}
T {matches Namp_load} 40 1830 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 360 1800 0 0 {name=Ccomp value="\{100f*cap_scale\}"}
C {lab_pin.sym} 360 1770 0 1 {name=l89 lab=vbp}
C {lab_pin.sym} 360 1830 0 1 {name=l90 lab=vss}
T {dominant pole, vbp settles in 0.6 ns at tt} 400 1830 0 0 0.2 0.2 {layer=8}
T {pump bias} 0 1930 0 0 0.3 0.3 {}
C {nfet.sym} 0 2000 0 0 {name=Npump_sink model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 20 1970 0 1 {name=l91 lab=pump_p}
C {lab_pin.sym} -20 2000 0 0 {name=l92 lab=bias_n}
C {lab_pin.sym} 20 2030 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l94 lab=vss}
T {2.5 uA} 40 2030 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 2000 0 0 {name=Npump_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 1970 0 1 {name=l95 lab=pump_p}
C {lab_pin.sym} 340 2000 0 0 {name=l96 lab=pump_p}
C {lab_pin.sym} 380 2030 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 380 2000 0 1 {name=l98 lab=vdd}
C {pfet.sym} 720 2000 0 0 {name=Npump_copy model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 740 1970 0 1 {name=l99 lab=pump_n}
C {lab_pin.sym} 700 2000 0 0 {name=l100 lab=pump_p}
C {lab_pin.sym} 740 2030 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 740 2000 0 1 {name=l102 lab=vdd}
T {matches Npump_p} 760 2030 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 2000 0 0 {name=Npump_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 1970 0 1 {name=l103 lab=pump_n}
C {lab_pin.sym} 1060 2000 0 0 {name=l104 lab=pump_n}
C {lab_pin.sym} 1100 2030 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1100 2000 0 1 {name=l106 lab=vss}
T {wire loads} 0 2130 0 0 0.3 0.3 {}
C {capacitor.sym} 0 2200 0 0 {name=Cwire_vctrl value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2170 0 1 {name=l107 lab=vctrl}
C {lab_pin.sym} 0 2230 0 1 {name=l108 lab=vss}
C {capacitor.sym} 360 2200 0 0 {name=Cwire_vbn value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2170 0 1 {name=l109 lab=vbn}
C {lab_pin.sym} 360 2230 0 1 {name=l110 lab=vss}
C {capacitor.sym} 720 2200 0 0 {name=Cwire_vbp value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2170 0 1 {name=l111 lab=vbp}
C {lab_pin.sym} 720 2230 0 1 {name=l112 lab=vss}
C {capacitor.sym} 1080 2200 0 0 {name=Cwire_bias_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2170 0 1 {name=l113 lab=bias_n}
C {lab_pin.sym} 1080 2230 0 1 {name=l114 lab=vss}
C {capacitor.sym} 0 2400 0 0 {name=Cwire_pump_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2370 0 1 {name=l115 lab=pump_p}
C {lab_pin.sym} 0 2430 0 1 {name=l116 lab=vss}
C {capacitor.sym} 360 2400 0 0 {name=Cwire_pump_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2370 0 1 {name=l117 lab=pump_n}
C {lab_pin.sym} 360 2430 0 1 {name=l118 lab=vss}
C {capacitor.sym} 720 2400 0 0 {name=Cwire_vmid value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2370 0 1 {name=l119 lab=vmid}
C {lab_pin.sym} 720 2430 0 1 {name=l120 lab=vss}
C {capacitor.sym} 1080 2400 0 0 {name=Cwire_center value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2370 0 1 {name=l121 lab=center}
C {lab_pin.sym} 1080 2430 0 1 {name=l122 lab=vss}
C {capacitor.sym} 0 2600 0 0 {name=Cwire_sum value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2570 0 1 {name=l123 lab=sum}
C {lab_pin.sym} 0 2630 0 1 {name=l124 lab=vss}
C {capacitor.sym} 360 2600 0 0 {name=Cwire_steer value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2570 0 1 {name=l125 lab=steer}
C {lab_pin.sym} 360 2630 0 1 {name=l126 lab=vss}
C {capacitor.sym} 720 2600 0 0 {name=Cwire_src_a value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2570 0 1 {name=l127 lab=src_a}
C {lab_pin.sym} 720 2630 0 1 {name=l128 lab=vss}
C {capacitor.sym} 1080 2600 0 0 {name=Cwire_src_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2570 0 1 {name=l129 lab=src_b}
C {lab_pin.sym} 1080 2630 0 1 {name=l130 lab=vss}
C {capacitor.sym} 0 2800 0 0 {name=Cwire_tail_d value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2770 0 1 {name=l131 lab=tail_d}
C {lab_pin.sym} 0 2830 0 1 {name=l132 lab=vss}
C {capacitor.sym} 360 2800 0 0 {name=Cwire_rep_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2770 0 1 {name=l133 lab=rep_t}
C {lab_pin.sym} 360 2830 0 1 {name=l134 lab=vss}
C {capacitor.sym} 720 2800 0 0 {name=Cwire_rep_o value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2770 0 1 {name=l135 lab=rep_o}
C {lab_pin.sym} 720 2830 0 1 {name=l136 lab=vss}
C {capacitor.sym} 1080 2800 0 0 {name=Cwire_rep_x value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2770 0 1 {name=l137 lab=rep_x}
C {lab_pin.sym} 1080 2830 0 1 {name=l138 lab=vss}
C {capacitor.sym} 0 3000 0 0 {name=Cwire_amp_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2970 0 1 {name=l139 lab=amp_t}
C {lab_pin.sym} 0 3030 0 1 {name=l140 lab=vss}
C {capacitor.sym} 360 3000 0 0 {name=Cwire_amp_d value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2970 0 1 {name=l141 lab=amp_d}
C {lab_pin.sym} 360 3030 0 1 {name=l142 lab=vss}
