// felhr receive chain as a real-number model. The LNA with its balun and each TIA are
// a gain, one pole and a cubic term; each mixer multiplies the balun output by the sum
// of its switch conductances, so HR3 and HR5 follow from the weights and gate edges.
// The figures come from felhr_rx_params.svh, which the model bench writes at one corner.
`timescale 1ps / 1fs

module felhr_rx (
    input  real        rf_in,
    input  logic [7:0] lo,
    output real        i_out,
    output real        q_out
);

  `include "felhr_rx_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real STEP = STEP_PS * 1e-12;

  // one-pole updates, exact for a step held input
  localparam real FRONTEND_ALPHA = 1.0 - $exp(-2.0 * PI * FRONTEND_POLE_HZ * STEP);
  localparam real TIA_ALPHA_I = 1.0 - $exp(-2.0 * PI * TIA_POLE_I_HZ * STEP);
  localparam real TIA_ALPHA_Q = 1.0 - $exp(-2.0 * PI * TIA_POLE_Q_HZ * STEP);

  // gates
  // Each LO buffer inverts, so gate p follows lo[p + 4]. Its edges land after the
  // buffer's own rise and fall delays, which carry the measured duty and skew.
  logic gate [0:7];
  real  high_since [0:7];
  real  high_time [0:7];

  for (genvar p = 0; p < 8; p++) begin : phase
    initial begin
      gate[p] = 1'b0;
      high_since[p] = 0.0;
      high_time[p] = 0.0;
    end

    always @(negedge lo[(p + 4) % 8]) gate[p] <= #(GATE_RISE_PS[p]) 1'b1;
    always @(posedge lo[(p + 4) % 8]) gate[p] <= #(GATE_FALL_PS[p]) 1'b0;

    always @(posedge gate[p]) high_since[p] = $realtime;
    always @(negedge gate[p]) high_time[p] += $realtime - high_since[p];
  end

  // state
  real frontend = 0.0;
  real rf_diff = 0.0;
  real current_i = 0.0, current_q = 0.0;
  real tia_i = 0.0, tia_q = 0.0;
  real conducting, drive_i, drive_q, linear;

  initial begin
    i_out = 0.0;
    q_out = 0.0;
  end

  always begin
    #(STEP_PS);

    // LNA and balun
    frontend += (rf_in + FRONTEND_CUBIC * rf_in * rf_in * rf_in - frontend) * FRONTEND_ALPHA;
    rf_diff = FRONTEND_GAIN * frontend;

    // mixers: each switch counts for the share of the step that its gate was high
    drive_i = 0.0;
    drive_q = 0.0;
    for (int p = 0; p < 8; p++) begin
      if (gate[p]) begin
        high_time[p] += $realtime - high_since[p];
        high_since[p] = $realtime;
      end
      conducting = high_time[p] / STEP_PS;
      high_time[p] = 0.0;
      drive_i += WEIGHT_I[p] * conducting;
      drive_q += WEIGHT_Q[p] * conducting;
    end
    current_i = rf_diff * drive_i;
    current_q = rf_diff * drive_q;

    // TIAs
    tia_i += (current_i - tia_i) * TIA_ALPHA_I;
    tia_q += (current_q - tia_q) * TIA_ALPHA_Q;
    linear = TIA_GAIN_I * tia_i;
    i_out = linear + TIA_CUBIC_I * linear * linear * linear;
    linear = TIA_GAIN_Q * tia_q;
    q_out = linear + TIA_CUBIC_Q * linear * linear * linear;
  end

endmodule
