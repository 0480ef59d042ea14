* IBIS pad sweeps testbench

vsupply supply 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source enable 100
vdisable disable_source 0 0
rdisable disable_source disable 100
vgate gate_open 0 {vdd}
xbias bias_p supply 0 receiver_bias

* reference and swept node
* sweep_sources.sp is written for each run with a section for the reference source at the
* measured mid-swing and one for the swept source.
.lib sweep_sources.sp reference
rvref vref_source vref 500
cvref vref 0 1p
.lib sweep_sources.sp sweep

* DQ, termination on
* Every pad hangs on the swept node through its own 0 V source, and its receiver input through
* another, so that the receiver's current can be told from the termination's.
vpad_dq_on sweep dq_on 0
cpad_dq_on dq_on 0 {200f*cscale}
xterm_dq_on dq_on enable 0 termination
vreceiver_dq_on dq_on in_dq_on 0
xreceiver_dq_on in_dq_on vref out_dq_on out_b_dq_on bias_p 0 supply 0 dq_receiver
xload_dq_on out_dq_on out_b_dq_on load_a_dq_on load_b_dq_on supply 0 delay_input_pair

* DQ, termination off
vpad_dq_off sweep dq_off 0
cpad_dq_off dq_off 0 {200f*cscale}
xterm_dq_off dq_off disable 0 termination
vreceiver_dq_off dq_off in_dq_off 0
xreceiver_dq_off in_dq_off vref out_dq_off out_b_dq_off bias_p 0 supply 0 dq_receiver
xload_dq_off out_dq_off out_b_dq_off load_a_dq_off load_b_dq_off supply 0 delay_input_pair

* DQS, termination on
vpad_dqs_on sweep dqs_on 0
cpad_dqs_on dqs_on 0 {200f*cscale}
xterm_dqs_on dqs_on enable 0 termination
vreceiver_dqs_on dqs_on in_dqs_on 0
xreceiver_dqs_on in_dqs_on vref out_dqs_on gate_open bias_p 0 supply 0 dqs_receiver
xload_dqs_on 0 supply out_dqs_on gate_dqs_on_strobe_out gate_dqs_on_gate_open supply 0 gate_latch

* DQS, termination off
vpad_dqs_off sweep dqs_off 0
cpad_dqs_off dqs_off 0 {200f*cscale}
xterm_dqs_off dqs_off disable 0 termination
vreceiver_dqs_off dqs_off in_dqs_off 0
xreceiver_dqs_off in_dqs_off vref out_dqs_off gate_open bias_p 0 supply 0 dqs_receiver
xload_dqs_off 0 supply out_dqs_off gate_dqs_off_strobe_out gate_dqs_off_gate_open supply 0 gate_latch

* Allow 500 iterations a sweep point, because at ff the threshold sweep stopped on the bias node
* at the default 50 where the receivers switch.
.option abstol=1e-10 itl2=500
