* ----------------------------------------------------------------------------
* mixer    NMOS AND mixer with input select and RC filter
* ----------------------------------------------------------------------------
.subckt mixer vdd vss in0 in1 sel td out bias_n
*.PININFO vdd:B vss:B in0:I in1:I sel:I td:I out:O bias_n:I

* Both switch gates come from identical inverters so that the conducting switch
* is held by the same pull-up in either state; a stiff sel on one gate only
* shifted the legs apart by 0.8 ps.
* select buffers
Nsel_b_p   sel_b  sel    vdd    vdd pmos_lvt  l=20n nfin=2  ; holds the switch gate against its own coupling
Nsel_b_n   sel_b  sel    vss    vss nmos_lvt  l=20n nfin=2  ; holds the switch gate against its own coupling
Nsel_t_p   sel_t  sel_b  vdd    vdd pmos_lvt  l=20n nfin=2  ; matches Nsel_b_p
Nsel_t_n   sel_t  sel_b  vss    vss nmos_lvt  l=20n nfin=2  ; matches Nsel_b_n

* load and filter
Rload      vdd    out    {10k*res_scale}                    ; R*C 0.75 ns, 0.54 to 0.99 ns over corners
Cfilter    out    vss    {75f*cap_scale}                    ; the 10 kOhm, 75 fF source the comparator expects

* delayed reference
Ntd        out    td     common vss nmos_slvt l=20n nfin=8  ; a switch, its drop is small beside the tail's headroom

* leg 0
Nsw0       common sel_b  leg0   vss nmos_slvt l=20n nfin=16 ; static gate, wide to keep its drop small
Nin0       leg0   in0    tail   vss nmos_slvt l=20n nfin=24 ; 5 mV sigma, 0.14 ps of edge timing

* leg 1
Nsw1       common sel_t  leg1   vss nmos_slvt l=20n nfin=16 ; matches Nsw0
Nin1       leg1   in1    tail   vss nmos_slvt l=20n nfin=24 ; matches Nin0

* The tail alone sets the window current, so the track and replica mixers
* match in gain as well as in offset. bias_n holds it in weak inversion, where
* a single 48-fin device gave 13 mV sigma between the mixers in auto-zero.
* tail
Ntail_a    tail   bias_n stack  vss nmos_lvt  l=20n nfin=96 ; stacked pair acts as one long device, half the spread
Ntail_b    stack  bias_n vss    vss nmos_lvt  l=20n nfin=96 ; matches Ntail_a
.ends
