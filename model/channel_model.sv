// Real-number model of the warbl channel's analog part
//
// The arms carry Icom, and the DAC adds its current to INP (trim[8] low) or INN. The preamplifier
// turns the arm difference into Gm (V_INP - V_INN) less its own offset, and the integrator holds
// that current on Cint while CLAMP is low. Each of the three packet capacitors keeps its charge
// from its plate voltages, so a capacitor put onto SUM gives the charge that its history left on
// it. The window comparator watches the CDS node (OUT less its value when CLAMP fell) against
// +-Vth with its hysteresis and delay. Figures come from plusargs, so a bench can give each
// corner's own.
//
// The packet figures map onto the capacitors as follows. VPRE sits vth above VREF, and Cq = Cint
// is the mean of the up and down packet charges (charge, charge_dn) over vth. SUM sits off VREF
// by a static part that gives each sign its own charge, (charge_dn - charge) / (2 Cq), plus
// sum_gain (up packets, current of the up sign) or sum_gain_dn (down packets) times the
// integrated current, on the side that adds to the packet. An up make then gives Cq (vth - e) and
// a down make Cq (vth + e), where e is SUM's departure from VREF. Voltages below are taken from
// VREF.
`timescale 1ns / 1ps

module channel_model (
    input  logic       clk,
    input  logic       rst,
    input  logic       clamp,
    input  logic [8:0] trim,
    input  real        dr_pct,
    input  logic [2:0] bs,
    input  logic [2:0] br,
    input  logic [2:0] tp,
    input  logic [2:0] tr,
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
  real vth = 0.1;               // threshold and VPRE - VREF, V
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

  // Integrator
  // OUT is SUM plus the voltage on Cint. RST shorts Cint and holds SUM at VREF; while CLAMP is
  // high the input current goes to the dump and SUM keeps only its static part.
  real out = 0.0, held = 0.0, cds = 0.0, sum = 0.0, on_cint = 0.0;
  real current = 0.0, cint = 4.6e-12;

  // Packet capacitors
  // q is the charge on plate T, Cq (VT - VB). It is set whenever both plates are driven and kept
  // while one floats; with B on SUM every change of q is taken from Cint. The charges are worked
  // out again only when a switch or SUM moves.
  real q[3] = '{0.0, 0.0, 0.0};
  real sum_before = 0.0;
  bit switched = 1'b0;
  int shorts = 0, doubles = 0;

  always @(bs, br, tp, tr) switched = 1'b1;

  task automatic update_capacitors(input real cq);
    real q_new, vt, vb;
    int on_sum;
    on_sum = 0;
    for (int k = 0; k < 3; k++) begin
      if ((tp[k] && tr[k]) || (bs[k] && br[k])) begin
        shorts++;
        if (shorts <= 5) $display("channel model: %0t ns: two switches of one plate of capacitor %0d closed", $time, k);
      end
      on_sum += bs[k] === 1'b1;
      if ((tp[k] || tr[k]) && (bs[k] || br[k])) begin
        vt = tp[k] ? vth : 0.0;
        vb = bs[k] ? sum : 0.0;
        q_new = cq * (vt - vb);
        if (bs[k]) on_cint = on_cint - (q_new - q[k]) / cint;
        q[k] = q_new;
      end
    end
    if (on_sum > 1) begin
      doubles++;
      if (doubles <= 5) $display("channel model: %0t ns: %0d capacitors on SUM", $time, on_sum);
    end
  endtask

  // The input side is worked out again only when an input moves, which keeps long windows quick.
  real dr_before = 0.0;
  logic [8:0] trim_before = 'x;
  logic rst_before = 'x, clamp_before = 'x;

  always #(step) begin
    if (dr_pct != dr_before || trim !== trim_before || rst !== rst_before || clamp !== clamp_before) begin
      current = input_current(dr_pct, trim);
      cint = (charge + charge_dn) / (2.0 * vth);
      if (rst) sum = 0.0;
      else sum = (charge_dn - charge) / (2.0 * cint)
                - (clamp ? 0.0 : (current > 0 ? sum_gain : sum_gain_dn) * current);
      dr_before = dr_pct;
      trim_before = trim;
      rst_before = rst;
      clamp_before = clamp;
    end
    if (switched || sum != sum_before) begin
      update_capacitors(cint);
      switched = 1'b0;
      sum_before = sum;
    end

    if (rst) on_cint = 0.0;
    else if (!clamp) on_cint = on_cint + current * step * 1e-9 / cint;
    out = sum + on_cint;
    if (clamp) held = out;
    cds = out - held;
  end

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
