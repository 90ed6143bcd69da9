* ----------------------------------------------------------------------------
* mackerel_phase    eight-phase DLL with mixing phase detector
* ----------------------------------------------------------------------------
.subckt mackerel_phase vdd vss clk_p clk_n
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 det_clk decision band0 band1 autozero
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 coarse pump_enable vctrl_reset vctrl
+ vctrl_high vctrl_low

* bias
xreference vdd vss bias_n bias_reference
xbias vdd vss vctrl vbn vbp bias_n pump_p pump_n replica_bias

* input
xreceiver vdd vss clk_p clk_n bias_n line_p line_n clock_receiver

* line and taps
xline vdd vss line_p line_n vbn vbp band0 band1 bias_n
+ ref ref_b tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap8_b delay_line

* detector clock
xdivider_buffer vdd vss line_p line_n bias_n divider_clock divider_clock_b tap_buffer
xdivider_offset vdd vss divider_clock_b divider_offset offset_delay
xdivider_legs   vdd vss divider_clock_b divider_clock_b vss vss divider_legs bias_n mixer
xdivider vdd vss divider_clock det_clk divider

* detector and pump
xdetector vdd vss ref_b tap8_b autozero det_clk
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 decision bias_n phase_detector
xpump vdd vss det_clk decision pump_enable coarse vctrl_reset pump_p pump_n vctrl charge_pump

* vctrl window
xmonitor vdd vss det_clk vctrl vctrl_high vctrl_low vctrl_monitor
.ends
