// Self-checking testbench of felhr_ctrl
`timescale 1ns / 1ps

module felhr_ctrl_tb;

  localparam int SEEDS = 16;

`ifdef ROUTED
  // The routed netlist keeps no parameters, so felhr.logic passes the RTL's counts.
  parameter int BIAS_CYCLES = 0, PATH_CYCLES = 0, LO_CYCLES = 0;
`endif

  logic clk = 1'b0, en, rst_n;
  logic bias_en, path_en, lo_en, ready;

  felhr_ctrl dut (.clk(clk), .en(en), .rst_n(rst_n), .bias_en(bias_en), .path_en(path_en), .lo_en(lo_en), .ready(ready));

  int bias_cycles, path_cycles, lo_cycles, sequence_cycles;
  int failures = 0;
  int cases = 0;
  int seeds_run = 0;
  int misses = 0;
  int mid_sequence_starts = 0;
  real released_at, ready_at, wake_fast_us = 0.0, wake_slow_us = 0.0;
  int ready_cycles_fast = 0, ready_cycles_slow = 0;
  string case_name = "reset";
  logic checking = 1'b0;
  logic waking = 1'b0;

  function automatic string step_name(int step);
    case (step)
      0: return "OFF";
      1: return "BIAS";
      2: return "PATH";
      3: return "LO";
      default: return "READY";
    endcase
  endfunction

  // Icarus 13 reads $isunknown of a concatenation as 1, so reduce the bits instead
  function automatic logic unknown(logic [31:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // The first hundred failures are listed, each only where it differs from the one before,
  // and a thousand end the run.
  string last_failure = "";
  int listed = 0;

  task automatic fail(string what);
    failures++;
    if (listed < 100 && {case_name, what} != last_failure) begin
      listed++;
      last_failure = {case_name, what};
      $display("FAIL at %0.3f ns, %s: %s (en %b rst_n %b, outputs %b%b%b%b)", $realtime, case_name, what, en, rst_n,
               bias_en, path_en, lo_en, ready);
    end
    if (failures == 1000) begin
      $display("stopped at %0d failures", failures);
      report();
    end
  endtask

  task automatic report();
    $display("cases = %0d", cases);
    $display("power_up_seeds = %0d", seeds_run);
    $display("power_up_mid_sequence = %0d", mid_sequence_starts);
    if (wake_fast_us > 0.0) $display("wake_us_40mhz = %.4f", wake_fast_us);
    if (wake_slow_us > 0.0) $display("wake_us_16mhz = %.4f", wake_slow_us);
    if (ready_cycles_fast > 0) $display("ready_cycles_40mhz = %0d", ready_cycles_fast);
    if (ready_cycles_slow > 0) $display("ready_cycles_16mhz = %0d", ready_cycles_slow);
    $display("misses = %0d", misses);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // clock
  // The clock toggles on a free grid, and clearing clk_run holds it at its present level.
  real period = 25.0;
  logic clk_run = 1'b1;

  always begin
    #(period / 2.0);
    if (clk_run) clk = ~clk;
  end

  task automatic stop_clock(logic level);
    if (level) @(posedge clk);
    else @(negedge clk);
    #1 clk_run = 1'b0;
  endtask

  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  // output checks
  // Sampled 0.1 ns after each whole nanosecond, where no clock edge or stimulus falls.
  initial #0.1 forever begin
    #1;
    if (!checking) ;
    else if (unknown({bias_en, path_en, lo_en, ready})) fail("unknown output");
    else begin
      if (ready && !(bias_en && path_en && lo_en)) fail("ready with an enable low");
      if (!waking && ((lo_en && !path_en) || (path_en && !bias_en))) fail("enables out of order");
      if ((!en || !rst_n) && {bias_en, path_en, lo_en, ready} != 4'b0000) fail("output high in power-down");
    end
  end

  // power-down needs no clock
  always @(negedge en or negedge rst_n) begin
    #0.01;
    if (checking && {bias_en, path_en, lo_en, ready} != 4'b0000) fail("outputs not off at once");
  end

  // gated clock
  always @(posedge dut.gated_clk) if (checking) begin
    if (!en || !rst_n) fail("clock reaches the flops in power-down");
    if (ready) fail("clock reaches the flops in READY");
  end

  // sequence
  // Rises are counted in falling clk edges, so each step lasts exactly its count of cycles,
  // and ready counts only when the three enables rose in turn after the last power-down.
  int falling = 0;
  int bias_rise = -1, path_rise = -1, lo_rise = -1;

  // rising edges of clk, by which the time from en to ready is counted
  int rising = 0, released_rising, ready_rising;

  always @(negedge clk) falling++;

  always @(posedge clk) rising++;

  task automatic forget_rises();
    bias_rise = -1;
    path_rise = -1;
    lo_rise = -1;
  endtask

  always @(negedge en or negedge rst_n) forget_rises();

  always @(posedge bias_en) if (checking) bias_rise = falling;

  always @(posedge path_en)
    if (!checking) ;
    else if (bias_rise < 0 || falling - bias_rise != bias_cycles) fail("path_en without a whole BIAS step");
    else path_rise = falling;

  always @(posedge lo_en)
    if (!checking) ;
    else if (path_rise < 0 || falling - path_rise != path_cycles) fail("lo_en without a whole PATH step");
    else lo_rise = falling;

  always @(posedge ready) begin
    ready_at = $realtime;
    ready_rising = rising;
  end

  always @(posedge ready)
    if (!checking) ;
    else if (lo_rise < 0 || falling - lo_rise != lo_cycles) fail("ready without a whole sequence");

  // ready within the synchroniser's two cycles, one to leave OFF and the three steps
  task automatic expect_ready();
    int waited;
    waited = 0;
    while (!ready && waited < sequence_cycles + 4) begin
      @(negedge clk);
      waited++;
    end
    if (!ready) fail("no ready after a whole sequence");
  endtask

  task automatic expect_off();
    if ({bias_en, path_en, lo_en, ready} != 4'b0000) fail("outputs not off");
  endtask

  real case_start = 0.0;

  task automatic start(string name);
    case_name = name;
    case_start = $realtime;
    cases++;
  endtask

  // wait until a step has run for a few cycles, then 7 ns past the next falling edge
  task automatic into_step(int step);
    case (step)
      0: cycles(1);
      1: begin
        @(posedge bias_en);
        cycles(bias_cycles / 2);
      end
      2: begin
        @(posedge path_en);
        cycles(path_cycles / 2);
      end
      3: begin
        @(posedge lo_en);
        cycles(lo_cycles / 2);
      end
      default: begin
        if (!ready) @(posedge ready);
        cycles(5);
      end
    endcase
    #7;
  endtask

  // a fresh sequence up to step, or READY left as it is
  task automatic from_ready_into(int step);
    if (!ready) expect_ready();
    if (step < 4) begin
      en = 1'b0;
      cycles(2);
      en = 1'b1;
    end
    into_step(step);
  endtask

  // unused step codes
  // The RTL's step takes the code at once. The routed netlist's flops can't be set from here, so
  // their outputs are forced across one edge of the gated clock and released after it, when the
  // nets show what the flops took on that edge. Yosys merges step[3] with ready_q, whose next
  // values are always equal, so bit 3 of the routed netlist is forced on ready_q.
  function automatic logic [3:0] step_flops();
`ifdef ROUTED
    return {dut.ready_q, dut.\step[2] , dut.\step[1] , dut.\step[0] };
`else
    return dut.step;
`endif
  endfunction

  task automatic unused_step_from(int step, logic [3:0] code);
    from_ready_into(step);
`ifdef ROUTED
    // Icarus evaluates a forced expression only once and warns of it, so constants are forced
    if (code[0]) force dut.\step[0] = 1'b1;
    else force dut.\step[0] = 1'b0;
    if (code[1]) force dut.\step[1] = 1'b1;
    else force dut.\step[1] = 1'b0;
    if (code[2]) force dut.\step[2] = 1'b1;
    else force dut.\step[2] = 1'b0;
    if (code[3]) force dut.ready_q = 1'b1;
    else force dut.ready_q = 1'b0;
`else
    dut.step = code;
`endif
    #0.01 if (ready) fail("ready with an unused step code");
    @(posedge clk);
    #1;
`ifdef ROUTED
    release dut.\step[0] ;
    release dut.\step[1] ;
    release dut.\step[2] ;
    release dut.ready_q;
`endif
    #0.01 if (step_flops() !== 4'b0000) fail($sformatf("step %b one edge after the unused code, not OFF", step_flops()));
    expect_off();
    expect_ready();
  endtask

`ifndef ROUTED
  // flops started at random with en and rst_n high
  // The synchroniser is drawn last and set high first, so that a draw that leaves it low clears
  // the rest at once, as its level does in silicon. Until the first edge of the gated clock
  // the enables keep the order they woke in, so their order is checked from that edge on.
  always @(posedge dut.gated_clk) waking <= 1'b0;

  task automatic power_up(int seed);
    int state;
    logic [31:0] draw;
    string seen;
    stop_clock(1'b0);
    en = 1'b1;
    rst_n = 1'b1;
    #5;
    forget_rises();
    state = seed;
    draw = $random(state);
    draw = $random(state);
    waking = 1'b1;
    dut.release_sync = 2'b11;
    dut.step = draw[31:28];
    {dut.ready_q, dut.lo_en, dut.path_en, dut.bias_en} = draw[27:24];
    dut.count = draw[23:16];
    #0.01;
    if (!draw[9]) seen = "cleared by the synchroniser at once";
    else if (!dut.consistent) seen = "inconsistent, OFF on the first edge";
    else if (dut.step == 4'b0000) seen = "OFF";
    else begin
      seen = "a step that the sequence reaches, continuing from it";
      mid_sequence_starts++;
    end
    dut.release_sync = draw[9:8];
    #0.01;
    if (!dut.released) waking = 1'b0;
    $display("power-up seed %0d at %0.0f MHz: synchroniser %b step %b levels %b count %0d, %s", seed, 1e3 / period,
             draw[9:8], draw[31:28], draw[27:24], draw[23:16] % (1 << $bits(dut.count)), seen);
    if (ready) fail("ready at power-up");
    #5 clk_run = 1'b1;
    expect_ready();
  endtask

  // forced READY, a listed miss
  // Flops forced into the consistent READY state with en and rst_n high report ready with no
  // count behind it, and no synchronous logic can tell that state from a counted READY. So the
  // case prints a MISS line and counts no failure; the port rule that rst_n is low while vdd
  // ramps excludes it. If ready no longer follows, the case fails, so that the list is kept true.
  task automatic forced_ready();
    real forced_at;
    string reason = "the port rule that rst_n is low while vdd ramps excludes it (design review, finding 38)";
    en = 1'b0;
    cycles(2);
    stop_clock(1'b0);
    en = 1'b1;
    #5 checking = 1'b0;
    forced_at = $realtime;
    dut.release_sync = 2'b11;
    dut.step = 4'b1000;
    {dut.ready_q, dut.lo_en, dut.path_en, dut.bias_en} = 4'b1111;
    dut.count = '0;
    #5 clk_run = 1'b1;
    cycles(20);
    if (ready && ready_at >= forced_at) begin
      misses++;
      $display("MISS %s: ready %0.3f ns after the flops were forced and still high 20 cycles later; %s", case_name,
               ready_at - forced_at, reason);
    end else fail("no ready from flops forced into READY, so the case is no longer a miss");
    en = 1'b0;
    #0.01 checking = 1'b1;
    expect_off();
    cycles(2);
    en = 1'b1;
    expect_ready();
  endtask
`endif

  // cases
  initial begin
`ifdef ROUTED
    bias_cycles = BIAS_CYCLES;
    path_cycles = PATH_CYCLES;
    lo_cycles = LO_CYCLES;
    if (bias_cycles < 1 || path_cycles < 1 || lo_cycles < 1) fail("no counts given for the routed netlist");
`else
    bias_cycles = dut.BIAS_CYCLES;
    path_cycles = dut.PATH_CYCLES;
    lo_cycles = dut.LO_CYCLES;
`endif
    sequence_cycles = 3 + bias_cycles + path_cycles + lo_cycles;

    // reset from unknown inputs and flops, then by each input alone with no clock
    start("reset from power-up");
    #5;
    en = 1'b0;
    rst_n = 1'b0;
    #0.01 checking = 1'b1;
    expect_off();
    cycles(4);
    expect_off();

    // The routed netlist's flops can't be set from here, and they start unknown in the case above.
`ifndef ROUTED
    for (int input_index = 0; input_index < 2; input_index++) begin
      start(input_index == 0 ? "reset by rst_n from unknown flops" : "reset by en from unknown flops");
      stop_clock(1'b0);
      en = 1'b1;
      rst_n = 1'b1;
      #5;
      checking = 1'b0;
      dut.release_sync = 2'bxx;
      dut.step = 'x;
      dut.count = 'x;
      {dut.ready_q, dut.lo_en, dut.path_en, dut.bias_en} = 'x;
      #5;
      if (input_index == 0) rst_n = 1'b0;
      else en = 1'b0;
      #0.01 checking = 1'b1;
      expect_off();
      if (unknown({bias_en, path_en, lo_en, ready})) fail("unknown output after reset");
      if (unknown({dut.release_sync, dut.step, dut.count, dut.ready_q}))
        fail($sformatf("flops unknown after reset: %b %b %b %b", dut.release_sync, dut.step, dut.count, dut.ready_q));
      en = 1'b0;
      rst_n = 1'b1;
      clk_run = 1'b1;
      cycles(4);
      expect_off();
    end
`endif

    for (int speed = 0; speed < 2; speed++) begin
      period = (speed == 0) ? 25.0 : 62.5;

      // whole sequence, then READY with clk running
      start($sformatf("sequence at %0.0f MHz", 1e3 / period));
      en = 1'b0;
      rst_n = 1'b1;
      cycles(3);
      #3 en = 1'b1;
      released_at = $realtime;
      released_rising = rising;
      expect_ready();
      if (ready && ready_at > released_at) begin
        if (speed == 0) begin
          wake_fast_us = (ready_at - released_at) / 1e3;
          ready_cycles_fast = ready_rising - released_rising;
        end else begin
          wake_slow_us = (ready_at - released_at) / 1e3;
          ready_cycles_slow = ready_rising - released_rising;
        end
      end
      cycles(20);
      if (!ready) fail("ready lost with clk running");

      // en, then rst_n, low for three cycles in each step
      for (int step = 0; step < 5; step++) begin
        start($sformatf("en low in %s at %0.0f MHz", step_name(step), 1e3 / period));
        power_down_and_sequence_from(step, 0);
        start($sformatf("rst_n low in %s at %0.0f MHz", step_name(step), 1e3 / period));
        power_down_and_sequence_from(step, 1);
      end

      // glitches shorter than a clock on en and rst_n, in BIAS and in READY
      for (int step = 1; step < 5; step += 3) begin
        start($sformatf("en glitch in %s at %0.0f MHz", step_name(step), 1e3 / period));
        en = 1'b0;
        cycles(2);
        en = 1'b1;
        into_step(step);
        en = 1'b0;
        #0.01 expect_off();
        #4 en = 1'b1;
        #0.01 expect_off();
        expect_ready();
        start($sformatf("rst_n glitch in %s at %0.0f MHz", step_name(step), 1e3 / period));
        en = 1'b0;
        cycles(2);
        en = 1'b1;
        into_step(step);
        rst_n = 1'b0;
        #0.01 expect_off();
        #4 rst_n = 1'b1;
        #0.01 expect_off();
        expect_ready();
      end

      // clk stopped in READY, low and then high
      for (int level = 0; level < 2; level++) begin
        start($sformatf("clk stopped %s in READY at %0.0f MHz", level ? "high" : "low", 1e3 / period));
        if (!ready) fail("not in READY");
        stop_clock(level[0]);
        #10000;
        if (!ready) fail("ready lost with clk stopped");
        clk_run = 1'b1;
        cycles(10);
        if (!ready) fail("ready lost when clk resumed");
      end

      // en falling and rst_n pulsed in READY with clk stopped, clk resumed later
      for (int level = 0; level < 2; level++) begin
        start($sformatf("en falling with clk stopped %s at %0.0f MHz", level ? "high" : "low", 1e3 / period));
        stop_clock(level[0]);
        #100 en = 1'b0;
        #1000 expect_off();
        en = 1'b1;
        #2000 expect_off();
        clk_run = 1'b1;
        expect_ready();

        start($sformatf("rst_n pulse with clk stopped %s at %0.0f MHz", level ? "high" : "low", 1e3 / period));
        stop_clock(level[0]);
        #100 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        expect_off();
        #2000 expect_off();
        clk_run = 1'b1;
        expect_ready();
      end
    end

    // each unused step code, forced for one edge at 40 MHz in one of the four steps
    period = 25.0;
    for (int code = 0; code < 16; code++)
      if (!$onehot0(code[3:0])) begin
        start($sformatf("unused step code %b in %s", code[3:0], step_name(1 + code % 4)));
        unused_step_from(1 + code % 4, code[3:0]);
      end

`ifndef ROUTED
    // power-up at random, alternating 40 and 16 MHz
    for (int seed = 1; seed <= SEEDS; seed++) begin
      period = (seed % 2) ? 25.0 : 62.5;
      start($sformatf("power-up seed %0d", seed));
      power_up(seed);
      seeds_run++;
    end

    start("forced READY with no count");
    forced_ready();
`endif

    report();
  end

  task automatic power_down_and_sequence_from(int step, int by_reset);
    from_ready_into(step);
    if (by_reset) rst_n = 1'b0;
    else en = 1'b0;
    #0.01 expect_off();
    cycles(3);
    expect_off();
    #5;
    rst_n = 1'b1;
    en = 1'b1;
    expect_ready();
  endtask

  // a case that hangs fails and ends the run
  always begin
    #1000;
    if ($realtime - case_start > 100_000) begin
      fail("case still running after 100 us");
      report();
    end
  end

endmodule
