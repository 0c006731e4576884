// Self-checking testbench of the packet sequencer
`timescale 1ns/1ps

module sequencer_tb;

  localparam real PERIOD = 100.0;

  logic clk = 1'b0, rst = 1'b1, up = 1'b0, dn = 1'b0;
  logic pre_a, ups_a, dns_a, pre_b, ups_b, dns_b, ev_up, ev_dn;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0, checks = 0;
  int seed;
  int makes_up = 0, makes_dn = 0, events_up = 0, events_dn = 0;
  int min_make_clocks = 1 << 30;
  real latency_max = 0.0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  // Reference timing
  // The model works on the input samples of each rising edge: a sample taken at edge k is
  // decided at edge k + 2 and made at edge k + 3, and decisions are at least five edges apart.
  // Reset holds decisions off from its assertion until the second edge after its release.
  int edge_count = 0;
  bit sample_up[$], sample_dn[$];
  int last_decision = -100;
  int expected_make_edge = -1;
  bit expected_make_up;
  int reset_edges_left = 0;
  bit reset_seen = 1'b0;

  // Phase history, one entry an edge, taken just after the edge
  logic [5:0] phases, phases_before;
  int all_open_clocks = 0;
  int last_make_edge = -100;
  bit last_on_b, any_make_since_reset;
  logic [1:0] last_state_a = 2'd0, last_state_b = 2'd0; // 0 none, 1 precharge, 2 on SUM

  always @(posedge rst) reset_seen = 1'b1;

  always @(posedge clk) begin
    bit in_reset, decide;
    edge_count++;

    // reset pipeline of the model
    if (rst || reset_seen) reset_edges_left = 2;
    else if (reset_edges_left > 0) reset_edges_left--;
    reset_seen = rst;
    in_reset = rst || reset_edges_left > 0;

    sample_up.push_back(up);
    sample_dn.push_back(dn);
    if (rst) begin
      last_decision = -100;
      expected_make_edge = -1;
    end

    // decision of the sample two edges back
    decide = 1'b0;
    if (sample_up.size() > 3) begin
      bit su, sd;
      su = sample_up[sample_up.size() - 3];
      sd = sample_dn[sample_dn.size() - 3];
      decide = !in_reset && (su ^ sd) && edge_count - last_decision >= 5;
      if (decide) begin
        last_decision = edge_count;
        expected_make_edge = edge_count + 1;
        expected_make_up = su;
      end
    end

    #1;
    phases = {pre_a, ups_a, dns_a, pre_b, ups_b, dns_b};
    if (edge_count > 2) check((^{phases, ev_up, ev_dn}) !== 1'bx, $sformatf("unknown output %b %b%b", phases, ev_up, ev_dn));

    if ((^phases) !== 1'bx) begin
      logic [1:0] state_a, state_b;
      bit make_a, make_b;

      // exclusive switches
      check(!(ups_a && dns_a) && !(ups_b && dns_b), "UPS and DNS of one capacitor closed together");
      check(!(pre_a && (ups_a || dns_a)) && !(pre_b && (ups_b || dns_b)), "capacitor on SUM while precharging");
      check(!((ups_a || dns_a) && (ups_b || dns_b)), "both capacitors on SUM");

      // break before make by a whole clock
      if ((phases & ~phases_before) != 0) check(phases_before == 6'b0 && all_open_clocks >= 1, "switch closed without a whole clock of break");
      all_open_clocks = phases == 6'b0 ? all_open_clocks + 1 : 0;

      // makes against the model
      make_a = (ups_a || dns_a) && !(phases_before[4] || phases_before[3]);
      make_b = (ups_b || dns_b) && !(phases_before[1] || phases_before[0]);
      if (make_a || make_b) begin
        check(edge_count == expected_make_edge, $sformatf("make at edge %0d, model expects %0d", edge_count, expected_make_edge));
        check((ups_a || ups_b) == expected_make_up, "make orientation differs from the decided comparator");
        check((make_a ? last_state_a : last_state_b) == 2'd1, "capacitor made without a precharge before it");
        if (any_make_since_reset) check(make_b != last_on_b, "ping-pong order broken");
        else check(make_a, "first make after reset not on capacitor A");
        if (any_make_since_reset) begin
          if (edge_count - last_make_edge < min_make_clocks) min_make_clocks = edge_count - last_make_edge;
          check(edge_count - last_make_edge >= 5, "makes closer than five clocks");
        end
        last_make_edge = edge_count;
        last_on_b = make_b;
        any_make_since_reset = 1'b1;
        if (ups_a || ups_b) makes_up++;
        else makes_dn++;
        check(ev_up == (ups_a || ups_b) && ev_dn == (dns_a || dns_b), "packet event missing at a make");
      end else begin
        check(!ev_up && !ev_dn, "packet event without a make");
        if (expected_make_edge == edge_count) check(1'b0, "model expects a make that did not come");
      end
      if (ev_up) events_up++;
      if (ev_dn) events_dn++;

      state_a = pre_a ? 2'd1 : (ups_a || dns_a) ? 2'd2 : last_state_a;
      state_b = pre_b ? 2'd1 : (ups_b || dns_b) ? 2'd2 : last_state_b;
      last_state_a = state_a;
      last_state_b = state_b;
    end
    phases_before = phases;
    if (in_reset) any_make_since_reset = 1'b0;
  end

  // Latency: from an input edge with the sequencer idle to its make
  task automatic latency_case(input bit sign_up, input real offset);
    realtime start, made;
    @(posedge clk);
    repeat (8) @(posedge clk);
    #(offset);
    start = $realtime;
    if (sign_up) up = 1'b1;
    else dn = 1'b1;
    fork
      begin
        wait (sign_up ? (ups_a || ups_b) : (dns_a || dns_b));
        made = $realtime;
      end
      begin
        #(6 * PERIOD);
        made = -1.0;
      end
    join_any
    disable fork;
    check(made > 0, "no make after an idle comparator edge");
    if (made > 0 && (made - start) / PERIOD > latency_max) latency_max = (made - start) / PERIOD;
    repeat (2) @(posedge clk);
    up = 1'b0;
    dn = 1'b0;
  endtask

  // Random comparator activity, edges off the clock
  task automatic random_activity(input int length);
    repeat (length) begin
      int choice;
      choice = $urandom_range(0, 9);
      #($urandom_range(1, 99) + 0.37);
      case (choice)
        0, 1, 2, 3: up = 1'b1;
        4, 5, 6: dn = 1'b1;
        7: {up, dn} = 2'b11;
        default: ;
      endcase
      #($urandom_range(1, 20) * PERIOD + $urandom_range(0, 99));
      {up, dn} = 2'b00;
      #($urandom_range(0, 12) * PERIOD);
    end
  endtask

  initial begin
    seed = 20260101;
    void'($urandom(seed));

    // reset, then directed latency cases of both signs at offsets through the clock period
    repeat (4) @(posedge clk);
    #13 rst = 1'b0;
    for (int k = 0; k < 20; k++) begin
      latency_case(1'b1, 5.0 * k + 0.5);
      latency_case(1'b0, 5.0 * k + 2.5);
    end

    // saturated inputs of each sign: packets at the highest rate
    repeat (3) @(posedge clk);
    up = 1'b1;
    repeat (40) @(posedge clk);
    up = 1'b0;
    repeat (10) @(posedge clk);
    #7 dn = 1'b1;
    repeat (40) @(posedge clk);
    dn = 1'b0;

    // both comparators at once
    repeat (10) @(posedge clk);
    #21 {up, dn} = 2'b11;
    repeat (10) @(posedge clk);
    {up, dn} = 2'b00;

    // alternating signs one clock apart, inside the hold-off
    for (int k = 0; k < 10; k++) begin
      #33 up = 1'b1;
      #(PERIOD) up = 1'b0;
      dn = 1'b1;
      #(PERIOD) dn = 1'b0;
      repeat (3) @(posedge clk);
    end

    // reset in the middle of a packet: at the break, at the make and while on SUM
    for (int k = 0; k < 6; k++) begin
      repeat (10) @(posedge clk);
      #17 up = k[0];
      dn = !k[0];
      repeat (2 + k) @(posedge clk);
      #29 rst = 1'b1;
      {up, dn} = 2'b00;
      repeat (3) @(posedge clk);
      #41 rst = 1'b0;
    end

    // random sequences with resets
    for (int k = 0; k < 40; k++) begin
      random_activity(50);
      if ($urandom_range(0, 3) == 0) begin
        #($urandom_range(1, 99));
        rst = 1'b1;
        #($urandom_range(1, 4) * PERIOD + $urandom_range(0, 99));
        rst = 1'b0;
      end
    end

    repeat (20) @(posedge clk);
    check(events_up == makes_up && events_dn == makes_dn, "packet events differ from the makes");
    check(makes_up > 100 && makes_dn > 100, "too few makes of one sign");
    check(latency_max > 3.0 && latency_max <= 4.0, "latency outside three to four clocks");
    $display("makes_up = %0d", makes_up);
    $display("makes_dn = %0d", makes_dn);
    $display("events = %0d", events_up + events_dn);
    $display("latency_clocks = %.4f", latency_max);
    $display("min_make_clocks = %0d", min_make_clocks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("sequencer bench complete");
    $finish;
  end

endmodule
