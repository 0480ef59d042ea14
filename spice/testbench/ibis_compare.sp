* IBIS pins against transistor pads testbench

vsupply supply 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source enable 100
vgate gate_open 0 {vdd}
xbias bias_p supply 0 receiver_bias
* Each .lib section is written for the run into compare_sources.sp.
.lib compare_sources.sp reference
rvref vref_source vref 500
cvref vref 0 1p

* transistor pins
* compare_sources.sp is written for each run with a section for the reference source at the
* measured mid-swing and one for the DRAM drivers of each kind of pin.
.lib compare_sources.sp transistor
xchannel_dq_transistor dq_transistor_dram dq_transistor channel
xchannel_dqs_t_transistor dqs_t_transistor_dram dqs_t_transistor channel
xchannel_dqs_c_transistor dqs_c_transistor_dram dqs_c_transistor channel

* IBIS pins
.lib compare_sources.sp ibis
xchannel_dq_ibis dq_ibis_dram dq_ibis channel
xchannel_dqs_t_ibis dqs_t_ibis_dram dqs_t_ibis channel
xchannel_dqs_c_ibis dqs_c_ibis_dram dqs_c_ibis channel

* transistor pads
cpad_dq_transistor dq_transistor 0 {200f*cscale}
xterm_dq_transistor dq_transistor enable 0 termination
vreceiver_dq_transistor dq_transistor in_dq_transistor 0
xreceiver_dq_transistor in_dq_transistor vref out_dq_transistor out_b_dq_transistor bias_p 0 supply 0 dq_receiver
xload_dq_transistor out_dq_transistor out_b_dq_transistor load_a_dq_transistor load_b_dq_transistor supply 0 delay_input_pair
cpad_dqs_t dqs_t_transistor 0 {200f*cscale}
xterm_dqs_t dqs_t_transistor enable 0 termination
cpad_dqs_c dqs_c_transistor 0 {200f*cscale}
xterm_dqs_c dqs_c_transistor enable 0 termination
xreceiver_dqs dqs_t_transistor dqs_c_transistor out_dqs gate_open bias_p 0 supply 0 dqs_receiver
xload_dqs 0 supply out_dqs gate_dqs_strobe_out gate_dqs_gate_open supply 0 gate_latch

* IBIS pins
xibis_dq dq_ibis supply ibis_dq
xibis_dqs_t dqs_t_ibis supply ibis_dqs
xibis_dqs_c dqs_c_ibis supply ibis_dqs

.option method=trap abstol=1e-10
