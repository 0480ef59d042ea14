* Strobe path to the gate testbench

.include strobe_receiver_gate.sp
xload strobe_gated load_a load_b vdd_dqs 0 delay_input
