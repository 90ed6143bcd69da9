v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -220 2980 -220 {}
T {charge_pump    fine and coarse vctrl steps with reset} 0 -210 0 0 0.5 0.5 {}
L 4 0 -170 2980 -170 {}
C {iopin.sym} 40 0 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 840 2 0 {name=p2 lab=vss}
C {ipin.sym} 40 160 0 0 {name=p3 lab=det_clk}
C {ipin.sym} 40 420 0 0 {name=p4 lab=decision}
C {ipin.sym} 40 920 0 0 {name=p5 lab=pump_enable}
C {ipin.sym} 40 960 0 0 {name=p6 lab=coarse}
C {ipin.sym} 40 680 0 0 {name=p7 lab=vctrl_reset}
C {ipin.sym} 40 1000 0 0 {name=p8 lab=pump_p}
C {ipin.sym} 40 1040 0 0 {name=p9 lab=pump_n}
C {iopin.sym} 2860 220 0 0 {name=p10 lab=vctrl}
N 40 0 2560 0 {}
N 40 840 2760 840 {}
T {input inverters} 160 -50 0 0 0.3 0.3 {}
N 200 60 260 60 {}
N 260 60 260 80 {}
N 260 140 260 160 {}
N 260 160 260 180 {}
N 260 240 260 260 {}
N 200 260 260 260 {}
N 200 110 200 210 {}
N 200 110 220 110 {}
N 200 210 220 210 {}
N 40 160 200 160 {}
N 260 160 380 160 {}
C {lab_pin.sym} 200 60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 260 0 0 {name=l2 lab=vss}
C {pfet.sym} 240 110 2 1 {name=Nclk_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 260 110 0 1 {name=l3 lab=vdd}
C {nfet.sym} 240 210 0 0 {name=Nclk_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 260 210 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 380 160 0 1 {name=l5 lab=clk_b}
N 200 320 260 320 {}
N 260 320 260 340 {}
N 260 400 260 420 {}
N 260 420 260 440 {}
N 260 500 260 520 {}
N 200 520 260 520 {}
N 200 370 200 470 {}
N 200 370 220 370 {}
N 200 470 220 470 {}
N 40 420 200 420 {}
N 260 420 380 420 {}
C {lab_pin.sym} 200 320 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 200 520 0 0 {name=l7 lab=vss}
C {pfet.sym} 240 370 2 1 {name=Ndec_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 260 370 0 1 {name=l8 lab=vdd}
C {nfet.sym} 240 470 0 0 {name=Ndec_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 260 470 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 380 420 0 1 {name=l10 lab=decision_b}
N 200 580 260 580 {}
N 260 580 260 600 {}
N 260 660 260 680 {}
N 260 680 260 700 {}
N 260 760 260 780 {}
N 200 780 260 780 {}
N 200 630 200 730 {}
N 200 630 220 630 {}
N 200 730 220 730 {}
N 40 680 200 680 {}
N 260 680 380 680 {}
C {lab_pin.sym} 200 580 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 200 780 0 0 {name=l12 lab=vss}
C {pfet.sym} 240 630 2 1 {name=Nrst_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 260 630 0 1 {name=l13 lab=vdd}
C {nfet.sym} 240 730 0 0 {name=Nrst_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 260 730 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 380 680 0 1 {name=l15 lab=reset_b}
T {up gate} 540 -50 0 0 0.3 0.3 {}
N 560 0 560 30 {}
N 560 90 560 120 {}
N 800 0 800 30 {}
N 800 90 800 120 {}
N 1080 0 1080 30 {}
N 1080 90 1080 120 {}
N 560 120 800 120 {}
N 800 120 1080 120 {}
N 1080 120 1160 120 {}
N 800 120 800 150 {}
N 800 210 800 240 {}
N 800 300 800 330 {}
N 800 390 800 840 {}
C {pfet.sym} 540 60 2 1 {name=Nup_pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 520 60 0 0 {name=l16 lab=clk_b}
C {lab_pin.sym} 560 60 0 1 {name=l17 lab=vdd}
C {pfet.sym} 780 60 2 1 {name=Nup_pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 760 60 0 0 {name=l18 lab=decision_b}
C {lab_pin.sym} 800 60 0 1 {name=l19 lab=vdd}
C {pfet.sym} 1060 60 2 1 {name=Nup_pc model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 60 0 0 {name=l20 lab=pump_enable}
C {lab_pin.sym} 1080 60 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1160 120 0 1 {name=l22 lab=up_b}
C {nfet.sym} 780 180 0 0 {name=Nup_na model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 760 180 0 0 {name=l23 lab=pump_enable}
C {lab_pin.sym} 800 180 0 1 {name=l24 lab=vss}
C {lab_wire.sym} 800 230 0 0 {name=l25 lab=up_m1}
C {nfet.sym} 780 270 0 0 {name=Nup_nb model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 760 270 0 0 {name=l26 lab=decision_b}
C {lab_pin.sym} 800 270 0 1 {name=l27 lab=vss}
C {lab_wire.sym} 800 320 0 0 {name=l28 lab=up_m2}
C {nfet.sym} 780 360 0 0 {name=Nup_nc model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 760 360 0 0 {name=l29 lab=clk_b}
C {lab_pin.sym} 800 360 0 1 {name=l30 lab=vss}
T {clock nearest the rail} 825 380 0 0 0.2 0.2 {layer=8}
T {coarse up bias} 1320 -50 0 0 0.3 0.3 {}
T {The coarse up mirror is switched at its gate, so the up path
keeps a single switch above vctrl. Allow a few ns for the gate
to settle after coarse or pump_enable changes.} 1320 400 0 0 0.2 0.2 {}
N 1360 0 1360 30 {}
N 1360 90 1360 120 {}
N 1580 0 1580 30 {}
N 1580 90 1580 120 {}
N 1580 120 1580 150 {}
N 1360 120 1580 120 {}
N 1580 120 1800 120 {}
N 1800 60 1800 120 {}
N 1800 60 1820 60 {}
N 1580 210 1580 240 {}
N 1580 300 1580 330 {}
C {nfet.sym} 1560 270 2 1 {name=Ngate_na model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1540 270 0 0 {name=l31 lab=pump_enable}
C {lab_pin.sym} 1580 270 0 1 {name=l32 lab=vss}
T {slvt and wide, only 0.2 V of drive at ss} 1605 298 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1580 330 0 1 {name=l33 lab=pump_p}
C {lab_wire.sym} 1580 230 0 0 {name=l34 lab=gate_m}
C {nfet.sym} 1560 180 2 1 {name=Ngate_nb model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1540 180 0 0 {name=l35 lab=coarse}
C {lab_pin.sym} 1580 180 0 1 {name=l36 lab=vss}
C {pfet.sym} 1340 60 2 1 {name=Ngate_pa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1320 60 0 0 {name=l37 lab=pump_enable}
C {lab_pin.sym} 1360 60 0 1 {name=l38 lab=vdd}
T {parks the mirror off while holding} 1385 88 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 1560 60 2 1 {name=Ngate_pb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1540 60 0 0 {name=l39 lab=coarse}
C {lab_pin.sym} 1580 60 0 1 {name=l40 lab=vdd}
C {capacitor.sym} 1800 30 2 0 {name=Cgate value="\{10f*cap_scale\}"}
T {holds the gate against drain kicks} 1610 128 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 1720 120 0 0 {name=l41 lab=coarse_gate}
T {up branches} 1840 -50 0 0 0.3 0.3 {}
T {One switch only, because at ss just
65 mV is left above vctrl = 0.6 V.} 1840 250 0 0 0.2 0.2 {}
N 2160 0 2160 30 {}
N 2160 90 2160 120 {}
N 2160 180 2160 220 {}
N 1860 0 1860 30 {}
N 1860 90 1860 120 {}
N 1860 180 1860 220 {}
N 1860 220 2160 220 {}
N 2160 220 2560 220 {}
N 2560 220 2760 220 {}
N 2760 220 2860 220 {}
C {pfet.sym} 2140 60 2 1 {name=Nupf_src model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 60 0 0 {name=l42 lab=pump_p}
C {lab_pin.sym} 2160 60 0 1 {name=l43 lab=vdd}
T {4 to 3 matches the down branch} 2185 88 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 2160 110 0 0 {name=l44 lab=upf_d}
C {pfet.sym} 2140 150 2 1 {name=Nupf_sw model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2120 150 0 0 {name=l45 lab=up_b}
C {lab_pin.sym} 2160 150 0 1 {name=l46 lab=vdd}
T {rvt and narrow for hold leakage} 2185 178 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 1840 60 2 1 {name=Nupc_src model=pmos_lvt l=20n nfin=23}
C {lab_pin.sym} 1860 60 0 1 {name=l47 lab=vdd}
T {under seven units,
the fine switch drops more} 1885 88 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 1860 110 0 0 {name=l48 lab=upc_d}
C {pfet.sym} 1840 150 2 1 {name=Nupc_sw model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1820 150 0 0 {name=l49 lab=up_b}
C {lab_pin.sym} 1860 150 0 1 {name=l50 lab=vdd}
T {largest hold leak,
sized against droop} 1885 178 0 0 0.2 0.2 {layer=8}
T {down branches} 1840 470 0 0 0.3 0.3 {}
N 2160 220 2160 250 {}
N 2160 310 2160 340 {}
N 2160 400 2160 430 {}
N 2160 490 2160 520 {}
N 2040 520 2160 520 {}
N 2160 520 2280 520 {}
N 2040 520 2040 550 {}
N 2040 610 2040 730 {}
N 2040 790 2040 840 {}
N 2280 520 2280 550 {}
N 2280 610 2280 640 {}
N 2280 700 2280 730 {}
N 2280 790 2280 840 {}
N 2080 580 2240 580 {}
N 2080 760 2240 760 {}
C {nfet.sym} 2060 760 0 1 {name=Ndnf_src model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2040 760 0 0 {name=l51 lab=vss}
C {lab_wire.sym} 2040 680 0 0 {name=l52 lab=dnf_d}
C {nfet.sym} 2060 580 0 1 {name=Ndnf_clk model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2040 580 0 0 {name=l53 lab=vss}
C {lab_wire.sym} 2160 580 0 0 {name=l54 lab=clk_b}
C {nfet.sym} 2260 760 0 0 {name=Ndnc_src model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2280 760 0 1 {name=l55 lab=vss}
T {under seven units, the
fine source compresses more} 2305 780 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 2160 760 0 0 {name=l56 lab=pump_n}
C {lab_wire.sym} 2280 720 0 0 {name=l57 lab=dnc_d}
C {nfet.sym} 2260 670 0 0 {name=Ndnc_sel model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2240 670 0 0 {name=l58 lab=coarse}
C {lab_pin.sym} 2280 670 0 1 {name=l59 lab=vss}
C {lab_wire.sym} 2280 630 0 0 {name=l60 lab=dnc_m}
C {nfet.sym} 2260 580 0 0 {name=Ndnc_clk model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2280 580 0 1 {name=l61 lab=vss}
C {lab_wire.sym} 2120 520 0 0 {name=l62 lab=down_m1}
C {nfet.sym} 2140 460 0 0 {name=Ndn_dec model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2120 460 0 0 {name=l63 lab=decision}
C {lab_pin.sym} 2160 460 0 1 {name=l64 lab=vss}
C {lab_wire.sym} 2160 420 0 0 {name=l65 lab=down_m2}
C {nfet.sym} 2140 370 0 0 {name=Ndn_en model=nmos_rvt l=20n nfin=40}
C {lab_pin.sym} 2120 370 0 0 {name=l66 lab=pump_enable}
C {lab_pin.sym} 2160 370 0 1 {name=l67 lab=vss}
T {leak offsets part of the up switches} 2185 390 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 2160 330 0 0 {name=l68 lab=down_m3}
C {nfet.sym} 2140 280 0 0 {name=Ndn_rst model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2120 280 0 0 {name=l69 lab=reset_b}
C {lab_pin.sym} 2160 280 0 1 {name=l70 lab=vss}
T {opens the sink during reset} 2185 300 0 0 0.2 0.2 {layer=8}
T {reset switch} 2520 -50 0 0 0.3 0.3 {}
N 2560 0 2560 30 {}
N 2560 90 2560 120 {}
N 2560 180 2560 220 {}
N 2500 60 2500 150 {}
N 2500 60 2520 60 {}
N 2500 150 2520 150 {}
C {lab_pin.sym} 2500 150 0 0 {name=l71 lab=reset_b}
C {pfet.sym} 2540 60 2 1 {name=Nreset_a model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2560 60 0 1 {name=l72 lab=vdd}
T {stacked to cut the hold leakage} 2585 88 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 2560 110 0 0 {name=l73 lab=reset_m}
C {pfet.sym} 2540 150 2 1 {name=Nreset_b model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2560 150 0 1 {name=l74 lab=vdd}
T {0.25 V to 0.6 V in about 40 ns at ss} 2585 178 0 0 0.2 0.2 {layer=8}
T {control capacitor} 2720 140 0 0 0.3 0.3 {}
N 2760 280 2760 840 {}
C {capacitor.sym} 2760 250 0 0 {name=Cctrl value="\{2.4p*cap_scale\}"}
T {1.7 mV, about 0.4 ps, a fine step at 5 GHz} 2775 262 0 0 0.2 0.2 {layer=8}
