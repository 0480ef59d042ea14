* Strobe path to the gate, without its load

* supplies
vdd_dqs vdd_dqs 0 {vdd}
vdd_other vdd_other 0 {vdd}

* DRAM strobe and channels
* Each .lib section is written for the run into strobe_sources.sp, the DRAM strobe empty when
* the run has no read.
.lib strobe_sources.sp dram
xchannel_t dqs_t_dram dqs_t_pad channel
xchannel_c dqs_c_dram dqs_c_pad channel

* pads, termination and receiver
cpad_t dqs_t_pad 0 {200f*cscale}
cpad_c dqs_c_pad 0 {200f*cscale}
xterm_t dqs_t_pad term_enable 0 termination
xterm_c dqs_c_pad term_enable 0 termination
xbias bias_p vdd_dqs 0 receiver_bias
xreceiver dqs_t_pad dqs_c_pad strobe_received gate_open bias_p 0 vdd_dqs 0 dqs_receiver

* controller
.lib strobe_sources.sp controller

* gate
xgate strobe_received ck read_enable half tap0 tap1 tap2 tap3 strobe_gated gate_open vdd_dqs 0 dqs_gate
xpulse gate_open clear vdd_dqs 0 deserializer_pulse
