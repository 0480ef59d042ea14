# Venra datasheet

Venra receives one byte lane of LPDDR-style read data at 8 Gb/s per pin (UI 125 ps) with a forwarded differential strobe at 4 GHz. The slice terminates and receives DQ and DQS, gates the strobe to the read burst, delays it into the middle of each bit, samples DQ on both strobe edges with StrongARM samplers and deserialises each bit to an 8-bit word at 1 GHz. The logic (venra_logic) pairs the words into 16-bit words at 500 MHz and trains the strobe, deskew and gate codes. It is a pre-layout design on the ASAP7 predictive models, 0.7 V ±5 %, 0 to 105 °C. Corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, passives +20 %) and ff (0.735 V, 0 °C, passives -20 %).

Every figure below is from the schematic (no analog layout exists) unless it is marked as the statistical model's, and names the run that made it. The sign-off figures are from the clean-clone CI run of 8197d6c. Only a sign-off run whose last line is SIGNOFF PASS signs the slice off. That run ended in SIGNOFF PASS: every item of the specification passed (29 of 29).

## Operation

You use the slice and its logic in this order:

1. Power up with reset high. Hold term_enable high, read_enable low and every code at 0 (the logic's reset values).
2. Release reset. The logic drops whatever arrives in the first 12 clk cycles.
3. Pulse train_start for one clk cycle (with sweep_down at 0 or 1). For each read_request pulse the controller issues one read of the training pattern (0 on every rising strobe edge and 1 on every falling one, 16'hAAAA with bit 0 first) with the codes shown, and returns its burst within 13 ns. The trainer finds the gate, each bit's window, the deskew codes and the centre, then places the gate.
4. Wait for train_done (or train_timeout, after which every code is back at 0). Training took at most 2,410 clk cycles (4.8 us) over the model's twelve skew cases at every corner in the clean-clone CI run of 8197d6c.
5. Issue reads. Every burst comes out of the logic as one 16-bit word a bit on data, with data_valid high for one clk cycle. Between reads you can power the receivers down with power_down (see Power-down between reads).

Codes change only between reads, while the gate is closed.

## Ports of the slice

| Port | Direction | Description |
|---|---|---|
| dq_pad | in | DQ pad, 200 fF of pad and ESD, terminated to ground |
| dqs_t_pad, dqs_c_pad | in | strobe pads, each terminated to ground |
| vref | in | DQ reference at the corner's own mid-swing (the mean of the two DQ levels at the pad) |
| ck | in | controller clock, 4 GHz, the clock the DRAM's strobe was launched from |
| read_enable | in | high for 8 ck cycles a 16-bit burst, launched on ck rising |
| half, gate_tap0..3 | in | gate setting: retiming edge and tap |
| strobe_code0..8 | in | strobe delay code, entry x 8 + fine (entries 0 to 39; codes 320 to 511 act as code 319) |
| deskew_code0..6 | in | DQ deskew code, entry x 8 + fine (entries 0 to 15) |
| term_enable | in | termination on when high |
| power_down | in | DQ and DQS receivers off when high, a vdd level from the controller. Both receiver biases stay on |
| word0..7, word_first, word_clock | out | deserialised word at 1 GHz, word[0] first |
| vdd_dq, vdd_dqs | supply | DQ path and strobe path, each with its own receiver bias |

Codes are static CMOS levels and may change only while the gate is closed. The trainer that sets them is described in `rtl/README.md`.


## Ports of the logic

venra_logic (rtl/venra_logic.sv) sits beside the slices of a byte lane. Its ports:

| Port | Direction | Width | Clock | Description |
|---|---|---|---|---|
| clk | in | 1 | | 500 MHz logic clock |
| reset | in | 1 | async | Active high, released on clk through two flip-flops |
| word_clock | in | 1 | | From the slice's deserializer, one rise a word |
| word | in | 8 x 8 | word_clock | word[i] is bit i's word, word[i][0] first in time |
| word_first | in | 1 | word_clock | High with the first word of a burst |
| train_start | in | 1 | clk | Starts training when high for one cycle while the trainer is idle |
| sweep_down | in | 1 | clk | Read at train_start. 1 sweeps the strobe taps downward |
| strobe_code | out | 9 | clk | To the slice's strobe_code0..8 |
| deskew_code | out | 8 x 7 | clk | To each slice's deskew_code0..6 |
| gate_cycle, gate_half, gate_tap | out | 3, 1, 4 | clk | The gate setting. gate_half and gate_tap go to the slice, and gate_cycle tells the controller in which ck cycle to raise read_enable |
| read_request | out | 1 | clk | One-cycle pulse asking the controller for one training read |
| train_done, train_timeout | out | 1, 1 | clk | End of training, held until the next train_start |
| data | out | 8 x 16 | clk | data[i] is bit i's 16-bit word, data[i][0] first in time |
| data_valid | out | 1 | clk | One cycle a burst once training is over |

## Trainer registers

| Register | Reset | Set by |
|---|---|---|
| strobe_code | 0 | each training read, then the code nearest the middle of the common window in the kept centring frame |
| deskew_code[i] | 0 | the deskew step (the other bits moved onto the latest bit), plus the kept frame's number, 0 to 7 |
| gate_cycle, gate_half, gate_tap | 0 | each gate read, then half a ck cycle before the last passing setting |
| train_done, train_timeout | 0 | the end of training |
| CLOCK_BUDGET (parameter) | 4000 | clk cycles from train_start after which training fails |

Every code returns to its reset value when training fails. Training ends in train_timeout when no gate setting passes, when a bit's window is empty, when the deskewed bits have no common window, when the last read fails or when the budget runs out. rtl/README.md describes each step of the training and the FIFO.

## Timing at the controller

Each training read has a slot of 12 clk cycles. The controller must return the burst with its second word within 13 ns of the clk edge that first sees read_request, or the read counts as failed.

read_enable is launched on ck rising and captured by the gate's first flip-flop on the next ck rising edge. At the gate it needs 0 ps of setup and 10 ps of hold at tt and ss (5 ps at ff), read on a 5 ps grid as the worse of rising and falling data (`tclsh benches/dqs_gate.tcl CORNER`, an earlier gate run at wire factor 1). With half = 1 a flip-flop on ck falling follows, so each step of (cycle, half) moves the opening by half a ck cycle.

## Power-down between reads

With power_down high, the DQ and DQS receivers switch their tail gates from their biases to vdd, which turns off the tails and the second stages that mirror them. The two receiver biases stay on (about 11 uW each at tt), because their filtered node takes nanoseconds to settle and could not restart inside the preamble. A charge store in each receiver, cleared while powered down, takes back the charge that the tail gates bring to the bias node on wake-up. While powered down, strobe_received is held low, so the gate sees no edge, and the DQ receiver holds dq_received low and dq_received_b high, the levels of a DQ at 0 V. Waking puts no edge on strobe_received while the pads are in the preamble.

Hold power_down low from power-up through training and through seamless reads. Between reads, raise it after the postamble and drop it again in the next read's preamble, at least 125 ps ahead of the first DQS_t rise at the pads, which leaves twice the wake-up time at ss. Because the preamble sits at a fixed time after the read command, time both edges from the read command, not from the trained read_enable. The lane drops power_down 2.5 ck cycles after the launch of a read_enable trained to gate_cycle 0, that is (2.5 - gate_cycle) cycles after the read's own read_enable, launched like read_enable 40 ps after a ck edge (here a falling one). This is the middle of the preamble. It raises power_down again two ck cycles after the burst's last ck cycle.

The wake-up time is the shortest lead of power_down's fall ahead of the first DQS_t rise at the driver, among 250, 187.5, 125, 62.5 and 31.25 ps, at which every edge of a 16-bit burst through both receivers stays within 1 ps of the same edge with power_down low throughout. Each receiver is on its own bias, as in the slice. The idle power is what the lane's energy row counts (vdd_dq and an eighth of vdd_dqs, biases included, ck running) over the two ck cycles that end 50 ps before power_down falls in the reads from idle. The energy at a read duty d adds the idle power of the gaps to the lane's energy row: E(d) = E_read + P_idle (1 - d) / (d x 8 Gb/s).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Wake-up time (ps) | 62.5 | 62.5 | 31.25 | `receiver.tcl` on 23e6db2 |
| Largest edge error at that lead (ps) | 0.19 | 0.66 | 0.50 | the same runs |
| Bias kick on wake-up, worse of the two biases (mV) | +7.7 | +6.2 | +10.0 | the same runs |
| Bias back within 1 mV of its level before the fall (ns) | 2.56 | 2.46 | 2.56 | the same runs |
| Both receivers' current powered down / on, without the biases (uA) | 0.079 / 2,447 | 0.96 / 1,850 | 0.042 / 3,439 | the same runs |
| power_down fall ahead of the first DQS_t rise at the pads (lane.power_down_lead_ps) | 142.8 | 144.5 | 141.3 | lane, the clean-clone CI run of 8197d6c (seed 1, codes from the model) |
| power_down rise after the postamble's end at the pads (lane.power_down_after_postamble_ps) | 338.2 | 334.5 | 342.1 | the same run |
| Idle power powered down (lane.idle_power_uw, uW) | 14.16 | 12.23 | 19.90 | the same run |
| Energy at 100 / 50 / 10 % read duty (lane.energy_duty_100_pj_bit, _50_, _10_, pJ/bit) | 0.1607 / 0.1625 / 0.1767 | 0.1248 / 0.1263 / 0.1385 | 0.2284 / 0.2309 / 0.2508 | the same run |

## Timing at the logic

The slice presents word and word_first before word_clock rises. The logic writes them on that rise, straight into one of sixteen slot flip-flops, and pairs the words on clk. The constraint file flow/venra_logic.sdc takes word setup and hold from the lane's reads at each corner, and word_clock's shortest high time between the words of a read:

| Figure (lane, the clean-clone CI run of 8197d6c) | tt | ss | ff |
|---|---|---|---|
| word setup to word_clock rising (ps) | 49.6 | 78.0 | 33.3 |
| word hold after word_clock rising (ps) | 944 | 914 | 963 |
| shortest word_clock high time (ps) | 124.2 | 127.6 | 123.2 |

The logic's routed design is timed by the flow bench at the slow corner (SS Liberty, the lane's ss word timing) and at the fast one (FF, the lane's ff word timing), one corner at a time, with parasitics extracted by the platform's rules and a 5 % derate early and late (the clean-clone CI run of 8197d6c, flow bench):

| Path group | Slow setup (ps) | Slow hold (ps) | Fast setup (ps) | Fast hold (ps) |
|---|---|---|---|---|
| clk (every path captured on clk) | 403.5 | | 1,233.2 | |
| word_clock rise, flip-flop to flip-flop | 455.1 | | 736.7 | |
| word_clock fall, flip-flop to flip-flop | 318.1 | | 612.4 | |
| into the slot latch (zero while it borrows) | 0.0 | | 0.0 | |
| slot latch to the slot clock gates | 285.1 | 48.1 | 588.6 | 19.7 |
| word and word_first to their flip-flops | 244.3 | 595.0 | 131.2 | 785.4 |
| every path, worst | 0.0 | 3.2 | 0.0 | 17.5 |

Detailed routing left 0 violations. The worst hold path at the slow corner runs from the FIFO's drop mark, on word_clock's fall, to a slot's after-drop flip-flop on its rise, and at the fast corner through the read position's two-stage synchroniser.

## Results

Every row of the specification at tt, ss and ff, from the clean-clone CI run of 8197d6c (wire factor 2). Figures marked model are the statistical model's. The flow rows have no analog corner, because the flow times its own slow and fast corners.

| Row (figure) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 errors on transistors (lane.errors) | 0 | 0 | 0 | 0 | met |
| Bits compared (lane.bits) | 127 or more | 128 | 128 | 128 | met |
| Eye width at the sampler input (lane.eye_width_ui) | 0.55 UI or more | 0.898 | 0.865 | 0.900 | met |
| Setup margin, worse start and sampler (lane.setup_margin_ps) | 25 ps or more | 53.6 | 49.9 | 51.9 | met |
| Hold margin, worse start and sampler (lane.hold_margin_ps) | 25 ps or more | 47.2 | 44.2 | 52.0 | met |
| Energy, one DQ plus an eighth of the strobe path, during reads (lane.energy_pj_bit) | 0.6 pJ/bit or less at tt | 0.161 | 0.125 | 0.228 | met |
| Termination energy (lane.termination_pj_bit) | reported | 0.070 | 0.061 | 0.076 | stretch row |
| Model against transistor eye width (lane.width_error_pct) | 20 % or less | 0.88 | 0.99 | 0.95 | met |
| Model against transistor eye height (lane.height_error_pct) | 20 % or less | 3.32 | 3.32 | 3.30 | met |
| Strobe delay step (dqs_delay.step_ps) | 5 ps or less | 3.19 | 4.17 | 2.12 | met (stretch row of 3 ps missed at ss) |
| Strobe delay reversals at 4 seeds (dqs_delay.reversals) | 0 | 0 | 0 | 0 | met |
| Strobe delay range (dqs_delay.range_ps) | 150 ps or more | 475 | 661 | 371 | met |
| Deskew step (dq_deskew.step_ps) | 5 ps or less | 2.67 | 3.93 | 1.91 | met |
| Deskew range (dq_deskew.range_ps) | 90 ps or more | 209 | 291 | 163 | met |
| Training clocks, worst skew case (model.training_clocks, model) | 4,000 or less | 2301 | 2275 | 2410 | met |
| Centre against the window midpoint, the larger of the error in codes and in mean steps of time (model.centre_error_steps, model) | 1 step or less | 0.506 | 0.349 | 0.333 | met |
| Downward sweep against upward (model.downward_error_steps, model) | 1 step or less | 0 | 0 | 0 | met |
| Gate opening inside the preamble (model.gate_margin_ps, model) | 0 ps or more | 24.9 | 8.9 | 51.2 | met |
| Timing margin at an estimated 1e-12 error rate (model.margin_1e12_ui, model) | 0.2 UI or more | 0.576 | 0.508 | 0.607 | stretch row, estimate with RJ 1 ps rms and DJ 6 ps peak to peak |
| IBIS pad against the transistor pad (ibis.pad_error_pct) | 10 % of swing or less | 0.288 | 0.172 | 0.350 | met |
| Entry decoder, codes whose selects are not exactly their own (entry_decoder.wrong_codes, project row) | 0 | 0 | 0 | 0 | met |
| Logic bench (logic.failures, logic.cases) | 0 failures, 10 cases or more | 0, 161 | | | met, no corner |
| Synthesis timing derate, measured on the worst paths (logic_timing.derate_pct, project row) | 5 % or more | 5.00 | | | met, the synthesis's slow corner |
| Flow setup slack, slow and fast corner, 5 % derate (flow.setup_slack_slow_ps, flow.setup_slack_fast_ps) | 0 ps or more | 0.0, 0.0 | | | met, the flow's own corners |
| Flow hold slack, slow and fast corner, 5 % derate (flow.hold_slack_slow_ps, flow.hold_slack_fast_ps) | 0 ps or more | 3.2, 17.5 | | | met, the flow's own corners |
| Route violations after detailed routing (flow.route_violations) | 0 | 0 | | | met |
| Derate (flow.derate_pct) | 5 % or more | 5.00 | | | met |

## Energy per bit

The lane measures the slice's own supplies over its 128 compared bits: vdd_dq feeds one bit's DQ path and vdd_dqs the strobe path, of which each bit carries an eighth. The termination is reported apart. The blocks inside the DQ path are from their own benches at tt, and the match delay and deskew line are what remains.

| Block | tt | ss | ff | Run |
|---|---|---|---|---|
| DQ path of one bit, vdd_dq (lane.dq_path_pj_bit) | 0.1370 | 0.1064 | 0.1957 | lane, the clean-clone CI run of 8197d6c |
| Strobe path, an eighth of vdd_dqs (lane.strobe_path_pj_bit) | 0.0237 | 0.0184 | 0.0327 | lane, the clean-clone CI run of 8197d6c |
| Total, the energy row (lane.energy_pj_bit) | 0.1607 | 0.1248 | 0.2284 | lane, the clean-clone CI run of 8197d6c |
| Termination, dissipated in the 40 ohm (lane.termination_pj_bit) | 0.0696 | 0.0613 | 0.0762 | lane, the clean-clone CI run of 8197d6c |
| DQ receiver with its bias share | 0.0897 | | | `tclsh benches/receiver.tcl tt` on e6e592f |
| Both samplers (rise and fall) | 0.0012 | | | `tclsh benches/deserializer.tcl tt` on e6e592f |
| Deserializer | 0.0092 | | | the same run |
| Match delay and deskew line, by difference | 0.0369 | | | the DQ path less the three rows above |

## Block figures

Each figure is from the schematic and was made by the bench named beside it at that corner, with the cells of this release (`tclsh benches/BENCH.tcl CORNER`, outside sign-off). The receiver and sampler rows are from the tt, ss and ff runs of `make crossed-corners` at wire factor 2 (doc/crossed_corners.csv). The gate and strobe-path rows are from earlier runs at wire factor 1; the gate's cells carry no wire factor.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| DQ receiver delay (ps) | 21.4 | 27.1 | 17.8 (earlier cell) | `receiver.tcl` |
| DQ receiver duty-cycle error (ps) | 0.68 | 1.31 | 1.91 (earlier cell) | `receiver.tcl` |
| DQ receiver offset, 8 seeds (mV sigma) | 3.17 | 3.63 | 2.88 (earlier cell) | `receiver.tcl` |
| DQ receiver energy with its bias share (pJ/bit) | 0.0897 | | | `receiver.tcl` on e6e592f |
| DQ path rise less fall delay, pad to sampler input, 16-bit pattern (ps) | 2.13 | 0.69 | 2.03 | `data_path.tcl` |
| DQ path delay spread over the pattern's edges (ps) | 6.9 | 7.9 | 5.8 | `data_path.tcl` |
| DQS receiver high-time error, nominal plus 6 sigma over the slew (ps) | 1.44 | 1.80 | 1.50 | `receiver.tcl` |
| DQS receiver outputs high with both pads at 0 V, 8 seeds | 0 | 0 | 0 | `receiver.tcl` |
| DQS receiver idle threshold with the gate closed, smallest / mean of 8 seeds (mV) | 27.8 / 38.3 | 39.8 / 50.2 | 25.7 / 36.1 | `receiver.tcl` |
| DQS receiver offset, 8 seeds (mV sigma) | 3.56 | 3.84 | 3.46 | `receiver.tcl` |
| Termination at 0.1 V (ohm) | 40.4 | 50.3 | 32.3 | `receiver.tcl` |
| Sampler setup / hold, 4 rise samplers (ps) | -1.87 / 10.12 | -2.11 / 15.00 | -1.54 / 7.38 | `sampler_runs::aperture` in the model bench of the clean-clone sign-off run |
| Sampler setup / hold, 4 fall samplers on the strobe_b spine (ps) | -1.57 / 9.86 | -1.59 / 14.09 | -1.44 / 7.29 | the same run |
| Sampler aperture, worst setup plus worst hold, rise samplers (ps) | 8.25 | 12.89 | 5.84 | the same run |
| Sampler clock to q (ps) | 32.4 | 47.1 | 24.1 | `sampler.tcl` |
| Gate's own high-time error (ps) | +0.36 | +0.69 | +0.28 | `dqs_gate.tcl` |
| Gate half step (ps) | 124.8 | 124.0 | 125.4 | `dqs_gate.tcl` |
| Gate tap span (ps) | 306 | 477 | 206 | `dqs_gate.tcl` |
| Last gated falling edge against the ungated one (ps) | 0.06 | 0.16 | 0.07 | `dqs_gate.tcl` |
| Forced close after the tapped close (ps) | 191.6 | 299.9 | 150.8 | `dqs_gate.tcl` |
| Gate passing window, openings on the 20 ps trial grid (ps) | 224.6 to 404.6 | 176.4 to 316.4 | 252.3 to 432.3 | `strobe_runs::gate` in the model bench of the clean-clone sign-off run (blocks.txt) |
| Strobe duty error, first cycle of a read, nominal, codes 0 / 160 / 319 (ps) | -5.82 / -5.20 / -4.12 | -7.01 / -6.55 / -6.11 | -4.66 / -4.40 / -4.32 | `strobe_path.tcl` |
| Strobe duty error after the first cycle, nominal, codes 0 / 160 / 319 (ps) | -1.28 / +0.87 / +1.15 | -1.99 / -1.24 / +0.92 | -1.20 / -0.68 / +0.97 | `strobe_path.tcl` |
| Strobe duty error at code 160, worst of the seeds, first cycle / later (ps) | -6.67 / -2.08 (seed 1) | -7.66 / +5.76 (seeds 1 to 4) | -5.62 / -1.77 (seed 1) | `strobe_path.tcl --seeds=...` |
| Strobe insertion at codes 0 / 160 / 319 (ps) | 137.6 / 359.5 / 583.4 | 189.8 / 497.9 / 808.9 | 107.6 / 282.1 / 458.2 | `strobe_path.tcl` |
| Strobe driver input capacitance (fF) | 0.42 | | | `cells/strobe_driver.sch`, 5 fins |

The strobe_path.tcl rows are from runs at wire factor 2 on the matched split, before the delay-stage tri-states and fine loads were drawn as eight 1-fin instances (the same nominal delays). The dqs_gate.tcl rows were made before the DQS receiver's idle current was cut to 4/26 of its tail and were not rerun. The DQ receiver rows at tt and ss are from runs on the receiver with two second stages; its ff rows are from the earlier cell. The data_path.tcl rows are the receiver, match delay and deskew line at code 0 on their real neighbours (DRAM driver, channel, termination, both samplers, the strobe driver with its spine and the other bits' loads). The idle threshold is the difference of DQS_t over DQS_c at which the receiver output leaves its low idle level while the gate is closed. The delay-line figures at every corner are in the sign-off report (rows strobe_step, strobe_monotonic, strobe_range, deskew_step and deskew_range) and in the README.

## Statistical model

The model builds the eye of random data at the dq_receiver input from the pulse response of the DRAM driver (40 ohm, 25 ps edges), the channel and the slice's pad, in the manner of peak distortion analysis (B. K. Casper, M. Haycock and R. Mooney, "An accurate and efficient analysis method for multi-Gb/s chip-to-chip signaling schemes", Symposium on VLSI Circuits, 2002, sections on peak distortion and statistical analysis), with the interference distribution from the convolution of every cursor's two levels. It maps the eye to the samplers through block figures that the model bench measures in ngspice at the same corner: the DQ and strobe insertion delays, the strobe duty error, the sampler setup and hold, the receiver offset over its slew, the delay tables and the gate's passing window. Every figure it prints is an estimate that assumes 1 ps rms of random jitter and 6 ps peak to peak of deterministic jitter (dual Dirac), and equiprobable independent bits. You can run it at one corner with `make model CORNER=tt`.

| Figure | Meaning |
|---|---|
| eye_width_ui_model, eye_height_mv_model | deterministic eye (interference and DJ, no RJ) at the pad against vref |
| eye_width_isi_ui_model | the same without jitter, which the lane compares with its transistor eye |
| margin_1e12_ui | strobe positions at which both samplers pass at an estimated error rate of 1e-12 |
| training_clocks, centre_error_steps, downward_error_steps | trainer RTL in Icarus on the model's case files, worst of twelve skew cases; the centre error is the larger of the error in codes and in mean strobe steps of time |
| gate_margin_ps | trained gate opening to the nearer edge of the passing openings |
| clipped_edges | window edges outside the strobe code range, or a deskew beyond its range |

The bathtub is written to `model/bathtub.txt` in the run folder. The plots below are made by `make plots RUN=... RUN_NAME=...` from a finished sign-off run (doc/plots/), here from the clean-clone CI run of 8197d6c:

- doc/sampler_eye_ss.png: the eye at both samplers' inputs in the lane at ss, folded on each sampler's own clock edge, with the trained sampling edge and the setup and hold margins.
- doc/bathtub.png: the model's bathtub at tt, ss and ff, with its assumed RJ and DJ.
- doc/training_trace_ss.png: the training of the lane case at ss, each bit's pass against the strobe code before and after deskew, the trainer's own reads and the chosen centre.
- doc/skew_margins.png: the margin scan, the trained strobe's distance to both edges of the common window over the DQ-to-DQS skew cases.
- doc/channel_loss.png: the channel's loss.

## Known limits of this release

- The steady strobe duty error (strobe rise to the next strobe_b rise, less T/2, after the first cycle of a read) is 4.50, 3.45 and 4.07 ps at tt, ss and ff in the lane's reads at seed 1, which is also the lane's worst seed of 1 to 4, against a 1 ps budget (the clean-clone CI run of 8197d6c). The DQS receiver recovers slowly from the first pulse of a read, whose own error is -2.14, -3.72 and -1.69 ps in the lane, against 4 ps. The margin rows include it.
- The strobe line's seeded carry sigma is 0.45 ps at ss, and none of its 312 seeded carries reverses at any corner (smallest 1.47, 1.31 and 1.01 ps at ss, tt and ff). Sign-off runs the seeded carries at 4 seeds (8 with `make delay-full`, not yet run on this line). The larger carry puts the step at ss at 4.17 ps, above the 3 ps stretch row.
- The sampler aperture at ss is -2.11 / 15.00 ps (setup / hold, rise samplers) at wire factor 2, above the 12 ps that the plan's setup and hold stack allows. The lane subtracts each sampler's own figures from its margins.
- The trainer finds each window edge to one code. Its eight centring frames lie one deskew code apart, and because the deskew step is 1.10 strobe steps each lies a tenth of a code further past a whole code, so their mean places the middle of the common window inside a code, and the kept frame's middle lies within a seventh of a code of a strobe code. On the model's nominal tables (`make model` on 8fb4a94) the centre lands at most 0.655 steps from the middle of the common window, the larger of the error in codes and in mean strobe steps of time, over the 10,806 skew cases of `make centre-sweep` (a 0.1 ps grid and 1,000 random skews within ±40 ps at each corner and duty extreme), and at most 0.456 steps over the logic bench's 161 runs in the clean-clone CI run of 8197d6c, whose stress cases spread each line's steps by up to 25 %. The tables carry no mismatch, and the lane's trained strobe lies -0.09, 0.27 and 2.03 ps from the model's centre at tt, ss and ff.
- The word timing at the logic is taken with an estimated load on each word bit (the kit's BUFx2 on a 1 fF route). The logic's own routed input nets carry up to 4.63 fF, with which the word setup at ss falls from 67.7 to 30.2 ps in the deserializer bench, still inside the slack that the flow leaves (see `signoff/pending`).
- The flow bench takes about 3,300 CPU s against its 900 s budget, and the whole CI takes longer than its 30-minute aim on 8 cores. The routed logic keeps 3.2 ps of hold slack at the slow corner with the 5 % derate.
- gate_open drives only this bit's deserializer in the lane deck. The strobe spine carries the other seven bits' sampler and replica clock loads (cells/strobe_load.sch).

## IBIS model

`ibis/venra.ibs` (IBIS 5.0) models the DQ and DQS pins of the slice as the channel sees them at the die pad: the pad and ESD capacitance, the 40 ohm termination and the receiver input. The package belongs to the channel model (`spice/channel.sp`), which also holds the DRAM's own pad, so the file's package and pin parasitics are zero and C_comp carries the die-end 200 fF that `spice/slice.sp` places at each pad. Use the file with the channel model or with your own package model, never with both.

| Pin | Signal | Model selector |
|---|---|---|
| 1 | dq | venra_dq |
| 2 | dqs_t | venra_dqs |
| 3 | dqs_c | venra_dqs (inverting pin of the [Diff Pin] pair with pin 2) |
| 4, 5 | vdd_dq, vss | POWER, GND |

Each selector offers two models, so you pick the termination state there. The slice reads with the termination on.

| Model | Termination |
|---|---|
| venra_dq_odt40, venra_dqs_odt40 | 40 ohm to ground, on (term_enable high) |
| venra_dq_odt_off, venra_dqs_odt_off | off |

Every model is of type Input. The typ, min and max columns come from the tt, ss and ff corners (min is the slow and weak one), except C_comp, whose min and max columns hold the smallest and largest of the three values, as IBIS orders it. [Voltage Range] is the slice supply (0.700, 0.665 and 0.735 V), because the receiver's input devices sit on vdd_dq.

| Table | Contents | Range |
|---|---|---|
| [GND Clamp] | pad current other than the receiver's: the termination's I-V when on, and when off the switch's leakage and its turn-on below ground (8.9 mA at -0.735 V at tt) | pad voltage -0.735 to 1.47 V, 91 rows |
| [POWER Clamp] | the receiver input current, below 0.2 nA at every corner, because the slice has no ESD diode and the PMOS input gates draw no DC current | vdd_dq less pad voltage -0.735 to 1.47 V, 91 rows |
| C_comp | charge of a rise and a fall of the pad between 0 V and the DQ high level, each a 31.25 ps ramp as the DRAM driver's, less the DC current at each instant, over the swing (mean of the two) | one value a corner |
| Vinl, Vinh and [Model Spec] | pad voltages at which the receiver output reaches 10 % and 90 % of vdd, DC, nominal devices, with vref (or DQS_c) at the corner's DQ mid-swing | |
| [Diff Pin] vdiff | the larger of the two DQS thresholds' distances from the reference at tt (1.3 mV) | |

The table range reaches -Vcc and 2 Vcc at the highest supply (0.735 V), so every column covers the range that IBIS asks for at its own supply. The thresholds leave out the receivers' mismatch offset, whose sigma is in the block table above (2.9 to 3.8 mV).

| Figure | tt | ss | ff |
|---|---|---|---|
| C_comp, termination on (fF) | 211.4 | 250.6 | 172.8 |
| C_comp, termination off (fF) | 215.7 | 254.5 | 177.3 |
| C_comp beyond the pad's 200 fF times cscale, termination on (fF) | 11.4 | 10.6 | 12.8 |
| C_comp on the rise, on the fall, termination on (fF) | 211.6, 211.1 | 250.9, 250.3 | 173.1, 172.5 |
| Pad capacitance from the AC admittance at 4 GHz at the reference, termination on (fF) | 210.0 | 249.4 | 171.2 |
| Termination at 0.1 V, from the sweep (ohm) | 40.38 | 50.31 | 32.29 |
| Vinl, Vinh of DQ (V) | 0.12471, 0.12523 | 0.13261, 0.13359 | 0.11625, 0.11680 |
| vref, the DQ mid-swing at the pad (V) | 0.1238 | 0.1310 | 0.1151 |
| Largest IBIS pad error, share of the transistor swing (pad_error_pct, %) | 0.288 | 0.173 | 0.350 |
| DQ, DQS_t, DQS_c error (%) | 0.139, 0.288, 0.285 | 0.080, 0.169, 0.173 | 0.154, 0.350, 0.350 |
| DQ, DQS_t, DQS_c swing at the transistor pad (mV) | 236.0, 217.3, 222.3 | 250.5, 229.2, 236.0 | 218.9, 202.8, 206.0 |
| Bench CPU seconds | 55.5 | 57.2 | 66.9 |

C_comp is the same for DQ and DQS pins to within 0.01 fF. The pad error row is the specification's IBIS row (10 % of swing or less). It was measured by `tclsh benches/ibis.tcl CORNER` (the same as `make ibis CORNER=...`, wire factors 2), which sweeps the pad cells in ngspice at the corner, writes the tables and a one-corner IBIS file, reads that file back with the IBIS parser of pyibis-ami, and drives its tables (behavioural current sources) and C_comp through the same 40 ohm DRAM driver with 25 ps edges and the same channel as the transistor pads. The transistor pads carry the slice's pad capacitance, termination and receivers biased as in the slice (vref at the mid-swing, the DQS gate held open), with the receiver outputs on their next stages. The run carries 48 PRBS7 bits at 8 Gb/s on DQ and three bursts on DQS, and the error is the largest difference at the pad over the whole run. The bench also prints `file_table_error_pct`, the difference between its own tables and the corner's column of the committed file (0.003 % at every corner, the rounding of the file).

Note that the 10 % limit alone would not catch a wrong C_comp. In a private copy of the tt comparison, C_comp without the 200 fF of the pad gave 7.65 %, twice the C_comp 7.08 % and the termination-off model 110 %. C_comp rests on the transient sweep, and the AC admittance in the table above agrees with it to 1 %. Halving the time step to 0.5 ps moved the error by 0.001 %. With the AC value as C_comp the errors were 0.328, 0.208 and 0.393 %.

You regenerate the file with `make ibis-file`, which runs the bench at tt, ss and ff and then `python3 ibis/venra_ibis.py write` on their tables. The file's header names the command and the sweep decks.
