// Packet sequencer of the warbl channel
//
// Three packet capacitors X, Y and Z are kept one empty, one full and one on SUM. UP and DN from
// the window comparator pass two synchroniser flops, and a decision is accepted once the hold-off
// from the previous one has run out. The clock after an accepted event opens every switch of the
// incoming capacitor (the empty one for up, the full one for down) and of the one on SUM, and the
// next clock makes: the incoming capacitor goes onto SUM with T at VPRE (up) or VREF (down), the
// outgoing one is precharged into the state just used, and one packet event goes to the counter.
//
// Makes are at least five clocks apart and come three to four clocks after the comparator edge.
// rst_n clears every flop at once, so every switch opens; the reset roles (X on SUM with T at
// VREF, Y full, Z empty) are made on the third clock after its release. The first clock of clear
// opens every switch and drops any accepted or pending event, the next makes the reset roles, and
// they are held while clear stays high.
//
// Overload is set at a clock where the synchronised comparator asks for a make and the hold-off
// has one clock left to run, and it stays set until clear or rst_n. That clock is the only one of
// the hold-off whose request was sampled after the make: on the two clocks before it the
// synchroniser still shows the decision that the make answered. Within full scale the comparator
// edges come at least five clocks apart, so the next request reaches the synchroniser only when
// the hold-off has run out; an input beyond full scale keeps the comparator on through the clock
// after a make, at the latest once the integrator has run a packet ahead.

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       up,
    input  logic       dn,
    output logic [2:0] bs,
    output logic [2:0] br,
    output logic [2:0] tp,
    output logic [2:0] tr,
    output logic       ev_up,
    output logic       ev_dn,
    output logic       overload
);

  localparam int HOLDOFF = 5;

  // reset release
  logic [1:0] release_pipe;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_pipe <= '0;
    else release_pipe <= {release_pipe[0], 1'b1};
  wire running = release_pipe[1];

  // synchronisers
  logic up_meta, up_sync, dn_meta, dn_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {up_meta, up_sync, dn_meta, dn_sync} <= '0;
    else begin
      up_meta <= up;
      up_sync <= up_meta;
      dn_meta <= dn;
      dn_sync <= dn_meta;
    end

  // Roles
  // sum_index names the capacitor on SUM, and the full one is the next in the order X, Y, Z
  // (full_skip low) or the one after that. Every make swaps the capacitor on SUM with the
  // incoming one, which toggles full_skip whichever the sign. Zero is the reset roles.
  logic [1:0] sum_index;
  logic full_skip;

  function automatic logic [1:0] ahead(input logic [1:0] index, input logic [1:0] steps);
    logic [2:0] sum;
    sum = index + steps;
    return sum >= 3 ? 2'(sum - 3) : sum[1:0];
  endfunction

  wire [1:0] full_index = ahead(sum_index, full_skip ? 2'd2 : 2'd1);
  wire [1:0] empty_index = ahead(sum_index, full_skip ? 2'd1 : 2'd2);
  wire [2:0] on_sum = 3'b001 << sum_index;

  // acceptance
  // Both comparators high at once can only come from a fault, so neither is taken.
  logic made, clear_seen, pending, pending_up;
  logic [2:0] holdoff;
  wire request = up_sync ^ dn_sync;
  wire accept = running && made && !clear && !pending && holdoff == 0 && request;
  wire [1:0] incoming_index = pending_up ? empty_index : full_index;
  wire [2:0] incoming = 3'b001 << incoming_index;
  wire [2:0] accept_moving = (3'b001 << (up_sync ? empty_index : full_index)) | on_sum;

  // The hold-off runs through a clear too, so makes stay five clocks apart whatever comes.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pending <= 1'b0;
      pending_up <= 1'b0;
      holdoff <= '0;
    end else begin
      pending <= accept;
      if (accept) begin
        pending_up <= up_sync;
        holdoff <= 3'(HOLDOFF - 1);
      end else if (holdoff != 0) holdoff <= holdoff - 1'b1;
    end

  // switch phases, roles and events
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {bs, br, tp, tr} <= '0;
      sum_index <= '0;
      full_skip <= 1'b0;
      made <= 1'b0;
      clear_seen <= 1'b0;
      ev_up <= 1'b0;
      ev_dn <= 1'b0;
      overload <= 1'b0;
    end else begin
      clear_seen <= clear;
      ev_up <= 1'b0;
      ev_dn <= 1'b0;
      if (running) begin
        if (clear && !clear_seen) begin
          // break of everything, roles back to the reset roles
          {bs, br, tp, tr} <= '0;
          sum_index <= '0;
          full_skip <= 1'b0;
          made <= 1'b0;
          overload <= 1'b0;
        end else if (!made) begin
          // reset roles
          bs <= 3'b001;
          tr <= 3'b101;
          tp <= 3'b010;
          br <= 3'b110;
          made <= 1'b1;
          overload <= 1'b0;
        end else if (clear) begin
          overload <= 1'b0;
        end else begin
          if (pending) begin
            // make
            for (int k = 0; k < 3; k++) begin
              if (incoming[k]) {bs[k], br[k], tp[k], tr[k]} <= {1'b1, 1'b0, pending_up, !pending_up};
              else if (on_sum[k]) {bs[k], br[k], tp[k], tr[k]} <= {1'b0, 1'b1, !pending_up, pending_up};
            end
            sum_index <= incoming_index;
            full_skip <= !full_skip;
            ev_up <= pending_up;
            ev_dn <= !pending_up;
          end else if (accept) begin
            // break of the incoming and outgoing capacitors
            bs <= bs & ~accept_moving;
            br <= br & ~accept_moving;
            tp <= tp & ~accept_moving;
            tr <= tr & ~accept_moving;
          end
          if (request && holdoff == 1) overload <= 1'b1;
        end
      end
    end

endmodule
