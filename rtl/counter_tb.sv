// Self-checking testbench of the warbl logic around the channel model
`timescale 1ns/1ps

// Reference of one counter, checked on every clock
// Inputs and outputs are sampled at the falling edge, half a clock from any change. The window's
// expected waveforms come from clock numbers counted from the accepted start, and the expected
// count from the events seen inside the window.
module window_check #(
    parameter int RESET_CLOCKS = 20,
    parameter int CLAMP_CLOCKS = 2
) (
    input logic               clk,
    input logic               rst_n,
    input logic               start,
    input logic        [15:0] tint,
    input logic               ev_up,
    input logic               ev_dn,
    input logic               rst_int,
    input logic               clamp,
    input logic signed [15:0] count,
    input logic               overflow,
    input logic               busy,
    input logic               done
);

  localparam int COUNT_MAX = 32767;

  int checks = 0, failures = 0, windows = 0, aborted = 0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("FAIL %t %m: %s", $realtime, what);
    end
  endtask

  // A reset pulse shorter than a clock must still be seen, so it is latched.
  int cycle = 0;
  bit rst_n_at_edge = 1'b0, reset_pulse = 1'b0;
  always @(posedge clk) begin
    cycle++;
    rst_n_at_edge = rst_n;
  end
  always @(negedge rst_n) reset_pulse = 1'b1;

  // samples taken at the previous falling edge
  bit last_start = 1'b0, last_up = 1'b0, last_dn = 1'b0;
  logic [15:0] last_tint = '0;

  // expected state
  bit active = 1'b0, finished = 0;
  int start_cycle, rst_fall, clamp_fall, end_cycle, length;
  int expected_count = 0;
  bit expected_overflow = 1'b0;

  // what the counter did
  int seen_rst_fall, seen_clamp_fall, seen_clamp_rise;
  int wrong_sequence = 0, wrong_result = 0, wrong_idle = 0, jumps = 0;
  int previous_count = 0;

  always @(negedge clk) begin
    bit closing, opening;
    bit expect_rst, expect_clamp;

    // the rising edge just past
    closing = 1'b0;
    opening = 1'b0;
    if (!rst_n || !rst_n_at_edge || reset_pulse) begin
      reset_pulse = 1'b0;
      if (active) aborted++;
      active = 1'b0;
      finished = 1'b0;
      expected_count = 0;
      expected_overflow = 1'b0;
    end else begin
      if (active) begin
        if (cycle - 1 >= clamp_fall && cycle - 1 < end_cycle) begin
          if (last_up && !last_dn) begin
            if (expected_count == COUNT_MAX) expected_overflow = 1'b1;
            else expected_count++;
          end else if (last_dn && !last_up) begin
            if (expected_count == -COUNT_MAX) expected_overflow = 1'b1;
            else expected_count--;
          end
        end
        if (cycle == end_cycle) begin
          active = 1'b0;
          finished = 1'b1;
          closing = 1'b1;
        end
      end else if (last_start) begin
        opening = 1'b1;
        active = 1'b1;
        finished = 1'b0;
        expected_count = 0;
        expected_overflow = 1'b0;
        length = last_tint == 0 ? 1 : last_tint;
        start_cycle = cycle;
        rst_fall = cycle + RESET_CLOCKS;
        clamp_fall = rst_fall + CLAMP_CLOCKS;
        end_cycle = clamp_fall + length;
      end
    end

    // outputs against the reference
    expect_rst = !(active && cycle >= rst_fall);
    expect_clamp = !(active && cycle >= clamp_fall);
    if (opening) begin
      check(wrong_idle == 0, $sformatf("%0d clocks of wrong outputs while idle or in reset", wrong_idle));
      wrong_idle = 0;
      wrong_sequence = 0;
      wrong_result = 0;
      jumps = 0;
      seen_rst_fall = -1;
      seen_clamp_fall = -1;
      seen_clamp_rise = -1;
      previous_count = 0;
    end
    if (active || closing) begin
      if (rst_int !== expect_rst || clamp !== expect_clamp || busy !== active || done !== finished) wrong_sequence++;
      if (count !== 16'(expected_count) || overflow !== expected_overflow) wrong_result++;
      if (count > previous_count + 1 || count < previous_count - 1) jumps++;
      previous_count = count;
      if (rst_int === 1'b0 && seen_rst_fall < 0) seen_rst_fall = cycle;
      if (clamp === 1'b0 && seen_clamp_fall < 0) seen_clamp_fall = cycle;
      if (clamp === 1'b1 && seen_clamp_fall >= 0 && seen_clamp_rise < 0) seen_clamp_rise = cycle;
    end else if (rst_int !== 1'b1 || clamp !== 1'b1 || busy !== 1'b0 || done !== finished
                 || count !== 16'(expected_count) || overflow !== expected_overflow) wrong_idle++;

    if (closing) begin
      windows++;
      check(seen_rst_fall - start_cycle == RESET_CLOCKS,
            $sformatf("RST high for %0d clocks after start, not %0d", seen_rst_fall - start_cycle, RESET_CLOCKS));
      check(seen_clamp_fall - seen_rst_fall == CLAMP_CLOCKS,
            $sformatf("CLAMP fell %0d clocks after RST, not %0d", seen_clamp_fall - seen_rst_fall, CLAMP_CLOCKS));
      if (seen_clamp_rise < 0) check(1'b0, $sformatf("CLAMP not high again at the end of a window of %0d", length));
      else check(seen_clamp_rise - seen_clamp_fall == length,
                 $sformatf("window of %0d clocks for tint %0d", seen_clamp_rise - seen_clamp_fall, length));
      check(wrong_sequence == 0, $sformatf("%0d clocks of RST, CLAMP, busy or done off the sequence", wrong_sequence));
      check(wrong_result == 0, $sformatf("%0d clocks of count or overflow off the reference", wrong_result));
      check(jumps == 0, $sformatf("count moved by more than one in %0d clocks", jumps));
      check(count === 16'(expected_count), $sformatf("count %0d, reference %0d", count, expected_count));
      check(overflow === expected_overflow, $sformatf("overflow %b, reference %b", overflow, expected_overflow));
    end

    last_start = start;
    last_tint = tint;
    last_up = ev_up;
    last_dn = ev_dn;
  end

  task automatic finish(input int expected_windows, input int expected_aborted);
    check(!active, "window still open at the end");
    check(wrong_idle == 0, $sformatf("%0d clocks of wrong outputs while idle or in reset", wrong_idle));
    check(windows == expected_windows && aborted == expected_aborted,
          $sformatf("%0d windows closed and %0d aborted, expected %0d and %0d", windows, aborted, expected_windows, expected_aborted));
  endtask

endmodule


module counter_tb;

  localparam real PERIOD = 100.0;
  localparam int RESET_CLOCKS = 20;
  localparam int CLAMP_CLOCKS = 2;
  localparam int COUNT_MAX = 32767;

  // windows of the sequences below
  localparam int CHANNEL_WINDOWS = 21 + 3 + 2 + 120 + 20 + 12;
  localparam int CHANNEL_ABORTED = 12;
  localparam int BARE_WINDOWS = 8 + 100;
  localparam int CLOCK_LIMIT = 1000000;

  // Short reset phases on the lone counter, which also exercise the parameters
  localparam int BARE_RESET_CLOCKS = 3;
  localparam int BARE_CLAMP_CLOCKS = 1;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [15:0] tint = 16'd1;
  logic [8:0] trim = '0;
  real dr_pct = 0.0;
  logic up, dn;
  logic pre_a, ups_a, dns_a, pre_b, ups_b, dns_b;
  logic rst_int, clamp, overflow, busy, done;
  logic signed [15:0] count;

  always #(PERIOD / 2) clk = ~clk;

  // channel
  warbl_logic dut (.*);

  channel_model channel (
      .clk,
      .rst(rst_int),
      .clamp,
      .trim,
      .dr_pct,
      .pre_a,
      .ups_a,
      .dns_a,
      .pre_b,
      .ups_b,
      .dns_b,
      .up,
      .dn
  );

  wire ev_up = dut.ev_up;
  wire ev_dn = dut.ev_dn;

  window_check #(
      .RESET_CLOCKS(RESET_CLOCKS),
      .CLAMP_CLOCKS(CLAMP_CLOCKS)
  ) channel_check (
      .clk,
      .rst_n,
      .start,
      .tint,
      .ev_up,
      .ev_dn,
      .rst_int,
      .clamp,
      .count,
      .overflow,
      .busy,
      .done
  );

  // lone counter with events from the bench
  // It has its own reset line, so the logic resets of the channel sequence leave it running.
  logic bare_rst_n = 1'b0, bare_start = 1'b0, bare_up = 1'b0, bare_dn = 1'b0;
  logic [15:0] bare_tint = 16'd1;
  logic bare_rst_int, bare_clamp, bare_overflow, bare_busy, bare_done;
  logic signed [15:0] bare_count;

  counter #(
      .RESET_CLOCKS(BARE_RESET_CLOCKS),
      .CLAMP_CLOCKS(BARE_CLAMP_CLOCKS)
  ) bare (
      .clk,
      .rst_n(bare_rst_n),
      .start(bare_start),
      .tint(bare_tint),
      .ev_up(bare_up),
      .ev_dn(bare_dn),
      .rst_int(bare_rst_int),
      .clamp(bare_clamp),
      .count(bare_count),
      .overflow(bare_overflow),
      .busy(bare_busy),
      .done(bare_done)
  );

  window_check #(
      .RESET_CLOCKS(BARE_RESET_CLOCKS),
      .CLAMP_CLOCKS(BARE_CLAMP_CLOCKS)
  ) bare_check (
      .clk,
      .rst_n(bare_rst_n),
      .start(bare_start),
      .tint(bare_tint),
      .ev_up(bare_up),
      .ev_dn(bare_dn),
      .rst_int(bare_rst_int),
      .clamp(bare_clamp),
      .count(bare_count),
      .overflow(bare_overflow),
      .busy(bare_busy),
      .done(bare_done)
  );

  int checks = 0, failures = 0;
  int overload_up, overload_dn;
  int seed;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("FAIL %t: %s", $realtime, what);
    end
  endtask

  // Switch phases, sampled at the falling edge
  // A switch may close only after a whole clock with all six open. After the sequencer's reset
  // rises, both capacitors must be precharging by the second falling edge.
  logic [5:0] phases, phases_before = 'x;
  bit reset_rose = 1'b0;
  int overlaps = 0, breaks_missed = 0;
  int window_resets_on_sum = 0, logic_resets_on_sum = 0;
  int precharge_due = -1, precharge_missed = 0, clocks = 0;

  wire on_sum = ups_a || dns_a || ups_b || dns_b;
  wire sequencer_reset = rst_int || !rst_n;

  // RST rises on a clock edge, where the phases are taken from the falling edge before it. A
  // logic reset comes between edges, where the phases are steady.
  always @(posedge sequencer_reset) begin
    reset_rose = 1'b1;
    if (!rst_n) begin
      if (on_sum === 1'b1) logic_resets_on_sum++;
    end else if ((^phases_before) !== 1'bx && (phases_before[4] || phases_before[3] || phases_before[1] || phases_before[0]))
      window_resets_on_sum++;
  end

  always @(negedge clk) begin
    clocks++;
    phases = {pre_a, ups_a, dns_a, pre_b, ups_b, dns_b};
    if ((^phases) !== 1'bx) begin
      if ((ups_a && dns_a) || (ups_b && dns_b) || (pre_a && (ups_a || dns_a)) || (pre_b && (ups_b || dns_b))
          || ((ups_a || dns_a) && (ups_b || dns_b))) overlaps++;
      if ((^phases_before) !== 1'bx && (phases & ~phases_before) != 0 && phases_before != 0) breaks_missed++;
    end

    if (reset_rose) begin
      precharge_due = clocks + 2;
      reset_rose = 1'b0;
    end
    if (clocks == precharge_due) begin
      if (phases !== 6'b100100) precharge_missed++;
      precharge_due = -1;
    end

    phases_before = phases;
  end

  task automatic check_phases();
    check(overlaps == 0, $sformatf("%0d clocks with two phases of one capacitor, or both on SUM", overlaps));
    check(breaks_missed == 0, $sformatf("%0d switch closings without a whole clock of break", breaks_missed));
    check(precharge_missed == 0, $sformatf("%0d resets not precharging two clocks after", precharge_missed));
    overlaps = 0;
    breaks_missed = 0;
    precharge_missed = 0;
  endtask

  // Bench steps
  // Inputs change 10 ns after the rising edge. Waits are counted in clocks.
  task automatic next_clock();
    @(posedge clk);
    #10;
  endtask

  task automatic wait_done(input int deadline, input string what);
    while (!done && clocks < deadline) next_clock();
    check(done === 1'b1, $sformatf("%s: done not seen by clock %0d", what, deadline));
  endtask

  // One window, with starts while busy if asked
  // Extra starts come at most 94 clocks after the first, so the window must be longer than that.
  task automatic run_window(input int length, input real input_pct, input int extra_starts);
    int deadline;
    dr_pct = input_pct;
    tint = 16'(length);
    next_clock();
    start = 1'b1;
    next_clock();
    start = 1'b0;
    tint = 16'($urandom);
    deadline = clocks + RESET_CLOCKS + CLAMP_CLOCKS + (length == 0 ? 1 : length) + 2;
    for (int k = 0; k < extra_starts; k++) begin
      repeat ($urandom_range(1, 30)) next_clock();
      start = 1'b1;
      next_clock();
      start = 1'b0;
    end
    wait_done(deadline, $sformatf("window of %0d at %.3f %%", length, input_pct));
    check_phases();
  endtask

  task automatic check_sign(input real input_pct, input int low);
    if (input_pct > 0) check(count >= low, $sformatf("count %0d at %+.3f %%, expected at least %0d", count, input_pct, low));
    else check(count <= -low, $sformatf("count %0d at %+.3f %%, expected at most %0d", count, input_pct, -low));
  endtask

  // Logic reset while a capacitor is on SUM, at a random point of the clock
  task automatic reset_on_sum(input real input_pct);
    int waited = 0;
    dr_pct = input_pct;
    tint = 16'd2000;
    next_clock();
    start = 1'b1;
    next_clock();
    start = 1'b0;
    @(negedge clk);
    while (!on_sum && waited < 200) begin
      @(negedge clk);
      waited++;
    end
    check(on_sum, "no capacitor on SUM to reset");
    #($urandom_range(1, 45) + 0.25);
    rst_n = 1'b0;
    repeat ($urandom_range(1, 3)) @(posedge clk);
    #($urandom_range(5, 40));
    rst_n = 1'b1;
    repeat (4) next_clock();
    check(count === 0 && overflow === 1'b0 && !busy && !done && rst_int && clamp, "outputs not cleared by the logic reset");
    check_phases();
  endtask

  // Lone counter: ups, then downs, from the first clock of the window
  // Random events also run through the reset phases and two clocks past the window, and random
  // starts come only while the window is open, where they must be ignored.
  task automatic bare_window(input int length, input int ups, input int dns, input bit random_events);
    bare_tint = 16'(length);
    @(posedge clk);
    #10 bare_start = 1'b1;
    for (int k = -(BARE_RESET_CLOCKS + BARE_CLAMP_CLOCKS); k < length + 2; k++) begin
      @(posedge clk);
      #10 bare_start = random_events && k >= 0 && k < length - 1 && $urandom_range(0, 40) == 0;
      if (random_events) {bare_up, bare_dn} = 2'($urandom);
      else begin
        bare_up = k >= 0 && k < ups;
        bare_dn = k >= ups && k < ups + dns;
      end
    end
    #10 {bare_up, bare_dn} = 2'b00;
    check(bare_done === 1'b1, $sformatf("lone counter: done not seen after a window of %0d", length));
  endtask

  task automatic bare_expect(input int value, input bit saturated);
    check(bare_count === 16'(value) && bare_overflow === saturated,
          $sformatf("lone counter: count %0d overflow %b, expected %0d and %b", bare_count, bare_overflow, value, saturated));
  endtask

  // Main sequence with the channel
  task automatic channel_sequence();
    int short_lengths[7] = '{0, 1, 2, 3, 5, 17, 100};
    real levels[3] = '{0.3, -0.3, 0.0};

    // directed short windows
    foreach (short_lengths[k])
      foreach (levels[j]) run_window(short_lengths[k], levels[j], 0);

    // 1 ms windows at +-0.1 % and zero, about 560 counts
    foreach (levels[j]) begin
      run_window(10000, levels[j] / 3.0, 0);
      if (levels[j] != 0.0) check_sign(levels[j] / 3.0, 400);
    end

    // overload at the highest packet rate with the longest window
    // At +-5 % the comparator stays on, so makes come every five clocks (13,107 in 65,535).
    run_window(65535, 5.0, 0);
    overload_up = count;
    check_sign(5.0, 13000);
    check(count <= 13107 && !overflow, $sformatf("overload count %0d overflow %b", count, overflow));
    run_window(65535, -5.0, 0);
    overload_dn = count;
    check_sign(-5.0, 13000);
    check(count >= -13107 && !overflow, $sformatf("overload count %0d overflow %b", count, overflow));

    // random windows, some with starts while busy
    for (int k = 0; k < 120; k++) begin
      int length, choice;
      real input_pct;
      choice = $urandom_range(0, 19);
      length = choice < 16 ? $urandom_range(1, 400) : choice < 19 ? $urandom_range(400, 3000) : $urandom_range(3000, 12000);
      input_pct = $urandom_range(0, 9) == 0 ? 0.0 : ($itor($urandom_range(0, 4000)) - 2000.0) / 1000.0;
      run_window(length, input_pct, length > 100 && $urandom_range(0, 3) == 0 ? $urandom_range(1, 3) : 0);
    end

    // back-to-back windows with start held: each ends with a capacitor on SUM
    dr_pct = 2.0;
    next_clock();
    start = 1'b1;
    for (int k = 0; k < 20; k++) begin
      tint = 16'($urandom_range(20, 300));
      dr_pct = k[0] ? -2.0 : 2.0;
      next_clock();
      while (!busy) next_clock();
      tint = 16'($urandom);
      while (!done) next_clock();
      check_phases();
    end
    start = 1'b0;
    next_clock();
    while (busy) next_clock();
    check_phases();

    // logic resets while a capacitor is on SUM, then a clean window
    for (int k = 0; k < 12; k++) begin
      reset_on_sum(k[0] ? 2.0 : -2.0);
      run_window($urandom_range(50, 500), k[0] ? -0.5 : 0.5, 0);
    end
    check(window_resets_on_sum >= 10, $sformatf("%0d window ends with a capacitor on SUM", window_resets_on_sum));
    check(logic_resets_on_sum == 12, $sformatf("%0d of 12 logic resets with a capacitor on SUM", logic_resets_on_sum));
  endtask

  // Saturation and random events on the lone counter
  task automatic bare_sequence();
    bare_window(65535, 65535, 0, 1'b0);
    bare_expect(COUNT_MAX, 1'b1);
    bare_window(65535, 0, 65535, 1'b0);
    bare_expect(-COUNT_MAX, 1'b1);
    bare_window(32767, 32767, 0, 1'b0);
    bare_expect(COUNT_MAX, 1'b0);
    bare_window(32768, 32768, 0, 1'b0);
    bare_expect(COUNT_MAX, 1'b1);
    bare_window(32767, 0, 32767, 1'b0);
    bare_expect(-COUNT_MAX, 1'b0);
    bare_window(32768, 0, 32768, 1'b0);
    bare_expect(-COUNT_MAX, 1'b1);
    bare_window(40000, 35000, 5000, 1'b0);
    bare_expect(COUNT_MAX - 5000, 1'b1);
    bare_window(0, 1, 0, 1'b0);
    bare_expect(1, 1'b0);
    for (int k = 0; k < 100; k++) bare_window($urandom_range(1, 300), 0, 0, 1'b1);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    seed = 20260102;
    void'($urandom(seed));

    repeat (3) @(posedge clk);
    #20 rst_n = 1'b1;
    bare_rst_n = 1'b1;
    repeat (3) next_clock();

    fork
      channel_sequence();
      bare_sequence();
    join

    repeat (5) next_clock();
    check_phases();
    channel_check.finish(CHANNEL_WINDOWS, CHANNEL_ABORTED);
    bare_check.finish(BARE_WINDOWS, 0);
    checks += channel_check.checks + bare_check.checks;
    failures += channel_check.failures + bare_check.failures;
    $display("windows = %0d", channel_check.windows + bare_check.windows);
    $display("aborted_windows = %0d", channel_check.aborted + bare_check.aborted);
    $display("overload_up = %0d", overload_up);
    $display("overload_dn = %0d", overload_dn);
    $display("window_resets_on_sum = %0d", window_resets_on_sum);
    $display("logic_resets_on_sum = %0d", logic_resets_on_sum);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("counter bench complete");
    $finish;
  end

  // A wait that never ends stops here, without the completion line.
  initial begin
    repeat (CLOCK_LIMIT) @(posedge clk);
    $display("counter bench stopped at its limit of %0d clocks", CLOCK_LIMIT);
    $finish;
  end

endmodule
