// Ladlux control logic testbench
`timescale 1ns / 1ps

module ladlux_ctrl_tb;

  localparam int CYCLES = 4000;
  localparam int SEED = 1729;
  localparam int HALF_PERIOD_NS = 10;
  localparam int DRIVE_NS = 2;
  localparam logic [4:0] RESET_CODE = 5'd14;

  // The logic leaves reset at the third edge after release, and the preset
  // falls at the fourth.
  localparam int START_EDGES = 2;
  localparam int PRESET_EDGES = 4;
  localparam int OVERLAP_CYCLES = 4;
  localparam int STABLE_CYCLES = 2;

  // Least activity of a run
  localparam int MIN_TAP_CHANGES = 150;
  localparam int MIN_RANGE_CHANGES = 60;
  localparam int MIN_RESETS = 30;
  localparam int MIN_SHORT_WORDS = 60;
  localparam int MIN_WALK_STEPS = 60;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        range_sel;
  logic [4:0]  trim;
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

  always #(HALF_PERIOD_NS) clk = ~clk;

  integer seed = SEED;
  int     failures = 0;
  int     cycle = 0;
  int     tap_changes = 0, range_changes = 0, resets = 0, short_words = 0, walk_steps = 0;

  // Report one failure
  task automatic fail(input string check, input logic [31:0] expected, input logic [31:0] seen);
    failures++;
    $display("FAIL %0t %s expected %0h seen %0h", $realtime, check, expected, seen);
  endtask

  function automatic int pick(input int count);
    return $unsigned($random(seed)) % count;
  endfunction

  function automatic int lines_closed(input logic [31:0] lines);
    int count = 0;
    for (int i = 0; i < 32; i++)
      if (lines[i] === 1'b1)
        count++;
    return count;
  endfunction

  // Reference model
  int         since_release;
  logic       range_first, range_synced;
  logic [4:0] trim_first, trim_synced;
  int         trim_stable;
  logic [4:0] code, old_code;
  logic       tap_overlap;
  logic       fast;
  int         overlap_left;

  task automatic model_reset();
    since_release = 0;
    range_first   = 1'b0;
    range_synced  = 1'b0;
    trim_first    = RESET_CODE;
    trim_synced   = RESET_CODE;
    trim_stable   = STABLE_CYCLES;
    code          = RESET_CODE;
    old_code      = RESET_CODE;
    tap_overlap   = 1'b0;
    fast          = 1'b0;
    overlap_left  = 0;
  endtask

  // Advance the model by one edge
  task automatic model_step();
    if (since_release < PRESET_EDGES)
      since_release++;
    if (since_release > START_EDGES) begin
      if (overlap_left > 0) begin
        overlap_left--;
      end else if (range_synced != fast) begin
        fast = range_synced;
        overlap_left = OVERLAP_CYCLES;
        range_changes++;
      end

      if (tap_overlap) begin
        tap_overlap = 1'b0;
      end else if (trim_stable >= STABLE_CYCLES && trim_synced != code) begin
        old_code = code;
        code = trim_synced;
        tap_overlap = 1'b1;
        tap_changes++;
      end

      if (trim_first == trim_synced)
        trim_stable = (trim_stable < STABLE_CYCLES) ? trim_stable + 1 : STABLE_CYCLES;
      else
        trim_stable = 0;
      trim_synced  = trim_first;
      trim_first   = trim;
      range_synced = range_first;
      range_first  = range_sel;
    end
  endtask

  function automatic logic [31:0] model_tap();
    return (32'd1 << code) | (tap_overlap ? (32'd1 << old_code) : 32'd0);
  endfunction

  initial model_reset();

  always @(negedge rst_n)
    model_reset();

  always @(posedge clk)
    if (rst_n === 1'b1)
      model_step();

  // Compare every output with the model
  task automatic check_model();
    if (tap !== model_tap())
      fail("tap lines against the model", model_tap(), tap);
    if (range_sens !== (overlap_left > 0 || !fast))
      fail("range_sens against the model", overlap_left > 0 || !fast, range_sens);
    if (range_fast !== (overlap_left > 0 || fast))
      fail("range_fast against the model", overlap_left > 0 || fast, range_fast);
    if (ota_fast !== fast)
      fail("ota_fast against the synchronised range", fast, ota_fast);
    if (preset !== (since_release < PRESET_EDGES))
      fail("preset against the start-up count", since_release < PRESET_EDGES, preset);
  endtask

  // Check the reset state
  task automatic check_reset_state(input string when);
    if (tap !== 32'd1 << RESET_CODE)
      fail({"tap lines ", when}, 32'd1 << RESET_CODE, tap);
    if (range_sens !== 1'b1 || range_fast !== 1'b0)
      fail({"sensitive range ", when}, 2'b10, {range_sens, range_fast});
    if (ota_fast !== 1'b0)
      fail({"ota_fast ", when}, 1'b0, ota_fast);
    if (preset !== 1'b1)
      fail({"preset ", when}, 1'b1, preset);
  endtask

  // Check the rules apart from the model
  logic [31:0] last_tap;
  int          last_taps;
  logic        last_known;
  int          both_cycles;
  logic        both_known;
  logic        last_fast;

  task automatic forget_history();
    last_known = 1'b0;
    both_known = 1'b0;
    both_cycles = 0;
  endtask

  initial forget_history();

  always @(negedge rst_n)
    forget_history();

  task automatic check_rules();
    int taps;
    taps = lines_closed(tap);

    if (taps == 0)
      fail("a tap line closed", 1, 0);
    else if (taps > 2)
      fail("at most two tap lines", 2, taps);
    else if (last_known && taps == 2 && last_taps == 2)
      fail("two tap lines for one cycle only", 1, taps);
    else if (last_known && taps == 2 && (tap & last_tap) != last_tap)
      fail("old tap closed beside the new one", last_tap, tap);
    else if (last_known && taps == 1 && last_taps == 1 && tap != last_tap)
      fail("tap changed without overlap", last_tap, tap);
    else if (last_known && taps == 1 && last_taps == 2 && (tap & last_tap) != tap)
      fail("new tap kept after the overlap", last_tap, tap);
    last_tap   = tap;
    last_taps  = taps;
    last_known = 1'b1;

    if (range_sens !== 1'b1 && range_fast !== 1'b1) begin
      fail("a range switch closed", 1, 0);
      both_known = 1'b0;
    end else if (range_sens === 1'b1 && range_fast === 1'b1) begin
      both_cycles++;
      if (both_cycles > OVERLAP_CYCLES)
        fail("both range switches for four cycles only", OVERLAP_CYCLES, both_cycles);
    end else begin
      if (both_known && both_cycles != 0 && both_cycles != OVERLAP_CYCLES)
        fail("both range switches for four cycles", OVERLAP_CYCLES, both_cycles);
      if (both_known && both_cycles == 0 && range_fast !== last_fast)
        fail("range changed without overlap", last_fast, range_fast);
      if (range_fast !== ota_fast)
        fail("closed range switch against ota_fast", ota_fast, range_fast);
      both_cycles = 0;
      both_known  = 1'b1;
      last_fast   = range_fast;
    end
  endtask

  // Check mid-cycle
  always @(negedge clk) begin
    if (rst_n !== 1'b1)
      check_reset_state("in reset");
    check_rules();
    check_model();
  end

  // Check just after an asynchronous reset
  always @(negedge rst_n) begin
    #0.5;
    check_reset_state("after the reset edge");
  end

  // Wait for edges, then drive just after the last
  task automatic next_cycles(input int count);
    if (count > 0) begin
      repeat (count) begin
        @(posedge clk);
        cycle++;
      end
      #(DRIVE_NS);
    end
  endtask

  task automatic reset_pulse();
    int assert_at, release_at, edges;
    assert_at = 4 + 2 * pick(7);
    if (assert_at == HALF_PERIOD_NS)
      assert_at = 16;
    edges = pick(6);
    #(assert_at - DRIVE_NS) rst_n = 1'b0;
    resets++;

    // Release within the same cycle or after some edges
    if (edges == 0) begin
      release_at = assert_at + 1 + pick(2);
      if (release_at == HALF_PERIOD_NS)
        release_at++;
      #(release_at - assert_at) rst_n = 1'b1;
    end else begin
      repeat (edges) begin
        @(posedge clk);
        cycle++;
      end
      #(DRIVE_NS);
      if (pick(2) == 0) begin
        trim = pick(32);
        range_sel = pick(2);
      end
      release_at = 3 + 2 * pick(8);
      #(release_at - DRIVE_NS) rst_n = 1'b1;
    end
    next_cycles(1);
  endtask

  // Walk one bit a cycle towards a word
  task automatic walk_trim(input logic [4:0] target);
    int first, bit_index;
    first = pick(5);
    for (int step = 0; step < 5; step++) begin
      bit_index = (first + step) % 5;
      if (trim[bit_index] != target[bit_index]) begin
        trim[bit_index] = target[bit_index];
        walk_steps++;
        next_cycles(1);
      end
    end
  endtask

  initial begin
    logic [4:0] previous;
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b0;
    range_sel = 1'b0;
    trim = RESET_CODE;
    next_cycles(3);
    #(5) rst_n = 1'b1;
    next_cycles(1);

    while (cycle < CYCLES) begin
      case (pick(20))
        0, 1, 2, 3, 4: begin
          next_cycles(1 + pick(10));
        end
        5, 6, 7: begin
          trim = pick(32);
          next_cycles(1 + pick(6));
        end
        8, 9: begin
          previous = trim;
          trim = pick(32);
          if (trim != previous)
            short_words++;
          next_cycles(1);
          trim = previous;
          next_cycles(1 + pick(4));
        end
        10, 11: begin
          repeat (2 + pick(3)) begin
            previous = trim;
            trim = pick(32);
            if (trim != previous)
              short_words++;
            next_cycles(1);
          end
          trim = pick(32);
          next_cycles(1 + pick(6));
        end
        12, 13: begin
          walk_trim(pick(32));
          next_cycles(pick(4));
        end
        14, 15: begin
          range_sel = ~range_sel;
          next_cycles(1 + pick(10));
        end
        16: begin
          range_sel = ~range_sel;
          next_cycles(1 + pick(3));
          range_sel = ~range_sel;
          next_cycles(1 + pick(3));
        end
        17: begin
          range_sel = ~range_sel;
          trim = pick(32);
          next_cycles(1 + pick(6));
        end
        default: begin
          reset_pulse();
        end
      endcase
    end

    next_cycles(12);

    // Least activity
    if (tap_changes < MIN_TAP_CHANGES)
      fail("tap changes exercised", MIN_TAP_CHANGES, tap_changes);
    if (range_changes < MIN_RANGE_CHANGES)
      fail("range changes exercised", MIN_RANGE_CHANGES, range_changes);
    if (resets < MIN_RESETS)
      fail("resets exercised", MIN_RESETS, resets);
    if (short_words < MIN_SHORT_WORDS)
      fail("one-cycle words exercised", MIN_SHORT_WORDS, short_words);
    if (walk_steps < MIN_WALK_STEPS)
      fail("bit-by-bit steps exercised", MIN_WALK_STEPS, walk_steps);

    $display("ctrl_tb.cycles = %0d", cycle);
    $display("ctrl_tb.tap_changes = %0d", tap_changes);
    $display("ctrl_tb.range_changes = %0d", range_changes);
    $display("ctrl_tb.resets = %0d", resets);
    $display("ctrl_tb.short_words = %0d", short_words);
    $display("ctrl_tb.walk_steps = %0d", walk_steps);
    $display("ctrl_tb.failures = %0d", failures);
    $finish(0);
  end

endmodule
