v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band_select    thermometer band steps, active low, for the stages} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -220 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=band0}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=band1}
C {opin.sym} 340 30 0 0 {name=p5 lab=step1_b}
C {opin.sym} 640 -10 0 0 {name=p6 lab=step2_b}
C {opin.sym} 1220 -50 0 0 {name=p7 lab=step3_b}
N -200 -220 1140 -220 {lab=vdd}
N -200 200 920 200 {lab=vss}
T {step 1, band 1 and above} -20 -300 0 0 0.3 0.3 {}
C {pfet.sym} 0 -140 2 1 {name=Nstep1_pa model=pmos_lvt l=20n nfin=4}
T {series pair drives ten static switch gates} 140 -160 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 0 -40 2 1 {name=Nstep1_pb model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -40 0 1 {name=l1 lab=vdd}
C {nfet.sym} 0 100 0 0 {name=Nstep1_na model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 240 100 0 0 {name=Nstep1_nb model=nmos_lvt l=20n nfin=2}
N -200 -140 -20 -140 {lab=band0}
N -200 -40 -20 -40 {lab=band1}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 220 100 0 0 {name=l3 lab=band1}
N 20 -220 20 -170 {lab=vdd}
N 20 -170 20 -140 {lab=vdd}
N 20 -110 20 -70 {lab=step1_m}
C {lab_wire.sym} 20 -90 0 0 {name=l4 lab=step1_m}
N 20 -10 20 70 {lab=step1_b}
N 20 30 340 30 {lab=step1_b}
N 260 30 260 70 {lab=step1_b}
N 20 100 20 130 {lab=vss}
N 20 130 20 200 {lab=vss}
N 260 100 260 130 {lab=vss}
N 260 130 260 200 {lab=vss}
T {step 2, band 2 and above} 480 -300 0 0 0.3 0.3 {}
C {pfet.sym} 520 -120 2 1 {name=Nstep2_p model=pmos_lvt l=20n nfin=2}
T {drives ten static switch gates} 660 -140 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 520 100 0 0 {name=Nstep2_n model=nmos_lvt l=20n nfin=2}
N 500 -120 500 100 {lab=band1}
N 460 -10 500 -10 {lab=band1}
C {lab_pin.sym} 460 -10 0 0 {name=l5 lab=band1}
N 540 -220 540 -150 {lab=vdd}
N 540 -150 540 -120 {lab=vdd}
N 540 -90 540 70 {lab=step2_b}
N 540 -10 640 -10 {lab=step2_b}
N 540 100 540 130 {lab=vss}
N 540 130 540 200 {lab=vss}
T {step 3, band 3} 860 -300 0 0 0.3 0.3 {}
C {pfet.sym} 900 -120 2 1 {name=Nstep3_pa model=pmos_lvt l=20n nfin=2}
T {drives ten static switch gates} 940 -200 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 1120 -120 2 1 {name=Nstep3_pb model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 900 40 0 0 {name=Nstep3_na model=nmos_lvt l=20n nfin=4}
T {series pair} 1040 20 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 920 40 0 1 {name=l6 lab=vss}
C {nfet.sym} 900 140 0 0 {name=Nstep3_nb model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 880 -120 0 0 {name=l7 lab=band0}
C {lab_pin.sym} 1100 -120 0 0 {name=l8 lab=band1}
C {lab_pin.sym} 880 40 0 0 {name=l9 lab=band0}
C {lab_pin.sym} 880 140 0 0 {name=l10 lab=band1}
N 920 -220 920 -150 {lab=vdd}
N 920 -150 920 -120 {lab=vdd}
N 1140 -220 1140 -150 {lab=vdd}
N 1140 -150 1140 -120 {lab=vdd}
N 920 -90 920 10 {lab=step3_b}
N 1140 -90 1140 -50 {lab=step3_b}
N 920 -50 1220 -50 {lab=step3_b}
N 920 70 920 110 {lab=step3_m}
C {lab_wire.sym} 920 90 0 0 {name=l11 lab=step3_m}
N 920 140 920 170 {lab=vss}
N 920 170 920 200 {lab=vss}
