v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_divide2: drawn by tools/draw_schematic.py from cells/source/tspc_divide2.sp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=clk}
C {opin.sym} -300 90 0 0 {name=p4 lab=out}
T {input stage} 0 -70 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nin_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=in_m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=state_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {series pair, twice the pull-down} 40 30 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 360 0 0 0 {name=Nin_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=sample}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=in_m}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {nfet.sym} 720 0 0 0 {name=Nin_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=sample}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=state_b}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {precharge stage} 0 130 0 0 0.3 0.3 {}
C {pfet.sym} 0 200 0 0 {name=Npre_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=eval}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
C {nfet.sym} 360 200 0 0 {name=Npre_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 170 0 1 {name=l17 lab=eval}
C {lab_pin.sym} 340 200 0 0 {name=l18 lab=sample}
C {lab_pin.sym} 380 230 0 1 {name=l19 lab=eval_m}
C {lab_pin.sym} 380 200 0 1 {name=l20 lab=vss}
C {nfet.sym} 720 200 0 0 {name=Npre_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 170 0 1 {name=l21 lab=eval_m}
C {lab_pin.sym} 700 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 740 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l24 lab=vss}
T {output stage} 0 330 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=Nhold_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=state_b}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=eval}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vdd}
C {nfet.sym} 360 400 0 0 {name=Nhold_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 370 0 1 {name=l29 lab=state_b}
C {lab_pin.sym} 340 400 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 380 430 0 1 {name=l31 lab=hold_m}
C {lab_pin.sym} 380 400 0 1 {name=l32 lab=vss}
C {nfet.sym} 720 400 0 0 {name=Nhold_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 370 0 1 {name=l33 lab=hold_m}
C {lab_pin.sym} 700 400 0 0 {name=l34 lab=eval}
C {lab_pin.sym} 740 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 740 400 0 1 {name=l36 lab=vss}
T {output buffer} 0 530 0 0 0.3 0.3 {}
C {pfet.sym} 0 600 0 0 {name=Nout_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=state_b}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vdd}
T {drives the next divider or about 5 fF} 40 630 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 600 0 0 {name=Nout_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 570 0 1 {name=l41 lab=out}
C {lab_pin.sym} 340 600 0 0 {name=l42 lab=state_b}
C {lab_pin.sym} 380 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l44 lab=vss}
T {state keeper} 0 730 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=Nkeep_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l45 lab=state_b}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=out}
C {lab_pin.sym} 20 830 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l48 lab=vdd}
T {weak, the output stage overrides it} 40 830 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 360 800 0 0 {name=Nkeep_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 380 770 0 1 {name=l49 lab=state_b}
C {lab_pin.sym} 340 800 0 0 {name=l50 lab=out}
C {lab_pin.sym} 380 830 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l52 lab=vss}
T {holds state_b while clk is low} 400 830 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 930 0 0 0.3 0.3 {}
C {capacitor.sym} 0 1000 0 0 {name=Cwire_clk value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 970 0 1 {name=l53 lab=clk}
C {lab_pin.sym} 0 1030 0 1 {name=l54 lab=vss}
C {capacitor.sym} 360 1000 0 0 {name=Cwire_out value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 970 0 1 {name=l55 lab=out}
C {lab_pin.sym} 360 1030 0 1 {name=l56 lab=vss}
C {capacitor.sym} 720 1000 0 0 {name=Cwire_in_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 970 0 1 {name=l57 lab=in_m}
C {lab_pin.sym} 720 1030 0 1 {name=l58 lab=vss}
C {capacitor.sym} 1080 1000 0 0 {name=Cwire_state_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 970 0 1 {name=l59 lab=state_b}
C {lab_pin.sym} 1080 1030 0 1 {name=l60 lab=vss}
C {capacitor.sym} 0 1200 0 0 {name=Cwire_sample value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1170 0 1 {name=l61 lab=sample}
C {lab_pin.sym} 0 1230 0 1 {name=l62 lab=vss}
C {capacitor.sym} 360 1200 0 0 {name=Cwire_eval value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1170 0 1 {name=l63 lab=eval}
C {lab_pin.sym} 360 1230 0 1 {name=l64 lab=vss}
C {capacitor.sym} 720 1200 0 0 {name=Cwire_eval_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1170 0 1 {name=l65 lab=eval_m}
C {lab_pin.sym} 720 1230 0 1 {name=l66 lab=vss}
C {capacitor.sym} 1080 1200 0 0 {name=Cwire_hold_m value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1170 0 1 {name=l67 lab=hold_m}
C {lab_pin.sym} 1080 1230 0 1 {name=l68 lab=vss}
