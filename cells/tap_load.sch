v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_load    sampler clock input and lane wiring on a tap} -200 -320 0 0 0.4 0.4 {}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=clock}
N -200 -160 320 -160 {lab=vdd}
N -200 160 480 160 {lab=vss}
N -200 0 480 0 {lab=clock}
T {sampler clock devices} -20 -240 0 0 0.3 0.3 {}
C {pfet.sym} 0 -80 2 1 {name=Nreset_p model=pmos_lvt l=20n nfin=2}
T {its two precharge devices} 130 -100 0 0 0.2 0.2 {layer=8}
C {pfet.sym} 300 -80 2 1 {name=Nreset_n model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 0 80 0 0 {name=Ntail model=nmos_lvt l=20n nfin=4}
T {clocked tail of one StrongARM sampler} 130 60 0 0 0.2 0.2 {layer=8}
N -20 -80 -20 0 {lab=clock}
N -20 0 -20 80 {lab=clock}
N 280 -80 280 0 {lab=clock}
N 20 -160 20 -110 {lab=vdd}
N 20 -110 20 -80 {lab=vdd}
N 20 -80 20 -50 {lab=vdd}
N 320 -160 320 -110 {lab=vdd}
N 320 -110 320 -80 {lab=vdd}
N 320 -80 320 -50 {lab=vdd}
N 20 50 20 80 {lab=vss}
N 20 80 20 110 {lab=vss}
N 20 110 20 160 {lab=vss}
T {other lanes and wiring} 420 -60 0 0 0.3 0.3 {}
C {capacitor.sym} 480 80 0 0 {name=Clanes value="\{20f*cap_scale\}"}
N 480 0 480 50 {lab=clock}
N 480 110 480 160 {lab=vss}
