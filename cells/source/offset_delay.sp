* ----------------------------------------------------------------------------
* offset_delay    fixed offset delay TD to the mixer gates
* ----------------------------------------------------------------------------
.subckt offset_delay vdd vss in out
*.PININFO vdd:B vss:B in:I out:O
* input inverter
Nin_pu       in_b    in      vdd     vdd pmos_lvt  l=20n nfin=2  ; same input as the dummy on tap8_b
Nin_pd       in_b    in      vss     vss nmos_lvt  l=20n nfin=2  ; matches Nin_pu

* rc delay
Rdelay       in_b    slow    {37k*res_scale}                    ; into the output gate only, trims TD to 35 ps at tt

* mixer gate driver
Nout_pu      out     slow    vdd     vdd pmos_lvt  l=20n nfin=8  ; its gate is the delay capacitor, so TD does not follow cap_scale
Nout_pd      out     slow    vss     vss nmos_lvt  l=20n nfin=7  ; balances the rising and falling TD
.ends
