* Lane operating points testbench

vdd vdd 0 {vdd}
xbias bias_p vdd 0 receiver_bias
* levels_sources.sp is written for the run with the termination enable.
.include levels_sources.sp

* driven high
vhigh high_source 0 vddq
rhigh high_source high_dram 40
xchannel_high high_dram high_pad channel
chigh high_pad 0 {200f*cscale}
xterm_high high_pad term_enable 0 termination

* driven low
vlow low_source 0 0
rlow low_source low_dram 40
xchannel_low low_dram low_pad channel
clow low_pad 0 {200f*cscale}
xterm_low low_pad term_enable 0 termination

.control
op
print v(bias_p) v(high_pad) v(low_pad)
.endc
