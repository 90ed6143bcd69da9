v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctrl_monitor    clocked comparators at the guards of the vctrl window} -120 -180 0 0 0.4 0.4 {}
C {iopin.sym} -120 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 1260 0 1 {name=p2 lab=vss}
C {ipin.sym} -120 600 0 0 {name=p3 lab=det_clk}
C {ipin.sym} -120 640 0 0 {name=p4 lab=vctrl}
C {opin.sym} 3600 300 0 0 {name=p5 lab=vctrl_high}
C {opin.sym} 3600 1020 0 0 {name=p6 lab=vctrl_low}
N -120 0 3200 0 {}
N 120 540 3420 540 {}
N 200 720 3200 720 {}
N -120 1260 3420 1260 {}
C {lab_pin.sym} 120 540 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 200 720 0 0 {name=l2 lab=vdd}
T {window divider} -120 -60 0 0 0.3 0.3 {}
C {resistor.sym} 0 180 0 0 {name=Rtop value="\{24k*res_scale\}"}
T {high guard at 0.76 of vdd} -10 170 0 1 0.2 0.2 {layer=8}
N 0 0 0 150 {}
N 0 210 0 360 {}
N 0 360 760 360 {}
C {lab_wire.sym} 400 360 0 0 {name=l3 lab=high_ref}
C {capacitor.sym} 120 450 0 0 {name=Chigh_ref value="\{50f*cap_scale\}"}
T {holds the reference against kickback} 135 462 0 0 0.2 0.2 {layer=8}
N 120 360 120 420 {}
N 120 480 120 540 {}
C {resistor.sym} 0 720 0 0 {name=Rmiddle value="\{34k*res_scale\}"}
N 0 360 0 690 {}
N 0 750 0 1080 {}
N 0 1080 760 1080 {}
C {lab_wire.sym} 400 1080 0 0 {name=l4 lab=low_ref}
C {capacitor.sym} 120 1170 0 0 {name=Clow_ref value="\{50f*cap_scale\}"}
T {matches Chigh_ref} 135 1182 0 0 0.2 0.2 {layer=8}
N 120 1080 120 1140 {}
N 120 1200 120 1260 {}
C {resistor.sym} 0 1170 0 0 {name=Rbottom value="\{42k*res_scale\}"}
T {low guard at 0.42 of vdd} -10 1160 0 1 0.2 0.2 {layer=8}
N 0 1080 0 1140 {}
N 0 1200 0 1260 {}
T {high latch} 300 -60 0 0 0.3 0.3 {}
C {pfet.sym} 320 60 2 0 {name=Nh_pre_ip model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 60 0 1 {name=l5 lab=det_clk}
N 300 60 300 30 {}
N 300 30 300 0 {}
N 300 90 300 300 {}
N 300 300 800 300 {}
C {lab_wire.sym} 540 300 0 0 {name=l6 lab=h_int_p}
C {pfet.sym} 560 60 2 0 {name=Nh_pre_op model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 580 60 0 1 {name=l7 lab=det_clk}
N 540 60 540 30 {}
N 540 30 540 0 {}
N 540 90 800 90 {}
C {lab_wire.sym} 660 90 0 0 {name=l8 lab=h_out_p}
C {pfet.sym} 820 60 2 0 {name=Nh_load_p model=pmos_lvt l=20n nfin=2}
N 800 60 800 30 {}
N 800 30 800 0 {}
C {pfet.sym} 1100 60 2 1 {name=Nh_load_n model=pmos_lvt l=20n nfin=2}
N 1120 60 1120 30 {}
N 1120 30 1120 0 {}
C {pfet.sym} 1340 60 2 1 {name=Nh_pre_on model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 60 0 0 {name=l9 lab=det_clk}
N 1360 60 1360 30 {}
N 1360 30 1360 0 {}
N 1120 90 1360 90 {}
C {lab_wire.sym} 1330 90 0 0 {name=l10 lab=h_out_n}
C {pfet.sym} 1580 60 2 1 {name=Nh_pre_in model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 60 0 0 {name=l11 lab=det_clk}
N 1600 60 1600 30 {}
N 1600 30 1600 0 {}
N 1600 90 1600 300 {}
N 1600 300 1120 300 {}
C {lab_wire.sym} 1360 300 0 0 {name=l12 lab=h_int_n}
C {nfet.sym} 820 240 0 1 {name=Nh_latch_p model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 240 0 0 {name=l13 lab=vss}
C {nfet.sym} 1100 240 0 0 {name=Nh_latch_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 240 0 1 {name=l14 lab=vss}
N 800 90 800 210 {}
N 1120 90 1120 210 {}
N 840 60 840 240 {}
N 1080 60 1080 240 {}
N 800 130 1080 130 {}
N 840 170 1120 170 {}
N 800 270 800 330 {}
N 1120 270 1120 330 {}
T {high input pair} 300 440 0 0 0.3 0.3 {}
C {nfet.sym} 780 360 0 0 {name=Nh_in_n model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 800 360 0 1 {name=l15 lab=vss}
T {matches Nh_in_p} 805 380 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1140 360 0 1 {name=Nh_in_p model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1120 360 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1160 360 0 1 {name=l17 lab=vctrl}
T {12 mV sigma, a fifth of the guard} 1115 380 0 1 0.2 0.2 {layer=8}
N 800 390 800 420 {}
N 1120 390 1120 420 {}
N 800 420 1120 420 {}
C {lab_wire.sym} 880 420 0 0 {name=l18 lab=h_tail}
N 960 420 960 450 {}
C {nfet.sym} 940 480 0 0 {name=Nh_tail model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 480 0 0 {name=l19 lab=det_clk}
N 960 480 960 510 {}
N 960 510 960 540 {}
T {high output buffers} 1740 -60 0 0 0.3 0.3 {}
C {pfet.sym} 1820 180 2 1 {name=Nh_buf_np model=pmos_lvt l=20n nfin=1}
T {matches Nh_buf_pp} 1845 212 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1820 360 0 0 {name=Nh_buf_nn model=nmos_lvt l=20n nfin=1}
N 1840 180 1840 150 {}
N 1840 150 1840 0 {}
N 1840 360 1840 390 {}
N 1840 390 1840 540 {}
N 1800 180 1800 360 {}
N 1760 270 1800 270 {}
C {lab_pin.sym} 1760 270 0 0 {name=l20 lab=h_out_p}
N 1840 210 1840 330 {}
N 1840 270 1920 270 {}
C {lab_pin.sym} 1920 270 0 1 {name=l21 lab=h_reset}
C {pfet.sym} 2180 180 2 1 {name=Nh_buf_pp model=pmos_lvt l=20n nfin=1}
T {equal loads on both latch outputs} 2205 212 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 2180 360 0 0 {name=Nh_buf_pn model=nmos_lvt l=20n nfin=1}
N 2200 180 2200 150 {}
N 2200 150 2200 0 {}
N 2200 360 2200 390 {}
N 2200 390 2200 540 {}
N 2160 180 2160 360 {}
N 2120 270 2160 270 {}
C {lab_pin.sym} 2120 270 0 0 {name=l22 lab=h_out_n}
N 2200 210 2200 330 {}
N 2200 270 2440 270 {}
C {lab_wire.sym} 2320 270 0 0 {name=l23 lab=h_set}
T {high hold latch} 2440 -60 0 0 0.3 0.3 {}
N 2440 60 2440 420 {}
N 2440 60 2580 60 {}
N 2440 420 2580 420 {}
C {pfet.sym} 2600 60 2 1 {name=Nh_h_pa model=pmos_lvt l=20n nfin=2}
N 2620 60 2620 30 {}
N 2620 30 2620 0 {}
N 2620 90 2620 150 {}
C {lab_wire.sym} 2620 120 3 0 {name=l24 lab=h_h_m}
C {pfet.sym} 2600 180 2 1 {name=Nh_h_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 180 0 0 {name=l25 lab=vctrl_high}
C {lab_pin.sym} 2620 180 0 1 {name=l26 lab=vdd}
N 2620 210 2620 390 {}
C {nfet.sym} 2600 420 0 0 {name=Nh_h_na model=nmos_lvt l=20n nfin=1}
N 2620 420 2620 450 {}
N 2620 450 2620 540 {}
C {nfet.sym} 2860 420 0 1 {name=Nh_h_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2880 420 0 1 {name=l27 lab=vctrl_high}
N 2840 420 2840 450 {}
N 2840 450 2840 540 {}
N 2840 390 2840 300 {}
N 2620 300 2840 300 {}
C {lab_wire.sym} 2730 300 0 0 {name=l28 lab=h_held}
N 2980 270 3020 270 {}
C {lab_pin.sym} 2980 270 0 0 {name=l29 lab=h_reset}
N 3020 60 3020 420 {}
N 3020 60 3160 60 {}
N 3020 420 3160 420 {}
C {pfet.sym} 3180 60 2 1 {name=Nh_q_pa model=pmos_lvt l=20n nfin=2}
T {NOR latch, holds through precharge} 3205 92 0 0 0.2 0.2 {layer=8}
N 3200 60 3200 30 {}
N 3200 30 3200 0 {}
N 3200 90 3200 150 {}
C {lab_wire.sym} 3200 120 3 0 {name=l30 lab=h_q_m}
C {pfet.sym} 3180 180 2 1 {name=Nh_q_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3160 180 0 0 {name=l31 lab=h_held}
C {lab_pin.sym} 3200 180 0 1 {name=l32 lab=vdd}
N 3200 210 3200 390 {}
C {nfet.sym} 3180 420 0 0 {name=Nh_q_na model=nmos_lvt l=20n nfin=1}
N 3200 420 3200 450 {}
N 3200 450 3200 540 {}
C {nfet.sym} 3440 420 0 1 {name=Nh_q_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3460 420 0 1 {name=l33 lab=h_held}
N 3420 420 3420 450 {}
N 3420 450 3420 540 {}
N 3420 390 3420 300 {}
N 3200 300 3420 300 {}
N 3420 300 3600 300 {}
T {low latch} 300 660 0 0 0.3 0.3 {}
C {pfet.sym} 320 780 2 0 {name=Nl_pre_in model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 780 0 1 {name=l34 lab=det_clk}
N 300 780 300 750 {}
N 300 750 300 720 {}
N 300 810 300 1020 {}
N 300 1020 800 1020 {}
C {lab_wire.sym} 540 1020 0 0 {name=l35 lab=l_int_n}
C {pfet.sym} 560 780 2 0 {name=Nl_pre_on model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 580 780 0 1 {name=l36 lab=det_clk}
N 540 780 540 750 {}
N 540 750 540 720 {}
N 540 810 800 810 {}
C {lab_wire.sym} 660 810 0 0 {name=l37 lab=l_out_n}
C {pfet.sym} 820 780 2 0 {name=Nl_load_n model=pmos_lvt l=20n nfin=2}
N 800 780 800 750 {}
N 800 750 800 720 {}
C {pfet.sym} 1100 780 2 1 {name=Nl_load_p model=pmos_lvt l=20n nfin=2}
N 1120 780 1120 750 {}
N 1120 750 1120 720 {}
C {pfet.sym} 1340 780 2 1 {name=Nl_pre_op model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 780 0 0 {name=l38 lab=det_clk}
N 1360 780 1360 750 {}
N 1360 750 1360 720 {}
N 1120 810 1360 810 {}
C {lab_wire.sym} 1330 810 0 0 {name=l39 lab=l_out_p}
C {pfet.sym} 1580 780 2 1 {name=Nl_pre_ip model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 780 0 0 {name=l40 lab=det_clk}
N 1600 780 1600 750 {}
N 1600 750 1600 720 {}
N 1600 810 1600 1020 {}
N 1600 1020 1120 1020 {}
C {lab_wire.sym} 1360 1020 0 0 {name=l41 lab=l_int_p}
C {nfet.sym} 820 960 0 1 {name=Nl_latch_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 960 0 0 {name=l42 lab=vss}
C {nfet.sym} 1100 960 0 0 {name=Nl_latch_p model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 960 0 1 {name=l43 lab=vss}
N 800 810 800 930 {}
N 1120 810 1120 930 {}
N 840 780 840 960 {}
N 1080 780 1080 960 {}
N 800 850 1080 850 {}
N 840 890 1120 890 {}
N 800 990 800 1050 {}
N 1120 990 1120 1050 {}
T {low input pair} 300 1160 0 0 0.3 0.3 {}
C {nfet.sym} 780 1080 0 0 {name=Nl_in_p model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 800 1080 0 1 {name=l44 lab=vss}
T {slvt keeps drive at 0.28 V and ss} 805 1100 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1140 1080 0 1 {name=Nl_in_n model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1120 1080 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1160 1080 0 1 {name=l46 lab=vctrl}
T {matches Nl_in_p} 1115 1100 0 1 0.2 0.2 {layer=8}
N 800 1110 800 1140 {}
N 1120 1110 1120 1140 {}
N 800 1140 1120 1140 {}
C {lab_wire.sym} 880 1140 0 0 {name=l47 lab=l_tail}
N 960 1140 960 1170 {}
C {nfet.sym} 940 1200 0 0 {name=Nl_tail model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 1200 0 0 {name=l48 lab=det_clk}
N 960 1200 960 1230 {}
N 960 1230 960 1260 {}
T {low output buffers} 1740 660 0 0 0.3 0.3 {}
C {pfet.sym} 1820 900 2 1 {name=Nl_buf_np model=pmos_lvt l=20n nfin=1}
T {matches Nl_buf_pp} 1845 932 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1820 1080 0 0 {name=Nl_buf_nn model=nmos_lvt l=20n nfin=1}
N 1840 900 1840 870 {}
N 1840 870 1840 720 {}
N 1840 1080 1840 1110 {}
N 1840 1110 1840 1260 {}
N 1800 900 1800 1080 {}
N 1760 990 1800 990 {}
C {lab_pin.sym} 1760 990 0 0 {name=l49 lab=l_out_p}
N 1840 930 1840 1050 {}
N 1840 990 1920 990 {}
C {lab_pin.sym} 1920 990 0 1 {name=l50 lab=l_reset}
C {pfet.sym} 2180 900 2 1 {name=Nl_buf_pp model=pmos_lvt l=20n nfin=1}
T {equal loads on both latch outputs} 2205 932 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 2180 1080 0 0 {name=Nl_buf_pn model=nmos_lvt l=20n nfin=1}
N 2200 900 2200 870 {}
N 2200 870 2200 720 {}
N 2200 1080 2200 1110 {}
N 2200 1110 2200 1260 {}
N 2160 900 2160 1080 {}
N 2120 990 2160 990 {}
C {lab_pin.sym} 2120 990 0 0 {name=l51 lab=l_out_n}
N 2200 930 2200 1050 {}
N 2200 990 2440 990 {}
C {lab_wire.sym} 2320 990 0 0 {name=l52 lab=l_set}
T {low hold latch} 2440 660 0 0 0.3 0.3 {}
N 2440 780 2440 1140 {}
N 2440 780 2580 780 {}
N 2440 1140 2580 1140 {}
C {pfet.sym} 2600 780 2 1 {name=Nl_h_pa model=pmos_lvt l=20n nfin=2}
N 2620 780 2620 750 {}
N 2620 750 2620 720 {}
N 2620 810 2620 870 {}
C {lab_wire.sym} 2620 840 3 0 {name=l53 lab=l_h_m}
C {pfet.sym} 2600 900 2 1 {name=Nl_h_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 900 0 0 {name=l54 lab=vctrl_low}
C {lab_pin.sym} 2620 900 0 1 {name=l55 lab=vdd}
N 2620 930 2620 1110 {}
C {nfet.sym} 2600 1140 0 0 {name=Nl_h_na model=nmos_lvt l=20n nfin=1}
N 2620 1140 2620 1170 {}
N 2620 1170 2620 1260 {}
C {nfet.sym} 2860 1140 0 1 {name=Nl_h_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2880 1140 0 1 {name=l56 lab=vctrl_low}
N 2840 1140 2840 1170 {}
N 2840 1170 2840 1260 {}
N 2840 1110 2840 1020 {}
N 2620 1020 2840 1020 {}
C {lab_wire.sym} 2730 1020 0 0 {name=l57 lab=l_held}
N 2980 990 3020 990 {}
C {lab_pin.sym} 2980 990 0 0 {name=l58 lab=l_reset}
N 3020 780 3020 1140 {}
N 3020 780 3160 780 {}
N 3020 1140 3160 1140 {}
C {pfet.sym} 3180 780 2 1 {name=Nl_q_pa model=pmos_lvt l=20n nfin=2}
T {NOR latch, holds through precharge} 3205 812 0 0 0.2 0.2 {layer=8}
N 3200 780 3200 750 {}
N 3200 750 3200 720 {}
N 3200 810 3200 870 {}
C {lab_wire.sym} 3200 840 3 0 {name=l59 lab=l_q_m}
C {pfet.sym} 3180 900 2 1 {name=Nl_q_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3160 900 0 0 {name=l60 lab=l_held}
C {lab_pin.sym} 3200 900 0 1 {name=l61 lab=vdd}
N 3200 930 3200 1110 {}
C {nfet.sym} 3180 1140 0 0 {name=Nl_q_na model=nmos_lvt l=20n nfin=1}
N 3200 1140 3200 1170 {}
N 3200 1170 3200 1260 {}
C {nfet.sym} 3440 1140 0 1 {name=Nl_q_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3460 1140 0 1 {name=l62 lab=l_held}
N 3420 1140 3420 1170 {}
N 3420 1170 3420 1260 {}
N 3420 1110 3420 1020 {}
N 3200 1020 3420 1020 {}
N 3420 1020 3600 1020 {}
