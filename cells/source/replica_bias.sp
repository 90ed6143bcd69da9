* ----------------------------------------------------------------------------
* replica_bias    stage bias from vctrl at constant swing
* ----------------------------------------------------------------------------
.subckt replica_bias vdd vss vctrl vbn vbp bias_n pump_p pump_n
*.PININFO vdd:B vss:B vctrl:I vbn:O vbp:O bias_n:O pump_p:O pump_n:O
* reference current
Rref       vdd    bias_n {40k*res_scale}                    ; about 10 uA at tt
Nref       bias_n bias_n vss    vss nmos_lvt  l=20n nfin=20 ; 0.5 uA a fin
* swing reference
Rtop       vdd    vmid   {25k*res_scale}                    ; vmid = vdd - 0.25 V
Rbottom    vmid   vss    {45k*res_scale}                    ; same ratio at every corner
* tuning pair
Nfix       sum    bias_n vss    vss nmos_lvt  l=20n nfin=20 ; band minimum current
Nsteer     steer  bias_n vss    vss nmos_lvt  l=20n nfin=32 ; 1.6 x Nfix keeps Dmax under 2 Dmin
Ntune_a    sum    vctrl  src_a  vss nmos_slvt l=20n nfin=4
Ntune_b    vdd    vmid   src_b  vss nmos_slvt l=20n nfin=4
Rdeg_a     src_a  steer  {5k*res_scale}                     ; widens the tuning window to about 0.4 V
Rdeg_b     src_b  steer  {5k*res_scale}                     ; matches Rdeg_a
Nsum_load  sum    sum    vdd    vdd pmos_lvt  l=20n nfin=16
* tail bias
Nmirror    tail_d sum    vdd    vdd pmos_lvt  l=20n nfin=16 ; copies the summed current
Nbias      tail_d tail_d vss    vss nmos_lvt  l=20n nfin=14
Rtie       tail_d vbn    {1k*res_scale}                     ; filters the tail gates
* swing replica, half a stage
Nrep_tail  rep_t  vbn    vss    vss nmos_lvt  l=20n nfin=18
Nrep_in    rep_o  vdd    rep_t  vss nmos_slvt l=20n nfin=12
Nrep_xtail rep_x  vbn    vss    vss nmos_lvt  l=20n nfin=9
Nrep_x     rep_o  vdd    rep_x  vss nmos_slvt l=20n nfin=6
Nrep_load  rep_o  vbp    vdd    vdd pmos_slvt l=20n nfin=6 
* swing amplifier
Namp_tail  amp_t  bias_n vss    vss nmos_lvt  l=20n nfin=10 ; 10 uA
Namp_a     amp_d  rep_o  amp_t  vss nmos_slvt l=20n nfin=4
Namp_b     vbp    vmid   amp_t  vss nmos_slvt l=20n nfin=4
Namp_load  amp_d  amp_d  vdd    vdd pmos_lvt  l=20n nfin=4
Namp_out   vbp    amp_d  vdd    vdd pmos_lvt  l=20n nfin=4
Ccomp      vbp    vss    {50f*cap_scale}                    ; dominant pole of the swing loop
* pump bias
Npump_sink pump_p bias_n vss    vss nmos_lvt  l=20n nfin=5  ; 5 uA
Npump_p    pump_p pump_p vdd    vdd pmos_lvt  l=20n nfin=4  ; 1.25 uA a fin
Npump_copy pump_n pump_p vdd    vdd pmos_lvt  l=20n nfin=4
Npump_n    pump_n pump_n vss    vss nmos_lvt  l=20n nfin=4  ; 1.25 uA a fin
.ends
