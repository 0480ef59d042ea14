* Deserializer words testbench

* supplies
* The supplies ramp from zero with uic, because the operating point of many latches fails to
* converge at ff. Each .lib section is written for the run into deserializer_sources.sp.
vdq vdd_dq 0 pwl(0 0 20p {vdd})
vsampler vdd_sampler 0 pwl(0 0 20p {vdd})
vdqs vdd_dqs 0 pwl(0 0 20p {vdd})
vother vdd_other 0 pwl(0 0 20p {vdd})
vbench vdd 0 pwl(0 0 20p {vdd})

* strobe: the strobe delay line's last stage and output stages, the strobe driver and the spine
.lib deserializer_sources.sp strobe
rstrobe_a strobe_source_a strobe_a1 1000
rstrobe_b strobe_source_b strobe_b1 1000
xstrobe_stage strobe_a1 strobe_b1 0 0 0 vdd_dqs strobe_a0 strobe_b0 vdd_dqs 0 delay_stage
xstrobe_output strobe_a0 strobe_delayed vdd_dqs 0 delay_buffer
xstrobe_output_b strobe_b0 strobe_delayed_b vdd_dqs 0 delay_buffer
xdriver strobe_delayed strobe_delayed_b strobe strobe_b vdd_dqs 0 strobe_driver
cspine strobe 0 {10f*cscale}
cspine_b strobe_b 0 {10f*cscale}

* the other seven bits' samplers and replicas on the spine
xload_rise1 strobe vdd_other 0 strobe_load
xload_fall1 strobe_b vdd_other 0 strobe_load
xload_rise2 strobe vdd_other 0 strobe_load
xload_fall2 strobe_b vdd_other 0 strobe_load
xload_rise3 strobe vdd_other 0 strobe_load
xload_fall3 strobe_b vdd_other 0 strobe_load
xload_rise4 strobe vdd_other 0 strobe_load
xload_fall4 strobe_b vdd_other 0 strobe_load
xload_rise5 strobe vdd_other 0 strobe_load
xload_fall5 strobe_b vdd_other 0 strobe_load
xload_rise6 strobe vdd_other 0 strobe_load
xload_fall6 strobe_b vdd_other 0 strobe_load
xload_rise7 strobe vdd_other 0 strobe_load
xload_fall7 strobe_b vdd_other 0 strobe_load

* data: the deskew line's last stage and output stages, and both samplers
.lib deserializer_sources.sp data
rdata_a data_source_a data_a1 1000
rdata_b data_source_b data_b1 1000
xdata_stage data_a1 data_b1 0 0 0 vdd data_a0 data_b0 vdd 0 delay_stage
xdata_output data_a0 d vdd 0 delay_buffer
xdata_output_b data_b0 d_b vdd 0 delay_buffer
xsample_rise d d_b strobe q_rise vdd_sampler 0 sampler
xsample_fall d d_b strobe_b q_fall vdd_sampler 0 sampler

* gate: the tap tree's last mux, the forced-close delay, the latch and the DQS receiver's idle switch
* The latch's strobe input is held low, so it stays transparent and gate_open follows the tap
* enable. The DQS pads sit at the preamble levels through the DRAM's 40 ohm, because ideal sources
* on the pads stopped the ff run with a time step too small.
.lib deserializer_sources.sp gate
renable enable_source enable_tap 1000
xmux enable_tap 0 0 enable_b vdd_dqs 0 gate_mux
xlate1 enable_b late_1 vdd_dqs 0 gate_delay_pair
xlate2 late_1 late_2 vdd_dqs 0 gate_delay_pair
xlate3 late_2 late_3 vdd_dqs 0 gate_delay_pair
xlate4 late_3 late_4 vdd_dqs 0 gate_delay_pair
xlate5 late_4 late_5 vdd_dqs 0 gate_delay_pair
xlate6 late_5 late_6 vdd_dqs 0 gate_delay_pair
xlate7 late_6 late_7 vdd_dqs 0 gate_delay_pair
xlate8 late_7 late_8 vdd_dqs 0 gate_delay_pair
xlate9 late_8 late_9 vdd_dqs 0 gate_delay_pair
xlate10 late_9 late_10 vdd_dqs 0 gate_delay_pair
xlate11 late_10 late_11 vdd_dqs 0 gate_delay_pair
xlate12 late_11 late_b vdd_dqs 0 gate_delay_pair
xlatch enable_b late_b 0 strobe_gated gate_open vdd_dqs 0 gate_latch
vpad_t pad_t_source 0 0
rpad_t pad_t_source pad_t 40
cpad_t pad_t 0 {200f*cscale}
vpad_c pad_c_source 0 {vddq/2}
rpad_c pad_c_source pad_c 40
cpad_c pad_c 0 {200f*cscale}
xbias bias_dqs vdd_dqs 0 receiver_bias
xreceiver pad_t pad_c strobe_received gate_open bias_dqs 0 vdd_dqs 0 dqs_receiver

* deserializer and the logic's inputs
* Each word bit and word_first load the sixteen FIFO slots, and word_clock the sixteen slot clock
* gates, the slot latch and five pointer flip-flops, at 0.56 fF a pin behind the logic's input
* buffers (logic_cells.spice, written by the bench from the kit). The route to the logic is taken
* as 1 fF.
xdeserializer q_rise q_fall strobe strobe_b gate_open word0 word1 word2 word3 word4 word5 word6 word7 word_first
+ word_clock vdd_dq 0 deserializer
croute_word0 word0 0 {1f*cscale}
xlogic_word0 word0 vdd 0 logic_word0 BUFx2_ASAP7_75t_R
cfanout_word0 logic_word0 0 {8.96f+1f*cscale}
croute_word1 word1 0 {1f*cscale}
xlogic_word1 word1 vdd 0 logic_word1 BUFx2_ASAP7_75t_R
cfanout_word1 logic_word1 0 {8.96f+1f*cscale}
croute_word2 word2 0 {1f*cscale}
xlogic_word2 word2 vdd 0 logic_word2 BUFx2_ASAP7_75t_R
cfanout_word2 logic_word2 0 {8.96f+1f*cscale}
croute_word3 word3 0 {1f*cscale}
xlogic_word3 word3 vdd 0 logic_word3 BUFx2_ASAP7_75t_R
cfanout_word3 logic_word3 0 {8.96f+1f*cscale}
croute_word4 word4 0 {1f*cscale}
xlogic_word4 word4 vdd 0 logic_word4 BUFx2_ASAP7_75t_R
cfanout_word4 logic_word4 0 {8.96f+1f*cscale}
croute_word5 word5 0 {1f*cscale}
xlogic_word5 word5 vdd 0 logic_word5 BUFx2_ASAP7_75t_R
cfanout_word5 logic_word5 0 {8.96f+1f*cscale}
croute_word6 word6 0 {1f*cscale}
xlogic_word6 word6 vdd 0 logic_word6 BUFx2_ASAP7_75t_R
cfanout_word6 logic_word6 0 {8.96f+1f*cscale}
croute_word7 word7 0 {1f*cscale}
xlogic_word7 word7 vdd 0 logic_word7 BUFx2_ASAP7_75t_R
cfanout_word7 logic_word7 0 {8.96f+1f*cscale}
croute_word_first word_first 0 {1f*cscale}
xlogic_word_first word_first vdd 0 logic_word_first BUFx2_ASAP7_75t_R
cfanout_word_first logic_word_first 0 {8.96f+1f*cscale}
croute_word_clock word_clock 0 {1f*cscale}
xlogic_word_clock word_clock vdd 0 logic_word_clock BUFx4_ASAP7_75t_R
cfanout_word_clock logic_word_clock 0 {12.3f+1f*cscale}
