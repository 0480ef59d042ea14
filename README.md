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

Both delay lines are entry-point lines. The signal enters two cross-coupled complementary chains of tri-state stages at the stage that its code selects and always leaves at the same end, so every code shares the fine stage and the output, and a carry differs only by one stage and its entry gates. Each chain tri-state has its enable devices at the rails, so a stage that idles between reads keeps its inner nodes at the rails and the first edge of a read crosses the line as fast as the later ones. The fine loads are FinFET gates of the same type as the stage they load, with the same wire estimate, so the fine span follows the coarse step over process, supply, temperature and wire loading without calibration. Each sampler clock is made from rising edges only, strobe from the true chain and strobe_b from the complement chain, which keeps the chains' own pull-up and pull-down asymmetry out of the strobe's duty cycle, and the split into the two chains is matched (two inverters on one side, a pass gate and an inverter on the other). DQ runs differentially from the receiver's two matched second stages through the match delay and the deskew line to the samplers, so rising and falling data see the same delay. The trainer places the gate half a ck cycle before the last passing setting, which needs no knowledge of the gate's tap step.

## Results

Every figure is from the schematic (transistors, no layout) or, where marked, from the statistical model, and was made by `signoff run signoff/venra.toml` in the clean-clone CI run of e89223a, with the wire loads of the delay lines and samplers doubled (wire factor 2), as sign-off always runs. That run ended in SIGNOFF OPEN: everything that failed stands on `signoff/pending`, so the slice is not signed off, because only SIGNOFF PASS is. The run of 1145a89 read 6 of its 128 ff bits wrong, although every sampling margin at ff was above 51 ps: the rise sampler's q rose 13 ps but fell 23 ps after the strobe, and the deserializer's replica clock took it at 25.4 ps, so six 1-to-0 changes of the rise samplers' stream were taken late. Commit cf6e6fa delays the replica clock by two 1-fin inverters, to 38.6 ps after the strobe at ff, which leaves 15.3 ps between the latest falling q and its capture (`doc/failures.md`).

The lane trains first at every corner: the model bench's block runs feed the statistical model, the trainer RTL runs on it in Icarus for seven skew cases, and the transistor lane then carries 128 PRBS7 bits (seed 0x7f, four reads of two bursts, mismatch on at seed 1) with the codes trained for bit 0 of the spread case (DQ 40 ps early). Reads 0 and 2 are seamless, each led by the 8 bits before it in the stream. Reads 1 and 3 start from an idle DQ (the DRAM driver off, DQ at 0 V through the termination, until the driver turns on driving low with the preamble). Each margin row takes the worse start and the worse sampler, and every cycle of every read counts, the first one after idle too. No row is shown met on hand-set codes.

| Row (figure) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 errors (lane.errors) | 0 | 0 | 0 | 0 | met |
| Bits compared (lane.bits) | 127 or more | 128 | 128 | 128 | met |
| Eye width at the sampler input (lane.eye_width_ui) | 0.55 UI or more | 0.898 | 0.872 | 0.898 | met |
| Setup margin, worse start and sampler (lane.setup_margin_ps) | 25 ps or more | 51.0 | 44.6 | 52.1 | met |
| Hold margin, worse start and sampler (lane.hold_margin_ps) | 25 ps or more | 48.0 | 47.9 | 51.3 | met |
| Energy, one DQ plus an eighth of the strobe path (lane.energy_pj_bit) | 0.6 pJ/bit or less at tt | 0.155 | 0.116 | 0.216 | met |
| Termination energy (lane.termination_pj_bit) | reported | 0.071 | 0.062 | 0.077 | stretch row |
| Model against transistor eye width (lane.width_error_pct) | 20 % or less | 0.68 | 0.80 | 0.70 | met |
| Model against transistor eye height (lane.height_error_pct) | 20 % or less | 3.57 | 3.59 | 3.61 | met |
| Strobe delay step (dqs_delay.step_ps) | 5 ps or less | 2.28 | 3.09 | 1.68 | met (stretch row of 3 ps missed at ss) |
| Strobe delay reversals at 4 seeds (dqs_delay.reversals) | 0 | 0 | 4 | 0 | missed at ss, pending |
| Strobe delay range (dqs_delay.range_ps) | 150 ps or more | 440 | 613 | 344 | met |
| Deskew step (dq_deskew.step_ps) | 5 ps or less | 3.00 | 4.08 | 2.17 | met |
| Deskew range (dq_deskew.range_ps) | 90 ps or more | 175 | 245 | 137 | met |
| Training clocks, worst skew case (model.training_clocks, model) | 4,000 or less | 2,265 | 2,227 | 2,375 | met |
| Centre against the window midpoint (model.centre_error_steps, model) | 1 step or less | 0.537 | 0.405 | 0.576 | met |
| Downward sweep against upward (model.downward_error_steps, model) | 1 step or less | 0 | 0 | 0 | met |
| Gate opening inside the preamble (model.gate_margin_ps, model) | 0 ps or more | 44.1 | 9.6 | 51.4 | met |
| Timing margin at an estimated 1e-12 error rate (model.margin_1e12_ui, model) | 0.2 UI or more | 0.557 | 0.496 | 0.589 | stretch row, estimate with RJ 1 ps rms and DJ 6 ps peak to peak |
| IBIS pad against the transistor pad (ibis.pad_error_pct) | 10 % of swing or less | 0.288 | 0.173 | 0.350 | met |
| Logic bench (logic.failures, logic.cases) | 0 failures, 10 cases or more | 0, 161 | | | met |
| Entry decoder truth table, codes whose selected entry or fine select is not exactly one (entry_decoder.wrong_codes, project row) | 0 | 0 | 0 | 0 | met |
| OpenROAD flow | | | | | not built yet, pending |

Figures the lane and the block benches print beside the rows, from the same run:

| Figure | Budget | tt | ss | ff |
|---|---|---|---|---|
| Trained codes of the spread case: strobe, deskew of bit 0, gate (cycle, half, tap) | | 134, 58, (1, 0, 1) | 112, 42, (0, 1, 2) | 154, 74, (1, 0, 4) |
| Setup, hold margin from a seamless start (ps) | | 52.0, 53.4 | 45.6, 51.3 | 53.2, 56.5 |
| Setup, hold margin from an idle DQ (ps) | | 51.0, 48.0 | 44.6, 47.9 | 52.1, 51.3 |
| Setup and hold at ss each 32 ps or more and within 4 ps | met at ss | | 44.6, 47.9 | |
| Centre offset of model against transistors (lane.centre_offset_ps) | 2 ps or less | 0.07 | 2.01 | 0.55 |
| Strobe duty error, first cycle of a read (lane.strobe_duty_error_first_ps) | 4 ps | -7.18 | -8.04 | -5.79 |
| Strobe duty error, later cycles (lane.strobe_duty_error_steady_ps) | 1 ps | -2.32 | -2.51 | -1.63 |
| Data path rise less fall delay, receiver input to sampler input, PRBS (lane.data_rise_fall_difference_ps) | 4 ps | -2.19 | -4.96 | -0.99 |
| First pulse after 5 ns of idle against the steady pulse, worst of three codes (dqs_delay, dq_deskew first_edge_excess_ps) | 1 ps | 0.37, 0.37 | 0.73, 0.71 | 0.24, 0.21 |
| Seeded carry sigma, 4 seeds (dqs_delay, dq_deskew carry_sigma_ps) | 0.5 ps | 0.39, 0.37 | 0.58, 0.56 | 0.28, 0.26 |
| Sampler setup / hold, rise and fall samplers (ps) | | -1.87 / 10.12, -1.57 / 9.86 | -2.11 / 15.00, -1.59 / 14.09 | -1.54 / 7.38, -1.44 / 7.29 |
| vref, DQ high level at the pad (V) | | 0.1238, 0.2475 | 0.1310, 0.2619 | 0.1151, 0.2302 |
| Eye at the dq_receiver input, v(dq_pad) against v(vref), transistors: width (UI), height (mV) | | 0.908, 145.3 | 0.906, 153.8 | 0.908, 135.2 |
| The same eye, model: width of the eye without jitter (UI), height of the eye with the 6 ps DJ (mV) | | 0.914, 140.1 | 0.913, 148.3 | 0.915, 130.3 |
| word setup and hold to word_clock (ps) | | 49.6, 945 | 78.2, 915 | 33.3, 963 |
| Shortest word_clock high time (lane.word_clock_high_ps) | | 130.6 | 133.8 | 127.9 |

The budgets in that table are the plan's. The strobe duty error of the first cycle (4 ps) and of the later cycles (1 ps), the data path's rise-fall difference in the lane's PRBS reads at ss (4 ps), the carry sigma at ss (0.5 ps) and the centre offset at ss (2.01 ps against 2 ps; 1.93 ps in the run of 266a758, before the merged decks moved the transistors' sampling point by 0.08 ps) are missed and stand on `signoff/pending`. The data path bench on the same neighbours, whose 16-bit pattern holds no idle start, gives 2.13, 0.69 and 2.03 ps (`tclsh benches/data_path.tcl CORNER`). The model's eye width is compared with the transistors' without jitter, because the transistor run has none, and its height with the 6 ps DJ, as the model prints it.

Read from the ss waveforms of all four reads of that run, the strobe's duty error (strobe rise to the next strobe_b rise, less T/2) is -8.0 ps on the first cycle, -2.5 ps on the second and then decays to -1.1 ps by the last, in the seamless and the idle-start reads alike, and the strobe is high for 114.5 ps on the first cycle against 121.4 ps at the end: the DQS receiver's slow recovery from the first pulse after the preamble. gate_open rises 165 ps before the first gated strobe rise, inside the one-cycle preamble, and falls 46 ps after the last gated falling edge, with 16 gated rises and 16 strobe rises in every read. word_clock rises 1 ns apart for the four words of a read and is high 134 ps between them, but stays high after the last word until the next read's preamble (rises at 2724, 3724, 4724 and 5724 ps, falls at 2858, 3858 and 4858 ps, still high at the end of the run at 6099 ps), because the delayed strobe_b rests high after a read; the logic therefore writes every word on word_clock's rise. The preamble itself and the DQ pad of the idle-start reads around the driver's turn-on were not plotted.

CPU and wall seconds of each bench in that run, against the clean-clone run of 266a758 before the cuts (8 cores shared by every bench at every corner at once; `benches/record_run.py cost` prints them at the end of CI):

| Bench | tt | ss | ff | before (tt, ss, ff) |
|---|---|---|---|---|
| lane (model block runs included), CPU s | 1,142 | 1,107 | 1,796 | 1,620, 1,646, 2,430 |
| lane, wall s | 1,580 | 1,614 | 1,892 | |
| model, CPU s | 449 | 460 | 494 | 606, 608, 642 |
| dqs_delay, CPU s | 1,887 | 2,294 | 2,648 | 2,712, 3,264, 3,852 |
| dq_deskew, CPU s | 607 | 748 | 892 | 864, 1,019, 1,162 |
| entry_decoder, CPU s | 86 | 98 | 124 | not built |
| ibis, CPU s | 22 | 20 | 26 | 26, 25, 28 |
| logic (no corner), CPU s | 28 | | | not printed |

The whole sign-off took 14,948 CPU s, 27 % less than the 20,503 of the run of 266a758, and CI took 2,046 s of wall time (2,778 before), against its 30-minute aim (on `signoff/pending`). A second clean-clone run, of d222570 (a test and the testbenches' shared DRAM model changed), printed the same figures and took 15,461 CPU s and 2,110 s, and a third, of b0a7a71 (tests, testbenches and the SDC changed), the same figures in 15,813 CPU s and 2,167 s, which shows how far the CPU figures move from run to run (23 to 27 % below the run of 266a758). The ff lane is the critical path: 1,892 s of wall time, its block runs side by side and then its four reads. The cuts merge the delay-line stages that never switch and the parallel copies wherever mismatch is off, keep every mismatch draw of the devices that remain, write the lane's sources without breakpoints, and run the model's block runs side by side (`doc/failures.md`, Cost of the sign-off). Against the run of 266a758 no printed figure moved by more than 0.3 ps (figures in ps) or 1 % (the others), apart from the trainer's own figures, which its centring frames change on purpose (training clocks, centre error), the model's eye width error at ss (0.77 to 0.80 %, from an eye 0.0002 UI wider) and dq_deskew's reversals at ss (2 to 3, one carry from +0.019 to -0.042 ps, no row); `python3 benches/record_run.py compare doc/run_266a758.csv doc/run_e89223a.csv --moved` lists them, with the figures that only the later run prints. The fast corner runs the lane and the delay lines with a 1 ps maximum step (2 ps elsewhere), because 2 ps stopped two ff lane reads and left about 0.3 ps rms of error in the ff delay steps.

`doc/wire_loads.md` compares wire factors 1 and 2 on the cells before the changes of this release, and `doc/crossed_corners.md` gives each block's shortest bench at crossed corners on the same earlier cells; neither has been rerun (both on `signoff/pending`). The IBIS model of the pins is `ibis/venra.ibs`, described in `doc/datasheet.md`.

## Set-up and use

The project needs the tools of the machine it runs on (ngspice with the ASAP7 OSDI models under `$PDK_ROOT`, xschem, tclsh, Icarus Verilog, Verilator and Yosys with read_slang) and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

On a fresh machine two commands do all the set-up. The first installs the Python packages, netlists the cells, builds the trainer's testbench and runs the lane at the typical corner: the model's block runs, training on the model, then 128 PRBS7 bits on transistors with the trained codes, printing its figures (about an hour of CPU, up to four ngspice processes at once):

```
make lane
```

The second runs the unit tests and the block checks:

```
make test
```

Other targets run one bench at one corner: `make model`, `make delay-lines`, `make receiver`, `make data-path`, `make sampler`, `make gate`, `make strobe-path`, `make deserializer` and `make ibis`, each with `CORNER=tt`, `ss` or `ff`. Every bench runs with the wire loads of the delay-line and sampler cells doubled (`WIRE_DELAY=2 WIRE_SAMPLER=2`, which the Makefile exports and `signoff/venra.toml` sets in its `[vars]`), because nothing analog is drawn and sign-off judges every row with doubled wire loads. `make wire-loads` reruns the whole sign-off at wire factor 1 in a copy of the tree and records every row and figure in `doc/wire_factor_1.csv`, whatever its verdict (see `doc/wire_loads.md`). `make crossed-corners` runs each block's shortest bench at the crossed corners and writes `doc/crossed_corners.csv` (see `doc/crossed_corners.md`). `make ibis-file` regenerates the IBIS model `ibis/venra.ibs` from the pad sweeps at tt, ss and ff. `make logic` runs the closed-loop logic bench and `make lint` the RTL lint. `make delay-full` runs every delay-line code at 8 seeds (long), and `make signoff` the whole sign-off. `signoff sim signoff/venra.toml BENCH --corner tt` runs one bench under sign-off while you work. `make logic-timing` synthesises the logic on the asap7 SS cells and prints the setup slack of each clock group from OpenSTA (see rtl/README.md). CI (`.ci/run`) installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`, each bench's CPU and wall seconds, the sign-off's CPU total and its critical path (`benches/record_run.py cost`), and its own wall time.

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

The OpenROAD flow of the logic and three of the four planted faults are not built yet, and the wire-load study and the crossed corners were not rerun on this release's cells. Each stands on `signoff/pending`.
