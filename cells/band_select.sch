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
C {opin.sym} -300 120 0 0 {name=p5 lab=band0_b}
C {opin.sym} -300 150 0 0 {name=p6 lab=band1_b}
C {pfet.sym} 0 0 0 0 {name=Nband0_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=band0_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {drives ten static switch gates} 40 30 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 0 0 0 {name=Nband0_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=band0_b}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 720 0 0 0 {name=Nband1_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=band1_b}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=band1}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
C {nfet.sym} 1080 0 0 0 {name=Nband1_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=band1_b}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=band1}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {wire loads} 0 130 0 0 0.3 0.3 {}
C {capacitor.sym} 0 200 0 0 {name=Cwire_band0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 170 0 1 {name=l17 lab=band0}
C {lab_pin.sym} 0 230 0 1 {name=l18 lab=vss}
C {capacitor.sym} 360 200 0 0 {name=Cwire_band1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 170 0 1 {name=l19 lab=band1}
C {lab_pin.sym} 360 230 0 1 {name=l20 lab=vss}
C {capacitor.sym} 720 200 0 0 {name=Cwire_band0_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 170 0 1 {name=l21 lab=band0_b}
C {lab_pin.sym} 720 230 0 1 {name=l22 lab=vss}
C {capacitor.sym} 1080 200 0 0 {name=Cwire_band1_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 170 0 1 {name=l23 lab=band1_b}
C {lab_pin.sym} 1080 230 0 1 {name=l24 lab=vss}
