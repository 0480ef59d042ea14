* Receivers at supply differences on a shared bias testbench

vdq dq_supply 0 {vdd}
vdqs dqs_supply 0 {vdd}
vlogic logic 0 {vdd}
renable logic enable 1k
* The DQS receiver takes the DQ receiver's bias, the arrangement the slice no longer uses.
xbias_dq bias_dq dq_supply 0 receiver_bias

* DQ path on vdd_dq
* Each .lib section is written for the run into burst_sources.sp.
.lib burst_sources.sp dq
rdq_drive dq_source dq_pad 40
cdq_pad dq_pad 0 {200f*cscale}
xdq_termination dq_pad enable 0 termination
vvref vref_source 0 {vddq/4}
rvref vref_source vref 500
cvref vref 0 1p
xdq dq_pad vref dq_out dq_out_b bias_dq 0 dq_supply 0 dq_receiver
xmatch dq_out dq_out_b match_a match_b dq_supply 0 delay_input_pair

* DQS path on vdd_dqs
.lib burst_sources.sp dqs_t
rt_drive t_source dqs_t_pad 40
ct_pad dqs_t_pad 0 {200f*cscale}
xt_termination dqs_t_pad enable 0 termination
.lib burst_sources.sp dqs_c
rc_drive c_source dqs_c_pad 40
cc_pad dqs_c_pad 0 {200f*cscale}
xc_termination dqs_c_pad enable 0 termination
xdqs dqs_t_pad dqs_c_pad dqs_out gate_open bias_dq 0 dqs_supply 0 dqs_receiver
xgate_load 0 dqs_supply dqs_out gate_strobe_out gate_gate_open dqs_supply 0 gate_latch
.lib burst_sources.sp gate
Ngate_p gate_open gate_source dqs_supply dqs_supply pmos_rvt l=20n nfin=2
Ngate_n gate_open gate_source 0 0 nmos_rvt l=20n nfin=2
