* dq_deskew entry decoder testbench
* dq_deskew_decoder holds the decoding cells of spice/dq_deskew.sp as the line wires them, and the bench
* takes it from the line's netlist into dq_deskew_decoder.sp, so the decoder under test is always
* the line's own. decoder_sources.sp is written for each run with the supply and the drivers of
* the fine nodes and the code bits.

.include dq_deskew_decoder.sp
.include decoder_sources.sp
xdecoder code0 code1 code2 code3 code4 code5 code6 fine_a fine_b vdd 0 dq_deskew_decoder
