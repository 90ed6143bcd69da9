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
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {80 uA, sets the converter speed and its spread} 40 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 0 0 0 {name=Nin_p model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=load_p}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {steers fully at 0.22 V, 1.2 fF a side with wire} 400 30 0 0 0.2 0.2 {layer=8}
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
T {wide for matching, low drop keeps the pair saturated} 40 230 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 200 0 0 {name=Nload_n model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 380 170 0 1 {name=l17 lab=load_n}
C {lab_pin.sym} 340 200 0 0 {name=l18 lab=load_n}
C {lab_pin.sym} 380 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 380 200 0 1 {name=l20 lab=vdd}
T {matches Nload_p} 400 230 0 0 0.2 0.2 {layer=8}
T {converter} 0 330 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=Nconv_pu model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=conv}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=load_p}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vdd}
T {2x mirror, wide for matching} 40 430 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 400 0 0 {name=Nfold model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 380 370 0 1 {name=l25 lab=fold}
C {lab_pin.sym} 340 400 0 0 {name=l26 lab=load_n}
C {lab_pin.sym} 380 430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 380 400 0 1 {name=l28 lab=vdd}
T {matches Nconv_pu} 400 430 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 400 0 0 {name=Nsink model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 740 370 0 1 {name=l29 lab=fold}
C {lab_pin.sym} 700 400 0 0 {name=l30 lab=fold}
C {lab_pin.sym} 740 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 740 400 0 1 {name=l32 lab=vss}
C {nfet.sym} 1080 400 0 0 {name=Nconv_pd model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 1100 370 0 1 {name=l33 lab=conv}
C {lab_pin.sym} 1060 400 0 0 {name=l34 lab=fold}
C {lab_pin.sym} 1100 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l36 lab=vss}
T {1.12x the sink to offset the extra mirror pole, centres the duty} 1120 430 0 0 0.2 0.2 {layer=8}
T {tap chain} 0 530 0 0 0.3 0.3 {}
C {pfet.sym} 0 600 0 0 {name=Ndrive_pu model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=drive}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=conv}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vdd}
T {fan-out near 4} 40 630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 600 0 0 {name=Ndrive_pd model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 380 570 0 1 {name=l41 lab=drive}
C {lab_pin.sym} 340 600 0 0 {name=l42 lab=conv}
C {lab_pin.sym} 380 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l44 lab=vss}
T {fan-out near 4} 400 630 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 720 600 0 0 {name=Ntap_pu model=pmos_lvt l=20n nfin=44}
C {lab_pin.sym} 740 570 0 1 {name=l45 lab=tap}
C {lab_pin.sym} 700 600 0 0 {name=l46 lab=drive}
C {lab_pin.sym} 740 630 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 740 600 0 1 {name=l48 lab=vdd}
T {8 ps edge into the sampler and 20 fF} 760 630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 600 0 0 {name=Ntap_pd model=nmos_lvt l=20n nfin=34}
C {lab_pin.sym} 1100 570 0 1 {name=l49 lab=tap}
C {lab_pin.sym} 1060 600 0 0 {name=l50 lab=drive}
C {lab_pin.sym} 1100 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l52 lab=vss}
T {NMOS is the stronger fin} 1120 630 0 0 0.2 0.2 {layer=8}
T {complement} 0 730 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=Ntap_b_pu model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 770 0 1 {name=l53 lab=tap_b}
C {lab_pin.sym} -20 800 0 0 {name=l54 lab=conv}
C {lab_pin.sym} 20 830 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l56 lab=vdd}
T {6 ps edge into about 1.5 fF} 40 830 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 800 0 0 {name=Ntap_b_pd model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 770 0 1 {name=l57 lab=tap_b}
C {lab_pin.sym} 340 800 0 0 {name=l58 lab=conv}
C {lab_pin.sym} 380 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l60 lab=vss}
T {centres the tap_b duty} 400 830 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 930 0 0 0.3 0.3 {}
C {capacitor.sym} 0 1000 0 0 {name=Cwire_in_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 970 0 1 {name=l61 lab=in_p}
C {lab_pin.sym} 0 1030 0 1 {name=l62 lab=vss}
C {capacitor.sym} 360 1000 0 0 {name=Cwire_in_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 970 0 1 {name=l63 lab=in_n}
C {lab_pin.sym} 360 1030 0 1 {name=l64 lab=vss}
C {capacitor.sym} 720 1000 0 0 {name=Cwire_bias_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 970 0 1 {name=l65 lab=bias_n}
C {lab_pin.sym} 720 1030 0 1 {name=l66 lab=vss}
C {capacitor.sym} 1080 1000 0 0 {name=Cwire_tap value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 970 0 1 {name=l67 lab=tap}
C {lab_pin.sym} 1080 1030 0 1 {name=l68 lab=vss}
C {capacitor.sym} 0 1200 0 0 {name=Cwire_tap_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1170 0 1 {name=l69 lab=tap_b}
C {lab_pin.sym} 0 1230 0 1 {name=l70 lab=vss}
C {capacitor.sym} 360 1200 0 0 {name=Cwire_tail value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1170 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 360 1230 0 1 {name=l72 lab=vss}
C {capacitor.sym} 720 1200 0 0 {name=Cwire_load_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1170 0 1 {name=l73 lab=load_p}
C {lab_pin.sym} 720 1230 0 1 {name=l74 lab=vss}
C {capacitor.sym} 1080 1200 0 0 {name=Cwire_load_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1170 0 1 {name=l75 lab=load_n}
C {lab_pin.sym} 1080 1230 0 1 {name=l76 lab=vss}
C {capacitor.sym} 0 1400 0 0 {name=Cwire_conv value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1370 0 1 {name=l77 lab=conv}
C {lab_pin.sym} 0 1430 0 1 {name=l78 lab=vss}
C {capacitor.sym} 360 1400 0 0 {name=Cwire_fold value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1370 0 1 {name=l79 lab=fold}
C {lab_pin.sym} 360 1430 0 1 {name=l80 lab=vss}
C {capacitor.sym} 720 1400 0 0 {name=Cwire_drive value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1370 0 1 {name=l81 lab=drive}
C {lab_pin.sym} 720 1430 0 1 {name=l82 lab=vss}
