// Sequencer with its 10 MHz clock and power-on reset, for co-simulation in the channel benches
`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [0:2]  inputs,   // up, dn, clear
    output logic [0:13] outputs   // bs, br, tp, tr of X, of Y and of Z, ev_up, ev_dn
);

  logic clk = 1'b0;
  always #50 clk = ~clk;

  logic rst_n = 1'b0;
  initial @(negedge clk) rst_n = 1'b1;

  logic [2:0] bs, br, tp, tr;

  sequencer core (
      .clk,
      .rst_n,
      .clear(inputs[2]),
      .up(inputs[0]),
      .dn(inputs[1]),
      .bs,
      .br,
      .tp,
      .tr,
      .ev_up(outputs[12]),
      .ev_dn(outputs[13]),
      .overload()
  );

  for (genvar k = 0; k < 3; k++) begin : phases
    assign outputs[4*k:4*k+3] = {bs[k], br[k], tp[k], tr[k]};
  end

endmodule
