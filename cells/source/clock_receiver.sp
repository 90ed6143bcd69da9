* ----------------------------------------------------------------------------
* clock_receiver    CML input amplifier that squares the clock
* ----------------------------------------------------------------------------
.subckt clock_receiver vdd vss in_p in_n bias_n out_p out_n
*.PININFO vdd:B vss:B in_p:I in_n:I bias_n:I out_p:O out_n:O
* tail
Ntail      tail     bias_n   vss      vss nmos_lvt  l=20n nfin=180  ; about 115 uA at tt, 0.18 V across the load

* input pair
Nin_p      out_n    in_p     tail     vss nmos_slvt l=20n nfin=40   ; steers fully at 150 mV a side
Nin_n      out_p    in_n     tail     vss nmos_slvt l=20n nfin=40   ; matches Nin_p

* loads
Rload_p    vdd      out_p    {1.55k*res_scale}                      ; swing into stage 0 equal to a stage's at 5 GHz
Rload_n    vdd      out_n    {1.55k*res_scale}                      ; matches Rload_p
.ends
