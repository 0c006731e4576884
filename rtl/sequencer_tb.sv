// Self-checking testbench of the packet sequencer
`timescale 1ns/1ps

module sequencer_tb;

  localparam real PERIOD = 100.0;
  localparam int CLOCK_LIMIT = 400000;

  // Capacitor states, from the four switches of one capacitor
  typedef logic [2:0] state_t;
  typedef logic [2:0][2:0] states_t;  // index 0, 1, 2 = X, Y, Z
  localparam state_t OPEN = 3'd0, EMPTY = 3'd1, FULL = 3'd2, SUM_UP = 3'd3, SUM_DN = 3'd4, BAD = 3'd5;
  localparam logic [8:0] RESET_ROLES = {EMPTY, FULL, SUM_DN};
  localparam logic [8:0] ALL_OPEN = {OPEN, OPEN, OPEN};

  function automatic string state_name(input state_t state);
    case (state)
      OPEN: return "open";
      EMPTY: return "empty";
      FULL: return "full";
      SUM_UP: return "on SUM from VPRE";
      SUM_DN: return "on SUM from VREF";
      default: return "no state";
    endcase
  endfunction

  logic clk = 1'b0, rst_n = 1'b0, clear = 1'b0, bench_up = 1'b0, bench_dn = 1'b0;
  logic [2:0] bs, br, tp, tr;
  logic ev_up, ev_dn, overload;

  // The comparators come from the bench's own sequences or from the integrator loop below.
  bit loop_on = 1'b0;
  logic loop_up = 1'b0, loop_dn = 1'b0;
  wire up = loop_on ? loop_up : bench_up;
  wire dn = loop_on ? loop_dn : bench_dn;

  sequencer dut (
      .clk,
      .rst_n,
      .clear,
      .up,
      .dn,
      .bs,
      .br,
      .tp,
      .tr,
      .ev_up,
      .ev_dn,
      .overload
  );

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0, checks = 0;
  int seed;
  int makes_up = 0, makes_dn = 0, events_up = 0, events_dn = 0, restores = 0, clears = 0, resets = 0;
  int min_make_clocks = 1 << 30;
  real latency_max = 0.0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  function automatic state_t state_of(input int k);
    case ({bs[k], br[k], tp[k], tr[k]})
      4'b0000: return OPEN;
      4'b0101: return EMPTY;
      4'b0110: return FULL;
      4'b1010: return SUM_UP;
      4'b1001: return SUM_DN;
      default: return BAD;
    endcase
  endfunction

  function automatic string name_of(input int k);
    return k == 0 ? "X" : k == 1 ? "Y" : "Z";
  endfunction

  // Reference of the sequencer
  // It is stepped at each rising edge on the inputs just before it: a comparator sampled at edge
  // k is decided at edge k + 2 (the break) and made at edge k + 3, decisions are at least five
  // edges apart, and the hold-off's last clock is the one that can flag overload. The reset
  // roles are made at the third edge after rst_n rises and at the second edge of a clear.
  states_t ref_state;
  bit ref_meta_up, ref_sync_up, ref_meta_dn, ref_sync_dn;
  bit ref_made, ref_clear_seen, ref_pending, ref_pending_up, ref_ev_up, ref_ev_dn, ref_overload;
  int ref_release, ref_holdoff;

  task automatic reference_reset();
    ref_state = ALL_OPEN;
    {ref_meta_up, ref_sync_up, ref_meta_dn, ref_sync_dn} = '0;
    {ref_made, ref_clear_seen, ref_pending, ref_pending_up, ref_ev_up, ref_ev_dn, ref_overload} = '0;
    ref_release = 0;
    ref_holdoff = 0;
  endtask

  // index of the capacitor in a role, or -1
  function automatic int holding(input states_t states, input state_t a, input state_t b);
    for (int k = 0; k < 3; k++) if (states[k] == a || states[k] == b) return k;
    return -1;
  endfunction

  // Roles while capacitors are open: the reference keeps them apart from the switches
  states_t ref_roles;

  task automatic reference_step(input bit up_now, input bit dn_now, input bit clear_now);
    bit running, request, accept;
    int incoming, outgoing;
    running = ref_release >= 2;
    request = ref_sync_up ^ ref_sync_dn;
    accept = running && ref_made && !clear_now && !ref_pending && ref_holdoff == 0 && request;

    ref_ev_up = 1'b0;
    ref_ev_dn = 1'b0;
    if (running) begin
      if (clear_now && !ref_clear_seen) begin
        ref_state = ALL_OPEN;
        ref_roles = RESET_ROLES;
        ref_made = 1'b0;
        ref_overload = 1'b0;
      end else if (!ref_made) begin
        ref_state = RESET_ROLES;
        ref_roles = ref_state;
        ref_made = 1'b1;
        ref_overload = 1'b0;
      end else if (clear_now) begin
        ref_overload = 1'b0;
      end else begin
        if (ref_pending) begin
          outgoing = holding(ref_roles, SUM_UP, SUM_DN);
          incoming = holding(ref_roles, ref_pending_up ? EMPTY : FULL, ref_pending_up ? EMPTY : FULL);
          ref_roles[incoming] = ref_pending_up ? SUM_UP : SUM_DN;
          ref_roles[outgoing] = ref_pending_up ? EMPTY : FULL;
          ref_state = ref_roles;
          ref_ev_up = ref_pending_up;
          ref_ev_dn = !ref_pending_up;
        end else if (accept) begin
          ref_state[holding(ref_roles, SUM_UP, SUM_DN)] = OPEN;
          ref_state[holding(ref_roles, ref_sync_up ? EMPTY : FULL, ref_sync_up ? EMPTY : FULL)] = OPEN;
        end
        if (request && ref_holdoff == 1) ref_overload = 1'b1;
      end
    end

    ref_pending = accept;
    if (accept) begin
      ref_pending_up = ref_sync_up;
      ref_holdoff = 4;
    end else if (ref_holdoff > 0) ref_holdoff--;
    ref_clear_seen = clear_now;
    ref_sync_up = ref_meta_up;
    ref_meta_up = up_now;
    ref_sync_dn = ref_meta_dn;
    ref_meta_dn = dn_now;
    if (ref_release < 3) ref_release++;
  endtask

  // Every switch opens as soon as rst_n falls.
  always @(negedge rst_n) begin
    resets++;
    reference_reset();
    #0.5;
    check({bs, br, tp, tr} === '0, $sformatf("switches %b %b %b %b not all open during rst_n", bs, br, tp, tr));
  end

  initial reference_reset();

  // Checks on every clock, taken 1 ns after the edge
  // The invariants below read the switches alone; the comparison with the reference comes after.
  states_t previous = ALL_OPEN;
  states_t roles = ALL_OPEN;  // the last state with no capacitor open
  int edge_count = 0, last_make_edge = -100, last_change_edge = -100;
  int open_since[3] = '{0, 0, 0};
  bit restore_due = 1'b0, restored = 1'b0;
  int clear_edges = 0, running_edges = 0;
  bit clear_in_release = 1'b0;

  always @(posedge clk) begin
    states_t now;
    bit opened, closed, any_open, make_clock;
    int on_sum_count, incoming, outgoing, third;
    bit up_now, dn_now, clear_now;
    up_now = up;
    dn_now = dn;
    clear_now = clear;
    edge_count++;
    if (rst_n) reference_step(up_now, dn_now, clear_now);
    clear_edges = clear_now ? clear_edges + 1 : 0;

    #1;
    check((^{bs, br, tp, tr, ev_up, ev_dn, overload}) !== 1'bx,
          $sformatf("unknown output %b %b %b %b %b%b%b", bs, br, tp, tr, ev_up, ev_dn, overload));

    // switch sets
    on_sum_count = 0;
    for (int k = 0; k < 3; k++) begin
      now[k] = state_of(k);
      check(!(bs[k] && br[k]), $sformatf("BS and BR of %s closed together", name_of(k)));
      check(!(tp[k] && tr[k]), $sformatf("TP and TR of %s closed together", name_of(k)));
      check(!bs[k] || (tp[k] ^ tr[k]), $sformatf("%s on SUM with T not held at VPRE or VREF", name_of(k)));
      check(now[k] != BAD, $sformatf("%s in no state: %b%b%b%b", name_of(k), bs[k], br[k], tp[k], tr[k]));
      on_sum_count += bs[k];
    end
    check(on_sum_count <= 1, "two capacitors on SUM");

    // break before make by a whole clock
    opened = 1'b0;
    closed = 1'b0;
    any_open = 1'b0;
    for (int k = 0; k < 3; k++) begin
      if (now[k] != previous[k]) begin
        if (now[k] == OPEN) opened = 1'b1;
        else begin
          closed = 1'b1;
          check(previous[k] == OPEN && edge_count - open_since[k] >= 1,
                $sformatf("%s closed without a whole clock open", name_of(k)));
        end
      end
      if (now[k] == OPEN) begin
        any_open = 1'b1;
        if (previous[k] != OPEN) open_since[k] = edge_count;
      end
    end
    check(!(opened && closed), "switches opened and closed on one clock");

    // roles outside a break
    if (!any_open) begin
      check(holding(now, EMPTY, EMPTY) >= 0 && holding(now, FULL, FULL) >= 0 && holding(now, SUM_UP, SUM_DN) >= 0,
            $sformatf("roles %s %s %s are not one empty, one full, one on SUM", state_name(now[0]), state_name(now[1]), state_name(now[2])));
    end

    // makes and their events
    make_clock = closed;
    check(!(ev_up && ev_dn), "EV_UP and EV_DN together");
    if (ev_up) events_up++;
    if (ev_dn) events_dn++;
    if (make_clock && (ev_up || ev_dn)) begin
      outgoing = holding(roles, SUM_UP, SUM_DN);
      incoming = holding(roles, ev_up ? EMPTY : FULL, ev_up ? EMPTY : FULL);
      third = 3 - outgoing - incoming;
      if (outgoing >= 0 && incoming >= 0) begin
        if (ev_up) begin
          check(now[incoming] == SUM_UP, "up make did not take the empty capacitor onto SUM from VPRE");
          check(now[outgoing] == EMPTY, "capacitor leaving SUM not made empty after an up make");
        end else begin
          check(now[incoming] == SUM_DN, "down make did not take the full capacitor onto SUM from VREF");
          check(now[outgoing] == FULL, "capacitor leaving SUM not made full after a down make");
        end
        check(now[third] == roles[third] && previous[third] == roles[third], "third capacitor touched by a packet");
        check(previous[incoming] == OPEN && previous[outgoing] == OPEN, "break did not open both moving capacitors");
      end else check(1'b0, "make with no roles before it");
      if (last_make_edge > 0) begin
        if (edge_count - last_make_edge < min_make_clocks) min_make_clocks = edge_count - last_make_edge;
        check(edge_count - last_make_edge >= 5, $sformatf("makes %0d clocks apart", edge_count - last_make_edge));
      end
      last_make_edge = edge_count;
      if (ev_up) makes_up++;
      else makes_dn++;
    end else if (make_clock) begin
      check(now == RESET_ROLES, "make without an event that is not the reset roles");
      check(restore_due, "reset roles made with no rst_n or clear before");
      restore_due = 1'b0;
      restored = 1'b1;
      restores++;
    end else check(!ev_up && !ev_dn, "packet event without a make");

    // reset and clear
    if (!rst_n) check(now == ALL_OPEN, "switch closed during rst_n");
    // A clear that starts while rst_n is being released gets the reset roles at the third edge
    // after the release, as after any reset.
    running_edges = rst_n ? running_edges + 1 : 0;
    if (clear_edges == 1) begin
      check(now == ALL_OPEN, "first clock of clear left a switch closed");
      clear_in_release = running_edges <= 3;
      clears++;
    end
    if (clear_edges >= (clear_in_release ? 4 : 2)) begin
      check(now == RESET_ROLES,
            $sformatf("reset roles not held in clock %0d of clear", clear_edges));
      check(!ev_up && !ev_dn, "packet event during clear");
    end
    if (clear_edges >= 1 || !rst_n) begin
      restore_due = 1'b1;
      restored = 1'b0;
    end

    // against the reference
    for (int k = 0; k < 3; k++)
      check(now[k] == ref_state[k], $sformatf("%s is %s, the reference %s", name_of(k), state_name(now[k]), state_name(ref_state[k])));
    check(ev_up == ref_ev_up && ev_dn == ref_ev_dn,
          $sformatf("events %b%b, the reference %b%b", ev_up, ev_dn, ref_ev_up, ref_ev_dn));
    check(overload == ref_overload, $sformatf("overload %b, the reference %b", overload, ref_overload));

    if (!any_open) roles = now;
    previous = now;
  end

  // Latency: from a comparator edge with the sequencer idle to its make
  task automatic latency_case(input bit sign_up, input real offset);
    realtime start, made;
    @(posedge clk);
    repeat (8) @(posedge clk);
    #(offset);
    start = $realtime;
    if (sign_up) bench_up = 1'b1;
    else bench_dn = 1'b1;
    fork
      begin
        wait (sign_up ? ev_up : ev_dn);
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
    bench_up = 1'b0;
    bench_dn = 1'b0;
  endtask

  // Integrator loop
  // OUT moves by rate (in Vth a ns) and a packet moves it back by one Vth at each event. The
  // comparators trip at +-Vth with 2.5 % hysteresis and a 26 ns delay, as the channel's do.
  real level = 0.0, rate = 0.0;
  logic loop_above = 1'b0, loop_below = 1'b0;

  always #1 if (loop_on) begin
    level += rate;
    loop_above = level > (loop_above ? 0.9875 : 1.0125);
    loop_below = level < (loop_below ? -0.9875 : -1.0125);
  end
  always @(posedge ev_up) if (loop_on) level -= 1.0;
  always @(posedge ev_dn) if (loop_on) level += 1.0;
  always @(loop_above) loop_up <= #26 loop_above;
  always @(loop_below) loop_dn <= #26 loop_below;

  // Full scale is one packet each five clocks. Within it overload must stay clear; beyond it
  // overload must be set within the case.
  task automatic loop_case(input real fraction, input int clocks, input real offset);
    bit seen;
    clear = 1'b1;
    repeat (3) @(posedge clk);
    #(offset);
    clear = 1'b0;
    level = 0.0;
    rate = fraction / (5 * PERIOD);
    loop_on = 1'b1;
    seen = 1'b0;
    repeat (clocks) begin
      @(posedge clk);
      #2 seen |= overload;
    end
    if (fraction < 0) fraction = -fraction;
    if (fraction < 1.0) check(!seen, $sformatf("overload set at %.2f of full scale", rate * 5 * PERIOD));
    else check(seen, $sformatf("overload not set at %.2f of full scale", rate * 5 * PERIOD));
    @(posedge clk);
    #3 loop_on = 1'b0;
    rate = 0.0;
    clear = 1'b1;
    repeat (2) @(posedge clk);
    #2 check(!overload, "overload not cleared by clear");
    #5 clear = 1'b0;
    repeat (6) @(posedge clk);
  endtask

  // Random comparator activity, edges off the clock
  task automatic random_activity(input int length);
    repeat (length) begin
      int choice;
      choice = $urandom_range(0, 9);
      #($urandom_range(1, 99) + 0.37);
      case (choice)
        0, 1, 2, 3: bench_up = 1'b1;
        4, 5, 6: bench_dn = 1'b1;
        7: {bench_up, bench_dn} = 2'b11;
        default: ;
      endcase
      #($urandom_range(1, 20) * PERIOD + $urandom_range(0, 99));
      {bench_up, bench_dn} = 2'b00;
      #($urandom_range(0, 12) * PERIOD);
    end
  endtask

  // One event, then a clear or a reset a given number of clocks after its comparator edge
  task automatic interrupted_packet(input bit sign_up, input int clocks, input int length, input bit by_reset);
    repeat (10) @(posedge clk);
    #17;
    bench_up = sign_up;
    bench_dn = !sign_up;
    repeat (clocks) @(posedge clk);
    #29;
    if (by_reset) rst_n = 1'b0;
    else clear = 1'b1;
    {bench_up, bench_dn} = 2'b00;
    repeat (length) @(posedge clk);
    #41;
    rst_n = 1'b1;
    clear = 1'b0;
  endtask

  int clear_lengths[3] = '{1, 2, 5};
  real loop_fractions[6] = '{0.5, 0.9, 0.97, 1.03, 1.2, 2.0};

  initial begin
    seed = 20260101;
    void'($urandom(seed));

    // reset, then directed latency cases of both signs at offsets through the clock period
    repeat (4) @(posedge clk);
    #13 rst_n = 1'b1;
    for (int k = 0; k < 20; k++) begin
      latency_case(1'b1, 5.0 * k + 0.5);
      latency_case(1'b0, 5.0 * k + 2.5);
    end

    // saturated inputs of each sign: packets at the highest rate
    repeat (3) @(posedge clk);
    bench_up = 1'b1;
    repeat (40) @(posedge clk);
    bench_up = 1'b0;
    repeat (10) @(posedge clk);
    #7 bench_dn = 1'b1;
    repeat (40) @(posedge clk);
    bench_dn = 1'b0;

    // both comparators at once
    repeat (10) @(posedge clk);
    #21 {bench_up, bench_dn} = 2'b11;
    repeat (10) @(posedge clk);
    {bench_up, bench_dn} = 2'b00;

    // alternating signs one clock apart, inside the hold-off
    for (int k = 0; k < 10; k++) begin
      #33 bench_up = 1'b1;
      #(PERIOD) bench_up = 1'b0;
      bench_dn = 1'b1;
      #(PERIOD) bench_dn = 1'b0;
      repeat (3) @(posedge clk);
    end

    // clear and rst_n in the middle of a packet: before the break, at it, at the make and on SUM
    for (int k = 0; k < 8; k++)
      foreach (clear_lengths[j]) interrupted_packet(k[0], 1 + k / 2 + (k > 5 ? 4 : 0), clear_lengths[j], 1'b0);
    for (int k = 0; k < 8; k++) interrupted_packet(k[0], 1 + k / 2, 1 + k % 3, 1'b1);

    // integrator loop within and beyond full scale, both signs
    foreach (loop_fractions[k]) begin
      loop_case(loop_fractions[k], 3000, 11.0 * k + 3.3);
      loop_case(-loop_fractions[k], 3000, 13.0 * k + 7.1);
    end

    // random sequences with clears and resets
    for (int k = 0; k < 60; k++) begin
      random_activity(40);
      case ($urandom_range(0, 5))
        0: begin
          #($urandom_range(1, 99));
          rst_n = 1'b0;
          #($urandom_range(1, 4) * PERIOD + $urandom_range(0, 99));
          rst_n = 1'b1;
        end
        1, 2: begin
          #($urandom_range(1, 99));
          clear = 1'b1;
          #($urandom_range(1, 30) * PERIOD + $urandom_range(0, 99));
          clear = 1'b0;
        end
        default: ;
      endcase
    end

    repeat (20) @(posedge clk);
    check(events_up == makes_up && events_dn == makes_dn, "packet events differ from the makes");
    check(makes_up > 100 && makes_dn > 100, "too few makes of one sign");
    check(clears > 50 && resets > 10 && restores > clears, "too few clears, resets or restores");
    check(latency_max > 3.0 && latency_max <= 4.0, "latency outside three to four clocks");
    $display("makes_up = %0d", makes_up);
    $display("makes_dn = %0d", makes_dn);
    $display("events = %0d", events_up + events_dn);
    $display("clears = %0d", clears);
    $display("resets = %0d", resets);
    $display("latency_clocks = %.4f", latency_max);
    $display("min_make_clocks = %0d", min_make_clocks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("sequencer bench complete");
    $finish;
  end

  // A wait that never ends stops here, without the completion line.
  initial begin
    repeat (CLOCK_LIMIT) @(posedge clk);
    $display("sequencer bench stopped at its limit of %0d clocks", CLOCK_LIMIT);
    $finish;
  end

endmodule
