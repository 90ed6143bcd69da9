v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band_select: drawn by tools/draw_schematic.py from cells/source/band_select.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=band0}
C {ipin.sym} -300 90 0 0 {name=p4 lab=band1}
C {opin.sym} -300 120 0 0 {name=p5 lab=step1_b}
C {opin.sym} -300 150 0 0 {name=p6 lab=step2_b}
C {opin.sym} -300 180 0 0 {name=p7 lab=step3_b}
T {step 1, band 1 and above} 0 -70 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nstep1_pa model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=step1_m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {series pair drives ten static switch gates} 40 30 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 0 0 0 {name=Nstep1_pb model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=step1_b}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=band1}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=step1_m}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {nfet.sym} 720 0 0 0 {name=Nstep1_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=step1_b}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=band0}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
C {nfet.sym} 1080 0 0 0 {name=Nstep1_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=step1_b}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=band1}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {step 2, band 2 and above} 0 130 0 0 0.3 0.3 {}
C {pfet.sym} 0 200 0 0 {name=Nstep2_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=step2_b}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=band1}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {drives ten static switch gates} 40 230 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 200 0 0 {name=Nstep2_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 170 0 1 {name=l21 lab=step2_b}
C {lab_pin.sym} 340 200 0 0 {name=l22 lab=band1}
C {lab_pin.sym} 380 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 200 0 1 {name=l24 lab=vss}
T {step 3, band 3} 0 330 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=Nstep3_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=step3_b}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=band0}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vdd}
T {drives ten static switch gates} 40 430 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 400 0 0 {name=Nstep3_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 370 0 1 {name=l29 lab=step3_b}
C {lab_pin.sym} 340 400 0 0 {name=l30 lab=band1}
C {lab_pin.sym} 380 430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 380 400 0 1 {name=l32 lab=vdd}
C {nfet.sym} 720 400 0 0 {name=Nstep3_na model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 740 370 0 1 {name=l33 lab=step3_b}
C {lab_pin.sym} 700 400 0 0 {name=l34 lab=band0}
C {lab_pin.sym} 740 430 0 1 {name=l35 lab=step3_m}
C {lab_pin.sym} 740 400 0 1 {name=l36 lab=vss}
T {series pair} 760 430 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 400 0 0 {name=Nstep3_nb model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 370 0 1 {name=l37 lab=step3_m}
C {lab_pin.sym} 1060 400 0 0 {name=l38 lab=band1}
C {lab_pin.sym} 1100 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l40 lab=vss}
T {wire loads} 0 530 0 0 0.3 0.3 {}
C {capacitor.sym} 0 600 0 0 {name=Cwire_band0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 570 0 1 {name=l41 lab=band0}
C {lab_pin.sym} 0 630 0 1 {name=l42 lab=vss}
C {capacitor.sym} 360 600 0 0 {name=Cwire_band1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 570 0 1 {name=l43 lab=band1}
C {lab_pin.sym} 360 630 0 1 {name=l44 lab=vss}
C {capacitor.sym} 720 600 0 0 {name=Cwire_step1_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 570 0 1 {name=l45 lab=step1_b}
C {lab_pin.sym} 720 630 0 1 {name=l46 lab=vss}
C {capacitor.sym} 1080 600 0 0 {name=Cwire_step2_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 570 0 1 {name=l47 lab=step2_b}
C {lab_pin.sym} 1080 630 0 1 {name=l48 lab=vss}
C {capacitor.sym} 0 800 0 0 {name=Cwire_step3_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 770 0 1 {name=l49 lab=step3_b}
C {lab_pin.sym} 0 830 0 1 {name=l50 lab=vss}
C {capacitor.sym} 360 800 0 0 {name=Cwire_step1_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 770 0 1 {name=l51 lab=step1_m}
C {lab_pin.sym} 360 830 0 1 {name=l52 lab=vss}
C {capacitor.sym} 720 800 0 0 {name=Cwire_step3_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 770 0 1 {name=l53 lab=step3_m}
C {lab_pin.sym} 720 830 0 1 {name=l54 lab=vss}
