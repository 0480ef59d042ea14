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
       at seeds it reverses through tree mismatch (row S4)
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
     - logic bench (not built yet)
   * - R5
     - The model's eye at the receiver input compared with the rail-to-rail
       eye at the sampler gives a height error of 250 to 350 %.
     - misses model_eye_height
     - Width and height are compared at the dq_receiver input (in against
       vref); eye_width_ui stays at the sampler input.
     - lane bench prints both eyes and their nodes; the model comparison is
       not built yet
   * - R6
     - A linear sweep of every code takes about 2,600 clocks before the gate,
       and a gate search over taps 384 clocks a ck cycle.
     - misses training_time
     - Gate over (cycle, half) first, then the 16 taps once; window edges by
       bisection of the fine code; centre by refinding the common edges.
     - model bench and logic bench (not built yet)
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
       (not built yet)
   * - R9
     - The ss margin stack left out the deskew residual, the model's
       position error and the receiver offset, which leaves about 6 ps.
     - misses setup_margin and hold_margin at ss
     - The eye target at ss is 100 ps, receiver input pairs are 16
       instances a side, and insertion delays are measured with real loads.
     - ``benches/receiver.tcl`` prints the receiver offset over 8 seeds
       (7.8 mV sigma at tt, 8.9 mV at ss, above the 5 mV of the plan); the
       margins in the lane are not measured yet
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
     - Open. Selecting the tap by its entry point into one chain is under
       study; it changes the architecture and needs its own review.
     - ``benches/delay_line.tcl`` seeded carry runs through the real tree
