# Venra

Venra is the read data slice of an LPDDR-style DRAM interface: one byte lane of the read path at 8 Gb/s per pin, on ASAP7 FinFETs at 0.7 V (0.665 to 0.735 V), 0 to 105 °C, pre-layout. DQ is single-ended and terminated to ground, and the DRAM forwards a differential strobe (DQS) at 4 GHz, edge-aligned with the data. The slice terminates and receives DQ and DQS, gates the strobe to the read burst, delays it into the middle of each bit, samples DQ on both strobe edges with StrongARM samplers, and deserialises the two 4 Gb/s streams in transistors to an 8-bit word at 1 GHz. One DQ and the whole strobe path are transistors, and the strobe spine carries the loads of the other seven bits.

```
 DRAM bench            channel                 Venra slice (vdd 0.7 V)
 40 ohm, 25 ps ==DQ==> RLGC ladder ==> pad --+-- termination
 vddq 0.5 V                                  +-- dq_receiver -- match_delay -- dq_deskew --+-- sampler (rise) --+
                                vref ------->+                                             +-- sampler (fall) --+-- deserializer --> word[7:0], word_first, word_clock
 DQS_t/DQS_c ======> RLGC ladder ==> pads -+-- termination x2                                  ^ strobe  ^ strobe_b
                                           +-- dqs_receiver -- dqs_gate -- dqs_delay =out/out_b=> strobe_driver --+--> 7 more bits (loads)
 controller: ck 4 GHz, read_enable ------------------^
 logic (RTL): gearbox 2:1 (word_clock) -> read FIFO -> trainer (clk 500 MHz) -> codes
```

Both delay lines are entry-point lines. The signal enters two cross-coupled complementary chains of tri-state stages at the stage that its code selects and always leaves at the same end, so every code shares the fine stage and the output, and a carry differs only by one stage and its entry gates. The fine loads are FinFET gates of the same type as the stage they load, with the same wire estimate, so the fine span follows the coarse step over process, supply, temperature and wire loading without calibration. Each sampler clock is made from rising edges only, strobe from the true chain and strobe_b from the complement chain, which keeps the chains' own pull-up and pull-down asymmetry out of the strobe's duty cycle (the strobe's first pulse after the preamble and the line's first edge after an idle period still add to it, see below). The trainer places the gate half a ck cycle before the last passing setting, which needs no knowledge of the gate's tap step.

## Results

Every figure is from the schematic (transistors, no layout) or, where marked, from the statistical model, and was made by `signoff run signoff/venra.toml` in the clean-clone CI run of 61cb24c, with the wire loads of the delay lines and samplers doubled (wire factor 2), as sign-off always runs. That run ended in SIGNOFF FAIL only because `signoff/pending` still listed a row that it met (training_centre). `signoff/pending` now holds exactly the items that failed there, which gives SIGNOFF OPEN: the slice is not signed off, because only SIGNOFF PASS is. The lane trains first at every corner: the model bench's block runs feed the statistical model, the trainer RTL runs on it in Icarus for seven skew cases, and the transistor lane then carries 128 PRBS7 bits (seed 0x7f, four reads of two seamless bursts, each read led by the 8 bits before it) with the codes trained for bit 0 of the spread case (DQ 40 ps early), mismatch on at seed 1. No row is shown met on hand-set codes. The same rows at wire factor 1 are in `doc/wire_loads.md`.

| Row (figure) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 errors (lane.errors) | 0 | 0 | 0 | 0 | met |
| Bits compared (lane.bits) | 127 or more | 128 | 128 | 128 | met |
| Eye width at the sampler input (lane.eye_width_ui) | 0.55 UI or more | 0.807 | 0.734 | 0.834 | met |
| Setup margin, worse sampler (lane.setup_margin_ps) | 25 ps or more | 50.4 | 43.3 | 52.4 | met |
| Hold margin, worse sampler (lane.hold_margin_ps) | 25 ps or more | 34.3 | 25.9 | 40.6 | met |
| Energy, one DQ plus an eighth of the strobe path (lane.energy_pj_bit) | 0.6 pJ/bit or less at tt | 0.158 | 0.118 | 0.219 | met |
| Termination energy (lane.termination_pj_bit) | reported | 0.071 | 0.062 | 0.078 | stretch row |
| Model against transistor eye width (lane.width_error_pct) | 20 % or less | 1.46 | 1.32 | 1.57 | met |
| Model against transistor eye height (lane.height_error_pct) | 20 % or less | 6.13 | 5.90 | 6.34 | met |
| Strobe delay step (dqs_delay.step_ps) | 5 ps or less | 3.31 | 4.69 | 2.25 | met (stretch row of 3 ps missed at ss) |
| Strobe delay reversals (dqs_delay.reversals) | 0 | 0 | 1 | 0 | missed at ss, pending |
| Strobe delay range (dqs_delay.range_ps) | 150 ps or more | 559 | 795 | 429 | met |
| Deskew step (dq_deskew.step_ps) | 5 ps or less | 2.74 | 4.05 | 1.77 | met, no reversal |
| Deskew range (dq_deskew.range_ps) | 90 ps or more | 222 | 316 | 171 | met |
| Training clocks, worst skew case (model.training_clocks, model) | 4,000 or less | 1,694 | 1,643 | 1,779 | met |
| Centre against the window midpoint (model.centre_error_steps, model) | 1 step or less | 0.546 | 0.455 | 0.713 | met |
| Downward sweep against upward (model.downward_error_steps, model) | 1 step or less | 0 | 0 | 0 | met |
| Gate opening inside the preamble (model.gate_margin_ps, model) | 0 ps or more | 44.1 | 9.6 | 51.4 | met |
| Timing margin at an estimated 1e-12 error rate (model.margin_1e12_ui, model) | 0.2 UI or more | 0.511 | 0.396 | 0.562 | stretch row, estimate with RJ 1 ps rms and DJ 6 ps peak to peak |
| IBIS pad against the transistor pad (ibis.pad_error_pct) | 10 % of swing or less | 0.288 | 0.173 | 0.350 | met |
| Logic bench (logic.failures, logic.cases) | 0 failures, 10 cases or more | 0, 17 | | | met |
| OpenROAD flow | | | | | not built yet, pending |

Figures the lane prints beside its rows:

| Figure | tt | ss | ff |
|---|---|---|---|
| Trained codes of the spread case: strobe, deskew of bit 0, gate (cycle, half, tap) | 129, 45, (1, 0, 1) | 111, 32, (0, 1, 2) | 147, 59, (1, 0, 4) |
| vref, DQ high level at the pad (V) | 0.1238, 0.2475 | 0.1310, 0.2619 | 0.1151, 0.2302 |
| Eye at the dq_receiver input, v(dq_pad) against v(vref), transistors: width (UI), height (mV) | 0.928, 149.3 | 0.925, 157.6 | 0.929, 139.1 |
| The same eye, model (interference only): width (UI), height (mV) | 0.914, 140.1 | 0.913, 148.3 | 0.915, 130.3 |
| Centre offset of model against transistors (ps) | -6.87 | -9.73 | -5.91 |
| Strobe duty error in the reads, strobe rise to next strobe_b rise less T/2, worst cycle (ps) | 14.5 | 17.7 | 10.7 |
| word setup and hold to word_clock (ps) | 48.7, 945 | 76.7, 915 | 32.6, 963 |
| Lane CPU seconds, model block runs included | 3,296 | 3,193 | 4,865 |

At wire factor 1 the same run (the clean-clone CI run of 4fe4217) gave hold margins of 38.0, 31.8 and 43.6 ps, strobe steps of 2.91, 4.01 and 2.03 ps and one reversal at tt and at ff instead of ss. The doubled wire loads cost 6.0 ps of hold margin at ss, 3.6 ps of it in the sampler's own hold, and `doc/wire_loads.md` gives every figure at both factors.

Read from the waveforms of reads 0 and 3 of the factor-1 run of 4fe4217, gate_open rises 146, 157 and 152 ps before the first received strobe rise at tt, ss and ff, about 100 ps into the one-cycle preamble, and falls 31, 45 and 22 ps after the last gated falling edge, whose pulse keeps its full width (123.3 to 124.2 ps). The gate's cells carry no wire factor and its trained settings are the same at factor 2.

Along the strobe path the first pulse of a read is the short one: in the factor-1 run it was high for 117.7 to 119.2 ps at the receiver output against 122 to 124 ps later in the read, 0.1 to 0.4 ps less after the gate, and 108.1 to 114.3 ps at the delay line's true output against 118 to 123 ps later (read 0 at tt, ss and ff). At ss the strobe-path runs put about 5 ps of the receiver's share on the pads' own first differential pulse, which the preamble's interference shortens, so the strobe duty error is 10.7 to 17.7 ps on the worst cycle of the reads against a 4 ps budget. One seeded carry of the strobe line (seed 2, code 263 to 264) reverses at ss by 0.105 ps, where the carry sigma (about 0.6 ps, mostly from the two entry tri-states each carry compares) meets a nominal carry of 1 to 2 ps. The fast corner runs the lane and the delay lines with a 1 ps maximum step (2 ps elsewhere), because 2 ps stopped two ff lane reads and left about 0.3 ps rms of error in the ff delay steps. CI took 5,651 s of wall time on 8 cores, over its 30-minute aim, because the delay-line runs cost 1,300 to 6,600 CPU s a corner and the lane 3,200 to 4,900. Each of these stands on `signoff/pending`, and the block figures are in `doc/datasheet.md`.

Each block's shortest bench was also run at crossed corners inside the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors, and vddq against the slice supply), outside CI, by `make crossed-corners`. No block stopped working there and no row's figure was missed; `doc/crossed_corners.md` gives the figures and the runs that were not made. The IBIS model of the pins is `ibis/venra.ibs`, described in `doc/datasheet.md`.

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

Other targets run one bench at one corner: `make model`, `make delay-lines`, `make receiver`, `make sampler`, `make gate`, `make strobe-path`, `make deserializer` and `make ibis`, each with `CORNER=tt`, `ss` or `ff`. Every bench runs with the wire loads of the delay-line and sampler cells doubled (`WIRE_DELAY=2 WIRE_SAMPLER=2`, which the Makefile exports and `signoff/venra.toml` sets in its `[vars]`), because nothing analog is drawn and sign-off judges every row with doubled wire loads. `make wire-loads` reruns the whole sign-off at wire factor 1 in a copy of the tree and records every row and figure in `doc/wire_factor_1.csv`, whatever its verdict (see `doc/wire_loads.md`). `make crossed-corners` runs each block's shortest bench at the crossed corners and writes `doc/crossed_corners.csv` (see `doc/crossed_corners.md`). `make ibis-file` regenerates the IBIS model `ibis/venra.ibs` from the pad sweeps at tt, ss and ff. `make logic` runs the closed-loop logic bench and `make lint` the RTL lint. `make delay-full` runs every delay-line code at 8 seeds (long), and `make signoff` the whole sign-off. `signoff sim signoff/venra.toml BENCH --corner tt` runs one bench under sign-off while you work. CI (`.ci/run`) installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` and its wall time.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics, with the ASAP7 device symbols in cells/asap7 |
| spice/ | SPICE above the leaves: delay lines, match delay, gate, deserializer, slice, channel |
| benches/ | Tcl bench scripts and the block runs that the model calls |
| model/ | the statistical model, the channel, the case files of the logic bench and the waveform measurements |
| rtl/, tb/ | SystemVerilog logic (gearbox, read FIFO, trainer) and its testbenches, described in rtl/README.md |
| tests/ | unit tests; cases/ holds inputs the project writes, faults/ the planted faults |
| signoff/ | venra.toml, the locked venra.limits.toml and pending |
| doc/ | datasheet, design review, design failures and plots |

The IBIS model, the OpenROAD flow of the logic, the wire-load study and three of the four planted faults are not built yet. Each stands on `signoff/pending`.
