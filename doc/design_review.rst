Design review
=============

The plan was reviewed before design work by reading it against the
specification, working concrete cases through it. Each row below is a case
that failed on the plan, with its fix and the test or run that covers it.
Rows S1 to S3 come from a second reading of the plan. Where the part that a
row needs is not built yet, the row says so and the item stands on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With a fine span of 1.1 to 1.5 coarse steps, the carry step from
       (tap, 7) to (tap + 1, 0) is C(1 - 7s/8), which is negative for any s
       above 8/7, so every carry reverses.
     - misses the monotonic and step rows at every corner
     - One coarse step is one inverter of two complementary chains, and
       seven fine steps span 0.8 of a coarse step. Fine loads carry the same
       wire estimate as a stage node.
     - ``benches/delay_line.tcl`` prints the smallest and largest carry step
       at nominal and at 8 seeds (rows strobe_step, strobe_monotonic,
       deskew_step). At nominal the carry is 1.5 to 2.9 ps at every corner;
       at seeds it reverses through tree mismatch (row S4). Sign-off runs at
       wire factor 2 and ``make wire-loads`` at 1: the fine span is 0.846 to
       0.926 coarse steps at factor 1 and 0.849 to 0.916 at factor 2
       (``doc/wire_loads.md``)
   * - R2
     - A divider held in reset by gate_open loses the second word of every
       burst once the strobe delay exceeds about 115 ps, because the delayed
       strobe's last edges arrive after the gate closes.
     - breaks the lane and training
     - The divider is cleared by a short pulse when gate_open rises and is
       never held in reset while the gate is closed.
     - ``benches/deserializer.tcl`` with the strobe 300 ps late checks that
       both words of each burst arrive (8 of 8 words at tt, ss and ff); the
       lane
   * - R3
     - Word 2 loaded by the 8th rising strobe edge carries the stale bit 13
       in place of bit 15.
     - breaks the lane
     - Each word is loaded by the strobe_b edge that samples its last bit,
       through a replica of the sampler's clock-to-Q and setup.
     - ``benches/deserializer.tcl`` with bit 15 unlike bit 13 and bit 7
       unlike bit 5 (0 bit errors at tt, ss and ff); the lane's PRBS7 run
   * - R4
     - A late gate returns one word and no FIFO entry, and a read that never
       returns ended training in a time-out, so the gate search could not
       see a failing read.
     - breaks training
     - Every read has a 12-clock slot and fails when its entry has not
       arrived by the end of it.
     - ``benches/logic.tcl``: gate search in every skew case, a late-gate
       case and three cases that must end in train_timeout (empty window,
       a gate that never passes, a gate that always passes)
   * - R5
     - The model's eye at the receiver input compared with the rail-to-rail
       eye at the sampler gives a height error of 250 to 350 %.
     - misses model_eye_height
     - Width and height are compared at the dq_receiver input (in against
       vref); eye_width_ui stays at the sampler input.
     - the lane bench prints both eyes at the dq_receiver input and their
       nodes, and width_error_pct and height_error_pct
   * - R6
     - A linear sweep of every code takes about 2,600 clocks before the gate,
       and a gate search over taps 384 clocks a ck cycle.
     - misses training_time
     - Gate over (cycle, half) first, then the 16 taps once; window edges by
       bisection of the fine code; centre by refinding the common edges.
     - the model bench prints training_clocks for every skew case, and the
       logic bench counts clocks in each case (1,766 at most on its cases)
   * - R7
     - Every code at nominal and at 8 seeds is about 10,400 transients over
       three corners, 43 minutes of CI on its own.
     - breaks the 30-minute CI aim
     - Every code at nominal only; at 8 seeds the taps at fine 0, one tap's
       fine codes and every carry code. The full seeded sweep is
       ``make delay-full``.
     - CPU seconds printed by every bench (cpu_s) and the CI wall time
   * - R8
     - A strobe lead bounded at 60 ps at ff clips the window of the +40 ps
       skew case, and the strobe lead grows 1.65 times from ff to ss.
     - costs margin, can clip a window
     - Lead at least 30 ps at ff with no upper bound, and a strobe range of
       260 ps or more at ff (40 taps).
     - strobe_range row; the model bench's count of clipped window edges
       (clipped_edges)
   * - R9
     - The ss margin stack left out the deskew residual, the model's
       position error and the receiver offset, which leaves about 6 ps.
     - misses setup_margin and hold_margin at ss
     - The eye target at ss is 100 ps, receiver input pairs are 16
       instances a side, and insertion delays are measured with real loads.
     - ``benches/receiver.tcl`` prints the receiver offset over 8 seeds
       (2.95, 3.28 and 2.88 mV sigma at tt, ss and ff); the lane prints
       setup_margin_ps and hold_margin_ps for each sampler and the centre
       offset of model against transistors
   * - S1
     - Adjacent taps come from two chains that nothing ties together. At ss
       the skew between the chains grows as the square root of the stage
       count (about 4.5 ps sigma at tap 20) and exceeds the 2.8 ps carry
       step, so carry steps alternate sign.
     - misses the monotonic and step rows
     - A cross-coupling inverter pair at every stage. A taps-only run at ss
       over 8 seeds gives chain skew at tap 39 of 1.82 ps or less with it
       and 16.83 ps without it.
     - ``benches/delay_line.tcl`` at 8 seeds
   * - S2
     - Retiming read_enable directly on the falling ck edge for half = 1
       makes (c, 1) open before (c, 0) when the controller launches on ck
       rising, so the gate search steps back to the wrong cycle.
     - breaks gate training
     - read_enable is always retimed on ck rising first, and half = 1 adds
       a falling-edge flip-flop after it. The controller launches
       read_enable on ck rising.
     - ``benches/dqs_gate.tcl`` prints half_step_ps: +124.4, +123.9 and
       +124.9 ps at tt, ss and ff
   * - S3
     - No timing was agreed between word and word_clock, so a word_clock
       taken from the load edge changes word just after its own rise, and
       the last word of a burst has no later edge.
     - loses data between the deserializer and the logic
     - word_clock rises a fixed delay after the load edge, once word is
       valid. The deserializer bench measures word setup and hold to
       word_clock; they are the logic's input constraints.
     - ``benches/deserializer.tcl`` prints word_setup_ps and word_hold_ps
       (44.8 and 949 ps at tt, 69.8 and 920 ps at ss, 30.7 and 965 ps at ff)
   * - S4
     - Adjacent taps that split high in the selection tree reach the output
       through two paths whose mismatch (up to about 6 ps at ss) exceeds the
       2 to 3 ps carry step, so seeded carries reverse.
     - misses strobe_monotonic at seeds, and the step rows at ss
     - Entry-point lines replace the tree (row L2).
     - ``benches/delay_line.tcl`` seeded carry runs through the real line

Review of the first lane
------------------------

The first lane's netlists, benches and waveforms were read as at a design
review, and the revised plan was read once more. Each row below is a case
seen in a run or worked by hand, with the change that the slice now carries.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The strobe at the samplers was high for 106.5, 88.5 and 114.3 ps at
       tt, ss and ff, so the rise and fall samplers sat 20, 37 and 12 ps
       apart in their eyes.
     - misses setup_margin and hold_margin at ss
     - Each sampler clock is made from rising edges only, strobe from the
       true chain and strobe_b from the complement chain, through two
       matched buffers. The gate was made symmetric (+0.69 ps of its own
       at ss).
     - ``benches/strobe_path.tcl`` prints strobe_duty_error_ps over 8 seeds,
       and the lane prints it for its read. Still -19.2 ps at ss against
       the 4 ps budget (receiver first pulse, delay line), on
       ``signoff/pending``
   * - L2
     - Seeded carries reversed through the tap tree.
     - misses strobe_monotonic and the step rows
     - Entry-point lines of tri-state stages that never fight the entry, a
       static entry decoder, every device drawn at m = 4.
     - ``benches/delay_line.tcl`` at 4 seeds in sign-off (8 with
       ``--full``), every carry code end to end
   * - L3
     - With both DQS pads at 0 V the receiver output sat mid-rail or high
       at some seeds, and a latch transparent only while strobe_in is low
       froze the gate open.
     - breaks PRBS and gate training
     - An idle offset in the DQS receiver switched in only while gate_open
       is low, a close that waits for strobe_in low, and a forced close.
       The idle current is 4/26 of the tail, so the offset clears within a
       few ps of gate_open rising and does not narrow the gate's window.
     - ``benches/receiver.tcl`` (idle_high_count 0 and an idle threshold
       of 25.7 mV or more at 8 seeds of every corner),
       ``benches/strobe_path.tcl`` (false_edges with both pads at 0 V at 8
       seeds, and a late gate followed by a read)
   * - L4
     - vref at vddq/4 was 11 to 16 mV off the mid-swing at ss and ff.
     - costs margin at ss and ff
     - vref at each corner's own mid-swing, from operating points of the
       driver, channel and termination at both levels.
     - the lane prints vref_v, dq_high_v and dq_low_v
   * - L5
     - An eye of unlabelled crossings widens when a bit never crosses.
     - a figure can pass a broken circuit
     - The eye is labelled by the bits sent, and a missing transition fails
       the run.
     - ``tests/test_lane_measure.py`` (runt bit)
   * - L6
     - Seeded codes were composed from chain nodes, and codes 320 to 511
       were never measured.
     - the step and monotonic rows were lower bounds
     - Every code end to end at nominal, every carry code end to end at
       the seeds, codes above 319 checked against code 319.
     - ``benches/delay_line.tcl``
   * - L7
     - prbs_corners read met with hand-set codes.
     - a row shows met before its condition holds
     - The lane runs with the codes that the trainer found on the model and
       refuses development codes under sign-off.
     - the lane prints its codes and where they came from
   * - L8
     - The code that assembles the lane's figures had no test.
     - a figure can be wrong unseen
     - Tests of lane_measure's main with known answers and bad inputs.
     - ``tests/test_lane_measure.py``
   * - L9
     - Each read started from idle DQ, so 23 of 127 seven-bit windows had a
       wrong history.
     - the eye and errors are not those of one stream
     - Each read starts with the 8 bits that precede it.
     - ``tests/test_stimulus.py``; the lane deck
   * - L10
     - A 2-fin buffer drove the strobe driver, and block benches used light
       stand-ins for their neighbours.
     - the model's block figures are off
     - The strobe driver's input is 5 fins. The sampler runs use the deskew
       line's output stage and the strobe driver with its spine loads, the
       delay-line runs the real predecessor and next stage. The deserializer
       bench takes its strobe through the line's output stages and the strobe
       driver with the spine loads, its data through the deskew line's output
       stage, and loads each word bit with the kit's BUFx2 on a 1 fF route
       (word setup 43.5, 67.7 and 29.8 ps at tt, ss and ff, within 3 % of
       the old bench). Stand-ins remain in the receiver, sampler, gate,
       strobe-path and delay-line benches (open).
     - the block runs of the model bench; ``make deserializer``; the
       stand-ins left are on ``signoff/pending`` (block_bench_neighbours)
   * - L11
     - bias_p was made on vdd_dq and set the DQS tail on vdd_dqs.
     - costs margin under supply noise
     - Each receiver has its own bias from its own supply in the slice.
       Moving one supply by 70 mV changes the other receiver by 0.006 % or
       less. Each receiver follows its own supply by 11 to 12 % of tail
       current and 4 to 7 % of delay per 35 mV (the shared bias moved the
       DQS tail current 46 to 73 % at 70 mV).
     - the supply-difference runs of ``benches/receiver.tcl`` at tt, ss and
       ff (``make receiver``), figures in ``doc/crossed_corners.md``
   * - L12
     - The lane cost 9 to 10 CPU s a bit.
     - over the CPU budget
     - Parallel copies drawn with m, abstol 1e-10 and KLU. One read agrees
       with the unmerged deck at the default tolerance within 0.13 ps.
     - the lane's cpu_s (still above 900 CPU s a corner, on
       ``signoff/pending``)
   * - L13
     - The sampler aperture (20 ps at ss) and the receiver offset (8.9 mV)
       left 20 ps a side.
     - misses setup_margin and hold_margin
     - Sampler aperture 9.8 ps at ss, receiver offset 3.3 mV sigma at ss.
     - ``benches/sampler.tcl``, ``benches/receiver.tcl``; the lane's margin
       rows
   * - N1
     - A close that ignores strobe_in cut the pulse that loads word 2.
     - breaks training and PRBS
     - The close waits for strobe_in low, and a forced close follows half a
       ck later or more.
     - ``benches/dqs_gate.tcl`` compares the last gated falling edge with
       the ungated one at every tap (0.16 ps at most at ss)
   * - N2
     - A fine span of 0.85 coarse steps leaves about one seeded reversal a
       corner.
     - misses strobe_monotonic
     - Fine span 0.84 to 0.92 with 2/2-fin loads. The carry sigma is about
       0.58 ps at tt, 86 % of its variance from the two entry tri-states,
       so one seeded carry still reverses (open).
     - ``benches/delay_line.tcl``
   * - N3
     - A fixed idle offset costs 4 ps or more of strobe duty error.
     - breaks the strobe duty budget
     - The idle offset is switched in only while gate_open is low.
     - ``benches/receiver.tcl`` (dqs_high_time_error_ps 1.81 ps at ss),
       ``benches/strobe_path.tcl``
   * - N4
     - The margin stack used planned, not measured, block figures.
     - misses setup_margin and hold_margin
     - The lane subtracts the sampler's own setup and hold, measured in the
       same script at the same corner.
     - the lane's margin rows
   * - N5
     - An entry transmission gate fights the inverter ahead of it.
     - breaks the strobe path
     - Tri-state stages beside an entry tri-state, never two drivers on.
     - ``benches/delay_line.tcl`` at every code

Review of the trained lane
--------------------------

The trained lane's tables, the strobe path's netlists and the model were read
again at a design review, and the revised plan once more. Each row below is a
case seen in a run or worked by hand, with the change that the slice now
carries. Figures are from the clean-clone sign-off run named in the README
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Every chain tri-state had its input device at the rail and its enable
       device at the output, so its middle node drifted while a stage idled
       and the first pulse of a read crossed the line late (6.8 ps at ss at
       code 111, 18.5 ps at code 319).
     - set hold_margin at ss
     - The chain tri-states have their enable devices at the rails. The
       entry tri-states keep theirs at the output, because with their input
       devices at the output the switching entry nets coupled into every
       stage node (``doc/failures.md``).
     - ``benches/delay_line.tcl`` prints first_edge_excess_ps, the first
       pulse after 5 ns of idle against the steady pulse at three codes of
       each line: 0.37, 0.73 and 0.24 ps at tt, ss and ff for dqs_delay, 0.37,
       0.69 and 0.21 ps for dq_deskew; the lane's strobe_duty_error_first_ps
   * - T2
     - delay_input drove the true chain through two inverters and the
       complement through one: a steady duty error of -4.5, -3.7 and -1.7 ps
       at ss, tt and ff.
     - a fixed skew of both samplers
     - A matched split: two inverters on the true side, a pass gate and an
       inverter on the complement side, the first inverter n-heavy so the
       line's own rise-fall skew cancels.
     - ``benches/strobe_path.tcl`` prints strobe_duty_error_steady_ps apart
       from strobe_duty_error_first_ps; the lane's steady error is -2.56,
       -2.67 and -1.67 ps, so the 1 ps budget is missed (``signoff/pending``)
   * - T3
     - Every lane read was led by 8 PRBS bits. After an idle period bit 0
       rises 7.2 ps later at the pad at ss.
     - the lane never ran the read that fails hold_margin
     - Reads 1 and 3 of the lane start from an idle DQ (the DRAM driver off
       until the preamble, DQ at 0 V through the termination), reads 0 and
       2 stay seamless with their history.
     - the lane prints the margins of each start (setup_margin_idle_ps,
       hold_margin_idle_ps, setup_margin_seamless_ps,
       hold_margin_seamless_ps), and the rows take the worse
   * - T4
     - The model took the strobe duty error at code 0 for every cycle and
       the data path as a mean rise-fall difference, so its trained strobe
       sat 6.9 to 9.7 ps off the transistors' centre.
     - margin lost at every corner
     - The model's strobe run is made at the code where the lane case is
       predicted to train, with the first cycle apart, and the data path
       enters edge by edge from the data-path run on its real neighbours.
     - the lane's centre_offset_ps: 0.07, 1.93 and 0.51 ps at tt, ss
       and ff
   * - T5
     - margin_1e12_ui used the same code-0 inputs, and the README's model eye
       labelled interference only included the DJ.
     - a stretch figure overstated
     - The estimate takes the inputs of T4. The README names both model
       eyes as the model prints them.
     - model.margin_1e12_ui at every corner
   * - T6
     - The data path delayed rising and falling data differently by 11.6 ps
       at tt and 17.5 ps at ss.
     - the largest single loss of eye width
     - The receiver has two matched second stages, and DQ runs
       differentially through the match delay and the deskew line.
     - ``benches/data_path.tcl`` prints rise_fall_difference_ps on the real
       neighbours (2.13, 0.69 and 2.03 ps at tt, ss and ff); the lane prints
       data_rise_fall_difference_ps (-2.18, -4.95 and -0.99 ps, the ss
       figure on ``signoff/pending``)
   * - T7
     - The lane subtracted the rise samplers' aperture from both samplers.
     - a margin could be overstated
     - The aperture run puts four fall samplers on the strobe_b spine beside
       four rise samplers, and each sampler's margins take its own setup and
       hold.
     - sampler_setup_rise_ps, sampler_hold_rise_ps, sampler_setup_fall_ps
       and sampler_hold_fall_ps in the lane
   * - T8
     - Entry tri-states at 16 instances would take the nominal carry to
       6.1 ps at ss.
     - would miss strobe_step
     - Not used. The chain and entry tri-states and the fine load gates are
       drawn as eight 1-fin instances in place of four 2-fin ones, which
       keeps every load and delay and divides each threshold shift by
       sqrt 8.
     - carry_sigma_ps of ``benches/delay_line.tcl``: 0.39, 0.58 and
       0.28 ps at tt, ss and ff (0.775 ps at ss with four 2-fin
       instances); strobe_monotonic still misses at ss (attempt 3 of 3)
   * - V1
     - A split with the same number of inverting stages on both sides makes
       out and out_b rise together.
     - breaks the strobe path
     - One side inverts twice, the other through a pass gate and one
       inverter.
     - ``benches/strobe_path.tcl`` and the lane's per-sampler margins
   * - V2
     - The fine stage is built from the same cell, so it got faster too: three
       fine stages against seven loads spanned 1.05 to 1.08 coarse steps.
     - every carry reversed at nominal
     - A fourth fine stage on fine_a and the pull-up half of a fifth on
       fine_b (span 0.80 to 0.86 with the old split, at wire factors 1
       and 2).
     - fine_span_ratio_min and fine_span_ratio_max of
       ``benches/delay_line.tcl`` at both wire factors
   * - T9
     - The trainer set the strobe to the middle of the passing codes,
       rounded down, and the logic bench compared codes only. Random-skew
       cases on the sign-off run's own tables landed up to 0.98 steps from
       the middle in time, and cases on tables with steps spread by 25 %
       up to 1.20.
     - training_centre missed on cases the bench never ran
     - The bench judges each trained centre in time from the case's own
       tables, and in codes at the local step, the worse of the two within
       one step. The trainer averages the middles of eight frames one
       deskew code apart (see V3).
     - ``benches/logic.tcl`` over 161 runs (sign-off run of e89223a), with
       48 random-skew cases
       (16 on each corner's tables of the run of 266a758, every bit within
       40 ps) and 24 cases with steps spread by up to 25 %: worst
       0.779 steps in time (stress_ss_3) and 0.644 in codes (stress_ff_4),
       no miss; ``tests/test_training.py`` for a window below code 0
   * - T10
     - The latest-bit search (eight sums, a seven-step compare-and-select
       and a divider) ran in one clk cycle, 114 cells deep.
     - flow_setup_slow
     - A running maximum registered as each edge is stored, and a divider
       loaded in a clock of its own. The word inputs go straight into
       flip-flops.
     - ``make logic-timing`` (``flow/synth_timing.tcl``, asap7 SS Liberty,
       OpenSTA, 5 % derate, on the tree after the run of d222570): clk
       +853.3 ps, word inputs +61.8 ps, no group negative at SS or FF, and
       ``tests/test_synth_timing.py`` holds SS to it; the flow rows stay
       open until the flow is built
   * - T11
     - A burst in flight at reset arrived after release and passed the
       gate search at setting 0, so retraining ended in train_timeout.
     - training fails after a short reset
     - See V4.
     - ``tb/tb_reset.sv`` in the logic bench, on RTL and gates
   * - T12
     - The tests of lane_measure missed 5 of 18 mutations: margins from the
       last read only, a bit with no sampling edge or sampled twice, and
       the eye width and receiver eye from the first read only.
     - a figure can be wrong unseen
     - Tests with every read counting in either order, and a bit with no
       or two sampling edges, which must fail.
     - ``tests/test_lane_measure.py``; the five mutations were applied to a
       copy of ``measure/lane_measure.py`` once: each passed the earlier tests
       and fails one new test
   * - T13
     - The sign-off took 20,503 CPU s in the clean-clone run of 266a758, and
       the flow and faults still have to fit under CI's cut-off.
     - the release cannot land
     - Merged idle stages and parallel copies wherever mismatch is off or
       the devices never switch (draws of every kept device unchanged),
       sources without breakpoints in the lane, block runs side by side,
       and the entry decoder's truth table on a short bench.
     - cpu_s and wall_s of every bench, and the sign-off's CPU and critical
       path in CI's summary (``benches/record_run.py cost``): 14,948 CPU s
       and 2,046 s of CI wall time in the clean-clone run of e89223a, a cut
       of 27 %, the ff lane the critical path at 1,892 s; the figures moved
       against the run of 266a758 are listed by
       ``benches/record_run.py compare --moved`` (none beyond 0.3 ps or 1 %
       but the trainer's own, an eye width error of 0.03 points and one
       deskew carry that crossed zero). The 30-minute aim stays on
       ``signoff/pending``
   * - T14
     - ``tclsh benches/lane.tcl --codes`` stopped with "invalid command name
       delay_runs::idle".
     - a documented way to run the lane failed
     - The lane sources what it uses.
     - ``tests/test_lane_bench.py``
   * - T15
     - The receivers draw their full current between reads, which the
       energy row, integrated over the read, does not report.
     - energy a user pays is not reported
     - Beyond the specification: a receiver enable.
     - not built; a later release
   * - V3
     - Edge quantisation and rounding add up to a full step, more with
       uneven steps; rounding to the nearest code alone took skew_ss_10 to
       1.165 steps.
     - training_centre can miss after the rounding fix
     - Eight frames at common deskew offsets 0 to 7, the mean of their
       middles less the mean shift, a tie to the lower code.
     - the random-skew and spread-step cases of ``benches/logic.tcl``
   * - V4
     - A burst issued before a 1-clock reset lands in the first slot after
       release.
     - training still timed out after a short reset
     - After release the trainer drains a whole 12-clock slot, issues no
       read and drops every return; the FIFO and pairing restart from
       reset, and only words written after release are read.
     - a 1-clock reset at each of the 12 clocks of a read slot, on RTL and
       gates: every position ends in train_done with the undisturbed codes
   * - V5
     - The idle-DQ read was booked on the hold side only, and a swapped
       entry select aimed at dqs_delay's bench would rerun the slowest
       bench at three corners.
     - hold overstated; the release cannot land
     - The lane measures both starts on both sides. The entry decoder's
       truth table runs on a short bench with a row of its own.
     - setup and hold margins for each start in the lane;
       ``benches/entry_decoder.tcl`` and row entry_decoder (codes whose
       selected entry is not exactly one, 0 at every corner)
   * - W1
     - The deserializer replica's padding (two 1-fin inverters, added after
       6 of 128 bits failed at ff) had no printed margin, so nothing showed
       how close q came to the clock that takes it, at ff or at a crossing.
     - a capture failure at ff or a fast crossing would show only as bit
       errors
     - The lane and the deserializer bench print the capture margin of each
       sampler, from q's last crossing to the first capture-clock edge after
       the same sampling edge. The padding is four 2-fin inverters at m = 4.
     - ``word_check.capture_margins`` and its tests; figures
       capture_margin_rise_ps and capture_margin_fall_ps in the lane at
       every corner; the deserializer bench at 8 seeds at ff, ff_hot_low
       and ss_cold (``doc/deserializer_margins.md``)
   * - W2
     - The model trained on the largest strobe duty error over its 4 seeds
       (+5.75 ps steady at ss), while the lane ran seed 1 (-2.70 ps), of the
       other sign.
     - model and lane margins taken on different strobes
     - The model trains at both signed extremes of its seeds and keeps the
       worse. The lane runs one idle read at each of seeds 2 to 4, picks the
       seed with the largest steady duty error and prints its margins beside
       seed 1's, with the model's extremes beside its own figures.
     - ``tests/test_training.py``; lane figures
       model_strobe_duty_error_steady_min_ps and _max_ps,
       strobe_duty_error_steady_seedN_ps and the worst_duty margins at
       every corner
   * - W3
     - The spare fine instance of both lines left spare_a half driven, a
       ratio fight against a cross pair, which was never run at the
       crossings.
     - an undefined node beside the fine stage
     - The spare is replaced by fine_trim, a stacked inverter onto fine_b
       with no cross pair and no spare node, which also sets the fine span.
     - both lines' seeded runs (4 seeds) at ss_cold and ff_hot_low through
       ``make crossed-corners`` (``doc/crossed_corners.md``)
   * - W4
     - Both idle-DQ reads started their first 1 on the rise sampler, so the
       fall sampler never took a first bit after idle.
     - fall sampler's idle margin unmeasured
     - Read 3 starts at the first 01 of its stretch of the stream. The lane
       prints the first 1 after idle for each sampler.
     - lane figures setup_margin_idle_first_rise_ps, _fall_ps and the hold
       figures of the same names at every corner
   * - W5
     - The data path's rise-fall trims were sized at the three locked
       corners without mismatch.
     - rise-fall budget unchecked over seeds and crossings
     - The data-path bench takes a seed list and runs at every corner.
       Over seeds 1 to 4 the difference exceeds the 4 ps budget, most of it
       from the DQ receiver's input offset and the delay stages'
       mismatch, so the row stays open. The IBIS file was regenerated
       afterwards.
     - ``benches/data_path.tcl CORNER --seeds=0,1,2,3,4`` at the nine
       corners (``doc/data_path_crossings.md``); row
       data_path_rise_fall_seeds on ``signoff/pending``; ``make ibis-file``
   * - M1
     - All seeded reversals of the strobe line were coarse carries of the
       true edge, whose fine span (0.927 of a coarse step at ss) left too
       little carry for the carry sigma.
     - strobe_monotonic missed at ss
     - The entry tri-states are drawn as sixteen instances (carry sigma
       0.58 to 0.45 ps at ss), and fine_trim sets both edges' fine span
       near 0.84 at every corner.
     - row strobe_monotonic at tt, ss and ff; ``benches/delay_line.tcl``
       prints carry_min_ps and the fine span ratios
   * - M2
     - The complement output at entry 0 followed entry_t directly, while
       every other entry averages the two entry nets, so code 0 read 0.9 ps
       early on that edge.
     - a 2.55 ps first carry that set step_ps at ss
     - A tail stage below entry 0 gives entry 0 the same averaging.
     - step_ps of both lines at every corner
   * - M3
     - The first pulse through a newly selected entry reads early on the
       true edge, and the falling sweep measured every fine 7 code on that
       pulse, so carries read about 0.12 ps high.
     - seeded carries measured on the optimistic side
     - The sweep takes each entry's fine 6 code first (fine 0 in the seeded
       decks), so the carry is read on a settled entry.
     - ``delay_runs::sweep_order`` and its tests in
       ``tests/test_delay_decks.py``
   * - E1
     - About two thirds of the lane's energy per bit is the receivers'
       static current, which flows between reads too.
     - about 1 pJ/bit at 10 % read duty
     - Input power_down switches both receivers' tail gates (and the DQS
       receiver's idle offset sources) to vdd between reads. The second
       stages follow the tails, and the outputs are held at their idle
       levels.
     - lane figures idle_power_uw and energy_duty_100_pj_bit, _50_ and _10_
       at every corner
   * - E2
     - The shared bias cannot restart inside one tCK, and a tail switch
       kicks the bias node.
     - first strobe edge after wake-up moved
     - The bias stays on. A charge store, cleared while powered down and
       joined to the bias on wake-up, takes back the tail gates' charge.
     - receiver bench figures wake_time_ps, wake_error_max_ps,
       bias_kick_mv and bias_recovery_ps; lane figures wake_strobe_edges
       and wake_dq_edges
   * - C1
     - The deskew step equalled the strobe step, so frames moved whole codes
       and some skews centred 1.12 steps off.
     - training_centre missed
     - Seven-fin deskew stages (1.10 strobe steps) and the frame nearest a
       code kept.
     - centre_1 to centre_5, ``make centre-sweep``
