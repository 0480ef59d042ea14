# Venra read logic

The logic takes the 8-bit words that the slice deserialises for each of the eight bits at 1 GHz, pairs them into 16-bit words at 500 MHz and trains the slice's codes. It has two blocks under the top, venra_logic, each in its own file.

| Module | Clock | Function |
|---|---|---|
| read_fifo | word_clock to clk | Sixteen word slots of 64 bits written on word_clock's rise through gated clocks, Gray pointers with two-stage synchronisers, and the pairing of each burst's two words on clk |
| trainer | clk | Gate search, windows, deskew, centring and gate placement |
| venra_logic | both | Top level and reset synchroniser |

word_clock is the slice's word register load, delayed. It rises once for each word and falls half a strobe cycle later while a read goes on, but after a read's last word it stays high until the next read's preamble, about 1.4 ns before that read's first word. The write side therefore finishes on rises alone. On each rise the slot at the write pointer takes the word and word_first straight from the inputs, and the pointer moves to the next slot on the same rise. A latch that is transparent while word_clock is low holds the slot's number, and word_clock is gated to that slot only.

The read side pairs the words on clk, one pair a clock. A first word followed by a word that opens no burst is a pair, and both slots are read at once. A first word followed by another first word came alone (a burst that delivered one word), and a word that opens no burst with no first word before it lost that word to a reset. Either is skipped, one slot a clock, so the next burst's pair is still found.

When every slot is taken, the word is dropped and the next word written is marked, so the read side never pairs the words on either side of a drop. The read position reaches the write side through two flip-flops clocked on word_clock's fall. Those stop while word_clock rests high, so the position the write side holds can be a whole read old. Sixteen slots hold that lag and the words in flight through the crossing, so in normal operation the slots fill only when clk stops.

## Ports

| Port | Direction | Width | Clock | Description |
|---|---|---|---|---|
| clk | in | 1 | | 500 MHz logic clock |
| reset | in | 1 | async | Active high. Released on clk through two flip-flops. The word_clock side takes it directly, because no burst arrives while reset is held. The trainer then drains for 12 clocks (see Reset) |
| word_clock | in | 1 | | Rises once per word from the deserializer. High for about 130 ps between the words of a read, and from a read's last word until the next read's preamble. Low from power-up until the first preamble |
| word | in | 8 x 8 | word_clock | word[i] is bit i's word, word[i][0] first in time |
| word_first | in | 1 | word_clock | High with the first word of a burst |
| train_start | in | 1 | clk | Starts training when high for a clock while the trainer is idle. One that comes while the trainer drains after reset starts training at the end of the drain |
| sweep_down | in | 1 | clk | Sweep register, read at train_start: 1 sweeps the strobe taps downward |
| strobe_code | out | 9 | clk | DQS delay code, tap x 8 + fine |
| deskew_code | out | 8 x 7 | clk | DQ deskew code of each bit, tap x 8 + fine |
| gate_cycle, gate_half, gate_tap | out | 3, 1, 4 | clk | Gate setting. The opening moves by a ck cycle per gate_cycle step and half a cycle per gate_half |
| read_request | out | 1 | clk | One-clock pulse asking the controller for one training read with the codes shown |
| train_done | out | 1 | clk | Training ended with codes, held until the next train_start |
| train_timeout | out | 1 | clk | Training failed and every code is at its reset value, held until the next train_start |
| data | out | 8 x 16 | clk | data[i] is bit i's 16-bit word, data[i][0] first in time |
| data_valid | out | 1 | clk | One clock per word once training is over. Training reads and words that arrive while the trainer drains are not handed out |

## Registers

| Register | Reset | Set by |
|---|---|---|
| strobe_code | 0 | each training read, then the code nearest the middle of the common window in the frame kept by the centring step |
| deskew_code[i] | 0 | the deskew step, 0 for the latest bit, raised by the frame number while the strobe is centred, and by the kept frame's number at the end |
| gate_cycle, gate_half, gate_tap | 0 | each gate read, then half a ck cycle before the last passing setting |
| train_done, train_timeout | 0 | the end of training |
| CLOCK_BUDGET (parameter) | 4000 | clocks from train_start after which training fails |

Every code returns to its reset value when training fails, so no code is ever left from a failed run.

## Training

Each training read has a slot of 12 clocks. read_request is asserted at the start of the slot and the codes hold still until it ends. A read passes the gate when its pair arrives inside the slot, and a bit passes when its 16-bit word is the training pattern, 0 on every rising strobe edge and 1 on every falling one (16'hAAAA with bit 0 first). The FIFO crossing takes up to four clocks, so the controller must return the burst with its second word within 13 ns of the clk edge that first sees read_request. A later burst is counted as a failed read, and its pair can land in the next slot. The trainer runs these steps in order:

1. Gate search. With tap 0, (cycle, half) steps upward from 0 until a passing read is followed by a failing one. The taps are then stepped upward in the last passing setting until a read fails, and the gate is opened with the last passing tap half a ck cycle earlier.
2. Windows. The strobe taps are swept at fine 0, upward from tap 0 or, with sweep_down, downward from tap 39, until every bit's window has closed. Each bit's two edges are then bisected to one fine step inside their tap, three reads each.
3. Deskew. The latest bit (largest window centre) is read again with deskew code 64, and the shift of its low edge gives the strobe codes per deskew code. Each bit gets the deskew code that moves its centre onto the latest bit's, rounded to the nearest code.
4. Centre. The common window is measured in eight frames. In frame k every deskew code is k above its value from step 3, which moves the window later by about k times the ratio of step 3 in strobe codes. Frame 0 comes first: starting from the latest bit's centre, which must pass on every bit, both edges of the common window are bisected. Frame 7 follows, checked at frame 0's middle moved by 7 x the ratio, and then frames 6 down to 1. The mean middle of the eight frames less their mean shift (3.5 x the ratio) gives frame 0's middle to a fraction of a code, and frame k's middle lies k times the ratio above it. The trainer keeps the frame whose middle lies nearest a code, sets the strobe to that code, and sets every deskew code to its value from step 3 plus the kept frame's number. Of two frames equally near, the lower one is kept.
5. Gate placement. Step 1 is repeated with the final codes, and one last read must pass the placed gate and every bit.

Training ends in train_timeout when no gate setting passes, when no fail follows a pass, when the last passing setting is the first one, when a bit's window is empty, when the deskew read finds no shift of the edge within the strobe range, when the deskewed bits have no common window, when frame 7's low edge lies above frame 0's high edge (a common window narrower than the frames' shift), when the last read fails, or when CLOCK_BUDGET clocks have passed.

Because the gate search steps by half a ck cycle at tap 0, the gate window must be at least 125 ps wide to be seen, and at least 125 ps plus one gate tap for the placed gate to land inside it.

The edges of one frame are whole codes, so one frame places the middle only to half a code, and rounding it adds up to half a code more. The frames resolve the middle finer because the deskew line's step is 1.10 strobe steps (its stages have seven-fin chains against the strobe line's eight, and the deskew read shifts the edge by about 70 codes). Each frame therefore moves the window a tenth of a code further past a whole code than the one before, the eight frames see each edge at eight places inside its code, and their mean middle follows the window's position inside its codes. The middles of the eight frames lie a tenth of a code apart in their fractions, so the kept frame's middle is within a seventh of a code of the code it programs. A bit whose deskew code is above 120 is not raised, so that no code passes 127, and its window stays put in every frame.

The later frames need few reads because each deskew line is monotonic. Frame 0's low edge less one fails in every frame, and frame 0's high edge passes in every frame once frame 7's low edge lies below it. Going down from frame 7, each frame's low edge passes in the next frame and each high edge plus one fails there. Each edge of frames 6 to 1 is probed first one code below the same edge of the frame above, and frame 7's high edge twice its expected shift above frame 0's, so most edges take two reads. Frames 1 to 7 add 34 to 42 reads (about 480 clocks) to a training, and keeping a frame adds nine clocks (the model bench's case files of `make model` on 8fb4a94).

Each step does one short operation a clock, which keeps the trainer within 500 MHz at the slow corner. As each bit's high edge is stored, the trainer keeps the bit's window sum (low edge plus high edge, twice its centre) and updates a running maximum of the sums, whose bit is the latest bit. Ties go to the lower bit. The deskew code of each bit is (32 x the difference of the sums + half the shift) / shift, from a restoring divider that takes one quotient bit a clock. The frames add each edge into a 17-bit sum that starts at 63 - 7 x the shift and takes 8 x each edge, so frame 0's nearest code is the sum's bits 15 to 7, with no divider. The kept frame is found in eight clocks, one a frame, by adding twice the shift to the sum and comparing its bits 6 to 0 with 63, which they equal where the middle lies on a code.

## Reset

A burst that the trainer asked for before a reset can arrive after the reset's release. After reset is released on clk, the trainer therefore issues no read for a whole slot of 12 clocks and drops every pair that arrives meanwhile, and data_valid stays low. The FIFO is flushed by the reset itself. The write pointer, the write side's copy of the read position and the drop mark are cleared while reset is high, and the read side's pointer until the synchronised reset is released, so only words written after the release are read. A word held from before the release is therefore never paired, and the second word of a burst cut by the reset opens no burst and is skipped. A train_start during the drain is kept, with sweep_down, and training starts at the end of the drain. train_start is seen from the third clk edge after reset's release, because the synchroniser holds the trainer in reset until then.

## Timing

clk and word_clock are asynchronous, so constrain them as separate clock groups (flow/venra_logic.sdc). Only the Gray pointers cross between them, each through two flip-flops, and the slots, which are read at least two clk edges after their write pointer was published. The read side can move two slots in a clock, so it publishes its position in pairs (its pointer without the lowest bit), whose Gray code changes one bit at a time. The rounding only errs toward full.

The deserializer presents word and word_first 78.2 ps before word_clock rises at ss and 33.3 ps at ff, and holds them until about 915 ps after the rise. Both go straight into the slot flip-flops on the rise, with no enable and no logic ahead of them. Each word bit and word_first thus reach sixteen flip-flop inputs. No path runs from the rise to the fall, because word_clock is high for only 127.8 ps at ff, and at the slow corner the clock-to-output of a flip-flop with asynchronous reset takes most of that.

The slot latch follows the write pointer and the full flag after the fall and holds them while word_clock is high, as a clock gate does, so the gated slot clocks cannot glitch when the pointer moves on the rise. The path into the latch borrows time from the low phase. The path from the latch must settle at the gates before the next rise, which OpenSTA checks as the setup of the gated clock, and the latch output changes only after the fall, which it checks as the hold. The drop mark is copied from the latch on the fall. Note that the flow must keep the latch and build the word_clock tree through the sixteen gates of the slot clocks.

You can synthesise the logic onto the asap7 cells (RVT, as the flow maps them) and time it with OpenSTA with:

```
make logic-timing
```

It runs flow/synth_timing.tcl at the slow corner (SS Liberty). Call `tclsh flow/synth_timing.tcl FF` (or TT) for another corner. The script prints the worst setup slack of six groups with a 5 % derate and the number of cells on each worst path, the hold slack of the latch paths and of the word inputs, and its CPU seconds. It exits with an error when a tool or a Liberty file is missing or OpenSTA gives no slack. Reset's recovery is left to the flow, because the synthesised netlist drives every trainer flip-flop from one unbuffered net. Every path is timed with ideal clocks and no wires.

The SDC gives word_clock its shortest measured high time, 127.8 ps (lane.word_clock_high_ps of 130.6, 133.8 and 127.8 ps at tt, ss and ff over the four reads of the clean-clone sign-off run of e89223a), and takes the word setup and hold of the corner that the script names. The lane reads of the sign-off run of 266a758 give 78.2 and 915 ps at ss, 49.6 and 945 ps at tt, and 33.3 and 963 ps at ff. Read without a corner, as the flow reads it, the SDC takes the smallest setup and the smallest hold of the three, which leaves 16.9 ps of setup on the word inputs at the slow corner.

The slacks below are from `make logic-timing` and `tclsh flow/synth_timing.tcl FF` on the logic of d222570 with the SDC above.

| Group | Paths | SS slack (ps) | Cells | FF slack (ps) | Cells |
|---|---|---|---|---|---|
| clk | every path captured on clk, with inputs arriving 400 ps after the edge and outputs due 400 ps before it | 853.3 | 22 | 1,390.3 | 9 |
| word_clock_rise | from the flip-flops on word_clock's rise to flip-flops | 461.0 | 9 | 744.2 | 9 |
| word_clock_fall | from the flip-flops on word_clock's fall to flip-flops | 355.0 | 9 | 626.0 | 9 |
| word_clock_latch | into the slot latch, zero while the path borrows time | 0.0 | 7 | 0.0 | 7 |
| word_clock_gates | from the slot latch to the gated slot clocks, with the borrowed time | 382.8 | 0 | 637.6 | 0 |
| word_inputs | word and word_first to their flip-flops | 61.8 | 0 | 27.0 | 0 |
| word_clock_gates, hold | from the slot latch | 42.1 | 0 | 18.7 | 1 |
| word_inputs, hold | word and word_first to their flip-flops | 897.6 | 0 | 955.1 | 0 |

The path into the latch borrows 426.8 ps of the 853.1 ps it may borrow at ss, and 204.2 of 864.6 ps at ff.

## Flow

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`, platform asap7) with flow/config.mk, and flow/run_flow.tcl times the routed design. You run it with:

```
make flow
```

The configuration synthesises on the slow cells (CORNER = WC) and repairs at the slow and the fast corner (CORNERS = slow fast) with a 20 ps hold margin and no setup margin, at 30 % utilisation and 0.40 placement density, with one site of padding around each cell and routing up to M5. The clock tree is built without latency balancing (`-no_insertion_delay`), because balancing put 14 delay buffers ahead of word_clock's register tree, clocked the slot latch about 300 ps after the clock gates that it drives, and failed the gates' setup check at the slow corner. The script runs the flow's own make up to detailed routing, reads the route and antenna violations from the routing log, extracts parasitics with the platform's rules and times the routed design once at the slow corner (SS Liberty, the SDC's SS word timing) and once at the fast one (FF), each in a session of its own, with a 5 % derate early and late. It prints the worst setup and hold slack of each corner, the violations, and the derate as measured on the worst paths with and without it. The setup slack is 0.0 ps because the slot latch borrows time, and the borrowed time is checked on the paths from the latch to the clock gates. The figures are in the README's results. `make lvs` is not used, because it fails as installed.

The synthesis timing of `make logic-timing` (benches/logic_timing.tcl, which runs flow/synth_timing.tcl at the slow corner) measures its derate the same way, on the worst late and early paths between flip-flops of the synthesised netlist with ideal clocks, and prints the late and early derate and the smaller of the two as derate_pct. Both scripts take their derate from the same lines (timing::derate_lines), so the sign-off row logic_timing_derate checks those lines in about 14 CPU s, and the planted derate fault is aimed at that row instead of the flow's. The flow's own row, flow_derate, still checks the derate on the routed design.

## Verification

You can lint the RTL and run the closed-loop bench with:

```
make lint
make logic
```

`make lint` runs Verilator with -Wall and Yosys with read_slang and synth, and fails on any warning. `make logic` runs benches/logic.tcl, which builds both testbenches with Icarus, runs every case file in tests/cases/logic (spread, mixed and the random-skew and stress cases also downward) and the reset test, and prints `failures` and `cases`. It judges each trained centre against the middle of the common window in time, from the case's own tables, in codes and in mean strobe steps, and the larger of the two must be within one step. It also synthesises venra_logic to Yosys gates and runs the mixed case (both sweeps) and the reset test on that netlist, so a difference between simulation and synthesis shows up as a failed case. The bench exits with an error when a tool is missing or a run prints no result.

The FIFO is also tested alone in tests/test_word_write.py, which drives it with seamless bursts, lone first words, a reset between a burst's two words, a word held over a reset, and two runs of eight seamless bursts with a rest between them. With its capacity cut to eight words, the FIFO must drop whole bursts in the last test and hand out no spliced pair.

To run one case by hand, build with `make logic-build` and call the training testbench:

```
vvp build/logic/tb_train.vvp +case=tests/cases/logic/mixed.case [+down] [+trace]
```

It prints the trained codes as `name = value` lines and ends with `case = pass` or `case = fail (reason)`. With +down it trains upward, then downward, and also checks that the two strobe codes lie within one step of each other. +trace prints every read.

The testbench models the slice and the DRAM from the case file. It returns each burst's first word 8 ns plus the strobe delay after the clk edge that sees read_request. The words come as the slice's deserializer gives them (tb/slice_words.svh). Each word changes 78 ps before word_clock rises, word_clock is high for 130 ps between the words of a burst, and after the last word it stays high until the next burst's preamble, where it falls 1.4 ns before the first rise. It is low from power-up until the first preamble. A read arrives whole when the gate opening, cycle x 250 ps + half x 125 ps + the gate tap delay, lies in the gate window, and otherwise as one word with word_first. A bit returns the training pattern when the strobe delay less its deskew delay lies in its window, and otherwise a seeded random word that differs from it. A case passes when training ends in train_done within 4,000 clocks with the strobe code within one step of the middle of the common window and the gate opening inside the gate window. The common window is the range of strobe codes from 0 to 319 at which every bit, with its trained deskew code, lies inside its window. After training the testbench sends a lone burst, a burst cut to one word followed by a whole one, and two seamless bursts, and checks that exactly those four words come out on data. A case with expect_timeout 1 passes when training ends in train_timeout with every code at its reset value.

The reset test holds reset with word_clock stopped, releases it, then starts a training that never gets a burst, which must end in train_timeout. It then trains on the mixed case undisturbed, and twelve times more with a 1-clock reset at each clock of the slot of the 20th read whose burst passes the gate, so that burst is in flight. Two or three clocks after each reset's release it starts training again, which must end in train_done with exactly the undisturbed codes. It prints the end of each of the 12 trainings and fails on any X or Z on any output at any clock.

The case files are made by tb/make_cases.py from synthetic delay tables, not from ngspice (strobe taps of 13 ps with fine steps of 1.65 ps, deskew taps of 11 ps with fine steps of 1.4 ps, gate taps of 20 ps). model/case_file.py reads and writes the format, in which lines that begin with # are comments. After you change the generator, rewrite the cases with `python3 tb/make_cases.py tests/cases/logic`.

tb/make_skew_cases.py adds 16 cases a corner with every bit's skew drawn within ±40 ps, and 8 more whose strobe and deskew steps are each spread by up to 25 %, on the delay tables of a model bench run that it copies into tests/cases/logic/tables (today those of `make model` on 8fb4a94, duty_max). `make logic-cases` writes both kinds of case again. On these tables the 161 runs of the logic bench centre within 0.456 steps (`make logic` with the RTL of 8fb4a94).

| Case | Skew of bits 0 to 7 (ps) | Expected | Clocks up | Clocks down |
|---|---|---|---|---|
| all_minus40, all_minus20, all_0, all_plus20, all_plus40 | all -40, -20, 0, +20, +40 | train_done | 1,957 to 2,042 | |
| spread | -40 + 80 i / 7 | train_done | 2,042 | 2,270 |
| mixed | +40 -40 +20 -20 0 +30 -30 +10 | train_done | 2,042 | 2,270 (also on gates) |
| mixed_narrow | mixed, 50 ps windows | train_done | 1,967 | |
| late_gate | mixed, gate window one ck cycle later | train_done | 2,090 | |
| empty_window | 0, bit 3 window empty | train_timeout | 600 | |
| gate_never | 0, no gate setting passes | train_timeout | 204 | |
| gate_always | 0, every gate setting passes | train_timeout | 204 | |

The clock counts are from `make logic` on the synthetic cases with the RTL of 8fb4a94 and include the 12-clock drain after reset, as the testbench starts training 4 clocks after releasing reset. With the reset test on RTL and on gates, the bench runs 17 cases.
