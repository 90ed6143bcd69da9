v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -570 1240 -570 {}
T {mixer    NMOS AND mixer with input select and RC filter} 0 -560 0 0 0.5 0.5 {}
L 4 0 -520 1240 -520 {}
C {iopin.sym} 40 -440 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 320 2 0 {name=p2 lab=vss}
C {ipin.sym} 40 0 0 0 {name=p3 lab=in0}
C {ipin.sym} 40 60 0 0 {name=p4 lab=in1}
C {ipin.sym} 40 520 0 0 {name=p5 lab=sel}
C {ipin.sym} 40 -230 0 0 {name=p6 lab=td}
C {opin.sym} 1060 -300 0 0 {name=p7 lab=out}
C {ipin.sym} 40 230 0 0 {name=p8 lab=bias_n}
T {select buffers} 160 350 0 0 0.3 0.3 {}
T {Both switch gates come from identical inverters so that the
conducting switch is held by the same pull-up in either state.
A stiff sel on one gate only shifted the legs apart by 0.8 ps.} 160 650 0 0 0.2 0.2 {}
N 200 400 520 400 {}
N 200 620 520 620 {}
N 40 520 160 520 {}
N 160 470 160 570 {}
N 160 470 180 470 {}
N 160 570 180 570 {}
N 220 400 220 440 {}
N 220 500 220 520 {}
N 220 520 220 540 {}
N 220 600 220 620 {}
N 220 520 460 520 {}
N 460 470 460 570 {}
N 460 470 480 470 {}
N 460 570 480 570 {}
N 520 400 520 440 {}
N 520 500 520 520 {}
N 520 520 520 540 {}
N 520 600 520 620 {}
N 520 520 600 520 {}
C {lab_pin.sym} 200 400 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 620 0 0 {name=l2 lab=vss}
C {pfet.sym} 200 470 2 1 {name=Nsel_b_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 470 0 1 {name=l3 lab=vdd}
T {holds the switch gate
against its own coupling} 245 406 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 200 570 0 0 {name=Nsel_b_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 570 0 1 {name=l4 lab=vss}
T {holds the switch gate
against its own coupling} 245 588 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 340 520 0 0 {name=l5 lab=sel_b}
C {pfet.sym} 500 470 2 1 {name=Nsel_t_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 470 0 1 {name=l6 lab=vdd}
T {matches Nsel_b_p} 545 418 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 500 570 0 0 {name=Nsel_t_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 570 0 1 {name=l7 lab=vss}
T {matches Nsel_b_n} 545 588 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 600 520 0 1 {name=l8 lab=sel_t}
T {load and filter} 660 -470 0 0 0.3 0.3 {}
N 40 -440 600 -440 {}
N 600 -440 600 -400 {}
N 600 -340 600 -300 {}
N 600 -300 960 -300 {}
N 960 -300 1060 -300 {}
N 960 -240 960 320 {}
C {resistor.sym} 600 -370 0 0 {name=Rload value="\{10k*res_scale\}"}
T {R*C 0.75 ns, 0.54 to 0.99 ns over corners} 610 -360 0 0 0.2 0.2 {layer=8}
C {capacitor.sym} 960 -270 0 0 {name=Cfilter value="\{75f*cap_scale\}"}
T {the 10 kOhm, 75 fF source the comparator expects} 975 -255 0 0 0.2 0.2 {layer=8}
T {delayed reference} 380 -300 0 0 0.3 0.3 {}
N 600 -300 600 -260 {}
N 40 -230 560 -230 {}
N 600 -200 600 -160 {}
N 400 -160 800 -160 {}
C {nfet.sym} 580 -230 0 0 {name=Ntd model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 600 -230 0 1 {name=l9 lab=vss}
T {a switch, its drop is small beside the tail's headroom} 605 -212 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 500 -160 0 0 {name=l10 lab=common}
T {leg 0} 240 -170 0 0 0.3 0.3 {}
N 400 -160 400 -130 {}
N 400 -70 400 -30 {}
N 40 0 360 0 {}
N 400 30 400 60 {}
C {nfet.sym} 380 -100 0 0 {name=Nsw0 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 360 -100 0 0 {name=l11 lab=sel_b}
C {lab_pin.sym} 400 -100 0 1 {name=l12 lab=vss}
T {static gate, wide to keep its drop small} 405 -82 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 400 -50 0 0 {name=l13 lab=leg0}
C {nfet.sym} 380 0 0 0 {name=Nin0 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 400 0 0 1 {name=l14 lab=vss}
T {5 mV sigma, 0.14 ps of edge timing} 405 18 0 0 0.2 0.2 {layer=8}
T {leg 1} 880 -170 0 0 0.3 0.3 {}
N 800 -160 800 -130 {}
N 800 -70 800 -30 {}
N 800 30 800 60 {}
C {nfet.sym} 820 -100 0 1 {name=Nsw1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 840 -100 0 1 {name=l15 lab=sel_t}
C {lab_pin.sym} 800 -100 0 0 {name=l16 lab=vss}
T {matches Nsw0} 795 -82 0 1 0.2 0.2 {layer=8}
C {lab_wire.sym} 800 -50 0 1 {name=l17 lab=leg1}
C {nfet.sym} 820 0 0 1 {name=Nin1 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 840 0 0 1 {name=l18 lab=in1}
C {lab_pin.sym} 800 0 0 0 {name=l19 lab=vss}
T {matches Nin0} 795 18 0 1 0.2 0.2 {layer=8}
T {tail} 430 90 0 0 0.3 0.3 {}
T {The tail alone sets the window current, so the track and replica
mixers match in gain as well as in offset. bias_n holds it in weak
inversion, where a single 48-fin device gave 13 mV sigma between
the mixers in auto-zero.} 660 350 0 0 0.2 0.2 {}
N 400 60 800 60 {}
N 600 60 600 90 {}
N 40 230 560 230 {}
N 520 120 520 230 {}
N 520 120 560 120 {}
N 600 150 600 200 {}
N 600 260 600 320 {}
N 40 320 960 320 {}
C {lab_wire.sym} 700 60 0 0 {name=l20 lab=tail}
C {nfet.sym} 580 120 0 0 {name=Ntail_a model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 600 120 0 1 {name=l21 lab=vss}
T {stacked pair acts as one long device, half the spread} 605 138 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 600 170 0 0 {name=l22 lab=stack}
C {nfet.sym} 580 230 0 0 {name=Ntail_b model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 600 230 0 1 {name=l23 lab=vss}
T {matches Ntail_a} 605 248 0 0 0.2 0.2 {layer=8}
