* Whole strobe path testbench

.include strobe_receiver_gate.sp

* delay line and strobe driver
xdelay strobe_gated strobe_delayed strobe_delayed_b code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd_dqs 0
+ dqs_delay
xdriver strobe_delayed strobe_delayed_b strobe strobe_b vdd_dqs 0 strobe_driver

* samplers and deserializer inputs of this bit
vdata data 0 {vdd}
rdata data sampler_d 1k
rdata_b sampler_d_b 0 1k
xsampler_rise sampler_d sampler_d_b strobe q_rise vdd_dqs 0 sampler
xsampler_fall sampler_d sampler_d_b strobe_b q_fall vdd_dqs 0 sampler
xreplica_rise strobe sample_rise vdd_dqs 0 deserializer_replica
xreplica_fall strobe_b sample_fall vdd_dqs 0 deserializer_replica

* spine and the other bits
cspine strobe 0 {10f*cscale}
cspine_b strobe_b 0 {10f*cscale}
* The loads come last, so their mismatch draws leave every other device's unchanged.
xload_rise strobe vdd_other 0 strobe_load_copies7
xload_fall strobe_b vdd_other 0 strobe_load_copies7
