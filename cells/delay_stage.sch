v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_stage    CML delay stage, phase aligners, switched band load} -240 -900 0 0 0.4 0.4 {}
C {iopin.sym} -240 -340 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -240 0 0 0 {name=p3 lab=in_p}
C {ipin.sym} -240 -80 0 0 {name=p4 lab=in_n}
C {opin.sym} 2680 -140 0 0 {name=p5 lab=out_p}
C {opin.sym} 2680 -660 0 0 {name=p6 lab=out_n}
C {ipin.sym} -240 120 0 0 {name=p7 lab=vbn}
C {ipin.sym} -240 -280 0 0 {name=p8 lab=vbp}
C {ipin.sym} -240 280 0 0 {name=p9 lab=step1_b}
C {ipin.sym} -240 320 0 0 {name=p10 lab=step2_b}
C {ipin.sym} -240 360 0 0 {name=p11 lab=step3_b}
N -240 -340 340 -340 {lab=vdd}
N -240 200 2360 200 {lab=vss}
T {triode loads} 100 -400 0 0 0.3 0.3 {}
C {pfet.sym} 0 -280 2 1 {name=Nload_n model=pmos_slvt l=20n nfin=12}
T {matches Nload_p} 140 -300 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 320 -280 2 1 {name=Nload_p model=pmos_slvt l=20n nfin=12}
T {vbp stays inside the amplifier range at ss} 460 -300 0 0 0.2 0.2 {layer=8}
N 20 -340 20 -310 {lab=vdd}
N 20 -310 20 -280 {lab=vdd}
N 340 -340 340 -310 {lab=vdd}
N 340 -310 340 -280 {lab=vdd}
N -240 -280 -20 -280 {lab=vbp}
N -20 -280 -20 -220 {lab=vbp}
N -20 -220 300 -220 {lab=vbp}
N 300 -220 300 -280 {lab=vbp}
N 20 -250 20 -30 {lab=out_n}
N 340 -250 340 -30 {lab=out_p}
N 20 -180 1180 -180 {lab=out_n}
N 340 -140 2680 -140 {lab=out_p}
T {main pair} 100 -130 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nin_p model=nmos_slvt l=20n nfin=24}
T {weak inversion, steers
with the least input} 140 -20 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 320 0 0 0 {name=Nin_n model=nmos_slvt l=20n nfin=24}
T {matches Nin_p} 460 -20 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l2 lab=vss}
N -240 0 -20 0 {lab=in_p}
N -240 -80 300 -80 {lab=in_n}
N 300 -80 300 0 {lab=in_n}
N 20 30 340 30 {lab=tail}
C {lab_wire.sym} 100 30 0 0 {name=l3 lab=tail}
N 180 30 180 90 {lab=tail}
C {nfet.sym} 160 120 0 0 {name=Ntail model=nmos_lvt l=20n nfin=36}
T {keeps current mismatch small} 300 100 0 0 0.2 0.2 {layer=8}
N 180 120 180 150 {lab=vss}
N 180 150 180 200 {lab=vss}
N -240 120 140 120 {lab=vbn}
N 140 120 140 170 {lab=vbn}
N 140 170 770 170 {lab=vbn}
N 770 170 770 120 {lab=vbn}
T {phase aligner} 680 -110 0 0 0.3 0.3 {}
C {nfet.sym} 620 0 0 0 {name=Nx_n model=nmos_slvt l=20n nfin=12}
T {matches Nx_p} 775 -20 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1000 0 0 1 {name=Nx_p model=nmos_slvt l=20n nfin=12}
T {half the main pair} 1040 -20 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 640 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l5 lab=vss}
N 640 -30 640 -140 {lab=out_p}
N 600 0 600 -180 {lab=out_n}
N 980 -30 980 -180 {lab=out_n}
N 1020 0 1020 -140 {lab=out_p}
N 640 30 980 30 {lab=tail_x}
C {lab_wire.sym} 720 30 0 0 {name=l6 lab=tail_x}
N 810 30 810 90 {lab=tail_x}
C {nfet.sym} 790 120 0 0 {name=Naux model=nmos_lvt l=20n nfin=18}
T {half the main tail} 930 100 0 0 0.2 0.2 {layer=8}
N 810 120 810 150 {lab=vss}
N 810 150 810 200 {lab=vss}
N 1180 -180 1180 -660 {lab=out_n}
N 1180 -660 2680 -660 {lab=out_n}
N 1240 -380 2360 -380 {lab=vss}
C {lab_pin.sym} 1240 -380 0 0 {name=l7 lab=vss}
T {The band steps are switched in as a thermometer so that each band is about 1.4
times the one below; binary weights leave band 3 only 1.17 above band 2.} 1600 -840 0 0 0.2 0.2 {}
T {fixed load} 1220 -720 0 0 0.3 0.3 {}
C {capacitor.sym} 1280 -440 0 0 {name=Cfix_n value="\{5.3f*cap_scale\}"}
T {matches Cfix_p} 1400 -450 0 0 0.2 0.2 {layer=8}
N 1280 -660 1280 -470 {lab=out_n}
N 1280 -410 1280 -380 {lab=vss}
C {capacitor.sym} 1280 140 0 0 {name=Cfix_p value="\{5.3f*cap_scale\}"}
T {band 0 at 22 ps a stage
at ss and the high guard} 1400 130 0 0 0.2 0.2 {layer=8}
N 1280 -140 1280 110 {lab=out_p}
N 1280 170 1280 200 {lab=vss}
T {band step 1} 1580 -720 0 0 0.3 0.3 {}
C {pfet.sym} 1620 -600 2 1 {name=Ns1_n model=pmos_slvt l=20n nfin=3}
T {matches Ns1_p} 1760 -620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1600 -600 0 0 {name=l8 lab=step1_b}
C {lab_pin.sym} 1640 -600 0 1 {name=l9 lab=vdd}
N 1640 -660 1640 -630 {lab=out_n}
N 1640 -570 1640 -470 {lab=cap1_n}
C {lab_wire.sym} 1640 -520 0 0 {name=l10 lab=cap1_n}
C {capacitor.sym} 1640 -440 0 0 {name=Cs1_n value="\{4.7f*cap_scale\}"}
T {matches Cs1_p} 1760 -450 0 0 0.2 0.2 {layer=8}
N 1640 -410 1640 -380 {lab=vss}
C {pfet.sym} 1620 -80 2 1 {name=Ns1_p model=pmos_slvt l=20n nfin=3}
T {PMOS conducts at
the CML levels} 1760 -100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1600 -80 0 0 {name=l11 lab=step1_b}
C {lab_pin.sym} 1640 -80 0 1 {name=l12 lab=vdd}
N 1640 -140 1640 -110 {lab=out_p}
N 1640 -50 1640 110 {lab=cap1_p}
C {lab_wire.sym} 1640 30 0 0 {name=l13 lab=cap1_p}
C {capacitor.sym} 1640 140 0 0 {name=Cs1_p value="\{4.7f*cap_scale\}"}
T {band 1 at 1.28 x band 0 at ss} 1760 130 0 0 0.2 0.2 {layer=8}
N 1640 170 1640 200 {lab=vss}
T {band step 2} 1940 -720 0 0 0.3 0.3 {}
C {pfet.sym} 1980 -600 2 1 {name=Ns2_n model=pmos_slvt l=20n nfin=4}
T {matches Ns2_p} 2120 -620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1960 -600 0 0 {name=l14 lab=step2_b}
C {lab_pin.sym} 2000 -600 0 1 {name=l15 lab=vdd}
N 2000 -660 2000 -630 {lab=out_n}
N 2000 -570 2000 -470 {lab=cap2_n}
C {lab_wire.sym} 2000 -520 0 0 {name=l16 lab=cap2_n}
C {capacitor.sym} 2000 -440 0 0 {name=Cs2_n value="\{5.0f*cap_scale\}"}
T {matches Cs2_p} 2120 -450 0 0 0.2 0.2 {layer=8}
N 2000 -410 2000 -380 {lab=vss}
C {pfet.sym} 1980 -80 2 1 {name=Ns2_p model=pmos_slvt l=20n nfin=4}
T {same RC as the
step 1 switch} 2120 -100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1960 -80 0 0 {name=l17 lab=step2_b}
C {lab_pin.sym} 2000 -80 0 1 {name=l18 lab=vdd}
N 2000 -140 2000 -110 {lab=out_p}
N 2000 -50 2000 110 {lab=cap2_p}
C {lab_wire.sym} 2000 30 0 0 {name=l19 lab=cap2_p}
C {capacitor.sym} 2000 140 0 0 {name=Cs2_p value="\{5.0f*cap_scale\}"}
T {band 2 at 1.42 x band 1 at ss} 2120 130 0 0 0.2 0.2 {layer=8}
N 2000 170 2000 200 {lab=vss}
T {band step 3} 2300 -720 0 0 0.3 0.3 {}
C {pfet.sym} 2340 -600 2 1 {name=Ns3_n model=pmos_slvt l=20n nfin=6}
T {matches Ns3_p} 2480 -620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2320 -600 0 0 {name=l20 lab=step3_b}
C {lab_pin.sym} 2360 -600 0 1 {name=l21 lab=vdd}
N 2360 -660 2360 -630 {lab=out_n}
N 2360 -570 2360 -470 {lab=cap3_n}
C {lab_wire.sym} 2360 -520 0 0 {name=l22 lab=cap3_n}
C {capacitor.sym} 2360 -440 0 0 {name=Cs3_n value="\{5.4f*cap_scale\}"}
T {matches Cs3_p} 2480 -450 0 0 0.2 0.2 {layer=8}
N 2360 -410 2360 -380 {lab=vss}
C {pfet.sym} 2340 -80 2 1 {name=Ns3_p model=pmos_slvt l=20n nfin=6}
T {same RC as the
step 1 switch} 2480 -100 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 2320 -80 0 0 {name=l23 lab=step3_b}
C {lab_pin.sym} 2360 -80 0 1 {name=l24 lab=vdd}
N 2360 -140 2360 -110 {lab=out_p}
N 2360 -50 2360 110 {lab=cap3_p}
C {lab_wire.sym} 2360 30 0 0 {name=l25 lab=cap3_p}
C {capacitor.sym} 2360 140 0 0 {name=Cs3_p value="\{5.4f*cap_scale\}"}
T {band 3 at 1.40 x band 2 at ss,
16 % overlap there} 2480 130 0 0 0.2 0.2 {layer=8}
N 2360 170 2360 200 {lab=vss}
