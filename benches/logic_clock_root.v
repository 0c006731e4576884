// warbl logic behind its clock root: the kit's clkbuf_8 on the chip's supply drives every clock pin
module warbl_logic_clocked (clk_in, rst_n, start, tint, up, dn, bs, br, tp, tr, rst_int, clamp, count,
                            overload, busy, done);
  input clk_in, rst_n, start, up, dn;
  input [15:0] tint;
  output [2:0] bs, br, tp, tr;
  output rst_int, clamp, overload, busy, done;
  output [15:0] count;
  wire clk;

  sky130_fd_sc_hd__clkbuf_8 clock_root (.A(clk_in), .X(clk));
  warbl_logic logic_core (.clk(clk), .rst_n(rst_n), .start(start), .tint(tint), .up(up), .dn(dn), .bs(bs),
                          .br(br), .tp(tp), .tr(tr), .rst_int(rst_int), .clamp(clamp), .count(count),
                          .overload(overload), .busy(busy), .done(done));
endmodule
