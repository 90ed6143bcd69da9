* ----------------------------------------------------------------------------
* delay_line    reference stage, eight taps, dummy stage and buffers
* ----------------------------------------------------------------------------
.subckt delay_line vdd vss in_p in_n vbn vbp band0 band1 bias_n
+ ref ref_b tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap8_b

* stages
xselect vdd vss band0 band1 step1_b step2_b step3_b band_select
xstage0 vdd vss in_p  in_n  s0_p s0_n vbn vbp step1_b step2_b step3_b delay_stage
xstage1 vdd vss s0_p  s0_n  s1_p s1_n vbn vbp step1_b step2_b step3_b delay_stage
xstage2 vdd vss s1_p  s1_n  s2_p s2_n vbn vbp step1_b step2_b step3_b delay_stage
xstage3 vdd vss s2_p  s2_n  s3_p s3_n vbn vbp step1_b step2_b step3_b delay_stage
xstage4 vdd vss s3_p  s3_n  s4_p s4_n vbn vbp step1_b step2_b step3_b delay_stage
xstage5 vdd vss s4_p  s4_n  s5_p s5_n vbn vbp step1_b step2_b step3_b delay_stage
xstage6 vdd vss s5_p  s5_n  s6_p s6_n vbn vbp step1_b step2_b step3_b delay_stage
xstage7 vdd vss s6_p  s6_n  s7_p s7_n vbn vbp step1_b step2_b step3_b delay_stage
xstage8 vdd vss s7_p  s7_n  s8_p s8_n vbn vbp step1_b step2_b step3_b delay_stage
xdummy  vdd vss s8_p  s8_n  s9_p s9_n vbn vbp step1_b step2_b step3_b delay_stage

* buffers
xbuffer0 vdd vss s0_p s0_n bias_n ref  ref_b  tap_buffer
xbuffer1 vdd vss s1_p s1_n bias_n tap1 tap1_b tap_buffer
xbuffer2 vdd vss s2_p s2_n bias_n tap2 tap2_b tap_buffer
xbuffer3 vdd vss s3_p s3_n bias_n tap3 tap3_b tap_buffer
xbuffer4 vdd vss s4_p s4_n bias_n tap4 tap4_b tap_buffer
xbuffer5 vdd vss s5_p s5_n bias_n tap5 tap5_b tap_buffer
xbuffer6 vdd vss s6_p s6_n bias_n tap6 tap6_b tap_buffer
xbuffer7 vdd vss s7_p s7_n bias_n tap7 tap7_b tap_buffer
xbuffer8 vdd vss s8_p s8_n bias_n tap8 tap8_b tap_buffer

* reference sampler and lanes, as on a tap
xref_load vdd vss ref tap_load

* complementary loads of taps 1 to 7, as on ref_b and tap8_b
xoffset1 vdd vss tap1_b offset1 offset_delay
xoffset2 vdd vss tap2_b offset2 offset_delay
xoffset3 vdd vss tap3_b offset3 offset_delay
xoffset4 vdd vss tap4_b offset4 offset_delay
xoffset5 vdd vss tap5_b offset5 offset_delay
xoffset6 vdd vss tap6_b offset6 offset_delay
xoffset7 vdd vss tap7_b offset7 offset_delay
xlegs1 vdd vss tap1_b tap1_b vss vss legs1 bias_n mixer
xlegs2 vdd vss tap2_b tap2_b vss vss legs2 bias_n mixer
xlegs3 vdd vss tap3_b tap3_b vss vss legs3 bias_n mixer
xlegs4 vdd vss tap4_b tap4_b vss vss legs4 bias_n mixer
xlegs5 vdd vss tap5_b tap5_b vss vss legs5 bias_n mixer
xlegs6 vdd vss tap6_b tap6_b vss vss legs6 bias_n mixer
xlegs7 vdd vss tap7_b tap7_b vss vss legs7 bias_n mixer
.ends
