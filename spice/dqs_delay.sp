* Strobe delay line

.subckt dqs_delay in out out_b code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd vss

* saturate codes above entry 39
xlimit code0 code1 code2 code3 code4 code5 code6 code7 code8 limit0 limit1 limit2 limit3 limit4 limit5 limit6 limit7 vdd vss code_limit

* fine selects
xfine_select0 limit0 fine_select0 fine_select0_b vdd vss fine_select
xfine_select1 limit1 fine_select1 fine_select1_b vdd vss fine_select
xfine_select2 limit2 fine_select2 fine_select2_b vdd vss fine_select

* entry decoder
xlow limit3 limit4 limit5 low0_b low1_b low2_b low3_b low4_b low5_b low6_b low7_b vdd vss entry_predecode
xhigh limit6 limit7 code8 high0_b high1_b high2_b high3_b high4_b high5_b high6_b high7_b vdd vss entry_predecode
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
xselect16 high2_b low0_b select16 select16_b vdd vss entry_select
xselect17 high2_b low1_b select17 select17_b vdd vss entry_select
xselect18 high2_b low2_b select18 select18_b vdd vss entry_select
xselect19 high2_b low3_b select19 select19_b vdd vss entry_select
xselect20 high2_b low4_b select20 select20_b vdd vss entry_select
xselect21 high2_b low5_b select21 select21_b vdd vss entry_select
xselect22 high2_b low6_b select22 select22_b vdd vss entry_select
xselect23 high2_b low7_b select23 select23_b vdd vss entry_select
xselect24 high3_b low0_b select24 select24_b vdd vss entry_select
xselect25 high3_b low1_b select25 select25_b vdd vss entry_select
xselect26 high3_b low2_b select26 select26_b vdd vss entry_select
xselect27 high3_b low3_b select27 select27_b vdd vss entry_select
xselect28 high3_b low4_b select28 select28_b vdd vss entry_select
xselect29 high3_b low5_b select29 select29_b vdd vss entry_select
xselect30 high3_b low6_b select30 select30_b vdd vss entry_select
xselect31 high3_b low7_b select31 select31_b vdd vss entry_select
xselect32 high4_b low0_b select32 select32_b vdd vss entry_select
xselect33 high4_b low1_b select33 select33_b vdd vss entry_select
xselect34 high4_b low2_b select34 select34_b vdd vss entry_select
xselect35 high4_b low3_b select35 select35_b vdd vss entry_select
xselect36 high4_b low4_b select36 select36_b vdd vss entry_select
xselect37 high4_b low5_b select37 select37_b vdd vss entry_select
xselect38 high4_b low6_b select38 select38_b vdd vss entry_select
xselect39 high4_b low7_b select39 select39_b vdd vss entry_select

* split into two complementary chains
xinput in start_a start_b vdd vss delay_input

* fine stage against seven unit loads
* Three stages drive both fine nodes and a fourth drives fine_a, with its other output on spare_b,
* a driven node that only loads the cross pair. The trim on fine_b sets both edges' fine spans
* near 0.84 of a coarse step, its pull-up the true edge's and its pull-down the complement's.
xfine0 start_a start_b vss vss vss vdd fine_a fine_b vdd vss delay_stage
xfine1 start_a start_b vss vss vss vdd fine_a fine_b vdd vss delay_stage
xfine2 start_a start_b vss vss vss vdd fine_a fine_b vdd vss delay_stage
xfine3 start_a start_b vss vss vss vdd fine_a spare_b vdd vss delay_stage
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
xstage39 vss vdd entry_t entry_c select39 select39_b a39 b39 vdd vss delay_stage
xstage38 a39 b39 entry_c entry_t select38 select38_b a38 b38 vdd vss delay_stage
xstage37 a38 b38 entry_t entry_c select37 select37_b a37 b37 vdd vss delay_stage
xstage36 a37 b37 entry_c entry_t select36 select36_b a36 b36 vdd vss delay_stage
xstage35 a36 b36 entry_t entry_c select35 select35_b a35 b35 vdd vss delay_stage
xstage34 a35 b35 entry_c entry_t select34 select34_b a34 b34 vdd vss delay_stage
xstage33 a34 b34 entry_t entry_c select33 select33_b a33 b33 vdd vss delay_stage
xstage32 a33 b33 entry_c entry_t select32 select32_b a32 b32 vdd vss delay_stage
xstage31 a32 b32 entry_t entry_c select31 select31_b a31 b31 vdd vss delay_stage
xstage30 a31 b31 entry_c entry_t select30 select30_b a30 b30 vdd vss delay_stage
xstage29 a30 b30 entry_t entry_c select29 select29_b a29 b29 vdd vss delay_stage
xstage28 a29 b29 entry_c entry_t select28 select28_b a28 b28 vdd vss delay_stage
xstage27 a28 b28 entry_t entry_c select27 select27_b a27 b27 vdd vss delay_stage
xstage26 a27 b27 entry_c entry_t select26 select26_b a26 b26 vdd vss delay_stage
xstage25 a26 b26 entry_t entry_c select25 select25_b a25 b25 vdd vss delay_stage
xstage24 a25 b25 entry_c entry_t select24 select24_b a24 b24 vdd vss delay_stage
xstage23 a24 b24 entry_t entry_c select23 select23_b a23 b23 vdd vss delay_stage
xstage22 a23 b23 entry_c entry_t select22 select22_b a22 b22 vdd vss delay_stage
xstage21 a22 b22 entry_t entry_c select21 select21_b a21 b21 vdd vss delay_stage
xstage20 a21 b21 entry_c entry_t select20 select20_b a20 b20 vdd vss delay_stage
xstage19 a20 b20 entry_t entry_c select19 select19_b a19 b19 vdd vss delay_stage
xstage18 a19 b19 entry_c entry_t select18 select18_b a18 b18 vdd vss delay_stage
xstage17 a18 b18 entry_t entry_c select17 select17_b a17 b17 vdd vss delay_stage
xstage16 a17 b17 entry_c entry_t select16 select16_b a16 b16 vdd vss delay_stage
xstage15 a16 b16 entry_t entry_c select15 select15_b a15 b15 vdd vss delay_stage
xstage14 a15 b15 entry_c entry_t select14 select14_b a14 b14 vdd vss delay_stage
xstage13 a14 b14 entry_t entry_c select13 select13_b a13 b13 vdd vss delay_stage
xstage12 a13 b13 entry_c entry_t select12 select12_b a12 b12 vdd vss delay_stage
xstage11 a12 b12 entry_t entry_c select11 select11_b a11 b11 vdd vss delay_stage
xstage10 a11 b11 entry_c entry_t select10 select10_b a10 b10 vdd vss delay_stage
xstage9 a10 b10 entry_t entry_c select9 select9_b a9 b9 vdd vss delay_stage
xstage8 a9 b9 entry_c entry_t select8 select8_b a8 b8 vdd vss delay_stage
xstage7 a8 b8 entry_t entry_c select7 select7_b a7 b7 vdd vss delay_stage
xstage6 a7 b7 entry_c entry_t select6 select6_b a6 b6 vdd vss delay_stage
xstage5 a6 b6 entry_t entry_c select5 select5_b a5 b5 vdd vss delay_stage
xstage4 a5 b5 entry_c entry_t select4 select4_b a4 b4 vdd vss delay_stage
xstage3 a4 b4 entry_t entry_c select3 select3_b a3 b3 vdd vss delay_stage
xstage2 a3 b3 entry_c entry_t select2 select2_b a2 b2 vdd vss delay_stage
xstage1 a2 b2 entry_t entry_c select1 select1_b a1 b1 vdd vss delay_stage
xstage0 a1 b1 entry_c entry_t select0 select0_b a0 b0 vdd vss delay_stage

* tail stage and output stages
* A fixed coupled stage below entry 0 gives that entry the same averaging of the two entry nets
* as every other entry. Without it entry 0 took the entry nets' skew (1.4 ps on the falling edge
* at ss) straight to the output and read 0.9 ps early on the complement edge. The tail inverts,
* so each output buffer takes the other chain.
xtail a0 b0 vss vss vss vdd tail_a tail_b vdd vss delay_stage
xoutput tail_b out vdd vss delay_buffer
xoutput_b tail_a out_b vdd vss delay_buffer
.ends
