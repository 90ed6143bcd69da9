v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_bias    stage bias from vctrl at constant swing} -120 -180 0 0 0.4 0.4 {}
T {The mirrors and tails run in weak inversion, where 1 mV of offset moves the
line delay by 1 to 1.6 %. Each is sized for its offset at the stages' current
density, so the bias draws about 0.6 mA at tt.} -120 660 0 0 0.2 0.2 {layer=8}
C {iopin.sym} -120 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 600 0 1 {name=p2 lab=vss}
C {ipin.sym} -120 300 0 0 {name=p3 lab=vctrl}
C {opin.sym} 3520 240 0 0 {name=p4 lab=vbn}
C {opin.sym} 3520 150 0 0 {name=p5 lab=vbp}
C {opin.sym} 3520 320 0 0 {name=p7 lab=pump_p}
C {opin.sym} 3520 360 0 0 {name=p8 lab=pump_n}
N -120 0 3200 0 {}
N -120 600 3360 600 {}
C {ipin.sym} -120 420 0 0 {name=p6 lab=bias_n}
N -120 420 0 420 {}
C {lab_wire.sym} -60 420 0 0 {name=l1 lab=bias_n}
N 0 420 200 420 {}
N 200 420 200 480 {}
C {nfet.sym} 220 480 0 0 {name=Npump_sink model=nmos_lvt l=20n nfin=5}
T {2.5 uA} 245 502 0 0 0.2 0.2 {layer=8}
N 240 480 240 510 {}
N 240 510 240 600 {}
C {pfet.sym} 260 90 2 0 {name=Npump_p model=pmos_lvt l=20n nfin=4}
N 240 90 240 60 {}
N 240 60 240 0 {}
N 280 90 280 150 {}
N 280 150 240 150 {}
N 240 120 240 450 {}
C {lab_wire.sym} 240 300 3 0 {name=l2 lab=pump_p}
C {pfet.sym} 460 90 2 1 {name=Npump_copy model=pmos_lvt l=20n nfin=4}
T {matches Npump_p} 485 122 0 0 0.2 0.2 {layer=8}
N 480 90 480 60 {}
N 480 60 480 0 {}
N 280 90 440 90 {}
N 480 120 480 450 {}
C {lab_wire.sym} 480 300 3 0 {name=l3 lab=pump_n}
C {nfet.sym} 500 480 0 1 {name=Npump_n model=nmos_lvt l=20n nfin=4}
N 520 480 520 420 {}
N 520 420 480 420 {}
N 480 480 480 510 {}
N 480 510 480 600 {}
T {swing reference} 700 -60 0 0 0.3 0.3 {}
C {resistor.sym} 720 180 0 0 {name=Rtop value="\{21k*res_scale\}"}
T {swing of 0.3 vdd keeps
the loads in triode at ss} 730 192 0 0 0.2 0.2 {layer=8}
N 720 0 720 150 {}
N 720 210 720 390 {}
C {lab_wire.sym} 720 300 3 0 {name=l4 lab=vmid}
C {resistor.sym} 720 420 0 0 {name=Rbottom value="\{49k*res_scale\}"}
T {same ratio at every corner} 730 432 0 0 0.2 0.2 {layer=8}
N 720 450 720 600 {}
T {tuning centre} 940 -60 0 0 0.3 0.3 {}
C {resistor.sym} 960 120 0 0 {name=Rcentre_top value="\{29k*res_scale\}"}
T {0.59 vdd, middle
of the vctrl window} 970 132 0 0 0.2 0.2 {layer=8}
N 960 0 960 90 {}
N 960 150 960 390 {}
C {resistor.sym} 960 420 0 0 {name=Rcentre_bottom value="\{41k*res_scale\}"}
N 960 450 960 600 {}
N 960 240 1200 240 {}
C {lab_wire.sym} 1080 240 0 0 {name=l5 lab=center}
T {tuning pair} 1200 -60 0 0 0.3 0.3 {}
C {nfet.sym} 1220 240 0 0 {name=Ntune_b model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1240 240 0 1 {name=l6 lab=vss}
T {matches Ntune_a} 1245 262 0 0 0.2 0.2 {layer=8}
N 1240 210 1240 0 {}
C {nfet.sym} 1500 240 0 1 {name=Ntune_a model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1480 240 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 1520 240 0 1 {name=l8 lab=vctrl}
T {wide for a low Vgs,
keeps steer above 0.1 V} 1525 262 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 1500 90 2 0 {name=Nsum_load model=pmos_slvt l=20n nfin=64}
T {slvt holds sum near 0.46 V,
Ntune_a stays saturated} 1475 122 0 1 0.2 0.2 {layer=8}
N 1480 90 1480 60 {}
N 1480 60 1480 0 {}
N 1520 90 1520 150 {}
N 1520 150 1480 150 {}
N 1480 120 1480 210 {}
C {resistor.sym} 1240 330 0 0 {name=Rdeg_b value="\{1.25k*res_scale\}"}
T {matches Rdeg_a} 1250 342 0 0 0.2 0.2 {layer=8}
N 1240 270 1240 300 {}
C {lab_wire.sym} 1240 285 3 0 {name=l9 lab=src_b}
N 1240 360 1240 400 {}
C {resistor.sym} 1480 330 0 0 {name=Rdeg_a value="\{1.25k*res_scale\}"}
T {spreads the steering
over the window} 1490 342 0 0 0.2 0.2 {layer=8}
N 1480 270 1480 300 {}
C {lab_wire.sym} 1480 285 3 0 {name=l10 lab=src_a}
N 1480 360 1480 400 {}
N 1240 400 1480 400 {}
C {lab_wire.sym} 1300 400 0 0 {name=l11 lab=steer}
N 1360 400 1360 450 {}
C {nfet.sym} 1340 480 0 0 {name=Nsteer model=nmos_lvt l=20n nfin=192}
C {lab_pin.sym} 1320 480 0 0 {name=l12 lab=bias_n}
T {3 x Nfix sets the band span} 1365 502 0 0 0.2 0.2 {layer=8}
N 1360 480 1360 510 {}
N 1360 510 1360 600 {}
N 1480 180 1780 180 {}
C {lab_wire.sym} 1630 180 0 0 {name=l13 lab=sum}
N 1780 180 1780 450 {}
C {nfet.sym} 1760 480 0 0 {name=Nfix model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1740 480 0 0 {name=l14 lab=bias_n}
T {band minimum current,
3.1 mV offset} 1785 502 0 0 0.2 0.2 {layer=8}
N 1780 480 1780 510 {}
N 1780 510 1780 600 {}
T {tail bias} 1980 -60 0 0 0.3 0.3 {}
N 1520 90 2000 90 {}
C {pfet.sym} 2020 90 2 1 {name=Nmirror model=pmos_slvt l=20n nfin=64}
T {copies the summed current,
3.1 mV offset} 2045 122 0 0 0.2 0.2 {layer=8}
N 2040 90 2040 60 {}
N 2040 60 2040 0 {}
N 2040 120 2040 450 {}
C {lab_wire.sym} 2040 220 3 0 {name=l15 lab=tail_d}
C {nfet.sym} 2020 480 0 0 {name=Nbias model=nmos_lvt l=20n nfin=56}
T {stage tails are 0.96 times this,
3.3 mV offset} 2045 502 0 0 0.2 0.2 {layer=8}
N 2000 480 2000 420 {}
N 2000 420 2040 420 {}
N 2040 480 2040 510 {}
N 2040 510 2040 600 {}
N 2040 240 2120 240 {}
N 2120 240 2120 270 {}
C {resistor.sym} 2120 300 0 0 {name=Rtie value="\{1k*res_scale\}"}
T {filters the tail gates} 2130 312 0 0 0.2 0.2 {layer=8}
N 2120 330 2120 360 {}
N 2120 360 2320 360 {}
C {lab_wire.sym} 2240 360 0 0 {name=l16 lab=vbn}
N 2320 360 2320 480 {}
N 2320 480 2360 480 {}
T {swing replica, two stages} 2300 -60 0 0 0.3 0.3 {}
C {pfet.sym} 2380 90 2 1 {name=Nrep_load model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2360 90 0 0 {name=l17 lab=vbp}
T {twice Nload_p, 5.1 mV offset} 2405 122 0 0 0.2 0.2 {layer=8}
N 2400 90 2400 60 {}
N 2400 60 2400 0 {}
N 2400 120 2400 210 {}
C {nfet.sym} 2380 240 0 0 {name=Nrep_in model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2360 240 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 2400 240 0 1 {name=l19 lab=vss}
T {twice Nin_p} 2405 262 0 0 0.2 0.2 {layer=8}
N 2400 270 2400 450 {}
C {lab_wire.sym} 2400 360 3 0 {name=l20 lab=rep_t}
C {nfet.sym} 2380 480 0 0 {name=Nrep_tail model=nmos_lvt l=20n nfin=72}
T {twice Ntail, 2.9 mV offset
against the stages} 2405 502 0 0 0.2 0.2 {layer=8}
N 2400 480 2400 510 {}
N 2400 510 2400 600 {}
N 2400 180 2640 180 {}
C {lab_wire.sym} 2520 180 0 0 {name=l21 lab=rep_o}
N 2640 180 2640 210 {}
C {nfet.sym} 2620 240 0 0 {name=Nrep_x model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2600 240 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2640 240 0 1 {name=l23 lab=vss}
T {twice Nx_p} 2645 262 0 0 0.2 0.2 {layer=8}
N 2640 270 2640 450 {}
C {lab_wire.sym} 2640 360 3 0 {name=l24 lab=rep_x}
C {nfet.sym} 2620 480 0 0 {name=Nrep_xtail model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 2600 480 0 0 {name=l25 lab=vbn}
T {twice Naux} 2645 502 0 0 0.2 0.2 {layer=8}
N 2640 480 2640 510 {}
N 2640 510 2640 600 {}
T {swing amplifier} 2840 -60 0 0 0.3 0.3 {}
T {The amplifier inputs are rvt so that amp_t sits near 0.17 V. With slvt inputs
vbp could not fall below 0.28 V and the swing grew at the fast end at ss.
Ccomp is 100 fF. With 200 fF the line deck at ff stalled on its time step.} 2840 660 0 0 0.2 0.2 {layer=8}
N 2640 180 2880 180 {}
N 2880 180 2880 240 {}
N 2880 240 2920 240 {}
C {pfet.sym} 2980 90 2 0 {name=Namp_load model=pmos_lvt l=20n nfin=16}
T {same offset as the pair} 2955 122 0 1 0.2 0.2 {layer=8}
N 2960 90 2960 60 {}
N 2960 60 2960 0 {}
N 3000 90 3000 150 {}
N 3000 150 2960 150 {}
N 2960 120 2960 210 {}
C {lab_wire.sym} 2960 190 3 0 {name=l26 lab=amp_d}
C {pfet.sym} 3180 90 2 1 {name=Namp_out model=pmos_lvt l=20n nfin=16}
T {matches Namp_load} 3205 122 0 0 0.2 0.2 {layer=8}
N 3200 90 3200 60 {}
N 3200 60 3200 0 {}
N 3000 90 3160 90 {}
N 3200 120 3200 210 {}
C {nfet.sym} 2940 240 0 0 {name=Namp_a model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 2960 240 0 1 {name=l27 lab=vss}
T {6.3 mV offset,
3 % of the swing} 2965 262 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 3220 240 0 1 {name=Namp_b model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 3200 240 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 3240 240 0 1 {name=l29 lab=vmid}
T {matches Namp_a} 3195 262 0 1 0.2 0.2 {layer=8}
N 2960 270 2960 330 {}
N 3200 270 3200 330 {}
N 2960 330 3200 330 {}
C {lab_wire.sym} 3020 330 0 0 {name=l30 lab=amp_t}
N 3080 330 3080 450 {}
C {nfet.sym} 3060 480 0 0 {name=Namp_tail model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 3040 480 0 0 {name=l31 lab=bias_n}
T {22 uA, the pair's density
holds amp_t} 3085 502 0 0 0.2 0.2 {layer=8}
N 3080 480 3080 510 {}
N 3080 510 3080 600 {}
N 3200 150 3520 150 {}
N 3360 150 3360 450 {}
C {capacitor.sym} 3360 480 0 0 {name=Ccomp value="\{100f*cap_scale\}"}
T {dominant pole, vbp settles
in 0.6 ns at tt} 3375 492 0 0 0.2 0.2 {layer=8}
N 3360 510 3360 600 {}
