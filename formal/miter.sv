module miter (
    input logic CLK,
    input logic RST_N,
    input logic DECP
);

  logic        sample_reference, clkc_reference, drdy_reference;
  logic [31:0] up_reference, dn_reference;
  logic [9:0]  dout_reference;
  logic        sample_gated, clkc_gated, drdy_gated;
  logic [31:0] up_gated, dn_gated;
  logic [9:0]  dout_gated;

  sar_ctrl_reference reference (
      .CLK(CLK), .RST_N(RST_N), .DECP(DECP), .SAMPLE(sample_reference), .CLKC(clkc_reference),
      .UP(up_reference), .DN(dn_reference), .DOUT(dout_reference), .DRDY(drdy_reference));

  sar_ctrl gated (
      .CLK(CLK), .RST_N(RST_N), .DECP(DECP), .SAMPLE(sample_gated), .CLKC(clkc_gated),
      .UP(up_gated), .DN(dn_gated), .DOUT(dout_gated), .DRDY(drdy_gated));

  // Every input may change at any step of the solver's clock, so each register and latch is
  // modelled as it is drawn. Both copies start in reset, because neither has a defined power-up state.
  (* gclk *) logic global_clock;
  logic initial_step = 1'b1;

  always_ff @(posedge global_clock) initial_step <= 1'b0;

  always_comb begin
    if (initial_step) assume (!RST_N);
    assert ({sample_gated, clkc_gated, up_gated, dn_gated, dout_gated, drdy_gated}
            == {sample_reference, clkc_reference, up_reference, dn_reference, dout_reference,
                drdy_reference});
  end

endmodule
