`timescale 1ns / 1ps

module logic_bench;

  localparam real VREF = 1.0;
  localparam real VCM = 0.5;
  localparam realtime PERIOD_FAST = 62.5;
  localparam realtime PERIOD_LOW = 625.0;
  localparam realtime DECISION_FAST = 8.0;
  localparam realtime DECISION_LOW = 150.0;
  localparam realtime SETTLE = 0.001;
  localparam realtime WATCHDOG = 40e6;
  localparam int SIDE = 16;
  localparam int HALF = 8;
  localparam int REPORTED = 20;
  localparam int ACTIVITY_CONVERSIONS = 128;

  // driver levels as {UP, DN}
  localparam logic [1:0] LEVEL_VCM = 2'b00;
  localparam logic [1:0] LEVEL_VSS = 2'b01;
  localparam logic [1:0] LEVEL_VREF = 2'b10;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        DECP = 1'b0;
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

  // clock, FAST and the sequence count
  // A new rate takes effect at the edge that starts cycle 0, so a conversion never mixes rates.
  realtime period = PERIOD_FAST;
  realtime next_period = PERIOD_FAST;
  bit      fast = 1'b1;
  bit      next_fast = 1'b1;
  int      cycle = -1;
  int      edges_since_release = 0;
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;
  realtime last_reset = -1.0;

  // check bookkeeping
  int checks = 0;
  int failures = 0;
  int conversions = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= REPORTED) $display("fail at %0.3f ns, cycle %0d: %s", $realtime, cycle, what);
    end
  endtask

  function automatic logic [1:0] level(input logic [31:0] up, input logic [31:0] dn, input int group);
    return {up[group], dn[group]};
  endfunction

  function automatic logic [1:0] track_level(input int group);
    return group % SIDE < HALF ? LEVEL_VSS : LEVEL_VREF;
  endfunction

  function automatic string group_name(input int group);
    return $sformatf("%s side group %0d", group < SIDE ? "P" : "N", group % SIDE);
  endfunction

  initial begin
    #(period / 2);
    forever begin
      if (cycle == 15 || cycle < 0) begin
        period = next_period;
        fast = next_fast;
      end
      CLK = 1'b1;
      #(period / 2);
      CLK = 1'b0;
      #(period / 2);
    end
  end

  always @(posedge CLK) begin
    last_rise = $realtime;
    if (cycle >= 0) cycle = (cycle + 1) % 16;
    edges_since_release++;
  end

  always @(negedge CLK) last_fall = $realtime;

  always @(posedge RST_N) edges_since_release = 0;

  // ideal array: 32 16 8 4 2 1 and the two C/2 pairs in each half
  real capacitance[SIDE] = '{32.0, 16.0, 8.0, 4.0, 2.0, 1.0, 0.5, 0.5,
                              32.0, 16.0, 8.0, 4.0, 2.0, 1.0, 0.5, 0.5};
  real total = 128.0;

  function automatic real bottom_volts(input logic [1:0] value);
    case (value)
      LEVEL_VSS: return 0.0;
      LEVEL_VREF: return VREF;
      default: return VCM;
    endcase
  endfunction

  function automatic real bottom_charge(input int side);
    real sum = 0.0;
    for (int index = 0; index < SIDE; index++)
      sum += capacitance[index] * bottom_volts(level(UP, DN, side * SIDE + index));
    return sum;
  endfunction

  // input and top plates
  real input_difference = 0.0;
  int  input_code = 512;
  real charge_p, charge_n;
  bit  floating = 1'b0;
  int  expected_code;
  bit  expected_valid = 1'b0;
  bit  expected_fast;
  bit  seen_fast[1024];
  bit  seen_low[1024];
  int  rate_changes = 0;
  bit  previous_fast = 1'b1;

  function automatic real top_volts(input int side);
    if (!floating) return side == 0 ? VCM + input_difference / 2 : VCM - input_difference / 2;
    return ((side == 0 ? charge_p : charge_n) + bottom_charge(side)) / total;
  endfunction

  always @(negedge SAMPLE)
    if (RST_N === 1'b1) begin
      if (cycle < 0) begin
        check(edges_since_release >= 5 && edges_since_release <= 8,
              $sformatf("first conversion after reset starts %0d edges after release", edges_since_release));
        cycle = 5;
      end
      charge_p = total * (VCM + input_difference / 2) - bottom_charge(0);
      charge_n = total * (VCM - input_difference / 2) - bottom_charge(1);
      floating = 1'b1;
      expected_code = input_code;
      expected_valid = 1'b1;
      expected_fast = fast;
      if (fast != previous_fast) rate_changes++;
      previous_fast = fast;
    end

  always @(posedge SAMPLE) floating = 1'b0;

  // ideal comparator, with the narrow tail's longer decision in the low-power range
  always @(posedge CLKC) begin : comparator
    real difference;
    check(floating, "comparison while the top plates track");
    difference = top_volts(0) - top_volts(1);
    DECP <= #(fast ? DECISION_FAST : DECISION_LOW) difference > 0.0;
  end

  // state a picosecond after each rising edge
  logic [9:0]  last_dout = '0;
  logic [31:0] before_up, before_dn;

  task automatic check_track(input string when);
    for (int group = 0; group < 2 * SIDE; group++)
      check(level(UP, DN, group) === track_level(group), {group_name(group), " off its track level ", when});
  endtask

  task automatic check_idle(input string when);
    check(SAMPLE === 1'b1, {"SAMPLE low ", when});
    check(CLKC === 1'b0, {"CLKC high ", when});
    check(DRDY === 1'b0, {"DRDY high ", when});
    check(DOUT === last_dout, {"DOUT moved ", when});
    check_track(when);
  endtask

  always @(posedge CLK) begin : after_rise
    #(SETTLE);
    if (RST_N !== 1'b1) check_idle("in reset");
    else if (cycle < 0) check_idle("before the first conversion");
    else begin
      check(SAMPLE === (cycle < 5), "SAMPLE against the cycle count");
      check(CLKC === 1'b0, "CLKC high while CLK is high");
      if (cycle == 0 && expected_valid) begin
        check(DRDY === 1'b1, "no DRDY in cycle 0 after a conversion");
        check(DOUT === expected_code[9:0], $sformatf("DOUT %0d, expected %0d", DOUT, expected_code));
        if (DOUT === expected_code[9:0]) begin
          if (expected_fast) seen_fast[expected_code] = 1'b1;
          else seen_low[expected_code] = 1'b1;
        end
        expected_valid = 1'b0;
        conversions++;
      end else begin
        check(DRDY === 1'b0, "DRDY high outside cycle 0 of a new result");
        check(DOUT === last_dout, "DOUT moved outside cycle 0");
      end
      last_dout = DOUT;

      // first step of the return, at the edge that starts cycle 15
      if (cycle == 15)
        for (int group = 0; group < 2 * SIDE; group++)
          if (track_level(group) == LEVEL_VSS)
            check(level(UP, DN, group) === LEVEL_VSS, {group_name(group), " not at VSS after the first return step"});
          else if (level(before_up, before_dn, group) === LEVEL_VREF)
            check(level(UP, DN, group) === LEVEL_VREF, {group_name(group), " left VREF in the return"});
          else
            check(level(UP, DN, group) === LEVEL_VCM, {group_name(group), " not at VCM after the first return step"});

      if (cycle == 0) check_track("when SAMPLE rises");
    end
  end

  // state a picosecond after each falling edge
  always @(negedge CLK) begin : after_fall
    #(SETTLE);
    if (RST_N !== 1'b1 || cycle < 0) check(CLKC === 1'b0, "CLKC high out of a conversion");
    else begin
      check(CLKC === (cycle >= 5 && cycle <= 14), "CLKC against the cycle count");
      if (cycle == 14) begin
        before_up = UP;
        before_dn = DN;
      end
      if (cycle == 15) check_track("after the second return step");
    end
  end

  // every change of an output, seen a picosecond later
  logic [31:0] settled_up, settled_dn;
  logic        settled_sample, settled_drdy;
  logic [9:0]  settled_dout;

  always @(UP or DN or SAMPLE or DRDY or DOUT) begin : changes
    realtime changed;
    bit at_rise, at_fall, at_reset;
    changed = $realtime;
    #(SETTLE);
    at_rise = changed == last_rise;
    at_fall = changed == last_fall;
    at_reset = changed == last_reset;

    for (int group = 0; group < 2 * SIDE; group++) begin
      check(!(UP[group] === 1'b1 && DN[group] === 1'b1), {group_name(group), " with UP and DN both high"});
      if (level(UP, DN, group) !== level(settled_up, settled_dn, group)) begin
        check(at_reset || !(settled_sample === 1'b1 || SAMPLE === 1'b1), {group_name(group), " moved while SAMPLE was high"});
        check(at_reset || at_rise || (at_fall && cycle == 15), {group_name(group), " moved away from its switching edges"});
      end
    end
    if (SAMPLE !== settled_sample || DRDY !== settled_drdy || DOUT !== settled_dout)
      check(at_reset || at_rise, "SAMPLE, DRDY or DOUT moved away from a rising edge");

    settled_up = UP;
    settled_dn = DN;
    settled_sample = SAMPLE;
    settled_drdy = DRDY;
    settled_dout = DOUT;
  end

  // reset assertion
  always @(negedge RST_N) begin : reset_assert
    last_reset = $realtime;
    cycle = -1;
    floating = 1'b0;
    expected_valid = 1'b0;
    #(SETTLE);
    last_dout = '0;
    check(DOUT === '0, "DOUT not cleared by reset");
    check_idle("after reset assertion");
  end

  // stimulus
  function automatic real middle_of(input int code);
    return (code - 511.5) / 512.0 * VREF;
  endfunction

  task automatic set_rate(input bit rate_fast);
    next_fast = rate_fast;
    next_period = rate_fast ? PERIOD_FAST : PERIOD_LOW;
  endtask

  // one conversion: the input and rate are set ahead of its sampling edge and held past it
  task automatic convert(input real difference, input int code, input bit rate_fast);
    input_difference = difference;
    input_code = code;
    set_rate(rate_fast);
    @(negedge SAMPLE);
    #1;
  endtask

  task automatic last_result;
    @(posedge SAMPLE);
    #1;
  endtask

  task automatic reset_in_cycle(input int target, input bit low_half);
    do begin
      @(posedge CLK);
      #(SETTLE);
    end while (cycle != target);
    #(low_half ? 0.75 * period : 0.25 * period);
    RST_N = 1'b0;
    #(2.3 * period);
    RST_N = 1'b1;
  endtask

  task automatic start;
    RST_N = 1'b0;
    #(3.3 * PERIOD_FAST);
    RST_N = 1'b1;
  endtask

  task automatic summary;
    $display("checks = %0d", checks);
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #(WATCHDOG);
    $fatal(1, "watchdog: the bench did not finish");
  end

  int seed = 20261;
  int reset_cycles[10] = '{0, 2, 5, 7, 9, 12, 14, 15, 15, 4};
  bit reset_low_half[10] = '{0, 1, 1, 0, 1, 0, 1, 0, 1, 1};
  string activity_path;
  string activity_rate;

  initial begin
    if ($value$plusargs("vcd=%s", activity_path)) begin
      bit rate_fast;
      if (!$value$plusargs("rate=%s", activity_rate)) $fatal(1, "+vcd needs +rate=fast or +rate=low");
      if (activity_rate == "fast") rate_fast = 1'b1;
      else if (activity_rate == "low") rate_fast = 1'b0;
      else $fatal(1, "+rate must be fast or low");
      set_rate(rate_fast);
      start;

      // a slow sine of codes, one period over the dumped conversions
      convert(middle_of(512), 512, rate_fast);
      @(posedge SAMPLE);
      $dumpfile(activity_path);
      $dumpvars(0, logic_bench.dut);
      for (int index = 1; index <= ACTIVITY_CONVERSIONS; index++) begin
        int code;
        code = int'(511.5 + 480.0 * $sin(2.0 * 3.14159265358979 * index / ACTIVITY_CONVERSIONS));
        convert(middle_of(code), code, rate_fast);
      end
      last_result;
      $dumpflush;
      summary;
    end

    start;

    // every code at each rate
    for (int code = 0; code < 1024; code++) convert(middle_of(code), code, 1'b1);
    for (int code = 1023; code >= 0; code--) convert(middle_of(code), code, 1'b0);

    // rate changes between conversions, and inputs beyond full scale
    for (int index = 0; index < 200; index++) begin
      int code;
      code = $unsigned($random(seed)) % 1024;
      convert(middle_of(code), code, $unsigned($random(seed)) % 2);
    end
    convert(1.2 * VREF, 1023, 1'b1);
    convert(-1.2 * VREF, 0, 1'b0);
    convert(1.2 * VREF, 1023, 1'b0);
    convert(-1.2 * VREF, 0, 1'b1);

    // reset in the middle of conversions, then conversions at both rates
    foreach (reset_cycles[index]) begin
      set_rate(index % 2);
      reset_in_cycle(reset_cycles[index], reset_low_half[index]);
      for (int conversion = 0; conversion < 4; conversion++) begin
        int code;
        code = $unsigned($random(seed)) % 1024;
        convert(middle_of(code), code, (index + conversion) % 2);
      end
    end

    last_result;

    // every code met at both rates, and the rate changed between conversions
    for (int code = 0; code < 1024; code++) begin
      check(seen_fast[code], $sformatf("code %0d never converted in the fast range", code));
      check(seen_low[code], $sformatf("code %0d never converted in the low-power range", code));
    end
    check(rate_changes >= 50, $sformatf("only %0d rate changes between conversions", rate_changes));
    summary;
  end

endmodule
