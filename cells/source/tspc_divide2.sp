* ----------------------------------------------------------------------------
* tspc_divide2    TSPC divide-by-two with state keeper
* ----------------------------------------------------------------------------
.subckt tspc_divide2 vdd vss clk out
*.PININFO vdd:B vss:B clk:I out:O
* input stage
Nin_pa     in_m     state_b  vdd      vdd pmos_lvt  l=20n nfin=2    ; series pair, twice the pull-down
Nin_pb     sample   clk      in_m     vdd pmos_lvt  l=20n nfin=2
Nin_n      sample   state_b  vss      vss nmos_lvt  l=20n nfin=1

* precharge stage
Npre_p     eval     clk      vdd      vdd pmos_lvt  l=20n nfin=2
Npre_na    eval     sample   eval_m   vss nmos_lvt  l=20n nfin=2
Npre_nb    eval_m   clk      vss      vss nmos_lvt  l=20n nfin=2

* output stage
Nhold_p    state_b  eval     vdd      vdd pmos_lvt  l=20n nfin=2
Nhold_na   state_b  clk      hold_m   vss nmos_lvt  l=20n nfin=2
Nhold_nb   hold_m   eval     vss      vss nmos_lvt  l=20n nfin=2

* output buffer
Nout_p     out      state_b  vdd      vdd pmos_lvt  l=20n nfin=4    ; drives the next divider or about 5 fF
Nout_n     out      state_b  vss      vss nmos_lvt  l=20n nfin=4

* state keeper
Nkeep_p    state_b  out      vdd      vdd pmos_rvt  l=20n nfin=1    ; weak, the output stage overrides it
Nkeep_n    state_b  out      vss      vss nmos_rvt  l=20n nfin=1    ; holds state_b while clk is low
.ends
