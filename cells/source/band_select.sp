* ----------------------------------------------------------------------------
* band_select    thermometer band steps, active low, for the stages
* ----------------------------------------------------------------------------
.subckt band_select vdd vss band0 band1 step1_b step2_b step3_b
*.PININFO vdd:B vss:B band0:I band1:I step1_b:O step2_b:O step3_b:O
* step 1, band 1 and above
Nstep1_pa  step1_m band0   vdd     vdd pmos_lvt  l=20n nfin=4  ; series pair drives ten static switch gates
Nstep1_pb  step1_b band1   step1_m vdd pmos_lvt  l=20n nfin=4
Nstep1_na  step1_b band0   vss     vss nmos_lvt  l=20n nfin=2
Nstep1_nb  step1_b band1   vss     vss nmos_lvt  l=20n nfin=2

* step 2, band 2 and above
Nstep2_p   step2_b band1   vdd     vdd pmos_lvt  l=20n nfin=2  ; drives ten static switch gates
Nstep2_n   step2_b band1   vss     vss nmos_lvt  l=20n nfin=2

* step 3, band 3
Nstep3_pa  step3_b band0   vdd     vdd pmos_lvt  l=20n nfin=2  ; drives ten static switch gates
Nstep3_pb  step3_b band1   vdd     vdd pmos_lvt  l=20n nfin=2
Nstep3_na  step3_b band0   step3_m vss nmos_lvt  l=20n nfin=4  ; series pair
Nstep3_nb  step3_m band1   vss     vss nmos_lvt  l=20n nfin=4
.ends
