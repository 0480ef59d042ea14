// Closed-loop training testbench

`timescale 1ps / 1ps

module tb_train #(
  parameter int TRAINER_BUDGET = 4000
);

  localparam int CLOCK_PERIOD = 2000;
  localparam int READ_LATENCY = 4;
  localparam int CLOCK_BUDGET = 4000;
  localparam int CLOCK_LIMIT  = 6000;
  localparam int TOP_CODE     = 319;
  localparam logic [15:0] PATTERN = 16'hAAAA;

  logic            reset = 1'b0;
  `include "dut_signals.svh"

`ifdef GATE_LEVEL
  venra_logic dut (
`else
  venra_logic #(
    .CLOCK_BUDGET (TRAINER_BUDGET)
  ) dut (
`endif
    .*
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  int clock_count = 0;
  bit trace = 1'b0;

  always @(posedge clk)
    clock_count++;

  initial
    trace = $test$plusargs("trace") != 0;

  `include "case_reader.svh"
  `include "slice_words.svh"

  // Model the slice and the DRAM
  int seed = 7;
  int reads = 0;
  bit responder_on = 1'b1;

  `include "dram_model.svh"

  // Answer every read_request from the case tables
  initial forever begin
    logic [7:0][15:0] burst;
    int code;
    int opening;
    @(posedge clk);
    if (read_request && responder_on) begin
      reads++;
      code = int'(strobe_code);
      opening = gate_opening(int'(gate_cycle), int'(gate_half), int'(gate_tap));
      burst = read_burst(code, deskew_code);

      if (trace)
        $display("read %0d at clock %0d: strobe %0d, deskew %0d %0d %0d %0d %0d %0d %0d %0d, gate %0d %0d %0d (%0d fs, %s), pattern %b",
                 reads, clock_count, code, deskew_code[0], deskew_code[1], deskew_code[2], deskew_code[3],
                 deskew_code[4], deskew_code[5], deskew_code[6], deskew_code[7],
                 gate_cycle, gate_half, gate_tap, opening, gate_passes(opening) ? "whole" : "one word",
                 {burst[7] == PATTERN, burst[6] == PATTERN, burst[5] == PATTERN, burst[4] == PATTERN,
                  burst[3] == PATTERN, burst[2] == PATTERN, burst[1] == PATTERN, burst[0] == PATTERN});

      // Arrive after the read latency plus the strobe's own delay
      #(READ_LATENCY * CLOCK_PERIOD + strobe_delay[code] / 1000 - PREAMBLE);
      send_burst(burst, gate_passes(opening));
    end
  end

  // Find the common window of the trained codes
  int common_low, common_high;

  task automatic find_common_window(input logic [7:0][6:0] deskew);
    bit every;
    common_low = -1;
    common_high = -1;
    for (int code = 0; code <= TOP_CODE; code++) begin
      every = 1'b1;
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (!bit_passes(bit_index, code, int'(deskew[bit_index])))
          every = 1'b0;
      if (every) begin
        if (common_low < 0)
          common_low = code;
        common_high = code;
      end
    end
  endtask

  // Train once and count the clocks
  int training_clocks;
  bit training_ended;

  task automatic train(input bit downward);
    reset = 1'b1;
    repeat (4) @(posedge clk);
    #100 reset = 1'b0;
    repeat (4) @(posedge clk);
    #100;
    sweep_down = downward;
    train_start = 1'b1;
    @(posedge clk);
    #100 train_start = 1'b0;
    training_clocks = 1;
    training_ended = 1'b0;
    while (training_clocks < CLOCK_LIMIT) begin
      @(posedge clk);
      #1;
      if (train_done || train_timeout) begin
        training_ended = 1'b1;
        break;
      end
      training_clocks++;
    end
  endtask

  // Collect what the logic hands out
  localparam int SEAMLESS = 8;
  localparam int DATA_WORDS = SEAMLESS + 2;

  logic [7:0][15:0] received [0:DATA_WORDS];
  int received_count = 0;

  always @(posedge clk)
    if (data_valid === 1'b1) begin
      if (received_count <= DATA_WORDS)
        received[received_count] = data;
      received_count++;
    end

  function automatic logic [7:0][15:0] random_burst();
    logic [7:0][15:0] burst;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      burst[bit_index] = 16'($urandom(seed));
    seed = seed + 1;
    return burst;
  endfunction

  // Check the data path after training: a lone burst, a burst cut to one word
  // followed by a whole one, and a run of seamless bursts
  task automatic check_data;
    logic [7:0][15:0] sent [0:DATA_WORDS - 1];
    logic [7:0][15:0] dropped;
    responder_on = 1'b0;
    for (int index = 0; index < DATA_WORDS; index++)
      sent[index] = random_burst();
    dropped = random_burst();
    received_count = 0;

    @(posedge clk);
    #700 send_burst(sent[0], 1'b1);
    repeat (12) @(posedge clk);
    #700 send_burst(dropped, 1'b0);
    repeat (12) @(posedge clk);
    #700 send_burst(sent[1], 1'b1);
    repeat (12) @(posedge clk);
    #700 send_burst(sent[2], 1'b1);
    for (int index = 3; index < DATA_WORDS; index++)
      send_burst(sent[index], 1'b1, 1'b1);
    repeat (12) @(posedge clk);

    $display("data_words = %0d", received_count);
    if (received_count != DATA_WORDS)
      miss($sformatf("%0d data words handed out after training, %0d expected", received_count, DATA_WORDS));
    else
      for (int index = 0; index < DATA_WORDS; index++)
        if (received[index] !== sent[index])
          miss($sformatf("data word %0d differs from the burst sent", index));
    responder_on = 1'b1;
  endtask

  // Collect the reasons a case fails
  string reason = "";

  task automatic miss(input string text);
    if (reason == "")
      reason = text;
    else
      reason = {reason, "; ", text};
  endtask

  // Judge one training run
  task automatic judge;
    int opening;
    int offset_twice;
    bit codes_at_reset;
    opening = gate_opening(int'(gate_cycle), int'(gate_half), int'(gate_tap));
    codes_at_reset = strobe_code == '0 && deskew_code == '0 && gate_cycle == '0 && !gate_half && gate_tap == '0;
    find_common_window(deskew_code);

    $display("training_clocks = %0d", training_clocks);
    $display("strobe_code = %0d", strobe_code);
    for (int bit_index = 0; bit_index < 8; bit_index++)
      $display("deskew_code_%0d = %0d", bit_index, deskew_code[bit_index]);
    $display("gate_cycle = %0d", gate_cycle);
    $display("gate_half = %0d", gate_half);
    $display("gate_tap = %0d", gate_tap);
    $display("train_done = %0d", train_done);
    $display("train_timeout = %0d", train_timeout);
    $display("window_low_code = %0d", common_low);
    $display("window_high_code = %0d", common_high);
    $display("gate_opening_fs = %0d", opening);

    if (!training_ended)
      miss($sformatf("training did not end in %0d clocks", CLOCK_LIMIT));
    if (training_clocks > CLOCK_BUDGET)
      miss($sformatf("%0d clocks, over %0d", training_clocks, CLOCK_BUDGET));
    if ((^{strobe_code, deskew_code, gate_cycle, gate_half, gate_tap, train_done, train_timeout}) === 1'bx)
      miss("unknown code or flag");

    if (expect_timeout == 1) begin
      if (!train_timeout || train_done)
        miss("expected train_timeout");
      if (!codes_at_reset)
        miss("a code left after train_timeout");
      return;
    end

    if (!train_done || train_timeout) begin
      miss("training did not end with train_done");
      return;
    end
    if (common_low < 0)
      miss("no common window with the trained deskew codes");
    else begin
      offset_twice = 2 * int'(strobe_code) - (common_low + common_high);
      $display("centre_offset_steps = %0.1f", offset_twice / 2.0);
      if (offset_twice > 2 || offset_twice < -2)
        miss($sformatf("strobe code %0d is more than one step from the window middle %0.1f",
                       strobe_code, (common_low + common_high) / 2.0));
    end
    if (!gate_passes(opening))
      miss($sformatf("gate opening %0d fs outside [%0d, %0d]", opening, gate_low, gate_high));
    else
      $display("gate_window_margin_ps = %0.3f",
               ((opening - gate_low) < (gate_high - opening) ? opening - gate_low : gate_high - opening) / 1000.0);
    check_data;
  endtask

  // Run the case
  initial begin
    bit downward;
    int upward_code;
    bit upward_done;

    downward = $test$plusargs("down") != 0;
    read_case_argument();

    // Train upward, and for +down train again downward
    train(1'b0);
    upward_code = int'(strobe_code);
    upward_done = train_done;
    if (downward) begin
      $display("upward_strobe_code = %0d", upward_code);
      train(1'b1);
    end
    $display("downward = %0d", downward);

    judge;
    if (downward && expect_timeout == 0) begin
      $display("sweep_offset_steps = %0d", int'(strobe_code) - upward_code);
      if (!upward_done)
        miss("upward training did not end with train_done");
      else if (int'(strobe_code) - upward_code > 1 || upward_code - int'(strobe_code) > 1)
        miss($sformatf("downward code %0d is more than one step from the upward code %0d",
                       strobe_code, upward_code));
    end
    $display("reads = %0d", reads);
    if (reason == "")
      $display("case = pass");
    else
      $display("case = fail (%s)", reason);
    $finish(0);
  end

endmodule
