// Self-checking testbench of the warbl logic around the channel model
`timescale 1ns/1ps

// Reference of one counter, checked on every clock
// Inputs and outputs are sampled at the falling edge, half a clock from any change. The window's
// expected waveforms come from clock numbers counted from the accepted start, and the expected
// count and overload from the events and the sequencer's overload seen inside the window.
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
    input logic               sequencer_overload,
    input logic               rst_int,
    input logic               clamp,
    input logic signed [15:0] count,
    input logic               overload,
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
  bit last_start = 1'b0, last_up = 1'b0, last_dn = 1'b0, last_held = 1'b0;
  logic [15:0] last_tint = '0;

  // expected state
  bit active = 1'b0, finished = 0;
  int start_cycle, rst_fall, clamp_fall, end_cycle, length;
  int expected_count = 0;
  bit expected_overload = 1'b0;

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
      expected_overload = 1'b0;
    end else begin
      if (active) begin
        if (cycle - 1 >= clamp_fall && cycle - 1 < end_cycle) begin
          if (last_up && !last_dn) begin
            if (expected_count == COUNT_MAX) expected_overload = 1'b1;
            else expected_count++;
          end else if (last_dn && !last_up) begin
            if (expected_count == -COUNT_MAX) expected_overload = 1'b1;
            else expected_count--;
          end
          if (last_held) expected_overload = 1'b1;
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
        expected_overload = 1'b0;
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
      if (count !== 16'(expected_count) || overload !== expected_overload) wrong_result++;
      if (count > previous_count + 1 || count < previous_count - 1) jumps++;
      previous_count = count;
      if (rst_int === 1'b0 && seen_rst_fall < 0) seen_rst_fall = cycle;
      if (clamp === 1'b0 && seen_clamp_fall < 0) seen_clamp_fall = cycle;
      if (clamp === 1'b1 && seen_clamp_fall >= 0 && seen_clamp_rise < 0) seen_clamp_rise = cycle;
    end else if (rst_int !== 1'b1 || clamp !== 1'b1 || busy !== 1'b0 || done !== finished
                 || count !== 16'(expected_count) || overload !== expected_overload) wrong_idle++;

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
      check(wrong_result == 0, $sformatf("%0d clocks of count or overload off the reference", wrong_result));
      check(jumps == 0, $sformatf("count moved by more than one in %0d clocks", jumps));
      check(count === 16'(expected_count), $sformatf("count %0d, reference %0d", count, expected_count));
      check(overload === expected_overload, $sformatf("overload %b, reference %b", overload, expected_overload));
    end

    last_start = start;
    last_tint = tint;
    last_up = ev_up;
    last_dn = ev_dn;
    last_held = sequencer_overload;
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
  localparam int CHANNEL_WINDOWS = 21 + 3 + 2 + 4 + 120 + 20 + 21 + 12;
  localparam int CHANNEL_ABORTED = 12;
  localparam int BARE_WINDOWS = 10 + 100;
  localparam int CLOCK_LIMIT = 1200000;

  // Short reset phases on the lone counter, which also exercise the parameters
  localparam int BARE_RESET_CLOCKS = 3;
  localparam int BARE_CLAMP_CLOCKS = 1;

  // Switches of one capacitor {BS, BR, TP, TR} in each state
  localparam logic [3:0] OPEN = 4'b0000, EMPTY = 4'b0101, FULL = 4'b0110, SUM_UP = 4'b1010, SUM_DN = 4'b1001;
  localparam logic [11:0] RESET_ROLES = {EMPTY, FULL, SUM_DN};  // Z, Y, X

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [15:0] tint = 16'd1;
  logic [8:0] trim = '0;
  real dr_pct = 0.0;
  logic up, dn;
  logic [2:0] bs, br, tp, tr;
  logic rst_int, clamp, overload, busy, done;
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
      .bs,
      .br,
      .tp,
      .tr,
      .up,
      .dn
  );

  wire ev_up = dut.ev_up;
  wire ev_dn = dut.ev_dn;
  wire sequencer_overload = dut.sequencer_overload;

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
      .sequencer_overload,
      .rst_int,
      .clamp,
      .count,
      .overload,
      .busy,
      .done
  );

  // lone counter with events from the bench
  // It has its own reset line, so the logic resets of the channel sequence leave it running.
  logic bare_rst_n = 1'b0, bare_start = 1'b0, bare_up = 1'b0, bare_dn = 1'b0, bare_held = 1'b0;
  logic [15:0] bare_tint = 16'd1;
  logic bare_rst_int, bare_clamp, bare_overload, bare_busy, bare_done;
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
      .sequencer_overload(bare_held),
      .rst_int(bare_rst_int),
      .clamp(bare_clamp),
      .count(bare_count),
      .overload(bare_overload),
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
      .sequencer_overload(bare_held),
      .rst_int(bare_rst_int),
      .clamp(bare_clamp),
      .count(bare_count),
      .overload(bare_overload),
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
  // Every capacitor must be open, empty, full or on SUM with T driven; a switch may close only
  // on a capacitor that was open for the whole clock before, and never on the clock that opens
  // another. Once RST has been high for two clocks, and after rst_n, the reset roles and the
  // charges they give must be in place.
  logic [11:0] switches, switches_before = 'x;
  int bad_states = 0, doubles = 0, breaks_missed = 0, roles_wrong = 0;
  int reset_roles_missed = 0, reset_charges_missed = 0, resets_open_missed = 0;
  int rst_high = 0, released = 0, clocks = 0, last_event = -100;
  int clears_in_packet = 0, resets_in_packet = 0;

  function automatic logic [3:0] state_of(input logic [11:0] word, input int k);
    return word[4*k+:4];
  endfunction

  function automatic bit in_packet();
    bit open;
    open = 1'b0;
    for (int k = 0; k < 3; k++) open |= state_of(switches, k) == OPEN;
    return open || clocks - last_event < 5;
  endfunction

  always @(posedge rst_int) if (rst_n && released > 4 && in_packet()) clears_in_packet++;

  // Every switch opens as soon as rst_n falls.
  always @(negedge rst_n) begin
    if (released > 4 && in_packet()) resets_in_packet++;
    released = 0;
    #0.5;
    if ({bs, br, tp, tr} !== '0) resets_open_missed++;
  end

  always @(negedge clk) begin
    bit opened, closed, any_open;
    int on_sum, empty, full;
    real packet_charge;
    clocks++;
    rst_high = rst_int === 1'b1 ? rst_high + 1 : 0;
    released = rst_n ? released + 1 : 0;
    if (ev_up || ev_dn) last_event = clocks;
    for (int k = 0; k < 3; k++) switches[4*k+:4] = {bs[k], br[k], tp[k], tr[k]};

    if ((^switches) !== 1'bx) begin
      opened = 1'b0;
      closed = 1'b0;
      any_open = 1'b0;
      on_sum = 0;
      empty = 0;
      full = 0;
      for (int k = 0; k < 3; k++) begin
        logic [3:0] now, previous;
        now = state_of(switches, k);
        previous = state_of(switches_before, k);
        if (!(now == OPEN || now == EMPTY || now == FULL || now == SUM_UP || now == SUM_DN)) bad_states++;
        on_sum += now[3];
        empty += now == EMPTY;
        full += now == FULL;
        any_open |= now == OPEN;
        if ((^previous) !== 1'bx && now != previous) begin
          if (now == OPEN) opened = 1'b1;
          else begin
            closed = 1'b1;
            if (previous != OPEN) breaks_missed++;
          end
        end
      end
      if (on_sum > 1) doubles++;
      if (opened && closed) breaks_missed++;
      if (!any_open && !(on_sum == 1 && empty == 1 && full == 1)) roles_wrong++;
    end

    if (!rst_n && {bs, br, tp, tr} !== '0) resets_open_missed++;
    if (rst_n && released > 4 && rst_high >= 3) begin
      packet_charge = (channel.charge + channel.charge_dn) / 2;
      if (switches !== RESET_ROLES) reset_roles_missed++;
      if (channel.q[0] < -1e-3 * packet_charge || channel.q[0] > 1e-3 * packet_charge
          || channel.q[1] < 0.999 * packet_charge || channel.q[1] > 1.001 * packet_charge
          || channel.q[2] < -1e-3 * packet_charge || channel.q[2] > 1e-3 * packet_charge)
        reset_charges_missed++;
    end

    switches_before = switches;
  end

  task automatic check_phases();
    check(bad_states == 0, $sformatf("%0d capacitor states with two switches of a plate, or on SUM with T undriven", bad_states));
    check(doubles == 0, $sformatf("%0d clocks with two capacitors on SUM", doubles));
    check(breaks_missed == 0, $sformatf("%0d switch closings without a whole clock of break", breaks_missed));
    check(roles_wrong == 0, $sformatf("%0d clocks outside a break without one empty, one full and one on SUM", roles_wrong));
    check(reset_roles_missed == 0, $sformatf("%0d clocks of RST without the reset roles", reset_roles_missed));
    check(reset_charges_missed == 0, $sformatf("%0d clocks of RST with the capacitors' charges off the reset roles", reset_charges_missed));
    check(resets_open_missed == 0, $sformatf("%0d times a switch was closed during rst_n", resets_open_missed));
    check(channel.shorts == 0 && channel.doubles == 0, "the channel model saw a short or two capacitors on SUM");
    bad_states = 0;
    doubles = 0;
    breaks_missed = 0;
    roles_wrong = 0;
    reset_roles_missed = 0;
    reset_charges_missed = 0;
    resets_open_missed = 0;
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

  // Input as a fraction of full scale, one packet each five clocks, from the model's own figures
  function automatic real scale_fraction(input real input_pct);
    real current;
    current = channel.input_current(input_pct, trim);
    if (current < 0) current = -current;
    return current / (input_pct < 0 ? channel.charge_dn : channel.charge) * 5 * PERIOD * 1e-9;
  endfunction

  function automatic real input_at(input real fraction);
    return fraction * 0.1 / scale_fraction(0.1);
  endfunction

  // One window, with starts while busy if asked
  // Extra starts come at most 94 clocks after the first, so the window must be longer than that.
  // Overload must be clear within 90 % of full scale and set beyond 110 % over 1,000 clocks.
  task automatic run_window(input int length, input real input_pct, input int extra_starts);
    int deadline;
    real fraction;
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
    fraction = scale_fraction(input_pct);
    if (fraction <= 0.9) check(!overload, $sformatf("overload at %.3f %%, %.2f of full scale", input_pct, fraction));
    if (fraction >= 1.1 && length >= 1000)
      check(overload, $sformatf("no overload at %.3f %%, %.2f of full scale", input_pct, fraction));
    check_phases();
  endtask

  task automatic check_sign(input real input_pct, input int low);
    if (input_pct > 0) check(count >= low, $sformatf("count %0d at %+.3f %%, expected at least %0d", count, input_pct, low));
    else check(count <= -low, $sformatf("count %0d at %+.3f %%, expected at most %0d", count, input_pct, -low));
  endtask

  // Logic reset in a packet, from its make to four clocks after, at a random point of the clock
  task automatic reset_in_packet(input real input_pct, input int after);
    int waited = 0;
    dr_pct = input_pct;
    tint = 16'd2000;
    next_clock();
    start = 1'b1;
    next_clock();
    start = 1'b0;
    @(negedge clk);
    while (!(ev_up || ev_dn) && waited < 400) begin
      @(negedge clk);
      waited++;
    end
    check(ev_up || ev_dn, "no packet to reset");
    repeat (after) @(negedge clk);
    #($urandom_range(1, 45) + 0.25);
    rst_n = 1'b0;
    repeat ($urandom_range(1, 3)) @(posedge clk);
    #($urandom_range(5, 40));
    rst_n = 1'b1;
    repeat (6) next_clock();
    check(count === 0 && overload === 1'b0 && !busy && !done && rst_int && clamp, "outputs not cleared by the logic reset");
    check_phases();
  endtask

  // Lone counter: ups, then downs, from the first clock of the window
  // Random events also run through the reset phases and two clocks past the window, and random
  // starts come only while the window is open, where they must be ignored. The sequencer's
  // overload comes at clock held_at of the window, or at random in the random windows.
  task automatic bare_window(input int length, input int ups, input int dns, input bit random_events, input int held_at);
    bare_tint = 16'(length);
    @(posedge clk);
    #10 bare_start = 1'b1;
    for (int k = -(BARE_RESET_CLOCKS + BARE_CLAMP_CLOCKS); k < length + 2; k++) begin
      @(posedge clk);
      #10 bare_start = random_events && k >= 0 && k < length - 1 && $urandom_range(0, 40) == 0;
      if (random_events) begin
        {bare_up, bare_dn} = 2'($urandom);
        bare_held = $urandom_range(0, 299) == 0;
      end else begin
        bare_up = k >= 0 && k < ups;
        bare_dn = k >= ups && k < ups + dns;
        bare_held = k == held_at;
      end
    end
    #10 {bare_up, bare_dn, bare_held} = 3'b000;
    check(bare_done === 1'b1, $sformatf("lone counter: done not seen after a window of %0d", length));
  endtask

  task automatic bare_expect(input int value, input bit flagged);
    check(bare_count === 16'(value) && bare_overload === flagged,
          $sformatf("lone counter: count %0d overload %b, expected %0d and %b", bare_count, bare_overload, value, flagged));
  endtask

  // Main sequence with the channel
  task automatic channel_sequence();
    int short_lengths[7] = '{0, 1, 2, 3, 5, 17, 100};
    real levels[3] = '{0.3, -0.3, 0.0};
    real fractions[4] = '{0.9, -0.9, 1.1, -1.1};
    int reference_count;

    // directed short windows
    foreach (short_lengths[k])
      foreach (levels[j]) run_window(short_lengths[k], levels[j], 0);

    // 1 ms windows at +-0.1 % and zero, about 560 counts
    foreach (levels[j]) begin
      run_window(10000, levels[j] / 3.0, 0);
      if (levels[j] != 0.0) check_sign(levels[j] / 3.0, 400);
    end

    // highest packet rate with the longest window
    // At +-5 % the comparator stays on, so makes come every five clocks (13,107 in 65,535).
    run_window(65535, 5.0, 0);
    overload_up = count;
    check_sign(5.0, 13000);
    check(count <= 13107 && overload, $sformatf("+5 %%: count %0d overload %b", count, overload));
    run_window(65535, -5.0, 0);
    overload_dn = count;
    check_sign(-5.0, 13000);
    check(count >= -13107 && overload, $sformatf("-5 %%: count %0d overload %b", count, overload));

    // just within and just beyond full scale, 1 ms
    foreach (fractions[k]) begin
      run_window(10000, input_at(fractions[k]), 0);
      check_sign(fractions[k], fractions[k] > 1.0 || fractions[k] < -1.0 ? 1995 : 1790);
      check(overload == (fractions[k] > 1.0 || fractions[k] < -1.0),
            $sformatf("overload %b at %.2f of full scale", overload, fractions[k]));
    end

    // random windows, some with starts while busy
    for (int k = 0; k < 120; k++) begin
      int length, choice;
      real input_pct;
      choice = $urandom_range(0, 19);
      length = choice < 16 ? $urandom_range(1, 400) : choice < 19 ? $urandom_range(400, 3000) : $urandom_range(3000, 12000);
      input_pct = $urandom_range(0, 9) == 0 ? 0.0 : ($itor($urandom_range(0, 4000)) - 2000.0) / 1000.0;
      run_window(length, input_pct, length > 100 && $urandom_range(0, 3) == 0 ? $urandom_range(1, 3) : 0);
    end

    // back-to-back windows with start held, at the highest packet rate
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

    // Windows that end at every clock of a packet, each followed by a window at 0.2 %
    // The reset roles give every capacitor the same charge whatever the packet was doing, so the
    // window after must count exactly as the first one.
    run_window(500, 0.2, 0);
    reference_count = count;
    for (int k = 0; k < 10; k++) begin
      run_window(100 + k, k < 5 ? 2.0 : -2.0, 0);
      run_window(500, 0.2, 0);
      check(count == reference_count,
            $sformatf("count %0d after a window ended in a packet, %0d after a clean one", count, reference_count));
    end

    // logic resets in a packet, then a clean window
    for (int k = 0; k < 12; k++) begin
      reset_in_packet(k[0] ? 2.0 : -2.0, k % 6);
      run_window($urandom_range(50, 500), k[0] ? -0.5 : 0.5, 0);
    end
    check(clears_in_packet >= 10, $sformatf("%0d window ends in a packet", clears_in_packet));
    check(resets_in_packet == 12, $sformatf("%0d of 12 logic resets in a packet", resets_in_packet));
  endtask

  // Saturation, the sequencer's overload and random events on the lone counter
  task automatic bare_sequence();
    bare_window(65535, 65535, 0, 1'b0, -100);
    bare_expect(COUNT_MAX, 1'b1);
    bare_window(65535, 0, 65535, 1'b0, -100);
    bare_expect(-COUNT_MAX, 1'b1);
    bare_window(32767, 32767, 0, 1'b0, -100);
    bare_expect(COUNT_MAX, 1'b0);
    bare_window(32768, 32768, 0, 1'b0, -100);
    bare_expect(COUNT_MAX, 1'b1);
    bare_window(32767, 0, 32767, 1'b0, -100);
    bare_expect(-COUNT_MAX, 1'b0);
    bare_window(32768, 0, 32768, 1'b0, -100);
    bare_expect(-COUNT_MAX, 1'b1);
    bare_window(40000, 35000, 5000, 1'b0, -100);
    bare_expect(COUNT_MAX - 5000, 1'b1);
    bare_window(0, 1, 0, 1'b0, -100);
    bare_expect(1, 1'b0);
    bare_window(100, 10, 3, 1'b0, 60);
    bare_expect(7, 1'b1);
    bare_window(100, 10, 3, 1'b0, -2);
    bare_expect(7, 1'b0);
    for (int k = 0; k < 100; k++) bare_window($urandom_range(1, 300), 0, 0, 1'b1, -100);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    seed = 20260102;
    void'($urandom(seed));

    repeat (3) @(posedge clk);
    #20 rst_n = 1'b1;
    bare_rst_n = 1'b1;
    repeat (6) next_clock();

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
    $display("clears_in_packet = %0d", clears_in_packet);
    $display("resets_in_packet = %0d", resets_in_packet);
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
