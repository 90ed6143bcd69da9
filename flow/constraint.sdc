# ----------------------------------------------------------------------------
# constraint.sdc    dll_control clocks and ports, in ps and fF
# ----------------------------------------------------------------------------
current_design dll_control

# ---------------------------------------------------------------- clocks
set det_period 3200
set cfg_period 5000

create_clock -name det_clk -period $det_period [get_ports det_clk]
create_clock -name cfg_clk -period $cfg_period [get_ports cfg_clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]

# ---------------------------------------------------------------- analog inputs
# The comparator's decision resolves 87.7 ps (ff) to 178.6 ps (ss) after det_clk
# rises, and the monitor's outputs 36.2 to 60.6 ps. They are captured on the
# falling edge.
set decision_max 180
set decision_min 85
set monitor_max  65
set monitor_min  35

set_input_delay -clock det_clk -max $decision_max [get_ports decision]
set_input_delay -clock det_clk -min $decision_min [get_ports decision]
set_input_delay -clock det_clk -max $monitor_max  [get_ports {vctrl_high vctrl_low}]
set_input_delay -clock det_clk -min $monitor_min  [get_ports {vctrl_high vctrl_low}]

# ---------------------------------------------------------------- analog outputs
set det_outputs [get_ports {band* autozero trim* coarse pump_enable vctrl_reset locked no_lock az_fail}]
set_output_delay -clock det_clk -max [expr {0.2 * $det_period}] $det_outputs
set_output_delay -clock det_clk -min 0                          $det_outputs

# ---------------------------------------------------------------- register port
set cfg_inputs  [get_ports {cfg_write cfg_address* cfg_write_data*}]
set cfg_outputs [get_ports cfg_read_data*]
set_input_delay  -clock cfg_clk -max [expr {0.2 * $cfg_period}] $cfg_inputs
set_input_delay  -clock cfg_clk -min 0                          $cfg_inputs
set_output_delay -clock cfg_clk -max [expr {0.2 * $cfg_period}] $cfg_outputs
set_output_delay -clock cfg_clk -min 0                          $cfg_outputs

# ---------------------------------------------------------------- exceptions
# rst_n reaches only the reset pins of the synchronisers, which absorb its
# release. Its input delay only keeps check_setup quiet.
set_input_delay -clock det_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The clocks are asynchronous. Crossings go through synchronisers or carry
# configuration written while the det_clk domain is held, so each keeps a bound
# of one detector period and no hold check.
set_max_delay -ignore_clock_latency $det_period -from [get_clocks cfg_clk] -to [get_clocks det_clk]
set_max_delay -ignore_clock_latency $det_period -from [get_clocks det_clk] -to [get_clocks cfg_clk]
set_false_path -hold -from [get_clocks cfg_clk] -to [get_clocks det_clk]
set_false_path -hold -from [get_clocks det_clk] -to [get_clocks cfg_clk]
