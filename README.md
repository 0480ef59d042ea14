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

RESULTS_TABLE

## Set-up and use

The project needs the tools of the machine it runs on (ngspice with the ASAP7 OSDI models under `$PDK_ROOT`, xschem, tclsh) and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

On a fresh machine two commands do all the set-up. The first installs the Python packages, netlists the cells and runs the lane at the typical corner, printing its figures (about 30 CPU minutes):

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
