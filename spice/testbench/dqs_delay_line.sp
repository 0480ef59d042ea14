* Strobe delay line testbench

* predecessor: the gate's output stage
* Each .lib section is written for the run into line_sources.sp.
.lib line_sources.sp input
rsource source drive 100
Nn1p gate_b drive vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Nn2p gate_b vdd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Nn1n gate_b drive gate_stack 0 nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Nn2n gate_stack vdd 0 0 nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}
Ni1p in gate_b vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.015,1)}
Ni1n in gate_b 0 0 nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.015,1)}

* line under test
.lib line_sources.sp codes
xline in out out_b code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd 0 dqs_delay

* next stage
xdriver out out_b strobe strobe_b vdd 0 strobe_driver
cspine strobe 0 {10f*cscale}
cspine_b strobe_b 0 {10f*cscale}
