v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_delay    fixed offset delay TD to the mixer gates} -160 -280 0 0 0.4 0.4 {}
C {iopin.sym} -160 -140 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 140 0 1 {name=p2 lab=vss}
C {ipin.sym} -160 0 0 0 {name=p3 lab=in}
C {opin.sym} 920 0 0 0 {name=p4 lab=out}
N -160 -140 740 -140 {lab=vdd}
N -160 140 740 140 {lab=vss}
T {input inverter} -60 -220 0 0 0.3 0.3 {}
C {pfet.sym} 0 -80 2 1 {name=Nin_pu model=pmos_lvt l=20n nfin=2}
T {same input as the dummy on tap8_b} 120 -100 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 0 80 0 0 {name=Nin_pd model=nmos_lvt l=20n nfin=2}
T {matches Nin_pu} 120 70 0 0 0.2 0.2 {layer=8}
N -160 0 -20 0 {lab=in}
N -20 -80 -20 0 {lab=in}
N -20 0 -20 80 {lab=in}
N 20 -140 20 -110 {lab=vdd}
N 20 -110 20 -80 {lab=vdd}
N 20 -50 20 0 {lab=in_b}
N 20 0 20 50 {lab=in_b}
N 20 80 20 110 {lab=vss}
N 20 110 20 140 {lab=vss}
N 20 0 370 0 {lab=in_b}
C {lab_wire.sym} 160 0 0 0 {name=l1 lab=in_b}
T {rc delay} 360 -80 0 0 0.3 0.3 {}
C {resistor.sym} 400 0 3 0 {name=Rdelay value="\{37k*res_scale\}"}
T {into the output gate only, trims TD to 35 ps at tt} 260 -40 0 0 0.2 0.2 {layer=8}
N 430 0 700 0 {lab=slow}
C {lab_wire.sym} 560 0 0 0 {name=l2 lab=slow}
T {mixer gate driver} 660 -220 0 0 0.3 0.3 {}
C {pfet.sym} 720 -80 2 1 {name=Nout_pu model=pmos_lvt l=20n nfin=8}
T {its gate is the delay capacitor, so TD does not follow cap_scale} 840 -100 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 720 80 0 0 {name=Nout_pd model=nmos_lvt l=20n nfin=7}
T {balances the rising and falling TD} 840 70 0 0 0.2 0.2 {layer=8}
N 700 -80 700 0 {lab=slow}
N 700 0 700 80 {lab=slow}
N 740 -140 740 -110 {lab=vdd}
N 740 -110 740 -80 {lab=vdd}
N 740 -50 740 0 {lab=out}
N 740 0 740 50 {lab=out}
N 740 80 740 110 {lab=vss}
N 740 110 740 140 {lab=vss}
N 740 0 920 0 {lab=out}
