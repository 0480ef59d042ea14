* Deserializer, two 4 Gb/s sampler streams to an 8-bit word
.subckt deserializer q_rise q_fall strobe strobe_b gate_open
+ word0 word1 word2 word3 word4 word5 word6 word7 word_first word_clock vdd vss

* sampler replica clocks
* The shift and word flip-flops are clocked a sampler clock-to-q plus a setup after each strobe edge,
* so each one takes the bit that its own edge has just sampled.
Xreplica_rise strobe sample_rise vdd vss deserializer_replica
Xreplica_fall strobe_b sample_fall vdd vss deserializer_replica

* clear pulse on gate_open rising
* The divider is never held in reset, because the delayed strobe's last edges arrive after the gate closes.
Xpulse gate_open clear vdd vss deserializer_pulse

* even bits, shifted on sample_rise
Xrise0 q_rise sample_rise vss rise0 vdd vss flip_flop
Xrise1 rise0 sample_rise vss rise1 vdd vss flip_flop
Xrise2 rise1 sample_rise vss rise2 vdd vss flip_flop
Xrise3 rise2 sample_rise vss rise3 vdd vss flip_flop

* odd bits, shifted on sample_rise half a period after sampling
Xfall0 q_fall sample_rise vss fall0 vdd vss flip_flop
Xfall1 fall0 sample_rise vss fall1 vdd vss flip_flop
Xfall2 fall1 sample_rise vss fall2 vdd vss flip_flop

* divide sample_fall by four
Xcount_a count_b_inv sample_fall clear count_a vdd vss flip_flop
Xcount_b count_a sample_fall clear count_b vdd vss flip_flop
Xinvert_a count_a count_a_inv vdd vss deserializer_inverter
Xinvert_b count_b count_b_inv vdd vss deserializer_inverter
Xdecode count_b count_a_inv third_edge vdd vss deserializer_and

* load enable, retimed while sample_fall is low
* Retiming on sample_rise keeps the gated clock free of glitches.
Xenable third_edge sample_rise clear load_enable vdd vss flip_flop
Xgate sample_fall load_enable load vdd vss deserializer_and

* word register, loaded by the strobe_b edge that samples bit 7
Xword0 rise3 load vss word0 vdd vss flip_flop
Xword1 fall2 load vss word1 vdd vss flip_flop
Xword2 rise2 load vss word2 vdd vss flip_flop
Xword3 fall1 load vss word3 vdd vss flip_flop
Xword4 rise1 load vss word4 vdd vss flip_flop
Xword5 fall0 load vss word5 vdd vss flip_flop
Xword6 rise0 load vss word6 vdd vss flip_flop
Xword7 q_fall load vss word7 vdd vss flip_flop

* first word of each 16-bit burst
Xpair pair_inv load clear pair vdd vss flip_flop
Xinvert_pair pair pair_inv vdd vss deserializer_inverter
Xfirst pair_inv load vss word_first vdd vss flip_flop

* word clock after the word flip-flops' clock to q
Xdelay load word_clock vdd vss deserializer_delay
.ends
