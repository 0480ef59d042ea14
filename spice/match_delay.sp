* DQ match delay

.subckt match_delay in in_b out out_b vdd vss

* one inversion into each chain
xinput in in_b start_a start_b vdd vss delay_input_pair

* eleven stages of the delay line's own type, so the strobe lead tracks the lines over corners
* The entries are tied off and every chain gate is enabled.
xstage1 start_a start_b vss vss vss vdd a1 b1 vdd vss delay_stage
xstage2 a1 b1 vss vss vss vdd a2 b2 vdd vss delay_stage
xstage3 a2 b2 vss vss vss vdd a3 b3 vdd vss delay_stage
xstage4 a3 b3 vss vss vss vdd a4 b4 vdd vss delay_stage
xstage5 a4 b4 vss vss vss vdd a5 b5 vdd vss delay_stage
xstage6 a5 b5 vss vss vss vdd a6 b6 vdd vss delay_stage
xstage7 a6 b6 vss vss vss vdd a7 b7 vdd vss delay_stage
xstage8 a7 b7 vss vss vss vdd a8 b8 vdd vss delay_stage
xstage9 a8 b8 vss vss vss vdd a9 b9 vdd vss delay_stage
xstage10 a9 b9 vss vss vss vdd a10 b10 vdd vss delay_stage
xstage11 a10 b10 vss vss vss vdd a11 b11 vdd vss delay_stage

* output stages, the same as the lines' own
* The odd stage count inverts each chain, so out is taken from chain B and out_b from chain A.
xoutput b11 out vdd vss delay_buffer
xoutput_b a11 out_b vdd vss delay_buffer
.ends
