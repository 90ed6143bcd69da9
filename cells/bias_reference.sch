v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_reference    bias current that ignores the supply, filtered} 0 -180 0 0 0.4 0.4 {}
T {The amplifier holds ratio at the level of diode, so both mirror halves and both sides of
the ratio pair see equal voltages at any supply. The current is then set by Nratio against
Ndiode and Rset alone, 8 x in weak inversion, and rises with temperature as the stages'
gm falls. The filter sits on the gate of Ncopy and not on bias_n: bias_n stays the low
impedance of Nref, so the charge that the tails' gates draw as they switch on cannot
move it for long.} 0 780 0 0 0.2 0.2 {layer=8}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 700 0 1 {name=p2 lab=vss}
C {opin.sym} 2360 240 0 0 {name=p3 lab=bias_n}
N 0 0 2000 0 {}
N 0 700 2000 700 {}
T {start-up} 100 -60 0 0 0.3 0.3 {}
N 200 0 200 300 {}
C {resistor.sym} 200 330 0 0 {name=Rstart value="\{100k*res_scale\}"}
T {7 uA pull-up at tt} 210 342 0 0 0.2 0.2 {layer=8}
N 200 360 200 390 {}
N 200 390 200 420 {}
C {lab_wire.sym} 200 375 3 0 {name=l12 lab=start}
C {nfet.sym} 180 450 0 0 {name=Nstart_sense model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 160 450 0 0 {name=l13 lab=diode}
C {lab_pin.sym} 200 450 0 1 {name=l14 lab=vss}
T {holds start under 60 mV
once diode is up} 225 472 0 0 0.2 0.2 {layer=8}
N 200 480 200 700 {}
N 200 390 340 390 {}
N 340 390 340 450 {}
N 340 450 360 450 {}
C {nfet.sym} 380 450 0 0 {name=Nstart model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 400 450 0 1 {name=l15 lab=vss}
T {pulls gate_p down
while diode is low} 425 472 0 0 0.2 0.2 {layer=8}
N 400 420 400 330 {}
C {lab_pin.sym} 400 330 0 1 {name=l43 lab=gate_p}
N 400 480 400 700 {}
T {core} 600 -60 0 0 0.3 0.3 {}
C {resistor.sym} 700 60 0 0 {name=Rmirror_a value="\{1.36k*res_scale\}"}
T {63 mV, divides the
mirror's current error by 2.7} 710 72 0 0 0.2 0.2 {layer=8}
N 700 0 700 30 {}
N 700 90 700 120 {}
C {lab_wire.sym} 700 105 3 0 {name=l16 lab=mirror_a}
C {pfet.sym} 680 150 2 1 {name=Nmirror_a model=pmos_lvt l=20n nfin=640}
C {lab_pin.sym} 700 150 0 1 {name=l17 lab=vdd}
T {1 mV offset against Nmirror_b} 725 172 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 660 150 0 0 {name=l18 lab=gate_p}
N 700 180 700 390 {}
N 700 390 700 420 {}
C {lab_wire.sym} 700 300 3 0 {name=l19 lab=diode}
N 660 450 660 390 {}
N 660 390 700 390 {}
C {nfet.sym} 680 450 0 0 {name=Ndiode model=nmos_lvt l=20n nfin=320}
C {lab_pin.sym} 700 450 0 1 {name=l20 lab=vss}
T {weak inversion,
0.15 uA a fin} 725 472 0 0 0.2 0.2 {layer=8}
N 700 480 700 700 {}
C {resistor.sym} 1000 60 0 0 {name=Rmirror_b value="\{1.36k*res_scale\}"}
T {matches Rmirror_a} 1010 72 0 0 0.2 0.2 {layer=8}
N 1000 0 1000 30 {}
N 1000 90 1000 120 {}
C {lab_wire.sym} 1000 105 3 0 {name=l21 lab=mirror_b}
C {lab_pin.sym} 960 150 0 0 {name=l44 lab=gate_p}
C {pfet.sym} 980 150 2 1 {name=Nmirror_b model=pmos_lvt l=20n nfin=640}
C {lab_pin.sym} 1000 150 0 1 {name=l22 lab=vdd}
T {matches Nmirror_a} 1025 172 0 0 0.2 0.2 {layer=8}
N 1000 180 1000 420 {}
C {lab_wire.sym} 1000 300 3 0 {name=l23 lab=ratio}
C {nfet.sym} 980 450 0 0 {name=Nratio model=nmos_lvt l=20n nfin=2560}
C {lab_pin.sym} 960 450 0 0 {name=l24 lab=diode}
C {lab_pin.sym} 1000 450 0 1 {name=l25 lab=vss}
T {8 x Ndiode, 1.5 mV
offset against it} 1025 472 0 0 0.2 0.2 {layer=8}
N 1000 480 1000 520 {}
C {lab_wire.sym} 1000 500 3 0 {name=l26 lab=set}
C {resistor.sym} 1000 550 0 0 {name=Rset value="\{1.18k*res_scale\}"}
T {55 mV, 46.7 uA at tt} 1010 562 0 0 0.2 0.2 {layer=8}
N 1000 580 1000 700 {}
T {error amplifier} 1300 -60 0 0 0.3 0.3 {}
C {pfet.sym} 1420 90 2 0 {name=Namp_load model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1400 90 0 0 {name=l27 lab=vdd}
N 1400 0 1400 60 {}
N 1400 120 1400 180 {}
N 1400 180 1400 330 {}
N 1440 90 1440 180 {}
N 1440 180 1400 180 {}
C {lab_wire.sym} 1400 250 3 0 {name=l28 lab=amp_d}
N 1440 90 1560 90 {}
C {pfet.sym} 1580 90 2 1 {name=Namp_out model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1600 90 0 1 {name=l29 lab=vdd}
T {matches Namp_load} 1625 112 0 0 0.2 0.2 {layer=8}
N 1600 0 1600 60 {}
N 1600 120 1600 200 {}
N 1600 200 1600 330 {}
C {lab_wire.sym} 1600 270 3 0 {name=l30 lab=gate_p}
C {nfet.sym} 1380 360 0 0 {name=Namp_a model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1360 360 0 0 {name=l31 lab=ratio}
C {lab_pin.sym} 1400 360 0 1 {name=l32 lab=vss}
T {slvt, inputs sit
near 0.2 V} 1250 400 0 0 0.2 0.2 {layer=8}
C {nfet.sym} 1620 360 0 1 {name=Namp_b model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1640 360 0 1 {name=l33 lab=diode}
C {lab_pin.sym} 1600 360 0 0 {name=l34 lab=vss}
T {matches Namp_a} 1665 382 0 0 0.2 0.2 {layer=8}
N 1400 390 1400 420 {}
N 1600 390 1600 420 {}
N 1400 420 1600 420 {}
C {lab_wire.sym} 1460 420 0 0 {name=l35 lab=amp_t}
N 1500 420 1500 450 {}
C {nfet.sym} 1480 480 0 0 {name=Namp_tail model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1460 480 0 0 {name=l36 lab=diode}
C {lab_pin.sym} 1500 480 0 1 {name=l37 lab=vss}
T {19 uA, so the core
starts within the filter's
settling} 1525 502 0 0 0.2 0.2 {layer=8}
N 1500 510 1500 700 {}
C {capacitor.sym} 1700 60 0 0 {name=Ccomp value="\{50f*cap_scale\}"}
T {dominant pole} 1710 72 0 0 0.2 0.2 {layer=8}
N 1700 0 1700 30 {}
N 1700 90 1700 200 {}
N 1700 200 1600 200 {}
T {output copy and filter} 1900 -60 0 0 0.3 0.3 {}
C {resistor.sym} 2000 60 0 0 {name=Rcopy value="\{0.68k*res_scale\}"}
T {half Rmirror_a} 2010 72 0 0 0.2 0.2 {layer=8}
N 2000 0 2000 30 {}
N 2000 90 2000 120 {}
C {lab_wire.sym} 2000 105 3 0 {name=l38 lab=copy}
C {pfet.sym} 1980 150 2 1 {name=Ncopy model=pmos_lvt l=20n nfin=1280}
C {lab_pin.sym} 1960 150 0 0 {name=l39 lab=gate_filtered}
C {lab_pin.sym} 2000 150 0 1 {name=l40 lab=vdd}
T {twice Nmirror_a, 93 uA} 2025 172 0 0 0.2 0.2 {layer=8}
N 2000 180 2000 240 {}
N 2000 240 2000 390 {}
N 2000 390 2000 420 {}
N 1960 450 1960 390 {}
N 1960 390 2000 390 {}
C {nfet.sym} 1980 450 0 0 {name=Nref model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 2000 450 0 1 {name=l42 lab=vss}
T {0.58 uA a fin, the density
the bias_n blocks use} 2025 472 0 0 0.2 0.2 {layer=8}
N 2000 480 2000 700 {}
N 2000 240 2360 240 {}
C {capacitor.sym} 1820 60 0 0 {name=Cfilter value="\{10p*cap_scale\}"}
T {to vdd, so the filter
holds the gate-source
voltage through ripple} 1830 60 0 0 0.2 0.2 {layer=8}
N 1820 0 1820 30 {}
N 1820 90 1820 150 {}
N 1820 150 1820 300 {}
C {lab_wire.sym} 1820 220 3 0 {name=l45 lab=gate_filtered}
C {resistor.sym} 1820 330 0 0 {name=Rfilter value="\{10k*res_scale\}"}
T {with Cfilter 1.6 MHz} 1830 342 0 0 0.2 0.2 {layer=8}
N 1820 360 1820 390 {}
C {lab_pin.sym} 1820 390 0 0 {name=l46 lab=gate_p}
