* Strobe delay line

.subckt dqs_delay in out code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd vss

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
xstage16 a15 b15 a16 b16 vdd vss delay_stage
xstage17 a16 b16 a17 b17 vdd vss delay_stage
xstage18 a17 b17 a18 b18 vdd vss delay_stage
xstage19 a18 b18 a19 b19 vdd vss delay_stage
xstage20 a19 b19 a20 b20 vdd vss delay_stage
xstage21 a20 b20 a21 b21 vdd vss delay_stage
xstage22 a21 b21 a22 b22 vdd vss delay_stage
xstage23 a22 b22 a23 b23 vdd vss delay_stage
xstage24 a23 b23 a24 b24 vdd vss delay_stage
xstage25 a24 b24 a25 b25 vdd vss delay_stage
xstage26 a25 b25 a26 b26 vdd vss delay_stage
xstage27 a26 b26 a27 b27 vdd vss delay_stage
xstage28 a27 b27 a28 b28 vdd vss delay_stage
xstage29 a28 b28 a29 b29 vdd vss delay_stage
xstage30 a29 b29 a30 b30 vdd vss delay_stage
xstage31 a30 b30 a31 b31 vdd vss delay_stage
xstage32 a31 b31 a32 b32 vdd vss delay_stage
xstage33 a32 b32 a33 b33 vdd vss delay_stage
xstage34 a33 b33 a34 b34 vdd vss delay_stage
xstage35 a34 b34 a35 b35 vdd vss delay_stage
xstage36 a35 b35 a36 b36 vdd vss delay_stage
xstage37 a36 b36 a37 b37 vdd vss delay_stage
xstage38 a37 b37 a38 b38 vdd vss delay_stage
xstage39 a38 b38 a39 b39 vdd vss delay_stage
* dummy stage so the last tap carries the same load as the others
xstage40 a39 b39 a40 b40 vdd vss delay_stage

* tap buffers on both nodes of every stage, the dummy included
* Each buffer hides the tree from the chain, so every chain node carries the same load whatever the code.
* The complement buffers drive nothing. They keep both chains loaded as in dq_deskew, so both lines
* share one coarse step and the fine span ratio stays near 0.8.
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
xtap16 b16 tap16 vdd vss tap_buffer
xtapb16 a16 tapb16 vdd vss tap_buffer
xtap17 a17 tap17 vdd vss tap_buffer
xtapb17 b17 tapb17 vdd vss tap_buffer
xtap18 b18 tap18 vdd vss tap_buffer
xtapb18 a18 tapb18 vdd vss tap_buffer
xtap19 a19 tap19 vdd vss tap_buffer
xtapb19 b19 tapb19 vdd vss tap_buffer
xtap20 b20 tap20 vdd vss tap_buffer
xtapb20 a20 tapb20 vdd vss tap_buffer
xtap21 a21 tap21 vdd vss tap_buffer
xtapb21 b21 tapb21 vdd vss tap_buffer
xtap22 b22 tap22 vdd vss tap_buffer
xtapb22 a22 tapb22 vdd vss tap_buffer
xtap23 a23 tap23 vdd vss tap_buffer
xtapb23 b23 tapb23 vdd vss tap_buffer
xtap24 b24 tap24 vdd vss tap_buffer
xtapb24 a24 tapb24 vdd vss tap_buffer
xtap25 a25 tap25 vdd vss tap_buffer
xtapb25 b25 tapb25 vdd vss tap_buffer
xtap26 b26 tap26 vdd vss tap_buffer
xtapb26 a26 tapb26 vdd vss tap_buffer
xtap27 a27 tap27 vdd vss tap_buffer
xtapb27 b27 tapb27 vdd vss tap_buffer
xtap28 b28 tap28 vdd vss tap_buffer
xtapb28 a28 tapb28 vdd vss tap_buffer
xtap29 a29 tap29 vdd vss tap_buffer
xtapb29 b29 tapb29 vdd vss tap_buffer
xtap30 b30 tap30 vdd vss tap_buffer
xtapb30 a30 tapb30 vdd vss tap_buffer
xtap31 a31 tap31 vdd vss tap_buffer
xtapb31 b31 tapb31 vdd vss tap_buffer
xtap32 b32 tap32 vdd vss tap_buffer
xtapb32 a32 tapb32 vdd vss tap_buffer
xtap33 a33 tap33 vdd vss tap_buffer
xtapb33 b33 tapb33 vdd vss tap_buffer
xtap34 b34 tap34 vdd vss tap_buffer
xtapb34 a34 tapb34 vdd vss tap_buffer
xtap35 a35 tap35 vdd vss tap_buffer
xtapb35 b35 tapb35 vdd vss tap_buffer
xtap36 b36 tap36 vdd vss tap_buffer
xtapb36 a36 tapb36 vdd vss tap_buffer
xtap37 a37 tap37 vdd vss tap_buffer
xtapb37 b37 tapb37 vdd vss tap_buffer
xtap38 b38 tap38 vdd vss tap_buffer
xtapb38 a38 tapb38 vdd vss tap_buffer
xtap39 a39 tap39 vdd vss tap_buffer
xtapb39 b39 tapb39 vdd vss tap_buffer
xtap40 b40 tap40 vdd vss tap_buffer
xtapb40 a40 tapb40 vdd vss tap_buffer

* tap select buffers
xselect3 code3 tap_select3 tap_select3_b vdd vss tap_select
xselect4 code4 tap_select4 tap_select4_b vdd vss tap_select
xselect5 code5 tap_select5 tap_select5_b vdd vss tap_select
xselect6 code6 tap_select6 tap_select6_b vdd vss tap_select
xselect7 code7 tap_select7 tap_select7_b vdd vss tap_select
xselect8 code8 tap_select8 tap_select8_b vdd vss tap_select

* balanced tap tree
xmux1_0 tap0 tap1 tap_select3 tap_select3_b mux1_0 vdd vss tap_mux
xmux1_1 tap2 tap3 tap_select3 tap_select3_b mux1_1 vdd vss tap_mux
xmux1_2 tap4 tap5 tap_select3 tap_select3_b mux1_2 vdd vss tap_mux
xmux1_3 tap6 tap7 tap_select3 tap_select3_b mux1_3 vdd vss tap_mux
xmux1_4 tap8 tap9 tap_select3 tap_select3_b mux1_4 vdd vss tap_mux
xmux1_5 tap10 tap11 tap_select3 tap_select3_b mux1_5 vdd vss tap_mux
xmux1_6 tap12 tap13 tap_select3 tap_select3_b mux1_6 vdd vss tap_mux
xmux1_7 tap14 tap15 tap_select3 tap_select3_b mux1_7 vdd vss tap_mux
xmux1_8 tap16 tap17 tap_select3 tap_select3_b mux1_8 vdd vss tap_mux
xmux1_9 tap18 tap19 tap_select3 tap_select3_b mux1_9 vdd vss tap_mux
xmux1_10 tap20 tap21 tap_select3 tap_select3_b mux1_10 vdd vss tap_mux
xmux1_11 tap22 tap23 tap_select3 tap_select3_b mux1_11 vdd vss tap_mux
xmux1_12 tap24 tap25 tap_select3 tap_select3_b mux1_12 vdd vss tap_mux
xmux1_13 tap26 tap27 tap_select3 tap_select3_b mux1_13 vdd vss tap_mux
xmux1_14 tap28 tap29 tap_select3 tap_select3_b mux1_14 vdd vss tap_mux
xmux1_15 tap30 tap31 tap_select3 tap_select3_b mux1_15 vdd vss tap_mux
xmux1_16 tap32 tap33 tap_select3 tap_select3_b mux1_16 vdd vss tap_mux
xmux1_17 tap34 tap35 tap_select3 tap_select3_b mux1_17 vdd vss tap_mux
xmux1_18 tap36 tap37 tap_select3 tap_select3_b mux1_18 vdd vss tap_mux
xmux1_19 tap38 tap39 tap_select3 tap_select3_b mux1_19 vdd vss tap_mux
* Tap codes 40 to 63 select the dummy stage's tap, one step past tap 39, so the delay never falls
* as the tap code rises and tap 39's buffer carries no extra load.
xmux1_20 tap40 tap40 tap_select3 tap_select3_b mux1_20 vdd vss tap_mux
xmux2_0 mux1_0 mux1_1 tap_select4 tap_select4_b pass2_0 vdd vss tap_mux
xmux2_1 mux1_2 mux1_3 tap_select4 tap_select4_b pass2_1 vdd vss tap_mux
xmux2_2 mux1_4 mux1_5 tap_select4 tap_select4_b pass2_2 vdd vss tap_mux
xmux2_3 mux1_6 mux1_7 tap_select4 tap_select4_b pass2_3 vdd vss tap_mux
xmux2_4 mux1_8 mux1_9 tap_select4 tap_select4_b pass2_4 vdd vss tap_mux
xmux2_5 mux1_10 mux1_11 tap_select4 tap_select4_b pass2_5 vdd vss tap_mux
xmux2_6 mux1_12 mux1_13 tap_select4 tap_select4_b pass2_6 vdd vss tap_mux
xmux2_7 mux1_14 mux1_15 tap_select4 tap_select4_b pass2_7 vdd vss tap_mux
xmux2_8 mux1_16 mux1_17 tap_select4 tap_select4_b pass2_8 vdd vss tap_mux
xmux2_9 mux1_18 mux1_19 tap_select4 tap_select4_b pass2_9 vdd vss tap_mux
xmux2_10 mux1_20 mux1_20 tap_select4 tap_select4_b pass2_10 vdd vss tap_mux
* rebuffer after every two pass gates, because six in a row from a one-fin buffer never reach full swing
xbuffer2_0 pass2_0 mux2_0 vdd vss delay_buffer
xbuffer2_1 pass2_1 mux2_1 vdd vss delay_buffer
xbuffer2_2 pass2_2 mux2_2 vdd vss delay_buffer
xbuffer2_3 pass2_3 mux2_3 vdd vss delay_buffer
xbuffer2_4 pass2_4 mux2_4 vdd vss delay_buffer
xbuffer2_5 pass2_5 mux2_5 vdd vss delay_buffer
xbuffer2_6 pass2_6 mux2_6 vdd vss delay_buffer
xbuffer2_7 pass2_7 mux2_7 vdd vss delay_buffer
xbuffer2_8 pass2_8 mux2_8 vdd vss delay_buffer
xbuffer2_9 pass2_9 mux2_9 vdd vss delay_buffer
xbuffer2_10 pass2_10 mux2_10 vdd vss delay_buffer
xmux3_0 mux2_0 mux2_1 tap_select5 tap_select5_b mux3_0 vdd vss tap_mux
xmux3_1 mux2_2 mux2_3 tap_select5 tap_select5_b mux3_1 vdd vss tap_mux
xmux3_2 mux2_4 mux2_5 tap_select5 tap_select5_b mux3_2 vdd vss tap_mux
xmux3_3 mux2_6 mux2_7 tap_select5 tap_select5_b mux3_3 vdd vss tap_mux
xmux3_4 mux2_8 mux2_9 tap_select5 tap_select5_b mux3_4 vdd vss tap_mux
xmux3_5 mux2_10 mux2_10 tap_select5 tap_select5_b mux3_5 vdd vss tap_mux
xmux4_0 mux3_0 mux3_1 tap_select6 tap_select6_b pass4_0 vdd vss tap_mux
xmux4_1 mux3_2 mux3_3 tap_select6 tap_select6_b pass4_1 vdd vss tap_mux
xmux4_2 mux3_4 mux3_5 tap_select6 tap_select6_b pass4_2 vdd vss tap_mux
xmux4_3 mux3_5 mux3_5 tap_select6 tap_select6_b pass4_3 vdd vss tap_mux
xbuffer4_0 pass4_0 mux4_0 vdd vss delay_buffer
xbuffer4_1 pass4_1 mux4_1 vdd vss delay_buffer
xbuffer4_2 pass4_2 mux4_2 vdd vss delay_buffer
xbuffer4_3 pass4_3 mux4_3 vdd vss delay_buffer
xmux5_0 mux4_0 mux4_1 tap_select7 tap_select7_b mux5_0 vdd vss tap_mux
xmux5_1 mux4_2 mux4_3 tap_select7 tap_select7_b mux5_1 vdd vss tap_mux
xmux6_0 mux5_0 mux5_1 tap_select8 tap_select8_b mux6_0 vdd vss tap_mux

* output buffer
xoutput mux6_0 out vdd vss delay_buffer
.ends
