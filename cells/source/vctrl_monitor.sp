* ----------------------------------------------------------------------------
* vctrl_monitor    clocked comparators at the guards of the vctrl window
* ----------------------------------------------------------------------------
.subckt vctrl_monitor vdd vss det_clk vctrl vctrl_high vctrl_low
*.PININFO vdd:B vss:B det_clk:I vctrl:I vctrl_high:O vctrl_low:O
* window divider
Rtop       vdd      high_ref {24k*res_scale}                     ; high guard at 0.76 of vdd
Rmiddle    high_ref low_ref  {34k*res_scale}
Rbottom    low_ref  vss      {42k*res_scale}                     ; low guard at 0.42 of vdd
Chigh_ref  high_ref vss      {50f*cap_scale}                     ; holds the reference against kickback
Clow_ref   low_ref  vss      {50f*cap_scale}                     ; matches Chigh_ref

* high input pair
Nh_tail    h_tail   det_clk  vss      vss nmos_lvt  l=20n nfin=4
Nh_in_p    h_int_n  vctrl    h_tail   vss nmos_slvt l=20n nfin=8  ; 12 mV sigma, a fifth of the guard
Nh_in_n    h_int_p  high_ref h_tail   vss nmos_slvt l=20n nfin=8  ; matches Nh_in_p

* high latch
Nh_latch_p h_out_p  h_out_n  h_int_p  vss nmos_lvt  l=20n nfin=2
Nh_latch_n h_out_n  h_out_p  h_int_n  vss nmos_lvt  l=20n nfin=2
Nh_load_p  h_out_p  h_out_n  vdd      vdd pmos_lvt  l=20n nfin=2
Nh_load_n  h_out_n  h_out_p  vdd      vdd pmos_lvt  l=20n nfin=2
Nh_pre_op  h_out_p  det_clk  vdd      vdd pmos_lvt  l=20n nfin=1
Nh_pre_on  h_out_n  det_clk  vdd      vdd pmos_lvt  l=20n nfin=1
Nh_pre_ip  h_int_p  det_clk  vdd      vdd pmos_lvt  l=20n nfin=1
Nh_pre_in  h_int_n  det_clk  vdd      vdd pmos_lvt  l=20n nfin=1

* high output buffers
Nh_buf_pp  h_set    h_out_n  vdd      vdd pmos_lvt  l=20n nfin=1  ; equal loads on both latch outputs
Nh_buf_pn  h_set    h_out_n  vss      vss nmos_lvt  l=20n nfin=1
Nh_buf_np  h_reset  h_out_p  vdd      vdd pmos_lvt  l=20n nfin=1  ; matches Nh_buf_pp
Nh_buf_nn  h_reset  h_out_p  vss      vss nmos_lvt  l=20n nfin=1

* high hold latch
Nh_q_pa    h_q_m    h_reset  vdd      vdd pmos_lvt  l=20n nfin=2  ; NOR latch, holds through precharge
Nh_q_pb    vctrl_high h_held   h_q_m    vdd pmos_lvt  l=20n nfin=2
Nh_q_na    vctrl_high h_reset  vss      vss nmos_lvt  l=20n nfin=1
Nh_q_nb    vctrl_high h_held   vss      vss nmos_lvt  l=20n nfin=1
Nh_h_pa    h_h_m    h_set    vdd      vdd pmos_lvt  l=20n nfin=2
Nh_h_pb    h_held   vctrl_high h_h_m    vdd pmos_lvt  l=20n nfin=2
Nh_h_na    h_held   h_set    vss      vss nmos_lvt  l=20n nfin=1
Nh_h_nb    h_held   vctrl_high vss      vss nmos_lvt  l=20n nfin=1

* low input pair
Nl_tail    l_tail   det_clk  vss      vss nmos_lvt  l=20n nfin=4
Nl_in_p    l_int_n  low_ref  l_tail   vss nmos_slvt l=20n nfin=8  ; slvt keeps drive at 0.28 V and ss
Nl_in_n    l_int_p  vctrl    l_tail   vss nmos_slvt l=20n nfin=8  ; matches Nl_in_p

* low latch
Nl_latch_p l_out_p  l_out_n  l_int_p  vss nmos_lvt  l=20n nfin=2
Nl_latch_n l_out_n  l_out_p  l_int_n  vss nmos_lvt  l=20n nfin=2
Nl_load_p  l_out_p  l_out_n  vdd      vdd pmos_lvt  l=20n nfin=2
Nl_load_n  l_out_n  l_out_p  vdd      vdd pmos_lvt  l=20n nfin=2
Nl_pre_op  l_out_p  det_clk  vdd      vdd pmos_lvt  l=20n nfin=1
Nl_pre_on  l_out_n  det_clk  vdd      vdd pmos_lvt  l=20n nfin=1
Nl_pre_ip  l_int_p  det_clk  vdd      vdd pmos_lvt  l=20n nfin=1
Nl_pre_in  l_int_n  det_clk  vdd      vdd pmos_lvt  l=20n nfin=1

* low output buffers
Nl_buf_pp  l_set    l_out_n  vdd      vdd pmos_lvt  l=20n nfin=1  ; equal loads on both latch outputs
Nl_buf_pn  l_set    l_out_n  vss      vss nmos_lvt  l=20n nfin=1
Nl_buf_np  l_reset  l_out_p  vdd      vdd pmos_lvt  l=20n nfin=1  ; matches Nl_buf_pp
Nl_buf_nn  l_reset  l_out_p  vss      vss nmos_lvt  l=20n nfin=1

* low hold latch
Nl_q_pa    l_q_m    l_reset  vdd      vdd pmos_lvt  l=20n nfin=2  ; NOR latch, holds through precharge
Nl_q_pb    vctrl_low l_held   l_q_m    vdd pmos_lvt  l=20n nfin=2
Nl_q_na    vctrl_low l_reset  vss      vss nmos_lvt  l=20n nfin=1
Nl_q_nb    vctrl_low l_held   vss      vss nmos_lvt  l=20n nfin=1
Nl_h_pa    l_h_m    l_set    vdd      vdd pmos_lvt  l=20n nfin=2
Nl_h_pb    l_held   vctrl_low l_h_m    vdd pmos_lvt  l=20n nfin=2
Nl_h_na    l_held   l_set    vss      vss nmos_lvt  l=20n nfin=1
Nl_h_nb    l_held   vctrl_low vss      vss nmos_lvt  l=20n nfin=1
.ends
