* DQ deskew delay line

.subckt dq_deskew in out out_b code0 code1 code2 code3 code4 code5 code6 vdd vss

* split into two complementary chains
xinput in start_a start_b vdd vss delay_input

* fine stage, 3 stages in parallel so that seven fine loads span about 0.8 of a coarse step
xfine0 start_a start_b fine_a fine_b vdd vss delay_stage
xfine1 start_a start_b fine_a fine_b vdd vss delay_stage
xfine2 start_a start_b fine_a fine_b vdd vss delay_stage

* fine loads, binary weighted 1, 2 and 4, each a copy of one unit so the steps stay equal
xselect0 code0 fine_select0 fine_select0_b vdd vss tap_select
xselect1 code1 fine_select1 fine_select1_b vdd vss tap_select
xselect2 code2 fine_select2 fine_select2_b vdd vss tap_select
xload0 fine_a fine_b fine_select0 fine_select0_b vdd vss fine_load
xload1 fine_a fine_b fine_select1 fine_select1_b vdd vss fine_load
xload2 fine_a fine_b fine_select1 fine_select1_b vdd vss fine_load
xload3 fine_a fine_b fine_select2 fine_select2_b vdd vss fine_load
xload4 fine_a fine_b fine_select2 fine_select2_b vdd vss fine_load
xload5 fine_a fine_b fine_select2 fine_select2_b vdd vss fine_load
xload6 fine_a fine_b fine_select2 fine_select2_b vdd vss fine_load

* coarse chain, one tap per inverter
xstage0 fine_a fine_b a0 b0 vdd vss delay_stage
xstage1 a0 b0 a1 b1 vdd vss delay_stage
xstage2 a1 b1 a2 b2 vdd vss delay_stage
xstage3 a2 b2 a3 b3 vdd vss delay_stage
xstage4 a3 b3 a4 b4 vdd vss delay_stage
xstage5 a4 b4 a5 b5 vdd vss delay_stage
xstage6 a5 b5 a6 b6 vdd vss delay_stage
xstage7 a6 b6 a7 b7 vdd vss delay_stage
xstage8 a7 b7 a8 b8 vdd vss delay_stage
xstage9 a8 b8 a9 b9 vdd vss delay_stage
xstage10 a9 b9 a10 b10 vdd vss delay_stage
xstage11 a10 b10 a11 b11 vdd vss delay_stage
xstage12 a11 b11 a12 b12 vdd vss delay_stage
xstage13 a12 b12 a13 b13 vdd vss delay_stage
xstage14 a13 b13 a14 b14 vdd vss delay_stage
xstage15 a14 b14 a15 b15 vdd vss delay_stage
* dummy stage so the last tap carries the same load as the others
xstage16 a15 b15 a16 b16 vdd vss delay_stage

* tap buffers on both nodes of every stage, the dummy included
* Each buffer hides the tree from the chain, so every chain node carries the same load whatever the code.
xtap0 b0 tap0 vdd vss tap_buffer
xtapb0 a0 tapb0 vdd vss tap_buffer
xtap1 a1 tap1 vdd vss tap_buffer
xtapb1 b1 tapb1 vdd vss tap_buffer
xtap2 b2 tap2 vdd vss tap_buffer
xtapb2 a2 tapb2 vdd vss tap_buffer
xtap3 a3 tap3 vdd vss tap_buffer
xtapb3 b3 tapb3 vdd vss tap_buffer
xtap4 b4 tap4 vdd vss tap_buffer
xtapb4 a4 tapb4 vdd vss tap_buffer
xtap5 a5 tap5 vdd vss tap_buffer
xtapb5 b5 tapb5 vdd vss tap_buffer
xtap6 b6 tap6 vdd vss tap_buffer
xtapb6 a6 tapb6 vdd vss tap_buffer
xtap7 a7 tap7 vdd vss tap_buffer
xtapb7 b7 tapb7 vdd vss tap_buffer
xtap8 b8 tap8 vdd vss tap_buffer
xtapb8 a8 tapb8 vdd vss tap_buffer
xtap9 a9 tap9 vdd vss tap_buffer
xtapb9 b9 tapb9 vdd vss tap_buffer
xtap10 b10 tap10 vdd vss tap_buffer
xtapb10 a10 tapb10 vdd vss tap_buffer
xtap11 a11 tap11 vdd vss tap_buffer
xtapb11 b11 tapb11 vdd vss tap_buffer
xtap12 b12 tap12 vdd vss tap_buffer
xtapb12 a12 tapb12 vdd vss tap_buffer
xtap13 a13 tap13 vdd vss tap_buffer
xtapb13 b13 tapb13 vdd vss tap_buffer
xtap14 b14 tap14 vdd vss tap_buffer
xtapb14 a14 tapb14 vdd vss tap_buffer
xtap15 a15 tap15 vdd vss tap_buffer
xtapb15 b15 tapb15 vdd vss tap_buffer
xtap16 b16 spare vdd vss tap_buffer
xtapb16 a16 spare_b vdd vss tap_buffer

* tap select buffers
xselect3 code3 tap_select3 tap_select3_b vdd vss tap_select
xselect4 code4 tap_select4 tap_select4_b vdd vss tap_select
xselect5 code5 tap_select5 tap_select5_b vdd vss tap_select
xselect6 code6 tap_select6 tap_select6_b vdd vss tap_select

* true and complement tap trees, one per output, so both outputs see the same path
xmux1_0 tap0 tap1 tap_select3 tap_select3_b mux1_0 vdd vss tap_mux
xmux1_1 tap2 tap3 tap_select3 tap_select3_b mux1_1 vdd vss tap_mux
xmux1_2 tap4 tap5 tap_select3 tap_select3_b mux1_2 vdd vss tap_mux
xmux1_3 tap6 tap7 tap_select3 tap_select3_b mux1_3 vdd vss tap_mux
xmux1_4 tap8 tap9 tap_select3 tap_select3_b mux1_4 vdd vss tap_mux
xmux1_5 tap10 tap11 tap_select3 tap_select3_b mux1_5 vdd vss tap_mux
xmux1_6 tap12 tap13 tap_select3 tap_select3_b mux1_6 vdd vss tap_mux
xmux1_7 tap14 tap15 tap_select3 tap_select3_b mux1_7 vdd vss tap_mux
xmux2_0 mux1_0 mux1_1 tap_select4 tap_select4_b pass2_0 vdd vss tap_mux
xmux2_1 mux1_2 mux1_3 tap_select4 tap_select4_b pass2_1 vdd vss tap_mux
xmux2_2 mux1_4 mux1_5 tap_select4 tap_select4_b pass2_2 vdd vss tap_mux
xmux2_3 mux1_6 mux1_7 tap_select4 tap_select4_b pass2_3 vdd vss tap_mux
* rebuffer after two pass gates, as in the strobe line, so both lines share one tree delay
xbuffer2_0 pass2_0 mux2_0 vdd vss delay_buffer
xbuffer2_1 pass2_1 mux2_1 vdd vss delay_buffer
xbuffer2_2 pass2_2 mux2_2 vdd vss delay_buffer
xbuffer2_3 pass2_3 mux2_3 vdd vss delay_buffer
xmux3_0 mux2_0 mux2_1 tap_select5 tap_select5_b mux3_0 vdd vss tap_mux
xmux3_1 mux2_2 mux2_3 tap_select5 tap_select5_b mux3_1 vdd vss tap_mux
xmux4_0 mux3_0 mux3_1 tap_select6 tap_select6_b mux4_0 vdd vss tap_mux
xmuxb1_0 tapb0 tapb1 tap_select3 tap_select3_b muxb1_0 vdd vss tap_mux
xmuxb1_1 tapb2 tapb3 tap_select3 tap_select3_b muxb1_1 vdd vss tap_mux
xmuxb1_2 tapb4 tapb5 tap_select3 tap_select3_b muxb1_2 vdd vss tap_mux
xmuxb1_3 tapb6 tapb7 tap_select3 tap_select3_b muxb1_3 vdd vss tap_mux
xmuxb1_4 tapb8 tapb9 tap_select3 tap_select3_b muxb1_4 vdd vss tap_mux
xmuxb1_5 tapb10 tapb11 tap_select3 tap_select3_b muxb1_5 vdd vss tap_mux
xmuxb1_6 tapb12 tapb13 tap_select3 tap_select3_b muxb1_6 vdd vss tap_mux
xmuxb1_7 tapb14 tapb15 tap_select3 tap_select3_b muxb1_7 vdd vss tap_mux
xmuxb2_0 muxb1_0 muxb1_1 tap_select4 tap_select4_b passb2_0 vdd vss tap_mux
xmuxb2_1 muxb1_2 muxb1_3 tap_select4 tap_select4_b passb2_1 vdd vss tap_mux
xmuxb2_2 muxb1_4 muxb1_5 tap_select4 tap_select4_b passb2_2 vdd vss tap_mux
xmuxb2_3 muxb1_6 muxb1_7 tap_select4 tap_select4_b passb2_3 vdd vss tap_mux
* rebuffer after two pass gates, as in the strobe line, so both lines share one tree delay
xbufferb2_0 passb2_0 muxb2_0 vdd vss delay_buffer
xbufferb2_1 passb2_1 muxb2_1 vdd vss delay_buffer
xbufferb2_2 passb2_2 muxb2_2 vdd vss delay_buffer
xbufferb2_3 passb2_3 muxb2_3 vdd vss delay_buffer
xmuxb3_0 muxb2_0 muxb2_1 tap_select5 tap_select5_b muxb3_0 vdd vss tap_mux
xmuxb3_1 muxb2_2 muxb2_3 tap_select5 tap_select5_b muxb3_1 vdd vss tap_mux
xmuxb4_0 muxb3_0 muxb3_1 tap_select6 tap_select6_b muxb4_0 vdd vss tap_mux

* output buffers
xoutput mux4_0 out vdd vss delay_buffer
xoutput_b muxb4_0 out_b vdd vss delay_buffer
.ends
