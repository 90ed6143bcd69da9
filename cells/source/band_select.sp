* ----------------------------------------------------------------------------
* band_select    active-low band controls for the stage loads
* ----------------------------------------------------------------------------
.subckt band_select vdd vss band0 band1 band0_b band1_b
*.PININFO vdd:B vss:B band0:I band1:I band0_b:O band1_b:O
Nband0_p   band0_b band0 vdd    vdd pmos_lvt  l=20n nfin=2  ; drives ten static switch gates
Nband0_n   band0_b band0 vss    vss nmos_lvt  l=20n nfin=2
Nband1_p   band1_b band1 vdd    vdd pmos_lvt  l=20n nfin=2
Nband1_n   band1_b band1 vss    vss nmos_lvt  l=20n nfin=2
.ends
