* ----------------------------------------------------------------------------
* tap_buffer    CML to CMOS tap with complementary output
* ----------------------------------------------------------------------------
.subckt tap_buffer vdd vss in_p in_n bias_n tap tap_b
*.PININFO vdd:B vss:B in_p:I in_n:I bias_n:I tap:O tap_b:O
* input pair
Ntail        tail    bias_n  vss     vss nmos_lvt  l=20n nfin=160 ; 80 uA, sets the converter speed and its spread
Nin_p        load_p  in_p    tail    vss nmos_slvt l=20n nfin=20  ; steers fully at 0.22 V, 1.2 fF a side with wire
Nin_n        load_n  in_n    tail    vss nmos_slvt l=20n nfin=20  ; matches Nin_p

* diode loads
Nload_p      load_p  load_p  vdd     vdd pmos_slvt l=20n nfin=16  ; wide for matching, low drop keeps the pair saturated
Nload_n      load_n  load_n  vdd     vdd pmos_slvt l=20n nfin=16  ; matches Nload_p

* converter
Nconv_pu     conv    load_p  vdd     vdd pmos_slvt l=20n nfin=32  ; 2x mirror, wide for matching
Nfold        fold    load_n  vdd     vdd pmos_slvt l=20n nfin=32  ; matches Nconv_pu
Nsink        fold    fold    vss     vss nmos_lvt  l=20n nfin=16
Nconv_pd     conv    fold    vss     vss nmos_lvt  l=20n nfin=18  ; 1.12x the sink to offset the extra mirror pole, centres the duty

* tap chain
Ndrive_pu    drive   conv    vdd     vdd pmos_lvt  l=20n nfin=10  ; fan-out near 4
Ndrive_pd    drive   conv    vss     vss nmos_lvt  l=20n nfin=8   ; fan-out near 4
Ntap_pu      tap     drive   vdd     vdd pmos_lvt  l=20n nfin=44  ; 8 ps edge into the sampler and 20 fF
Ntap_pd      tap     drive   vss     vss nmos_lvt  l=20n nfin=34  ; NMOS is the stronger fin

* complement
Ntap_b_pu    tap_b   conv    vdd     vdd pmos_lvt  l=20n nfin=3   ; 6 ps edge into about 1.5 fF
Ntap_b_pd    tap_b   conv    vss     vss nmos_lvt  l=20n nfin=4   ; centres the tap_b duty
.ends
