* DQ deskew delay line

.subckt dq_deskew in in_b out out_b code0 code1 code2 code3 code4 code5 code6 vdd vss

* fine selects
xfine_select0 code0 fine_select0 fine_select0_b vdd vss fine_select
xfine_select1 code1 fine_select1 fine_select1_b vdd vss fine_select
xfine_select2 code2 fine_select2 fine_select2_b vdd vss fine_select

* entry decoder
xlow code3 code4 code5 low0_b low1_b low2_b low3_b low4_b low5_b low6_b low7_b vdd vss entry_predecode
xhigh code6 vss vss high0_b high1_b high2_b high3_b high4_b high5_b high6_b high7_b vdd vss entry_predecode
xselect0 high0_b low0_b select0 select0_b vdd vss entry_select
xselect1 high0_b low1_b select1 select1_b vdd vss entry_select
xselect2 high0_b low2_b select2 select2_b vdd vss entry_select
xselect3 high0_b low3_b select3 select3_b vdd vss entry_select
xselect4 high0_b low4_b select4 select4_b vdd vss entry_select
xselect5 high0_b low5_b select5 select5_b vdd vss entry_select
xselect6 high0_b low6_b select6 select6_b vdd vss entry_select
xselect7 high0_b low7_b select7 select7_b vdd vss entry_select
xselect8 high1_b low0_b select8 select8_b vdd vss entry_select
xselect9 high1_b low1_b select9 select9_b vdd vss entry_select
xselect10 high1_b low2_b select10 select10_b vdd vss entry_select
xselect11 high1_b low3_b select11 select11_b vdd vss entry_select
xselect12 high1_b low4_b select12 select12_b vdd vss entry_select
xselect13 high1_b low5_b select13 select13_b vdd vss entry_select
xselect14 high1_b low6_b select14 select14_b vdd vss entry_select
xselect15 high1_b low7_b select15 select15_b vdd vss entry_select

* one inversion into each chain
xinput in in_b start_a start_b vdd vss delay_input_pair

* fine stage against seven unit loads
* Three stages drive both fine nodes and a fourth drives fine_a, with its other output on spare_b,
* a driven node that only loads the cross pair. The trim on fine_b sets both edges' fine spans
* near 0.87 of a coarse step, its pull-up the true edge's and its pull-down the complement's.
* Every stage of this line has seven-fin chains against the strobe line's eight, so each code
* moves the data 1.10 strobe steps and the trainer's centring frames fall at tenths of a step.
xfine0 start_a start_b vss vss vss vdd fine_a fine_b vdd vss deskew_stage
xfine1 start_a start_b vss vss vss vdd fine_a fine_b vdd vss deskew_stage
xfine2 start_a start_b vss vss vss vdd fine_a fine_b vdd vss deskew_stage
xfine3 start_a start_b vss vss vss vdd fine_a spare_b vdd vss deskew_stage
xfine4 start_b fine_b vdd vss fine_trim

* fine loads, binary weighted 1, 2 and 4 units
xload0 fine_a fine_b fine_select0 fine_select0_b vdd vss fine_load
xload1 fine_a fine_b fine_select1 fine_select1_b vdd vss fine_load
xload2 fine_a fine_b fine_select1 fine_select1_b vdd vss fine_load
xload3 fine_a fine_b fine_select2 fine_select2_b vdd vss fine_load
xload4 fine_a fine_b fine_select2 fine_select2_b vdd vss fine_load
xload5 fine_a fine_b fine_select2 fine_select2_b vdd vss fine_load
xload6 fine_a fine_b fine_select2 fine_select2_b vdd vss fine_load

* entry nets
xentry fine_a fine_b entry_t entry_c vdd vss entry_driver

* entry stages, the last one nearest the output
* Chain A enters from entry_c at even stages and from entry_t at odd ones, so out follows in
* at every entry and every node idles at the same level whatever the code.
* The top stage's chain inputs are tied to the levels that a stage above it would idle at.
xstage15 vss vdd entry_t entry_c select15 select15_b a15 b15 vdd vss deskew_stage
xstage14 a15 b15 entry_c entry_t select14 select14_b a14 b14 vdd vss deskew_stage
xstage13 a14 b14 entry_t entry_c select13 select13_b a13 b13 vdd vss deskew_stage
xstage12 a13 b13 entry_c entry_t select12 select12_b a12 b12 vdd vss deskew_stage
xstage11 a12 b12 entry_t entry_c select11 select11_b a11 b11 vdd vss deskew_stage
xstage10 a11 b11 entry_c entry_t select10 select10_b a10 b10 vdd vss deskew_stage
xstage9 a10 b10 entry_t entry_c select9 select9_b a9 b9 vdd vss deskew_stage
xstage8 a9 b9 entry_c entry_t select8 select8_b a8 b8 vdd vss deskew_stage
xstage7 a8 b8 entry_t entry_c select7 select7_b a7 b7 vdd vss deskew_stage
xstage6 a7 b7 entry_c entry_t select6 select6_b a6 b6 vdd vss deskew_stage
xstage5 a6 b6 entry_t entry_c select5 select5_b a5 b5 vdd vss deskew_stage
xstage4 a5 b5 entry_c entry_t select4 select4_b a4 b4 vdd vss deskew_stage
xstage3 a4 b4 entry_t entry_c select3 select3_b a3 b3 vdd vss deskew_stage
xstage2 a3 b3 entry_c entry_t select2 select2_b a2 b2 vdd vss deskew_stage
xstage1 a2 b2 entry_t entry_c select1 select1_b a1 b1 vdd vss deskew_stage
xstage0 a1 b1 entry_c entry_t select0 select0_b a0 b0 vdd vss deskew_stage

* tail stage and output stages
* A fixed coupled stage below entry 0 gives that entry the same averaging of the two entry nets
* as every other entry. Without it entry 0 took the entry nets' skew (1.4 ps on the falling edge
* at ss) straight to the output and read 0.9 ps early on the complement edge. The tail inverts,
* so each output buffer takes the other chain.
xtail a0 b0 vss vss vss vdd tail_a tail_b vdd vss deskew_stage
xoutput tail_b out vdd vss delay_buffer
xoutput_b tail_a out_b vdd vss delay_buffer
.ends
