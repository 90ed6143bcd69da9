* ----------------------------------------------------------------------------
* tap_load    sampler clock input and lane wiring on a tap
* ----------------------------------------------------------------------------
.subckt tap_load vdd vss clock
*.PININFO vdd:B vss:B clock:I
* sampler clock devices
Ntail      vss    clock  vss    vss nmos_lvt  l=20n nfin=4  ; clocked tail of one StrongARM sampler
Nreset_p   vdd    clock  vdd    vdd pmos_lvt  l=20n nfin=2  ; its two precharge devices
Nreset_n   vdd    clock  vdd    vdd pmos_lvt  l=20n nfin=2
* other lanes and wiring
Clanes     clock  vss    {20f*cap_scale}
.ends
