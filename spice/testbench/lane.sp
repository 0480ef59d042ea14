* Lane testbench

* supplies
vdd_dq vdd_dq 0 {vdd}
vdd_dqs vdd_dqs 0 {vdd}
vdd_other vdd_other 0 {vdd}
vterm term_return 0 0

* reference at the corner's mid-swing, bench source
* Each .lib section is written for the read into lane_sources.sp.
.lib lane_sources.sp reference
rref vref_source vref 500
cref vref 0 1p

* DRAM drivers and channels
.lib lane_sources.sp dram
xchannel_dq dq_dram dq_pad channel
xchannel_dqs_t dqs_t_dram dqs_t_pad channel
xchannel_dqs_c dqs_c_dram dqs_c_pad channel

* controller
.lib lane_sources.sp controller

* slice
xslice dq_pad dqs_t_pad dqs_c_pad vref ck read_enable half gate_tap0 gate_tap1 gate_tap2 gate_tap3
+ strobe_code0 strobe_code1 strobe_code2 strobe_code3 strobe_code4 strobe_code5 strobe_code6 strobe_code7
+ strobe_code8 deskew_code0 deskew_code1 deskew_code2 deskew_code3 deskew_code4 deskew_code5 deskew_code6
+ term_enable term_return power_down word0 word1 word2 word3 word4 word5 word6 word7 word_first word_clock
+ vdd_dq vdd_dqs vdd_other 0 slice
