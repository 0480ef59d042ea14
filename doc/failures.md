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

**Offset floor of the input pair.** At 16 instances a side the pair alone is 15 mV / 4 x sqrt 2 = 5.3 mV sigma, so tripling the loads and mirrors alone could not reach 5 mV. The pair, loads and mirrors are all at m = 96 (cross-coupled loads 66), which gives 2.95, 3.28 and 2.88 mV sigma at tt, ss and ff over 8 seeds (`tclsh benches/receiver.tcl CORNER`). m = 64 gave 4.68 mV at ss, too close to the limit.

**Receiver energy 0.37 pJ/bit.** Tripling the tail current with the loads overran the energy budget. The tail is m = 26 (52 times the bias diode), 0.191 pJ/bit at tt.

**Receiver energy counted twice.** The receiver bench measures the input capacitance on a second DQ receiver, which drew its current from the same supply source as the receiver under test, so energy_pj_bit counted two receivers: 0.193 pJ/bit at tt, against about 0.15 pJ/bit for the whole DQ path and an eighth of the strobe path in the lane. The second receiver has a supply of its own, and the bench gives 0.090 pJ/bit at tt (`tclsh benches/receiver.tcl tt`). The tail current was sized against the doubled figure (see Receiver energy 0.37 pJ/bit above), and the lane's energy row, which reads the slice's own supplies, was never affected.

**DQ receiver slowed by the new match delay.** The rebuilt match delay's input stage has 40 fins on its input, which took the receiver to 33.1 ps and a duty-cycle error of 4.87 ps at ss with its 2P/4N output inverter. A 4P/8N inverter gives 27.4 ps and 0.23 ps.

**DQS receiver output inverter.** The high-time change at ss was -3.5 ps with 2P/4N, +2.36 with 4P/3N and -0.33 with 3P/4N, which is kept.

**Singular matrix in the receiver operating points.** Some seeds report a singular matrix during gmin or source stepping (pad, internal drain and thermal nodes). noopiter, rshunt, KLU and gminsteps each fixed some seeds and broke others. The receiver decks run through receiver_runs::simulate, which accepts the message only inside or just ahead of the operating-point steps and requires every analysis to finish with data rows.

**Supply-difference deck stopped at ff_passive_high.** The first crossed-corner run of the receiver bench stopped in the operating point of one supply-difference case ("timestep too small" on the enable node), and the case failed alone as well. The supply-difference decks skip the operating-point iteration (`.option noopiter`) and start from their initial conditions. KLU fixed that case but broke two others. At ss the figures agree with the old decks to six digits.

**Rise and fall through the DQ path 22.5 ps apart.** One receiver output split into two chains by one inverter on one side and two on the other delayed rising data by 22.5 ps more than falling data at ss (15.3 ps at tt, 11.8 ps at ff) from the pad to the sampler inputs (`tclsh benches/data_path.tcl CORNER` on the earlier cells). The receiver now has a mirrored copy of its second stage with its own output inverter, and the two outputs run differentially through the match delay and the deskew line, each entering its chain through one inverter of a matched pair (delay_input_pair). Each stage's own rise-fall asymmetry then cancels at the d and d_b crossing: 0.69, 2.13 and 2.03 ps at ss, tt and ff. A 1:1 copy of the second stage took the receiver to 0.258 pJ/bit at tt, so both second stages mirror at 1:2 (0.193 pJ/bit, offset 3.6 mV sigma at ss). Removing the splitter's extra inversion shortened the path by 10.8 ps at ff, and two more match stages overshot by 10.3 ps, so the match delay has 11 stages with its outputs taken crossed.

**Data path's rise-fall difference over seeds.** The data-path bench ran without mismatch until now, so the 4 ps budget was checked on nominal paths only (0.85 to 3.40 ps over tt, ss, ff and the six crossings). With seeds 1 to 4 the worst is 5.98 to 6.66 ps at the locked corners and 6.01 to 7.84 ps at the crossings, 7.84 ps at ss_cold (`tclsh benches/data_path.tcl CORNER --seeds=0,1,2,3,4` on 24d8d08, doc/data_path_crossings.md). Scratch reruns of ss_cold with the draws of all but one group zeroed put most of the mismatch part in the DQ receiver's input offset (+1.56 and +3.33 ps at seeds 2 and 3 from its input pair, tail and loads) and in the match delay and deskew stages (+1.48 and -1.17 ps). The m = 1 output inverters and the m = 4 input pair carry 0.5 ps or less each. Two trims with the same fins in more copies were tried and not kept: delay_input_pair at m = 8 (seed 2 from 7.84 to 7.72 ps) and the receiver's output inverters at m = 4 (7.70 ps). Halving every receiver draw leaves 6.50 ps. The budget stays missed, because it needs a lower receiver offset, less stage mismatch and a smaller nominal difference at the cold corners together.

**Wake-up kick of the switched tail gates.** The receivers power down by switching their tail gates (and the DQS receiver's idle offset sources) from bias_p to vdd, because a switch in series with the tail would take headroom that the tail does not have, and the bias itself stays on since its node cannot settle inside one tCK. In the first version a transmission gate simply returned each tail gate to bias_p on wake-up. The tails' channel charge then came out of bias_p: at ss the DQS receiver alone on its bias kicked it up 18.5 mV, which decayed with a time constant of about 0.85 ns and left the first strobe edge about 1 ps late with power_down falling 62 to 250 ps ahead. Eight DQ receivers on one bias, as a byte that shares its DQ bias would have them, kicked it 89 mV and put the first DQ edge 9.4 ps late. Each receiver now has a charge store (comp), a PMOS capacitor cleared to 0 V while powered down that joins bias_p together with the tail gate and takes back about the charge the tail gate brings from vdd. With the store at 0.6, 1.0, 1.5 and 2.3 times the switched gate fins, the kick at ss on a receiver's own bias was 11.2/13.7, 8.4/10.2, 4.5/5.4 and -4.7/-6.0 mV (DQ/DQS, the last one an undershoot), and the first-edge error fell from 0.72 to 0.05 ps at 1.5 times. The receivers keep 1.5 times (m = 40 and 52 of 4 fins). The bench runs each receiver on its own bias, as in the slice. A development deck (not kept) with eight DQ receivers on one bias and the store at 1.5 times gave a 33.5 mV kick at ss and a first DQ edge 0.77, 0.93 and 1.11 ps late with power_down falling 250, 125 and 62 ps ahead, so a byte that shares its DQ bias needs a larger bias capacitor or an earlier fall.

**Lane margins moved with the mismatch draws.** The first ss lane with power_down (seed 1, codes from the model) gave a setup margin of 53.31 ps against 46.30 and a hold margin of 41.96 against 46.05 on the parent commit, and the strobe's duty error went from -8.21 to -4.16 ps in the first cycle and from -2.70 to +2.75 in the later ones. The receivers' new devices shift every later device's mismatch draw in the slice, and the model trained strobe_code 115 against 113. With mismatch off and the same codes (strobe_code 115, deskew_code 42, gate 0, 1, 2) both commits agree within 0.41 ps on every margin and 0.05 ps on the strobe duty error, in the seamless reads and in the reads from idle.

**DQ receiver duty-cycle error moved by up to 0.47 ps.** With power_down low the receiver bench's delays stayed within 0.07 ps, but the DQ receiver's duty-cycle error went from 0.68 to 1.08 ps at tt, 1.31 to 0.84 at ss and 1.28 to 1.55 at ff (nominal, 16-bit burst). The cause was not separated: the stage pull-up and the stage_b pull-down load the two second stages differently, and the tail gate now reaches the bias through its switch. It was left as it is, because the lane's data path rise-fall difference with mismatch off moved only from -0.09 to +0.13 ps at ss.

**DQS offsets moved with the DQ receiver's new devices.** The receiver bench's DQS offset and idle threshold figures changed (offset 2.67 to 2.23 mV sigma at ss) with power_down held low, because the DQ receiver's ten new devices draw their mismatch before the DQS receiver does in every deck, so the DQS receiver gets other draws at the same seeds. The DQ receiver, which draws first, kept its offset figures to the fourth digit.

**Idle current window reached the power_down edge.** The first wake-up runs took the receivers' idle current up to 10 ps before power_down's 50 % point, but the inverter that drives power_down in the bench starts moving about 20 ps earlier, and its coupling made the mean DQS supply current negative at tt and ff, so the measurement stopped. The idle window ends 50 ps ahead of the fall, in the bench and in the lane.

## Sampler, strobe driver and deserializer

**Operating point fails at ff.** With many latches in one deck, the ff operating point failed with "timestep too small". The decks start from a supply ramp with `uic`, and so does the lane.

**Strobe edges too slow.** The strobe driver gave a 30 ps rise at ss with 20-fin outputs, and the load doubled when the sampler tail went to 8 fins. Outputs of 42/36 fins and a middle stage of 15/12 give 18.5 ps (20 to 80 %) at ss.

**Strobe skew over 2 ps.** The 32/24-fin output PMOS was too strong and the pass-gate path early, giving 2.0 to 2.25 ps at tt. Rebalancing the first stage, the pass gate and the output stage gives 0.4, 1.0 and 0.1 ps at tt, ss and ff.

**Sampler hold of 21 to 25 ps.** With rvt devices the winning node discharges through the input transistor, so a late data change cuts its path, and upsizing barely helped. Low-threshold tail, input pair and cross-coupled NMOS give 15.5 ps at tt, and the replica follows.

**word_setup of 8.8 ps.** A 5-inverter word_clock delay left too little time between word and word_clock. Eleven stages give 44.8 ps at tt and 69.8 ps at ss.

**Sampler aperture 14.5 ps at ss.** In the new aperture bench (eight rise samplers on one spine, fed by the deskew line's output stage and the strobe driver with its loads) the first-lane sampler gave 14.5 ps at ss. Removing the stack-node precharge, a 1-fin cross-coupled PMOS, a 2-fin NAND latch and a tail of 10 fins with a 5-fin pair give 9.82 ps at ss, 7.05 at tt and 5.77 at ff, with the clock load unchanged (`tclsh benches/sampler.tcl CORNER`). Drawing the pair, tail and latch as 1- and 2-fin instances with m cut the spread between samplers by about 1.2 ps.

**A failed decision hid the next test.** When q already held the level under test a sweep point could not fail, and the hold limit came out unbounded at tt. Every test is followed by a restoring cycle.

**m on a subcircuit instance.** ngspice-45 ignores m on an X line for the OSDI devices inside (strobe_load m=6 drew the current of one copy; the resistors and capacitors inside were scaled), so every aperture figure taken with such an instance was wrong. Each strobe load and each bit's output stage is its own instance. A subcircuit parameter passed into the device m does multiply correctly.

**Strobe driver rebuilt as two buffers.** The sampler clocks are now made from rising edges only, so the driver is two identical four-stage buffers (in to strobe, in_b to strobe_b) with a 0.42 fF input (5 fins). Redrawing its first stages as parallel 1- and 2-fin instances cut its own spread at ss from 1.65 to 1.33 ps.

**Rise samplers' falling q taken late at ff.** In the clean-clone sign-off run of 1145a89 the ff lane read 6 of 128 bits wrong, each a 0 of the rise samplers' stream after a 1, with every sampling margin above 51 ps. With the sampler's q and the deserializer's capture clock probed (`LANE_CODES=... tclsh benches/lane.tcl ff`, two reads), q rose 13 ps after the strobe but fell 23 ps after it, and the replica clock (sample_rise) came 25.4 ps after the strobe, so q stood at about 0.29 V when the shift flip-flop took it. Two 1-fin inverters in the replica's output path clock the shift and word flip-flops later. The next change of q comes a strobe period later, so the hold side keeps about 200 ps.

**Replica padding without a printed margin.** The two 1-fin padding inverters each carried a whole 15 mV threshold sigma, and no bench printed the margin they left. The deserializer bench and the lane now print each sampler's capture margin, from q's last crossing to the clock edge that takes it. Drawn as two 2-fin inverters at m = 4 the padding was faster, and the nominal rise margin at ff fell from 16.36 to 9.94 ps. Four such inverters give 15.64 ps nominal and 14.76 ps at worst over 8 seeds at ff (doc/deserializer_margins.md).

**Deserializer bench stopped at ff on ideal pad sources.** With the bench on its real neighbours, the DQS receiver that sits on gate_open was first fed from ideal sources on its pads, and the ff run stopped with "timestep too small" on them. The pads are now driven through 40 ohm and 200 fF, as the DRAM driver and the pad capacitance are in the slice.

## DQS gate

**Operating point of NaN.** With the whole gate in one deck every node came out NaN and gmin and source stepping failed once more than about four first-level mux cells were present. Raising vntol from 1e-6 to 1e-5 fixed the gate decks. The lane skips the operating point (supply ramp and `uic`).

**False fails from start-up.** Starting every node at 0 V made the tap chain assert the enable for a few hundred ps at high taps, which opened the gate into the testbench's glitch train, so taps 12 to 15 failed at tt when they should not have. The gate decks start from the idle state with `.ic` lines.

**Half step of 119 ps.** With a two-fin inverter making ck_fall, the falling-edge flip-flop's clock-to-q was about 5 ps shorter than the rising one's. A one-fin inverter gives 124 to 125 ps at every corner.

**Gate strobe path 5.7 ps asymmetric at ss.** The NAND pulled down through two 2-fin NMOS in series into a 4/4-fin inverter, so the output rose later than it fell. The NAND now has 3-fin PMOS and 6 + 6 fins in series, into an output of 2 x 4 fins a side, the same P:N ratio and about the same fan-out, so the P/N drift cancels over corners: the gate's own high-time error is +0.36, +0.69 and +0.28 ps at tt, ss and ff (`tclsh benches/dqs_gate.tcl CORNER`). The larger output is needed because the new delay line enters through a 40-fin input.

**Close racing the last rise.** With the enable reaching the latch 227 ps before the first received rise at ss, its close arrived 25 ps before the last rise, the hold node fell to 0.15 V before the rise made the latch opaque, and the last pulse came out 79 ps wide at seed 1. The close waits for strobe_in low through the latch, and a forced close follows through 12 delay pairs (191.6, 299.9 and 150.8 ps after the tapped close at tt, ss and ff). With 10 pairs the forced close came 130.5 ps after it at ff and cut one last pulse by 2.27 ps.

**Receiver first edge held back by a late gate.** A gate that opened after the first DQS edge left the receiver's idle offset in, and its first rise came 22 ps late at ss. The gate runs fail a read whose first received rise trails its usual delay by more than 3 ps, which sets the late edge of the passing window (see No codes at ss below for the idle current that set it).

**Gate bench cost.** The gate bench took about 900 CPU s a corner. It is now one 18-read transient and a 9-trial capture deck, 143 to 228 CPU s a corner.

## Delay lines

**Chains drift apart.** Two inverter chains that nothing ties together drift as the square root of the stage count. A taps-only copy of the strobe line without cross-coupling, at ss over 8 seeds, reversed (tap-to-tap steps from -8.91 to 23.49 ps) with 16.83 ps of skew between the chains at tap 39. With a cross-coupling inverter pair at every stage the steps stay between 10.74 and 14.74 ps and the skew at tap 39 is 1.82 ps or less (`build/delay_line_work/coupling`, a scratch run).

**Coarse step alternating 8.5 and 11.5 ps.** Every first-level tree mux has one pass gate on, which hangs the next tree node on its tap, so code bit 3 decided whether the even or the odd taps carried the extra load (6 reversals at nominal in dq_deskew at tt). Every chain node now drives its own tap buffer (including the dummy stage and, in dqs_delay, the complement node), and the nominal coarse steps are uniform to about 0.1 ps.

**Composed delays alternating by 3 ps.** Composing the delay of a code from the tap buffer outputs alternated by about 3 ps, because code bit 3 decides which buffers the tree loads. The bench times the chain node ahead of the buffer.

**Six pass-gate levels never reached full swing.** From a 1-fin buffer the node before the output buffer peaked at 0.37 V and the output never switched. The tree is rebuffered after every two pass-gate levels.

**Saturation mux on tap 39.** Hanging the mux that saturates tap codes 40 to 63 on tap 39's buffer added about 10 ps to tap 39. Codes 40 to 63 select the dummy stage's tap instead.

**Gmin stepping on the cross-coupled chain.** The operating point of the bistable chain failed with a singular matrix at seed 1. The delay-line decks start from `.ic` levels with `uic`.

**Tap switched on the wrong pulse.** In the seeded carry runs, a tap switch timed from guessed delays landed on the second pulse and lost an output edge. The switch is timed from the nominal table of the same run, and glitches shorter than half a pulse are dropped.

**Header seed overriding the bench seed.** ngspice keeps the first `.option seed` it reads, so the header's seed would have made every seeded run alike. The bench copies the header without its seed line.

**Tree branch mismatch reversed carries (first lane).** Adjacent taps that split high in the tree had node-to-output delays up to about 6 ps apart at ss, more than the 2 to 3 ps carry step, so seeded carries reversed (3, 4 and 1 reversals at tt, ss and ff) and the step reached 6.33 ps at ss. The lines are now entry-point lines: the signal enters both chains at the stage that the code selects and always leaves at the same end, so a carry crosses one stage and two entry gates. At ss, over 8 seeds, dq_deskew gave a step of 3.62 ps and no reversal in 120 seeded carries (`tclsh benches/delay_line.tcl dq_deskew ss`), and dqs_delay 4.02 ps and no reversal in 312 seeded carries (codes 250 to 511 of that run were rerun once with the corrected deck writer described below, and the figures recomputed with `measure/delay_table.py figures`).

**Operating point of the entry-point line.** Direct Newton failed on the 1,350-device strobe line with its strobe-driver loads, and gmin stepping reported a singular matrix. The decks start from the chains' idle levels (`delay_runs::idle`) with `uic`, and the static decoder settles in the first 50 ps. The lane deck sets the same levels on both lines and the match delay, because from a supply ramp the chains settle from the top for about 700 ps at ss.

**Pulses lost beyond entry 15 at ss.** With 50 ps input pulses the high time of out shrank by about 1.2 ps a stage, so pulses entering above stage 15 never reached out. The bench pulses are 80 ps high. A 4 GHz strobe keeps about 100 ps of its 125 ps high time at entry 39, which costs nothing because each sampler clock is taken from rising edges only.

**Code changes corrupted the measured edge.** Changing the fine bits on the next rising edge switched the fine loads while the fine node moved. Code bits change a fixed time after the falling edge at the line's input (fine bits 45 ps later, entry bits 95 ps later at ss), timed from the line input rather than the bench source, because the match delay ahead of dq_deskew adds about 190 ps at ss.

**Idle stages read slow.** A stage that has been idle for nanoseconds is about 0.3 ps slower on its next edge, because the stack nodes of its tri-states relax. In rising code order the first pulse at each new entry crossed a fresh stage, which inflated every carry and made code 319 12 ps slower than 320. Codes are swept in falling order with a preamble pulse and a constant period, so every pulse crosses only stages that the pulse before it crossed about 200 ps earlier, as with a running strobe.

**Saturated codes counted as reversals.** Codes 320 to 511 decode to code 319. They are checked against code 319 within 0.5 ps (saturation_error_ps) and left out of the steps, reversals and carries.

**Fine span 0.65 of a coarse step.** Three parallel fine stages against seven 1-fin load gates spanned 11.1 ps against a 17.35 ps coarse step at ss (carry 6.3 ps). Two fine stages gave 0.97 (carry 0.45 ps), three stages with 2/1-fin loads 0.78, and three stages with 2/2-fin loads 0.84 to 0.92, which is kept (nominal carry 2.0 to 2.5 ps at ss on the true chain, 1.4 to 1.8 ps on the complement chain). At ff the span rises to about 0.92 and nominal carries fall to 0.6 to 1.2 ps.

**Carry sigma 0.64 ps.** With every device drawn at m = 4 the seeded carry sigma at ss is about 0.64 ps against the 0.5 ps aim. A larger m (6) would bring it near 0.52 ps at no CPU cost, but the line has not been rerun with it.

**Delay-line bench cost.** One time point of the strobe line costs about 33 ms (1,350 BSIM-CMG instances, 3.5 Newton iterations, KLU, abstol 1e-10). Every code at nominal and every carry code at 8 seeds took 8,238 CPU s for dqs_delay and 2,318 CPU s for dq_deskew at ss with 2 ps steps. Sign-off runs the seeded carries at 4 seeds to keep CI within its time limit, and `make delay-full` runs 8.

**Saturated code off at ff.** In the clean-clone sign-off run the dqs_delay bench at ff stopped in its own saturation check, because code 326 read 0.63 ps off code 319 (0.5 ps allowed). ngspice restarts its time step only at source corners and otherwise holds it at its maximum through every edge, and an ff output edge takes about 4 ps, so each edge got about two time points and its error depended on where the steps fell. The code sources had corners only where a bit changed, at the fine or the entry change time, so the pulses in flight where that pattern changed read up to 0.6 ps off. The same deck at 0.5 ps steps read codes 319 to 335 within 0.02 ps, and trtol, reltol and a cubic crossing fit left the pattern as it was. Every code source now has a corner at both change times of every period to the end of the run, and the input keeps flat corners after its last pulse, which brings the saturated codes within 0.015 ps at 2 ps steps. Against 0.5 ps steps, 2 ps still leaves 0.31 ps rms of error in the steps between codes at ff and 1 ps leaves 0.05 ps, so the fast corner takes 1 ps (about 1.6 times the CPU). At tt and ss 1 ps moved the steps by 0.10 to 0.17 ps rms against 2 ps, and they keep 2 ps. With this the ff bench ran to the end (`tclsh benches/delay_line.tcl dqs_delay ff`: step 2.03 ps, range 397 ps, saturation error 0.038 ps, 7,307 CPU s).

**Seeded reversals at tt and ff.** The carry from code 263 to 264 (entry 32 to 33, true chain) at seed 2 read -0.06 ps at tt in the sign-off run and -0.12 ps at ff with 1 ps steps, against nominal carries of about 1 ps. With mismatch switched on one device group at a time (seed 2, tt, entries 28 to 38), the entry tri-states carry about 86 % of the carry's variance (0.54 ps of the 0.58 ps sd on the true chain), because each carry compares two of them, and of that the enable devices 0.32 ps and the input devices 0.25 ps. Raising the entry tri-states from 4 to 16 instances would bring the tt sigma near 0.34 ps, at the cost of drain load on every stage node, and has not been tried. Moving the fine span ratio instead cannot help: the ss carry must stay below about 3.1 ps for the 5 ps step and the tt carry above about 1.9 ps for three sigma, a ratio of 0.82 to 0.83 at every corner with no margin. It is open, attempt 2 of 3.

**Entry tri-states with their input devices at the output.** Moving the enable devices to the rails in every tri-state of the stage, the entry tri-states included, put each unselected stage's entry input device on its output node. The entry nets switch with every strobe edge, and through those devices' gate-drain capacitance they coupled into every stage node of the line. At ss at wire factor 2 the stage delay rose to about 18.5 ps, a pulse lost 1.3 to 1.8 ps of high time a stage, pulses entering at stage 39 never reached the output, the steady duty share of the line at code 319 went from -1.6 to -8.7 ps, and dq_deskew reversed at nominal. Only the chain tri-states have their enable devices at the rails now. The entry tri-states keep theirs at the output, so a disabled entry is isolated from the node, and the first-edge run measures what the selected entry stage adds after idle (0.78 ps at ss at most).

**Fine span above one coarse step after the faster stage.** With the chain enables at the rails the coarse step fell to 15.3 ps at ss at wire factor 2, and three fine stages against seven loads spanned 1.05 to 1.08 steps, which reversed every nominal carry (-0.6 to -2.0 ps). Four whole fine stages left the true carries at 3.0 to 3.5 ps, and a fourth stage on fine_a alone 1.7 to 2.5 ps. A fourth stage on fine_a and the pull-up half of a fifth on fine_b give a span of 0.80 to 0.86 and nominal carries of 2.3 to 2.7 ps at ss at both wire factors, except the carry into entry 1 of the complement chain (3.2 to 3.3 ps), whose entry 0 step is 16.1 ps (`tclsh benches/delay_line.tcl dqs_delay ss`, helper runs at wire factors 1 and 2).

**Carry sigma 0.77 ps with the chain enables at the rails.** The first 4-seed runs of the changed line at ss at wire factor 2 gave a carry sigma of 0.775 ps (dqs_delay, 312 seeded carries) and 0.762 ps (dq_deskew, 120), against about 0.6 ps before, and the largest seeded carries took both step rows past 5 ps (5.21 and 5.29 ps) with no reversal. About 0.3 ps of it is an offset of each seed's fine span and about 0.72 ps varies from entry to entry. With a spread of 5.1 ps between the smallest and largest seeded carry, no nominal carry meets both the 5 ps step and monotonicity. The chain and entry tri-states and the fine load gates are now drawn as eight 1-fin instances instead of four 2-fin ones: the same fins, so the same load, drive and nominal delays (the --short runs at ss agree to 0.0001 ps), with the threshold shift of each device divided by the square root of 8 instead of 4.

**First-edge runs lost their last pulse.** The first draft of the first-edge run changed the code after each group of pulses while the group's last pulse was still in the line (13 of 15 output edges). An idle period before each code change lets the last pulse leave the line first.

**Deskew latency from a start-up glitch.** From `uic` with the output buffers' inner nodes at 0 V, the match delay's output rose for a few picoseconds at t = 0, and the `rise=2` measure of the deskew latency run took it as an edge (lead -28.7 ps, "no lead delay"). `delay_runs::idle` now sets the buffers' inner nodes too.

**Routes to a monotonic strobe line (attempt 4).** The arithmetic below was done on the figures of the clean-clone run of 3a2d3a7 at ss, before any new run. There the coarse step S is 15.35 ps, the true-edge carry sigma 0.642 ps (0.042 S), the true edge's fine span r 0.927 and the complement's 0.886. A carry is (1 - r) S. Every nominal carry must sit 3.5 sigmas above zero, and the largest seeded carry, about the nominal carry plus 3 sigmas over 4 seeds, must stay within the 5 ps step at ss.

| Route | Arithmetic at ss | Verdict |
|---|---|---|
| Entries made uniform | The true carries spread from 0.90 to 1.39 ps (mean 1.12). With every entry at the mean the carry is 1.7 sigmas. | Cannot reach 3.5 sigmas (2.25 ps) alone. |
| Fine span sized at the corner where it is largest | The true span is largest at ss, so tt and ff then keep more carry. Monotonicity needs r ≤ 1 - 3.5 × 0.042 = 0.853 on the true edge. The step needs the largest complement carry within 5 - 3 × 0.642 = 3.07 ps, so r ≥ 0.80 on the complement, and r ≥ 0.86 where entry 0 adds its 0.9 ps. With the complement 0.041 below the true edge, the true span must lie between 0.841 and 0.853 once entry 0 is fixed. | A window of 0.012, narrower than the corner drift (0.017) and the entry spread (0.03). Empty while entry 0 reads early. |
| Lower carry sigma from larger entry and chain devices | The entry tri-states hold about 86 % of the carry variance. Sixteen instances instead of eight scale sigma by sqrt(0.14 + 0.86 / 2) = 0.75, to about 0.48 ps. Their enable devices load every stage node, which lengthens S by an estimated 5 to 10 % and lowers both spans by as much. With S = 16.5 ps the window becomes r ≤ 1 - 3.5 × 0.48 / 16.5 = 0.90 on the true edge and r ≥ 1 - (5 - 3 × 0.48) / 16.5 = 0.78 on the complement. The instance count, and so the CPU time, stays. | A window of 0.11, which holds the edge split, the corner drift and the entry spread. Doubling the chain tri-states too would lengthen S further for a smaller share of the variance. |
| Fine span trimmed by a code that the trainer sets | A trim cell with its own code bits, a trainer step that measures one coarse step through the samplers (to one fine step, 0.125 S) and a flow rerun, and the trim must itself stay monotonic. | Far more change than the 0.05 of span needed, and not within the delay lines. |

The entry tri-states were doubled (route 3). Entry 0 was fixed first (below), and the fine span was then sized at ss to sit near 0.84 on both edges (route 2 inside the wider window).

**Entry 0 early on the complement edge.** A node run at ss showed that on the input's falling edge entry_t falls 1.4 ps before entry_c rises, and on the rising edge entry_c leads by 0.46 ps. The entry driver's last stage falls faster than it rises at ss, and the input split leads the true side on purpose. From entry 1 up, the coupled stages between the entry and the output average the two entry nets. At entry 0, b0 followed entry_t with nothing after it, so every complement code of entry 0 read 0.87 ps early (complement coarse step 17.19 ps at entry 0 against 16.6 ps). The line was at fault. Wider PMOS devices in the entry driver's last stage (26 fins instead of 20) only moved the error to the true edge (-0.5 ps). A tail stage, a chain-enabled delay_stage between stage 0 and the output buffers, gives entry 0 the same averaging as the others (complement coarse step 16.68 ps at entry 0 against 16.59 ps). It adds 20 devices and about 11 ps at ss to every code. The bench's reference delays were raised by the same factor (dqs_delay 98 to 108 ps, dq_deskew 93 to 100 ps), so the decks keep their absolute pulse timing and their cost. Both lines take the tail, and the match delay, which is drawn from the same stage, also grew (lead of the deskew bench 211.0 to 224.7 ps at ss), so the data path gained about 21 ps against about 11 ps for the strobe line. The lane has not been rerun with it.

**First pulse after an entry change.** The first pulse through a newly selected entry reads 0.09 to 0.21 ps early on the true edge, and within 0.01 ps of steady on the complement. In nominal runs with every code repeated at ss, code 23 after 31 read 0.127 ps early, 15 after 16 0.132 ps, 7 after 15 0.115 ps, 16 after 31 0.18 ps and 8 after 24 0.21 ps, against 0.02 ps or less after a fine change within one entry. The entry PMOS's inner node sits at the rail while its stage is unselected, and in a selected stage it only partly discharges through the enable device between pulses. The falling sweep took the fine 7 code of each entry as that first pulse, so every true carry read about 0.12 ps high, except at the top of a nominal deck, where the preamble had settled the entry. The two smallest nominal carries of the 3a2d3a7 run, the only ones whose codes fell in different decks, were therefore the settled ones, and the measurement was at fault. The sweep now takes each entry's fine 6 code first and then fine 7 (`delay_runs::sweep_order`). The error then falls on two fine steps of about 2 ps. An entry measured only at fine 0 and 7, as in the seeded decks, takes fine 0 first, which reads the carry into that entry low by the same amount. The pulse count, and so the cost, is unchanged.

**Spare fine instance.** xfine4, the pull-up half of a stage, drove spare_a only through its pull-up, and its cross pair with fine_b pulled spare_a low against that pull-up and fed spare_a back onto fine_b. It is replaced by fine_trim, a stacked inverter from start_b onto fine_b with no cross pair and no spare node. xfine3 stays, because its second output spare_b is driven both ways by its own chain inverter and agrees with the cross pair. Nominal runs at ss over entries 0 to 3 set the trim: the pull-up count sets the true edge's span (0.82, 0.765 and 0.72 at 4, 8 and 12 pull-ups without a pull-down) and the pull-down count the complement's (0.835 and 0.805 at 2 and 4). Three pull-ups and two pull-downs give 0.836 to 0.843 on the true edge and 0.834 to 0.837 on the complement at ss, 0.815 to 0.827 and 0.839 to 0.841 at tt, and 0.835 to 0.842 and 0.850 to 0.855 at ff. A whole fourth stage on fine_b (0.70 and 0.72) and the pull-up half on both fine nodes (0.775 and 0.79) spanned too little. The crossed corners have not been run with the new fine stage.

**Attempt 4 on strobe monotonicity, seeded runs.** With the sixteen-instance entry tri-states, fine_trim and the tail stage, the strobe line's own bench at its 4 seeds gave no reversal at any corner. Each row below is one run of `tclsh benches/delay_line.tcl dqs_delay CORNER` at wire factor 2 with three ngspice processes (seeds 1 to 4), at ss and tt on commit a2a25c1 and at ff on aab6298, which only restores falling order for the codes above entry 39. The nominal carries are read from the run's nominal tables, and the margin is the smallest of them over the run's carry sigma.

| Corner | Reversals | Step (ps) | Range (ps) | Smallest seeded carry (ps) | Nominal carries (ps) | Carry sigma (ps) | Margin (sigmas) | Fine span, true edge | Fine span, complement | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 0 | 4.166 | 661.2 | 1.465 | 2.54 to 2.94 | 0.447 | 5.7 | 0.829 to 0.846 | 0.824 to 0.834 | 1,937 |
| tt | 0 | 3.19 | 475.4 | 1.311 | 1.88 to 2.23 | 0.302 | 6.2 | 0.817 to 0.842 | 0.814 to 0.838 | 1,606 |
| ff | 0 | 2.123 | 370.8 | 1.006 | 1.35 to 1.61 | 0.217 | 6.2 | 0.829 to 0.845 | 0.844 to 0.854 | 2,336 |

The carry sigma fell from 0.578 to 0.447 ps at ss, close to the 0.75 that route 3 predicted, and the coarse step rose from 15.35 to 16.60 ps at ss. The larger carry costs the stretch row of a 3 ps step at ss (4.17 ps against 3.09 ps before). The dq_deskew line, which takes the same stages, fine stage and tail, gave no reversal at ss, a step of 3.98 ps, a range of 262.9 ps, a smallest seeded carry of 1.79 ps, a carry sigma of 0.393 ps and fine spans of 0.823 to 0.851 (`tclsh benches/delay_line.tcl dq_deskew ss` on aab6298, 624 CPU s). These CPU times were taken on a shared machine and are not comparable with the sign-off's own. Back to back on the same machine, `tclsh benches/delay_line.tcl dqs_delay ss --short` took 314.1 CPU s on the new line (aab6298) and 318.3 CPU s on the line of 3a2d3a7 (310.6 in an earlier run), because the decks hold the same pulses with the same absolute timing and the line has only 4 devices more (the tail's 20 against the 16 that fine_trim saves on xfine4). The 8-seed run (`--full`) was not made.

**Second input pulse counted from the start.** The delay lines' latency deck measured the lead to the line's input at its second rise. At ff_hot_low the input driver, starting from uic, lifted in through mid-supply in the first picosecond, so the first source pulse was counted as the second and the lead came out at -262 ps, and the crossed-corner run stopped. A first fix counted from half a pulse period after the first source edge, which fits the strobe line but not the deskew line, whose input comes through the match delay about 230 ps later, and the lane's block runs stopped at ss. The pulses are now counted from halfway to the first source edge (100 ps), which leaves out only the start.

## Lane

**power_down judged on the transient's first point.** The first clean-clone run with power-down (cee3bcc) stopped the lane at tt and ff: the measurement refused a seamless read because power_down read 0.36 V at the first time point, where ngspice with uic writes the node before its initial level holds (0 V from then on). At ss the same point was just under vdd/2. power_down is now judged after the first 20 ps, and a test holds both a start point near mid-supply (accepted) and a later pulse (refused).

**No operating point for the whole lane.** The first lane deck spent three minutes in gmin and source stepping and failed, because the cross-coupled delay chains and the latches have no unique operating point. The lane starts from a 100 ps supply ramp with `uic`.

**Gate closed before the last strobe cycle.** With the gate opened at (cycle 2, half 0, tap 0) it opened 25 ps before the preamble and closed 35 ps before the last rising strobe edge at the gate, so the last word of the read never arrived (8 errors in 32 bits, one word missing). The passing openings lie inside the preamble, and the setting half a ck cycle before the last passing one opens 100 ps into it and closes after the last rising edge.

**Lane reads of an hour at ff.** With Gear integration two of the four ff reads of the lane were still running after 54 CPU minutes, while the other two took about 13. The same ff read took 550 CPU seconds with the trapezoidal rule and 574 with Gear at reltol 2e-3, and both gave the same eye within 0.1 ps and no errors. The lane integrates with the trapezoidal rule.

**Power-up word taken as the first word.** At ss the deserializer raised word_first on a word during power-up, before the read, and the checker aligned the read to it (13 errors in 32 bits, every data word right). The checker leaves out word_clock edges before the first bit leaves the DRAM.

**First strobe edge 80 ps late at ss.** The receiver bias settles in nanoseconds through its filter capacitor from the supply ramp, so the first strobe edges of the read came through a starved receiver (80 ps late at ss, 38 ps at tt) and the first bit was lost. The bias node, vref and the supplies start at their operating points; the bias point comes from a short operating-point run of receiver_bias in the same bench.

**Two-ps time step.** A 1 ps maximum step cost 800 CPU seconds for 32 bits at tt. With 2 ps the eye width moved by 0.3 ps and the strobe position by 0.7 ps, and with 3 ps by 1.4 ps, so the lane uses 2 ps at tt and ss (1 ps at ff, see Lane read aborted at ff).

**Parallel copies merged with m (L12).** One 16-bit read with parallel copies drawn as one instance with the m factor, abstol 1e-10 and KLU took 440.6 CPU s, and the same read with every m expanded into separate copies at the default tolerance took 2,167 CPU s. Every strobe, data, gate_open and word_clock edge agreed within 0.13 ps, and the tolerance change alone moved no edge by more than 0.09 ps (tt, mismatch off, one read of 16 bits, both decks from one snapshot of the cell netlists). A first comparison mixed two versions of the receiver netlists and differed by 0.6 to 0.8 ps, which is why both decks now come from one snapshot. `.option klu` is the spelling that ngspice-45 takes here (its log then reports KLU).

**Gate opened one ck cycle early in the model-driven lane.** The gate runs moved their first strobe rise from 1000 ps to 650 ps while the lane kept 1000 ps, so the trained gate opened one ck cycle early, cut the last strobe pulses and lost one word in every read (32 errors in 128 bits at tt). The lane now takes the ck phase, the read_enable launch and the first rise from strobe_runs and launches read_enable in ck cycle gate_cycle + 2.

**Lane cost over budget.** A corner costs 3,300 to 3,450 CPU s at tt and ss and 5,100 CPU s at ff with its 1 ps step (the model's block runs 1,150 to 1,400 s, four reads of 32 bits with 8 history bits each the rest) against 900 s. The tolerance and solver cut a 16-bit read from 401 to 270 CPU s. The spine loads cannot be merged with m on their subcircuit instances (see above).

**Lane read aborted at ff.** In the clean-clone sign-off run reads 2 and 3 of the ff lane stopped with "timestep too small" at node vref, at 4.44 and 5.07 ns, each where the DQ receiver output fell to its idle level after the burst (Newton did not converge at that point, 1,414 iterations). Rerun from the same decks, read 2 stopped at the same instant without KLU and with `rshunt=1e12`, and Gear stopped earlier on a node of the channel ladder. With a 1 ps maximum step both reads ran to the end, in 1,043 and 975 CPU s against 880 to 900 s for the reads that had passed at 2 ps. The lane takes a 1 ps step with the fast models and 2 ps with the others.

**No codes at ss.** In the clean-clone sign-off run every ss skew case ended in train_timeout. Two faults stacked. First, the DQS receiver's idle current was half its tail, an idle threshold of 103 to 123 mV at ss against a strobe slew of about 7 mV/ps at the crossing, so whenever gate_open rose within about 10 ps of the first pad crossing the first received rise came 5 to 13 ps late, and the gate's passing window was 120 ps wide (the receiver itself lets go within 15 to 30 ps of gate_open). The idle current is now 4/26 of the tail (idle threshold 26 mV or more at 8 seeds of every corner) with an rvt switch, which widened the ss window to 140 ps on the 20 ps grid of the gate runs (160 ps on a 10 ps grid). Below about 90 ps of lead the gate's own gate_open rise, about 80 ps after the enable reaches the latch, binds whatever the receiver does. Second, the window ran from -73.5 to +66.5 ps of opening, across opening 0, so the trainer's last passing coarse setting was (0, 0) and it had no half cycle before it for the gate. The strobe's first rise now leaves the DRAM one ck cycle later in every gate, model and lane run (900 ps), which moves the window to 176.4 to 316.4 ps at ss (tt 224.6 to 404.6, ff 252.3 to 432.3). With the ss case files of that run changed only in their gate window, the logic bench trained the all_0 and mixed cases in 1,477 and 1,501 clocks with 9.5 ps of gate margin.

**Lighter gate_open load cut pulse 0.** A 16-fin idle switch instead of the 64-fin one made gate_open 14 ps faster, and the window's high side at ss fell from 240 to 160 ps of lead, because the forced close of a one-cycle trial read pulls gate_open low while pulse 0 is still high. The switch keeps its 16 instances. An NMOS that steered the idle current to ground when the gate opens released the receiver within 0.3 ps, but its Miller load slowed gate_open enough that the gate's own rise bound the window at the same lead.

**Wire-factor-1 run timed out.** `make wire-loads` ran the whole sign-off at wire factor 1 while the crossed-corner, deserializer and IBIS runs and the start of the clean-clone CI shared the 8 cores (load average 35 to 50). The model bench ran past its limit of 60 minutes at every corner, dqs_delay past 120 minutes at ff and the lane past 150 minutes at ff, so those items have no figure in that record. Every figure that the run did produce agrees exactly with the clean-clone CI run of 4fe4217, which ran the same cells and benches at wire factor 1, and doc/wire_loads.md takes the rest from there. The time limits are wall time, so the target must run on an otherwise idle machine.

**Development lane path stopped.** `tclsh benches/lane.tcl --codes` and LANE_CODES stopped with "invalid command name delay_runs::idle", because only model.tcl sourced delay_runs.tcl. The lane sources what its deck uses, and a test runs the argument path with a stand-in ngspice.

**Eight fall samplers doubled the aperture run.** Adding eight fall samplers on the strobe_b spine beside the eight rise samplers took the aperture run from 86.8 to 172.1 CPU s at ss. The run holds four samplers of each phase (92.9 CPU s), four mismatch samples a phase at its one seed.

**Hold from an idle DQ.** With the earlier data path and strobe split, the rise hold at ss fell to 23.09 ps on the first bit of a read that starts from an idle DQ, against 33.28 ps from a seamless start (development codes, `LANE_CODES=... tclsh benches/lane.tcl ss`): bit 0 rises 7.1 ps later at the pad after idle and 7.7 ps later at the sampler input. The differential data path, the matched split and the stage with its chain enables at the rails recover it.

**Merged lane against the full lane.** The lane's reads merge the strobe line's stages above the coded entry and the deskew line's above its entry into one odd and one even instance (they never switch during a read), take the fourteen spine loads as two instances of seven parallel copies, and write the sources without breakpoints. Draw-only instances stand where the removed stages and selects were, so every kept device draws the same delvtrand at seed 1 (all 2,619 devices in common, read with `listing expand`). In a development run of `tclsh benches/lane.tcl ss` with the codes of the run of 266a758 (LANE_CODES: strobe 112, deskew 42, gate 0 1 2), every printed figure stayed within 0.16 ps (strobe_duty_error_steady_ps -2.67 to -2.51) and every crossing of the four reads' edge tables within 0.154 ps, while a read's analysis fell from about 230 to 145 CPU s. The ff reads at the ff codes of that run stayed within 0.07 ps. The strobe-path decks were not merged at first, because a loop variable of the header copy overwrote the argument that named the merged line; the device count from `listing expand` (1,899 against 1,499) showed it. A leaf cell cannot take a count parameter (xschem writes only the pins on its `.subckt` line, and ngspice refuses a parameter on the X line), so the benches write N parallel copies of a cell as a subcircuit of their own, with every device's m and draw scaled.

**No first bit after idle on the fall sampler.** PRBS7 from 0x7f starts read 1 with 001 and read 3 with 1, so the first DQ edge after an idle DQ always fell on a rise sampler's bit, and no figure showed the fall sampler's first bit after idle. Read 3 starts at the first 01 of its stretch instead (two bits later in the stream), and the lane prints the setup and hold of the first 1 after idle for each sampler. At ss (commit 2982ab1) the fall sampler's first 1 after idle, bit 1 of read 3, set the lane's worst setup margin, 50.26 ps (hold 50.38 ps), against 53.86 and 46.44 ps for the rise sampler's bit 2 of read 1.

**Lane margins at one draw of the strobe path.** The lane ran its margins at seed 1 alone, whose strobe path draw gave a steady duty error of -2.70 ps at ss, while the strobe path bench's seeds spread from -2.8 to +5.8 ps. The lane's draws differ from that bench's, so the lane now adds one idle read of one burst at each of seeds 2, 3 and 4, takes the seed with the largest steady duty error among its own four, and prints that seed's margins beside seed 1's. At ss (commit 2982ab1) seeds 1 to 4 gave -2.01, +3.24, +3.69 and -3.36 ps, and seed 3 kept 49.65 ps of setup and 47.13 ps of hold against 50.26 and 46.11 ps at seed 1, with no error. At ff seeds 1 to 4 gave +0.74, +4.45, +3.11 and -1.50 ps, and seed 2 kept 48.29 ps of setup and 55.65 ps of hold against 51.82 and 51.89 ps at seed 1. The three reads cost 280 CPU s of analysis at ss and 559 s at ff.

## Strobe path

**Strobe duty error 8 to 19 ps against a 4 ps budget.** With the sampler clocks taken from rising edges of the two chains, the time from a strobe rise to the next strobe_b rise, less T/2, is -19.2 ps at ss at its worst (code 319, first cycle of a read), -8.1 ps after the first cycle, and -11.2 and -8.5 ps at tt and ff at one seed (`tclsh benches/strobe_path.tcl CORNER`). The gate and the driver add about 1 ps each. The receiver's first pulse after the preamble comes out 4.8 to 7.8 ps short at ss, most of it already at the pads, whose first differential pulse is 5.0 ps short (120.0 ps) from the preamble's interference; the receiver takes about 2.8 ps from it, as from later pulses. The delay line's complement chain is about 2.3 ps faster than its true chain at ss, because delay_input puts one more inverter on the true side, and its first edge after an idle period at code 319 is about 10 ps off the later ones. Attempts: a symmetric gate (-5.7 to about +0.5 ps), a redrawn driver (1.65 to 1.33 ps of spread), and a gate placed 130 to 155 ps ahead of the first edge.

**Strobe-path reads cut short at wire factor 2.** The first crossed-corner runs of `benches/strobe_path.tcl` failed their measurement at ss, ss_cold and ss_passive_low ("v(strobe_b) has 7 rising edges in the read, expected 8"): the read at code 319 stopped at 3,724.2 ps, 0.9 ps after its last strobe edge began. The stop time allowed 1.8 ps a code, which held at wire factor 1 only through its fixed 250 ps of room. The stop now allows 2.0 ps a code times the wire factor. The model's strobe runs use code 0, whose stop is unchanged, so no sign-off figure moved.

After that fix the strobe-path bench passed at ss_cold and ss_passive_low but still failed at ss, now with "a strobe rise is not paired with its pad edge" after code 160. At code 319 the insertion at ss nears 1 ns. The cause was not found, and the case is open.

**strobe_b idles high.** out_b is the inverse of the line's input, so strobe_b sits high while the gate is closed and its sampling edge is the rise after each low pulse. The idle check holds strobe_b to its high rail and counts crossings in both directions.

**Start-up edges counted as strobe edges.** The delay line settles from its initial conditions for about 500 ps at codes 160 and 319. The read's edges are counted from the gate output's first rise, and the idle runs use code 0.

**Steady duty error of the split.** delay_input drove the true chain through two inverters and the complement through one, which left -4.5, -3.7 and -1.7 ps of steady duty error at ss, tt and ff. A pass gate sized to match the first inverter on the complement side matched the two edges in time but still left about -3 ps, because the line itself skews rise against fall. The true side's first inverter is n-heavy (1-fin p at m = 4, 1-fin n at m = 7), which brings the nominal steady error to -2.0 to +1.2 ps over codes 0 to 319 at every corner (`tclsh benches/strobe_path.tcl CORNER`). Over seeds 1 to 4 at ss at code 160 it spreads from -2.8 to +5.8 ps, and the receiver's share decays slowly after the first pulse (-7.1, -2.5 and -1.3 ps in cycles 1, 2 and 8 at ss without mismatch), so the 1 ps budget is missed (attempt 3 of 3).

**Pairing check rejected long insertions.** At ss at wire factor 2 the strobe-path bench stopped with "a strobe rise is not paired with its pad edge" past code 160: the check rejected any insertion of four periods (1,000 ps) or more, and code 319 came to about 1,006 ps on the first cycle with the stage of that time. Each strobe rise is now paired with the gated rise of its own cycle, which must follow its pad edge by less than one period, and the line delay must agree within T/4 over the read. With it every code measures at ss at wire factor 2.

## Model

**Eye centre at the left edge.** With a flat margin the argmax picked the first open phase, so the error-rate opening started at a closed point. The centre is the middle of the open run of the deterministic eye.

**Pulse check 7.3 % off.** The ngspice run starts from initial conditions and the pad kicks to 15 mV for a few ps at t = 0. The comparison starts one UI before the bit, and the model's pulse is then within 0.3 % of the transistor pad's at every corner.

**Strobe table off trend every eighth entry.** In the first table runs the true chain's delay at entries 8, 16, 24 and 32 lay 13 to 16 ps above its neighbours, and the trainer's bisection, which assumes a monotonic code, placed the centre up to 5 steps off. It was not seen again after the delay-line runs moved to a falling-order sweep with a constant period, and its cause was not isolated further.

**Centre error from uneven fine steps.** The strobe line's fine steps within one entry range from 1.30 to 1.74 ps at tt, so the middle of a window in codes differs from its middle in time by up to a step. The model bench and the logic bench take the larger of the error in codes and in mean strobe steps of time, against the middle of the common window's delays.

**Centre 1.07 steps off at ff.** In the clean-clone sign-off run of this release the all_m20 case at ff trained to strobe code 104, while the middle of its common window in time lies at code 105.07. The passing codes run from 70 to 139, the trainer rounds their middle (104.5) down, and both window edges are quantised to a code (the high edge falls 1.3 ps inside code 139, the low edge 0.3 ps inside code 70). Each of these can cost half a step, and the uneven fine steps at ff (0.89 to 1.44 ps) take the sum past one step.

**Strobe run code predicted high.** The model runs its strobe path at the code where the lane case is predicted to train, from the pads-to-gate delay and the line's code-0 delay, with the strobe driver left out. The driver's 43 ps put the prediction about 10 codes above the trained code at ss (123 against 113). The strobe's duty error varies slowly with the code, and both codes are printed.

**Trained at one signed duty error.** The model trained on the largest strobe duty error over its 4 strobe seeds, sign kept (+5.75 ps steady at ss), while the lane's own draw at seed 1 gave -2.70 ps, so the side the lane ran on was never trained for. The strobe path run now gives the lowest and highest error over its seeds, the model trains at both, keeps the worse figures, and gives the lane the codes of the side whose lane margin is the worse. At ss (commit 2982ab1) the extremes were -2.70 and +5.74 ps, the -2.70 ps side was the worse and trained the lane to strobe code 115 (113 before), with model margins of 48.57 ps setup and 39.52 ps hold.

**Frames a whole code apart.** The eight centring frames were meant to average the edge quantisation out, but the deskew line had the strobe line's own stages, so its mean step equalled the strobe's (1.161 against 1.162 ps at ff) and each frame moved the window by exactly one strobe code. Every frame then carried the same error, and five skew cases within ±40 ps centred 1.04 to 1.12 steps off on the tables of 9beb00f (model.centre_error_steps 1.123, 1.045 and 1.114 at tt, ss and ff). No trainer alone could mend it, because two rulers of one step hold nothing finer than a code, and the strobe line's carries (up to 2.58 ps at tt against a 1.49 ps mean) leave even an exact trainer 0.86 steps off in the worst place. The deskew line's stages now have seven-fin chains against the strobe line's eight, which makes its step 1.10 strobe steps at every corner, and the trainer keeps the frame whose middle lies nearest a code. The model bench then gives 0.506, 0.349 and 0.333 steps (`make model` on 8fb4a94), and `make centre-sweep` on those tables with the RTL of 8fb4a94 (a 0.1 ps skew grid and 1,000 random skews at each corner and duty extreme, 10,806 cases) stays within 0.655 steps, where the same sweep on the tables and RTL of 9beb00f reaches 1.235.

## Logic

**Icarus crashes and string quirks.** An automatic task with an output argument called from another automatic task crashed Icarus 13, `case` on a string failed at run time, a string assigned through `?:` kept its old value, and `atoi` returned 0 for negative numbers. The case reader uses input-only functions, if/else chains and its own decimal parser, and a test checks that a case with a wrong expectation fails.

**Reset from 1 at time 0.** The asynchronous-reset flip-flops on word_clock saw no reset edge and stayed X, because word_clock does not run during reset. The testbench raises reset from 0, and the reset test starts it from X.

**FIFO write enable from word_first.** The deserializer gives word and word_first about 31 ps of setup at ff, and an enable made from word_first fanned out to 512 flip-flops. word and word_first go straight into flip-flops, the entry write is decided by registered state, and word_first gates only the write-pointer commit.

**Latest-bit search in one clock.** The trainer summed the eight windows, picked the latest bit through a seven-step compare-and-select and divided, all in one clk cycle: about 114 cells and -3,190 ps of setup slack at SS in `make logic-timing`. The latest bit is now a running maximum registered as each window edge is stored, the divider is loaded in a clock of its own, and the worst clk path is 22 cells with +853.3 ps (`make logic-timing` on the logic of d222570).

**Timing script blind to data paths.** OpenSTA's worst clk path was reset recovery (-1,212 ps), because the synthesised netlist drives every trainer flip-flop from one unbuffered reset net, which the flow buffers. `flow/synth_timing.tcl` leaves recovery and removal to the flow. `suppress_message` stopped `sta` (it is an OpenROAD command), and `get_ports {word*}` also matched word_clock, so the script names `word[*]`.

**Burst in flight at reset.** A burst issued before a 1-clock reset arrived after release and passed the gate search at setting 0, so retraining after a reset in clocks 0 to 3 of a read slot ended in train_timeout after 38 clocks. After release the trainer drains one 12-clock slot, issues no read and drops whatever arrives, and the reset test pulses a 1-clock reset at each of the 12 clocks of a slot.

**Word inputs through logic.** word_first reached the write pointer through the commit logic and the word bits reached the entries through their load multiplexers: -104.2 and -2.9 ps at SS against the 78.2 ps of setup that the deserializer leaves at ss. A second stage on word_clock's fall did not fit either (-211 ps), because the plain flip-flop that synthesis maps takes 94 to 106 ps from clock to output at SS, out of a 128 ps high time.

**No fall after a read's last word.** word_clock is the word register's load delayed, and after a read the delayed strobe_b rests high, so word_clock stays high until the next read's preamble (ss, read 0 of the run of 266a758: rises at 2724, 3724, 4724 and 5724 ps, falls at 2858, 3858 and 4858 ps, still high at 6099 ps). A write side that finished on the fall would have written each read's last pair one slot late. The testbenches had dropped word_clock after a fixed pulse and hid it. Driven as the deserializer drives it (`tb/slice_words.svh`), the earlier RTL failed 158 of the logic bench's 161 runs. The write side now takes every word on a rise into one of sixteen slots, straight from the ports, through slot clocks gated by a latch that is transparent while word_clock is low, and the words are paired on clk. Eight slots were too few, because the write side's copy of the read position only moves on falls, which stop while word_clock rests high. A slot select copied on the fall missed by 45.7 ps at SS (the reset flip-flop's clock-to-output of 80 to 95 ps plus an inverter), so the select is held by the latch. With the capacity cut to eight words in a directed test, a dropped word let one burst's first word pair with another's second, so every slot written after a drop is marked and never paired across it.

**Round to nearest alone.** Rounding the middle of the passing codes to the nearest code took skew_ss_10 to +1.165 steps and stress_ss_1 to +1.043, because a tie went up a carry step that is longer than the mean. A vernier of the strobe and deskew steps finds nothing to resolve on these tables, since 64 deskew codes (123.06 ps at ss) equal 64 strobe codes (122.75 ps) to a fraction of a code. The trainer bisects the common window again at eight common deskew offsets across one deskew tap, averages the eight middles less their mean shift, and takes a tie to the lower code. The worst of the logic bench's 161 runs in the sign-off run of e89223a is 0.779 steps in time (stress_ss_3) and 0.644 in codes (stress_ff_4). The first version bisected every frame from the latest bit's edges and took 3,033 clocks; bounding each frame by the frame before brought the longest training to 2,362.

**Clock budget counted from the drain's end.** With the drain after reset, a train_start given during the drain was acted on 10 clocks late and the budget test read 810 clocks for 800. The trainer keeps that train_start and counts the budget from it.

**Word clock taken as always falling.** The first measurement of word_clock's high time stopped with an error on every read of the run of 266a758 when tried on its waveforms, because the pulse after a read's last word never falls within the run. The measurement leaves a last rise with no fall out and fails when no pulse both rises and falls.

**Logic bench silent under a broken trainer.** With the planted centre slip every run failed, no run gave a centre to judge, and the bench stopped before printing its failures. It now prints every figure and stops only when no run trained and nothing else failed.

**Window below code 0 scored 3.27 steps off.** model/training.py took the middle of a common window that runs below code 0 from delays the strobe cannot reach. It takes the middle of the part of the window that codes 0 to 319 reach (0.10 steps for that case).

## IBIS model

**Threshold sweep stopped at ff.** The ff sweep of the receivers' input thresholds stopped with "timestep too small" on bias_p. The sweep decks allow 500 iterations for each DC point (`.option itl2=500`).

**C_comp from the AC admittance.** C_comp taken from the pad's admittance at 4 GHz gave pad errors of 0.328, 0.208 and 0.393 % at tt, ss and ff. It is now taken from the charge of a transient rise and fall of the pad, less the DC current, which gives 0.288, 0.173 and 0.350 %. The AC figure is kept as a cross-check within 1 %.

**Repeated time points.** At a 0.5 ps step ngspice wrote equal time values in a row, which the first comparison rejected as time going backwards. Equal times are accepted and only a time that falls is rejected.

**Charge-store capacitors singular in the IBIS sweeps.** `make ibis-file` stopped at tt on 'singular matrix' after the receivers gained their charge stores: each is a PMOS with drain, source and body on vdd, whose internal nodes are left singular at some pad voltages of the DC sweep until gmin stepping runs, and the sweep then goes on. The sweep and compare decks now allow a singular matrix inside or just ahead of gmin stepping, as the benches' log check already does for operating points, and every other pattern still fails the run. The regenerated file gives file_table_error_pct 0.004 to 0.006 % and pad_error_pct 0.172 to 0.350 % (`make ibis-file` on fbe86b1).

## Cost of the sign-off

**Merged nominal delay-line decks against the full decks.** Checked in development runs of `env WIRE_DELAY=2 WIRE_SAMPLER=2 DELAY_JOBS=3 tclsh benches/delay_line.tcl LINE ss` on the merged decks. The nominal decks (mismatch off) merge the stages above each deck's highest entry into one odd and one even instance, drop those stages' entry selects, and take the parallel fine stages, fine loads, strobe loads and deskew samplers as single instances with m scaled. At ss with wire factor 2, against the clean-clone run of 266a758, every nominal delay moved by 0.17 ps at most (dqs_delay, code 215) and 0.20 ps (dq_deskew, code 64), the largest at the codes that open a deck, whose preamble pulse carries the same code. The first-edge figures moved by 0.0013 ps at most. The deck of codes 0 to 53 took 83.7 CPU s merged against 177.9 s whole on the same machine.

**Seeded decks split by entry range.** Checked in the same development runs at ss. Each dqs_delay seed runs as two decks (entries 0 to 22 and 22 to 39), each merging the stages above its highest entry, with draw-only instances in their place: all 1,072 devices common to a split deck and the whole deck draw the same delvtrand (`listing expand`, seed 1, ss). Every seeded carry stayed within 0.066 ps and every seeded delay within 0.108 ps, and the four seeded reversals at ss are the same. A split seed took 232 CPU s against 259 whole, run side by side, because the decoder, selects, fine stage, loads and driver, about 17 stages' worth, never merge. A split of dq_deskew's seeds is estimated to cost more than it saves, so they run whole. Dropping the merged-away selects moved the nominal latency run's code-0 delay by 0.0005 ps, which shifts every pulse and the time-step grid of the seeded decks: one dq_deskew carry at ss (seed 3, code 47 to 48) went from +0.019 to -0.042 ps, and the line's reversal count from 2 to 3. No row reads dq_deskew's reversals.

**Entry decoder truth table.** An operating point at every code needed gmin stepping (about 1 s a point), and a DC sweep driven by behavioural sources stopped with "timestep too small" after 41 to 64 of 512 codes. A transient with 5 to 20 ps steps stopped at code_limit's nodes. The bench runs the codes in Gray order as a transient at the corner's own step through 1 kohm code resistors, with slots long enough for an entry change (up to 121 ps at ss), and reads every level at the end of its slot and 5 ps before it. A procedure named `delay_runs::split` hid Tcl's own `split` inside the namespace and stopped the bench at its first deck; it is now `deck_codes`.

**Block runs shared between the lane and the model bench.** The lane runs the model's block runs again at its corner before training (about 430 CPU s at ss, 715 at ff in the run of 266a758). A store keyed by every input, shared by the benches of one sign-off run, read the same figures and saved 370 CPU s at ss, but it was not taken, because each bench must make its own results.

## Flow

**Clock-gate check failed after the clock tree.** The tree builder balanced word_clock's register tree against the gated slot trees by putting 14 delay buffers ahead of it, which clocked the slot latch about 300 ps after the clock gates that it drives, and the gates' setup check failed by 5.1 ps at the slow corner with the 5 % derate. The flow's own repair, which has no derate, did not see it, and `-delay_buffer_derate 0` still built 36 delay buffers. The tree is built with `-no_insertion_delay`, and the gate check has +304.6 ps at the slow corner.

**Pin access of abutted cells.** Pin access took 201 CPU s before each routing stage with the cells abutted. One site of padding on each side brings it to 15 s.

**Antenna counts not in the antenna log.** The detailed router writes its antenna counts only to its own log, so a clean run leaves an empty antenna log. The flow script reads the counts from the routing log.

**Setup margin chased the latch.** A setup margin of 20 ps made repair chase the paths into the slot latch, which show zero slack whenever they borrow, and it added 7 buffers for nothing. The setup margin is 0, and the hold margin 20 ps.

**Area-driven synthesis routed worse.** ABC_AREA gave 10 % fewer cells but more routing violations and a slower routing iteration, so it is not used.

**Derate reset.** OpenSTA here has no `reset_timing_derate`, so the script sets both derates back to 1.0, and it prints the derate as measured on the worst late and early paths, timed with and without it, so a derate left out or swapped gives a figure that the row rejects.

**Derate fault reran the whole flow.** The fault that copies the early derate line into the late one was aimed at flow_derate, so its sign-off rerun routed the logic again (2,521 CPU s and about 1,000 s of CI wall time in the clean-clone run of c24cf7b). The synthesis timing script printed its set derate, not a measured one, so it could not catch the fault. It now measures the derate on the synthesised netlist as the flow does, and the new row logic_timing_derate reads it from the logic_timing bench.

## Drawings and benches

**A net name on a wire does nothing.** In the redrawn leaf schematics a `lab=` on a wire came out as `net1`, because xschem rebuilds the names from pins and labels. Every internal net is named with a `devices/lab_wire.sym` on its wire, and tests/test_cell_devices.py holds every netlist's device lines, in order, to those recorded before the redraw.

**A pin on the middle of a wire joins it.** A device pin or wire end placed on the middle of another net's wire connects to that net without a mark, which merged set_b with reset_b and d with the clock in a first draft of the sampler. Pins land only on wire ends, and a three-way meeting gets a short stub so that xschem draws its junction.

**Supply symbols are global.** xschem's `devices/vdd.sym` and `gnd.sym` make their nets global in the hierarchical deck, so the drawings label supplies with `lab_pin` instead.

**One stimulus file moved the element order.** Gathering a deck's sources into one include at one place would have changed the order of the elements, and with it the solver's ordering and the mismatch draws. Each run writes its sources into a file with `.lib` sections that the testbench deck includes where each group stood, and the decks of every bench were compared with `listing expand` before and after (93 decks of the lane, model and delay lines, replayed from the sign-off run of b0a7a71, and the cheap benches' figures at ss to the last digit).

**Strobe-path decks shared a sources file.** With fixed-name source files, the strobe-path decks that run side by side in one folder would have read each other's stimulus. Each deck runs in a folder of its own.

**Duplicate figure names in the lane.** The lane printed the model's strobe-path duty errors and its own under the same names (strobe_duty_error_first_ps and strobe_duty_error_steady_ps), so a reader that keeps the last line of a name could take either. The lane prints the model's as model_strobe_duty_error_first_ps and model_strobe_duty_error_steady_ps.

**Training trace without the trainer's reads.** The model bench ran the trainer without +trace, so the first training-trace plot could only rebuild each bit's passes from the case file. The lane case now runs with +trace, each read prints its deskew codes too, and the plot draws the trainer's own reads, each checked against the case file.

**MODEL_JOBS read nowhere.** The model bench always ran four block runs and four strobe-path seeds at once, so a development run could not be held to two ngspice processes. benches/model.tcl reads MODEL_JOBS outside sign-off and refuses it under sign-off.

**Plot header after the bench refactor.** The eye plot read the lane's lane_header.spice, which the shared header procedure renamed header_noseed.spice, and `make plots` stopped on the new run. The plot and its test read header_noseed.spice.

**Flow listed first, started last.** Listing the flow bench first in signoff/venra.toml did not change when the sign-off started it: in the clean-clone run of e6e592f it still began after the corners' simulations, so the flow and its fault rerun still add about 1,000 s each to CI's wall time.

## Planted faults

**Gate slips are trained out.** A slip in the gate's tap tree or forced close either moves the window that the trainer measures, so training places the gate inside it again, or leaves no passing gate, so training fails and prints no figure, which is no catch. A slip in the DQ path's differential stages adds delay, which training takes out, or breaks the measurement. The flow fault copies the early derate line into the late one, which an engineer editing one of a pair of lines can do, and the flow bench then prints derate_pct = -5.00 against the row's 5 (a patched copy, 2,432 CPU s), while routing and every slack row still pass. The fault is aimed at logic_timing_derate, whose bench synthesises the logic and times it with the same derate lines, and it prints derate_pct = -5.00 there (late -5.00 %, early 5.00 %) while no slack gets worse (the clk setup slack gains 106 ps). The bench took 14.0 CPU s with and without the patch (`tclsh benches/logic_timing.tcl` in copies of 0172da2, SS Liberty). The fault's rerun drops from 2,521 to 14 CPU s, and the sign-off spends 14 CPU s more on the logic_timing bench itself, a saving of about 2,490 CPU s a run. The model-row fault is a reversed fine-select bus in the strobe line: the trainer bisects in code space, so the scrambled fine codes take the centre 4.01 steps from the window's middle at ss and 4.04 at ff against the 1-step limit (model bench in a patched copy, wire factor 2), while every other model row holds.

## Open rows

Each row that still stands on `signoff/pending` is listed here with the attempts made on it, why it is out of reach in this release, and its best figure. Unless a row says otherwise, the figures are from the clean-clone sign-off run of e89223a at wire factor 2.

**strobe_monotonic (dqs_delay.reversals, 0).** Attempt 1 was a tap tree with a buffer on every chain node, which reversed 3, 4 and 1 seeded carries at tt, ss and ff (Tree branch mismatch reversed carries). Attempt 2 was the entry-point line, with no reversal in 312 seeded carries at ss at 8 seeds and wire factor 1, and 1 at ss at wire factor 2 (the run of 61cb24c). Attempt 3 put the chain enables at the rails, resized the fine stage and drew the tri-states and fine loads as eight 1-fin instances, which gives 4 reversals at ss (smallest carry -0.292 ps) and none at tt and ff, with a seeded carry sigma of 0.578 ps at ss. A line without reversals at 4 seeds needs every nominal carry at least about three sigma (1.8 ps) above zero while the largest seeded step stays under 5 ps, so the nominal carry must sit between about 1.8 and 3.1 ps at every corner. The fine span moves from 0.83 to 0.95 of a coarse step over corners and seeds, which spreads the nominal carries at ss over 0.81 to 2.55 ps, so no sizing of the fine stage meets both. Best figure: 0 reversals at tt and ff and 1 at ss at wire factor 2 (61cb24c), 4 at ss today.

**strobe_duty_budget (steady duty error 1 ps, first cycle 4 ps).** Attempt 1 made the gate symmetric and redrew the driver (the gate's own error from -5.7 to about +0.5 ps, the driver's spread from 1.65 to 1.33 ps). Attempt 2 cut the DQS receiver's idle current to 4/26 of its tail. Attempt 3 matched the split into the two chains with a pass gate and an n-heavy first inverter (steady error -2.0 to +1.2 ps nominal over every code). The rest comes from the DQS receiver, whose first pulse after the preamble is short and whose recovery is slow (-7.1, -2.5 and -1.3 ps in cycles 1, 2 and 8 at ss without mismatch), and from mismatch along the strobe path (-2.8 to +5.8 ps over four seeds at ss at code 160). Meeting 1 ps needs a receiver that recovers within a cycle or both strobe polarities carried through two gated paths, a new strobe path. Best figure: steady -2.32, -2.51 and -1.63 ps at tt, ss and ff, first cycle -7.18, -8.04 and -5.79 ps in the lane.

**gate_window_trials.** The gate runs find the passing window with one-cycle trial reads, and their forced close pulls gate_open low at ss while pulse 0 is still high, so the window's early side depends on the load on gate_open. Attempt 1, a 16-fin idle switch, cut pulse 0 and moved the window's high side from 240 to 160 ps of lead. Attempt 2, an NMOS that steers the idle current to ground, released the receiver within 0.3 ps but slowed gate_open as much as it gained. A third attempt, trial reads of two cycles as the lane's reads are, has not been made, because it lengthens every gate run of the model and the lane. The trained gate still lands 9.6 ps inside the window at ss (gate_in_preamble is met at every corner).

**strobe_step_stretch_3ps (stretch row, 3 ps at ss).** The step row of 5 ps is met at every corner. The stretch row gates nothing. Attempt 1, the entry-point line, gave 4.01 ps at ss at wire factor 1 and 4.69 ps at factor 2. Attempt 2, the chain enables at the rails with a fourth fine stage and half of a fifth, and attempt 3, the eight 1-fin instances, brought it to 3.09 ps. The largest step at ss is a seeded carry, about the nominal carry plus three sigma of 0.58 ps, so 3 ps needs a lower carry sigma, which means larger entry tri-states and more load on every stage node. Best figure: 3.09 ps at ss.

**sampler_aperture_budget (12 ps of setup plus hold).** Attempt 1 moved the tail, input pair and cross-coupled NMOS to low-threshold devices (hold from 21 to 25 ps down to 15.5 ps at tt). Attempt 2 removed the stack-node precharge and resized the latch and tail (9.82 ps at ss at wire factor 1). Attempt 3 drew the pair, tail and latch as 1- and 2-fin instances with m (1.2 ps less spread between samplers). At wire factor 2 the aperture at ss is 12.89 ps for the rise samplers and 12.50 ps for the fall samplers, because the doubled wire load on the regeneration nodes adds about 3.6 ps of hold. A faster sampler needs more current or larger devices, which loads the strobe spine that the driver must keep within its duty and skew figures. Best figure: 12.50 ps (fall samplers) at ss at wire factor 2, 9.82 ps at factor 1. The lane subtracts each sampler's own figures, and the setup and hold rows are met.

**Centre offset and the data path's rise-fall difference in the lane.** Both budgets were missed at ss in the run of e89223a: the model placed the strobe 2.01 ps from the transistors' centre (2 ps budget), and the lane's data path delayed falling data 4.96 ps more than rising data from the receiver input to the sampler input (4 ps budget). The rise-fall difference is flat over the lane's reads (seamless -4.99 ps, idle starts -4.93 ps, runs of one to four or more bits -4.93 to -5.13 ps), so it does not come from the idle starts, as first thought. The receiver's differential output carries -2.84 ps of it (out_b rises about 8 ps slower than it falls), the match delay -0.52 ps and the deskew line -1.28 ps, and the mismatch draw of seed 1 in the deskew line and match delay most of the rest (over seeds 1 to 6 in scratch copies of the data-path deck, mismatch alone moved the total by -0.6 to +7.6 ps). The data-path bench runs at code 0 without mismatch and sees neither. Attempt 1 made the path differential from two matched receiver second stages (22.5 ps to -0.40 ps in the data-path bench at ss). Attempt 2 put 5 fins on the receiver's output NMOS N18: -3.69 ps with the codes held, but the first fall after an idle start came 1.2 ps earlier and the hold margin fell from 47.94 to 46.73 ps, so it was not kept. Attempt 3, kept, gives the true-side NMOS of delay_input_pair (the input stage of the match delay and of the deskew line) 6 fins instead of 4, which holds rising data back about 1.9 ps and leaves falling data in place: -3.13 ps at ss with the codes held, every row within 0.06 ps, and dq_deskew at ss step 4.145 ps, 1 reversal against 3 (no row), carry sigma 0.554 ps. Trained on the model at ss, the lane then gave a centre offset of 0.40 ps, setup 46.30 and hold 46.05 ps (44.57 and 47.94 before, so the worse side gains 1.5 ps), centre error 0.71 steps and margin_1e12 0.486 UI (development runs of `tclsh benches/lane.tcl ss`, wire factor 2). Two attempts on the centre alone were not kept: adding the strobe driver's delay (41.1 ps, measured in the aperture run) to the code prediction moved the strobe-path run from code 130 to 109 against a trained 112 and the offset only from 2.01 to 1.98 ps, while margin_1e12 lost 0.44 ps; and placing the strobe from a strobe-path run without mismatch took the offset to 3.55 ps. The model's sampling point differs from the lane's mostly because the model takes the worst steady duty error over four seeds (+5.66 ps at ss, seed 2) where the lane's seed gives -2.51 ps, and takes the first cycle's hold over the random-data envelope where the lane has four first-cycle bits.

**flow_cpu (900 CPU s for the flow).** The flow bench takes 2,484 to 2,536 CPU s on 3 threads. Everything before detailed routing costs about 130 CPU s and the timing and extraction about 35 s. Detailed routing of about 10,800 nets costs about 2,320 s, and its first two iterations each route every net (about 800 and 1,070 s). Attempt 1 (utilisation 45, density 0.55) stopped in routing iteration 2 past 2,390 CPU s. Attempt 2 (utilisation 30, density 0.40, one-site padding) took 2,443 s. Attempt 3 (no latency balancing, top layer M5, no setup margin) took 2,484 s. Lower density, padding and fewer layers cut no routing iteration by more than about 5 %. Reaching 900 needs fewer nets (the FIFO's 1,056 slot flip-flops and their read multiplexers) or a faster router. Best figure: 2,443 CPU s.

**delay_line_seeds, delay_full_sigma.** Sign-off runs the delay lines' seeded carries at 4 seeds, not 8, so that CI ends within its cut-off. `make delay-full` runs every code at 8 seeds (over 10,000 CPU s for dqs_delay alone) and has not been run on the line with the chain enables at the rails.

**delay_line_cpu, lane_cpu, ci_wall_time.** Attempt 1 set abstol, KLU and merged parallel copies with m (a 16-bit read from 401 to 270 CPU s). Attempt 2 merged the stages that never switch in the nominal and lane decks and split each dqs_delay seed by entry range (the sign-off from 20,503 to 14,948 CPU s). Attempt 3, a store of the block runs shared by the lane and the model bench, saved 370 CPU s at ss but was not taken, because each bench must make its own results. About 91 % of a lane's CPU is spent loading BSIM-CMG devices, so the cost follows the device count and the simulated time. The seeded delay-line decks keep every stage that switches and every draw, and the ff lane (block runs, then four reads at 1 ps steps) sets CI's critical path. Best figures: dqs_delay 1,887 to 2,648 CPU s a corner, dq_deskew 607 to 892, lane 1,107 to 1,796, CI 2,046 s of wall time.

**block_bench_neighbours.** The deserializer and data-path benches run on their real neighbours. The receiver, sampler, gate, strobe-path and dqs_delay benches still drive or load some ports with stand-ins, which the row lists. The lane, which the margin rows read, has every block on its real neighbours.

**word_load_estimate.** The deserializer bench loads each word bit with the kit's BUFx2 on a 1 fF route and sixteen flip-flop inputs, and word_clock with a BUFx4 and 22 inputs, an estimate until the logic is placed beside the slice.

**write_path.** The write path, centred the same way, is a later part of the interface and is not built.

**wire_load_study_stale, crossed_corners_stale.** doc/wire_loads.md and doc/crossed_corners.md were made before the chain, split, data-path and instance changes. `make wire-loads` reruns the whole sign-off at wire factor 1 (about 15,000 CPU s) and has not been rerun on this release's cells, nor has `make crossed-corners`.
