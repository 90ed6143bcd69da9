* ----------------------------------------------------------------------------
* delay_stage    CML delay stage, phase aligners, switched band load
* ----------------------------------------------------------------------------
.subckt delay_stage vdd vss in_p in_n out_p out_n vbn vbp band0_b band1_b
*.PININFO vdd:B vss:B in_p:I in_n:I out_p:O out_n:O vbn:I vbp:I band0_b:I band1_b:I
* main pair
Ntail      tail   vbn   vss    vss nmos_lvt  l=20n nfin=36 ; keeps current mismatch small
Nin_p      out_n  in_p  tail   vss nmos_slvt l=20n nfin=24 ; steers fully with 250 mV swing
Nin_n      out_p  in_n  tail   vss nmos_slvt l=20n nfin=24 ; matches Nin_p
* phase aligner
Naux       tail_x vbn   vss    vss nmos_lvt  l=20n nfin=18 ; half the main tail
Nx_p       out_n  out_p tail_x vss nmos_slvt l=20n nfin=12 ; half the main pair
Nx_n       out_p  out_n tail_x vss nmos_slvt l=20n nfin=12 ; matches Nx_p
* triode loads
Nload_p    out_p  vbp   vdd    vdd pmos_slvt l=20n nfin=12 ; triode at 0.25 V swing
Nload_n    out_n  vbp   vdd    vdd pmos_slvt l=20n nfin=12 ; matches Nload_p
* fixed load
Cfix_p     out_p  vss   {5f*cap_scale}                     ; sets the band 0 minimum near 17.5 ps
Cfix_n     out_n  vss   {5f*cap_scale}                     ; matches Cfix_p
* band 0 load
Nb0_p      cap0_p band0_b out_p vdd pmos_slvt l=20n nfin=3  ; PMOS conducts at the CML levels
Nb0_n      cap0_n band0_b out_n vdd pmos_slvt l=20n nfin=3  ; matches Nb0_p
Cb0_p      cap0_p vss   {4.5f*cap_scale}                   ; band step of 1.4
Cb0_n      cap0_n vss   {4.5f*cap_scale}                   ; matches Cb0_p
* band 1 load
Nb1_p      cap1_p band1_b out_p vdd pmos_slvt l=20n nfin=7  ; same RC as the band 0 switch
Nb1_n      cap1_n band1_b out_n vdd pmos_slvt l=20n nfin=7  ; matches Nb1_p
Cb1_p      cap1_p vss   {10f*cap_scale}                    ; band step of 2
Cb1_n      cap1_n vss   {10f*cap_scale}                    ; matches Cb1_p
.ends
