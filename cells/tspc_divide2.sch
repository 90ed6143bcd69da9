v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -170 1340 -170 {}
T {tspc_divide2    TSPC divide-by-two with state keeper} 0 -160 0 0 0.5 0.5 {}
L 4 0 -120 1340 -120 {}
C {iopin.sym} 40 0 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 360 2 0 {name=p2 lab=vss}
C {ipin.sym} 40 150 0 0 {name=p3 lab=clk}
C {opin.sym} 1240 120 0 0 {name=p4 lab=out}
N 40 0 1100 0 {}
N 40 360 1100 360 {}
T {input stage} 160 -50 0 0 0.3 0.3 {}
N 200 0 200 30 {}
N 200 90 200 120 {}
N 40 150 160 150 {}
N 200 180 200 210 {}
N 200 210 200 240 {}
N 200 210 460 210 {}
N 200 300 200 360 {}
C {pfet.sym} 180 60 2 1 {name=Nin_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 160 60 0 0 {name=l1 lab=state_b}
C {lab_pin.sym} 200 60 0 1 {name=l2 lab=vdd}
T {series pair, twice the pull-down} 225 88 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 200 110 0 0 {name=l3 lab=in_m}
C {pfet.sym} 180 150 2 1 {name=Nin_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 200 150 0 1 {name=l4 lab=vdd}
C {nfet.sym} 180 270 0 0 {name=Nin_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 160 270 0 0 {name=l5 lab=state_b}
C {lab_pin.sym} 200 270 0 1 {name=l6 lab=vss}
C {lab_wire.sym} 340 210 0 0 {name=l7 lab=sample}
T {precharge stage} 460 -50 0 0 0.3 0.3 {}
N 500 0 500 30 {}
N 500 90 500 120 {}
N 500 120 500 180 {}
N 500 120 700 120 {}
N 500 240 500 270 {}
N 500 330 500 360 {}
C {pfet.sym} 480 60 2 1 {name=Npre_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 60 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 500 60 0 1 {name=l9 lab=vdd}
C {lab_wire.sym} 620 120 0 0 {name=l10 lab=eval}
C {nfet.sym} 480 210 0 0 {name=Npre_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 210 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 500 260 0 0 {name=l12 lab=eval_m}
C {nfet.sym} 480 300 0 0 {name=Npre_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 300 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 500 300 0 1 {name=l14 lab=vss}
T {output stage} 760 -50 0 0 0.3 0.3 {}
N 700 60 700 300 {}
N 700 60 760 60 {}
N 700 300 760 300 {}
N 800 0 800 30 {}
N 800 90 800 120 {}
N 800 120 800 180 {}
N 800 120 1040 120 {}
N 800 240 800 270 {}
N 800 330 800 360 {}
C {pfet.sym} 780 60 2 1 {name=Nhold_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 60 0 1 {name=l15 lab=vdd}
C {lab_wire.sym} 940 120 0 0 {name=l16 lab=state_b}
C {nfet.sym} 780 210 0 0 {name=Nhold_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 760 210 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 800 210 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 800 260 0 0 {name=l19 lab=hold_m}
C {nfet.sym} 780 300 0 0 {name=Nhold_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 300 0 1 {name=l20 lab=vss}
T {output buffer} 1060 -50 0 0 0.3 0.3 {}
N 1040 60 1040 180 {}
N 1040 60 1060 60 {}
N 1040 180 1060 180 {}
N 1100 0 1100 30 {}
N 1100 90 1100 120 {}
N 1100 120 1100 150 {}
N 1100 120 1240 120 {}
N 1100 210 1100 360 {}
C {pfet.sym} 1080 60 2 1 {name=Nout_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 60 0 1 {name=l21 lab=vdd}
T {drives the next divider or about 5 fF} 1125 88 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1080 180 0 0 {name=Nout_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1100 180 0 1 {name=l22 lab=vss}
T {state keeper} 1000 400 0 0 0.3 0.3 {}
N 1000 440 1100 440 {}
N 1000 660 1100 660 {}
N 1100 440 1100 470 {}
N 1100 530 1100 550 {}
N 1100 550 1100 570 {}
N 1020 550 1100 550 {}
N 1160 500 1160 600 {}
N 1140 500 1160 500 {}
N 1140 600 1160 600 {}
N 1160 550 1220 550 {}
N 1100 630 1100 660 {}
C {lab_pin.sym} 1000 440 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1000 660 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1020 550 0 0 {name=l25 lab=state_b}
C {lab_pin.sym} 1220 550 0 1 {name=l26 lab=out}
C {pfet.sym} 1120 500 2 0 {name=Nkeep_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1100 500 0 0 {name=l27 lab=vdd}
T {weak, the output stage overrides it} 1095 528 0 1 0.2 0.2 {layer=8}
C {nfet.sym} 1120 600 0 1 {name=Nkeep_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1100 600 0 0 {name=l28 lab=vss}
T {holds state_b while clk is low} 1095 618 0 1 0.2 0.2 {layer=8}
