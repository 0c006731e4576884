// Real-number model of the warbl channel's analog part
//
// The arms carry Icom, and the DAC adds its current to INP (trim[8] low) or INN. The preamplifier
// turns the arm difference into Gm (V_INP - V_INN) less its own offset, and the integrator's OUT
// ramps by that current over Cint while CLAMP is low. Every capacitor that the sequencer puts onto
// SUM takes one packet, Q0 plus Cq times the SUM error, with its phase's sign; up and down
// packets have figures of their own, because the drawn capacitors do not deliver the same
// charge in both orientations. The window
// comparator watches the CDS node (OUT less its value when CLAMP fell) against +-Vth with its
// hysteresis and delay. Figures come from plusargs, so a bench can give each corner's own.
`timescale 1ns / 1ps

module channel_model (
    input  logic       clk,
    input  logic       rst,
    input  logic       clamp,
    input  logic [8:0] trim,
    input  real        dr_pct,
    input  logic       pre_a,
    input  logic       ups_a,
    input  logic       dns_a,
    input  logic       pre_b,
    input  logic       ups_b,
    input  logic       dns_b,
    output logic       up,
    output logic       dn
);

  // figures, typical unless given
  real gm = 0.5e-3;             // preamplifier Gm, S
  real offset = 0.0;            // preamplifier output current at zero input, A
  real icom = 102e-6;           // arm current, A
  real r_sensor = 5000.0;       // sensor arm at dR/R = 0, ohm
  real r_dummy = 5000.0;        // dummy arm, ohm
  real dac_lsb = 0.028 / 255;   // DAC step as a fraction of Icom
  real charge = 460e-15;        // up packet charge at zero input, C
  real charge_dn = 460e-15;     // down packet charge at zero input, C
  real vth = 0.1;               // threshold, V
  real sum_gain = 0.0;          // SUM error over the integrated current, up packets, V/A
  real sum_gain_dn = 0.0;       // the same for down packets, V/A
  real delay = 26.0;            // comparator delay, ns
  real hysteresis = 2.5e-3;     // comparator hysteresis, V
  real step = 1.0;              // time step, ns

  initial begin
    void'($value$plusargs("gm=%f", gm));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("icom=%f", icom));
    void'($value$plusargs("r_sensor=%f", r_sensor));
    void'($value$plusargs("r_dummy=%f", r_dummy));
    void'($value$plusargs("dac_lsb=%f", dac_lsb));
    void'($value$plusargs("charge=%f", charge));
    void'($value$plusargs("charge_dn=%f", charge_dn));
    void'($value$plusargs("vth=%f", vth));
    void'($value$plusargs("sum_gain=%f", sum_gain));
    void'($value$plusargs("sum_gain_dn=%f", sum_gain_dn));
    void'($value$plusargs("delay=%f", delay));
    void'($value$plusargs("hysteresis=%f", hysteresis));
    void'($value$plusargs("step=%f", step));
  end

  // preamplifier and DAC
  function automatic real input_current(input real dr, input logic [8:0] code);
    real dac, v_inp, v_inn;
    dac = icom * dac_lsb * code[7:0];
    v_inp = (icom + (code[8] ? 0.0 : dac)) * r_sensor * (1.0 + dr / 100.0);
    v_inn = (icom + (code[8] ? dac : 0.0)) * r_dummy;
    return gm * (v_inp - v_inn) - offset;
  endfunction

  // integrator, OUT taken from VREF
  // Cint equals Cq, and a packet moves OUT by Vth, so Cint is the packet charge over Vth.
  real out = 0.0, held = 0.0, cds = 0.0;
  real current = 0.0, cint = 4.6e-12;

  always #(step) begin
    current = input_current(dr_pct, trim);
    cint = charge / vth;
    if (rst) out = 0.0;
    else if (!clamp) out = out + current * step * 1e-9 / cint;
    if (clamp) held = out;
    cds = out - held;
  end

  // packets
  // A packet also carries Cq (SUM - VREF), and SUM sits sum_gain * |current| off VREF on the
  // side that adds to the packet, whichever way the current flows.
  function automatic real packet(input real q0, input real gain);
    return (q0 + cint * gain * (current < 0 ? -current : current)) / cint;
  endfunction

  always @(posedge ups_a or posedge ups_b) if (!rst) out = out - packet(charge, sum_gain);
  always @(posedge dns_a or posedge dns_b) if (!rst) out = out + packet(charge_dn, sum_gain_dn);

  // window comparator
  logic above = 1'b0, below = 1'b0;
  always @(cds) begin
    if (cds > vth + (above ? -hysteresis : hysteresis) / 2) above = 1'b1;
    else above = 1'b0;
    if (cds < -vth - (below ? -hysteresis : hysteresis) / 2) below = 1'b1;
    else below = 1'b0;
  end

  initial {up, dn} = 2'b00;
  always @(above) up <= #(delay) above;
  always @(below) dn <= #(delay) below;

endmodule
