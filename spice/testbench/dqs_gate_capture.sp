* DQS gate read_enable capture testbench

vgate vdd_gate 0 {vdd}
vck ck_source 0 pulse(0 {vdd} 112.5p 25p 25p 100p 250p)
rck ck_source ck {100*rscale}
xclock ck ck_rise ck_fall vdd_gate 0 gate_clock
xrise read_enable ck_rise 0 enable_rise vdd_gate 0 flip_flop
xfall enable_rise ck_fall 0 enable_fall vdd_gate 0 flip_flop
xhalf enable_rise enable_fall 0 enable_half_b vdd_gate 0 gate_mux
xpair enable_half_b stage_1 vdd_gate 0 gate_delay_pair
* capture_sources.sp is written for the run with the read_enable source.
.include capture_sources.sp
rread read_source read_enable {100*rscale}
