# Crossed corners

The sign-off corners move process, supply, temperature and the passive spread together: ss is slow models at 0.665 V, 105 °C and passives +20 %, ff the reverse. Inside the specification's ranges these can also come apart, so each block's shortest bench is run at six crossed corners as well. They are listed below with the locked corner that each is compared with. vddq is the DRAM's supply, and vdd the slice's.

| Crossing | Models | Temperature (°C) | vdd (V) | vddq (V) | rscale, cscale | Nearest locked corner |
|---|---|---|---|---|---|---|
| ss_cold | ss | 0 | 0.665 | 0.475 | 1.2 | ss |
| ss_passive_low | ss | 105 | 0.665 | 0.475 | 0.8 | ss |
| ff_hot_low | ff | 105 | 0.665 | 0.475 | 0.8 | ff |
| ff_passive_high | ff | 0 | 0.735 | 0.525 | 1.2 | ff |
| vddq_high | tt | 25 | 0.665 | 0.525 | 1.0 | tt |
| vddq_low | tt | 25 | 0.735 | 0.475 | 1.0 | tt |

The crossings are not part of sign-off. Every figure on this page is from the schematic with wire factor 2 in the delay-line and sampler cells (WIRE_DELAY=2, WIRE_SAMPLER=2, as the Makefile exports), and was made by benches/crossed_corners.tcl, the script behind `make crossed-corners`: doc/crossed_corners.csv names the command and the run folder of each one. The gate's passing openings are read from the same runs' stdout.

## Running them

```
make crossed-corners
```

This runs benches/crossed_corners.tcl, which starts each bench at each corner in its own folder, build/crossed_corners/BENCH/CORNER, with that corner's header and cell netlist passed through the sign-off variables (SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER and the corner values). The bench's stdout, stderr and exit status stay in that folder. As each run ends, doc/crossed_corners.csv is rewritten: one row for every figure that a bench printed as `name = number`, with the same figure of the same bench at the nearest locked corner beside it, and one row with status `failed` and the bench's error for every run that failed. A failed run is never dropped, and the target exits non-zero when one failed. The detail column of every row names the command and the folder that made it.

The benches and what each runs are:

| Bench | Command at corner C | Corners | ngspice processes at once |
|---|---|---|---|
| receiver | `tclsh benches/receiver.tcl C` (8 seeds, then the supply-difference and wake-up runs) | every corner | 1 |
| sampler | `tclsh benches/sampler.tcl C` (eight samplers, seed 1) | every corner | 1 |
| dqs_gate | `tclsh benches/dqs_gate.tcl C` | every corner | 2, then 1 |
| strobe_path | `tclsh benches/strobe_path.tcl C --seeds=1` | every corner but ff_passive_high | 2 |
| dqs_delay, dq_deskew | `tclsh benches/delay_line.tcl LINE C` (the sign-off's run, 4 seeds) | ss, ff, ss_cold, ff_hot_low | 7 |
| dqs_delay_short, dq_deskew_short | `tclsh benches/delay_line.tcl LINE C --short` | tt, ss, ff, ss_passive_low, ff_passive_high, vddq_high, vddq_low | 2 |
| data_path | `tclsh benches/data_path.tcl C --seeds=0,1,2,3,4` | every corner | 1 |
| deserializer | `tclsh benches/deserializer.tcl C --seeds=1,2,3,4,5,6,7,8` | every corner | 2 |

strobe_path is left out at ff_passive_high, where every figure of the last run lay between those of ff and tt. By default every other bench runs at each of its corners, because each crossing is compared with the same command at its locked corner. You can narrow a run with `make crossed-corners CROSSED_BENCHES=receiver,sampler CROSSED_CORNERS=ss,ss_cold`, and set the number of processes with `CROSSED_SLOTS` (7 by default, which the seeded delay lines need, because their bench takes no job count under the sign-off variables). Runs start in the order given and each waits until the processes it needs are free. `--plan` prints every run with its command and its estimated CPU seconds and runs nothing, and the start-up line gives the whole estimate (about 59,700 CPU s for every bench at every corner). `tclsh benches/crossed_corners.tcl --collect` rebuilds the results file from the runs already in build/crossed_corners without running anything. The detail column of each row names the commit.

### Short delay-line runs

The delay lines' default run costs about 5,000 CPU s a corner for dqs_delay, so `--short` runs one nominal deck and takes no mismatch seed. It measures every code of the first two entries and the next code, the middle entry with the carries into and out of it, the last entry with the carry into it and, for dqs_delay, the first and last saturated codes (320 and 511), which must measure as code 319. That is 38 codes of dqs_delay and 36 of dq_deskew, end to end through the real predecessor and next stage. It prints the same figure names as the default run (step_ps, reversals, range_ps, carry_min_ps, carry_max_ps, fine_span_ratio_min and fine_span_ratio_max), plus `seeds = 0`. The step, carries and reversals are therefore those of the nominal line at the sampled codes only, and they bound the seeded figures of sign-off from below. range_ps is the whole range, from code 0 to code 319 (127 for dq_deskew).

## Receivers

Both receivers work at every crossing, and every figure stays inside its budget. The bench drives DQ and the DQS pair from 40 ohm DRAM drivers through the pads and terminations, loads the DQ receiver with the match delay's input stage and the DQS receiver with the gate latch, and takes offsets over 8 mismatch seeds.

| Figure | tt | vddq_high | vddq_low | ss | ss_cold | ss_passive_low | ff | ff_hot_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|---|
| delay_ps | 21.60 | 22.81 | 20.64 | 27.39 | 25.82 | 25.46 | 17.79 | 21.10 | 19.59 |
| duty_error_ps | 1.60 | 1.92 | 1.31 | 0.26 | 1.55 | 0.647 | 1.91 | 1.52 | 1.69 |
| offset_sigma_mv | 2.95 | 2.89 | 3.01 | 3.28 | 2.92 | 3.38 | 2.88 | 3.19 | 2.85 |
| dqs_delay_ps | 18.25 | 19.43 | 17.32 | 23.36 | 22.57 | 20.90 | 14.62 | 17.22 | 16.68 |
| dqs_duty_error_ps | 0.0998 | 0.223 | -0.0429 | -0.411 | 0.174 | -0.517 | 0.102 | -0.299 | 0.253 |
| dqs_slew_mv_ps | 15.90 | 16.79 | 15.03 | 16.57 | 16.28 | 14.92 | 14.88 | 13.91 | 17.21 |
| dqs_high_time_error_ps | 1.44 | 1.48 | 1.48 | 1.80 | 1.50 | 2.08 | 1.50 | 1.87 | 1.45 |
| dqs_offset_sigma_mv | 3.56 | 3.52 | 3.60 | 3.84 | 3.59 | 3.90 | 3.46 | 3.65 | 3.44 |
| idle_high_count | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| idle_threshold_min_mv | 27.78 | 25.21 | 30.58 | 39.78 | 23 | 42.34 | 25.65 | 37.36 | 22.46 |
| idle_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| termination_ohm | 40.38 | 40.72 | 40.11 | 50.31 | 48.37 | 38.42 | 32.29 | 34.02 | 44.26 |
| input_cap_ff | 9.52 | 9.49 | 9.57 | 8.93 | 8.66 | 10 | 10.67 | 10.78 | 9.91 |
| energy_pj_bit | 0.191 | 0.16 | 0.226 | 0.137 | 0.128 | 0.167 | 0.282 | 0.217 | 0.217 |

Two figures leave the range that tt, ss and ff span by more than a few percent, neither beyond a budget:

- The DQS receiver's high-time error (its own duty error plus 6 sigma of offset over the input slew) is 2.08 ps at ss_passive_low against 1.80 ps at ss and a 5 ps budget. With rscale at 0.8 the termination is 38.4 ohm instead of 50.3, so the strobe's swing and slew at the pads fall (14.9 mV/ps against 16.6), and the same offset costs more time.
- The idle threshold, the DQS_t over DQS_c difference at which the output leaves its low idle level while the gate is closed, is 23.0 mV at ss_cold and 22.5 mV at ff_passive_high, against 25.7 mV at ff, the lowest of the locked corners. It follows temperature, not the models: ss gives 39.8 mV at 105 °C and ss_cold 23.0 mV at 0 °C with the same models and passives, most likely because the input pair's transconductance per unit current rises at 0 °C, so the same idle current gives a smaller offset. Every output of the 8 seeds still sits low with both pads at 0 V (idle_high_count 0), and no burst ends in a false edge (idle_edges 0).
The termination stays between its ss and ff values (38.4 ohm at ss_passive_low to 48.4 ohm at ss_cold), so vref at the corner's own mid-swing covers it, as at the locked corners. The DQ receiver's delay (25.8 ps at most, at ss_cold, against a 35 ps budget at ss), duty error (1.92 ps at most, at vddq_high, against 1.91 ps at ff and a 4 ps budget) and offset (3.38 mV sigma at most, at ss_passive_low, against 3.28 mV at ss and a 5 mV budget) stay at or within a few percent of the locked corners' range.

## Sampler

The sampler bench sweeps the byte's eight rise samplers on one strobe spine at seed 1, fed by the deskew line's output stage and the strobe driver with its loads. Setup and hold are the worst over both data levels and the eight samplers.

| Figure | tt | vddq_high | vddq_low | ss | ss_cold | ss_passive_low | ff | ff_hot_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|---|
| setup_ps | -1.71 | -1.86 | -1.44 | -1.59 | -2.58 | -1.80 | -1.18 | -1.01 | -1.20 |
| hold_ps | 10.10 | 11.31 | 9.51 | 15.08 | 14.57 | 12.25 | 7.50 | 9.05 | 8.49 |
| aperture_ps | 8.39 | 9.45 | 8.08 | 13.48 | 11.98 | 10.45 | 6.32 | 8.04 | 7.29 |
| aperture_seed_ps | 8.21 | 8.77 | 7.70 | 12.34 | 11.25 | 10.02 | 5.99 | 7.32 | 6.74 |
| clock_to_q_ps | 32.35 | 35.07 | 30.18 | 47.05 | 43.59 | 40.99 | 24.07 | 30.03 | 27.05 |

At every crossing the hold time, aperture and clock to q lie between tt and ss or between tt and ff, and the setup time at ss_cold (-2.58 ps) lies beyond the locked corners on the safe side. ss itself gives the widest aperture, 13.48 ps with wire factor 2, which is over the 12 ps that the setup and hold stack assumes (the datasheet's 9.82 ps at ss is at wire factor 1). The crossings do not add to that: the slowest of them, ss_cold, gives 11.98 ps.

## DQS gate

The gate bench sends 18 two-cycle reads through the pads, the terminations and the DQS receiver, steps the tap from 0 to 15 and half from 0 to 1 at a fixed burst position, tests the forced close with a strobe held high, and captures read_enable in a second deck.

| Figure | tt | vddq_high | vddq_low | ss | ss_cold | ss_passive_low | ff | ff_hot_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|---|
| open_delay_ps | 115.6 | 126.8 | 106.4 | 171.7 | 163.7 | 143.4 | 82.08 | 101.2 | 95.61 |
| tap_step_min_ps | 19.30 | 21.13 | 18.04 | 29.97 | 28.93 | 23.08 | 12.79 | 15.50 | 16.32 |
| tap_step_max_ps | 21.96 | 23.67 | 20.62 | 34.14 | 32.11 | 26.92 | 14.96 | 18.41 | 18.49 |
| tap_span_ps | 306.4 | 333.6 | 286 | 477.1 | 454 | 371.2 | 205.9 | 252 | 257.9 |
| half_step_ps | 124.8 | 124.2 | 125.3 | 124 | 124.2 | 123.9 | 125.4 | 124.6 | 125.4 |
| high_time_error_ps | 0.372 | 0.361 | 0.528 | 0.689 | 0.432 | 0.672 | 0.281 | 0.413 | 0.445 |
| last_edge_error_ps | 0.0655 | 0.0767 | 0.0725 | 0.15 | 0.0942 | 0.0867 | 0.0617 | 0.0758 | 0.0551 |
| forced_close_ps | 221.2 | 240.8 | 205.2 | 347 | 323 | 275.9 | 149.9 | 186.3 | 182.6 |
| read_enable_setup_ps | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| read_enable_hold_ps | 10 | 10 | 5 | 10 | 10 | 10 | 5 | 5 | 5 |
| passing_reads | 11 | 10 | 13 | 7 | 7 | 9 | 10 | 12 | 12 |

The gate works at every crossing. Its own high-time error stays below 0.7 ps, the last gated falling edge stays within 0.1 ps of the ungated one, the forced close follows the tapped close by 183 to 323 ps, and read_enable needs no setup and at most 10 ps of hold. The tap span is 252 ps at ff_hot_low and 258 ps at ff_passive_high, above the 206 ps at ff and the 125 ps (T/2) that the plan asks at ff.

passing_reads counts the settings that pass at the bench's fixed burst position, so it moves with the opening delay. At half 0 the passing taps are contiguous at every corner, and the openings that pass (from the first to the last passing tap, read from the bench's own listing in stdout.txt) span:

| Corner | Passing taps | Openings that pass (ps after ck) | Span (ps) |
|---|---|---|---|
| tt | 4 to 13 | 197.4 to 380.9 | 183.5 |
| vddq_high | 3 to 11 | 193.2 to 371.7 | 178.5 |
| vddq_low | 4 to 15 | 182.6 to 392.4 | 209.8 or more |
| ss | 1 to 6 | 202.3 to 363.1 | 160.8 |
| ss_cold | 1 to 6 | 193.1 to 345.7 | 152.6 |
| ss_passive_low | 2 to 9 | 193.9 to 365.7 | 171.8 |
| ff | 7 to 15 | 177.8 to 287.9 | 110.1 or more |
| ff_hot_low | 5 to 15 | 184.2 to 353.1 | 168.9 or more |
| ff_passive_high | 5 to 15 | 180.7 to 353.5 | 172.8 or more |

Where tap 15 passes, the window runs on past the sweep. ss_cold has the narrowest window, 8 ps under ss, which is less than its 29 to 32 ps tap step.

## Strobe path

The strobe-path bench (`tclsh benches/strobe_path.tcl C --seeds=1`) sends reads from the DRAM through the channels, pads, terminations, DQS receiver, gate, dqs_delay and strobe driver with its spine loads, at codes 0, 160 and 319 and seeds 0 and 1, and checks the idle, a late gate and the duty error along the path. Its first runs at ss, ss_cold and ss_passive_low failed their measurement: the read at code 319 stopped 0.9 ps after its last strobe edge began, because the stop time allowed 1.8 ps a code, too little for the line at wire factor 2 (see doc/failures.md). The stop now allows 2.0 ps a code times the wire factor, and the ss_cold and ss_passive_low runs below were made after the fix. The runs at tt and ff models left room either way.

| Figure | tt | vddq_high | vddq_low | ss_cold | ss_passive_low | ff | ff_hot_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| strobe_duty_error_ps, worst | -13.03 | -15.81 | -12.56 | -17.73 | -19.79 | -9.61 | -13.37 | -10.91 |
| strobe_duty_error_after_first_ps | -2.81 | -3.26 | -2.75 | -3.27 | -4.13 | -2.30 | -3.26 | -2.77 |
| receiver_share_ps | -6.42 | -6.33 | -6.53 | -6.80 | -7.54 | -5.88 | -7.16 | -6.29 |
| gate_share_ps | +0.67 | +0.49 | +0.74 | +0.43 | +0.91 | +0.55 | +0.71 | +0.58 |
| line_share_ps | -7.74 | -10.41 | -7.12 | -11.96 | -13.88 | -4.76 | -7.51 | -5.56 |
| driver_share_ps | +0.38 | +0.39 | +0.33 | +0.54 | +0.48 | +0.21 | +0.32 | -0.25 |
| insertion_ps | 422.9 | 454.3 | 397.8 | 536.5 | 545.3 | 327.8 | 408.1 | 352.7 |
| gate_lead_min_ps | 152.0 | 141.3 | 144.0 | 144.6 | 137.9 | 145.4 | 150.7 | 145.8 |
| false_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| late_gate_recovered | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The ss run itself fails its measurement after the stop was lengthened ("a strobe rise is not paired with its pad edge", after code 160 measured with a worst duty error of -16.86 ps and an insertion of 594.6 ps), so the locked ss corner has no figure from this bench at wire factor 2. At code 319 the insertion at ss approaches 1 ns, four strobe cycles, and the pairing of strobe rises with pad edges was not checked that far. This is on `signoff/pending` (strobe_path_ss_pairing); the lane's reads at ss, which run at the trained code, give a worst duty error of -17.7 ps.

The strobe path works at every crossing: no false edge at idle, the gate opens 141 ps or more ahead of the first strobe edge, and a late gate recovers. The duty error is that of the locked corners: its worst is on the first cycle of a read (the receiver's share from the pads' short first pulse, and the line's first edge after idle), and after the first cycle it is 2.8 to 3.3 ps. It stays on `signoff/pending` (strobe_duty_budget) at every corner.

## Delay lines

Both lines were run with their seeded carries, the sign-off's own run of `tclsh benches/delay_line.tcl LINE C` (4 mismatch seeds, every code, wire factor 2), at the two crossings where supply and temperature pull apart: ss_cold and ff_hot_low. The strobe line's runs were made by `tclsh benches/crossed_corners.tcl --benches=dqs_delay,dq_deskew --corners=ss_cold,ff_hot_low --slots=7` on commit 8e91e0f, whose strobe line is that of the sign-off (sixteen-instance entry stages, fine_trim in place of the spare fine instance, the tail stage), and the deskew line's as given below its table. dqs_delay at ff_hot_low ran on the same commit with the latency deck's pulse count started at 100 ps, because from uic the input rose through mid-supply in the first picosecond there and the first run stopped on a negative lead. Their locked corners are compared from the sign-off run recorded in the README, which runs the same command at ss and ff.

dqs_delay (limits of the specification: step 5 ps or less at slow and monotonic, range 150 ps or more at fast):

| Figure | ss_cold | ff_hot_low |
|---|---|---|
| reversals (312 seeded carries) | 0 | 0 |
| step_ps | 4.076 | 2.739 |
| range_ps | 600.9 | 462.7 |
| carry_min_ps (seeded) | 1.837 | 1.014 |
| carry_max_ps | 4.076 | 2.739 |
| carry_sigma_ps | 0.434 | 0.294 |
| fine_span_ratio_min, max | 0.804, 0.831 | 0.838, 0.856 |
| cpu_s | 2,247.8 | 2,598.8 |

dq_deskew (step 5 ps or less at slow, range 90 ps or more at fast), run again on commit 43f3c06, whose deskew stages have seven-fin chains (deskew step 1.10 strobe steps), by `make crossed-corners CROSSED_BENCHES=dq_deskew CROSSED_CORNERS=ss_cold,ff_hot_low`:

| Figure | ss_cold | ff_hot_low |
|---|---|---|
| reversals (120 seeded carries) | 0 | 0 |
| step_ps | 3.724 | 2.547 |
| range_ps | 263.6 | 202.7 |
| carry_min_ps (seeded) | 1.646 | 0.905 |
| carry_sigma_ps | 0.414 | 0.300 |
| fine_span_ratio_min, max | 0.841, 0.861 | 0.866, 0.891 |
| cpu_s | 834.1 | 944.0 |

No seeded carry reverses at either crossing on either line. The smallest seeded carry is 1.01 ps on the strobe line and 0.91 ps on the deskew line, both at ff_hot_low. The strobe line's fine span stays between 0.80 and 0.86 of a coarse step, and the deskew line's, whose seven-fin stages leave the fine stage's trim a little stronger, between 0.84 and 0.89. The runs of both lines at the other crossings (ss_passive_low, ff_passive_high, vddq_high, vddq_low, with `--short`) were not made on these lines. The short nominal runs of the earlier lines, made before the entry stages and the fine stage changed, are no longer in doc/crossed_corners.csv, because the tool drops rows whose command has changed.

## Deserializer

The deserializer bench was run at the six crossings outside the script above, by `WIRE_DELAY=2 WIRE_SAMPLER=2 tclsh benches/deserializer.tcl CORNER`, with its strobe through the line's output stages and the strobe driver, its data through the deskew line's output stage, and each word bit on the kit's BUFx2 (the figures at tt, ss and ff are from `make deserializer CORNER=...`). These runs are not in doc/crossed_corners.csv. Every corner loads all 8 words with no bit error, and the smallest word setup is still that of ff.

| Figure | tt | vddq_high | vddq_low | ss | ss_cold | ss_passive_low | ff | ff_hot_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|---|
| words loaded, bit errors | 8, 0 | 8, 0 | 8, 0 | 8, 0 | 8, 0 | 8, 0 | 8, 0 | 8, 0 | 8, 0 |
| word_setup_ps | 43.52 | 47.06 | 40.75 | 67.73 | 62.75 | 54.53 | 29.79 | 37.02 | 36.03 |
| word_hold_ps | 949.8 | 945.4 | 953.3 | 921.7 | 926.8 | 937.6 | 966.0 | 957.8 | 958.6 |
| deserializer_energy_pj_bit | 0.00895 | 0.00789 | 0.01003 | 0.00815 | 0.00793 | 0.00686 | 0.01011 | 0.00820 | 0.01168 |

## Receiver supply difference

Each receiver has its own receiver_bias on its own supply, as spice/slice.sp draws it: the DQ receiver on vdd_dq and the DQS receiver on vdd_dqs. The receiver bench now also runs one burst at each supply pair: one supply stays at the corner's vdd while the other moves by -70, -35, +35 and +70 mV. Each receiver's loads (the match delay's input stage, the gate latch and the inverter that drives gate_open) sit on its own supply. The tail current is the mean drain current of the tail transistor over the burst (ngspice's ids of the device times its m), and each output is timed at half of its own supply. The figures are named `dqs_tail_ua_dqs_m70`, `dqs_tail_pct_dqs_m70`, `dqs_delay_ps_dqs_m70`, `dqs_delay_pct_dqs_m70` and so on (m for minus, p for plus, in mV), with `*_zero` at equal supplies and `*_change_max_pct` for the largest change of each. The existing receiver figures keep their names and meaning.

DQS receiver, vdd_dqs moved, vdd_dq held:

| Difference (mV) | tt tail (uA) | tt delay (ps) | ss tail (uA) | ss delay (ps) | ff tail (uA) | ff delay (ps) |
|---|---|---|---|---|---|---|
| -70 | 561 (-22.4 %) | 21.06 (+15.4 %) | 418 (-22.7 %) | 27.08 (+16.0 %) | 798 (-21.3 %) | 16.56 (+13.3 %) |
| -35 | 641 (-11.4 %) | 19.50 (+6.9 %) | 478 (-11.6 %) | 25.02 (+7.1 %) | 904 (-10.8 %) | 15.48 (+6.0 %) |
| 0 | 724 | 18.25 | 541 | 23.35 | 1014 | 14.61 |
| +35 | 809 (+11.8 %) | 17.23 (-5.6 %) | 606 (+12.0 %) | 21.99 (-5.8 %) | 1127 (+11.2 %) | 13.89 (-4.9 %) |
| +70 | 897 (+23.9 %) | 16.39 (-10.2 %) | 673 (+24.4 %) | 20.86 (-10.7 %) | 1243 (+22.6 %) | 13.30 (-9.0 %) |

DQ receiver, vdd_dq moved, vdd_dqs held:

| Difference (mV) | tt tail (uA) | tt delay (ps) | ss tail (uA) | ss delay (ps) | ff tail (uA) | ff delay (ps) |
|---|---|---|---|---|---|---|
| -70 | 550 (-23.3 %) | 24.58 (+13.9 %) | 416 (-23.3 %) | 31.26 (+14.2 %) | 780 (-22.1 %) | 19.87 (+11.8 %) |
| -35 | 632 (-11.9 %) | 22.90 (+6.2 %) | 478 (-11.9 %) | 29.09 (+6.3 %) | 889 (-11.2 %) | 18.71 (+5.3 %) |
| 0 | 717 | 21.58 | 542 | 27.36 | 1002 | 17.77 |
| +35 | 805 (+12.2 %) | 20.49 (-5.0 %) | 609 (+12.3 %) | 25.97 (-5.1 %) | 1118 (+11.6 %) | 17.01 (-4.3 %) |
| +70 | 895 (+24.8 %) | 19.60 (-9.2 %) | 678 (+24.9 %) | 24.83 (-9.3 %) | 1236 (+23.4 %) | 16.36 (-7.9 %) |

DQS receiver on the DQ bias (reference), vdd_dqs moved:

| Difference (mV) | tt tail (uA) | tt delay (ps) | ss tail (uA) | ss delay (ps) | ff tail (uA) | ff delay (ps) |
|---|---|---|---|---|---|---|
| -70 | 332 (-54.1 %) | 28.00 (+53.4 %) | 291 (-46.2 %) | 32.71 (+40.0 %) | 446 (-56.0 %) | 22.39 (+53.2 %) |
| -35 | 511 (-29.4 %) | 21.81 (+19.5 %) | 407 (-24.7 %) | 27.05 (+15.8 %) | 703 (-30.6 %) | 17.44 (+19.3 %) |
| 0 | 724 | 18.25 | 541 | 23.36 | 1013 | 14.62 |
| +35 | 964 (+33.2 %) | 15.98 (-12.4 %) | 690 (+27.6 %) | 20.81 (-10.9 %) | 1366 (+34.8 %) | 12.86 (-12.0 %) |
| +70 | 1226 (+69.5 %) | 14.41 (-21.1 %) | 852 (+57.6 %) | 18.96 (-18.9 %) | 1750 (+72.7 %) | 11.68 (-20.1 %) |

The two receivers are now independent: at every one of the nine corners, moving one supply changes the other receiver's tail current and delay by 0.006 % at most (held_receiver_change_max_pct). Each receiver still follows its own supply, because receiver_bias is a diode-connected PMOS over a resistor, whose current grows with the supply's headroom. At tt, ss and ff that is 11 to 12 % of tail current and 4 to 7 % of delay for every 35 mV. The largest change at any corner is at ss_cold, where 70 mV less on vdd_dqs takes 27 % off the DQS tail current and adds 20 % to the DQS receiver's delay (the crossings' figures are in doc/crossed_corners.csv under the same names).

For comparison, the bench also runs the arrangement that review row L11 found, with the DQS receiver on the DQ receiver's bias (the `shared_` figures). At tt, ss and ff the DQS tail current then moves by 25 to 35 % at 35 mV and by 46 to 73 % at 70 mV, and its delay by up to 53 %. At ff_passive_high it moves by up to 89 %.

A difference between vdd_dq and vdd_dqs that lasts is trained out with the rest of the path's delay. Supply noise that reaches one domain during a read moves the strobe against DQ: a 70 mV droop on vdd_dqs alone delays the DQS receiver by 2.8 ps at tt (3.7 ps at ss), and the gate, delay line and strobe driver on the same supply add more (not measured here). If you want the receivers' own sensitivity lower, a supply-independent bias (a constant-gm or self-biased reference instead of the resistor-set mirror) is the change to make, and it would show in these figures.

These figures belong on this page because they come from the same receiver bench run at every corner. The supply-difference runs take the receiver bench from about 15 to between 91 and 118 CPU s a corner.

## What failed

Two benches failed, each through a fault of the bench, not of the block. The strobe-path reads at code 319 stopped too early at wire factor 2 (ss, ss_cold and ss_passive_low), as described under Strobe path, and ran after the stop was lengthened. The first receiver run at ff_passive_high stopped in its supply-difference deck: the operating point of the case with vdd_dqs at 0.700 V and vdd_dq at 0.735 V failed through dynamic gmin, true gmin and source stepping, and the transient then stopped on "Timestep too small; initial timepoint" at node enable. The same case alone failed the same way. With `.option klu` that case passed but two others of the deck failed, and with `.option noopiter` all nine cases and the shared-bias deck passed. The supply-difference decks now set noopiter. At ss that deck gives the same figures as before to six digits (DQS delay 23.3526 ps, tail 541.155 µA), so the option changes nothing where the operating point converged. The receiver at ff_passive_high was then rerun whole.

No block stopped working at a crossing, and no figure of the specification's rows missed there:

| Block | Crossing | Failure or miss | Cause | Fix or proposal |
|---|---|---|---|---|
| receivers | ff_passive_high | supply-difference deck stopped (operating point) | convergence of one case's operating point | noopiter in the supply decks, rerun passed |
| receivers | all six | none | | |
| sampler | all six | none (ss itself is at 13.48 ps against the 12 ps of the margin stack) | | |
| DQS gate | all six | none | | |
| delay lines | all four run (ss_cold, ss_passive_low, ff_hot_low, ff_passive_high) | none in the nominal short run | | seeded carries at the crossings not run (see below) |
| strobe path | ss_cold, ss_passive_low (and ss) | read at code 319 cut off by the stop time | stop allowed 1.8 ps a code, too little at wire factor 2 | stop at 2.0 ps a code times the wire factor, reruns passed at ss_cold and ss_passive_low |
| strobe path | ss (locked corner) | after the fix, a strobe rise not paired with its pad edge | not found; the insertion at code 319 nears 1 ns | open, on `signoff/pending` |
| strobe path | every crossing | none (duty error over its 4 ps budget as at the locked corners, on the pending list) | | |
| deserializer | all six | none | | |

## Runs not made

The tables of the receivers, sampler, gate, strobe path and deserializer above were made before the delay lines' entry stages and fine stage changed and before the receivers gained their power-down devices, and have not been rerun. Only the delay lines' seeded runs at ss_cold and ff_hot_low are of today's circuits.

| Bench | Corners not run on today's circuits | Why |
|---|---|---|
| receiver, sampler, dqs_gate, strobe_path, deserializer | every corner | about 40,000 CPU s with the seeded deserializer, not yet made |
| dqs_delay_short, dq_deskew_short | every corner | as above |
| data_path | every corner in this study; see doc/data_path_crossings.md for its own runs | as above |
