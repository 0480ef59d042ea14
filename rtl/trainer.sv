// Read trainer

module trainer #(
  parameter int CLOCK_BUDGET = 4000
) (
  input  logic             clk,
  input  logic             reset,
  input  logic             train_start,
  input  logic             sweep_down,
  input  logic             entry_valid,
  input  logic [7:0][15:0] entry_data,
  output logic [8:0]       strobe_code,
  output logic [7:0][6:0]  deskew_code,
  output logic [2:0]       gate_cycle,
  output logic             gate_half,
  output logic [3:0]       gate_tap,
  output logic             read_request,
  output logic             train_busy,
  output logic             train_done,
  output logic             train_timeout
);

  localparam logic [15:0] PATTERN     = 16'hAAAA;
  localparam logic [3:0]  SLOT_LAST   = 4'd10;
  localparam logic [3:0]  DRAIN_LAST  = 4'd11;
  localparam logic [5:0]  TOP_TAP     = 6'd39;
  localparam logic [6:0]  RATIO_CODE  = 7'd64;
  localparam logic [12:0] BUDGET_LAST = 13'(CLOCK_BUDGET - 2);
  localparam logic [2:0]  FRAME_LAST  = 3'd7;
  localparam logic [6:0]  SHIFT_LIMIT = 7'd120;
  localparam logic [8:0]  TOP_CODE    = 9'd319;

  typedef enum logic [4:0] {
    DRAIN,
    IDLE,
    READ,
    GATE_START,
    GATE_COARSE,
    GATE_FINE,
    GATE_CHECK,
    SWEEP,
    EDGE_NEXT,
    EDGE_STORE,
    BISECT,
    BISECT_EVAL,
    RATIO_START,
    RATIO_SWEEP,
    RATIO_DONE,
    DIVIDE_NEXT,
    DIVIDE_LOAD,
    DIVIDE,
    CENTRE_START,
    CENTRE_CHECK,
    COMMON_LOW_DONE,
    COMMON_HIGH_DONE,
    FRAME_NEXT,
    VERNIER,
    VERNIER_DONE,
    FINISH,
    FAIL
  } state_t;

  state_t state, after_read, bisect_return;

  // Track the read slot
  logic [3:0]  slot;
  logic        arrived;
  logic [7:0]  bit_pass;
  logic [7:0]  entry_match;

  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++)
      entry_match[bit_index] = entry_data[bit_index] == PATTERN;

  // Keep the training state
  logic        downward;
  logic        start_pending;
  logic        final_pass;
  logic [12:0] clocks;
  logic [3:0]  setting, last_setting, last_tap;
  logic        seen_pass;
  logic [5:0]  sweep_tap;
  logic [7:0][1:0] bit_state;
  logic [7:0][5:0] low_tap, high_tap;
  logic [8:0]      edge_low;
  logic [7:0][9:0] window_sum;
  logic [4:0]  edge_index;
  logic signed [10:0] bisect_low, bisect_high, bisect_probe;
  logic        bisect_rising, bisect_all;
  logic [2:0]  bisect_bit;
  logic [8:0]  bisect_result;
  logic [8:0]  ratio_shift;
  logic [3:0]  divide_bit;
  logic [9:0]  divide_sum;
  logic [4:0]  divide_count;
  logic [15:0] dividend;
  logic [8:0]  remainder;
  logic [8:0]  centre_guess, common_low;
  logic [8:0]  first_high;
  logic [2:0]  frame;
  logic [7:0]  frame_shift;
  logic [11:0] ratio_seven;
  logic signed [16:0] centre_sum;
  logic signed [10:0] low_fail, high_fail;
  logic signed [16:0] vernier_sum;
  logic [2:0]  vernier_frame, best_frame;
  logic [6:0]  best_distance;
  logic [8:0]  best_code;

  assign gate_cycle = setting[3:1];
  assign gate_half  = setting[0];

  // Keep the running maximum of the window sums, whose bit is the latest bit
  logic [2:0]  latest_bit;
  logic [9:0]  latest_sum;
  logic [8:0]  latest_low, latest_high;

  // Update each bit's sweep state
  logic [7:0][1:0] sweep_state_next;
  logic            sweep_closed, sweep_empty;

  always_comb begin
    sweep_closed = 1'b1;
    sweep_empty  = 1'b0;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      sweep_state_next[bit_index] = bit_state[bit_index];
      if (bit_state[bit_index] == 2'd0 && arrived && bit_pass[bit_index])
        sweep_state_next[bit_index] = 2'd1;
      else if (bit_state[bit_index] == 2'd1 && !(arrived && bit_pass[bit_index]))
        sweep_state_next[bit_index] = 2'd2;
      if (sweep_state_next[bit_index] != 2'd2)
        sweep_closed = 1'b0;
      if (sweep_state_next[bit_index] == 2'd0)
        sweep_empty = 1'b1;
    end
  end

  logic sweep_end;
  assign sweep_end = downward ? sweep_tap == 6'd0 : sweep_tap == TOP_TAP;

  // Split the bisection range, at the probe first when it lies inside
  logic [8:0]         bisect_middle, bisect_split;
  logic               bisect_pass;

  assign bisect_middle = 9'($unsigned((bisect_low + bisect_high) >>> 1));
  assign bisect_split  = bisect_probe > bisect_low && bisect_probe < bisect_high ? bisect_probe[8:0] : bisect_middle;
  assign bisect_pass   = arrived && (bisect_all ? &bit_pass : bit_pass[bisect_bit]);

  // Select the edge and the divider's operands
  logic [2:0] edge_bit;
  logic [5:0] edge_low_tap, edge_high_tap;
  logic [9:0] edge_sum;
  logic [6:0] ratio_start_tap;
  logic [9:0] divide_difference;
  logic [9:0] divide_trial;

  assign edge_bit          = edge_index[3:1];
  assign edge_low_tap      = low_tap[edge_bit];
  assign edge_high_tap     = high_tap[edge_bit];
  assign edge_sum          = {1'b0, edge_low} + {1'b0, bisect_result};
  assign ratio_start_tap   = 7'(({1'b0, latest_low} + 10'd7) >> 3);
  assign divide_difference = latest_sum - divide_sum;
  assign divide_trial      = {remainder, dividend[15]};

  // Move the first frame's middle by the top frame's shift, within the strobe range
  logic [9:0] shifted_sum;
  logic [8:0] shifted_centre;

  assign shifted_sum    = {1'b0, centre_guess} + {4'd0, ratio_seven[11:6]};
  assign shifted_centre = shifted_sum > {1'b0, TOP_CODE} ? TOP_CODE : shifted_sum[8:0];

  // Place each frame's mean middle against its nearest code. The sum holds
  // 128 times the middle plus 63, so its low seven bits are 63 at a code.
  logic [6:0] vernier_fraction, vernier_distance;
  logic       vernier_usable;

  assign vernier_fraction = vernier_sum[6:0];
  assign vernier_distance = vernier_fraction >= 7'd63 ? vernier_fraction - 7'd63 : 7'd63 - vernier_fraction;
  assign vernier_usable   = !vernier_sum[16] && vernier_sum[15:7] <= TOP_CODE;

  // Bound the moved edge from below
  logic signed [10:0] tap_code, tap_below, ratio_below;

  assign tap_code    = $signed({2'b00, sweep_tap, 3'b000});
  assign tap_below   = tap_code - 11'sd8;
  assign ratio_below = $signed({2'b00, latest_low}) - 11'sd1;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      state         <= DRAIN;
      after_read    <= IDLE;
      bisect_return <= IDLE;
      slot          <= '0;
      arrived       <= 1'b0;
      bit_pass      <= '0;
      downward      <= 1'b0;
      start_pending <= 1'b0;
      final_pass    <= 1'b0;
      clocks        <= '0;
      setting       <= '0;
      last_setting  <= '0;
      last_tap      <= '0;
      seen_pass     <= 1'b0;
      sweep_tap     <= '0;
      bit_state     <= '0;
      low_tap       <= '0;
      high_tap      <= '0;
      edge_low      <= '0;
      window_sum    <= '0;
      latest_bit    <= '0;
      latest_sum    <= '0;
      latest_low    <= '0;
      latest_high   <= '0;
      edge_index    <= '0;
      bisect_low    <= '0;
      bisect_high   <= '0;
      bisect_probe  <= -11'sd1;
      bisect_rising <= 1'b0;
      bisect_all    <= 1'b0;
      bisect_bit    <= '0;
      bisect_result <= '0;
      ratio_shift   <= '0;
      divide_bit    <= '0;
      divide_sum    <= '0;
      divide_count  <= '0;
      dividend      <= '0;
      remainder     <= '0;
      centre_guess  <= '0;
      common_low    <= '0;
      first_high    <= '0;
      frame         <= '0;
      frame_shift   <= '0;
      ratio_seven   <= '0;
      centre_sum    <= '0;
      vernier_sum   <= '0;
      vernier_frame <= '0;
      best_frame    <= '0;
      best_distance <= '0;
      best_code     <= '0;
      low_fail      <= '0;
      high_fail     <= '0;
      strobe_code   <= '0;
      deskew_code   <= '0;
      gate_tap      <= '0;
      read_request  <= 1'b0;
      train_busy    <= 1'b1;
      train_done    <= 1'b0;
      train_timeout <= 1'b0;
    end else begin
      read_request <= 1'b0;
      if (train_busy)
        clocks <= clocks + 13'd1;

      case (state)
        // Drop whatever arrives for a whole slot after reset, so a burst
        // asked for before the reset never lands in the first read's slot.
        // A train_start seen meanwhile is kept for the end of the slot, and
        // the clock budget runs from it.
        DRAIN: begin
          if (train_start) begin
            start_pending <= 1'b1;
            downward      <= sweep_down;
            clocks        <= '0;
          end
          if (slot == DRAIN_LAST) begin
            train_busy <= start_pending || train_start;
            state      <= IDLE;
          end else
            slot <= slot + 4'd1;
        end

        IDLE:
          if (train_start || start_pending) begin
            if (!start_pending) begin
              downward <= sweep_down;
              clocks   <= '0;
            end
            start_pending <= 1'b0;
            final_pass    <= 1'b0;
            strobe_code   <= '0;
            deskew_code   <= '0;
            train_busy    <= 1'b1;
            train_done    <= 1'b0;
            train_timeout <= 1'b0;
            state         <= GATE_START;
          end

        // Wait out the slot and keep the first entry that lands in it
        READ: begin
          if (entry_valid && !arrived) begin
            arrived  <= 1'b1;
            bit_pass <= entry_match;
          end
          if (slot == SLOT_LAST)
            state <= after_read;
          else
            slot <= slot + 4'd1;
        end

        // Step (cycle, half) at tap 0 until a pass is followed by a fail
        GATE_START: begin
          setting   <= '0;
          gate_tap  <= '0;
          seen_pass <= 1'b0;
          issue_read(GATE_COARSE);
        end

        GATE_COARSE:
          if (arrived) begin
            seen_pass    <= 1'b1;
            last_setting <= setting;
            if (setting == 4'hf)
              state <= FAIL;
            else begin
              setting <= setting + 4'd1;
              issue_read(GATE_COARSE);
            end
          end else if (seen_pass) begin
            setting  <= last_setting;
            gate_tap <= 4'd1;
            last_tap <= 4'd0;
            issue_read(GATE_FINE);
          end else if (setting == 4'hf)
            state <= FAIL;
          else begin
            setting <= setting + 4'd1;
            issue_read(GATE_COARSE);
          end

        // Sweep the taps in the last passing half-cycle, then open the gate
        // half a ck cycle before the last passing setting
        GATE_FINE:
          if (arrived && gate_tap != 4'hf) begin
            last_tap <= gate_tap;
            gate_tap <= gate_tap + 4'd1;
            issue_read(GATE_FINE);
          end else if (last_setting == 4'd0)
            state <= FAIL;
          else begin
            setting  <= last_setting - 4'd1;
            gate_tap <= arrived ? gate_tap : last_tap;
            if (final_pass)
              issue_read(GATE_CHECK);
            else begin
              sweep_tap   <= downward ? TOP_TAP : 6'd0;
              strobe_code <= {downward ? TOP_TAP : 6'd0, 3'd0};
              bit_state   <= '0;
              issue_read(SWEEP);
            end
          end

        // Check the gate and every bit with the final codes
        GATE_CHECK:
          if (arrived && &bit_pass)
            state <= FINISH;
          else
            state <= FAIL;

        // Sweep the strobe taps at fine 0 and note each bit's passing taps
        SWEEP: begin
          bit_state <= sweep_state_next;
          for (int bit_index = 0; bit_index < 8; bit_index++)
            if (arrived && bit_pass[bit_index]) begin
              if (bit_state[bit_index] == 2'd0) begin
                low_tap[bit_index]  <= sweep_tap;
                high_tap[bit_index] <= sweep_tap;
              end else if (bit_state[bit_index] == 2'd1) begin
                if (downward)
                  low_tap[bit_index] <= sweep_tap;
                else
                  high_tap[bit_index] <= sweep_tap;
              end
            end
          if (sweep_closed || sweep_end) begin
            edge_index <= '0;
            if (sweep_empty)
              state <= FAIL;
            else
              state <= EDGE_NEXT;
          end else begin
            sweep_tap   <= downward ? sweep_tap - 6'd1 : sweep_tap + 6'd1;
            strobe_code <= {downward ? sweep_tap - 6'd1 : sweep_tap + 6'd1, 3'd0};
            issue_read(SWEEP);
          end
        end

        // Find each window edge to one fine step inside its tap
        EDGE_NEXT:
          if (edge_index[4])
            state <= RATIO_START;
          else if (!edge_index[0] && edge_low_tap == 6'd0) begin
            edge_low   <= '0;
            edge_index <= edge_index + 5'd1;
          end else begin
            bisect_bit    <= edge_bit;
            bisect_all    <= 1'b0;
            bisect_return <= EDGE_STORE;
            state         <= BISECT;
            if (!edge_index[0]) begin
              bisect_rising <= 1'b1;
              bisect_low    <= $signed({2'b00, edge_low_tap - 6'd1, 3'b000});
              bisect_high   <= $signed({2'b00, edge_low_tap, 3'b000});
            end else begin
              bisect_rising <= 1'b0;
              bisect_low    <= $signed({2'b00, edge_high_tap, 3'b000});
              bisect_high   <= $signed({1'b0, {1'b0, edge_high_tap} + 7'd1, 3'b000});
            end
          end

        // Keep each bit's window sum and the latest bit so far
        EDGE_STORE: begin
          if (edge_index[0]) begin
            window_sum[edge_bit] <= edge_sum;
            if (edge_bit == 3'd0 || edge_sum > latest_sum) begin
              latest_bit  <= edge_bit;
              latest_sum  <= edge_sum;
              latest_low  <= edge_low;
              latest_high <= bisect_result;
            end
          end else
            edge_low <= bisect_result;
          edge_index <= edge_index + 5'd1;
          state      <= EDGE_NEXT;
        end

        // Bisect between a known fail and a known pass
        BISECT:
          if (bisect_high - bisect_low <= 11'sd1) begin
            bisect_result <= bisect_rising ? bisect_high[8:0] : bisect_low[8:0];
            bisect_probe  <= -11'sd1;
            state         <= bisect_return;
          end else begin
            strobe_code <= bisect_split;
            issue_read(BISECT_EVAL);
          end

        BISECT_EVAL: begin
          if (bisect_pass == bisect_rising)
            bisect_high <= $signed({2'b00, strobe_code});
          else
            bisect_low <= $signed({2'b00, strobe_code});
          bisect_probe <= -11'sd1;
          state        <= BISECT;
        end

        // Measure the deskew-to-strobe ratio on the latest bit
        RATIO_START:
          if (ratio_start_tap > 7'(TOP_TAP))
            state <= FAIL;
          else begin
            deskew_code[latest_bit] <= RATIO_CODE;
            sweep_tap               <= ratio_start_tap[5:0];
            strobe_code             <= {ratio_start_tap[5:0], 3'd0};
            issue_read(RATIO_SWEEP);
          end

        RATIO_SWEEP:
          if (arrived && bit_pass[latest_bit]) begin
            bisect_bit    <= latest_bit;
            bisect_all    <= 1'b0;
            bisect_rising <= 1'b1;
            bisect_high   <= tap_code;
            bisect_low    <= ratio_below > tap_below ? ratio_below : tap_below;
            bisect_return <= RATIO_DONE;
            state         <= BISECT;
          end else if (sweep_tap == TOP_TAP)
            state <= FAIL;
          else begin
            sweep_tap   <= sweep_tap + 6'd1;
            strobe_code <= {sweep_tap + 6'd1, 3'd0};
            issue_read(RATIO_SWEEP);
          end

        RATIO_DONE:
          if (bisect_result <= latest_low)
            state <= FAIL;
          else begin
            ratio_shift             <= bisect_result - latest_low;
            deskew_code[latest_bit] <= '0;
            divide_bit              <= '0;
            state                   <= DIVIDE_NEXT;
          end

        // Divide out each bit's deskew code, rounded to the nearest code
        DIVIDE_NEXT:
          if (divide_bit[3]) begin
            ratio_seven <= {ratio_shift, 3'b000} - {3'b000, ratio_shift};
            state       <= CENTRE_START;
          end else begin
            divide_sum <= window_sum[divide_bit[2:0]];
            state      <= DIVIDE_LOAD;
          end

        DIVIDE_LOAD: begin
          dividend     <= {1'b0, divide_difference, 5'd0} + {8'd0, ratio_shift[8:1]};
          remainder    <= '0;
          divide_count <= 5'd16;
          state        <= DIVIDE;
        end

        DIVIDE:
          if (divide_count == 5'd0) begin
            deskew_code[divide_bit[2:0]] <= |dividend[15:7] ? 7'h7f : dividend[6:0];
            divide_bit <= divide_bit + 4'd1;
            state      <= DIVIDE_NEXT;
          end else begin
            if (divide_trial >= {1'b0, ratio_shift}) begin
              remainder <= 9'(divide_trial - {1'b0, ratio_shift});
              dividend  <= {dividend[14:0], 1'b1};
            end else begin
              remainder <= divide_trial[8:0];
              dividend  <= {dividend[14:0], 1'b0};
            end
            divide_count <= divide_count - 5'd1;
          end

        // Refind the common window around the latest bit's centre. The sum
        // starts at a half code less the frames' shifts, seven times the ratio
        // over eight, so that its mean rounds a half-way middle down.
        CENTRE_START: begin
          frame        <= '0;
          centre_sum   <= 17'sd63 - $signed({5'd0, ratio_seven});
          low_fail     <= $signed({2'b00, latest_low}) - 11'sd1;
          high_fail    <= $signed({2'b00, latest_high}) + 11'sd1;
          centre_guess <= latest_sum[9:1];
          strobe_code  <= latest_sum[9:1];
          issue_read(CENTRE_CHECK);
        end

        CENTRE_CHECK:
          if (!(arrived && &bit_pass))
            state <= FAIL;
          else begin
            bisect_all    <= 1'b1;
            bisect_rising <= 1'b1;
            bisect_low    <= low_fail;
            bisect_high   <= $signed({2'b00, centre_guess});
            bisect_return <= COMMON_LOW_DONE;
            state         <= BISECT;
          end

        // The first frame's high edge passes in every later frame, as long as
        // the top frame's low edge lies below it. An edge of a later frame is
        // probed first where it is expected: one code below the frame above,
        // or in the top frame twice its shift above the first frame.
        COMMON_LOW_DONE:
          if (frame == FRAME_LAST && bisect_result > first_high)
            state <= FAIL;
          else begin
            common_low    <= bisect_result;
            centre_sum    <= centre_sum + $signed({5'd0, bisect_result, 3'b000});
            bisect_rising <= 1'b0;
            bisect_low    <= $signed({2'b00, frame == 3'd0 ? centre_guess : first_high});
            bisect_high   <= high_fail;
            if (frame == FRAME_LAST)
              bisect_probe <= $signed({2'b00, first_high}) + $signed({4'd0, ratio_seven[11:6], 1'b1});
            else if (frame != 3'd0)
              bisect_probe <= high_fail - 11'sd2;
            bisect_return <= COMMON_HIGH_DONE;
            state         <= BISECT;
          end

        // Frames after the top one step downward, so this high edge fails in
        // the next frame and this low edge passes
        COMMON_HIGH_DONE: begin
          centre_sum   <= centre_sum + $signed({5'd0, bisect_result, 3'b000});
          high_fail    <= $signed({2'b00, bisect_result}) + 11'sd1;
          centre_guess <= 9'(({1'b0, common_low} + {1'b0, bisect_result}) >> 1);
          if (frame == 3'd0) begin
            first_high <= bisect_result;
            low_fail   <= $signed({2'b00, common_low}) - 11'sd1;
          end
          state <= FRAME_NEXT;
        end

        // Shift every deskew code up by seven after the first frame, and down
        // by one after each later frame. A bit too close to the top of its
        // range stays put in every frame.
        FRAME_NEXT:
          if (frame == 3'd0) begin
            for (int bit_index = 0; bit_index < 8; bit_index++)
              if (deskew_code[bit_index] <= SHIFT_LIMIT) begin
                frame_shift[bit_index] <= 1'b1;
                deskew_code[bit_index] <= deskew_code[bit_index] + 7'(FRAME_LAST);
              end else
                frame_shift[bit_index] <= 1'b0;
            frame        <= FRAME_LAST;
            high_fail    <= 11'sd320;
            centre_guess <= shifted_centre;
            strobe_code  <= shifted_centre;
            issue_read(CENTRE_CHECK);
          end else begin
            for (int bit_index = 0; bit_index < 8; bit_index++)
              if (frame_shift[bit_index])
                deskew_code[bit_index] <= deskew_code[bit_index] - 7'd1;
            if (frame == 3'd1) begin
              vernier_sum   <= centre_sum;
              vernier_frame <= '0;
              best_frame    <= '0;
              best_distance <= 7'h7f;
              best_code     <= centre_sum < 0 ? 9'd0 : centre_sum[15:7];
              state         <= VERNIER;
            end else begin
              frame         <= frame - 3'd1;
              bisect_all    <= 1'b1;
              bisect_rising <= 1'b1;
              bisect_low    <= low_fail;
              bisect_high   <= $signed({2'b00, common_low});
              bisect_probe  <= $signed({2'b00, common_low}) - 11'sd2;
              bisect_return <= COMMON_LOW_DONE;
              state         <= BISECT;
            end
          end

        // Keep the frame whose middle lies nearest a code. The deskew step is
        // about 1.1 strobe steps, so each frame moves the middle a tenth of a
        // code past a whole code, and one of the eight lies within a seventh
        // of a code of its nearest one. Ties keep the lower frame.
        VERNIER: begin
          if (vernier_usable && vernier_distance < best_distance) begin
            best_frame    <= vernier_frame;
            best_distance <= vernier_distance;
            best_code     <= vernier_sum[15:7];
          end
          vernier_sum   <= vernier_sum + $signed({7'd0, ratio_shift, 1'b0});
          vernier_frame <= vernier_frame + 3'd1;
          if (vernier_frame == FRAME_LAST)
            state <= VERNIER_DONE;
        end

        // Program the strobe and raise the deskew codes to the kept frame
        VERNIER_DONE: begin
          for (int bit_index = 0; bit_index < 8; bit_index++)
            if (frame_shift[bit_index])
              deskew_code[bit_index] <= deskew_code[bit_index] + {4'd0, best_frame};
          strobe_code <= best_code;
          final_pass  <= 1'b1;
          state       <= GATE_START;
        end

        FINISH: begin
          train_busy <= 1'b0;
          train_done <= 1'b1;
          state      <= IDLE;
        end

        FAIL: begin
          strobe_code   <= '0;
          deskew_code   <= '0;
          setting       <= '0;
          gate_tap      <= '0;
          train_busy    <= 1'b0;
          train_timeout <= 1'b1;
          state         <= IDLE;
        end

        default:
          state <= FAIL;
      endcase

      // End a training that has spent its clock budget
      if (train_busy && clocks >= BUDGET_LAST && state != FAIL && state != FINISH)
        state <= FAIL;
    end
  end

  task automatic issue_read(input state_t next);
    read_request <= 1'b1;
    arrived      <= 1'b0;
    slot         <= '0;
    after_read   <= next;
    state        <= READ;
  endtask

endmodule
