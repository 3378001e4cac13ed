// Testbench of the felhr model: one or two RF tones, the eight LO phases, and a
// coherent DFT of both outputs at up to four baseband frequencies.
`timescale 1ps / 1fs

module felhr_rx_tb;

  localparam real PI = 3.14159265358979;

  real  f1, a1, f2, a2;
  real  bin0, bin1, bin2, bin3;
  real  bin_hz [0:3];
  real  lo_hz, settle_ns, window_ns, lo_offset_ps, step_ps;

  real        rf_in, i_out, q_out;
  logic [7:0] lo;

  // receiver enabled and sequenced throughout
  felhr_rx dut (.rf_in(rf_in), .lo(lo), .en(1'b1), .ready(1'b1), .i_out(i_out), .q_out(q_out));

  // stimulus
  initial begin
    if (!$value$plusargs("f1=%f", f1)) f1 = 1.0e9;
    if (!$value$plusargs("a1=%f", a1)) a1 = 1e-3;
    if (!$value$plusargs("f2=%f", f2)) f2 = 0.0;
    if (!$value$plusargs("a2=%f", a2)) a2 = 0.0;
    if (!$value$plusargs("flo=%f", lo_hz)) lo_hz = 0.997e9;
    if (!$value$plusargs("settle=%f", settle_ns)) settle_ns = 60.0;
    if (!$value$plusargs("window=%f", window_ns)) window_ns = 1000.0;
    if (!$value$plusargs("bin0=%f", bin0)) bin0 = 3e6;
    if (!$value$plusargs("bin1=%f", bin1)) bin1 = 0.0;
    if (!$value$plusargs("bin2=%f", bin2)) bin2 = 0.0;
    if (!$value$plusargs("bin3=%f", bin3)) bin3 = 0.0;
    // the bench LO's 50 % points lie half its 30 ps edge after each phase's start
    if (!$value$plusargs("lo_offset=%f", lo_offset_ps)) lo_offset_ps = 15.0;
    bin_hz[0] = bin0;
    bin_hz[1] = bin1;
    bin_hz[2] = bin2;
    bin_hz[3] = bin3;
    step_ps = dut.STEP_PS;
  end

  // RF, updated half a model step ahead of each sample
  initial begin
    rf_in = 0.0;
    #(dut.STEP_PS / 2.0);
    forever begin
      rf_in = a1 * $sin(2.0 * PI * f1 * $realtime * 1e-12) + a2 * $sin(2.0 * PI * f2 * $realtime * 1e-12);
      #(dut.STEP_PS);
    end
  end

  // LO phases, high for half a period from 45k degrees on, edges at absolute times
  for (genvar k = 0; k < 8; k++) begin : lo_phase
    initial begin : edges
      real half, next;
      int n;
      #0;
      half = 0.5e12 / lo_hz;
      lo[k] = (k >= 5);
      next = k * half / 4.0 + lo_offset_ps;
      n = 0;
      forever begin
        #(next - $realtime);
        lo[k] = (n % 2 == 0);
        n++;
        next += half;
      end
    end
  end

  // coherent DFT over the window
  real sum_re [0:1][0:3];
  real sum_im [0:1][0:3];
  real seconds, angle;

  initial begin
    for (int path = 0; path < 2; path++)
      for (int b = 0; b < 4; b++) begin
        sum_re[path][b] = 0.0;
        sum_im[path][b] = 0.0;
      end
    #(settle_ns * 1e3);
    repeat ($rtoi(window_ns * 1e3 / step_ps + 0.5)) begin
      #(step_ps);
      seconds = $realtime * 1e-12;
      for (int b = 0; b < 4; b++) begin
        angle = 2.0 * PI * bin_hz[b] * seconds;
        sum_re[0][b] += i_out * $cos(angle);
        sum_im[0][b] -= i_out * $sin(angle);
        sum_re[1][b] += q_out * $cos(angle);
        sum_im[1][b] -= q_out * $sin(angle);
      end
    end
    for (int b = 0; b < 4; b++)
      if (bin_hz[b] > 0.0)
        $display("bin %0d %.6e i %.9e %.9e q %.9e %.9e", b, bin_hz[b],
                 2.0 * sum_re[0][b] * step_ps / (window_ns * 1e3), 2.0 * sum_im[0][b] * step_ps / (window_ns * 1e3),
                 2.0 * sum_re[1][b] * step_ps / (window_ns * 1e3), 2.0 * sum_im[1][b] * step_ps / (window_ns * 1e3));
    $finish;
  end

endmodule
