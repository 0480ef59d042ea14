* Deskew line testbench

* predecessor: the gate's output stage
* Each .lib section is written for the run into line_sources.sp.
.lib line_sources.sp input
rsource source drive 100
Nn1p gate_b drive vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Nn2p gate_b vdd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Nn1n gate_b drive gate_stack 0 nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Nn2n gate_stack vdd 0 0 nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Ni1p received gate_b vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.015,1)}
Ni1n received gate_b 0 0 nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.015,1)}

* the same stage on the inverted source, into the match delay's second input
.lib line_sources.sp input_b
rsource_b source_b drive_b 100
Nc1p gate_c drive_b vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Nc2p gate_c vdd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Nc1n gate_c drive_b gate_stack_c 0 nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Nc2n gate_stack_c vdd 0 0 nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Ni2p received_b gate_c vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.015,1)}
Ni2n received_b gate_c 0 0 nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.015,1)}
xmatch received received_b in in_b vdd 0 match_delay

* line under test
.lib line_sources.sp codes
xline in in_b out out_b code0 code1 code2 code3 code4 code5 code6 vdd 0 dq_deskew
