* Receiver bursts testbench

vdq dq_supply 0 {vdd}
vdqs dqs_supply 0 {vdd}
vbias bias_supply 0 {vdd}
vlogic logic 0 {vdd}
renable logic enable 1k
xbias bias_p bias_supply 0 receiver_bias

* DQ from the 40 ohm DRAM driver into its pad, loaded by the match delay's input pair
* Each .lib section is written for the run into burst_sources.sp.
.lib burst_sources.sp dq
rdq_drive dq_source dq_pad 40
cdq_pad dq_pad 0 {200f*cscale}
xdq_termination dq_pad enable 0 termination
vvref vref_source 0 {vddq/4}
rvref vref_source vref 500
cvref vref 0 1p
xdq dq_pad vref dq_out dq_out_b bias_p 0 dq_supply 0 dq_receiver
xmatch dq_out dq_out_b match_a match_b logic 0 delay_input_pair

* DQS pair: idle, preamble, burst, postamble, released
.lib burst_sources.sp dqs_t
rt_drive t_source dqs_t_pad 40
ct_pad dqs_t_pad 0 {200f*cscale}
xt_termination dqs_t_pad enable 0 termination
.lib burst_sources.sp dqs_c
rc_drive c_source dqs_c_pad 40
cc_pad dqs_c_pad 0 {200f*cscale}
xc_termination dqs_c_pad enable 0 termination
xdqs dqs_t_pad dqs_c_pad dqs_out gate_open bias_p 0 dqs_supply 0 dqs_receiver
xgate_load 0 logic dqs_out gate_strobe_out gate_gate_open logic 0 gate_latch

* gate_open through a 2-fin inverter, as the gate latch drives it
.lib burst_sources.sp gate
Ngate_p gate_open gate_source logic logic pmos_rvt l=20n nfin=2
Ngate_n gate_open gate_source 0 0 nmos_rvt l=20n nfin=2

* termination I-V on its own pad
vterm_pad term_pad 0 0
xterm term_pad enable 0 termination

* input capacitance of a second DQ pad at mid-swing: termination and receiver, no pad model
* Its receiver has a supply of its own, so that vdq carries one receiver's current.
vcap cap_pad 0 dc {vddq/4} ac 1
vcap_supply cap_supply 0 {vdd}
xcap_termination cap_pad enable 0 termination
xcap cap_pad vref cap_out cap_out_b bias_p 0 cap_supply 0 dq_receiver
xcap_match cap_out cap_out_b cap_a cap_b logic 0 delay_input_pair
