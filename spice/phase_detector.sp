* ----------------------------------------------------------------------------
* phase_detector    offset delay, track and replica mixers, comparator
* ----------------------------------------------------------------------------
.subckt phase_detector vdd vss ref_b tap8_b autozero det_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 decision bias_n

* offset delay and its dummy
xoffset vdd vss ref_b  td       offset_delay
xdummy  vdd vss tap8_b td_dummy offset_delay

* mixers
* The replica mixer's select is tied low, so ref_b drives a conducting leg and
* tap8_b an idle leg of each mixer, and both see the same load.
xtrack   vdd vss tap8_b ref_b  autozero td track   bias_n mixer
xreplica vdd vss ref_b  tap8_b vss      td replica bias_n mixer

* decision
xcompare vdd vss det_clk track replica trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ decision comparator
.ends
