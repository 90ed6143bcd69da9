* ----------------------------------------------------------------------------
* replica_bias    stage bias from vctrl at constant swing
* ----------------------------------------------------------------------------
.subckt replica_bias vdd vss vctrl vbn vbp bias_n pump_p pump_n
*.PININFO vdd:B vss:B vctrl:I vbn:O vbp:O bias_n:O pump_p:O pump_n:O
* The mirrors and tails below run in weak inversion, where 1 mV of offset moves the
* line delay by 1 to 1.6 %. Each is sized for its offset at the stages' current
* density, so the bias draws about 0.6 mA at tt.
* reference current
Rref           vdd    bias_n {10k*res_scale}                     ; about 46 uA at tt
Nref           bias_n bias_n vss    vss nmos_lvt  l=20n nfin=80  ; 0.58 uA a fin, the density the bias_n blocks use

* swing reference
Rtop           vdd    vmid   {21k*res_scale}                     ; swing of 0.3 vdd keeps the loads in triode at ss
Rbottom        vmid   vss    {49k*res_scale}                     ; same ratio at every corner

* tuning centre
Rcentre_top    vdd    center {29k*res_scale}                     ; 0.59 vdd, middle of the vctrl window
Rcentre_bottom center vss    {41k*res_scale}

* tuning pair
Nfix           sum    bias_n vss    vss nmos_lvt  l=20n nfin=64  ; band minimum current, 3.1 mV offset
Nsteer         steer  bias_n vss    vss nmos_lvt  l=20n nfin=192 ; 3 x Nfix sets the band span
Ntune_a        sum    vctrl  src_a  vss nmos_slvt l=20n nfin=32  ; wide for a low Vgs, keeps steer above 0.1 V
Ntune_b        vdd    center src_b  vss nmos_slvt l=20n nfin=32  ; matches Ntune_a
Rdeg_a         src_a  steer  {1.25k*res_scale}                   ; spreads the steering over the window
Rdeg_b         src_b  steer  {1.25k*res_scale}                   ; matches Rdeg_a
Nsum_load      sum    sum    vdd    vdd pmos_slvt l=20n nfin=64  ; slvt holds sum near 0.46 V, Ntune_a stays saturated

* tail bias
Nmirror        tail_d sum    vdd    vdd pmos_slvt l=20n nfin=64  ; copies the summed current, 3.1 mV offset
Nbias          tail_d tail_d vss    vss nmos_lvt  l=20n nfin=56  ; stage tails are 0.96 times this, 3.3 mV offset
Rtie           tail_d vbn    {1k*res_scale}                      ; filters the tail gates

* swing replica, two stages
Nrep_tail      rep_t  vbn    vss    vss nmos_lvt  l=20n nfin=72  ; twice Ntail, 2.9 mV offset against the stages
Nrep_in        rep_o  vdd    rep_t  vss nmos_slvt l=20n nfin=48  ; twice Nin_p
Nrep_xtail     rep_x  vbn    vss    vss nmos_lvt  l=20n nfin=36  ; twice Naux
Nrep_x         rep_o  vdd    rep_x  vss nmos_slvt l=20n nfin=24  ; twice Nx_p
Nrep_load      rep_o  vbp    vdd    vdd pmos_slvt l=20n nfin=24  ; twice Nload_p, 5.1 mV offset

* The amplifier inputs are rvt so that amp_t sits near 0.17 V. With slvt inputs
* vbp could not fall below 0.28 V and the swing grew at the fast end at ss.
* Ccomp is 100 fF. With 200 fF the line deck at ff stalled on its time step.
* swing amplifier
Namp_tail      amp_t  bias_n vss    vss nmos_lvt  l=20n nfin=40  ; 22 uA, the pair's density holds amp_t
Namp_a         amp_d  rep_o  amp_t  vss nmos_rvt  l=20n nfin=16  ; 6.3 mV offset, 3 % of the swing
Namp_b         vbp    vmid   amp_t  vss nmos_rvt  l=20n nfin=16  ; matches Namp_a
Namp_load      amp_d  amp_d  vdd    vdd pmos_lvt  l=20n nfin=16  ; same offset as the pair
Namp_out       vbp    amp_d  vdd    vdd pmos_lvt  l=20n nfin=16  ; matches Namp_load
Ccomp          vbp    vss    {100f*cap_scale}                    ; dominant pole, vbp settles in 0.6 ns at tt

* pump bias
Npump_sink     pump_p bias_n vss    vss nmos_lvt  l=20n nfin=5   ; 2.5 uA
Npump_p        pump_p pump_p vdd    vdd pmos_lvt  l=20n nfin=4
Npump_copy     pump_n pump_p vdd    vdd pmos_lvt  l=20n nfin=4   ; matches Npump_p
Npump_n        pump_n pump_n vss    vss nmos_lvt  l=20n nfin=4
.ends
