* Receiver offsets and idle level testbench

vdq dq_supply 0 {vdd}
vdqs dqs_supply 0 {vdd}
vbias bias_supply 0 {vdd}
vlogic logic 0 {vdd}
xbias bias_p bias_supply 0 receiver_bias
* offset_sources.sp is written for the run with the level source at a quarter of vddq and the
* swept source. The loads are left out because they change no DC level and their cross-coupled
* nodes slow the sweep.
.include offset_sources.sp

rdq_drive sweep dq_pad 40
rvref level vref 500
xdq dq_pad vref dq_out dq_out_b bias_p 0 dq_supply 0 dq_receiver

rt_drive sweep dqs_t_pad 40
rc_drive level dqs_c_pad 40
xdqs dqs_t_pad dqs_c_pad dqs_out gate_open bias_p 0 dqs_supply 0 dqs_receiver
vgate gate_source 0 {vdd}
rgate gate_source gate_open 1k
