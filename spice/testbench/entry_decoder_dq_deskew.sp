* Deskew line entry decoder testbench

* The bench copies the decoding cells of spice/dq_deskew.sp, as the line wires them, into
* dq_deskew_decoder.sp, so the decoder under test is always the line's own. decoder_sources.sp
* holds the supply and the fine and code drivers of the run.
.include dq_deskew_decoder.sp
.include decoder_sources.sp
xdecoder code0 code1 code2 code3 code4 code5 code6 fine_a fine_b vdd 0 dq_deskew_decoder
