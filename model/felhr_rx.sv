// felhr receive chain as a real-number model. The LNA with its balun is a gain, a
// second-order rolloff and a cubic term, each TIA a gain, one pole and a cubic term. Each
// mixer sums its sections' weights while their gates are above the switch threshold, each
// section seeing the balun output through its own delay, and the balun output rises
// while a section conducts on neither side. HR3 and HR5 follow from those terms.
// Until en and felhr_ctrl's ready are both high every block rests and the baseband is zero.
// The figures come from felhr_rx_params.svh, which the model bench writes at one corner.
`timescale 1ps / 1fs

module felhr_rx (
    input  real        rf_in,
    input  logic [7:0] lo,
    input  logic       en,
    input  logic       ready,
    output real        i_out,
    output real        q_out
);

  `include "felhr_rx_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real STEP = STEP_PS * 1e-12;

  localparam real FRONTEND_W0 = 2.0 * PI * FRONTEND_F0_HZ;

  // one-pole updates, exact for a step held input
  localparam real TIA_ALPHA_I = 1.0 - $exp(-2.0 * PI * TIA_POLE_I_HZ * STEP);
  localparam real TIA_ALPHA_Q = 1.0 - $exp(-2.0 * PI * TIA_POLE_Q_HZ * STEP);
  localparam real SOURCE_ALPHA = 1.0 - $exp(-2.0 * PI * SOURCE_POLE_HZ * STEP);

  // gates
  // Each LO buffer drives its own phase's gates, so gate p follows lo[p]. Its edges land
  // after the buffer's own delays to the switch threshold, which carry the measured duty,
  // skew and the gap or overlap between opposite gates.
  logic gate [0:7];
  real  high_since [0:7];
  real  high_time [0:7];

  for (genvar p = 0; p < 8; p++) begin : phase
    initial begin
      gate[p] = 1'b0;
      high_since[p] = 0.0;
      high_time[p] = 0.0;
    end

    always @(posedge lo[p]) gate[p] <= #(GATE_RISE_PS[p]) 1'b1;
    always @(negedge lo[p]) gate[p] <= #(GATE_FALL_PS[p]) 1'b0;

    always @(posedge gate[p]) high_since[p] = $realtime;
    always @(negedge gate[p]) high_time[p] += $realtime - high_since[p];
  end

  // state
  real frontend = 0.0, frontend_rate = 0.0;
  real rf_diff = 0.0, rf_last = 0.0, rf_slope, rf_mixer;
  real source_rise = 0.0;
  real current_i = 0.0, current_q = 0.0;
  real tia_i = 0.0, tia_q = 0.0;
  real conducting [0:7];
  real on, drive_i, drive_q, linear;

  // sections by their positive gate, each conductance counted once for I and Q
  real section [0:3];
  real full_load, load;

  initial begin
    i_out = 0.0;
    q_out = 0.0;
    full_load = 0.0;
    for (int p = 0; p < 4; p++) begin
      section[p] = ((WEIGHT_I[p] < 0.0) ? -WEIGHT_I[p] : WEIGHT_I[p]) + ((WEIGHT_Q[p] < 0.0) ? -WEIGHT_Q[p] : WEIGHT_Q[p]);
      full_load += section[p];
    end
  end

  always begin
    #(STEP_PS);
    if (en && ready) live_step();
    else begin
      // Nothing moves while off, so wait for live instead of stepping, and take up the gate
      // times afresh from there.
      rest_step();
      wait (en && ready);
      rest_step();
    end
  end

  // receiver off: every block at rest and the baseband at zero until ready
  task automatic rest_step();
    for (int p = 0; p < 8; p++) begin
      if (gate[p]) high_since[p] = $realtime;
      high_time[p] = 0.0;
    end
    frontend = 0.0;
    frontend_rate = 0.0;
    rf_diff = 0.0;
    source_rise = 0.0;
    tia_i = 0.0;
    tia_q = 0.0;
    i_out = 0.0;
    q_out = 0.0;
  endtask

  task automatic live_step();
    // LNA and balun
    // Backward Euler, so that a front end far faster than the step stays stable.
    frontend_rate = (frontend_rate + FRONTEND_W0 * FRONTEND_W0 * STEP * (rf_in + FRONTEND_CUBIC * rf_in * rf_in * rf_in - frontend))
                    / (1.0 + FRONTEND_W0 / FRONTEND_Q * STEP + FRONTEND_W0 * FRONTEND_W0 * STEP * STEP);
    frontend += frontend_rate * STEP;
    rf_last = rf_diff;
    rf_diff = FRONTEND_GAIN * frontend;
    rf_slope = (rf_diff - rf_last) / STEP_PS;

    // switches: each counts for the share of the step that its gate was high
    for (int p = 0; p < 8; p++) begin
      if (gate[p]) begin
        high_time[p] += $realtime - high_since[p];
        high_since[p] = $realtime;
      end
      conducting[p] = high_time[p] / STEP_PS;
      high_time[p] = 0.0;
    end

    // balun load
    // Gate p and gate p + 4 drive the two sides of the same sections. While neither
    // conducts, their current leaves the balun's load, and its output rises by that
    // current through the source impedance, a resistance with a parallel pole.
    load = 0.0;
    for (int p = 0; p < 4; p++) begin
      on = (conducting[p] > conducting[p + 4]) ? conducting[p] : conducting[p + 4];
      load += section[p] * on;
    end
    source_rise += (SOURCE_OHM * (full_load - load) * rf_diff - source_rise) * SOURCE_ALPHA;
    rf_mixer = rf_diff + source_rise;

    // mixers, each section on the balun output shifted by its own delay
    drive_i = 0.0;
    drive_q = 0.0;
    for (int p = 0; p < 8; p++)
      if (conducting[p] > 0.0) begin
        drive_i += WEIGHT_I[p] * conducting[p] * (rf_mixer - DELAY_I_PS[p] * rf_slope);
        drive_q += WEIGHT_Q[p] * conducting[p] * (rf_mixer - DELAY_Q_PS[p] * rf_slope);
      end
    current_i = drive_i;
    current_q = drive_q;

    // TIAs
    tia_i += (current_i - tia_i) * TIA_ALPHA_I;
    tia_q += (current_q - tia_q) * TIA_ALPHA_Q;
    linear = TIA_GAIN_I * tia_i;
    i_out = linear + TIA_CUBIC_I * linear * linear * linear;
    linear = TIA_GAIN_Q * tia_q;
    q_out = linear + TIA_CUBIC_Q * linear * linear * linear;
  endtask

endmodule
