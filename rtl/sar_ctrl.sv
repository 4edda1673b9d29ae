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
  localparam int GROUP_A = 6;
  localparam int HALF = 8;

  // driver levels as {UP, DN}
  typedef enum logic [1:0] {
    LEVEL_VCM  = 2'b00,
    LEVEL_VSS  = 2'b01,
    LEVEL_VREF = 2'b10
  } level_t;

  localparam logic [3:0] CYCLE_SAMPLE_END = 4'd5;
  localparam logic [3:0] CYCLE_RETURN = 4'd15;

  // reset release synchroniser
  logic reset_meta, reset_sync_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {reset_sync_n, reset_meta} <= 2'b00;
    else {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

  // sequence
  logic [3:0] cycle;
  logic [9:0] decisions;
  logic       first, branch_equal, converted;
  level_t     level_p [16];
  level_t     level_n [16];
  logic       compare_window;

  function automatic level_t track_level(input int group);
    return group < HALF ? LEVEL_VSS : LEVEL_VREF;
  endfunction

  // one move of the lower side for the group that this bit cycle uses
  task automatic step_lower_side(input int group, input logic raise, inout level_t levels[16]);
    if (branch_equal) levels[group] = raise ? LEVEL_VREF : LEVEL_VSS;
    else if (raise) levels[group] = LEVEL_VCM;
    else levels[group + HALF] = LEVEL_VSS;
  endtask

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
      for (int group = 0; group < 16; group++) begin
        level_p[group] <= track_level(group);
        level_n[group] <= track_level(group);
      end
    end else if (!reset_sync_n) begin
      cycle <= '0;
      converted <= 1'b0;
      compare_window <= 1'b0;
      SAMPLE <= 1'b1;
      DRDY <= 1'b0;
    end else begin
      automatic level_t next_p[16] = level_p;
      automatic level_t next_n[16] = level_n;
      automatic logic decision = DECP;
      automatic logic [3:0] next_cycle = cycle + 4'd1;

      cycle <= next_cycle;
      SAMPLE <= next_cycle < CYCLE_SAMPLE_END;
      compare_window <= next_cycle >= CYCLE_SAMPLE_END && next_cycle < CYCLE_RETURN;
      DRDY <= next_cycle == 4'd0 && converted;

      // decision of comparison cycle-5, registered here
      if (cycle >= 4'd5 && cycle <= 4'd14) decisions[4'd14 - cycle] <= decision;

      case (cycle)
        4'd5: begin
          // the higher side drops its L half
          first <= decision;
          for (int group = HALF; group < 16; group++)
            if (decision) next_p[group] = LEVEL_VSS;
            else next_n[group] = LEVEL_VSS;
        end
        4'd6: begin
          // the lower side moves a whole half to VCM
          branch_equal <= decision == first;
          for (int group = 0; group < 16; group++)
            if ((decision == first) == (group < HALF))
              if (first) next_n[group] = LEVEL_VCM;
              else next_p[group] = LEVEL_VCM;
        end
        4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13: begin
          // groups 32 to 1, then pair A
          if (first) step_lower_side(int'(cycle) - 7, decision == first, next_n);
          else step_lower_side(int'(cycle) - 7, decision == first, next_p);
        end
        4'd14: begin
          for (int group = 0; group < 16; group++) begin
            next_p[group] = LEVEL_VCM;
            next_n[group] = LEVEL_VCM;
          end
          converted <= 1'b1;
        end
        4'd15: DOUT <= decisions;
        default: ;
      endcase

      level_p <= next_p;
      level_n <= next_n;
    end
  end

  // The return to the track levels happens at the falling edge inside cycle 15, so that
  // the whole return through VCM is drawn within the conversion that caused it.
  logic return_to_track;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) return_to_track <= 1'b0;
    else return_to_track <= cycle == CYCLE_RETURN;

  always_comb
    for (int group = 0; group < 16; group++) begin
      {UP[group], DN[group]} = return_to_track || SAMPLE ? track_level(group) : level_p[group];
      {UP[group + 16], DN[group + 16]} = return_to_track || SAMPLE ? track_level(group) : level_n[group];
    end

  // the comparator evaluates while the clock is low
  assign CLKC = compare_window & ~CLK;

endmodule
