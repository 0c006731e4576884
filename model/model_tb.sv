// Channel model with the packet sequencer in the loop, for the model and linearity benches
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 100.0;
  localparam real T_RESET = 2000.0;
  localparam real T_CLAMP = 2200.0;

  logic clk = 1'b0, rst = 1'b1, clamp = 1'b1;
  logic [8:0] trim = '0;
  real dr_pct = 0.0;
  logic up, dn;
  logic pre_a, ups_a, dns_a, pre_b, ups_b, dns_b, ev_up, ev_dn;

  always #(PERIOD / 2) clk = ~clk;

  sequencer sequencer (.*);
  channel_model channel (.*);

  // best balancing code on the static input current
  function automatic logic [8:0] balance();
    logic [8:0] best = '0;
    real error, least;
    least = 1.0;
    for (int code = -255; code <= 255; code++) begin
      logic [8:0] word;
      word = {code < 0, 8'(code < 0 ? -code : code)};
      error = channel.input_current(0.0, word);
      if (error < 0) error = -error;
      if (error < least) begin
        least = error;
        best = word;
      end
    end
    return best;
  endfunction

  always @(posedge clk) begin
    if (ev_up) $display("event %0.3f 1", $realtime);
    if (ev_dn) $display("event %0.3f -1", $realtime);
  end

  initial begin
    real length_us;
    if (!$value$plusargs("dr_pct=%f", dr_pct)) $fatal(1, "model bench: +dr_pct is not given");
    if (!$value$plusargs("length_us=%f", length_us)) $fatal(1, "model bench: +length_us is not given");

    // wait for the model's own figures
    #1;
    trim = balance();
    $display("trim_code = %0d", trim[8] ? -int'(trim[7:0]) : int'(trim[7:0]));
    $display("gm = %g", channel.gm);
    $display("charge = %g", channel.charge);

    #(T_RESET - 1.0) rst = 1'b0;
    #(T_CLAMP - T_RESET) clamp = 1'b0;
    #(length_us * 1000.0);
    $display("model bench complete");
    $finish;
  end

endmodule
