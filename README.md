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

Every figure is from the schematic (transistors, no layout) or, where marked, from the statistical model, and was made by `signoff run signoff/venra.toml` in the clean-clone CI run of c24cf7b, with the wire loads of the delay lines and samplers doubled (wire factor 2), as sign-off always runs. That run ended in SIGNOFF OPEN: everything that failed stands on `signoff/pending`, so the slice is not signed off, because only SIGNOFF PASS is.

The lane trains first at every corner: the model bench's block runs feed the statistical model, the trainer RTL runs on it in Icarus for seven skew cases, and the transistor lane then carries 128 PRBS7 bits (seed 0x7f, four reads of two bursts, mismatch on at seed 1) with the codes trained for bit 0 of the spread case (DQ 40 ps early). Reads 0 and 2 are seamless, each led by the 8 bits before it in the stream. Reads 1 and 3 start from an idle DQ (the DRAM driver off, DQ at 0 V through the termination, until the driver turns on driving low with the preamble). Each margin row takes the worse start and the worse sampler, and every cycle of every read counts, the first one after idle too. No row is shown met on hand-set codes.

| Row (figure) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 errors on transistors (lane.errors) | 0 | 0 | 0 | 0 | met |
| Bits compared (lane.bits) | 127 or more | 128 | 128 | 128 | met |
| Eye width at the sampler input (lane.eye_width_ui) | 0.55 UI or more | 0.889 | 0.886 | 0.886 | met |
| Setup margin, worse start and sampler (lane.setup_margin_ps) | 25 ps or more | 51.0 | 46.3 | 50.7 | met |
| Hold margin, worse start and sampler (lane.hold_margin_ps) | 25 ps or more | 48.0 | 46.0 | 51.2 | met |
| Energy, one DQ plus an eighth of the strobe path (lane.energy_pj_bit) | 0.6 pJ/bit or less at tt | 0.154 | 0.117 | 0.217 | met |
| Termination energy (lane.termination_pj_bit) | reported | 0.071 | 0.062 | 0.077 | stretch row |
| Model against transistor eye width (lane.width_error_pct) | 20 % or less | 0.68 | 0.80 | 0.70 | met |
| Model against transistor eye height (lane.height_error_pct) | 20 % or less | 3.57 | 3.59 | 3.61 | met |
| Strobe delay step (dqs_delay.step_ps) | 5 ps or less | 2.28 | 3.09 | 1.68 | met (stretch row of 3 ps missed at ss) |
| Strobe delay reversals at 4 seeds (dqs_delay.reversals) | 0 | 0 | 4 | 0 | missed at ss, pending |
| Strobe delay range (dqs_delay.range_ps) | 150 ps or more | 440 | 613 | 344 | met |
| Deskew step (dq_deskew.step_ps) | 5 ps or less | 2.98 | 4.14 | 2.27 | met |
| Deskew range (dq_deskew.range_ps) | 90 ps or more | 176 | 244 | 137 | met |
| Training clocks, worst skew case (model.training_clocks, model) | 4,000 or less | 2,226 | 2,227 | 2,349 | met |
| Centre against the window midpoint (model.centre_error_steps, model) | 1 step or less | 0.587 | 0.710 | 0.422 | met |
| Downward sweep against upward (model.downward_error_steps, model) | 1 step or less | 0 | 0 | 0 | met |
| Gate opening inside the preamble (model.gate_margin_ps, model) | 0 ps or more | 44.1 | 9.6 | 51.4 | met |
| Timing margin at an estimated 1e-12 error rate (model.margin_1e12_ui, model) | 0.2 UI or more | 0.549 | 0.486 | 0.579 | stretch row, estimate with RJ 1 ps rms and DJ 6 ps peak to peak |
| IBIS pad against the transistor pad (ibis.pad_error_pct) | 10 % of swing or less | 0.288 | 0.173 | 0.350 | met |
| Entry decoder, codes whose selects are not exactly their own (entry_decoder.wrong_codes, project row) | 0 | 0 | 0 | 0 | met |
| Logic bench (logic.failures, logic.cases) | 0 failures, 10 cases or more | 0, 161 | | | met, no corner |
| Flow setup slack, slow and fast corner, 5 % derate (flow.setup_slack_slow_ps, flow.setup_slack_fast_ps) | 0 ps or more | 0.0, 0.0 | | | met, the flow's own corners |
| Flow hold slack, slow and fast corner, 5 % derate (flow.hold_slack_slow_ps, flow.hold_slack_fast_ps) | 0 ps or more | 33.7, 16.2 | | | met, the flow's own corners |
| Route violations after detailed routing (flow.route_violations) | 0 | 0 | | | met |
| Derate (flow.derate_pct) | 5 % or more | 5.00 | | | met |

Figures the lane and the block benches print beside the rows, from the same run:

| Figure | Budget | tt | ss | ff |
|---|---|---|---|---|
| Trained codes of the spread case: strobe, deskew of bit 0, gate (cycle, half, tap) | | 133, 57, (1, 0, 1) | 113, 42, (0, 1, 2) | 155, 75, (1, 0, 4) |
| Setup, hold margin from a seamless start (ps) | | 52.0, 53.7 | 47.4, 51.3 | 52.3, 56.4 |
| Setup, hold margin from an idle DQ (ps) | | 51.0, 48.0 | 46.3, 46.0 | 50.7, 51.2 |
| Centre offset of model against transistors (lane.centre_offset_ps) | 2 ps or less | 0.07 | 0.40 | 0.63 |
| Strobe duty error, first cycle of a read (lane.strobe_duty_error_first_ps) | 4 ps | -7.05 | -8.21 | -5.86 |
| Strobe duty error, later cycles (lane.strobe_duty_error_steady_ps) | 1 ps | -2.40 | -2.70 | -1.69 |
| Data path rise less fall delay, receiver input to sampler input, PRBS (lane.data_rise_fall_difference_ps) | 4 ps | -0.69 | -3.13 | 0.42 |
| Seeded carry sigma, 4 seeds (dqs_delay, dq_deskew carry_sigma_ps) | 0.5 ps | 0.39, 0.36 | 0.58, 0.55 | 0.28, 0.26 |
| Sampler setup / hold, rise and fall samplers (ps) | | -1.87 / 10.12, -1.57 / 9.86 | -2.11 / 15.00, -1.59 / 14.09 | -1.54 / 7.38, -1.44 / 7.29 |
| word setup and hold to word_clock (ps) | | 49.5, 945 | 78.2, 915 | 33.3, 963 |
| Shortest word_clock high time (lane.word_clock_high_ps) | | 130.5 | 134.0 | 127.9 |
| DQ path and strobe path share of the energy (lane.dq_path_pj_bit, lane.strobe_path_pj_bit) | | 0.132, 0.022 | 0.100, 0.017 | 0.187, 0.029 |

The budgets in that table are the plan's. The strobe duty error of the first cycle (4 ps) and of the later cycles (1 ps) and the carry sigma at ss (0.5 ps) are missed and stand on `signoff/pending`. The model's eye width is compared with the transistors' without jitter, because the transistor run has none, and its height with the 6 ps DJ, as the model prints it. The DQ input pair's true-side NMOS went from 4 to 6 fins in this release, which holds rising data back about 1.9 ps at ss: the data path's rise-fall difference in the lane went from -4.96 to -3.13 ps at ss and the centre offset from 2.01 to 0.40 ps, the worse margin at ss rose from 44.6 to 46.1 ps, and the estimated margin at 1e-12 fell from 0.496 to 0.486 UI (`doc/failures.md`, Open rows).

Four planted faults, each a patch under `tests/faults/` that sign-off applies to a copy and reruns at every corner, must turn a passing row into a failing one:

| Fault (tests/faults/) | Slip | Row it fails | Figure with the slip |
|---|---|---|---|
| entry_select_swap.patch | entries 26 and 27 of the strobe line take each other's low predecode line | entry_decoder | 16 wrong codes at every corner |
| strobe_fine_select_reversed.patch | the strobe line's fine selects read the three fine code bits in reverse order | training_centre (model) | 3.1 to 4 steps against 1 |
| trainer_centre_slip.patch | the trainer sets the strobe to half the middle of the common window | logic_bench | 158 failed runs |
| flow_late_derate_slip.patch | the late derate line of the flow's timing is a copy of the early one | flow_derate | -5 % against 5 % |

Sign-off caught all four (faults: 4 of 4 passed).

The logic goes through the kit's stock OpenROAD flow (`make flow`, flow/config.mk and flow/run_flow.tcl, described in rtl/README.md): routed with 0 violations, and with the 5 % derate 0.0 ps of setup slack at both corners (the slot latch borrows time, and the paths from it have 304.6 ps at the slow corner) and 33.7 and 16.2 ps of hold slack at the slow and fast corners. The flow bench took 2,568 CPU s against its 900 s budget (on `signoff/pending`).

Read from the ss waveforms of all four reads of the clean-clone run of e89223a (the strobe path is the same in this release), the strobe's duty error (strobe rise to the next strobe_b rise, less T/2) is -8.0 ps on the first cycle, -2.5 ps on the second and then decays to -1.1 ps by the last, in the seamless and the idle-start reads alike: the DQS receiver's slow recovery from the first pulse after the preamble. gate_open rises 165 ps before the first gated strobe rise, inside the one-cycle preamble, and falls 46 ps after the last gated falling edge, with 16 gated rises and 16 strobe rises in every read. word_clock rises 1 ns apart for the four words of a read and is high 134 ps between them, but stays high after the last word until the next read's preamble, because the delayed strobe_b rests high after a read; the logic therefore writes every word on word_clock's rise. `doc/sampler_eye_ss.png` shows the eye at both samplers' inputs in that run, the first bit after idle included.

CPU and wall seconds of each bench in that run (8 cores shared by every bench at every corner; `benches/record_run.py cost` prints them at the end of CI):

| Bench | tt | ss | ff | run of e89223a (tt, ss, ff) |
|---|---|---|---|---|
| lane (model block runs included), CPU s | 1,233 | 1,189 | 1,923 | 1,142, 1,107, 1,796 |
| lane, wall s | 1,738 | 1,770 | 2,079 | 1,580, 1,614, 1,892 |
| model, CPU s | 514 | 492 | 530 | 449, 460, 494 |
| dqs_delay, CPU s | 2,038 | 2,460 | 2,835 | 1,887, 2,294, 2,648 |
| dq_deskew, CPU s | 640 | 782 | 1,015 | 607, 748, 892 |
| entry_decoder, CPU s | 91 | 104 | 129 | 86, 98, 124 |
| ibis, CPU s | 22 | 21 | 27 | 22, 20, 26 |
| logic (no corner), CPU s | 29 | | | 28 |
| flow (no corner), CPU s and wall s | 2,568, 1,083 | | | not built |
| faults: entry_select_swap, strobe_fine_select_reversed (per corner); trainer_centre_slip, flow_late_derate_slip, CPU s | 90, 423 | 103, 445 | 126, 486 | not built; 20, 2,521 |

The whole sign-off took 22,854 CPU s over its 28 runs (spec 18,640 s, of which the flow 2,568; faults 4,213 s, of which the flow fault 2,521), and CI took 4,065 s of wall time against its 30-minute aim (on `signoff/pending`). Without the flow the spec's benches took 16,073 CPU s, 8 % more than the 14,928 of the run of e89223a, with the same decks apart from the DQ input pair; the three earlier clean-clone runs of the same code moved by up to 6 % from each other. The sign-off ran at most eight runs at once and started the flow only after the corners' simulations, so the spec part took 2,872 s and the faults 1,021 s after it. Listing the flow first in signoff/venra.toml did not move it forward in a second clean-clone run, of e6e592f, which printed the same figures as the run of c24cf7b and took 22,423 CPU s and 3,982 s of wall time. The cuts that brought the sign-off from 20,503 CPU s (run of 266a758) to about 15,000 are described in `doc/failures.md` (Cost of the sign-off). `python3 benches/record_run.py compare doc/run_e89223a.csv doc/run_c24cf7b.csv --moved` lists every figure that moved by more than 0.3 ps or 1 % against the run of e89223a: the data path, the lane's margins and the trained codes after the input pair change, dq_deskew's ss reversals (3 to 1, no row) and the IBIS file's table error (0.003 to 0.006 %, because the pad tables moved by the receiver's new load while the committed file was not regenerated).

`doc/wire_loads.md` compares wire factors 1 and 2 on the cells before the changes of the last three releases, and `doc/crossed_corners.md` gives each block's shortest bench at crossed corners on the same earlier cells; neither has been rerun (both on `signoff/pending`). The IBIS model of the pins is `ibis/venra.ibs`, described in `doc/datasheet.md`.

## Design

Both delay lines are entry-point lines. The signal enters two cross-coupled complementary chains of tri-state stages at the stage that its code selects and always leaves at the same end, so every code shares the fine stage and the output, and a carry differs only by one stage and its entry gates. Each chain tri-state has its enable devices at the rails, so a stage that idles between reads keeps its inner nodes at the rails and the first edge of a read crosses the line as fast as the later ones. The fine loads are FinFET gates of the same type as the stage they load, with the same wire estimate, so the fine span follows the coarse step over process, supply, temperature and wire loading without calibration. Each sampler clock is made from rising edges only, strobe from the true chain and strobe_b from the complement chain, which keeps the chains' own pull-up and pull-down asymmetry out of the strobe's duty cycle, and the split into the two chains is matched (two inverters on one side, a pass gate and an inverter on the other). DQ runs differentially from the receiver's two matched second stages through the match delay and the deskew line to the samplers, so rising and falling data see the same delay. The trainer places the gate half a ck cycle before the last passing setting, which needs no knowledge of the gate's tap step.

## Set-up and use

The project needs the tools of the machine it runs on (ngspice with the ASAP7 OSDI models under `$PDK_ROOT`, xschem, tclsh, Icarus Verilog, Verilator, Yosys with read_slang, and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`) and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

On a fresh machine two commands do all the set-up. The first installs the Python packages, netlists the cells, builds the trainer's testbench and runs the lane at the typical corner: the model's block runs, training on the model, then 128 PRBS7 bits on transistors with the trained codes, printing its figures (about 1,200 CPU seconds in the clean-clone sign-off run, up to four ngspice processes at once):

```
make lane
```

The second runs the unit tests and the block checks:

```
make test
```

Other targets run one bench at one corner: `make model`, `make delay-lines`, `make receiver`, `make data-path`, `make sampler`, `make gate`, `make strobe-path`, `make deserializer` and `make ibis`, each with `CORNER=tt`, `ss` or `ff`. Every bench runs with the wire loads of the delay-line and sampler cells doubled (`WIRE_DELAY=2 WIRE_SAMPLER=2`, which the Makefile exports and `signoff/venra.toml` sets in its `[vars]`), because nothing analog is drawn and sign-off judges every row with doubled wire loads. `make wire-loads` reruns the whole sign-off at wire factor 1 in a copy of the tree and records every row and figure in `doc/wire_factor_1.csv`, whatever its verdict (see `doc/wire_loads.md`). `make crossed-corners` runs each block's shortest bench at the crossed corners and writes `doc/crossed_corners.csv` (see `doc/crossed_corners.md`). `make ibis-file` regenerates the IBIS model `ibis/venra.ibs` from the pad sweeps at tt, ss and ff. `make logic` runs the closed-loop logic bench and `make lint` the RTL lint. `make delay-full` runs every delay-line code at 8 seeds (long), and `make signoff` the whole sign-off. `signoff sim signoff/venra.toml BENCH --corner tt` runs one bench under sign-off while you work. `make logic-timing` synthesises the logic on the asap7 SS cells and prints the setup slack of each clock group from OpenSTA, and `make flow` runs the logic through the stock OpenROAD flow to detailed routing and times it at the slow and fast corners (see rtl/README.md). `make plots RUN=build/signoff/venra/spec RUN_NAME=...` redraws the plots in doc/ from a finished sign-off run. CI (`.ci/run`) installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`, each bench's CPU and wall seconds, the sign-off's CPU total and its critical path (`benches/record_run.py cost`), and its own wall time.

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

The wire-load study and the crossed corners were not rerun on this release's cells, and the write path is not built. Each stands on `signoff/pending`, with every budget still missed.
