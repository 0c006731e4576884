// Packet sequencer of the warbl channel
//
// UP and DN from the window comparator pass two synchroniser flops, and a synchronised decision
// is accepted once the hold-off from the previous accepted one has run out. The clock after an
// accepted event opens every switch of both packet capacitors, and the next clock closes the
// precharged capacitor onto SUM with the event's orientation while the other one goes to
// precharge, so makes are at least five clocks apart and come three to four clocks after the
// comparator edge. Each make sends one packet event (EV_UP or EV_DN, one clock wide) to the counter.

module sequencer (
    input  logic clk,
    input  logic rst,
    input  logic up,
    input  logic dn,
    output logic pre_a,
    output logic ups_a,
    output logic dns_a,
    output logic pre_b,
    output logic ups_b,
    output logic dns_b,
    output logic ev_up,
    output logic ev_dn
);

  localparam int HOLDOFF = 5;

  // reset: asserted at once, released on the clock
  logic [1:0] rst_pipe;
  always_ff @(posedge clk or posedge rst)
    if (rst) rst_pipe <= 2'b11;
    else rst_pipe <= {rst_pipe[0], 1'b0};
  wire rst_sync = rst_pipe[1];

  // synchronisers
  logic up_meta, up_sync, dn_meta, dn_sync;
  always_ff @(posedge clk or posedge rst)
    if (rst) {up_meta, up_sync, dn_meta, dn_sync} <= '0;
    else begin
      up_meta <= up;
      up_sync <= up_meta;
      dn_meta <= dn;
      dn_sync <= dn_meta;
    end

  // acceptance and hold-off
  // Both comparators high at once can only come from a fault, so neither is taken.
  logic [2:0] holdoff;
  logic pending, pending_up, use_b;
  wire accept = !rst_sync && holdoff == 0 && (up_sync ^ dn_sync);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      holdoff <= '0;
      pending <= 1'b0;
      pending_up <= 1'b0;
      use_b <= 1'b0;
      ev_up <= 1'b0;
      ev_dn <= 1'b0;
    end else begin
      pending <= accept;
      if (accept) begin
        pending_up <= up_sync;
        holdoff <= 3'(HOLDOFF - 1);
      end else if (holdoff != 0) holdoff <= holdoff - 1'b1;
      if (pending) use_b <= !use_b;
      ev_up <= pending && pending_up;
      ev_dn <= pending && !pending_up;
    end

  // switch phases
  // These flops have no asynchronous reset: a reset opens every switch on the next clock and
  // precharges on the one after, so even a reset during a packet keeps the break.
  wire on_sum = ups_a || dns_a || ups_b || dns_b;

  always_ff @(posedge clk)
    if (rst_sync) begin
      {ups_a, dns_a, ups_b, dns_b} <= '0;
      pre_a <= !on_sum;
      pre_b <= !on_sum;
    end else if (accept) begin
      {pre_a, ups_a, dns_a, pre_b, ups_b, dns_b} <= '0;
    end else if (pending) begin
      pre_a <= use_b;
      ups_a <= !use_b && pending_up;
      dns_a <= !use_b && !pending_up;
      pre_b <= !use_b;
      ups_b <= use_b && pending_up;
      dns_b <= use_b && !pending_up;
    end

endmodule
