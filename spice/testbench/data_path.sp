* DQ data path testbench

vdd vdd 0 {vdd}
* Each .lib section is written for the run into data_path_sources.sp.
.lib data_path_sources.sp reference
rref vref_source vref 500
cref vref 0 1p

* DRAM driver, channel, pad and termination
.lib data_path_sources.sp dram
xchannel dq_dram dq_pad channel
cpad dq_pad 0 {200f*cscale}
.lib data_path_sources.sp termination
xterm dq_pad term_enable 0 termination

* receiver, match delay and deskew line
xbias bias_p vdd 0 receiver_bias
xreceiver dq_pad vref received received_b bias_p 0 vdd 0 dq_receiver
xmatch received received_b matched matched_b vdd 0 match_delay
.lib data_path_sources.sp deskew_code
xdeskew matched matched_b sampler_d sampler_d_b deskew_code0 deskew_code1 deskew_code2 deskew_code3 deskew_code4
+ deskew_code5 deskew_code6 vdd 0 dq_deskew

* samplers on the strobe driver, its spine and the other seven bits' loads
xsampler_rise sampler_d sampler_d_b strobe q_rise vdd 0 sampler
xsampler_fall sampler_d sampler_d_b strobe_b q_fall vdd 0 sampler
.lib data_path_sources.sp strobe
xdriver clock clock_b strobe strobe_b vdd 0 strobe_driver
cspine strobe 0 {10f*cscale}
cspine_b strobe_b 0 {10f*cscale}
xload_rise strobe vdd 0 strobe_load_copies7
xload_fall strobe_b vdd 0 strobe_load_copies7
