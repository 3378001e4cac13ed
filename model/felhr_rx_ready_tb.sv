// Self-checking testbench of the model behind felhr_ctrl: baseband at zero until ready
`timescale 1ps / 1fs

module felhr_rx_ready_tb;

  localparam real PI = 3.14159265358979;
  localparam real LO_HZ = 100e6;
  localparam real IF_HZ = 5e6;
  localparam real RF_VOLT = 1e-3;
  localparam real LIVE_VOLT = 1e-3;    // baseband peak that counts as live
  localparam real LIVE_WITHIN_PS = 1e6;

  logic clk = 1'b0, en = 1'b0, rst_n = 1'b1;
  logic bias_en, path_en, lo_en, ready;
  real rf_in, i_out, q_out;
  logic [7:0] lo;

  felhr_ctrl ctrl (.clk(clk), .en(en), .rst_n(rst_n), .bias_en(bias_en), .path_en(path_en), .lo_en(lo_en), .ready(ready));

  felhr_rx dut (.rf_in(rf_in), .lo(lo), .en(en), .ready(ready), .i_out(i_out), .q_out(q_out));

  int failures = 0;
  real peak = 0.0;
  real ready_at = -1.0, off_at = 0.0;
  logic live;

  // the first hundred failures are listed, and a thousand end the run
  task automatic fail(string what);
    failures++;
    if (failures <= 100)
      $display("FAIL at %0.3f ns: %s (en %b ready %b, i_out %g q_out %g)", $realtime / 1e3, what, en, ready, i_out, q_out);
    if (failures == 1000) begin
      $display("stopped at %0d failures", failures);
      report();
    end
  endtask

  task automatic report();
    $display("baseband_peak_mv = %.4f", peak * 1e3);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // 40 MHz clock
  always #12500 clk = ~clk;

  // RF tone 5 MHz above the LO
  initial begin
    rf_in = 0.0;
    forever begin
      #10;
      rf_in = RF_VOLT * $sin(2.0 * PI * (LO_HZ + IF_HZ) * $realtime * 1e-12);
    end
  end

  // LO phases 45 degrees apart
  for (genvar k = 0; k < 8; k++) begin : lo_phase
    initial begin
      lo[k] = 1'b0;
      #(k * 1e12 / LO_HZ / 8.0);
      forever begin
        lo[k] = 1'b1;
        #(0.5e12 / LO_HZ);
        lo[k] = 1'b0;
        #(0.5e12 / LO_HZ);
      end
    end
  end

  // baseband checks
  // The model takes en and ready at its next step, so the zero check starts one step later.
  assign live = en && ready;

  always @(posedge live) ready_at = $realtime;
  always @(negedge live) off_at = $realtime;

  initial #100 forever begin
    #1000;
    if (!live) begin
      if ($realtime - off_at > 2.0 * dut.STEP_PS && (i_out != 0.0 || q_out != 0.0)) fail("baseband before ready");
    end else if ($realtime - ready_at > 2.0 * dut.STEP_PS) begin
      if ((i_out < 0.0 ? -i_out : i_out) > peak) peak = (i_out < 0.0 ? -i_out : i_out);
      if ((q_out < 0.0 ? -q_out : q_out) > peak) peak = (q_out < 0.0 ? -q_out : q_out);
    end
  end

  task automatic expect_live();
    int waited;
    waited = 0;
    while (!ready && waited < 200) begin
      @(negedge clk);
      waited++;
    end
    if (!ready) begin
      fail("no ready");
      return;
    end
    peak = 0.0;
    #(LIVE_WITHIN_PS);
    if (peak <= LIVE_VOLT) fail("baseband not live after ready");
  endtask

  // en rises, falls in LO and in READY, and rises again
  initial begin
    #(1e5) en = 1'b1;
    @(posedge lo_en);
    #(2e5) en = 1'b0;
    #(5e5) en = 1'b1;
    expect_live();
    #(5e5) en = 1'b0;
    #(5e5) en = 1'b1;
    expect_live();
    report();
  end

  // a bench that hangs fails
  initial begin
    #(20e6);
    fail("time-out");
    report();
  end

endmodule
