# Design failures

Each failure met while building the slice, with its cause and fix.

## Channel

**Skin and dielectric fit off by 10 to 20 %.** The first fit fixed the corner frequencies of the three skin branches and the three dielectric branches and fitted only the element values, so the series resistance missed sqrt(f) and the shunt conductance missed f by 10 to 20 %. Fitting the corners too brought both within 3 % from 0.3 to 16 GHz.

**Line impedance 46 to 59 ohm between 0.5 and 2 GHz.** The first sizing set 40 ohm at infinite frequency and put most of the loss in the skin branches, whose inductance then raised the impedance at low frequency. The impedance and the 2.5 ps section delay are now set at 4 GHz and the loss is split about 55/45 between skin and dielectric, so the two dispersions largely cancel (44 to 41 ohm from 1 to 16 GHz).

**Lossless known-answer pulse 2.5 % high.** A coarse lumped LC ladder rings near its cut-off at the ramp corners. The known-answer test uses 100 sections of 0.5 ps and a 1.5 % tolerance, which still catches a factor of 2.

## Termination and receivers

**Termination near 200 ohm.** A 40-fin NMOS switch was far too weak, because the ASAP7 NMOS is about 5.6 kohm a fin in triode, and the pad swung about 0.42 V, so the first duty-cycle tuning was done against the wrong swing. The switch has 512 fins (four instances of 128), which gives 40.4 ohm at 0.1 V and 41.5 ohm at 0.4 V at tt, and the receivers were tuned again.

**Second stage short of the rails.** With plain diode loads the receiver's stage node reached only 0.45 V at ss, and the duty-cycle error was 15.7 ps. Cross-coupled loads at 0.69 of the diode and a skewed output inverter (2-fin PMOS, 4-fin NMOS) bring it to 1.7 ps or less at every corner.

**Duty-cycle error from the single-ended input.** The DQ common mode moves with the input, which adds about 4 ps at ss (the same stage driven differentially gave 2 ps against 6 ps). The output inverter's skew compensates it.

**Offset of 16.5 mV sigma.** The first loads and mirrors were 2-fin arrays. One-fin loads, 16-instance mirrors and the 0.69 cross ratio bring it to 7.8 mV at tt and 8.9 mV at ss, still above the 5 mV that the timing budget assumes (see the datasheet).

**Singular matrix on the first Newton solve.** The receiver decks hit a singular matrix at tt before gmin stepping converged. Every receiver deck sets `.option noopiter`, and the bench still fails a run on any "singular" in its log.

## Sampler, strobe driver and deserializer

**Operating point fails at ff.** With many latches in one deck, the ff operating point failed with "timestep too small". The decks start from a supply ramp with `uic`, and so does the lane.

**Strobe edges too slow.** The strobe driver gave a 30 ps rise at ss with 20-fin outputs, and the load doubled when the sampler tail went to 8 fins. Outputs of 42/36 fins and a middle stage of 15/12 give 18.5 ps (20 to 80 %) at ss.

**Strobe skew over 2 ps.** The 32/24-fin output PMOS was too strong and the pass-gate path early, giving 2.0 to 2.25 ps at tt. Rebalancing the first stage, the pass gate and the output stage gives 0.4, 1.0 and 0.1 ps at tt, ss and ff.

**Sampler hold of 21 to 25 ps.** With rvt devices the winning node discharges through the input transistor, so a late data change cuts its path, and upsizing barely helped. Low-threshold tail, input pair and cross-coupled NMOS give 15.5 ps at tt, and the replica follows.

**word_setup of 8.8 ps.** A 5-inverter word_clock delay left too little time between word and word_clock. Eleven stages give 44.8 ps at tt and 69.8 ps at ss.

## DQS gate

**Operating point of NaN.** With the whole gate in one deck every node came out NaN and gmin and source stepping failed once more than about four first-level mux cells were present. Raising vntol from 1e-6 to 1e-5 fixed the gate decks. The lane skips the operating point (supply ramp and `uic`).

**False fails from start-up.** Starting every node at 0 V made the tap chain assert the enable for a few hundred ps at high taps, which opened the gate into the testbench's glitch train, so taps 12 to 15 failed at tt when they should not have. The gate decks start from the idle state with `.ic` lines.

**Half step of 119 ps.** With a two-fin inverter making ck_fall, the falling-edge flip-flop's clock-to-q was about 5 ps shorter than the rising one's. A one-fin inverter gives 124 to 125 ps at every corner.

## Delay lines

**Chains drift apart.** Two inverter chains that nothing ties together drift as the square root of the stage count. A taps-only copy of the strobe line without cross-coupling, at ss over 8 seeds, reversed (tap-to-tap steps from -8.91 to 23.49 ps) with 16.83 ps of skew between the chains at tap 39. With a cross-coupling inverter pair at every stage the steps stay between 10.74 and 14.74 ps and the skew at tap 39 is 1.82 ps or less (`build/delay_line_work/coupling`, a scratch run).

**Coarse step alternating 8.5 and 11.5 ps.** Every first-level tree mux has one pass gate on, which hangs the next tree node on its tap, so code bit 3 decided whether the even or the odd taps carried the extra load (6 reversals at nominal in dq_deskew at tt). Every chain node now drives its own tap buffer (including the dummy stage and, in dqs_delay, the complement node), and the nominal coarse steps are uniform to about 0.1 ps.

**Composed delays alternating by 3 ps.** Composing the delay of a code from the tap buffer outputs alternated by about 3 ps, because code bit 3 decides which buffers the tree loads. The bench times the chain node ahead of the buffer.

**Six pass-gate levels never reached full swing.** From a 1-fin buffer the node before the output buffer peaked at 0.37 V and the output never switched. The tree is rebuffered after every two pass-gate levels.

**Saturation mux on tap 39.** Hanging the mux that saturates tap codes 40 to 63 on tap 39's buffer added about 10 ps to tap 39. Codes 40 to 63 select the dummy stage's tap instead.

**Gmin stepping on the cross-coupled chain.** The operating point of the bistable chain failed with a singular matrix at seed 1. The delay-line decks start from `.ic` levels with `uic`.

**Tap switched on the wrong pulse.** In the seeded carry runs, a tap switch timed from guessed delays landed on the second pulse and lost an output edge. The switch is timed from the nominal table of the same run, and glitches shorter than half a pulse are dropped.

**Header seed overriding the bench seed.** ngspice keeps the first `.option seed` it reads, so the header's seed would have made every seeded run alike. The bench copies the header without its seed line.

**Open: tree branch mismatch reverses carries.** Adjacent taps that split high in the tree have node-to-output delays up to about 6 ps apart at ss (tree_spread_ps 13.5 in dqs_delay), which is more than the 2 to 3 ps carry step, so seeded carries reverse (dqs_delay: 3, 4 and 1 reversals at tt, ss and ff) and the step reaches 6.33 ps at ss. Without the two tree paths the chain and fine stage alone give no reversal and a carry of 0.56 ps or more at every corner. The tree is about 90 ps of 1-fin gates, so sizing alone will not close it. The fix under study selects the tap by its entry point into one chain, so that a carry crosses one stage and one entry gate instead of two tree paths.

## Lane

**No operating point for the whole lane.** The first lane deck spent three minutes in gmin and source stepping and failed, because the cross-coupled delay chains and the latches have no unique operating point. The lane starts from a 100 ps supply ramp with `uic`.

**Gate closed before the last strobe cycle.** With the gate opened at (cycle 2, half 0, tap 0) it opened 25 ps before the preamble and closed 35 ps before the last rising strobe edge at the gate, so the last word of the read never arrived (8 errors in 32 bits, one word missing). The passing openings lie inside the preamble, and the setting half a ck cycle before the last passing one opens 100 ps into it and closes after the last rising edge.

**Lane reads of an hour at ff.** With Gear integration two of the four ff reads of the lane were still running after 54 CPU minutes, while the other two took about 13. The same ff read took 550 CPU seconds with the trapezoidal rule and 574 with Gear at reltol 2e-3, and both gave the same eye within 0.1 ps and no errors. The lane integrates with the trapezoidal rule.

**Power-up word taken as the first word.** At ss the deserializer raised word_first on a word during power-up, before the read, and the checker aligned the read to it (13 errors in 32 bits, every data word right). The checker leaves out word_clock edges before the first bit leaves the DRAM.

**First strobe edge 80 ps late at ss.** The receiver bias settles in nanoseconds through its filter capacitor from the supply ramp, so the first strobe edges of the read came through a starved receiver (80 ps late at ss, 38 ps at tt) and the first bit was lost. The bias node, vref and the supplies start at their operating points; the bias point comes from a short operating-point run of receiver_bias in the same bench.

**Two-ps time step.** A 1 ps maximum step cost 800 CPU seconds for 32 bits at tt. With 2 ps the eye width moved by 0.3 ps and the strobe position by 0.7 ps, and with 3 ps by 1.4 ps, so the lane uses 2 ps.
