v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_buffer: drawn by tools/draw_schematic.py from cells/source/tap_buffer.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 90 0 0 {name=p4 lab=in_n}
C {ipin.sym} -300 120 0 0 {name=p5 lab=bias_n}
C {opin.sym} -300 150 0 0 {name=p6 lab=tap}
C {opin.sym} -300 180 0 0 {name=p7 lab=tap_b}
T {input pair} 0 -70 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin=90}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {45 uA, with the correction tail the diodes carry 105 uA} 40 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 0 0 0 {name=Nin_p model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=load_p}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {steers fully at 0.2 V, 1.2 fF a side with wire} 400 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 0 0 0 {name=Nin_n model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=load_n}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {matches Nin_p} 760 30 0 0 0.2 0.2 {layer=8}
T {diode loads} 0 130 0 0 0.3 0.3 {}
C {pfet.sym} 0 200 0 0 {name=Nload_p model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=load_p}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=load_p}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
T {low drop keeps both pairs saturated} 40 230 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 200 0 0 {name=Nload_n model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 380 170 0 1 {name=l17 lab=load_n}
C {lab_pin.sym} 340 200 0 0 {name=l18 lab=load_n}
C {lab_pin.sym} 380 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 380 200 0 1 {name=l20 lab=vdd}
T {matches Nload_p} 400 230 0 0 0.2 0.2 {layer=8}
T {correction pair} 0 330 0 0 0.3 0.3 {}
C {nfet.sym} 0 400 0 0 {name=Ncorr_tail model=nmos_lvt l=20n nfin=120}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=corr_t}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=bias_n}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {60 uA, tap 8 needs about 45 uA at ff with seed 7 (schematic)} 40 430 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 400 0 0 {name=Ncorr_p model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 380 370 0 1 {name=l25 lab=load_n}
C {lab_pin.sym} 340 400 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 380 430 0 1 {name=l27 lab=corr_t}
C {lab_pin.sym} 380 400 0 1 {name=l28 lab=vss}
T {weak inversion for the most steering a volt} 400 430 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 400 0 0 {name=Ncorr_n model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 740 370 0 1 {name=l29 lab=load_p}
C {lab_pin.sym} 700 400 0 0 {name=l30 lab=err_d}
C {lab_pin.sym} 740 430 0 1 {name=l31 lab=corr_t}
C {lab_pin.sym} 740 400 0 1 {name=l32 lab=vss}
T {matches Ncorr_p} 760 430 0 0 0.2 0.2 {layer=8}
T {converter} 0 530 0 0 0.3 0.3 {}
C {pfet.sym} 0 600 0 0 {name=Nconv_pu model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=conv}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=load_p}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {1.5x mirror} 40 630 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 600 0 0 {name=Nfold model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 380 570 0 1 {name=l37 lab=fold}
C {lab_pin.sym} 340 600 0 0 {name=l38 lab=load_n}
C {lab_pin.sym} 380 630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 380 600 0 1 {name=l40 lab=vdd}
T {matches Nconv_pu} 400 630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 600 0 0 {name=Nsink model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 740 570 0 1 {name=l41 lab=fold}
C {lab_pin.sym} 700 600 0 0 {name=l42 lab=fold}
C {lab_pin.sym} 740 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l44 lab=vss}
C {nfet.sym} 1080 600 0 0 {name=Nconv_pd model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1100 570 0 1 {name=l45 lab=conv}
C {lab_pin.sym} 1060 600 0 0 {name=l46 lab=fold}
C {lab_pin.sym} 1100 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l48 lab=vss}
T {offsets the extra mirror pole} 1120 630 0 0 0.2 0.2 {layer=8}
T {tap chain} 0 730 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=Ndrive_pu model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=drive}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=conv}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=vdd}
T {fan-out near 4} 40 830 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 800 0 0 {name=Ndrive_pd model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 380 770 0 1 {name=l53 lab=drive}
C {lab_pin.sym} 340 800 0 0 {name=l54 lab=conv}
C {lab_pin.sym} 380 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l56 lab=vss}
T {fan-out near 4} 400 830 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 720 800 0 0 {name=Ntap_pu model=pmos_lvt l=20n nfin=44}
C {lab_pin.sym} 740 770 0 1 {name=l57 lab=tap}
C {lab_pin.sym} 700 800 0 0 {name=l58 lab=drive}
C {lab_pin.sym} 740 830 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=l60 lab=vdd}
T {8 ps edge into the sampler and 20 fF} 760 830 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 800 0 0 {name=Ntap_pd model=nmos_lvt l=20n nfin=34}
C {lab_pin.sym} 1100 770 0 1 {name=l61 lab=tap}
C {lab_pin.sym} 1060 800 0 0 {name=l62 lab=drive}
C {lab_pin.sym} 1100 830 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1100 800 0 1 {name=l64 lab=vss}
T {NMOS is the stronger fin} 1120 830 0 0 0.2 0.2 {layer=8}
T {complement} 0 930 0 0 0.3 0.3 {}
C {pfet.sym} 0 1000 0 0 {name=Ntap_b_pu model=pmos_lvt l=20n nfin=34}
C {lab_pin.sym} 20 970 0 1 {name=l65 lab=tap_b}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=tap}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=vdd}
T {0.2 ps sigma at ss from the tap into the detector loads} 40 1030 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 1000 0 0 {name=Ntap_b_pd model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 380 970 0 1 {name=l69 lab=tap_b}
C {lab_pin.sym} 340 1000 0 0 {name=l70 lab=tap}
C {lab_pin.sym} 380 1030 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 1000 0 1 {name=l72 lab=vss}
T {centres the tap_b duty} 400 1030 0 0 0.2 0.2 {layer=8}
T {duty sense} 0 1130 0 0 0.3 0.3 {}
C {resistor.sym} 0 1200 0 0 {name=Rsense_p value="\{25k*res_scale\}"}
C {lab_pin.sym} 0 1170 0 1 {name=l73 lab=tap}
C {lab_pin.sym} 0 1230 0 1 {name=l74 lab=sense_p}
T {0.5 ns differential pole with Csense} 40 1230 0 0 0.2 0.2 {layer=8}
C {resistor.sym} 360 1200 0 0 {name=Rsense_n value="\{25k*res_scale\}"}
C {lab_pin.sym} 360 1170 0 1 {name=l75 lab=tap_b}
C {lab_pin.sym} 360 1230 0 1 {name=l76 lab=sense_n}
T {matches Rsense_p} 400 1230 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 720 1200 0 0 {name=Csense value="\{10f*cap_scale\}"}
C {lab_pin.sym} 720 1170 0 1 {name=l77 lab=sense_p}
C {lab_pin.sym} 720 1230 0 1 {name=l78 lab=sense_n}
T {keeps the ripple inside the amplifier's linear range} 760 1230 0 0 0.2 0.2 {layer=8}
T {error amplifier} 0 1330 0 0 0.3 0.3 {}
C {nfet.sym} 0 1400 0 0 {name=Nerr_tail model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 20 1370 0 1 {name=l79 lab=err_t}
C {lab_pin.sym} -20 1400 0 0 {name=l80 lab=bias_n}
C {lab_pin.sym} 20 1430 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l82 lab=vss}
T {10 uA} 40 1430 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 1400 0 0 {name=Nerr_p model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 380 1370 0 1 {name=l83 lab=err_d}
C {lab_pin.sym} 340 1400 0 0 {name=l84 lab=sense_p}
C {lab_pin.sym} 380 1430 0 1 {name=l85 lab=err_t}
C {lab_pin.sym} 380 1400 0 1 {name=l86 lab=vss}
T {3.6 mV sigma, 0.25 % of duty} 400 1430 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 1400 0 0 {name=Nerr_n model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 740 1370 0 1 {name=l87 lab=hold}
C {lab_pin.sym} 700 1400 0 0 {name=l88 lab=sense_n}
C {lab_pin.sym} 740 1430 0 1 {name=l89 lab=err_t}
C {lab_pin.sym} 740 1400 0 1 {name=l90 lab=vss}
T {matches Nerr_p} 760 1430 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 1080 1400 0 0 {name=Nerr_load model=pmos_lvt l=20n nfin=72}
C {lab_pin.sym} 1100 1370 0 1 {name=l91 lab=err_d}
C {lab_pin.sym} 1060 1400 0 0 {name=l92 lab=err_d}
C {lab_pin.sym} 1100 1430 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1100 1400 0 1 {name=l94 lab=vdd}
T {err_d is the resting level of hold} 1120 1430 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 0 1600 0 0 {name=Nerr_mirror model=pmos_lvt l=20n nfin=72}
C {lab_pin.sym} 20 1570 0 1 {name=l95 lab=hold}
C {lab_pin.sym} -20 1600 0 0 {name=l96 lab=err_d}
C {lab_pin.sym} 20 1630 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l98 lab=vdd}
T {matches Nerr_load} 40 1630 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 360 1600 0 0 {name=Chold value="\{100f*cap_scale\}"}
C {lab_pin.sym} 360 1570 0 1 {name=l99 lab=hold}
C {lab_pin.sym} 360 1630 0 1 {name=l100 lab=vss}
T {integrator, settles about 5.5 ns after power-up at ss} 400 1630 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 1730 0 0 0.3 0.3 {}
C {capacitor.sym} 0 1800 0 0 {name=Cwire_in_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1770 0 1 {name=l101 lab=in_p}
C {lab_pin.sym} 0 1830 0 1 {name=l102 lab=vss}
C {capacitor.sym} 360 1800 0 0 {name=Cwire_in_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1770 0 1 {name=l103 lab=in_n}
C {lab_pin.sym} 360 1830 0 1 {name=l104 lab=vss}
C {capacitor.sym} 720 1800 0 0 {name=Cwire_bias_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1770 0 1 {name=l105 lab=bias_n}
C {lab_pin.sym} 720 1830 0 1 {name=l106 lab=vss}
C {capacitor.sym} 1080 1800 0 0 {name=Cwire_tap value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1770 0 1 {name=l107 lab=tap}
C {lab_pin.sym} 1080 1830 0 1 {name=l108 lab=vss}
C {capacitor.sym} 0 2000 0 0 {name=Cwire_tap_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1970 0 1 {name=l109 lab=tap_b}
C {lab_pin.sym} 0 2030 0 1 {name=l110 lab=vss}
C {capacitor.sym} 360 2000 0 0 {name=Cwire_tail value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1970 0 1 {name=l111 lab=tail}
C {lab_pin.sym} 360 2030 0 1 {name=l112 lab=vss}
C {capacitor.sym} 720 2000 0 0 {name=Cwire_load_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1970 0 1 {name=l113 lab=load_p}
C {lab_pin.sym} 720 2030 0 1 {name=l114 lab=vss}
C {capacitor.sym} 1080 2000 0 0 {name=Cwire_load_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1970 0 1 {name=l115 lab=load_n}
C {lab_pin.sym} 1080 2030 0 1 {name=l116 lab=vss}
C {capacitor.sym} 0 2200 0 0 {name=Cwire_corr_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2170 0 1 {name=l117 lab=corr_t}
C {lab_pin.sym} 0 2230 0 1 {name=l118 lab=vss}
C {capacitor.sym} 360 2200 0 0 {name=Cwire_hold value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2170 0 1 {name=l119 lab=hold}
C {lab_pin.sym} 360 2230 0 1 {name=l120 lab=vss}
C {capacitor.sym} 720 2200 0 0 {name=Cwire_err_d value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2170 0 1 {name=l121 lab=err_d}
C {lab_pin.sym} 720 2230 0 1 {name=l122 lab=vss}
C {capacitor.sym} 1080 2200 0 0 {name=Cwire_conv value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2170 0 1 {name=l123 lab=conv}
C {lab_pin.sym} 1080 2230 0 1 {name=l124 lab=vss}
C {capacitor.sym} 0 2400 0 0 {name=Cwire_fold value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2370 0 1 {name=l125 lab=fold}
C {lab_pin.sym} 0 2430 0 1 {name=l126 lab=vss}
C {capacitor.sym} 360 2400 0 0 {name=Cwire_drive value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 2370 0 1 {name=l127 lab=drive}
C {lab_pin.sym} 360 2430 0 1 {name=l128 lab=vss}
C {capacitor.sym} 720 2400 0 0 {name=Cwire_sense_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2370 0 1 {name=l129 lab=sense_p}
C {lab_pin.sym} 720 2430 0 1 {name=l130 lab=vss}
C {capacitor.sym} 1080 2400 0 0 {name=Cwire_sense_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 2370 0 1 {name=l131 lab=sense_n}
C {lab_pin.sym} 1080 2430 0 1 {name=l132 lab=vss}
C {capacitor.sym} 0 2600 0 0 {name=Cwire_err_t value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2570 0 1 {name=l133 lab=err_t}
C {lab_pin.sym} 0 2630 0 1 {name=l134 lab=vss}
