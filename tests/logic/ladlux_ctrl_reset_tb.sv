// Ladlux control logic reset test
`timescale 1ns / 1ps

module ladlux_ctrl_reset_tb;

  localparam int HALF_PERIOD_NS = 10;
  localparam int CHECK_CYCLES = 40;
  localparam logic [4:0] RESET_CODE = 5'd14;

  logic        clk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rst_n = 1'bx;
  logic        range_sel = 1'bx;
  logic [4:0]  trim = 5'bx;
  logic [31:0] tap;
  logic        range_sens, range_fast, preset, ota_fast;

  ladlux_ctrl dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .range_sel  (range_sel),
    .trim       (trim),
    .tap        (tap),
    .range_sens (range_sens),
    .range_fast (range_fast),
    .preset     (preset),
    .ota_fast   (ota_fast)
  );

  always #(HALF_PERIOD_NS) if (clock_on) clk = ~clk;

  int   failures = 0;
  int   checks = 0;
  logic reset_seen = 1'b0;

  task automatic fail(input string check, input string expected, input logic [31:0] seen);
    failures++;
    $display("FAIL %0t %s expected %s seen %b", $realtime, check, expected, seen);
  endtask

  function automatic logic unknown(input logic [31:0] value);
    return (^value) === 1'bx;
  endfunction

  // Every output known
  task automatic check_known(input string when);
    checks++;
    if (unknown(tap))
      fail({"tap lines known ", when}, "0 or 1", tap);
    if (unknown(range_sens))
      fail({"range_sens known ", when}, "0 or 1", range_sens);
    if (unknown(range_fast))
      fail({"range_fast known ", when}, "0 or 1", range_fast);
    if (unknown(preset))
      fail({"preset known ", when}, "0 or 1", preset);
    if (unknown(ota_fast))
      fail({"ota_fast known ", when}, "0 or 1", ota_fast);
  endtask

  // Reset state, compared with ===
  task automatic check_reset_state(input string when);
    if (tap !== 32'd1 << RESET_CODE)
      fail({"tap 14 alone ", when}, "tap 14", tap);
    if (range_sens !== 1'b1 || range_fast !== 1'b0)
      fail({"sensitive range ", when}, "10", {range_sens, range_fast});
    if (ota_fast !== 1'b0)
      fail({"ota_fast low ", when}, "0", ota_fast);
    if (preset !== 1'b1)
      fail({"preset high ", when}, "1", preset);
  endtask

  // Check each half cycle once a reset was seen
  always @(negedge rst_n)
    reset_seen = 1'b1;

  always @(clk) begin
    #(HALF_PERIOD_NS / 2);
    if (reset_seen) begin
      check_known(rst_n === 1'b0 ? "in reset" : "after release");
      if (rst_n === 1'b0)
        check_reset_state("in reset");
    end
  end

  // Release with known inputs
  task automatic release_reset(input logic range_value, input logic [4:0] trim_value);
    @(posedge clk);
    #3;
    range_sel = range_value;
    trim = trim_value;
    rst_n = 1'b1;
    repeat (CHECK_CYCLES) @(posedge clk);
  endtask

  // Assert reset mid-cycle and let the inputs go unknown
  task automatic assert_reset(input int edges);
    @(posedge clk);
    #7;
    rst_n = 1'b0;
    range_sel = 1'bx;
    trim = 5'bx;
    #1;
    check_known("at the reset edge");
    check_reset_state("at the reset edge");
    repeat (edges) @(posedge clk);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-up reset with the clock stopped
    #5 rst_n = 1'b0;
    #5;
    check_known("with the clock stopped");
    check_reset_state("with the clock stopped");
    #20 clock_on = 1'b1;
    repeat (6) @(posedge clk);
    release_reset(1'b1, 5'd22);

    // Reset after a settled change
    assert_reset(4);
    release_reset(1'b0, 5'd3);

    // Reset during a range overlap and a tap overlap
    @(posedge clk);
    #3;
    range_sel = 1'b1;
    trim = 5'd30;
    repeat (5) @(posedge clk);
    assert_reset(3);
    release_reset(1'b1, 5'd0);

    // Reset shorter than a cycle
    @(posedge clk);
    #4 rst_n = 1'b0;
    #1;
    check_known("in a short reset");
    check_reset_state("in a short reset");
    #2 rst_n = 1'b1;
    repeat (CHECK_CYCLES) @(posedge clk);

    // Reset with the clock stopped after release
    @(posedge clk);
    #5 clock_on = 1'b0;
    #20 rst_n = 1'b0;
    #5;
    check_known("with the clock stopped again");
    check_reset_state("with the clock stopped again");
    #20 clock_on = 1'b1;
    repeat (3) @(posedge clk);
    release_reset(1'b1, 5'd31);

    if (checks < 8 * CHECK_CYCLES)
      fail("checks made", $sformatf("at least %0d", 8 * CHECK_CYCLES), checks);
    $display("reset_tb.checks = %0d", checks);
    $display("reset_tb.failures = %0d", failures);
    $finish(0);
  end

endmodule
