`timescale 1ns / 1ps

module logic_reset;

  localparam realtime PERIOD = 62.5;
  localparam int CYCLES_AFTER_RELEASE = 48;
  localparam int OUTPUTS = 77;

  logic        CLK, RST_N, DECP;
  logic        SAMPLE, CLKC, DRDY;
  logic [31:0] UP, DN;
  logic [9:0]  DOUT;

  sar_ctrl dut (
      .CLK(CLK),
      .RST_N(RST_N),
      .DECP(DECP),
      .SAMPLE(SAMPLE),
      .CLKC(CLKC),
      .UP(UP),
      .DN(DN),
      .DOUT(DOUT),
      .DRDY(DRDY)
  );

  // outputs as one vector: SAMPLE, CLKC, UP, DN, DOUT, DRDY
  wire [OUTPUTS-1:0] outputs = {SAMPLE, CLKC, UP, DN, DOUT, DRDY};
  logic [OUTPUTS-1:0] unknown = '0;
  int samples = 0;

  task automatic look;
    samples++;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
  endtask

  // the comparator's latch is unknown until its first decision
  int seed = 7;

  always @(posedge CLKC) DECP <= #8 $random(seed) & 1;

  // clock from 40 ns, outputs looked at 1 ns after each edge and in the middle of each phase
  initial begin
    #40 CLK = 1'b0;
    forever begin
      #(PERIOD / 2) CLK = 1'b1;
      #(PERIOD / 2) CLK = 1'b0;
    end
  end

  always @(CLK)
    if (RST_N === 1'b0 || RST_N === 1'b1) begin
      #1 look;
      #(PERIOD / 4 - 1) look;
    end

  initial begin
    #20 RST_N = 1'b0;
    #1 look;
    #(40 + 3.25 * PERIOD) RST_N = 1'b1;
    #(CYCLES_AFTER_RELEASE * PERIOD);

    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if (unknown[bit_index]) $display("unknown output bit %0d of {SAMPLE, CLKC, UP, DN, DOUT, DRDY}", bit_index);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
