v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump: drawn by tools/draw_schematic.py from cells/source/charge_pump.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=det_clk}
C {ipin.sym} -300 90 0 0 {name=p4 lab=decision}
C {ipin.sym} -300 120 0 0 {name=p5 lab=pump_enable}
C {ipin.sym} -300 150 0 0 {name=p6 lab=coarse}
C {ipin.sym} -300 180 0 0 {name=p7 lab=vctrl_reset}
C {ipin.sym} -300 210 0 0 {name=p8 lab=pump_p}
C {ipin.sym} -300 240 0 0 {name=p9 lab=pump_n}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vctrl}
T {input inverters} 0 -70 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nclk_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=det_clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 360 0 0 0 {name=Nclk_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=det_clk}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 720 0 0 0 {name=Ndec_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=decision_b}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=decision}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
C {nfet.sym} 1080 0 0 0 {name=Ndec_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=decision_b}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=decision}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
C {pfet.sym} 0 200 0 0 {name=Nrst_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=reset_b}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=vctrl_reset}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
C {nfet.sym} 360 200 0 0 {name=Nrst_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 380 170 0 1 {name=l21 lab=reset_b}
C {lab_pin.sym} 340 200 0 0 {name=l22 lab=vctrl_reset}
C {lab_pin.sym} 380 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 200 0 1 {name=l24 lab=vss}
T {up gate} 0 330 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=Nup_pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=up_b}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=clk_b}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vdd}
C {pfet.sym} 360 400 0 0 {name=Nup_pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 380 370 0 1 {name=l29 lab=up_b}
C {lab_pin.sym} 340 400 0 0 {name=l30 lab=decision_b}
C {lab_pin.sym} 380 430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 380 400 0 1 {name=l32 lab=vdd}
C {pfet.sym} 720 400 0 0 {name=Nup_pc model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 740 370 0 1 {name=l33 lab=up_b}
C {lab_pin.sym} 700 400 0 0 {name=l34 lab=pump_enable}
C {lab_pin.sym} 740 430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=l36 lab=vdd}
C {nfet.sym} 1080 400 0 0 {name=Nup_na model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1100 370 0 1 {name=l37 lab=up_b}
C {lab_pin.sym} 1060 400 0 0 {name=l38 lab=pump_enable}
C {lab_pin.sym} 1100 430 0 1 {name=l39 lab=up_m1}
C {lab_pin.sym} 1100 400 0 1 {name=l40 lab=vss}
C {nfet.sym} 0 600 0 0 {name=Nup_nb model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=up_m1}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=decision_b}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=up_m2}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
C {nfet.sym} 360 600 0 0 {name=Nup_nc model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 380 570 0 1 {name=l45 lab=up_m2}
C {lab_pin.sym} 340 600 0 0 {name=l46 lab=clk_b}
C {lab_pin.sym} 380 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l48 lab=vss}
T {clock nearest the rail} 400 630 0 0 0.2 0.2 {layer=8}
T {above vctrl. Allow a few ns for the gate to settle after coarse or pump_enable changes.} 0 730 0 0 0.3 0.3 {}
C {nfet.sym} 0 800 0 0 {name=Ngate_na model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=pump_p}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=pump_enable}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=gate_m}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=vss}
T {slvt and wide, only 0.2 V of drive at ss} 40 830 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 800 0 0 {name=Ngate_nb model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 380 770 0 1 {name=l53 lab=gate_m}
C {lab_pin.sym} 340 800 0 0 {name=l54 lab=coarse}
C {lab_pin.sym} 380 830 0 1 {name=l55 lab=coarse_gate}
C {lab_pin.sym} 380 800 0 1 {name=l56 lab=vss}
C {pfet.sym} 720 800 0 0 {name=Ngate_pa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 770 0 1 {name=l57 lab=coarse_gate}
C {lab_pin.sym} 700 800 0 0 {name=l58 lab=pump_enable}
C {lab_pin.sym} 740 830 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=l60 lab=vdd}
T {parks the mirror off while holding} 760 830 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 1080 800 0 0 {name=Ngate_pb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1100 770 0 1 {name=l61 lab=coarse_gate}
C {lab_pin.sym} 1060 800 0 0 {name=l62 lab=coarse}
C {lab_pin.sym} 1100 830 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1100 800 0 1 {name=l64 lab=vdd}
C {capacitor.sym} 0 1000 0 0 {name=Cgate value="\{10f*cap_scale\}"}
C {lab_pin.sym} 0 970 0 1 {name=l65 lab=coarse_gate}
C {lab_pin.sym} 0 1030 0 1 {name=l66 lab=vdd}
T {holds the gate against drain kicks} 40 1030 0 0 0.2 0.2 {layer=8}
T {One switch only, because at ss just 65 mV is left above vctrl = 0.6 V.} 0 1130 0 0 0.3 0.3 {}
C {pfet.sym} 0 1200 0 0 {name=Nupf_src model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=upf_d}
C {lab_pin.sym} -20 1200 0 0 {name=l68 lab=pump_p}
C {lab_pin.sym} 20 1230 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l70 lab=vdd}
T {4 to 3 matches the down branch} 40 1230 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 1200 0 0 {name=Nupf_sw model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 380 1170 0 1 {name=l71 lab=vctrl}
C {lab_pin.sym} 340 1200 0 0 {name=l72 lab=up_b}
C {lab_pin.sym} 380 1230 0 1 {name=l73 lab=upf_d}
C {lab_pin.sym} 380 1200 0 1 {name=l74 lab=vdd}
T {rvt and narrow for hold leakage} 400 1230 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 720 1200 0 0 {name=Nupc_src model=pmos_lvt l=20n nfin=23}
C {lab_pin.sym} 740 1170 0 1 {name=l75 lab=upc_d}
C {lab_pin.sym} 700 1200 0 0 {name=l76 lab=coarse_gate}
C {lab_pin.sym} 740 1230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 740 1200 0 1 {name=l78 lab=vdd}
T {under seven units, the fine switch drops more} 760 1230 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 1080 1200 0 0 {name=Nupc_sw model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1100 1170 0 1 {name=l79 lab=vctrl}
C {lab_pin.sym} 1060 1200 0 0 {name=l80 lab=up_b}
C {lab_pin.sym} 1100 1230 0 1 {name=l81 lab=upc_d}
C {lab_pin.sym} 1100 1200 0 1 {name=l82 lab=vdd}
T {largest hold leak, sized against droop} 1120 1230 0 0 0.2 0.2 {layer=8}
T {down branches} 0 1330 0 0 0.3 0.3 {}
C {nfet.sym} 0 1400 0 0 {name=Ndnf_src model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1370 0 1 {name=l83 lab=dnf_d}
C {lab_pin.sym} -20 1400 0 0 {name=l84 lab=pump_n}
C {lab_pin.sym} 20 1430 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l86 lab=vss}
C {nfet.sym} 360 1400 0 0 {name=Ndnf_clk model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 380 1370 0 1 {name=l87 lab=down_m1}
C {lab_pin.sym} 340 1400 0 0 {name=l88 lab=clk_b}
C {lab_pin.sym} 380 1430 0 1 {name=l89 lab=dnf_d}
C {lab_pin.sym} 380 1400 0 1 {name=l90 lab=vss}
C {nfet.sym} 720 1400 0 0 {name=Ndnc_src model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 740 1370 0 1 {name=l91 lab=dnc_d}
C {lab_pin.sym} 700 1400 0 0 {name=l92 lab=pump_n}
C {lab_pin.sym} 740 1430 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 740 1400 0 1 {name=l94 lab=vss}
T {under seven units, the fine source compresses more} 760 1430 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 1400 0 0 {name=Ndnc_sel model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1100 1370 0 1 {name=l95 lab=dnc_m}
C {lab_pin.sym} 1060 1400 0 0 {name=l96 lab=coarse}
C {lab_pin.sym} 1100 1430 0 1 {name=l97 lab=dnc_d}
C {lab_pin.sym} 1100 1400 0 1 {name=l98 lab=vss}
C {nfet.sym} 0 1600 0 0 {name=Ndnc_clk model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 20 1570 0 1 {name=l99 lab=down_m1}
C {lab_pin.sym} -20 1600 0 0 {name=l100 lab=clk_b}
C {lab_pin.sym} 20 1630 0 1 {name=l101 lab=dnc_m}
C {lab_pin.sym} 20 1600 0 1 {name=l102 lab=vss}
C {nfet.sym} 360 1600 0 0 {name=Ndn_dec model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 380 1570 0 1 {name=l103 lab=down_m2}
C {lab_pin.sym} 340 1600 0 0 {name=l104 lab=decision}
C {lab_pin.sym} 380 1630 0 1 {name=l105 lab=down_m1}
C {lab_pin.sym} 380 1600 0 1 {name=l106 lab=vss}
C {nfet.sym} 720 1600 0 0 {name=Ndn_en model=nmos_rvt l=20n nfin=40}
C {lab_pin.sym} 740 1570 0 1 {name=l107 lab=down_m3}
C {lab_pin.sym} 700 1600 0 0 {name=l108 lab=pump_enable}
C {lab_pin.sym} 740 1630 0 1 {name=l109 lab=down_m2}
C {lab_pin.sym} 740 1600 0 1 {name=l110 lab=vss}
T {leak offsets part of the up switches} 760 1630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 1600 0 0 {name=Ndn_rst model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1100 1570 0 1 {name=l111 lab=vctrl}
C {lab_pin.sym} 1060 1600 0 0 {name=l112 lab=reset_b}
C {lab_pin.sym} 1100 1630 0 1 {name=l113 lab=down_m3}
C {lab_pin.sym} 1100 1600 0 1 {name=l114 lab=vss}
T {opens the sink during reset} 1120 1630 0 0 0.2 0.2 {layer=8}
T {reset switch} 0 1730 0 0 0.3 0.3 {}
C {pfet.sym} 0 1800 0 0 {name=Nreset_a model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 1770 0 1 {name=l115 lab=reset_m}
C {lab_pin.sym} -20 1800 0 0 {name=l116 lab=reset_b}
C {lab_pin.sym} 20 1830 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l118 lab=vdd}
T {stacked to cut the hold leakage} 40 1830 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 1800 0 0 {name=Nreset_b model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 380 1770 0 1 {name=l119 lab=vctrl}
C {lab_pin.sym} 340 1800 0 0 {name=l120 lab=reset_b}
C {lab_pin.sym} 380 1830 0 1 {name=l121 lab=reset_m}
C {lab_pin.sym} 380 1800 0 1 {name=l122 lab=vdd}
T {0.25 V to 0.6 V in about 40 ns at ss} 400 1830 0 0 0.2 0.2 {layer=8}
T {control capacitor} 0 1930 0 0 0.3 0.3 {}
C {capacitor.sym} 0 2000 0 0 {name=Cctrl value="\{2.4p*cap_scale\}"}
C {lab_pin.sym} 0 1970 0 1 {name=l123 lab=vctrl}
C {lab_pin.sym} 0 2030 0 1 {name=l124 lab=vss}
T {1.7 mV, about 0.4 ps, a fine step at 5 GHz} 40 2030 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 2130 0 0 0.3 0.3 {}
C {capacitor.sym} 0 2200 0 0 {name=Cwire_det_clk value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2170 0 1 {name=l125 lab=det_clk}
C {lab_pin.sym} 0 2230 0 1 {name=l126 lab=vss}
C {capacitor.sym} 360 2200 0 0 {name=Cwire_decision value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2170 0 1 {name=l127 lab=decision}
C {lab_pin.sym} 360 2230 0 1 {name=l128 lab=vss}
C {capacitor.sym} 720 2200 0 0 {name=Cwire_pump_enable value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2170 0 1 {name=l129 lab=pump_enable}
C {lab_pin.sym} 720 2230 0 1 {name=l130 lab=vss}
C {capacitor.sym} 1080 2200 0 0 {name=Cwire_coarse value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2170 0 1 {name=l131 lab=coarse}
C {lab_pin.sym} 1080 2230 0 1 {name=l132 lab=vss}
C {capacitor.sym} 0 2400 0 0 {name=Cwire_vctrl_reset value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2370 0 1 {name=l133 lab=vctrl_reset}
C {lab_pin.sym} 0 2430 0 1 {name=l134 lab=vss}
C {capacitor.sym} 360 2400 0 0 {name=Cwire_pump_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2370 0 1 {name=l135 lab=pump_p}
C {lab_pin.sym} 360 2430 0 1 {name=l136 lab=vss}
C {capacitor.sym} 720 2400 0 0 {name=Cwire_pump_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2370 0 1 {name=l137 lab=pump_n}
C {lab_pin.sym} 720 2430 0 1 {name=l138 lab=vss}
C {capacitor.sym} 1080 2400 0 0 {name=Cwire_vctrl value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2370 0 1 {name=l139 lab=vctrl}
C {lab_pin.sym} 1080 2430 0 1 {name=l140 lab=vss}
C {capacitor.sym} 0 2600 0 0 {name=Cwire_clk_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2570 0 1 {name=l141 lab=clk_b}
C {lab_pin.sym} 0 2630 0 1 {name=l142 lab=vss}
C {capacitor.sym} 360 2600 0 0 {name=Cwire_decision_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2570 0 1 {name=l143 lab=decision_b}
C {lab_pin.sym} 360 2630 0 1 {name=l144 lab=vss}
C {capacitor.sym} 720 2600 0 0 {name=Cwire_reset_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2570 0 1 {name=l145 lab=reset_b}
C {lab_pin.sym} 720 2630 0 1 {name=l146 lab=vss}
C {capacitor.sym} 1080 2600 0 0 {name=Cwire_up_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2570 0 1 {name=l147 lab=up_b}
C {lab_pin.sym} 1080 2630 0 1 {name=l148 lab=vss}
C {capacitor.sym} 0 2800 0 0 {name=Cwire_up_m1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2770 0 1 {name=l149 lab=up_m1}
C {lab_pin.sym} 0 2830 0 1 {name=l150 lab=vss}
C {capacitor.sym} 360 2800 0 0 {name=Cwire_up_m2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2770 0 1 {name=l151 lab=up_m2}
C {lab_pin.sym} 360 2830 0 1 {name=l152 lab=vss}
C {capacitor.sym} 720 2800 0 0 {name=Cwire_gate_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2770 0 1 {name=l153 lab=gate_m}
C {lab_pin.sym} 720 2830 0 1 {name=l154 lab=vss}
C {capacitor.sym} 1080 2800 0 0 {name=Cwire_coarse_gate value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2770 0 1 {name=l155 lab=coarse_gate}
C {lab_pin.sym} 1080 2830 0 1 {name=l156 lab=vss}
C {capacitor.sym} 0 3000 0 0 {name=Cwire_upf_d value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2970 0 1 {name=l157 lab=upf_d}
C {lab_pin.sym} 0 3030 0 1 {name=l158 lab=vss}
C {capacitor.sym} 360 3000 0 0 {name=Cwire_upc_d value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2970 0 1 {name=l159 lab=upc_d}
C {lab_pin.sym} 360 3030 0 1 {name=l160 lab=vss}
C {capacitor.sym} 720 3000 0 0 {name=Cwire_dnf_d value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2970 0 1 {name=l161 lab=dnf_d}
C {lab_pin.sym} 720 3030 0 1 {name=l162 lab=vss}
C {capacitor.sym} 1080 3000 0 0 {name=Cwire_down_m1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2970 0 1 {name=l163 lab=down_m1}
C {lab_pin.sym} 1080 3030 0 1 {name=l164 lab=vss}
C {capacitor.sym} 0 3200 0 0 {name=Cwire_dnc_d value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3170 0 1 {name=l165 lab=dnc_d}
C {lab_pin.sym} 0 3230 0 1 {name=l166 lab=vss}
C {capacitor.sym} 360 3200 0 0 {name=Cwire_dnc_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 3170 0 1 {name=l167 lab=dnc_m}
C {lab_pin.sym} 360 3230 0 1 {name=l168 lab=vss}
C {capacitor.sym} 720 3200 0 0 {name=Cwire_down_m2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3170 0 1 {name=l169 lab=down_m2}
C {lab_pin.sym} 720 3230 0 1 {name=l170 lab=vss}
C {capacitor.sym} 1080 3200 0 0 {name=Cwire_down_m3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 3170 0 1 {name=l171 lab=down_m3}
C {lab_pin.sym} 1080 3230 0 1 {name=l172 lab=vss}
C {capacitor.sym} 0 3400 0 0 {name=Cwire_reset_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3370 0 1 {name=l173 lab=reset_m}
C {lab_pin.sym} 0 3430 0 1 {name=l174 lab=vss}
