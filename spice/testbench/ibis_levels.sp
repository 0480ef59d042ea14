* IBIS levels testbench

venable enable 0 {vdd}

* driven high
vhigh high_source 0 vddq
rhigh high_source high_dram 40
xchannel_high high_dram high_pad channel
chigh high_pad 0 {200f*cscale}
xterm_high high_pad enable 0 termination

* driven low
vlow low_source 0 0
rlow low_source low_dram 40
xchannel_low low_dram low_pad channel
clow low_pad 0 {200f*cscale}
xterm_low low_pad enable 0 termination

.control
op
print v(high_pad) v(low_pad)
.endc
