v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_stage: drawn by tools/draw_schematic.py from cells/source/delay_stage.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 90 0 0 {name=p4 lab=in_n}
C {opin.sym} -300 120 0 0 {name=p5 lab=out_p}
C {opin.sym} -300 150 0 0 {name=p6 lab=out_n}
C {ipin.sym} -300 180 0 0 {name=p7 lab=vbn}
C {ipin.sym} -300 210 0 0 {name=p8 lab=vbp}
C {ipin.sym} -300 240 0 0 {name=p9 lab=step1_b}
C {ipin.sym} -300 270 0 0 {name=p10 lab=step2_b}
C {ipin.sym} -300 300 0 0 {name=p11 lab=step3_b}
T {main pair} 0 -70 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {keeps current mismatch small} 40 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 0 0 0 {name=Nin_p model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {weak inversion, steers with the least input} 400 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 0 0 0 {name=Nin_n model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {matches Nin_p} 760 30 0 0 0.2 0.2 {layer=8}
T {phase aligner} 0 130 0 0 0.3 0.3 {}
C {nfet.sym} 0 200 0 0 {name=Naux model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=tail_x}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {half the main tail} 40 230 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 200 0 0 {name=Nx_p model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 380 170 0 1 {name=l17 lab=out_n}
C {lab_pin.sym} 340 200 0 0 {name=l18 lab=out_p}
C {lab_pin.sym} 380 230 0 1 {name=l19 lab=tail_x}
C {lab_pin.sym} 380 200 0 1 {name=l20 lab=vss}
T {half the main pair} 400 230 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 200 0 0 {name=Nx_n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 740 170 0 1 {name=l21 lab=out_p}
C {lab_pin.sym} 700 200 0 0 {name=l22 lab=out_n}
C {lab_pin.sym} 740 230 0 1 {name=l23 lab=tail_x}
C {lab_pin.sym} 740 200 0 1 {name=l24 lab=vss}
T {matches Nx_p} 760 230 0 0 0.2 0.2 {layer=8}
T {triode loads} 0 330 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=Nload_p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=out_p}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vdd}
T {vbp stays inside the amplifier range at ss} 40 430 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 400 0 0 {name=Nload_n model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 380 370 0 1 {name=l29 lab=out_n}
C {lab_pin.sym} 340 400 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 380 430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 380 400 0 1 {name=l32 lab=vdd}
T {matches Nload_p} 400 430 0 0 0.2 0.2 {layer=8}
T {fixed load} 0 530 0 0 0.3 0.3 {}
C {capacitor.sym} 0 600 0 0 {name=Cfix_p value="\{5.3f*cap_scale\}"}
C {lab_pin.sym} 0 570 0 1 {name=l33 lab=out_p}
C {lab_pin.sym} 0 630 0 1 {name=l34 lab=vss}
T {band 0 at 22 ps a stage at ss and the high guard} 40 630 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 360 600 0 0 {name=Cfix_n value="\{5.3f*cap_scale\}"}
C {lab_pin.sym} 360 570 0 1 {name=l35 lab=out_n}
C {lab_pin.sym} 360 630 0 1 {name=l36 lab=vss}
T {matches Cfix_p} 400 630 0 0 0.2 0.2 {layer=8}
T {band step 1} 0 730 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=Ns1_p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 770 0 1 {name=l37 lab=cap1_p}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=step1_b}
C {lab_pin.sym} 20 830 0 1 {name=l39 lab=out_p}
C {lab_pin.sym} 20 800 0 1 {name=l40 lab=vdd}
T {PMOS conducts at the CML levels} 40 830 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 800 0 0 {name=Ns1_n model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 380 770 0 1 {name=l41 lab=cap1_n}
C {lab_pin.sym} 340 800 0 0 {name=l42 lab=step1_b}
C {lab_pin.sym} 380 830 0 1 {name=l43 lab=out_n}
C {lab_pin.sym} 380 800 0 1 {name=l44 lab=vdd}
T {matches Ns1_p} 400 830 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 720 800 0 0 {name=Cs1_p value="\{4.7f*cap_scale\}"}
C {lab_pin.sym} 720 770 0 1 {name=l45 lab=cap1_p}
C {lab_pin.sym} 720 830 0 1 {name=l46 lab=vss}
T {band 1 at 1.28 x band 0 at ss} 760 830 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 1080 800 0 0 {name=Cs1_n value="\{4.7f*cap_scale\}"}
C {lab_pin.sym} 1080 770 0 1 {name=l47 lab=cap1_n}
C {lab_pin.sym} 1080 830 0 1 {name=l48 lab=vss}
T {matches Cs1_p} 1120 830 0 0 0.2 0.2 {layer=8}
T {band step 2} 0 930 0 0 0.3 0.3 {}
C {pfet.sym} 0 1000 0 0 {name=Ns2_p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 970 0 1 {name=l49 lab=cap2_p}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=step2_b}
C {lab_pin.sym} 20 1030 0 1 {name=l51 lab=out_p}
C {lab_pin.sym} 20 1000 0 1 {name=l52 lab=vdd}
T {same RC as the step 1 switch} 40 1030 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 1000 0 0 {name=Ns2_n model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 380 970 0 1 {name=l53 lab=cap2_n}
C {lab_pin.sym} 340 1000 0 0 {name=l54 lab=step2_b}
C {lab_pin.sym} 380 1030 0 1 {name=l55 lab=out_n}
C {lab_pin.sym} 380 1000 0 1 {name=l56 lab=vdd}
T {matches Ns2_p} 400 1030 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 720 1000 0 0 {name=Cs2_p value="\{5.0f*cap_scale\}"}
C {lab_pin.sym} 720 970 0 1 {name=l57 lab=cap2_p}
C {lab_pin.sym} 720 1030 0 1 {name=l58 lab=vss}
T {band 2 at 1.42 x band 1 at ss} 760 1030 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 1080 1000 0 0 {name=Cs2_n value="\{5.0f*cap_scale\}"}
C {lab_pin.sym} 1080 970 0 1 {name=l59 lab=cap2_n}
C {lab_pin.sym} 1080 1030 0 1 {name=l60 lab=vss}
T {matches Cs2_p} 1120 1030 0 0 0.2 0.2 {layer=8}
T {band step 3} 0 1130 0 0 0.3 0.3 {}
C {pfet.sym} 0 1200 0 0 {name=Ns3_p model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 20 1170 0 1 {name=l61 lab=cap3_p}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=step3_b}
C {lab_pin.sym} 20 1230 0 1 {name=l63 lab=out_p}
C {lab_pin.sym} 20 1200 0 1 {name=l64 lab=vdd}
T {same RC as the step 1 switch} 40 1230 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 1200 0 0 {name=Ns3_n model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 380 1170 0 1 {name=l65 lab=cap3_n}
C {lab_pin.sym} 340 1200 0 0 {name=l66 lab=step3_b}
C {lab_pin.sym} 380 1230 0 1 {name=l67 lab=out_n}
C {lab_pin.sym} 380 1200 0 1 {name=l68 lab=vdd}
T {matches Ns3_p} 400 1230 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 720 1200 0 0 {name=Cs3_p value="\{7.1f*cap_scale\}"}
C {lab_pin.sym} 720 1170 0 1 {name=l69 lab=cap3_p}
C {lab_pin.sym} 720 1230 0 1 {name=l70 lab=vss}
T {band 3 at 1.46 x band 2 at ss} 760 1230 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 1080 1200 0 0 {name=Cs3_n value="\{7.1f*cap_scale\}"}
C {lab_pin.sym} 1080 1170 0 1 {name=l71 lab=cap3_n}
C {lab_pin.sym} 1080 1230 0 1 {name=l72 lab=vss}
T {matches Cs3_p} 1120 1230 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 1330 0 0 0.3 0.3 {}
C {capacitor.sym} 0 1400 0 0 {name=Cwire_in_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1370 0 1 {name=l73 lab=in_p}
C {lab_pin.sym} 0 1430 0 1 {name=l74 lab=vss}
C {capacitor.sym} 360 1400 0 0 {name=Cwire_in_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1370 0 1 {name=l75 lab=in_n}
C {lab_pin.sym} 360 1430 0 1 {name=l76 lab=vss}
C {capacitor.sym} 720 1400 0 0 {name=Cwire_out_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1370 0 1 {name=l77 lab=out_p}
C {lab_pin.sym} 720 1430 0 1 {name=l78 lab=vss}
C {capacitor.sym} 1080 1400 0 0 {name=Cwire_out_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1370 0 1 {name=l79 lab=out_n}
C {lab_pin.sym} 1080 1430 0 1 {name=l80 lab=vss}
C {capacitor.sym} 0 1600 0 0 {name=Cwire_vbn value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1570 0 1 {name=l81 lab=vbn}
C {lab_pin.sym} 0 1630 0 1 {name=l82 lab=vss}
C {capacitor.sym} 360 1600 0 0 {name=Cwire_vbp value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1570 0 1 {name=l83 lab=vbp}
C {lab_pin.sym} 360 1630 0 1 {name=l84 lab=vss}
C {capacitor.sym} 720 1600 0 0 {name=Cwire_step1_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1570 0 1 {name=l85 lab=step1_b}
C {lab_pin.sym} 720 1630 0 1 {name=l86 lab=vss}
C {capacitor.sym} 1080 1600 0 0 {name=Cwire_step2_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1570 0 1 {name=l87 lab=step2_b}
C {lab_pin.sym} 1080 1630 0 1 {name=l88 lab=vss}
C {capacitor.sym} 0 1800 0 0 {name=Cwire_step3_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1770 0 1 {name=l89 lab=step3_b}
C {lab_pin.sym} 0 1830 0 1 {name=l90 lab=vss}
C {capacitor.sym} 360 1800 0 0 {name=Cwire_tail value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1770 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 360 1830 0 1 {name=l92 lab=vss}
C {capacitor.sym} 720 1800 0 0 {name=Cwire_tail_x value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1770 0 1 {name=l93 lab=tail_x}
C {lab_pin.sym} 720 1830 0 1 {name=l94 lab=vss}
C {capacitor.sym} 1080 1800 0 0 {name=Cwire_cap1_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1770 0 1 {name=l95 lab=cap1_p}
C {lab_pin.sym} 1080 1830 0 1 {name=l96 lab=vss}
C {capacitor.sym} 0 2000 0 0 {name=Cwire_cap1_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1970 0 1 {name=l97 lab=cap1_n}
C {lab_pin.sym} 0 2030 0 1 {name=l98 lab=vss}
C {capacitor.sym} 360 2000 0 0 {name=Cwire_cap2_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1970 0 1 {name=l99 lab=cap2_p}
C {lab_pin.sym} 360 2030 0 1 {name=l100 lab=vss}
C {capacitor.sym} 720 2000 0 0 {name=Cwire_cap2_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1970 0 1 {name=l101 lab=cap2_n}
C {lab_pin.sym} 720 2030 0 1 {name=l102 lab=vss}
C {capacitor.sym} 1080 2000 0 0 {name=Cwire_cap3_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1970 0 1 {name=l103 lab=cap3_p}
C {lab_pin.sym} 1080 2030 0 1 {name=l104 lab=vss}
C {capacitor.sym} 0 2200 0 0 {name=Cwire_cap3_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2170 0 1 {name=l105 lab=cap3_n}
C {lab_pin.sym} 0 2230 0 1 {name=l106 lab=vss}
