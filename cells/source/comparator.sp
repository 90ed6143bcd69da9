* ----------------------------------------------------------------------------
* comparator    StrongARM latch with 7-bit offset trim and SR latch
* ----------------------------------------------------------------------------
.subckt comparator vdd vss clk in_p in_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 decision
*.PININFO vdd:B vss:B clk:I in_p:I in_n:I trim0:I trim1:I trim2:I trim3:I trim4:I trim5:I trim6:I decision:O
* input pair
Ntail      tail   clk    vss    vss nmos_lvt  l=20n nfin=4  ; slow enough to integrate for about 40 ps
Nin_p      int_n  in_p   tail   vss nmos_slvt l=20n nfin=16 ; 6 mV sigma offset
Nin_n      int_p  in_n   tail   vss nmos_slvt l=20n nfin=16 ; matches Nin_p

* trim pair
Ntrim_p    int_n  trim_v tail   vss nmos_slvt l=20n nfin=6  ; its ratio to the input pair sets the step
Ntrim_n    int_p  trim_m tail   vss nmos_slvt l=20n nfin=6  ; matches Ntrim_p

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
Nhold_pa   hold_m reset  vdd    vdd pmos_lvt  l=20n nfin=2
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

* trim ladder
* The trim bits drive the ladder straight from the logic's flops, so code 64
* gives exactly the mid-scale reference below.
Rbit0      trim0  node0  {100k*res_scale}                   ; 2R of an R-2R ladder
Rend       node0  vss    {100k*res_scale}
Rstep0     node0  node1  {50k*res_scale}                    ; R of the ladder
Rbit1      trim1  node1  {100k*res_scale}
Rstep1     node1  node2  {50k*res_scale}
Rbit2      trim2  node2  {100k*res_scale}
Rstep2     node2  node3  {50k*res_scale}
Rbit3      trim3  node3  {100k*res_scale}
Rstep3     node3  node4  {50k*res_scale}
Rbit4      trim4  node4  {100k*res_scale}
Rstep4     node4  node5  {50k*res_scale}
Rbit5      trim5  node5  {100k*res_scale}
Rstep5     node5  node6  {50k*res_scale}
Rbit6      trim6  node6  {100k*res_scale}
* ladder output, halved toward vdd
Rscale     node6  trim_v {50k*res_scale}                    ; halves the ladder swing
Rlift      vdd    trim_v {100k*res_scale}                   ; centres it near the mixer outputs
* mid-scale reference with the same source resistance
Rmid_a     vdd    mid    {100k*res_scale}
Rmid_b     mid    vss    {100k*res_scale}
Rmid_s     mid    trim_m {50k*res_scale}
Rmid_l     vdd    trim_m {100k*res_scale}
Cfilter_v  trim_v vss    {50f*cap_scale}                    ; holds the gate against kickback
Cfilter_m  trim_m vss    {50f*cap_scale}
.ends
