`timescale 1ns / 1ps

// The proof's resets act on level, as in silicon. In a co-simulation that starts with RST_N
// already low, the event-driven registers see no reset edge, so this bench compares both forms
// from that start, every 0.25 ns, across random decisions and asynchronous resets.
module start_in_reset;

  localparam realtime HALF_PERIOD = 31.25;
  localparam int RESETS = 40;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        DECP = 1'b0;
  logic [76:0] gated_outputs, reference_outputs;

  sar_ctrl gated (
      .CLK(CLK), .RST_N(RST_N), .DECP(DECP), .SAMPLE(gated_outputs[76]), .CLKC(gated_outputs[75]),
      .UP(gated_outputs[74:43]), .DN(gated_outputs[42:11]), .DOUT(gated_outputs[10:1]),
      .DRDY(gated_outputs[0]));

  sar_ctrl_reference reference (
      .CLK(CLK), .RST_N(RST_N), .DECP(DECP), .SAMPLE(reference_outputs[76]),
      .CLKC(reference_outputs[75]), .UP(reference_outputs[74:43]), .DN(reference_outputs[42:11]),
      .DOUT(reference_outputs[10:1]), .DRDY(reference_outputs[0]));

  always #HALF_PERIOD CLK = ~CLK;

  // a random decision 8 ns into each low phase, cleared after the rising edge
  int seed = 11;

  always @(negedge CLK) #8 DECP = $random(seed);
  always @(posedge CLK) #0.5 DECP = 1'b0;

  int looks = 0;
  int mismatches = 0;
  int unknown_outputs = 0;

  always #0.25 begin
    looks++;
    if (gated_outputs !== reference_outputs) mismatches++;
    if ($realtime > 2 * HALF_PERIOD && ^gated_outputs === 1'bx) unknown_outputs++;
  end

  initial begin
    #(4 * HALF_PERIOD) RST_N = 1'b1;
    repeat (RESETS) begin
      #(320 * HALF_PERIOD + $urandom(seed) % 700) RST_N = 1'b0;
      #(3 + $urandom(seed) % 200) RST_N = 1'b1;
    end
    $display("looks = %0d", looks);
    $display("mismatches = %0d", mismatches);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
