* Sampler aperture testbench

* supplies, ramped from zero with uic because the latches have no unique operating point
vdd vdd 0 pwl(0 0 20p {vdd})
vdqs vdd_dqs 0 pwl(0 0 20p {vdd})
vother vdd_other 0 pwl(0 0 20p {vdd})

* strobe: a complementary pair into the strobe driver, as the two chains of the delay line give it
* strobe_sources.sp and data_sources.sp are written for the run.
.include strobe_sources.sp
Nlast_p strobe_delayed clock_last vdd_dqs vdd_dqs pmos_rvt l=20n nfin=2
Nlast_n strobe_delayed clock_last 0 0 nmos_rvt l=20n nfin=2
Nlast_b_p strobe_delayed_b clock_last_b vdd_dqs vdd_dqs pmos_rvt l=20n nfin=2
Nlast_b_n strobe_delayed_b clock_last_b 0 0 nmos_rvt l=20n nfin=2
xdriver strobe_delayed strobe_delayed_b strobe strobe_b vdd_dqs 0 strobe_driver
cspine strobe 0 {10f*cscale}
cspine_b strobe_b 0 {10f*cscale}

* data sources and their complements, one pair for each phase
.include data_sources.sp

* the rest of each phase's byte
* Each load is its own instance, because ngspice ignores m on a subcircuit of OSDI devices.
xload0 strobe vdd_other 0 strobe_load
xload_b0 strobe_b vdd_other 0 strobe_load
xload1 strobe vdd_other 0 strobe_load
xload_b1 strobe_b vdd_other 0 strobe_load
xload2 strobe vdd_other 0 strobe_load
xload_b2 strobe_b vdd_other 0 strobe_load
xload3 strobe vdd_other 0 strobe_load
xload_b3 strobe_b vdd_other 0 strobe_load
xload4 strobe vdd_other 0 strobe_load
xload_b4 strobe_b vdd_other 0 strobe_load
xload5 strobe vdd_other 0 strobe_load
xload_b5 strobe_b vdd_other 0 strobe_load

* rise sampler 0: the deskew line's output stage, the other phase's input pair, the sampler and its load
xoutput0 data_source d0 vdd 0 delay_buffer
xoutput_b0 data_source_b d_b0 vdd 0 delay_buffer
Npair0_N2 0 d0 0 0 nmos_lvt l=20n nfin=1 m=5
Npair0_N3 0 d_b0 0 0 nmos_lvt l=20n nfin=1 m=5
xsampler0 d0 d_b0 strobe q0 vdd 0 sampler
Nshift_p0 master0 0 q0 vdd pmos_rvt l=20n nfin=2 m=2
Nshift_n0 master0 vdd q0 0 nmos_rvt l=20n nfin=2 m=2
Nmaster_p0 master_b0 master0 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nmaster_n0 master_b0 master0 0 0 nmos_rvt l=20n nfin=1 m=2

* rise sampler 1: the deskew line's output stage, the other phase's input pair, the sampler and its load
xoutput1 data_source d1 vdd 0 delay_buffer
xoutput_b1 data_source_b d_b1 vdd 0 delay_buffer
Npair1_N2 0 d1 0 0 nmos_lvt l=20n nfin=1 m=5
Npair1_N3 0 d_b1 0 0 nmos_lvt l=20n nfin=1 m=5
xsampler1 d1 d_b1 strobe q1 vdd 0 sampler
Nshift_p1 master1 0 q1 vdd pmos_rvt l=20n nfin=2 m=2
Nshift_n1 master1 vdd q1 0 nmos_rvt l=20n nfin=2 m=2
Nmaster_p1 master_b1 master1 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nmaster_n1 master_b1 master1 0 0 nmos_rvt l=20n nfin=1 m=2

* rise sampler 2: the deskew line's output stage, the other phase's input pair, the sampler and its load
xoutput2 data_source d2 vdd 0 delay_buffer
xoutput_b2 data_source_b d_b2 vdd 0 delay_buffer
Npair2_N2 0 d2 0 0 nmos_lvt l=20n nfin=1 m=5
Npair2_N3 0 d_b2 0 0 nmos_lvt l=20n nfin=1 m=5
xsampler2 d2 d_b2 strobe q2 vdd 0 sampler
Nshift_p2 master2 0 q2 vdd pmos_rvt l=20n nfin=2 m=2
Nshift_n2 master2 vdd q2 0 nmos_rvt l=20n nfin=2 m=2
Nmaster_p2 master_b2 master2 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nmaster_n2 master_b2 master2 0 0 nmos_rvt l=20n nfin=1 m=2

* rise sampler 3: the deskew line's output stage, the other phase's input pair, the sampler and its load
xoutput3 data_source d3 vdd 0 delay_buffer
xoutput_b3 data_source_b d_b3 vdd 0 delay_buffer
Npair3_N2 0 d3 0 0 nmos_lvt l=20n nfin=1 m=5
Npair3_N3 0 d_b3 0 0 nmos_lvt l=20n nfin=1 m=5
xsampler3 d3 d_b3 strobe q3 vdd 0 sampler
Nshift_p3 master3 0 q3 vdd pmos_rvt l=20n nfin=2 m=2
Nshift_n3 master3 vdd q3 0 nmos_rvt l=20n nfin=2 m=2
Nmaster_p3 master_b3 master3 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nmaster_n3 master_b3 master3 0 0 nmos_rvt l=20n nfin=1 m=2

* fall sampler 0: the deskew line's output stage, the other phase's input pair, the sampler and its load
xfall_output0 data_fall_source fall_d0 vdd 0 delay_buffer
xfall_output_b0 data_fall_source_b fall_d_b0 vdd 0 delay_buffer
Nfall_pair0_N2 0 fall_d0 0 0 nmos_lvt l=20n nfin=1 m=5
Nfall_pair0_N3 0 fall_d_b0 0 0 nmos_lvt l=20n nfin=1 m=5
xfall_sampler0 fall_d0 fall_d_b0 strobe_b fall_q0 vdd 0 sampler
Nfall_shift_p0 fall_master0 0 fall_q0 vdd pmos_rvt l=20n nfin=2 m=2
Nfall_shift_n0 fall_master0 vdd fall_q0 0 nmos_rvt l=20n nfin=2 m=2
Nfall_master_p0 fall_master_b0 fall_master0 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nfall_master_n0 fall_master_b0 fall_master0 0 0 nmos_rvt l=20n nfin=1 m=2

* fall sampler 1: the deskew line's output stage, the other phase's input pair, the sampler and its load
xfall_output1 data_fall_source fall_d1 vdd 0 delay_buffer
xfall_output_b1 data_fall_source_b fall_d_b1 vdd 0 delay_buffer
Nfall_pair1_N2 0 fall_d1 0 0 nmos_lvt l=20n nfin=1 m=5
Nfall_pair1_N3 0 fall_d_b1 0 0 nmos_lvt l=20n nfin=1 m=5
xfall_sampler1 fall_d1 fall_d_b1 strobe_b fall_q1 vdd 0 sampler
Nfall_shift_p1 fall_master1 0 fall_q1 vdd pmos_rvt l=20n nfin=2 m=2
Nfall_shift_n1 fall_master1 vdd fall_q1 0 nmos_rvt l=20n nfin=2 m=2
Nfall_master_p1 fall_master_b1 fall_master1 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nfall_master_n1 fall_master_b1 fall_master1 0 0 nmos_rvt l=20n nfin=1 m=2

* fall sampler 2: the deskew line's output stage, the other phase's input pair, the sampler and its load
xfall_output2 data_fall_source fall_d2 vdd 0 delay_buffer
xfall_output_b2 data_fall_source_b fall_d_b2 vdd 0 delay_buffer
Nfall_pair2_N2 0 fall_d2 0 0 nmos_lvt l=20n nfin=1 m=5
Nfall_pair2_N3 0 fall_d_b2 0 0 nmos_lvt l=20n nfin=1 m=5
xfall_sampler2 fall_d2 fall_d_b2 strobe_b fall_q2 vdd 0 sampler
Nfall_shift_p2 fall_master2 0 fall_q2 vdd pmos_rvt l=20n nfin=2 m=2
Nfall_shift_n2 fall_master2 vdd fall_q2 0 nmos_rvt l=20n nfin=2 m=2
Nfall_master_p2 fall_master_b2 fall_master2 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nfall_master_n2 fall_master_b2 fall_master2 0 0 nmos_rvt l=20n nfin=1 m=2

* fall sampler 3: the deskew line's output stage, the other phase's input pair, the sampler and its load
xfall_output3 data_fall_source fall_d3 vdd 0 delay_buffer
xfall_output_b3 data_fall_source_b fall_d_b3 vdd 0 delay_buffer
Nfall_pair3_N2 0 fall_d3 0 0 nmos_lvt l=20n nfin=1 m=5
Nfall_pair3_N3 0 fall_d_b3 0 0 nmos_lvt l=20n nfin=1 m=5
xfall_sampler3 fall_d3 fall_d_b3 strobe_b fall_q3 vdd 0 sampler
Nfall_shift_p3 fall_master3 0 fall_q3 vdd pmos_rvt l=20n nfin=2 m=2
Nfall_shift_n3 fall_master3 vdd fall_q3 0 nmos_rvt l=20n nfin=2 m=2
Nfall_master_p3 fall_master_b3 fall_master3 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nfall_master_n3 fall_master_b3 fall_master3 0 0 nmos_rvt l=20n nfin=1 m=2
