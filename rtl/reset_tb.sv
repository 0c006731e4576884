// Reset test of the warbl logic: output bits left unknown while rst_n is asserted
`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD = 100.0;
  localparam int LANES = 8;
  localparam int ROUNDS = 25;
  localparam int CLOCK_LIMIT = 20000;

  localparam int BITS = 33;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // lanes of the logic, each with its own inputs, every one unknown at power-up
  logic [LANES-1:0] rst_n = 'x, start = 'x, up = 'x, dn = 'x;
  logic [16*LANES-1:0] tint = 'x;
  logic [3*LANES-1:0] bs, br, tp, tr;
  logic [LANES-1:0] rst_int, clamp, overload, busy, done;
  logic [16*LANES-1:0] count;

  warbl_logic dut[LANES-1:0] (
      .clk,
      .rst_n,
      .start,
      .tint,
      .up,
      .dn,
      .bs,
      .br,
      .tp,
      .tr,
      .rst_int,
      .clamp,
      .count,
      .overload,
      .busy,
      .done
  );

  int unknowns = 0, points = 0, reported = 0, lanes_done = 0;
  int seed;

  function automatic logic [BITS-1:0] outputs_of(input int lane);
    return {bs[3*lane+:3], br[3*lane+:3], tp[3*lane+:3], tr[3*lane+:3], rst_int[lane], clamp[lane],
            count[16*lane+:16], overload[lane], busy[lane], done[lane]};
  endfunction

  // X and Z bits of one lane
  task automatic tally(input int lane, input string point);
    logic [BITS-1:0] bits;
    int found = 0;
    bits = outputs_of(lane);
    for (int k = 0; k < BITS; k++) if (bits[k] === 1'bx || bits[k] === 1'bz) found++;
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
  // Every flop of the logic is cleared asynchronously, so every output must be known as soon as
  // rst_n falls and on every clock while it is held, whatever the inputs do.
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
      #1 tally(lane, "as rst_n falls");

      for (int edge_number = 1; edge_number <= held; edge_number++) begin
        @(posedge clk);
        #1 tally(lane, $sformatf("after clock %0d of reset", edge_number));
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
