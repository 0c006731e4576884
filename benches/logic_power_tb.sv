`timescale 1ns / 1ps

// Activity of the gate netlist through one converting window, dumped for the power report
module logic_power_tb;

  // A +0.05 % input at tt gives one packet every 3.5 us, each comparator pulse about as wide as
  // the channel's comparator stays on before its packet.
  localparam int TINT = 1000;
  localparam realtime INTERVAL = 3500.0;
  localparam realtime PULSE = 250.0;

  logic clk_in = 1'b0, rst_n = 1'b0, start = 1'b0, up = 1'b0, dn = 1'b0;
  logic [15:0] tint = 16'(TINT);
  wire [2:0] bs, br, tp, tr;
  wire rst_int, clamp, overload, busy, done;
  wire [15:0] count;
  int pulses = 0;
  realtime opened;

  warbl_logic_clocked dut (.*);

  always #50 clk_in = ~clk_in;

  // host inputs 20 ns after a rising clock edge
  initial begin
    #370 rst_n = 1'b1;
    #300 start = 1'b1;
    #100 start = 1'b0;
    wait (!clamp);
    opened = $realtime;
    $dumpfile("window.vcd");
    $dumpvars(0, dut);
    fork
      forever begin
        #(INTERVAL - PULSE) up = 1'b1;
        pulses++;
        #PULSE up = 1'b0;
      end
      wait (done);
    join_any
    $display("window_ns = %0.1f", $realtime - opened);
    $display("pulses = %0d", pulses);
    $display("count = %0d", $signed(count));
    $display("overload = %0d", overload);
    $display("logic power window complete");
    $finish;
  end

  initial begin
    #200000 $display("logic power window timed out");
    $finish;
  end

endmodule
