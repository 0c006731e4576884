// Sequencer with its 10 MHz clock, for co-simulation in the channel benches
`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [0:2] inputs,   // up, dn, rst
    output logic [0:7] outputs   // pre_a, ups_a, dns_a, pre_b, ups_b, dns_b, ev_up, ev_dn
);

  logic clk = 1'b0;
  always #50 clk = ~clk;

  sequencer core (
      .clk,
      .up(inputs[0]),
      .dn(inputs[1]),
      .rst(inputs[2]),
      .pre_a(outputs[0]),
      .ups_a(outputs[1]),
      .dns_a(outputs[2]),
      .pre_b(outputs[3]),
      .ups_b(outputs[4]),
      .dns_b(outputs[5]),
      .ev_up(outputs[6]),
      .ev_dn(outputs[7])
  );

endmodule
