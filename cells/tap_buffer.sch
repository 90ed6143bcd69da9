v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -220 2400 -220 {}
T {tap_buffer    CML to CMOS tap with duty correction} 0 -210 0 0 0.5 0.5 {}
L 4 0 -170 2400 -170 {}
C {iopin.sym} 40 0 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 520 2 0 {name=p2 lab=vss}
C {ipin.sym} 40 220 0 0 {name=p3 lab=in_p}
C {ipin.sym} 40 280 0 0 {name=p4 lab=in_n}
C {ipin.sym} 40 450 0 0 {name=p5 lab=bias_n}
C {opin.sym} 2300 240 0 0 {name=p6 lab=tap}
C {opin.sym} 2300 940 0 0 {name=p7 lab=tap_b}
N 40 0 2100 0 {}
N 40 520 2100 520 {}
T {input pair} 100 180 0 0 0.3 0.3 {}
N 40 220 260 220 {}
N 300 250 300 420 {}
N 1100 250 1100 420 {}
N 300 420 440 420 {}
N 440 420 1100 420 {}
N 40 450 400 450 {}
N 440 480 440 520 {}
C {nfet.sym} 420 450 0 0 {name=Ntail model=nmos_lvt l=20n nfin=90}
C {lab_pin.sym} 440 450 0 1 {name=l1 lab=vss}
T {45 uA, with the correction tail
the diodes carry 105 uA} 465 468 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 380 420 0 0 {name=l2 lab=tail}
C {nfet.sym} 280 220 0 0 {name=Nin_p model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 300 220 0 1 {name=l3 lab=vss}
T {steers fully at 0.2 V,
1.2 fF a side with wire} 325 238 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1120 220 0 1 {name=Nin_n model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1140 220 0 1 {name=l4 lab=in_n}
C {lab_pin.sym} 1100 220 0 0 {name=l5 lab=vss}
T {matches Nin_p} 1075 238 0 1 0.2 0.2 {layer=8}
T {diode loads} 620 40 0 0 0.3 0.3 {}
N 300 0 300 30 {}
N 300 90 300 190 {}
N 260 60 260 110 {}
N 260 110 300 110 {}
N 300 140 560 140 {}
N 1100 0 1100 30 {}
N 1100 90 1100 190 {}
N 1140 60 1140 110 {}
N 1100 110 1140 110 {}
N 840 140 1100 140 {}
C {pfet.sym} 280 60 2 1 {name=Nload_p model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 300 60 0 1 {name=l6 lab=vdd}
T {low drop keeps both pairs saturated} 325 88 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 460 140 0 0 {name=l7 lab=load_p}
C {pfet.sym} 1120 60 2 0 {name=Nload_n model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1100 60 0 0 {name=l8 lab=vdd}
T {matches Nload_p} 1075 88 0 1 0.2 0.2 {layer=8}
C {lab_wire.sym} 960 140 0 0 {name=l9 lab=load_n}
T {correction pair} 620 150 0 0 0.3 0.3 {}
T {The correction pair can steer all of its 60 uA into either load,
because at -40 C the offsets of the converter mirrors and the duty
error of the stage ahead can together need 45 uA.} 480 560 0 0 0.2 0.2 {}
N 560 140 560 190 {}
N 840 140 840 190 {}
N 560 250 560 280 {}
N 840 250 840 280 {}
N 560 280 840 280 {}
N 700 280 700 310 {}
N 700 370 700 520 {}
C {nfet.sym} 680 340 0 0 {name=Ncorr_tail model=nmos_lvt l=20n nfin=120}
C {lab_pin.sym} 660 340 0 0 {name=l10 lab=bias_n}
C {lab_pin.sym} 700 340 0 1 {name=l11 lab=vss}
T {60 uA, tap 8 needs about 45 uA
at ff with seed 7 (schematic)} 725 358 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 780 280 0 0 {name=l12 lab=corr_t}
C {nfet.sym} 860 220 0 1 {name=Ncorr_p model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 880 220 0 1 {name=l13 lab=hold}
C {lab_pin.sym} 840 220 0 0 {name=l14 lab=vss}
T {weak inversion for the
most steering a volt} 835 238 0 1 0.2 0.2 {layer=8}
C {nfet.sym} 540 220 0 0 {name=Ncorr_n model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 520 220 0 0 {name=l15 lab=err_d}
C {lab_pin.sym} 560 220 0 1 {name=l16 lab=vss}
T {matches Ncorr_p} 585 238 0 0 0.2 0.2 {layer=8}
T {converter} 1300 -50 0 0 0.3 0.3 {}
N 1340 0 1340 30 {}
N 1340 90 1340 390 {}
N 1340 390 1340 420 {}
N 1340 390 1420 390 {}
N 1420 390 1420 450 {}
N 1340 480 1340 520 {}
N 1380 450 1560 450 {}
N 1600 0 1600 30 {}
N 1600 90 1600 240 {}
N 1600 240 1600 420 {}
N 1600 480 1600 520 {}
C {pfet.sym} 1580 60 2 1 {name=Nconv_pu model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1560 60 0 0 {name=l17 lab=load_p}
C {lab_pin.sym} 1600 60 0 1 {name=l18 lab=vdd}
T {1.5x mirror} 1625 88 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 1320 60 2 1 {name=Nfold model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1300 60 0 0 {name=l19 lab=load_n}
C {lab_pin.sym} 1340 60 0 1 {name=l20 lab=vdd}
T {matches Nconv_pu} 1365 88 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 1340 300 0 0 {name=l21 lab=fold}
C {nfet.sym} 1360 450 0 1 {name=Nsink model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1340 450 0 0 {name=l22 lab=vss}
C {nfet.sym} 1580 450 0 0 {name=Nconv_pd model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1600 450 0 1 {name=l23 lab=vss}
T {offsets the extra mirror pole} 1625 468 0 0 0.2 0.2 {layer=8}
T {tap chain} 1760 -50 0 0 0.3 0.3 {}
N 1600 240 1740 240 {}
N 1740 180 1740 300 {}
N 1740 180 1760 180 {}
N 1740 300 1760 300 {}
N 1800 0 1800 150 {}
N 1800 210 1800 240 {}
N 1800 240 1800 270 {}
N 1800 330 1800 520 {}
N 1800 240 2040 240 {}
N 2040 180 2040 300 {}
N 2040 180 2060 180 {}
N 2040 300 2060 300 {}
N 2100 0 2100 150 {}
N 2100 210 2100 240 {}
N 2100 240 2100 270 {}
N 2100 330 2100 520 {}
N 2100 240 2300 240 {}
C {lab_wire.sym} 1680 240 0 0 {name=l24 lab=conv}
C {pfet.sym} 1780 180 2 1 {name=Ndrive_pu model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1800 180 0 1 {name=l25 lab=vdd}
T {fan-out near 4} 1825 130 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1780 300 0 0 {name=Ndrive_pd model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1800 300 0 1 {name=l26 lab=vss}
T {fan-out near 4} 1825 318 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 1940 240 0 0 {name=l27 lab=drive}
C {pfet.sym} 2080 180 2 1 {name=Ntap_pu model=pmos_lvt l=20n nfin=44}
C {lab_pin.sym} 2100 180 0 1 {name=l28 lab=vdd}
T {8 ps edge into the
sampler and 20 fF} 2125 110 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 2080 300 0 0 {name=Ntap_pd model=nmos_lvt l=20n nfin=34}
C {lab_pin.sym} 2100 300 0 1 {name=l29 lab=vss}
T {NMOS is the stronger fin} 2125 318 0 0 0.2 0.2 {layer=8}
T {complement} 2040 650 0 0 0.3 0.3 {}
N 860 700 2100 700 {}
N 860 1240 2100 1240 {}
C {lab_pin.sym} 860 700 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 860 1240 0 0 {name=l31 lab=vss}
N 1980 940 2040 940 {}
N 2040 880 2040 1000 {}
N 2040 880 2060 880 {}
N 2040 1000 2060 1000 {}
N 2100 700 2100 850 {}
N 2100 910 2100 940 {}
N 2100 940 2100 970 {}
N 2100 1030 2100 1240 {}
N 2100 940 2300 940 {}
C {lab_pin.sym} 1980 940 0 0 {name=l32 lab=tap}
C {pfet.sym} 2080 880 2 1 {name=Ntap_b_pu model=pmos_lvt l=20n nfin=34}
C {lab_pin.sym} 2100 880 0 1 {name=l33 lab=vdd}
T {0.2 ps sigma at ss from the
tap into the detector loads} 2125 810 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 2080 1000 0 0 {name=Ntap_b_pd model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 2100 1000 0 1 {name=l34 lab=vss}
T {centres the tap_b duty} 2125 1018 0 0 0.2 0.2 {layer=8}
T {duty sense} 480 860 0 0 0.3 0.3 {}
T {Sense the tap against its own complement, so the reference is the
tap's inversion and not a divider, and 1 % of duty gives 14 mV at
vdd = 0.7 V.} 480 1140 0 0 0.2 0.2 {}
N 500 960 570 960 {}
N 630 960 720 960 {}
N 720 960 860 960 {}
N 500 1080 570 1080 {}
N 630 1080 720 1080 {}
N 720 1020 720 1080 {}
C {lab_pin.sym} 500 960 0 0 {name=l35 lab=tap}
C {resistor.sym} 600 960 3 0 {name=Rsense_p value="\{25k*res_scale\}"}
T {0.5 ns differential pole with Csense} 540 910 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 800 960 0 0 {name=l36 lab=sense_p}
C {lab_pin.sym} 500 1080 0 0 {name=l37 lab=tap_b}
C {resistor.sym} 600 1080 3 0 {name=Rsense_n value="\{25k*res_scale\}"}
T {matches Rsense_p} 540 1095 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 680 1080 0 0 {name=l38 lab=sense_n}
C {capacitor.sym} 720 990 0 0 {name=Csense value="\{10f*cap_scale\}"}
T {keeps the ripple inside the
amplifier's linear range} 735 1030 0 0 0.2 0.2 {layer=8}
T {error amplifier} 900 650 0 0 0.3 0.3 {}
T {At 50 fF the 60 uA correction rang and dropped edges. Chold stays
on vss, because from vdd the ss start left tap 8 at a third of the
clock rate.} 1440 1060 0 0 0.2 0.2 {}
N 900 700 900 750 {}
N 900 810 900 840 {}
N 900 840 900 930 {}
N 1260 700 1260 750 {}
N 1260 810 1260 870 {}
N 1260 870 1260 930 {}
N 940 780 1220 780 {}
N 1000 780 1000 840 {}
N 900 840 1000 840 {}
N 1260 870 1420 870 {}
N 1420 930 1420 1240 {}
N 900 990 900 1020 {}
N 1260 990 1260 1020 {}
N 900 1020 1260 1020 {}
N 1080 1020 1080 1050 {}
N 1080 1110 1080 1240 {}
C {nfet.sym} 1060 1080 0 0 {name=Nerr_tail model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1040 1080 0 0 {name=l39 lab=bias_n}
C {lab_pin.sym} 1080 1080 0 1 {name=l40 lab=vss}
T {10 uA} 1105 1100 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 1180 1020 0 0 {name=l41 lab=err_t}
C {nfet.sym} 880 960 0 0 {name=Nerr_p model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 900 960 0 1 {name=l42 lab=vss}
T {3.6 mV sigma, 0.25 % of duty} 925 980 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1280 960 0 1 {name=Nerr_n model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 1300 960 0 1 {name=l43 lab=sense_n}
C {lab_pin.sym} 1260 960 0 0 {name=l44 lab=vss}
T {matches Nerr_p} 1235 980 0 1 0.2 0.2 {layer=8}
C {pfet.sym} 920 780 2 0 {name=Nerr_load model=pmos_lvt l=20n nfin=72}
C {lab_pin.sym} 900 780 0 0 {name=l45 lab=vdd}
T {err_d is the resting level of hold} 875 808 0 1 0.2 0.2 {layer=8}
C {lab_wire.sym} 900 900 0 0 {name=l46 lab=err_d}
C {pfet.sym} 1240 780 2 1 {name=Nerr_mirror model=pmos_lvt l=20n nfin=72}
C {lab_pin.sym} 1260 780 0 1 {name=l47 lab=vdd}
T {matches Nerr_load} 1285 808 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 1340 870 0 0 {name=l48 lab=hold}
C {capacitor.sym} 1420 900 0 0 {name=Chold value="\{100f*cap_scale\}"}
T {integrator, settles about 5.5 ns after power-up at ss} 1435 905 0 0 0.2 0.2 {layer=8}
