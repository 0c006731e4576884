// Logic of the warbl channel: packet sequencer and window counter

module warbl_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic        [15:0] tint,
    input  logic               up,
    input  logic               dn,
    output logic        [2:0]  bs,
    output logic        [2:0]  br,
    output logic        [2:0]  tp,
    output logic        [2:0]  tr,
    output logic               rst_int,
    output logic               clamp,
    output logic signed [15:0] count,
    output logic               overload,
    output logic               busy,
    output logic               done
);

  logic ev_up, ev_dn, sequencer_overload;

  // The counter's RST clears the sequencer, so the reset roles are held between windows.
  sequencer sequencer (
      .clk,
      .rst_n,
      .clear(rst_int),
      .up,
      .dn,
      .bs,
      .br,
      .tp,
      .tr,
      .ev_up,
      .ev_dn,
      .overload(sequencer_overload)
  );

  counter counter (
      .clk,
      .rst_n,
      .start,
      .tint,
      .ev_up,
      .ev_dn,
      .sequencer_overload,
      .rst_int,
      .clamp,
      .count,
      .overload,
      .busy,
      .done
  );

endmodule
