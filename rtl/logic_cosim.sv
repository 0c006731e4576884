// Chip logic (sequencer and counter) with its 10 MHz clock, for co-simulation in the conversion bench
`timescale 1ns/1ps

module logic_cosim #(
    parameter int TINT = 1000
) (
    input  logic [0:1]  inputs,   // up, dn
    output logic [0:15] outputs   // bs, br, tp, tr of X, of Y and of Z, ev_up, ev_dn, rst, clamp
);

  logic clk = 1'b0;
  always #50 clk = ~clk;

  // one window from the start of the run
  logic rst_n = 1'b0, start = 1'b0;
  initial begin
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  end

  logic [2:0] bs, br, tp, tr;
  logic signed [15:0] count;
  logic overload, busy, done;

  warbl_logic core (
      .clk,
      .rst_n,
      .start,
      .tint(16'(TINT)),
      .up(inputs[0]),
      .dn(inputs[1]),
      .bs,
      .br,
      .tp,
      .tr,
      .rst_int(outputs[14]),
      .clamp(outputs[15]),
      .count,
      .overload,
      .busy,
      .done
  );

  for (genvar k = 0; k < 3; k++) begin : phases
    assign outputs[4*k:4*k+3] = {bs[k], br[k], tp[k], tr[k]};
  end
  assign outputs[12] = core.ev_up;
  assign outputs[13] = core.ev_dn;

  always @(posedge done) begin
    $display("counter_count = %0d", count);
    $display("counter_overload = %0d", overload);
    $display("counter_window_end_ns = %0.1f", $realtime);
  end

endmodule
