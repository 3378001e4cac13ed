// Power-up sequencer of felhr. en and rst_n together form the reset, which clears every flop at
// once with no clock and is released through a two-flop synchroniser on the gated clock. After
// release the sequencer raises bias_en, path_en and lo_en in turn, each after its count of clk
// cycles, then ready, and in READY the kit's clock gate stops its clock until en or rst_n falls.
`timescale 1ns / 1ps

module felhr_ctrl #(parameter int BIAS_CYCLES = 64, PATH_CYCLES = 32, LO_CYCLES = 8) (input logic clk, en, rst_n, output logic bias_en, path_en, lo_en, ready);

  localparam int LONGEST = (BIAS_CYCLES > PATH_CYCLES) ? ((BIAS_CYCLES > LO_CYCLES) ? BIAS_CYCLES : LO_CYCLES)
                                                       : ((PATH_CYCLES > LO_CYCLES) ? PATH_CYCLES : LO_CYCLES);
  localparam int WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;

  // steps, one-hot with OFF as all zero
  localparam logic [3:0] OFF = 4'b0000;
  localparam logic [3:0] BIAS = 4'b0001;
  localparam logic [3:0] PATH = 4'b0010;
  localparam logic [3:0] LO = 4'b0100;
  localparam logic [3:0] READY = 4'b1000;

  logic             enabled, gate_open, gated_clk;
  logic [1:0]       release_sync;
  logic             released;
  // The attribute keeps Yosys from recoding step as a one-hot FSM of five flops, whose unused
  // codes the consistency check below does not cover.
  (* fsm_encoding = "none" *)
  logic [3:0]       step;
  logic [3:0]       step_next;
  logic [WIDTH-1:0] count, count_next;
  logic             ready_q;
  logic [3:0]       levels, levels_next;
  logic             consistent;

  assign enabled = en & rst_n;

  // reset release
  always_ff @(posedge gated_clk or negedge enabled)
    if (!enabled) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign released = release_sync[1];

  // consistency
  // A step counts only while its code is legal, its output flops show its levels and its count
  // lies in range. Anything else was not reached by the sequence, such as flops that woke at
  // random, and goes to OFF on the next edge.
  function automatic logic [3:0] step_levels(logic [3:0] code);
    case (code)
      BIAS: return 4'b0001;
      PATH: return 4'b0011;
      LO: return 4'b0111;
      READY: return 4'b1111;
      default: return 4'b0000;
    endcase
  endfunction

  assign levels = {ready_q, lo_en, path_en, bias_en};

  always_comb begin
    case (step)
      OFF: consistent = (levels == 4'b0000);
      BIAS: consistent = (levels == step_levels(BIAS)) && (count < BIAS_CYCLES);
      PATH: consistent = (levels == step_levels(PATH)) && (count < PATH_CYCLES);
      LO: consistent = (levels == step_levels(LO)) && (count < LO_CYCLES);
      READY: consistent = (levels == step_levels(READY)) && (count == '0);
      default: consistent = 1'b0;
    endcase
  end

  // next step
  always_comb begin
    step_next = OFF;
    count_next = '0;
    if (consistent)
      case (step)
        OFF: begin
          step_next = BIAS;
          count_next = WIDTH'(BIAS_CYCLES - 1);
        end
        BIAS:
          if (count == '0) begin
            step_next = PATH;
            count_next = WIDTH'(PATH_CYCLES - 1);
          end else begin
            step_next = BIAS;
            count_next = count - 1'b1;
          end
        PATH:
          if (count == '0) begin
            step_next = LO;
            count_next = WIDTH'(LO_CYCLES - 1);
          end else begin
            step_next = PATH;
            count_next = count - 1'b1;
          end
        LO:
          if (count == '0) step_next = READY;
          else begin
            step_next = LO;
            count_next = count - 1'b1;
          end
        READY: step_next = READY;
        default: step_next = OFF;
      endcase
  end

  assign levels_next = step_levels(step_next);

  // sequence flops
  always_ff @(posedge gated_clk or negedge released)
    if (!released) begin
      step <= OFF;
      count <= '0;
      {ready_q, lo_en, path_en, bias_en} <= 4'b0000;
    end else begin
      step <= step_next;
      count <= count_next;
      {ready_q, lo_en, path_en, bias_en} <= levels_next;
    end

  // ready also needs the READY code and the three enables, so flops that wake at random report
  // ready only in a state that the sequence reaches. Each term only rises on the edge into READY
  // and only falls out of it, so the AND cannot glitch.
  assign ready = ready_q & lo_en & path_en & bias_en & (step == READY) & (count == '0);

  // clock gate
  // The latch inside the cell takes gate_open only while clk is low, so en and rst_n, which are
  // asynchronous, can open or close it without a runt pulse on gated_clk.
  assign gate_open = enabled & ~((step == READY) & consistent);

  sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(clk), .GATE(gate_open));

endmodule
