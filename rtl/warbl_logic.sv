// Logic of the warbl channel: packet sequencer and window counter

module warbl_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic        [15:0] tint,
    input  logic               up,
    input  logic               dn,
    output logic               pre_a,
    output logic               ups_a,
    output logic               dns_a,
    output logic               pre_b,
    output logic               ups_b,
    output logic               dns_b,
    output logic               rst_int,
    output logic               clamp,
    output logic signed [15:0] count,
    output logic               overflow,
    output logic               busy,
    output logic               done
);

  logic ev_up, ev_dn;

  // A logic reset also resets the sequencer, so both capacitors go to precharge.
  wire sequencer_rst = rst_int || !rst_n;

  sequencer sequencer (
      .clk,
      .rst(sequencer_rst),
      .up,
      .dn,
      .pre_a,
      .ups_a,
      .dns_a,
      .pre_b,
      .ups_b,
      .dns_b,
      .ev_up,
      .ev_dn
  );

  counter counter (
      .clk,
      .rst_n,
      .start,
      .tint,
      .ev_up,
      .ev_dn,
      .rst_int,
      .clamp,
      .count,
      .overflow,
      .busy,
      .done
  );

endmodule
