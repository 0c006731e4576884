// Channel model with the chip's logic (sequencer and counter) in the loop
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 100.0;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [15:0] tint;
  logic [8:0] trim = '0;
  real dr_pct = 0.0;
  logic up, dn, rst_int, clamp, overload, busy, done;
  logic [2:0] bs, br, tp, tr;
  logic signed [15:0] count;

  always #(PERIOD / 2) clk = ~clk;

  warbl_logic logic_core (.*);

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
    if (logic_core.ev_up) $display("event %0.3f 1", $realtime);
    if (logic_core.ev_dn) $display("event %0.3f -1", $realtime);
  end

  initial begin
    int clocks;
    if (!$value$plusargs("dr_pct=%f", dr_pct)) $fatal(1, "model bench: +dr_pct is not given");
    if (!$value$plusargs("tint=%d", clocks)) $fatal(1, "model bench: +tint is not given");
    if (clocks < 1 || clocks > 65535) $fatal(1, "model bench: +tint must be 1 to 65,535 clocks");
    tint = 16'(clocks);

    // wait for the model's own figures
    #1;
    trim = balance();
    $display("trim_code = %0d", trim[8] ? -int'(trim[7:0]) : int'(trim[7:0]));

    // one window from the counter
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(posedge done);
    $display("window_end_ns = %0.3f", $realtime);
    $display("counter_count = %0d", count);
    $display("counter_overload = %0d", overload);
    $display("model bench complete");
    $finish;
  end

endmodule
