# Venra

Venra is the read data slice of an LPDDR-style DRAM interface: one byte lane of the read path at 8 Gb/s per pin, on ASAP7 FinFETs at 0.7 V (0.665 to 0.735 V), 0 to 105 °C, pre-layout. DQ is single-ended and terminated to ground, and the DRAM forwards a differential strobe (DQS) at 4 GHz, edge-aligned with the data. The slice terminates and receives DQ and DQS, gates the strobe to the read burst, delays it into the middle of each bit, samples DQ on both strobe edges with StrongARM samplers, and deserialises the two 4 Gb/s streams in transistors to an 8-bit word at 1 GHz. One DQ and the whole strobe path are transistors, and the strobe spine carries the loads of the other seven bits.

```
 DRAM bench            channel                 Venra slice (vdd 0.7 V)
 40 ohm, 25 ps ==DQ==> RLGC ladder ==> pad --+-- termination
 vddq 0.5 V                                  +-- dq_receiver -- match_delay -- dq_deskew --+-- sampler (rise) --+
                                vref ------->+                                             +-- sampler (fall) --+-- deserializer --> word[7:0], word_first, word_clock
 DQS_t/DQS_c ======> RLGC ladder ==> pads -+-- termination x2                                  ^ strobe  ^ strobe_b
                                           +-- dqs_receiver -- dqs_gate -- dqs_delay -- strobe_driver --+--> 7 more bits (loads)
 controller: ck 4 GHz, read_enable ------------------^
```

Both delay lines take a tap at every inverter of two cross-coupled complementary chains, and their fine loads are FinFET gates of the same type as the stage they load, with the same wire estimate, so the fine span follows the coarse step over process, supply, temperature and wire loading without calibration. The gate is placed half a ck cycle before the last passing setting, which needs no knowledge of the gate's tap step.

## Results

Every figure is from the schematic (transistors, no layout) and was made by `signoff run signoff/venra.toml` in a clean clone (the CI run of this release), whose report is `build/signoff/venra/report.json`. The lane carries 128 PRBS7 bits (seed 0x7f, four reads of two seamless bursts) through the channel at each corner, with hand-set codes: strobe code 88, 81 and 98, deskew code 88, gate at half 1 of ck cycle 1 (tap 0 at tt and ss, tap 2 at ff), DQ 40 ps early.

| Row (figure) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 errors (lane.errors) | 0 | 0 | 0 | 0 | met at every corner (prbs_typical, prbs_corners) |
| Bits compared (lane.bits) | 127 or more | 128 | 128 | 128 | met |
| Eye width at the sampler input (lane.eye_width_ui) | 0.55 UI or more | 0.870 | 0.888 | 0.788 | met |
| Energy, one DQ plus an eighth of the strobe path (lane.energy_pj_bit) | 0.6 pJ/bit or less at tt | 0.089 | 0.065 | 0.128 | met |
| Termination energy (lane.termination_pj_bit) | reported | 0.070 | 0.063 | 0.076 | stretch row |
| Setup and hold margin (lane.setup_margin_ps, lane.hold_margin_ps) | 25 ps or more | | | | not measured yet, pending |
| Strobe delay step (dqs_delay.step_ps) | 5 ps or less | 4.75 | 6.33 | 3.67 | missed at ss, pending |
| Strobe delay reversals (dqs_delay.reversals) | 0 | 3 | 4 | 1 | missed at seeds, pending |
| Strobe delay range (dqs_delay.range_ps) | 150 ps or more | 374 | 525 | 290 | met |
| Deskew step (dq_deskew.step_ps) | 5 ps or less | 4.28 | 5.92 | 3.00 | missed at ss, pending |
| Deskew range (dq_deskew.range_ps) | 90 ps or more | 148 | 208 | 115 | met |

Figures the lane prints beside its rows:

| Figure | tt | ss | ff |
|---|---|---|---|
| Eye at the dq_receiver input, v(dq_pad) against v(vref): width (UI) | 0.905 | 0.881 | 0.822 |
| Eye at the dq_receiver input: height (mV) | 147 | 155 | 138 |
| Last eye edge to strobe edge at the sampler (ps) | 39.7 | 25.1 | 41.2 |
| Strobe edge to next eye edge at the sampler (ps) | 48.2 | 47.0 | 45.2 |
| word setup to word_clock (ps) | 50.5 | 79.6 | 34.1 |
| word hold after word_clock (ps) | 947 | 917 | 963 |
| Lane CPU seconds (four reads) | 2279 | 2184 | 2418 |

The sampler's own setup and hold (2.7 and 15.5 ps at tt, 0.2 and 19.8 ps at ss, 3.3 and 12.2 ps at ff, from `benches/sampler.tcl`) still have to be taken from the two eye-edge figures to give the margin rows. The delay-line figures include 8 mismatch seeds. The model, training, IBIS, logic and flow rows are not built yet and stand on `signoff/pending`, which CI prints.

The lane costs more than its 900 CPU-second budget: 2,180 to 2,420 CPU seconds a corner in the CI run, because every ASAP7 device is evaluated through OSDI at about 40 microseconds a time step. The four reads run side by side, and the whole CI run took 1,115 s of wall time on 8 cores.

## Set-up and use

The project needs the tools of the machine it runs on (ngspice with the ASAP7 OSDI models under `$PDK_ROOT`, xschem, tclsh) and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

On a fresh machine two commands do all the set-up. The first installs the Python packages, netlists the cells and runs the lane at the typical corner, printing its figures (about 40 CPU minutes, four ngspice processes at once):

```
make lane
```

The second runs the unit tests and the block checks:

```
make test
```

Other targets run one bench at one corner (`make delay-lines CORNER=ss`, `make receiver`, `make sampler`, `make deserializer`, `make gate`), the full seeded sweep of every delay-line code (`make delay-full`, long), and the whole sign-off (`make signoff`). `signoff sim signoff/venra.toml BENCH --corner tt` runs one bench under sign-off while you work. CI (`.ci/run`) installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` and its wall time.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics, with the ASAP7 device symbols in cells/asap7 |
| spice/ | SPICE above the leaves: delay lines, match delay, gate, deserializer, slice, channel |
| benches/ | Tcl bench scripts (lane, delay lines, receivers, sampler, deserializer, gate) and the stimulus |
| model/ | Python measurements and the channel model |
| tests/ | unit tests; cases/ holds inputs the project writes, fixtures/ files from elsewhere |
| signoff/ | venra.toml, the locked venra.limits.toml and pending |
| doc/ | datasheet, design review, design failures and plots |

The logic (gearbox, read FIFO, trainer), the statistical model, the IBIS model, the OpenROAD flow, the wire-load study and the planted faults are not built yet. Each stands on `signoff/pending`.
