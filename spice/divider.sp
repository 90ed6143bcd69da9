* ----------------------------------------------------------------------------
* divider    divide by 16 for the detector clock
* ----------------------------------------------------------------------------
.subckt divider vdd vss clk det_clk
xdivide1 vdd vss clk     half    tspc_divide2
xdivide2 vdd vss half    quarter tspc_divide2
xdivide3 vdd vss quarter eighth  tspc_divide2
xdivide4 vdd vss eighth  det_clk tspc_divide2
.ends
