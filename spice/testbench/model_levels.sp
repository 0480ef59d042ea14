* DQ levels and bias point testbench

vdd vdd 0 {vdd}
vhigh high_source 0 {vddq}
rhigh high_source high_dram 40
xchannel high_dram high_pad channel
* levels_sources.sp is written for the run with the termination enable.
.include levels_sources.sp
xterm high_pad term_enable term_return termination
vterm term_return 0 0
xbias bias_p vdd 0 receiver_bias

.control
op
print v(high_pad) i(vterm) v(bias_p)
.endc
