`timescale 1ns / 1ps

module sar_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        DECP,
    output logic        SAMPLE,
    output logic        CLKC,
    output logic [31:0] UP,
    output logic [31:0] DN,
    output logic [9:0]  DOUT,
    output logic        DRDY
);

  // group index within a side: 0..7 the M half (32 16 8 4 2 1 A B), 8..15 the L half
  localparam int HALF = 8;
  localparam logic [3:0] CYCLE_FIRST_MOVE = 4'd5;
  localparam logic [3:0] CYCLE_LAST_DECISION = 4'd14;
  localparam logic [3:0] CYCLE_RETURN = 4'd15;

  // driver levels as {UP, DN}
  typedef logic [1:0] level_t;
  localparam level_t LEVEL_VCM = 2'b00;
  localparam level_t LEVEL_VSS = 2'b01;
  localparam level_t LEVEL_VREF = 2'b10;

  function automatic level_t track_level(input int group);
    return group < HALF ? LEVEL_VSS : LEVEL_VREF;
  endfunction

  logic reset_meta, reset_sync_n;

  // state
  logic [3:0] cycle, next_cycle;
  logic [9:0] decisions;
  logic       first, branch_equal, raise, converted, compare_window;
  level_t [15:0] level_p, level_n, next_p, next_n;

  assign next_cycle = cycle + 4'd1;

  // comparisons 1 and 2, read in cycles 6 to 14 only
  assign first = decisions[9];
  assign branch_equal = decisions[8] == decisions[9];
  assign raise = DECP == first;

  // driver moves at the edge that ends the current cycle
  always_comb begin
    level_t [15:0] higher, lower;
    int            group;

    next_p = level_p;
    next_n = level_n;
    // higher and lower serve cycles 6 to 13 only, after comparison 1 is registered in first
    higher = first ? level_p : level_n;
    lower = first ? level_n : level_p;
    group = int'(cycle) - 7;

    case (cycle)
      // the higher side drops its L half to VSS
      4'd5:
        for (int index = HALF; index < 16; index++)
          if (DECP) next_p[index] = LEVEL_VSS;
          else next_n[index] = LEVEL_VSS;

      // the lower side's M half to VCM if the bits are equal, else the higher side's L half back to VCM
      4'd6:
        for (int index = 0; index < HALF; index++)
          if (raise) lower[index] = LEVEL_VCM;
          else higher[index + HALF] = LEVEL_VCM;

      // groups 32 to 1, then pair A, on the lower side
      4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13:
        if (branch_equal) lower[group] = raise ? LEVEL_VREF : LEVEL_VSS;
        else if (raise) lower[group] = LEVEL_VCM;
        else lower[group + HALF] = LEVEL_VCM;

      // first step of the return, VSS-bound groups to VSS and VREF-bound groups off VREF to VCM
      4'd14:
        for (int index = 0; index < 16; index++)
          if (index < HALF) begin
            next_p[index] = LEVEL_VSS;
            next_n[index] = LEVEL_VSS;
          end else begin
            if (level_p[index] != LEVEL_VREF) next_p[index] = LEVEL_VCM;
            if (level_n[index] != LEVEL_VREF) next_n[index] = LEVEL_VCM;
          end

      4'd15:
        for (int index = 0; index < 16; index++) begin
          next_p[index] = track_level(index);
          next_n[index] = track_level(index);
        end

      default: ;
    endcase

    if (cycle >= 4'd6 && cycle <= 4'd13) begin
      next_p = first ? higher : lower;
      next_n = first ? lower : higher;
    end
  end

  // Clock enables for the edge that ends the current cycle. The higher side's M half stays at VSS
  // from reset to the next track phase, so it is never clocked. The lower side is n when first is 1.
  logic lower_m_moves, lower_l_moves, higher_l_moves;

  always_comb begin
    lower_m_moves = 1'b0;
    lower_l_moves = 1'b0;
    higher_l_moves = 1'b0;
    case (cycle)
      4'd6:
        if (raise) lower_m_moves = 1'b1;
        else higher_l_moves = 1'b1;
      4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13:
        if (branch_equal || raise) lower_m_moves = 1'b1;
        else lower_l_moves = 1'b1;
      4'd14: begin
        lower_m_moves = 1'b1;
        higher_l_moves = branch_equal;
      end
      4'd15: begin
        lower_l_moves = 1'b1;
        higher_l_moves = 1'b1;
      end
      default: ;
    endcase
  end

  logic enable_p_m, enable_p_l, enable_n_m, enable_n_l;
  logic enable_decisions_high, enable_decisions_low, enable_dout, enable_control;

  // Every gate is open until the reset synchroniser releases. A co-simulation that starts with
  // RST_N already low gives the registers no reset edge, and the unknown synchroniser then opens
  // each gate, so that the first clock edge resets every group, as CLK does without gates.
  logic in_reset;

  assign in_reset = !reset_sync_n;

  // in cycle 5 DECP picks the higher side, whose L half drops to VSS
  assign enable_p_m = in_reset || lower_m_moves && !first;
  assign enable_n_m = in_reset || lower_m_moves && first;
  assign enable_p_l = in_reset
      || (cycle == CYCLE_FIRST_MOVE ? DECP : first ? higher_l_moves : lower_l_moves);
  assign enable_n_l = in_reset
      || (cycle == CYCLE_FIRST_MOVE ? !DECP : first ? lower_l_moves : higher_l_moves);
  assign enable_decisions_high = in_reset || cycle >= CYCLE_FIRST_MOVE && cycle <= 4'd9;
  assign enable_decisions_low = in_reset || cycle >= 4'd10 && cycle <= CYCLE_LAST_DECISION;
  assign enable_dout = in_reset || cycle == CYCLE_RETURN;
  assign enable_control = in_reset || cycle == 4'd0 || cycle == 4'd4 || cycle >= CYCLE_LAST_DECISION;

  logic clock_p_m, clock_p_l, clock_n_m, clock_n_l;
  logic clock_decisions_high, clock_decisions_low, clock_dout, clock_control;

  sar_ctrl_clock_gate gate_p_m (.CLK(CLK), .ENABLE(enable_p_m), .GATED_CLK(clock_p_m));
  sar_ctrl_clock_gate gate_p_l (.CLK(CLK), .ENABLE(enable_p_l), .GATED_CLK(clock_p_l));
  sar_ctrl_clock_gate gate_n_m (.CLK(CLK), .ENABLE(enable_n_m), .GATED_CLK(clock_n_m));
  sar_ctrl_clock_gate gate_n_l (.CLK(CLK), .ENABLE(enable_n_l), .GATED_CLK(clock_n_l));
  sar_ctrl_clock_gate gate_decisions_high (
      .CLK(CLK), .ENABLE(enable_decisions_high), .GATED_CLK(clock_decisions_high));
  sar_ctrl_clock_gate gate_decisions_low (
      .CLK(CLK), .ENABLE(enable_decisions_low), .GATED_CLK(clock_decisions_low));
  sar_ctrl_clock_gate gate_dout (.CLK(CLK), .ENABLE(enable_dout), .GATED_CLK(clock_dout));
  sar_ctrl_clock_gate gate_control (.CLK(CLK), .ENABLE(enable_control), .GATED_CLK(clock_control));

  // reset release synchroniser and sequence flags
  always_ff @(posedge clock_control or negedge RST_N)
    if (!RST_N) begin
      {reset_sync_n, reset_meta} <= 2'b00;
      converted <= 1'b0;
      compare_window <= 1'b0;
      SAMPLE <= 1'b1;
      DRDY <= 1'b0;
    end else begin
      {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};
      if (!reset_sync_n) begin
        converted <= 1'b0;
        compare_window <= 1'b0;
        SAMPLE <= 1'b1;
        DRDY <= 1'b0;
      end else begin
        SAMPLE <= next_cycle < CYCLE_FIRST_MOVE;
        compare_window <= next_cycle >= CYCLE_FIRST_MOVE && next_cycle <= CYCLE_LAST_DECISION;
        DRDY <= next_cycle == 4'd0 && converted;
        if (cycle == CYCLE_LAST_DECISION) converted <= 1'b1;
      end
    end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) cycle <= '0;
    else if (!reset_sync_n) cycle <= '0;
    else cycle <= next_cycle;

  // driver levels, a half a side to each gate
  always_ff @(posedge clock_p_m or negedge RST_N)
    if (!RST_N) level_p[HALF-1:0] <= {HALF{LEVEL_VSS}};
    else level_p[HALF-1:0] <= next_p[HALF-1:0];

  always_ff @(posedge clock_p_l or negedge RST_N)
    if (!RST_N) level_p[15:HALF] <= {HALF{LEVEL_VREF}};
    else level_p[15:HALF] <= next_p[15:HALF];

  always_ff @(posedge clock_n_m or negedge RST_N)
    if (!RST_N) level_n[HALF-1:0] <= {HALF{LEVEL_VSS}};
    else level_n[HALF-1:0] <= next_n[HALF-1:0];

  always_ff @(posedge clock_n_l or negedge RST_N)
    if (!RST_N) level_n[15:HALF] <= {HALF{LEVEL_VREF}};
    else level_n[15:HALF] <= next_n[15:HALF];

  // comparison b is registered at the edge that ends cycle 4 + b
  always_ff @(posedge clock_decisions_high or negedge RST_N)
    if (!RST_N) decisions[9:5] <= '0;
    else
      for (int index = 5; index < 10; index++)
        if (cycle == CYCLE_LAST_DECISION - index) decisions[index] <= DECP;

  always_ff @(posedge clock_decisions_low or negedge RST_N)
    if (!RST_N) decisions[4:0] <= '0;
    else
      for (int index = 0; index < 5; index++)
        if (cycle == CYCLE_LAST_DECISION - index) decisions[index] <= DECP;

  always_ff @(posedge clock_dout or negedge RST_N)
    if (!RST_N) DOUT <= '0;
    else DOUT <= decisions;

  // The second step of the return, VCM to VREF, is taken at the falling edge inside cycle 15,
  // so that it settles before SAMPLE rises and is drawn within the conversion that caused it.
  logic return_to_track;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) return_to_track <= 1'b0;
    else return_to_track <= cycle == CYCLE_RETURN;

  always_comb
    for (int index = 0; index < 16; index++) begin
      {UP[index], DN[index]} = return_to_track ? track_level(index) : level_p[index];
      {UP[index + 16], DN[index + 16]} = return_to_track ? track_level(index) : level_n[index];
    end

  // the comparator evaluates while the clock is low
  assign CLKC = compare_window & ~CLK;

endmodule

// Latch-based clock gate. The enable is caught while the clock is low, so the gated clock has no
// glitch. Synthesis maps it to the platform's integrated gate cell through OPENROAD_CLKGATE.
module sar_ctrl_clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GATED_CLK
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE gate (.CK(CLK), .E(ENABLE), .GCK(GATED_CLK));
`else
  logic enable_latched;

  always_latch if (!CLK) enable_latched = ENABLE;

  assign GATED_CLK = CLK & enable_latched;
`endif

endmodule
