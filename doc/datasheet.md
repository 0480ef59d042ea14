# Venra datasheet

Venra receives one byte lane of LPDDR-style read data at 8 Gb/s per pin (UI 125 ps) with a forwarded differential strobe at 4 GHz. It is a pre-layout design on the ASAP7 predictive models, 0.7 V ±5 %, 0 to 105 °C. Every figure below is from the schematic (no layout exists) and names the bench run that made it. Corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, passives +20 %) and ff (0.735 V, 0 °C, passives -20 %).

## Ports of the slice

| Port | Direction | Description |
|---|---|---|
| dq_pad | in | DQ pad, 200 fF of pad and ESD, terminated to ground |
| dqs_t_pad, dqs_c_pad | in | strobe pads, each terminated to ground |
| vref | in | DQ reference at mid-swing (vddq/4) |
| ck | in | controller clock, 4 GHz, the clock the DRAM's strobe was launched from |
| read_enable | in | high for 8 ck cycles a 16-bit burst, launched on ck rising |
| half, gate_tap0..3 | in | gate setting: retiming edge and tap |
| strobe_code0..8 | in | strobe delay code, tap x 8 + fine (taps 0 to 39) |
| deskew_code0..6 | in | DQ deskew code, tap x 8 + fine (taps 0 to 15) |
| term_enable | in | termination on when high |
| word0..7, word_first, word_clock | out | deserialised word at 1 GHz, word[0] first |
| vdd_dq, vdd_dqs | supply | DQ path and strobe path |

Codes are static CMOS levels and may change only while the gate is closed.

## Controller timing

read_enable is launched on ck rising and captured by the gate's first flip-flop on the next ck rising edge. At the gate it needs 0 ps of setup and 10 ps of hold at tt and ss (5 ps at ff), read on a 5 ps grid as the worse of rising and falling data (`tclsh benches/dqs_gate.tcl <corner>`). With half = 1 a flip-flop on ck falling follows, so each step of (cycle, half) moves the opening by half a ck cycle.

## Word timing

word is valid before word_clock rises and holds for most of the 1 ns word period after it. These are the input constraints of the logic that captures word on word_clock rising (`tclsh benches/deserializer.tcl <corner>`, strobe 300 ps late):

| Figure | tt | ss | ff |
|---|---|---|---|
| word setup to word_clock (ps) | 44.8 | 69.8 | 30.7 |
| word hold after word_clock (ps) | 949 | 920 | 965 |

## Block figures

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| DQ receiver delay (ps) | 13.2 | 17.8 | 10.7 | `benches/receiver.tcl` |
| DQ receiver duty-cycle error (ps) | 0.77 | 1.62 | 0.42 | `benches/receiver.tcl` |
| DQ receiver offset, 8 seeds (mV sigma) | 7.8 | 8.9 | 7.5 | `benches/receiver.tcl` |
| DQS receiver offset as strobe duty-cycle error, 3 sigma (ps) | 3.3 | 3.6 | 3.4 | `benches/receiver.tcl` |
| Termination at 0.1 V (ohm) | 40.4 | 50.3 | 32.3 | `benches/receiver.tcl` |
| Sampler setup / hold (ps) | 2.7 / 15.5 | 0.2 / 19.8 | 3.3 / 12.2 | `benches/sampler.tcl` |
| Sampler clock to q (ps) | 29.5 | 42.0 | 22.3 | `benches/sampler.tcl` |
| Strobe and strobe_b skew (ps) | 0.40 | 1.03 | 0.11 | `benches/sampler.tcl` |
| Gate tap span (ps) | 305 | 476 | 203 | `benches/dqs_gate.tcl` |
| Gate half step (ps) | 124.4 | 123.9 | 124.9 | `benches/dqs_gate.tcl` |
| Strobe delay range (ps) | 374 | 525 | 290 | `benches/delay_line.tcl dqs_delay` |
| Strobe delay step, nominal (ps) | 2.42 | 2.87 | 2.05 | `benches/delay_line.tcl dqs_delay` |
| Deskew range (ps) | 148 | 208 | 115 | `benches/delay_line.tcl dq_deskew` |
| Deskew step, nominal (ps) | 2.36 | 2.80 | 2.01 | `benches/delay_line.tcl dq_deskew` |

The receiver offset is above the 5 mV sigma that the timing budget assumes, so its term in the ss margin stack grows from 5 to about 9 ps. The sampler aperture at ss (20 ps) is twice the budget's 10 ps. Both are carried into the margin rows, which the lane does not measure yet.

## Known limits of this release

- The delay lines are monotonic at nominal at every corner, but mismatch between the branches of the tap selection tree reverses some carries at the mismatch seeds, and the step reaches 6.3 ps (strobe) and 5.9 ps (deskew) at ss. See `doc/failures.md`.
- The lane runs with hand-set codes for each corner. The logic that trains them is not built yet.
- gate_open drives only this bit's deserializer in the lane deck. The strobe spine carries the other seven bits' sampler and replica clock loads (cells/strobe_load.sch).
