* DQ match delay

.subckt match_delay in out vdd vss

* split into two complementary chains
xinput in start_a start_b vdd vss delay_input

* inverter pairs, one line per pair, of the delay line's own stage so the lead tracks it
xpair1a start_a start_b pair1_a pair1_b vdd vss delay_stage
xpair1b pair1_a pair1_b pair2_a pair2_b vdd vss delay_stage
xpair2a pair2_a pair2_b pair3_a pair3_b vdd vss delay_stage
xpair2b pair3_a pair3_b pair4_a pair4_b vdd vss delay_stage
xpair3a pair4_a pair4_b pair5_a pair5_b vdd vss delay_stage
xpair3b pair5_a pair5_b out out_b vdd vss delay_stage
.ends
