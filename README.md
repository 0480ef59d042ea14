# Venra

Venra is the read data slice of an LPDDR-style DRAM interface: one byte lane of the read path at 8 Gb/s per pin, on ASAP7 FinFETs at 0.7 V (0.665 to 0.735 V), 0 to 105 °C, pre-layout. DQ is single-ended and terminated to ground, and the DRAM forwards a differential strobe (DQS) at 4 GHz, edge-aligned with the data. The slice terminates and receives DQ and DQS, gates the strobe to the read burst, delays it into the middle of each bit, samples DQ on both strobe edges with StrongARM samplers, and deserialises the two 4 Gb/s streams in transistors to an 8-bit word at 1 GHz. One DQ and the whole strobe path are transistors, and the strobe spine carries the loads of the other seven bits.

```
 DRAM bench            channel                 Venra slice (vdd 0.7 V)
 40 ohm, 25 ps ==DQ==> RLGC ladder ==> pad --+-- termination
 vddq 0.5 V                                  +-- dq_receiver =out/out_b=> match_delay ==> dq_deskew ==+-- sampler (rise) --+
                                vref ------->+                                                         +-- sampler (fall) --+-- deserializer --> word[7:0], word_first, word_clock
 DQS_t/DQS_c ======> RLGC ladder ==> pads -+-- termination x2                                              ^ strobe  ^ strobe_b
                                           +-- dqs_receiver -- dqs_gate -- dqs_delay =out/out_b=> strobe_driver --+--> 7 more bits (loads)
 controller: ck 4 GHz, read_enable ------------------^
 logic (RTL): read FIFO, 16 word slots (word_clock) -> pairing and trainer (clk 500 MHz) -> codes
```

## Results

Every figure is from the schematic (transistors, no layout) or, where marked, from the statistical model, and was made by `signoff run signoff/venra.toml` in the clean-clone CI run of 8197d6c, with the wire loads of the delay lines and samplers doubled (wire factor 2), as sign-off always runs. That run ended in SIGNOFF PASS: every item of the specification passed (29 of 29).

The lane trains first at every corner: the model bench's block runs feed the statistical model, the trainer RTL runs on it in Icarus for twelve skew cases, and the transistor lane then carries 128 PRBS7 bits (seed 0x7f, four reads of two bursts, mismatch on at seed 1) with the codes trained for bit 0 of the spread case (DQ 40 ps early). Reads 0 and 2 are seamless, each led by the 8 bits before it in the stream. Reads 1 and 3 start from an idle DQ (the DRAM driver off, DQ at 0 V through the termination, until the driver turns on driving low with the preamble) with the receivers powered down: read 1 starts 001, so a rise sampler takes the first 1 after idle, and read 3 starts at the first 01 of its stretch of the stream, so a fall sampler does. One more idle read of one burst runs at each of mismatch seeds 2, 3 and 4, and the lane prints the margins of the seed with the largest steady strobe duty error beside those of seed 1. Each margin row takes the worse start and the worse sampler at seed 1, and every cycle of every read counts, the first one after idle too. No row is shown met on hand-set codes.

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

Figures the lane and the block benches print beside the rows, from the same run:

| Figure | Budget | tt | ss | ff |
|---|---|---|---|---|
| Trained codes of the spread case: strobe, deskew of bit 0, gate (cycle, half, tap) | | 132, 49, (1, 0, 0) | 116, 39, (0, 1, 2) | 151, 63, (1, 0, 4) |
| Setup, hold margin from a seamless start (ps) | | 55.0, 47.2 | 51.1, 44.2 | 53.9, 52.0 |
| Setup, hold margin from an idle DQ (ps) | | 53.6, 49.1 | 49.9, 46.0 | 51.9, 53.2 |
| Setup, hold of the first 1 after idle, rise sampler (ps) | | 53.6, 51.3 | 53.0, 50.0 | 51.9, 54.9 |
| Setup, hold of the first 1 after idle, fall sampler (ps) | | 55.2, 49.6 | 53.4, 50.0 | 53.6, 53.2 |
| Seed with the largest steady strobe duty error over seeds 1 to 4, its setup and hold margin (ps) | | 1: 53.6, 47.2 | 1: 49.9, 44.2 | 1: 51.9, 52.0 |
| Capture margin of q to the deserializer's clock, rise and fall sampler (lane.capture_margin_rise_ps, _fall_ps) | | 22.1, 40.4 | 31.7, 57.9 | 16.1, 29.9 |
| Centre offset of model against transistors (lane.centre_offset_ps) | 2 ps or less | -0.09 | 0.27 | 2.03 |
| Strobe duty error, first cycle of a read (lane.strobe_duty_error_first_ps) | 4 ps | -2.14 | -3.72 | -1.69 |
| Strobe duty error, later cycles, seed 1 and the worst seed (lane.strobe_duty_error_steady_ps, _worst_duty_ps) | 1 ps | 4.50, 4.50 | 3.45, 3.45 | 4.07, 4.07 |
| The model's steady strobe duty error, lowest and highest over its 4 strobe seeds (lane.model_strobe_duty_error_steady_min_ps, _max_ps) | | -2.74, 1.38 | -3.23, 1.99 | -1.49, 0.30 |
| Data path rise less fall delay, receiver input to sampler input, PRBS (lane.data_rise_fall_difference_ps) | 4 ps | -2.48 | -6.08 | -1.46 |
| Seeded carry sigma, 4 seeds (dqs_delay, dq_deskew carry_sigma_ps) | 0.5 ps | 0.30, 0.28 | 0.45, 0.43 | 0.22, 0.21 |
| Smallest seeded carry of the strobe line (dqs_delay.carry_min_ps) | above 0 | 1.31 | 1.47 | 1.01 |
| Sampler setup / hold, rise and fall samplers (ps) | | -1.87 / 10.12, -1.57 / 9.86 | -2.11 / 15.00, -1.59 / 14.09 | -1.54 / 7.38, -1.44 / 7.29 |
| word setup and hold to word_clock (ps) | | 49.6, 944 | 78.0, 914 | 33.3, 963 |
| DQ path and strobe path share of the energy (lane.dq_path_pj_bit, lane.strobe_path_pj_bit) | | 0.137, 0.024 | 0.106, 0.018 | 0.196, 0.033 |
| Idle power with the receivers powered down (lane.idle_power_uw, µW) | | 14.16 | 12.23 | 19.90 |
| Energy per bit at 100, 50 and 10 % read duty, idle power included (lane.energy_duty_*_pj_bit) | | 0.161, 0.163, 0.177 | 0.125, 0.126, 0.139 | 0.228, 0.231, 0.251 |
| power_down falling ahead of the first DQS_t rise, stray receiver edges on wake-up (ps; strobe, DQ) | | 142.8; 0, 0 | 144.5; 0, 0 | 141.3; 0, 0 |

The budgets in that table are the plan's. The strobe duty error of the later cycles (1 ps) is missed and stands on `signoff/pending`; at seed 1, the worst of the lane's four seeds in this run, it lies outside the model's own extremes, whose strobe-path seeds draw other devices. The first cycle is inside its 4 ps budget in this run, where the run of c24cf7b, with other draws, had -8.2 ps at ss. The model's centre lies 2.03 ps from the transistors' at ff, just over its 2 ps budget (on `signoff/pending`). The model's eye width is compared with the transistors' without jitter, because the transistor run has none, and its height with the 6 ps DJ, as the model prints it.

Between reads the controller raises power_down, which switches both receivers' tail gates to vdd while their shared biases stay on; a charge store, cleared while powered down and joined to the bias on wake-up, takes back the tail gates' charge. In the receiver bench the receivers wake within 62.5 ps at ss and tt and 31.25 ps at ff with every edge within 1 ps of a receiver that stayed on, and the bias kick is 6 to 10 mV (`tclsh benches/receiver.tcl CORNER` on 23e6db2). The energy per bit at 10 % read duty is the read energy plus the powered-down idle power over the bits actually read; before power-down the same duty would have cost about 1 pJ/bit.

This release mends the centring. Before it the deskew line's stages were the strobe line's own, so both lines had one step, the trainer's eight centring frames moved the window by whole codes, and skews within ±40 ps could centre up to 1.12 codes and 1.14 mean steps from the middle of the common window. The deskew stages now have seven-fin chains against the strobe line's eight (cells/deskew_stage.sch), which makes the deskew step 1.10 strobe steps at every corner, and the trainer keeps the frame whose middle lies nearest a strobe code. The model bench trains five more skew cases, centre_1 to centre_5, at which the earlier trainer missed, and judges the centre by the larger of its error in codes and in mean strobe steps of time. Over a 0.1 ps skew grid and 1,000 random skews at each corner and duty extreme (`make centre-sweep`, 10,806 cases on the tables of `make model` on 8fb4a94) the centre lies within 0.655 steps of the middle, where the earlier line and trainer reached 1.235, and the logic bench's 161 runs in the run of 8197d6c lie within 0.456 steps. The deskew line's fine span rose to 0.84 to 0.89 of its coarse step, and its smallest seeded carry is 0.91 ps (at ff_hot_low, `doc/crossed_corners.md`). The strobe line is unchanged, with its step at ss of 4.17 ps (the 3 ps stretch row stays missed). Over mismatch seeds 1 to 4 the data-path bench's rise-fall difference (pad to sampler inputs, deskew code 0) reaches 5.7 ps at ss against the plan's 4 ps budget, which the lane's single seed does not show (`doc/data_path_crossings.md`, on `signoff/pending`). The deserializer's capture margins at 8 seeds are in `doc/deserializer_margins.md`.

Four planted faults, each a patch under `tests/faults/` that sign-off applies to a copy and reruns the benches of the row it names at every corner, must turn a passing row into a failing one:

| Fault (tests/faults/) | Slip | Row it fails | Figure with the slip |
|---|---|---|---|
| entry_select_swap.patch | entries 26 and 27 of the strobe line take each other's low predecode line | entry_decoder | 16 wrong codes at every corner |
| strobe_fine_select_reversed.patch | the strobe line's fine selects read the three fine code bits in reverse order | training_centre (model) | 4.00 to 4.08 steps against 1 |
| trainer_centre_slip.patch | the trainer sets the strobe to half the code it keeps | logic_bench | 158 failed runs |
| flow_late_derate_slip.patch | the late derate line of the timing scripts is a copy of the early one | logic_timing_derate | -5.00 % against 5 % |

The figures with the slip are those of the run of 8197d6c, in which sign-off caught all four (faults: 4 of 4 passed): 16 wrong codes at every corner, centre errors of 4.000, 4.075 and 4.046 steps at tt, ss and ff, 158 failed runs, and a derate of -5.00 %.

The logic goes through the kit's stock OpenROAD flow (`make flow`, flow/config.mk and flow/run_flow.tcl, described in rtl/README.md): routed with 0 violations, and with the 5 % derate 0.0 ps of setup slack at the slow corner (the slot latch borrows time) and 3.2 and 17.5 ps of hold slack at the slow and fast corners. The slow corner's worst hold path now runs between two flip-flops of the read FIFO on word_clock's fall and rise (33.7 ps in the run of 7e6cff6, on the slot latch's path), after the trainer's added cells changed the placement. The flow bench took 3,308 CPU s against its 900 s budget (on `signoff/pending`), 11,235 nets against about 10,800 before.

CPU and wall seconds of each bench in that run (8 cores shared by every bench at every corner; `benches/record_run.py cost` prints them at the end of CI):

| Bench | tt | ss | ff | run of 7e6cff6 (tt, ss, ff) |
|---|---|---|---|---|
| lane (model block runs included), CPU s | 1,573 | 1,512 | 2,599 | 1,518, 1,438, 2,455 |
| lane, wall s | 1,839 | 1,875 | 2,262 | 1,771, 1,793, 2,124 |
| model, CPU s | 512 | 535 | 596 | 484, 482, 525 |
| dqs_delay, CPU s | 2,046 | 2,446 | 2,907 | 1,956, 2,338, 2,716 |
| dq_deskew, CPU s | 673 | 782 | 1,008 | 625, 726, 939 |
| entry_decoder, CPU s | 102 | 118 | 148 | 88, 102, 130 |
| ibis, CPU s | 28 | 28 | 37 | 25, 24, 32 |
| logic (no corner), CPU s | 32 | | | 28 |
| logic_timing (no corner), CPU s | 18 | | | 15 |
| flow (no corner), CPU s and wall s | 3,308, 1,417 | | | 2,534, 1,096 |

The spec part took 21,007 CPU s against 19,178 in the run of 7e6cff6. The benches whose circuits did not change took 4 to 16 % more (dqs_delay 7,399 against 7,010 CPU s, entry_decoder 368 against 320), so this run ran under more contention for the 8 cores than that one. The five new skew cases add about 20 trainer runs a corner to the model bench, under 5 CPU s, and the seven-fin deskew stages change no device count. The flow's detailed routing took 2,992 CPU s on 11,235 nets. The whole sign-off took 22,711 CPU s over its 29 runs (20,825 in the run of 7e6cff6), and CI took 3,953 s of wall time against its 30-minute aim (on `signoff/pending`); the ff lane, 2,262 s of wall time, is the critical path.

`doc/crossed_corners.md` gives both delay lines' seeded runs at ss_cold and ff_hot_low on today's lines (no reversal, smallest seeded carry 1.01 ps on the strobe line and 0.91 ps on the deskew line); its other tables and `doc/wire_loads.md` predate today's cells and were not rerun (both on `signoff/pending`). The IBIS model of the pins is `ibis/venra.ibs`, regenerated on today's receivers (`make ibis-file` on fbe86b1) and described in `doc/datasheet.md`.

## Design

Both delay lines are entry-point lines. The signal enters two cross-coupled complementary chains of tri-state stages at the stage that its code selects and always leaves at the same end, so every code shares the fine stage and the output, and a carry differs only by one stage and its entry gates. Each chain tri-state has its enable devices at the rails, so a stage that idles between reads keeps its inner nodes at the rails and the first edge of a read crosses the line as fast as the later ones. The fine loads are FinFET gates of the same type as the stage they load, with the same wire estimate, so the fine span follows the coarse step over process, supply, temperature and wire loading without calibration. Each sampler clock is made from rising edges only, strobe from the true chain and strobe_b from the complement chain, which keeps the chains' own pull-up and pull-down asymmetry out of the strobe's duty cycle, and the split into the two chains is matched (two inverters on one side, a pass gate and an inverter on the other). DQ runs differentially from the receiver's two matched second stages through the match delay and the deskew line to the samplers, so rising and falling data see the same delay. The deskew line's stages have seven-fin chains against the strobe line's eight, so one deskew code moves the data 1.10 strobe steps. The trainer uses that vernier to centre the strobe: it bisects the common window in eight frames one deskew code apart, each a tenth of a code further past a whole code, takes their mean middle, and keeps the frame whose middle lies nearest a strobe code, with every deskew code raised by that frame's number. The trainer places the gate half a ck cycle before the last passing setting, which needs no knowledge of the gate's tap step.

## Set-up and use

The project needs the tools of the machine it runs on (ngspice with the ASAP7 OSDI models under `$PDK_ROOT`, xschem, tclsh, Icarus Verilog, Verilator, Yosys with read_slang, and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`) and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

On a fresh machine two commands do all the set-up. The first installs the Python packages, netlists the cells, builds the trainer's testbench and runs the lane at the typical corner: the model's block runs, training on the model, then 128 PRBS7 bits on transistors with the trained codes, printing its figures (about 1,573 CPU seconds in the clean-clone sign-off run of 8197d6c, up to seven ngspice processes at once):

```
make lane
```

The second runs the unit tests and the block checks:

```
make test
```

Other targets run one bench at one corner: `make model`, `make delay-lines`, `make receiver`, `make data-path`, `make sampler`, `make gate`, `make strobe-path`, `make deserializer` and `make ibis`, each with `CORNER=tt`, `ss` or `ff`. Every bench runs with the wire loads of the delay-line and sampler cells doubled (`WIRE_DELAY=2 WIRE_SAMPLER=2`, which the Makefile exports and `signoff/venra.toml` sets in its `[vars]`), because nothing analog is drawn and sign-off judges every row with doubled wire loads. `make wire-loads` reruns the sign-off's spec items at wire factor 1 in a copy of the tree and records every row and figure in `doc/wire_factor_1.csv`, whatever its verdict (see `doc/wire_loads.md`). `make crossed-corners` runs each block's bench at the crossed corners (the delay lines with their seeded carries) and writes `doc/crossed_corners.csv` (see `doc/crossed_corners.md`). `make ibis-file` regenerates the IBIS model `ibis/venra.ibs` from the pad sweeps at tt, ss and ff. `make logic` runs the closed-loop logic bench and `make lint` the RTL lint. `make centre-sweep` trains the RTL on a 0.1 ps skew grid and 1,000 random skews at each corner and duty extreme of `make model`'s tables and prints the worst centre error (about 13 CPU minutes). `make delay-full` runs every delay-line code at 8 seeds (long), and `make signoff` the whole sign-off. `signoff sim signoff/venra.toml BENCH --corner tt` runs one bench under sign-off while you work. `make logic-timing` synthesises the logic on the asap7 SS cells and prints the setup slack of each clock group from OpenSTA, and `make flow` runs the logic through the stock OpenROAD flow to detailed routing and times it at the slow and fast corners (see rtl/README.md). `make plots RUN=build/signoff/venra/spec RUN_NAME=...` redraws the plots in doc/ from a finished sign-off run. CI (`.ci/run`) installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`, each bench's CPU and wall seconds, the sign-off's CPU total and its critical path (`benches/record_run.py cost`), and its own wall time.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics, with the ASAP7 device symbols in cells/asap7 |
| spice/ | SPICE above the leaves: delay lines, match delay, gate, deserializer, slice, channel; spice/testbench/ holds each bench's fixed circuit as a plain deck |
| benches/ | Tcl bench scripts and the block runs that the model calls |
| model/ | the statistical model, the channel, the trainer's model runs and the case files of the logic bench |
| measure/ | the waveform measurements that the benches call |
| flow/ | the logic's OpenROAD configuration, constraints and flow script |
| rtl/, tb/ | SystemVerilog logic (read FIFO, trainer) and its testbenches, described in rtl/README.md |
| tests/ | unit tests; cases/ holds inputs the project writes, faults/ the planted faults |
| signoff/ | venra.toml, the locked venra.limits.toml and pending |
| doc/ | datasheet, design review, design failures, and the plots with their generators in doc/plots/ |

The wire-load study and most of the crossed corners were not rerun on this release's cells, and the write path is not built. Each stands on `signoff/pending`, with every budget still missed.
