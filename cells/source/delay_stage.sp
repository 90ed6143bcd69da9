* ----------------------------------------------------------------------------
* delay_stage    CML delay stage, phase aligners, switched band load
* ----------------------------------------------------------------------------
.subckt delay_stage vdd vss in_p in_n out_p out_n vbn vbp step1_b step2_b step3_b
*.PININFO vdd:B vss:B in_p:I in_n:I out_p:O out_n:O vbn:I vbp:I step1_b:I step2_b:I step3_b:I
* main pair
Ntail      tail   vbn   vss    vss nmos_lvt  l=20n nfin=36 ; keeps current mismatch small
Nin_p      out_n  in_p  tail   vss nmos_slvt l=20n nfin=24 ; weak inversion, steers with the least input
Nin_n      out_p  in_n  tail   vss nmos_slvt l=20n nfin=24 ; matches Nin_p
* phase aligner
Naux       tail_x vbn   vss    vss nmos_lvt  l=20n nfin=18 ; half the main tail
Nx_p       out_n  out_p tail_x vss nmos_slvt l=20n nfin=12 ; half the main pair
Nx_n       out_p  out_n tail_x vss nmos_slvt l=20n nfin=12 ; matches Nx_p
* triode loads
Nload_p    out_p  vbp   vdd    vdd pmos_slvt l=20n nfin=12 ; vbp stays inside the amplifier range at ss
Nload_n    out_n  vbp   vdd    vdd pmos_slvt l=20n nfin=12 ; matches Nload_p
* fixed load
Cfix_p     out_p  vss   {5.3f*cap_scale}                   ; band 0 at 22 ps a stage at ss and the high guard
Cfix_n     out_n  vss   {5.3f*cap_scale}                   ; matches Cfix_p
* The band steps are switched in as a thermometer so that each band is about 1.4
* times the one below; binary weights leave band 3 only 1.17 above band 2.
* band step 1
Ns1_p      cap1_p step1_b out_p vdd pmos_slvt l=20n nfin=3  ; PMOS conducts at the CML levels
Ns1_n      cap1_n step1_b out_n vdd pmos_slvt l=20n nfin=3  ; matches Ns1_p
Cs1_p      cap1_p vss   {4.7f*cap_scale}                   ; band 1 at 1.28 x band 0 at ss
Cs1_n      cap1_n vss   {4.7f*cap_scale}                   ; matches Cs1_p
* band step 2
Ns2_p      cap2_p step2_b out_p vdd pmos_slvt l=20n nfin=4  ; same RC as the step 1 switch
Ns2_n      cap2_n step2_b out_n vdd pmos_slvt l=20n nfin=4  ; matches Ns2_p
Cs2_p      cap2_p vss   {5.0f*cap_scale}                   ; band 2 at 1.42 x band 1 at ss
Cs2_n      cap2_n vss   {5.0f*cap_scale}                   ; matches Cs2_p
* band step 3
Ns3_p      cap3_p step3_b out_p vdd pmos_slvt l=20n nfin=6  ; same RC as the step 1 switch
Ns3_n      cap3_n step3_b out_n vdd pmos_slvt l=20n nfin=6  ; matches Ns3_p
Cs3_p      cap3_p vss   {7.1f*cap_scale}                   ; band 3 at 1.46 x band 2 at ss
Cs3_n      cap3_n vss   {7.1f*cap_scale}                   ; matches Cs3_p
.ends
