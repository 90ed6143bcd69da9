* ----------------------------------------------------------------------------
* comparator    StrongARM latch with 7-bit offset trim and SR latch
* ----------------------------------------------------------------------------
.subckt comparator vdd vss clk in_p in_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 decision
*.PININFO vdd:B vss:B clk:I in_p:I in_n:I trim0:I trim1:I trim2:I trim3:I trim4:I trim5:I trim6:I decision:O
* input pair
Ntail      tail   clk    vss    vss nmos_lvt  l=20n nfin=4  ; low current, so the pair integrates before the latch fires
Nin_p      int_n  in_p   tail   vss nmos_slvt l=20n nfin=16 ; 6 mV sigma offset
Nin_n      int_p  in_n   tail   vss nmos_slvt l=20n nfin=16 ; matches Nin_p

* trim pair
Ntrim_p    int_n  trim_v tail   vss nmos_slvt l=20n nfin=16 ; a copy of the input pair, so the step stays linear
Ntrim_n    int_p  trim_m tail   vss nmos_slvt l=20n nfin=16 ; matches Ntrim_p

* integrating capacitors
Cint_p     int_p  vss    {10f*cap_scale}                    ; about 50 ps of integration, halves the noise
Cint_n     int_n  vss    {10f*cap_scale}                    ; matches Cint_p

* latch
Nlatch_p   out_p  out_n  int_p  vss nmos_lvt  l=20n nfin=4  ; light on the integrating nodes
Nlatch_n   out_n  out_p  int_n  vss nmos_lvt  l=20n nfin=4
Nload_p    out_p  out_n  vdd    vdd pmos_lvt  l=20n nfin=4  ; same strength as Nlatch_p
Nload_n    out_n  out_p  vdd    vdd pmos_lvt  l=20n nfin=4

* precharge
Nreset_op  out_p  clk    vdd    vdd pmos_lvt  l=20n nfin=2  ; recharged well within half a cycle
Nreset_on  out_n  clk    vdd    vdd pmos_lvt  l=20n nfin=2
Nreset_ip  int_p  clk    vdd    vdd pmos_lvt  l=20n nfin=2
Nreset_in  int_n  clk    vdd    vdd pmos_lvt  l=20n nfin=2

* The latch must never load out_p and out_n directly, since its gate load
* follows the stored state and gave about 40 mV of hysteresis.
* output inverters
Ninv_set_p set    out_n  vdd    vdd pmos_lvt  l=20n nfin=2  ; the only load on out_n
Ninv_set_n set    out_n  vss    vss nmos_lvt  l=20n nfin=2
Ninv_rst_p reset  out_p  vdd    vdd pmos_lvt  l=20n nfin=2  ; matches Ninv_set_p on out_p
Ninv_rst_n reset  out_p  vss    vss nmos_lvt  l=20n nfin=2

* SR latch
Nhold_pa   hold_m reset  vdd    vdd pmos_lvt  l=20n nfin=2  ; minimum size, the latch only holds the decision
Nhold_pb   held   held_b hold_m vdd pmos_lvt  l=20n nfin=2
Nhold_na   held   reset  vss    vss nmos_lvt  l=20n nfin=1
Nhold_nb   held   held_b vss    vss nmos_lvt  l=20n nfin=1
Nheld_pa   held_m set    vdd    vdd pmos_lvt  l=20n nfin=2
Nheld_pb   held_b held   held_m vdd pmos_lvt  l=20n nfin=2
Nheld_na   held_b set    vss    vss nmos_lvt  l=20n nfin=1
Nheld_nb   held_b held   vss    vss nmos_lvt  l=20n nfin=1

* decision buffer
Nout_p     decision held_b vdd  vdd pmos_lvt  l=20n nfin=4  ; drives the pump and the logic
Nout_n     decision held_b vss  vss nmos_lvt  l=20n nfin=3

* The trim inputs come from flops of unknown drive, so both ladders are driven
* by on-cell inverters. Any driver resistance shows up as ladder error.
* bit buffers
Nbit0_bp   trim0_b trim0   vdd vdd pmos_lvt  l=20n nfin=6  ; about 1 kOhm against a 400 kOhm leg
Nbit0_bn   trim0_b trim0   vss vss nmos_lvt  l=20n nfin=4  ; matched to the pull-up
Nbit0_tp   trim0_t trim0_b vdd vdd pmos_lvt  l=20n nfin=6  ; same drive on the true ladder
Nbit0_tn   trim0_t trim0_b vss vss nmos_lvt  l=20n nfin=4
Nbit1_bp   trim1_b trim1   vdd vdd pmos_lvt  l=20n nfin=6
Nbit1_bn   trim1_b trim1   vss vss nmos_lvt  l=20n nfin=4
Nbit1_tp   trim1_t trim1_b vdd vdd pmos_lvt  l=20n nfin=6
Nbit1_tn   trim1_t trim1_b vss vss nmos_lvt  l=20n nfin=4
Nbit2_bp   trim2_b trim2   vdd vdd pmos_lvt  l=20n nfin=6
Nbit2_bn   trim2_b trim2   vss vss nmos_lvt  l=20n nfin=4
Nbit2_tp   trim2_t trim2_b vdd vdd pmos_lvt  l=20n nfin=6
Nbit2_tn   trim2_t trim2_b vss vss nmos_lvt  l=20n nfin=4
Nbit3_bp   trim3_b trim3   vdd vdd pmos_lvt  l=20n nfin=6
Nbit3_bn   trim3_b trim3   vss vss nmos_lvt  l=20n nfin=4
Nbit3_tp   trim3_t trim3_b vdd vdd pmos_lvt  l=20n nfin=6
Nbit3_tn   trim3_t trim3_b vss vss nmos_lvt  l=20n nfin=4
Nbit4_bp   trim4_b trim4   vdd vdd pmos_lvt  l=20n nfin=6
Nbit4_bn   trim4_b trim4   vss vss nmos_lvt  l=20n nfin=4
Nbit4_tp   trim4_t trim4_b vdd vdd pmos_lvt  l=20n nfin=6
Nbit4_tn   trim4_t trim4_b vss vss nmos_lvt  l=20n nfin=4
Nbit5_bp   trim5_b trim5   vdd vdd pmos_lvt  l=20n nfin=6
Nbit5_bn   trim5_b trim5   vss vss nmos_lvt  l=20n nfin=4
Nbit5_tp   trim5_t trim5_b vdd vdd pmos_lvt  l=20n nfin=6
Nbit5_tn   trim5_t trim5_b vss vss nmos_lvt  l=20n nfin=4
Nbit6_bp   trim6_b trim6   vdd vdd pmos_lvt  l=20n nfin=6
Nbit6_bn   trim6_b trim6   vss vss nmos_lvt  l=20n nfin=4
Nbit6_tp   trim6_t trim6_b vdd vdd pmos_lvt  l=20n nfin=6
Nbit6_tn   trim6_t trim6_b vss vss nmos_lvt  l=20n nfin=4

* true ladder
Rend_t     true0  vss    {400k*res_scale}                   ; 2R of an R-2R ladder
Rbit0_t    trim0_t true0  {400k*res_scale}
Rstep0_t   true0  true1  {200k*res_scale}                    ; R of the ladder
Rbit1_t    trim1_t true1  {400k*res_scale}
Rstep1_t   true1  true2  {200k*res_scale}
Rbit2_t    trim2_t true2  {400k*res_scale}
Rstep2_t   true2  true3  {200k*res_scale}
Rbit3_t    trim3_t true3  {400k*res_scale}
Rstep3_t   true3  true4  {200k*res_scale}
Rbit4_t    trim4_t true4  {400k*res_scale}
Rstep4_t   true4  true5  {200k*res_scale}
Rbit5_t    trim5_t true5  {400k*res_scale}
Rstep5_t   true5  true6  {200k*res_scale}
Rbit6_t    trim6_t true6  {400k*res_scale}

* The termination of this ladder goes to vdd, so it reads 128 - code and the
* two gates meet at code 64 rather than between 63 and 64.
* complement ladder
Rend_c     comp0  vdd    {400k*res_scale}
Rbit0_c    trim0_b comp0  {400k*res_scale}
Rstep0_c   comp0  comp1  {200k*res_scale}
Rbit1_c    trim1_b comp1  {400k*res_scale}
Rstep1_c   comp1  comp2  {200k*res_scale}
Rbit2_c    trim2_b comp2  {400k*res_scale}
Rstep2_c   comp2  comp3  {200k*res_scale}
Rbit3_c    trim3_b comp3  {400k*res_scale}
Rstep3_c   comp3  comp4  {200k*res_scale}
Rbit4_c    trim4_b comp4  {400k*res_scale}
Rstep4_c   comp4  comp5  {200k*res_scale}
Rbit5_c    trim5_b comp5  {400k*res_scale}
Rstep5_c   comp5  comp6  {200k*res_scale}
Rbit6_c    trim6_b comp6  {400k*res_scale}

* gate dividers
Rscale_v   true6  trim_v {384k*res_scale}                    ; 0.137 of the ladder swing, 1.5 mV a code
Rup_v      vdd    trim_v {116k*res_scale}                    ; centres the gate at 0.76 vdd with the mixer outputs
Rdown_v    trim_v vss    {468k*res_scale}
Rscale_m   comp6  trim_m {384k*res_scale}                    ; matches the true side
Rup_m      vdd    trim_m {116k*res_scale}
Rdown_m    trim_m vss    {468k*res_scale}
Cfilter_v  trim_v vss    {25f*cap_scale}                    ; 2 ns with the dividers, settles within a code step
Cfilter_m  trim_m vss    {25f*cap_scale}
.ends
