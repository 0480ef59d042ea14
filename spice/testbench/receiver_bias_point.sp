* Receiver bias operating point testbench

vdd vdd 0 {vdd}
xbias bias_p vdd 0 receiver_bias

.control
op
print v(bias_p)
.endc
