* ----------------------------------------------------------------------------
* charge_pump    fine and coarse vctrl steps with reset
* ----------------------------------------------------------------------------
.subckt charge_pump vdd vss det_clk decision pump_enable coarse vctrl_reset pump_p pump_n vctrl
*.PININFO vdd:B vss:B det_clk:I decision:I pump_enable:I coarse:I vctrl_reset:I pump_p:I pump_n:I vctrl:B
* input inverters
Nclk_p     clk_b       det_clk     vdd         vdd pmos_rvt  l=20n nfin=2
Nclk_n     clk_b       det_clk     vss         vss nmos_rvt  l=20n nfin=1
Ndec_p     decision_b  decision    vdd         vdd pmos_rvt  l=20n nfin=2
Ndec_n     decision_b  decision    vss         vss nmos_rvt  l=20n nfin=1
Nrst_p     reset_b     vctrl_reset vdd         vdd pmos_rvt  l=20n nfin=2
Nrst_n     reset_b     vctrl_reset vss         vss nmos_rvt  l=20n nfin=1

* up gate
Nup_pa     up_b        clk_b       vdd         vdd pmos_rvt  l=20n nfin=2
Nup_pb     up_b        decision_b  vdd         vdd pmos_rvt  l=20n nfin=2
Nup_pc     up_b        pump_enable vdd         vdd pmos_rvt  l=20n nfin=2
Nup_na     up_b        pump_enable up_m1       vss nmos_rvt  l=20n nfin=3
Nup_nb     up_m1       decision_b  up_m2       vss nmos_rvt  l=20n nfin=3
Nup_nc     up_m2       clk_b       vss         vss nmos_rvt  l=20n nfin=3  ; clock nearest the rail

* coarse up bias
* The coarse up mirror is switched at its gate, so the up path keeps a single switch
* above vctrl. Allow a few ns for the gate to settle after coarse or pump_enable changes.
Ngate_na   pump_p      pump_enable gate_m      vss nmos_slvt l=20n nfin=4  ; slvt and wide, only 0.2 V of drive at ss
Ngate_nb   gate_m      coarse      coarse_gate vss nmos_slvt l=20n nfin=4
Ngate_pa   coarse_gate pump_enable vdd         vdd pmos_rvt  l=20n nfin=1  ; parks the mirror off while holding
Ngate_pb   coarse_gate coarse      vdd         vdd pmos_rvt  l=20n nfin=1
Cgate      coarse_gate vdd         {10f*cap_scale}                         ; holds the gate against drain kicks

* up branches
* One switch only, because at ss just 65 mV is left above vctrl = 0.6 V.
Nupf_src   upf_d       pump_p      vdd         vdd pmos_lvt  l=20n nfin=4  ; 4 to 3 matches the down branch
Nupf_sw    vctrl       up_b        upf_d       vdd pmos_rvt  l=20n nfin=3  ; rvt and narrow for hold leakage
Nupc_src   upc_d       coarse_gate vdd         vdd pmos_lvt  l=20n nfin=23 ; under seven units, the fine switch drops more
Nupc_sw    vctrl       up_b        upc_d       vdd pmos_rvt  l=20n nfin=16 ; largest hold leak, sized against droop

* down branches
Ndnf_src   dnf_d       pump_n      vss         vss nmos_lvt  l=20n nfin=3
Ndnf_clk   down_m1     clk_b       dnf_d       vss nmos_lvt  l=20n nfin=3
Ndnc_src   dnc_d       pump_n      vss         vss nmos_lvt  l=20n nfin=20 ; under seven units, the fine source compresses more
Ndnc_sel   dnc_m       coarse      dnc_d       vss nmos_lvt  l=20n nfin=20
Ndnc_clk   down_m1     clk_b       dnc_m       vss nmos_lvt  l=20n nfin=20
Ndn_dec    down_m2     decision    down_m1     vss nmos_lvt  l=20n nfin=24
Ndn_en     down_m3     pump_enable down_m2     vss nmos_rvt  l=20n nfin=40 ; leak offsets part of the up switches
Ndn_rst    vctrl       reset_b     down_m3     vss nmos_lvt  l=20n nfin=24 ; opens the sink during reset

* reset switch
Nreset_a   reset_m     reset_b     vdd         vdd pmos_rvt  l=20n nfin=8  ; stacked to cut the hold leakage
Nreset_b   vctrl       reset_b     reset_m     vdd pmos_rvt  l=20n nfin=8  ; 0.25 V to 0.6 V in about 40 ns at ss

* control capacitor
Cctrl      vctrl       vss         {2.4p*cap_scale}                        ; 1.7 mV, about 0.4 ps, a fine step at 5 GHz
.ends
