* Receiver wake-up testbench

* Each receiver has its own bias, as in the slice, and both biases share vbias.
vdq dq_supply 0 {vdd}
vdqs dqs_supply 0 {vdd}
vbias bias_supply 0 {vdd}
vlogic logic 0 {vdd}
renable logic enable 1k
xbias_dq bias_dq bias_supply 0 receiver_bias
xbias_dqs bias_dqs bias_supply 0 receiver_bias

* DQ from the 40 ohm DRAM driver, idle at 0 V until the burst
* Each .lib section is written for the run into burst_sources.sp, and the deck adds vpower_down.
.lib burst_sources.sp dq
rdq_drive dq_source dq_pad 40
cdq_pad dq_pad 0 {200f*cscale}
xdq_termination dq_pad enable 0 termination
vvref vref_source 0 {vddq/4}
rvref vref_source vref 500
cvref vref 0 1p
xdq dq_pad vref dq_out dq_out_b bias_dq power_down dq_supply 0 dq_receiver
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
xdqs dqs_t_pad dqs_c_pad dqs_out gate_open bias_dqs power_down dqs_supply 0 dqs_receiver
xgate_load 0 logic dqs_out gate_strobe_out gate_gate_open logic 0 gate_latch

* gate_open through a 2-fin inverter, as the gate latch drives it
.lib burst_sources.sp gate
Ngate_p gate_open gate_source logic logic pmos_rvt l=20n nfin=2
Ngate_n gate_open gate_source 0 0 nmos_rvt l=20n nfin=2

* power_down through a 2-fin inverter from the controller's own supply
Npower_down_p power_down power_down_source logic logic pmos_rvt l=20n nfin=2
Npower_down_n power_down power_down_source 0 0 nmos_rvt l=20n nfin=2
