* DQ pulse at the pad testbench

vdd vdd 0 {vdd}
* Each .lib section is written for the run into pulse_sources.sp.
.lib pulse_sources.sp reference
rref vref_source vref 500
cref vref 0 1p
.lib pulse_sources.sp dram
xchannel dq_dram dq_pad channel
cpad dq_pad 0 {200f*cscale}
.lib pulse_sources.sp termination
xterm dq_pad term_enable 0 termination
xbias bias_p vdd 0 receiver_bias
xreceiver dq_pad vref received received_b bias_p 0 vdd 0 dq_receiver
xload received received_b load_a load_b vdd 0 delay_input_pair

.control
tran 0.25p 2500p 0 1p uic
set wr_singlescale
set wr_vecnames
linearize
wrdata pulse.txt v(dq_pad)
.endc
