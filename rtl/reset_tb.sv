// Reset test of the warbl logic: output bits left unknown while rst_n is asserted
`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD = 100.0;
  localparam int LANES = 8;
  localparam int ROUNDS = 25;
  localparam int CLOCK_LIMIT = 20000;

  // Output bits, in the order of outputs_of()
  localparam logic [26:0] PHASE_BITS = 27'h7e0_0000;
  localparam logic [26:0] PRECHARGE_BITS = 27'h600_0000;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // lanes of the logic, each with its own inputs, every one unknown at power-up
  logic [LANES-1:0] rst_n = 'x, start = 'x, up = 'x, dn = 'x;
  logic [16*LANES-1:0] tint = 'x;
  logic [LANES-1:0] pre_a, ups_a, dns_a, pre_b, ups_b, dns_b, rst_int, clamp, overflow, busy, done;
  logic [16*LANES-1:0] count;

  warbl_logic dut[LANES-1:0] (
      .clk,
      .rst_n,
      .start,
      .tint,
      .up,
      .dn,
      .pre_a,
      .ups_a,
      .dns_a,
      .pre_b,
      .ups_b,
      .dns_b,
      .rst_int,
      .clamp,
      .count,
      .overflow,
      .busy,
      .done
  );

  int unknowns = 0, points = 0, reported = 0, lanes_done = 0;
  int seed;

  function automatic logic [26:0] outputs_of(input int lane);
    return {pre_a[lane], pre_b[lane], ups_a[lane], dns_a[lane], ups_b[lane], dns_b[lane], rst_int[lane],
            clamp[lane], count[16*lane+:16], overflow[lane], busy[lane], done[lane]};
  endfunction

  // X and Z bits of one lane, less those allowed at this point
  task automatic tally(input int lane, input logic [26:0] allowed, input string point);
    logic [26:0] bits;
    int found = 0;
    bits = outputs_of(lane);
    for (int k = 0; k < 27; k++) if (!allowed[k] && (bits[k] === 1'bx || bits[k] === 1'bz)) found++;
    points++;
    if (found > 0) begin
      unknowns += found;
      reported++;
      if (reported <= 20) $display("UNKNOWN %t lane %0d %s: %b", $realtime, lane, point, bits);
    end
  endtask

  // Inputs of one lane: 0 every one X, 1 random, 2 random with random bits X
  task automatic drive(input int lane, input int mode);
    logic [18:0] word, unknown;
    word = 19'($urandom);
    unknown = mode == 0 ? '1 : mode == 1 ? '0 : 19'($urandom);
    for (int k = 0; k < 19; k++) if (unknown[k]) word[k] = 1'bx;
    {start[lane], up[lane], dn[lane]} = word[18:16];
    tint[16*lane+:16] = word[15:0];
  endtask

  // Reset checks
  // The counter resets asynchronously, so its outputs must be known as soon as rst_n falls. The
  // sequencer's phase flops have no asynchronous reset, so that a reset during a packet keeps the
  // break: the first clock opens every switch and the second precharges. After a power-up with
  // the phases unknown, PRE_A and PRE_B (taken from "no capacitor on SUM") are therefore known
  // only from the second clock, and every other phase from the first.
  task automatic run_lane(input int lane);
    for (int round = 0; round < ROUNDS; round++) begin
      int mode, held;
      mode = $urandom_range(0, 2);
      held = 2 + $urandom_range(0, 2);

      // activity, with rst_n still unknown in the first round
      repeat ($urandom_range(0, 20)) begin
        @(posedge clk);
        #($urandom_range(1, 98));
        drive(lane, $urandom_range(0, 2));
      end

      // assertion between clock edges
      @(posedge clk);
      #($urandom_range(1, 97) + 0.5);
      rst_n[lane] = 1'b0;
      drive(lane, mode);
      #1 tally(lane, PHASE_BITS, "as rst_n falls");

      for (int edge_number = 1; edge_number <= held; edge_number++) begin
        @(posedge clk);
        #1 tally(lane, edge_number == 1 ? PRECHARGE_BITS : '0, $sformatf("after clock %0d of reset", edge_number));
        if (mode != 0 && edge_number < held) begin
          #($urandom_range(1, 97));
          drive(lane, mode);
        end
      end

      #($urandom_range(1, 97));
      rst_n[lane] = 1'b1;
    end
    lanes_done++;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    seed = 20260103;
    void'($urandom(seed));
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    initial begin
      #0.1;
      run_lane(lane);
    end
  end

  // end of the test, or its clock limit
  initial begin
    int clocks;
    clocks = 0;
    while (lanes_done < LANES && clocks < CLOCK_LIMIT) begin
      @(posedge clk);
      clocks++;
    end
    if (lanes_done < LANES) begin
      $display("reset test stopped at its limit of %0d clocks", CLOCK_LIMIT);
      $finish;
    end
    $display("reset_points = %0d", points);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset test complete");
    $finish;
  end

endmodule
