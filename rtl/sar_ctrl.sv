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

  // reset release synchroniser
  logic reset_meta, reset_sync_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {reset_sync_n, reset_meta} <= 2'b00;
    else {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

  // state
  logic [3:0] cycle, next_cycle;
  logic [9:0] decisions;
  logic       first, branch_equal, converted, compare_window;
  level_t [15:0] level_p, level_n, next_p, next_n;

  assign next_cycle = cycle + 4'd1;

  // driver moves at the edge that ends the current cycle
  always_comb begin
    logic          raise;
    level_t [15:0] higher, lower;
    int            group;

    next_p = level_p;
    next_n = level_n;
    // higher and lower serve cycles 6 to 13 only, after comparison 1 is registered in first
    raise = DECP == first;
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

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      cycle <= '0;
      decisions <= '0;
      first <= 1'b0;
      branch_equal <= 1'b0;
      converted <= 1'b0;
      compare_window <= 1'b0;
      SAMPLE <= 1'b1;
      DOUT <= '0;
      DRDY <= 1'b0;
      for (int index = 0; index < 16; index++) begin
        level_p[index] <= track_level(index);
        level_n[index] <= track_level(index);
      end
    end else if (!reset_sync_n) begin
      cycle <= '0;
      converted <= 1'b0;
      compare_window <= 1'b0;
      SAMPLE <= 1'b1;
      DRDY <= 1'b0;
    end else begin
      cycle <= next_cycle;
      SAMPLE <= next_cycle < CYCLE_FIRST_MOVE;
      compare_window <= next_cycle >= CYCLE_FIRST_MOVE && next_cycle <= CYCLE_LAST_DECISION;
      DRDY <= next_cycle == 4'd0 && converted;
      level_p <= next_p;
      level_n <= next_n;

      // comparison b is registered at the edge that ends cycle 4 + b
      if (cycle >= CYCLE_FIRST_MOVE && cycle <= CYCLE_LAST_DECISION)
        decisions[CYCLE_LAST_DECISION - cycle] <= DECP;
      if (cycle == CYCLE_FIRST_MOVE) first <= DECP;
      if (cycle == 4'd6) branch_equal <= DECP == first;
      if (cycle == CYCLE_LAST_DECISION) converted <= 1'b1;
      if (cycle == CYCLE_RETURN) DOUT <= decisions;
    end
  end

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
