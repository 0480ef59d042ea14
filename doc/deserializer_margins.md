# Deserializer capture margins

Each sampler holds its decision on q until its next clock edge, and the deserializer takes q into flip-flops clocked by a replica of the sampler (cells/deserializer_replica.sch). The replica copies the StrongARM stage and the set-side NAND, so its output follows the strobe by about a sampler's clock-to-q, and a buffer chain after it adds the rest of the delay that the flip-flops need. The rise sampler's q is taken on sample_rise. The fall sampler's q is taken on load (word7, the same strobe_b edge) and half a period later on sample_rise (the fall shift register).

## Capture margin

The capture margin of a sampler is the time from the last crossing of its q at vdd/2 to the first rising edge at vdd/2 of a clock that takes q, both after the same sampling edge and before the next one. It is positive when q settles first. Cycles in which q does not change set no margin, and the printed figure is the worst over every cycle of the run. The margin does not subtract the flip-flop's own setup time, so it must stay well above zero. In the ff failure that the padding fixes, q fell 23 ps after the strobe and sample_rise came 25.4 ps after it, about 2 ps of margin by this measure, and the flip-flop still took the old bit (doc/failures.md).

The figures are capture_margin_rise_ps and capture_margin_fall_ps. The deserializer bench prints them for each run and as the worst over its runs, and the lane prints them over the four reads at its own seed. The measurement is `word_check.capture_margins` in measure/word_check.py, which the lane's measurement also uses.

## Padding of the replica clock

The buffer chain is a 2-fin inverter, four padding inverters and a 4-fin inverter that drives the eight flip-flop clocks.

| Devices | Fins | m | Reason |
|---|---|---|---|
| N20p, N20n | 2 | 1 | first buffer after the NAND, part of the flip-flop setup allowance |
| N21, N23, N24, N25 (p and n) | 2 | 4 | padding; at m = 4 each device's threshold sigma is 7.5 mV instead of 15 mV |
| N22p, N22n | 4 | 1 | output buffer, drives eight flip-flop clock inputs |

Two padding inverters of 1 fin first fixed the ff failure. Drawn at 2 fins and m = 4 they are faster, so four of them keep the margin of the two 1-fin ones. The nominal margins at ff (`tclsh benches/deserializer.tcl ff`, no mismatch, development runs on the tree of 2e03ced with the padding changed) were these:

| Padding | Rise sampler (ps) | Fall sampler (ps) |
|---|---|---|
| two 1-fin inverters | 16.36 | 30.03 |
| two 2-fin inverters at m = 4 | 9.94 | 23.78 |
| four 2-fin inverters at m = 4 | 15.64 | 29.45 |

## Runs at mismatch seeds

You run the bench at a corner or a crossing over mismatch seeds with:

```
tclsh benches/deserializer.tcl ff_hot_low --seeds 1,2,3,4,5,6,7,8 --jobs 2
```

Every seed runs both strobe delays of the bench (late and early). The crossings are those of benches/common.tcl (ff_hot_low is ff models at 105 °C and 0.665 V, ss_cold is ss models at 0 °C and 0.665 V). These are development runs and are not part of sign-off.

The runs below were made on commit 2e03ced at wire factor 2, seeds 1 to 8, two ngspice runs at a time. Every word of every run was right.

| Corner | Worst rise margin (ps) | Worst fall margin (ps) | Rise margin over the seeds (ps) | Bit errors | Word setup (ps) | cpu_s |
|---|---|---|---|---|---|---|
| ff | 14.76 | 27.10 | 14.76 to 16.87 | 0 of 512 | 26.04 | 1,344.0 |
| ff_hot_low | 17.57 | 32.70 | 17.57 to 20.59 | 0 of 512 | 31.8 | 1,415.3 |
| ss_cold | 26.44 | 48.41 | 26.44 to 31.60 | 0 of 512 | 53.22 | 1,217.3 |

The rise sampler's margin is the smaller one at every corner, because its q is taken on the replica of its own edge, while load, which takes the fall sampler's q, comes after the replica through the load gate. The worst of the 48 runs is 14.76 ps, at ff. The bench was not run at tt, ss or the other crossings with seeds.

In the lane, where both samplers see the real data path and the capture clocks drive the whole deserializer, the margins over the four reads at seed 1 were these (commit 2982ab1, `LANE_JOBS=2 MODEL_JOBS=2 tclsh benches/lane.tcl CORNER`, development runs). Both lanes read every bit right. The lane was not run at tt.

| Corner | Rise sampler (ps) | Fall sampler (ps) |
|---|---|---|
| ss | 29.26 | 59.34 |
| ff | 15.06 | 30.38 |
