* Venra read data slice, one DQ and the strobe path

.subckt slice dq_pad dqs_t_pad dqs_c_pad vref ck read_enable half
+ gate_tap0 gate_tap1 gate_tap2 gate_tap3
+ strobe_code0 strobe_code1 strobe_code2 strobe_code3 strobe_code4 strobe_code5 strobe_code6 strobe_code7 strobe_code8
+ deskew_code0 deskew_code1 deskew_code2 deskew_code3 deskew_code4 deskew_code5 deskew_code6
+ term_enable term_return power_down
+ word0 word1 word2 word3 word4 word5 word6 word7 word_first word_clock
+ vdd_dq vdd_dqs vdd_other vss

* pads, own pad and ESD capacitance
cpad_dq dq_pad vss {200f*cscale}
cpad_dqs_t dqs_t_pad vss {200f*cscale}
cpad_dqs_c dqs_c_pad vss {200f*cscale}

* termination, returned through term_return so the bench can measure it
xterm_dq dq_pad term_enable term_return termination
xterm_dqs_t dqs_t_pad term_enable vss termination
xterm_dqs_c dqs_c_pad term_enable vss termination

* receivers, each biased from its own supply
* power_down turns both receivers off between reads, while their biases stay on.
xbias_dq bias_dq vdd_dq vss receiver_bias
xbias_dqs bias_dqs vdd_dqs vss receiver_bias
xdq_receiver dq_pad vref dq_received dq_received_b bias_dq power_down vdd_dq vss dq_receiver
xdqs_receiver dqs_t_pad dqs_c_pad strobe_received gate_open bias_dqs power_down vdd_dqs vss dqs_receiver

* DQ path
xmatch dq_received dq_received_b dq_matched dq_matched_b vdd_dq vss match_delay
xdeskew dq_matched dq_matched_b sampler_d sampler_d_b
+ deskew_code0 deskew_code1 deskew_code2 deskew_code3 deskew_code4 deskew_code5 deskew_code6
+ vdd_dq vss dq_deskew
xsampler_rise sampler_d sampler_d_b strobe q_rise vdd_dq vss sampler
xsampler_fall sampler_d sampler_d_b strobe_b q_fall vdd_dq vss sampler
xdeserializer q_rise q_fall strobe strobe_b gate_open
+ word0 word1 word2 word3 word4 word5 word6 word7 word_first word_clock vdd_dq vss deserializer

* strobe path
xgate strobe_received ck read_enable half gate_tap0 gate_tap1 gate_tap2 gate_tap3
+ strobe_gated gate_open vdd_dqs vss dqs_gate
xstrobe_delay strobe_gated strobe_delayed strobe_delayed_b
+ strobe_code0 strobe_code1 strobe_code2 strobe_code3 strobe_code4 strobe_code5 strobe_code6 strobe_code7 strobe_code8
+ vdd_dqs vss dqs_delay
xstrobe_driver strobe_delayed strobe_delayed_b strobe strobe_b vdd_dqs vss strobe_driver

* strobe spine across the byte, estimated
cspine strobe vss {10f*cscale}
cspine_b strobe_b vss {10f*cscale}

* the other seven bits as loads on the spine, fed from their own supply
* Each phase takes one instance of seven copies of strobe_load, which the deck defines from the
* cell, because an m on a subcircuit instance multiplies its resistors and capacitors but not its
* OSDI devices. The loads come last, so their draws leave every other device's unchanged.
xload_rise strobe vdd_other vss strobe_load_copies7
xload_fall strobe_b vdd_other vss strobe_load_copies7
.ends slice
