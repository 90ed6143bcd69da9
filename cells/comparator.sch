v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator    StrongARM latch with 7-bit offset trim and SR latch} -100 -260 0 0 0.4 0.4 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 860 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 780 0 0 {name=p3 lab=clk}
C {ipin.sym} -100 520 0 0 {name=p4 lab=in_p}
C {ipin.sym} -100 680 0 0 {name=p5 lab=in_n}
T {StrongARM core} 0 -80 0 0 0.3 0.3 {}
N -100 0 2180 0 {}
N -100 860 2620 860 {}
C {pfet.sym} 180 60 2 1 {name=Nreset_in model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 160 60 0 0 {name=l1 lab=clk}
N 200 30 200 0 {}
N 200 60 220 60 {}
N 220 60 220 0 {}
N 200 90 200 360 {}
C {pfet.sym} 360 60 2 1 {name=Nreset_on model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 60 0 0 {name=l2 lab=clk}
N 380 30 380 0 {}
N 380 60 400 60 {}
N 400 60 400 0 {}
N 380 90 380 130 {}
C {pfet.sym} 600 60 2 0 {name=Nload_n model=pmos_lvt l=20n nfin=4}
N 580 30 580 0 {}
N 580 60 560 60 {}
N 560 60 560 0 {}
C {pfet.sym} 800 60 2 1 {name=Nload_p model=pmos_lvt l=20n nfin=4}
T {same strength as Nlatch_p} 840 175 0 0 0.2 0.2 {layer=8}
N 820 30 820 0 {}
N 820 60 840 60 {}
N 840 60 840 0 {}
C {pfet.sym} 1040 60 2 0 {name=Nreset_op model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 60 0 1 {name=l3 lab=clk}
T {recharged well within half a cycle} 1000 175 0 0 0.2 0.2 {layer=8}
N 1020 30 1020 0 {}
N 1020 60 1000 60 {}
N 1000 60 1000 0 {}
N 1020 90 1020 150 {}
C {pfet.sym} 1220 60 2 0 {name=Nreset_ip model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1240 60 0 1 {name=l4 lab=clk}
N 1200 30 1200 0 {}
N 1200 60 1180 60 {}
N 1180 60 1180 0 {}
N 1200 90 1200 360 {}

N 380 130 580 130 {}
N 580 130 780 130 {}
C {lab_wire.sym} 480 130 0 0 {name=l5 lab=out_n}
N 1020 150 820 150 {}
N 820 150 620 150 {}
C {lab_wire.sym} 920 150 0 0 {name=l6 lab=out_p}
N 580 90 580 230 {}
N 820 90 820 230 {}
N 620 60 620 260 {}
N 780 60 780 260 {}
C {nfet.sym} 600 260 0 1 {name=Nlatch_n model=nmos_lvt l=20n nfin=4}
N 580 260 480 260 {}
C {lab_pin.sym} 480 260 0 0 {name=l7 lab=vss}
C {nfet.sym} 800 260 0 0 {name=Nlatch_p model=nmos_lvt l=20n nfin=4}
T {light on the integrating nodes} 860 300 0 0 0.2 0.2 {layer=8}
N 820 260 920 260 {}
C {lab_pin.sym} 920 260 0 1 {name=l8 lab=vss}

N 80 360 580 360 {}
C {lab_wire.sym} 280 360 0 0 {name=l9 lab=int_n}
N 580 290 580 490 {}
N 820 360 1320 360 {}
C {lab_wire.sym} 1120 360 0 0 {name=l10 lab=int_p}
N 820 290 820 490 {}
C {capacitor.sym} 80 420 0 0 {name=Cint_n value="\{10f*cap_scale\}"}
T {matches Cint_p} -60 410 0 0 0.2 0.2 {layer=8}
N 80 390 80 360 {}
C {lab_pin.sym} 80 450 0 0 {name=l11 lab=vss}
C {capacitor.sym} 1320 420 0 0 {name=Cint_p value="\{10f*cap_scale\}"}
T {about 50 ps of integration, halves the noise} 1350 470 0 0 0.2 0.2 {layer=8}
N 1320 390 1320 360 {}
C {lab_pin.sym} 1320 450 0 1 {name=l12 lab=vss}

C {nfet.sym} 260 520 0 0 {name=Nin_p model=nmos_slvt l=20n nfin=16}
T {6 mV sigma offset} 150 560 0 0 0.2 0.2 {layer=8}
N -100 520 240 520 {}
N 280 490 280 360 {}
N 280 520 400 520 {}
C {lab_pin.sym} 400 520 0 1 {name=l13 lab=vss}
N 280 550 280 600 {}
C {nfet.sym} 560 520 0 0 {name=Ntrim_p model=nmos_slvt l=20n nfin=16}
T {a copy of the input pair, so the step stays linear} 340 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 540 520 0 0 {name=l14 lab=trim_v}
N 580 520 820 520 {}
C {lab_wire.sym} 700 520 0 0 {name=l15 lab=vss}
N 580 550 580 600 {}
C {nfet.sym} 840 520 0 1 {name=Ntrim_n model=nmos_slvt l=20n nfin=16}
T {matches Ntrim_p} 730 620 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 860 520 0 1 {name=l16 lab=trim_m}
N 820 550 820 600 {}
C {nfet.sym} 1140 520 0 1 {name=Nin_n model=nmos_slvt l=20n nfin=16}
T {matches Nin_p} 1200 560 0 0 0.2 0.2 {layer=8}
N 1120 490 1120 360 {}
N 1120 520 1000 520 {}
C {lab_pin.sym} 1000 520 0 0 {name=l18 lab=vss}
N 1120 550 1120 600 {}
N -100 680 1180 680 {}
N 1180 680 1180 520 {}
N 1180 520 1160 520 {}

N 280 600 1120 600 {}
C {lab_wire.sym} 440 600 0 0 {name=l19 lab=tail}
N 700 600 700 750 {}
C {nfet.sym} 680 780 0 0 {name=Ntail model=nmos_lvt l=20n nfin=4}
T {low current, so the pair integrates before the latch fires} 740 790 0 0 0.2 0.2 {layer=8}
N -100 780 660 780 {}
N 700 810 700 860 {}
N 700 780 720 780 {}
N 720 780 720 860 {}

T {The latch must never load out_p and out_n directly, since its gate load
follows the stored state and gave about 40 mV of hysteresis.} 1720 -160 0 0 0.2 0.2 {layer=8}
T {output inverters} 1720 -80 0 0 0.3 0.3 {}
T {SR latch} 2080 -80 0 0 0.3 0.3 {}
T {decision buffer} 2500 410 0 0 0.3 0.3 {}
N 1720 400 2340 400 {}
C {lab_pin.sym} 1720 400 0 0 {name=l20 lab=vss}
N 1720 460 2620 460 {}
C {lab_pin.sym} 1720 460 0 0 {name=l21 lab=vdd}

C {lab_pin.sym} 1720 200 0 0 {name=l22 lab=out_p}
N 1720 200 1780 200 {}
C {pfet.sym} 1800 60 2 1 {name=Ninv_rst_p model=pmos_lvt l=20n nfin=2}
T {matches Ninv_set_p on out_p} 1860 120 0 0 0.2 0.2 {layer=8}
N 1820 30 1820 0 {}
N 1820 60 1840 60 {}
N 1840 60 1840 0 {}
C {nfet.sym} 1800 340 0 0 {name=Ninv_rst_n model=nmos_lvt l=20n nfin=2}
N 1820 370 1820 400 {}
N 1820 340 1840 340 {}
N 1840 340 1840 400 {}
N 1780 60 1780 340 {}
N 1820 90 1820 310 {}
N 1820 200 2100 200 {}
C {lab_wire.sym} 1960 200 0 0 {name=l23 lab=reset}

C {lab_pin.sym} 1720 660 0 0 {name=l24 lab=out_n}
N 1720 660 1780 660 {}
C {pfet.sym} 1800 520 2 1 {name=Ninv_set_p model=pmos_lvt l=20n nfin=2}
T {the only load on out_n} 1860 580 0 0 0.2 0.2 {layer=8}
N 1820 490 1820 460 {}
N 1820 520 1840 520 {}
N 1840 520 1840 460 {}
C {nfet.sym} 1800 800 0 0 {name=Ninv_set_n model=nmos_lvt l=20n nfin=2}
N 1820 830 1820 860 {}
N 1820 800 1840 800 {}
N 1840 800 1840 860 {}
N 1780 520 1780 800 {}
N 1820 550 1820 770 {}
N 1820 660 2100 660 {}
C {lab_wire.sym} 1960 660 0 0 {name=l25 lab=set}

N 2100 60 2100 340 {}
N 2100 60 2120 60 {}
N 2100 340 2120 340 {}
C {pfet.sym} 2140 60 2 1 {name=Nhold_pa model=pmos_lvt l=20n nfin=2}
T {minimum size, the latch only holds the decision} 2220 40 0 0 0.2 0.2 {layer=8}
N 2160 30 2160 0 {}
N 2160 60 2180 60 {}
C {pfet.sym} 2140 200 2 1 {name=Nhold_pb model=pmos_lvt l=20n nfin=2}
N 2160 90 2160 170 {}
C {lab_wire.sym} 2160 130 0 0 {name=l26 lab=hold_m}
N 2160 200 2180 200 {}
N 2180 200 2180 0 {}
C {nfet.sym} 2140 340 0 0 {name=Nhold_na model=nmos_lvt l=20n nfin=1}
N 2160 370 2160 400 {}
N 2160 340 2180 340 {}
N 2180 340 2180 400 {}
C {nfet.sym} 2300 340 0 0 {name=Nhold_nb model=nmos_lvt l=20n nfin=1}
N 2320 370 2320 400 {}
N 2320 340 2340 340 {}
N 2340 340 2340 400 {}
N 2160 230 2160 310 {}
N 2160 250 2320 250 {}
N 2320 250 2320 310 {}
N 2120 200 2120 280 {}
N 2120 280 2280 280 {}
N 2280 280 2280 340 {}
C {lab_wire.sym} 2200 280 0 0 {name=l27 lab=held_b}
N 2320 250 2420 250 {}
C {lab_pin.sym} 2420 250 0 1 {name=l28 lab=held}

N 2100 520 2100 800 {}
N 2100 520 2120 520 {}
N 2100 800 2120 800 {}
C {pfet.sym} 2140 520 2 1 {name=Nheld_pa model=pmos_lvt l=20n nfin=2}
N 2160 490 2160 460 {}
N 2160 520 2180 520 {}
C {pfet.sym} 2140 660 2 1 {name=Nheld_pb model=pmos_lvt l=20n nfin=2}
N 2160 550 2160 630 {}
C {lab_wire.sym} 2160 590 0 0 {name=l29 lab=held_m}
N 2160 660 2180 660 {}
N 2180 660 2180 460 {}
C {nfet.sym} 2140 800 0 0 {name=Nheld_na model=nmos_lvt l=20n nfin=1}
N 2160 830 2160 860 {}
N 2160 800 2180 800 {}
N 2180 800 2180 860 {}
C {nfet.sym} 2300 800 0 0 {name=Nheld_nb model=nmos_lvt l=20n nfin=1}
N 2320 830 2320 860 {}
N 2320 800 2340 800 {}
N 2340 800 2340 860 {}
N 2160 690 2160 770 {}
N 2160 710 2320 710 {}
N 2320 710 2320 770 {}
N 2120 660 2120 740 {}
N 2120 740 2280 740 {}
N 2280 740 2280 800 {}
C {lab_wire.sym} 2200 740 0 0 {name=l30 lab=held}
N 2320 710 2560 710 {}
C {lab_wire.sym} 2440 710 0 0 {name=l31 lab=held_b}

C {pfet.sym} 2580 520 2 1 {name=Nout_p model=pmos_lvt l=20n nfin=4}
T {drives the pump and the logic} 2660 560 0 0 0.2 0.2 {layer=8}
N 2600 490 2600 460 {}
N 2600 520 2620 520 {}
N 2620 520 2620 460 {}
C {nfet.sym} 2580 800 0 0 {name=Nout_n model=nmos_lvt l=20n nfin=3}
N 2600 830 2600 860 {}
N 2600 800 2620 800 {}
N 2620 800 2620 860 {}
N 2560 520 2560 800 {}
N 2600 550 2600 770 {}
N 2600 660 2740 660 {}

T {bit buffers} 0 920 0 0 0.3 0.3 {}
T {The trim inputs come from flops of unknown drive, so both ladders are driven
by on-cell inverters. Any driver resistance shows up as ladder error.} -100 3080 0 0 0.2 0.2 {layer=8}

N 0 1000 400 1000 {}
C {lab_pin.sym} 0 1000 0 0 {name=l32 lab=vdd}
N 0 1240 400 1240 {}
C {lab_pin.sym} 0 1240 0 0 {name=l33 lab=vss}
C {ipin.sym} -100 1120 0 0 {name=p6 lab=trim0}
N -100 1120 100 1120 {}
C {pfet.sym} 120 1060 2 1 {name=Nbit0_bp model=pmos_lvt l=20n nfin=6}
T {about 1 kOhm against a 400 kOhm leg} 100 965 0 0 0.2 0.2 {layer=8}
N 140 1030 140 1000 {}
N 140 1060 160 1060 {}
N 160 1060 160 1000 {}
C {nfet.sym} 120 1180 0 0 {name=Nbit0_bn model=nmos_lvt l=20n nfin=4}
T {matched to the pull-up} 100 1255 0 0 0.2 0.2 {layer=8}
N 140 1210 140 1240 {}
N 140 1180 160 1180 {}
N 160 1180 160 1240 {}
N 100 1060 100 1180 {}
N 140 1090 140 1150 {}
N 140 1120 340 1120 {}
C {lab_wire.sym} 240 1120 0 0 {name=l34 lab=trim0_b}
C {pfet.sym} 360 1060 2 1 {name=Nbit0_tp model=pmos_lvt l=20n nfin=6}
T {same drive on the true ladder} 340 965 0 0 0.2 0.2 {layer=8}
N 380 1030 380 1000 {}
N 380 1060 400 1060 {}
N 400 1060 400 1000 {}
C {nfet.sym} 360 1180 0 0 {name=Nbit0_tn model=nmos_lvt l=20n nfin=4}
N 380 1210 380 1240 {}
N 380 1180 400 1180 {}
N 400 1180 400 1240 {}
N 340 1060 340 1180 {}
N 380 1090 380 1150 {}
N 380 1120 500 1120 {}
C {lab_pin.sym} 500 1120 0 1 {name=l35 lab=trim0_t}

N 0 1300 400 1300 {}
C {lab_pin.sym} 0 1300 0 0 {name=l36 lab=vdd}
N 0 1540 400 1540 {}
C {lab_pin.sym} 0 1540 0 0 {name=l37 lab=vss}
C {ipin.sym} -100 1420 0 0 {name=p7 lab=trim1}
N -100 1420 100 1420 {}
C {pfet.sym} 120 1360 2 1 {name=Nbit1_bp model=pmos_lvt l=20n nfin=6}
N 140 1330 140 1300 {}
N 140 1360 160 1360 {}
N 160 1360 160 1300 {}
C {nfet.sym} 120 1480 0 0 {name=Nbit1_bn model=nmos_lvt l=20n nfin=4}
N 140 1510 140 1540 {}
N 140 1480 160 1480 {}
N 160 1480 160 1540 {}
N 100 1360 100 1480 {}
N 140 1390 140 1450 {}
N 140 1420 340 1420 {}
C {lab_wire.sym} 240 1420 0 0 {name=l38 lab=trim1_b}
C {pfet.sym} 360 1360 2 1 {name=Nbit1_tp model=pmos_lvt l=20n nfin=6}
N 380 1330 380 1300 {}
N 380 1360 400 1360 {}
N 400 1360 400 1300 {}
C {nfet.sym} 360 1480 0 0 {name=Nbit1_tn model=nmos_lvt l=20n nfin=4}
N 380 1510 380 1540 {}
N 380 1480 400 1480 {}
N 400 1480 400 1540 {}
N 340 1360 340 1480 {}
N 380 1390 380 1450 {}
N 380 1420 500 1420 {}
C {lab_pin.sym} 500 1420 0 1 {name=l39 lab=trim1_t}

N 0 1600 400 1600 {}
C {lab_pin.sym} 0 1600 0 0 {name=l40 lab=vdd}
N 0 1840 400 1840 {}
C {lab_pin.sym} 0 1840 0 0 {name=l41 lab=vss}
C {ipin.sym} -100 1720 0 0 {name=p8 lab=trim2}
N -100 1720 100 1720 {}
C {pfet.sym} 120 1660 2 1 {name=Nbit2_bp model=pmos_lvt l=20n nfin=6}
N 140 1630 140 1600 {}
N 140 1660 160 1660 {}
N 160 1660 160 1600 {}
C {nfet.sym} 120 1780 0 0 {name=Nbit2_bn model=nmos_lvt l=20n nfin=4}
N 140 1810 140 1840 {}
N 140 1780 160 1780 {}
N 160 1780 160 1840 {}
N 100 1660 100 1780 {}
N 140 1690 140 1750 {}
N 140 1720 340 1720 {}
C {lab_wire.sym} 240 1720 0 0 {name=l42 lab=trim2_b}
C {pfet.sym} 360 1660 2 1 {name=Nbit2_tp model=pmos_lvt l=20n nfin=6}
N 380 1630 380 1600 {}
N 380 1660 400 1660 {}
N 400 1660 400 1600 {}
C {nfet.sym} 360 1780 0 0 {name=Nbit2_tn model=nmos_lvt l=20n nfin=4}
N 380 1810 380 1840 {}
N 380 1780 400 1780 {}
N 400 1780 400 1840 {}
N 340 1660 340 1780 {}
N 380 1690 380 1750 {}
N 380 1720 500 1720 {}
C {lab_pin.sym} 500 1720 0 1 {name=l43 lab=trim2_t}

N 0 1900 400 1900 {}
C {lab_pin.sym} 0 1900 0 0 {name=l44 lab=vdd}
N 0 2140 400 2140 {}
C {lab_pin.sym} 0 2140 0 0 {name=l45 lab=vss}
C {ipin.sym} -100 2020 0 0 {name=p9 lab=trim3}
N -100 2020 100 2020 {}
C {pfet.sym} 120 1960 2 1 {name=Nbit3_bp model=pmos_lvt l=20n nfin=6}
N 140 1930 140 1900 {}
N 140 1960 160 1960 {}
N 160 1960 160 1900 {}
C {nfet.sym} 120 2080 0 0 {name=Nbit3_bn model=nmos_lvt l=20n nfin=4}
N 140 2110 140 2140 {}
N 140 2080 160 2080 {}
N 160 2080 160 2140 {}
N 100 1960 100 2080 {}
N 140 1990 140 2050 {}
N 140 2020 340 2020 {}
C {lab_wire.sym} 240 2020 0 0 {name=l46 lab=trim3_b}
C {pfet.sym} 360 1960 2 1 {name=Nbit3_tp model=pmos_lvt l=20n nfin=6}
N 380 1930 380 1900 {}
N 380 1960 400 1960 {}
N 400 1960 400 1900 {}
C {nfet.sym} 360 2080 0 0 {name=Nbit3_tn model=nmos_lvt l=20n nfin=4}
N 380 2110 380 2140 {}
N 380 2080 400 2080 {}
N 400 2080 400 2140 {}
N 340 1960 340 2080 {}
N 380 1990 380 2050 {}
N 380 2020 500 2020 {}
C {lab_pin.sym} 500 2020 0 1 {name=l47 lab=trim3_t}

N 0 2200 400 2200 {}
C {lab_pin.sym} 0 2200 0 0 {name=l48 lab=vdd}
N 0 2440 400 2440 {}
C {lab_pin.sym} 0 2440 0 0 {name=l49 lab=vss}
C {ipin.sym} -100 2320 0 0 {name=p10 lab=trim4}
N -100 2320 100 2320 {}
C {pfet.sym} 120 2260 2 1 {name=Nbit4_bp model=pmos_lvt l=20n nfin=6}
N 140 2230 140 2200 {}
N 140 2260 160 2260 {}
N 160 2260 160 2200 {}
C {nfet.sym} 120 2380 0 0 {name=Nbit4_bn model=nmos_lvt l=20n nfin=4}
N 140 2410 140 2440 {}
N 140 2380 160 2380 {}
N 160 2380 160 2440 {}
N 100 2260 100 2380 {}
N 140 2290 140 2350 {}
N 140 2320 340 2320 {}
C {lab_wire.sym} 240 2320 0 0 {name=l50 lab=trim4_b}
C {pfet.sym} 360 2260 2 1 {name=Nbit4_tp model=pmos_lvt l=20n nfin=6}
N 380 2230 380 2200 {}
N 380 2260 400 2260 {}
N 400 2260 400 2200 {}
C {nfet.sym} 360 2380 0 0 {name=Nbit4_tn model=nmos_lvt l=20n nfin=4}
N 380 2410 380 2440 {}
N 380 2380 400 2380 {}
N 400 2380 400 2440 {}
N 340 2260 340 2380 {}
N 380 2290 380 2350 {}
N 380 2320 500 2320 {}
C {lab_pin.sym} 500 2320 0 1 {name=l51 lab=trim4_t}

N 0 2500 400 2500 {}
C {lab_pin.sym} 0 2500 0 0 {name=l52 lab=vdd}
N 0 2740 400 2740 {}
C {lab_pin.sym} 0 2740 0 0 {name=l53 lab=vss}
C {ipin.sym} -100 2620 0 0 {name=p11 lab=trim5}
N -100 2620 100 2620 {}
C {pfet.sym} 120 2560 2 1 {name=Nbit5_bp model=pmos_lvt l=20n nfin=6}
N 140 2530 140 2500 {}
N 140 2560 160 2560 {}
N 160 2560 160 2500 {}
C {nfet.sym} 120 2680 0 0 {name=Nbit5_bn model=nmos_lvt l=20n nfin=4}
N 140 2710 140 2740 {}
N 140 2680 160 2680 {}
N 160 2680 160 2740 {}
N 100 2560 100 2680 {}
N 140 2590 140 2650 {}
N 140 2620 340 2620 {}
C {lab_wire.sym} 240 2620 0 0 {name=l54 lab=trim5_b}
C {pfet.sym} 360 2560 2 1 {name=Nbit5_tp model=pmos_lvt l=20n nfin=6}
N 380 2530 380 2500 {}
N 380 2560 400 2560 {}
N 400 2560 400 2500 {}
C {nfet.sym} 360 2680 0 0 {name=Nbit5_tn model=nmos_lvt l=20n nfin=4}
N 380 2710 380 2740 {}
N 380 2680 400 2680 {}
N 400 2680 400 2740 {}
N 340 2560 340 2680 {}
N 380 2590 380 2650 {}
N 380 2620 500 2620 {}
C {lab_pin.sym} 500 2620 0 1 {name=l55 lab=trim5_t}

N 0 2800 400 2800 {}
C {lab_pin.sym} 0 2800 0 0 {name=l56 lab=vdd}
N 0 3040 400 3040 {}
C {lab_pin.sym} 0 3040 0 0 {name=l57 lab=vss}
C {ipin.sym} -100 2920 0 0 {name=p12 lab=trim6}
N -100 2920 100 2920 {}
C {pfet.sym} 120 2860 2 1 {name=Nbit6_bp model=pmos_lvt l=20n nfin=6}
N 140 2830 140 2800 {}
N 140 2860 160 2860 {}
N 160 2860 160 2800 {}
C {nfet.sym} 120 2980 0 0 {name=Nbit6_bn model=nmos_lvt l=20n nfin=4}
N 140 3010 140 3040 {}
N 140 2980 160 2980 {}
N 160 2980 160 3040 {}
N 100 2860 100 2980 {}
N 140 2890 140 2950 {}
N 140 2920 340 2920 {}
C {lab_wire.sym} 240 2920 0 0 {name=l58 lab=trim6_b}
C {pfet.sym} 360 2860 2 1 {name=Nbit6_tp model=pmos_lvt l=20n nfin=6}
N 380 2830 380 2800 {}
N 380 2860 400 2860 {}
N 400 2860 400 2800 {}
C {nfet.sym} 360 2980 0 0 {name=Nbit6_tn model=nmos_lvt l=20n nfin=4}
N 380 3010 380 3040 {}
N 380 2980 400 2980 {}
N 400 2980 400 3040 {}
N 340 2860 340 2980 {}
N 380 2890 380 2950 {}
N 380 2920 500 2920 {}
C {lab_pin.sym} 500 2920 0 1 {name=l59 lab=trim6_t}

T {true ladder} 700 920 0 0 0.3 0.3 {}
T {gate dividers} 1980 920 0 0 0.3 0.3 {}
N 700 1000 2080 1000 {}
C {lab_pin.sym} 700 1000 0 0 {name=l60 lab=vdd}
N 700 1360 2200 1360 {}
C {lab_pin.sym} 700 1360 0 0 {name=l61 lab=vss}
C {resistor.sym} 820 1250 0 0 {name=Rend_t value="\{160k*res_scale\}"}
T {2R of an R-2R ladder, 0.4 of the first ladder's so it settles inside the logic's wait} 840 1300 0 0 0.2 0.2 {layer=8}
N 820 1180 820 1220 {}
N 820 1280 820 1360 {}
C {resistor.sym} 820 1110 0 0 {name=Rbit0_t value="\{160k*res_scale\}"}
N 820 1080 820 1050 {}
C {lab_pin.sym} 820 1050 0 1 {name=l62 lab=trim0_t}
N 820 1140 820 1180 {}
N 820 1180 880 1180 {}
C {lab_wire.sym} 850 1180 0 0 {name=l69 lab=true0}
C {resistor.sym} 910 1180 3 0 {name=Rstep0_t value="\{80k*res_scale\}"}
T {R of the ladder} 870 1200 0 0 0.2 0.2 {layer=8}
N 940 1180 1000 1180 {}
C {resistor.sym} 1000 1110 0 0 {name=Rbit1_t value="\{160k*res_scale\}"}
N 1000 1080 1000 1050 {}
C {lab_pin.sym} 1000 1050 0 1 {name=l63 lab=trim1_t}
N 1000 1140 1000 1180 {}
N 1000 1180 1060 1180 {}
C {lab_wire.sym} 1030 1180 0 0 {name=l70 lab=true1}
C {resistor.sym} 1090 1180 3 0 {name=Rstep1_t value="\{80k*res_scale\}"}
N 1120 1180 1180 1180 {}
C {resistor.sym} 1180 1110 0 0 {name=Rbit2_t value="\{160k*res_scale\}"}
N 1180 1080 1180 1050 {}
C {lab_pin.sym} 1180 1050 0 1 {name=l64 lab=trim2_t}
N 1180 1140 1180 1180 {}
N 1180 1180 1240 1180 {}
C {lab_wire.sym} 1210 1180 0 0 {name=l71 lab=true2}
C {resistor.sym} 1270 1180 3 0 {name=Rstep2_t value="\{80k*res_scale\}"}
N 1300 1180 1360 1180 {}
C {resistor.sym} 1360 1110 0 0 {name=Rbit3_t value="\{160k*res_scale\}"}
N 1360 1080 1360 1050 {}
C {lab_pin.sym} 1360 1050 0 1 {name=l65 lab=trim3_t}
N 1360 1140 1360 1180 {}
N 1360 1180 1420 1180 {}
C {lab_wire.sym} 1390 1180 0 0 {name=l72 lab=true3}
C {resistor.sym} 1450 1180 3 0 {name=Rstep3_t value="\{80k*res_scale\}"}
N 1480 1180 1540 1180 {}
C {resistor.sym} 1540 1110 0 0 {name=Rbit4_t value="\{160k*res_scale\}"}
N 1540 1080 1540 1050 {}
C {lab_pin.sym} 1540 1050 0 1 {name=l66 lab=trim4_t}
N 1540 1140 1540 1180 {}
N 1540 1180 1600 1180 {}
C {lab_wire.sym} 1570 1180 0 0 {name=l73 lab=true4}
C {resistor.sym} 1630 1180 3 0 {name=Rstep4_t value="\{80k*res_scale\}"}
N 1660 1180 1720 1180 {}
C {resistor.sym} 1720 1110 0 0 {name=Rbit5_t value="\{160k*res_scale\}"}
N 1720 1080 1720 1050 {}
C {lab_pin.sym} 1720 1050 0 1 {name=l67 lab=trim5_t}
N 1720 1140 1720 1180 {}
N 1720 1180 1780 1180 {}
C {lab_wire.sym} 1750 1180 0 0 {name=l74 lab=true5}
C {resistor.sym} 1810 1180 3 0 {name=Rstep5_t value="\{80k*res_scale\}"}
N 1840 1180 1900 1180 {}
C {resistor.sym} 1900 1110 0 0 {name=Rbit6_t value="\{160k*res_scale\}"}
N 1900 1080 1900 1050 {}
C {lab_pin.sym} 1900 1050 0 1 {name=l68 lab=trim6_t}
N 1900 1140 1900 1180 {}
N 1900 1180 1960 1180 {}
C {lab_wire.sym} 1930 1180 0 0 {name=l75 lab=true6}
C {resistor.sym} 1990 1180 3 0 {name=Rscale_v value="\{153.6k*res_scale\}"}
T {0.137 of the ladder swing, 1.5 mV a code} 1800 1210 0 0 0.2 0.2 {layer=8}
N 2020 1180 2080 1180 {}
C {resistor.sym} 2080 1090 0 0 {name=Rup_v value="\{46.4k*res_scale\}"}
T {centres the gate at 0.76 vdd with the mixer outputs} 2110 1020 0 0 0.2 0.2 {layer=8}
N 2080 1060 2080 1000 {}
N 2080 1120 2080 1180 {}
C {resistor.sym} 2080 1270 0 0 {name=Rdown_v value="\{187.2k*res_scale\}"}
N 2080 1180 2080 1240 {}
N 2080 1300 2080 1360 {}
C {capacitor.sym} 2200 1270 0 0 {name=Cfilter_v value="\{25f*cap_scale\}"}
T {0.8 ns with the dividers, half a code 4.6 ns after a 32-code step at ss} 2230 1300 0 0 0.2 0.2 {layer=8}
N 2200 1240 2200 1180 {}
N 2200 1300 2200 1360 {}
N 2080 1180 2200 1180 {}
N 2200 1180 2280 1180 {}
C {lab_pin.sym} 2280 1180 0 1 {name=l76 lab=trim_v}

T {complement ladder} 700 1420 0 0 0.3 0.3 {}
T {The termination of this ladder goes to vdd, so it reads 128 - code and the
two gates meet at code 64 rather than between 63 and 64.} 880 1520 0 0 0.2 0.2 {layer=8}
N 700 1500 2080 1500 {}
C {lab_pin.sym} 700 1500 0 0 {name=l77 lab=vdd}
N 700 1860 2200 1860 {}
C {lab_pin.sym} 700 1860 0 0 {name=l78 lab=vss}
C {resistor.sym} 820 1590 2 0 {name=Rend_c value="\{160k*res_scale\}"}
N 820 1620 820 1680 {}
N 820 1560 820 1500 {}
C {resistor.sym} 820 1750 2 0 {name=Rbit0_c value="\{160k*res_scale\}"}
N 820 1720 820 1680 {}
N 820 1780 820 1810 {}
C {lab_pin.sym} 820 1810 0 1 {name=l79 lab=trim0_b}
N 820 1680 880 1680 {}
C {lab_wire.sym} 850 1680 0 0 {name=l86 lab=comp0}
C {resistor.sym} 910 1680 3 0 {name=Rstep0_c value="\{80k*res_scale\}"}
N 940 1680 1000 1680 {}
C {resistor.sym} 1000 1750 2 0 {name=Rbit1_c value="\{160k*res_scale\}"}
N 1000 1720 1000 1680 {}
N 1000 1780 1000 1810 {}
C {lab_pin.sym} 1000 1810 0 1 {name=l80 lab=trim1_b}
N 1000 1680 1060 1680 {}
C {lab_wire.sym} 1030 1680 0 0 {name=l87 lab=comp1}
C {resistor.sym} 1090 1680 3 0 {name=Rstep1_c value="\{80k*res_scale\}"}
N 1120 1680 1180 1680 {}
C {resistor.sym} 1180 1750 2 0 {name=Rbit2_c value="\{160k*res_scale\}"}
N 1180 1720 1180 1680 {}
N 1180 1780 1180 1810 {}
C {lab_pin.sym} 1180 1810 0 1 {name=l81 lab=trim2_b}
N 1180 1680 1240 1680 {}
C {lab_wire.sym} 1210 1680 0 0 {name=l88 lab=comp2}
C {resistor.sym} 1270 1680 3 0 {name=Rstep2_c value="\{80k*res_scale\}"}
N 1300 1680 1360 1680 {}
C {resistor.sym} 1360 1750 2 0 {name=Rbit3_c value="\{160k*res_scale\}"}
N 1360 1720 1360 1680 {}
N 1360 1780 1360 1810 {}
C {lab_pin.sym} 1360 1810 0 1 {name=l82 lab=trim3_b}
N 1360 1680 1420 1680 {}
C {lab_wire.sym} 1390 1680 0 0 {name=l89 lab=comp3}
C {resistor.sym} 1450 1680 3 0 {name=Rstep3_c value="\{80k*res_scale\}"}
N 1480 1680 1540 1680 {}
C {resistor.sym} 1540 1750 2 0 {name=Rbit4_c value="\{160k*res_scale\}"}
N 1540 1720 1540 1680 {}
N 1540 1780 1540 1810 {}
C {lab_pin.sym} 1540 1810 0 1 {name=l83 lab=trim4_b}
N 1540 1680 1600 1680 {}
C {lab_wire.sym} 1570 1680 0 0 {name=l90 lab=comp4}
C {resistor.sym} 1630 1680 3 0 {name=Rstep4_c value="\{80k*res_scale\}"}
N 1660 1680 1720 1680 {}
C {resistor.sym} 1720 1750 2 0 {name=Rbit5_c value="\{160k*res_scale\}"}
N 1720 1720 1720 1680 {}
N 1720 1780 1720 1810 {}
C {lab_pin.sym} 1720 1810 0 1 {name=l84 lab=trim5_b}
N 1720 1680 1780 1680 {}
C {lab_wire.sym} 1750 1680 0 0 {name=l91 lab=comp5}
C {resistor.sym} 1810 1680 3 0 {name=Rstep5_c value="\{80k*res_scale\}"}
N 1840 1680 1900 1680 {}
C {resistor.sym} 1900 1750 2 0 {name=Rbit6_c value="\{160k*res_scale\}"}
N 1900 1720 1900 1680 {}
N 1900 1780 1900 1810 {}
C {lab_pin.sym} 1900 1810 0 1 {name=l85 lab=trim6_b}
N 1900 1680 1960 1680 {}
C {lab_wire.sym} 1930 1680 0 0 {name=l92 lab=comp6}
C {resistor.sym} 1990 1680 3 0 {name=Rscale_m value="\{153.6k*res_scale\}"}
T {matches the true side} 1930 1700 0 0 0.2 0.2 {layer=8}
N 2020 1680 2080 1680 {}
C {resistor.sym} 2080 1590 0 0 {name=Rup_m value="\{46.4k*res_scale\}"}
N 2080 1560 2080 1500 {}
N 2080 1620 2080 1680 {}
C {resistor.sym} 2080 1770 0 0 {name=Rdown_m value="\{187.2k*res_scale\}"}
N 2080 1680 2080 1740 {}
N 2080 1800 2080 1860 {}
C {capacitor.sym} 2200 1770 0 0 {name=Cfilter_m value="\{25f*cap_scale\}"}
N 2200 1740 2200 1680 {}
N 2200 1800 2200 1860 {}
N 2080 1680 2200 1680 {}
N 2200 1680 2280 1680 {}
C {lab_pin.sym} 2280 1680 0 1 {name=l93 lab=trim_m}

C {opin.sym} 2740 660 0 0 {name=p13 lab=decision}
