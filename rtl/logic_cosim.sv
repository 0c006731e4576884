// Chip logic (sequencer and counter) with its 10 MHz clock, for co-simulation in the conversion bench
`timescale 1ns/1ps

module logic_cosim #(
    parameter int TINT = 1000
) (
    input  logic [0:1] inputs,   // up, dn
    output logic [0:9] outputs   // pre_a, ups_a, dns_a, pre_b, ups_b, dns_b, ev_up, ev_dn, rst, clamp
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

  logic signed [15:0] count;
  logic overflow, busy, done;

  warbl_logic core (
      .clk,
      .rst_n,
      .start,
      .tint(16'(TINT)),
      .up(inputs[0]),
      .dn(inputs[1]),
      .pre_a(outputs[0]),
      .ups_a(outputs[1]),
      .dns_a(outputs[2]),
      .pre_b(outputs[3]),
      .ups_b(outputs[4]),
      .dns_b(outputs[5]),
      .rst_int(outputs[8]),
      .clamp(outputs[9]),
      .count,
      .overflow,
      .busy,
      .done
  );

  assign outputs[6] = core.ev_up;
  assign outputs[7] = core.ev_dn;

  always @(posedge done) begin
    $display("counter_count = %0d", count);
    $display("counter_overflow = %0d", overflow);
    $display("counter_window_end_ns = %0.1f", $realtime);
  end

endmodule
