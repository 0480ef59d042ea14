* DQS gate sweep testbench

* supplies
vdd_gate vdd_gate 0 {vdd}
vdd_dqs vdd_dqs 0 {vdd}

* DRAM strobe, pads, termination and receiver
* Each .lib section is written for the run into sweep_sources.sp.
.lib sweep_sources.sp dram
cpad_t dqs_t_pad 0 {200f*cscale}
cpad_c dqs_c_pad 0 {200f*cscale}
xterm_t dqs_t_pad term_enable 0 termination
xterm_c dqs_c_pad term_enable 0 termination
xbias bias_p vdd_dqs 0 receiver_bias
xreceiver dqs_t_pad dqs_c_pad strobe_in gate_open bias_p 0 vdd_dqs 0 dqs_receiver

* controller
.lib sweep_sources.sp controller

* gate and its loads
xgate strobe_in ck read_enable half tap0 tap1 tap2 tap3 strobe_out gate_open vdd_gate 0 dqs_gate
xload strobe_out load_a load_b vdd_dqs 0 delay_input
xpulse gate_open clear vdd_dqs 0 deserializer_pulse
