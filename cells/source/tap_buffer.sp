* ----------------------------------------------------------------------------
* tap_buffer    CML to CMOS tap with duty correction
* ----------------------------------------------------------------------------
.subckt tap_buffer vdd vss in_p in_n bias_n tap tap_b
*.PININFO vdd:B vss:B in_p:I in_n:I bias_n:I tap:O tap_b:O
* input pair
Ntail        tail    bias_n  vss     vss nmos_lvt  l=20n nfin=90  ; 45 uA, with the correction tail the diodes carry 105 uA
Nin_p        load_p  in_p    tail    vss nmos_slvt l=20n nfin=20  ; steers fully at 0.2 V, 1.2 fF a side with wire
Nin_n        load_n  in_n    tail    vss nmos_slvt l=20n nfin=20  ; matches Nin_p

* diode loads
Nload_p      load_p  load_p  vdd     vdd pmos_slvt l=20n nfin=16  ; low drop keeps both pairs saturated
Nload_n      load_n  load_n  vdd     vdd pmos_slvt l=20n nfin=16  ; matches Nload_p

* The correction pair can steer all of its 60 uA into either load, because at
* -40 C the offsets of the converter mirrors and the duty error of the stage
* ahead can together need 45 uA.
* correction pair
Ncorr_tail   corr_t  bias_n  vss     vss nmos_lvt  l=20n nfin=120 ; 60 uA, tap 8 needs about 45 uA at ff with seed 7 (schematic)
Ncorr_p      load_n  hold    corr_t  vss nmos_lvt  l=20n nfin=48  ; weak inversion for the most steering a volt
Ncorr_n      load_p  err_d   corr_t  vss nmos_lvt  l=20n nfin=48  ; matches Ncorr_p

* converter
Nconv_pu     conv    load_p  vdd     vdd pmos_slvt l=20n nfin=24  ; 1.5x mirror
Nfold        fold    load_n  vdd     vdd pmos_slvt l=20n nfin=24  ; matches Nconv_pu
Nsink        fold    fold    vss     vss nmos_lvt  l=20n nfin=12
Nconv_pd     conv    fold    vss     vss nmos_lvt  l=20n nfin=14  ; offsets the extra mirror pole

* tap chain
Ndrive_pu    drive   conv    vdd     vdd pmos_lvt  l=20n nfin=10  ; fan-out near 4
Ndrive_pd    drive   conv    vss     vss nmos_lvt  l=20n nfin=8   ; fan-out near 4
Ntap_pu      tap     drive   vdd     vdd pmos_lvt  l=20n nfin=44  ; 8 ps edge into the sampler and 20 fF
Ntap_pd      tap     drive   vss     vss nmos_lvt  l=20n nfin=34  ; NMOS is the stronger fin

* complement
Ntap_b_pu    tap_b   tap     vdd     vdd pmos_lvt  l=20n nfin=34  ; 0.2 ps sigma at ss from the tap into the detector loads
Ntap_b_pd    tap_b   tap     vss     vss nmos_lvt  l=20n nfin=28  ; centres the tap_b duty

* Sense the tap against its own complement, so the reference is the tap's
* inversion and not a divider, and 1 % of duty gives 14 mV at vdd = 0.7 V.
* duty sense
Rsense_p     tap     sense_p {25k*res_scale}                      ; 0.5 ns differential pole with Csense
Rsense_n     tap_b   sense_n {25k*res_scale}                      ; matches Rsense_p
Csense       sense_p sense_n {10f*cap_scale}                      ; keeps the ripple inside the amplifier's linear range

* At 50 fF the 60 uA correction rang and dropped edges. Chold stays on vss,
* because from vdd the ss start left tap 8 at a third of the clock rate.
* error amplifier
Nerr_tail    err_t   bias_n  vss     vss nmos_lvt  l=20n nfin=20  ; 10 uA
Nerr_p       err_d   sense_p err_t   vss nmos_slvt l=20n nfin=96  ; 3.6 mV sigma, 0.25 % of duty
Nerr_n       hold    sense_n err_t   vss nmos_slvt l=20n nfin=96  ; matches Nerr_p
Nerr_load    err_d   err_d   vdd     vdd pmos_lvt  l=20n nfin=72  ; err_d is the resting level of hold
Nerr_mirror  hold    err_d   vdd     vdd pmos_lvt  l=20n nfin=72  ; matches Nerr_load
Chold        hold    vss     {100f*cap_scale}                     ; integrator, settles about 5.5 ns after power-up at ss
.ends
