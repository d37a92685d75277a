// ----------------------------------------------------------------------------
// decoder_tb.sv  self-checking decoder bench against the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module decoder_tb;

  `include "decoder_harness.svh"

  localparam realtime DRIVE  = 2.0;
  localparam realtime BEFORE = 0.5;

  localparam int      RANDOM_CYCLES = 2000;
  localparam int      RESET_EVERY   = 500;
  localparam int      SHOWN         = 20;

  localparam logic [3:0] ALL_UNITS = 4'd15;

  typedef struct packed {
    logic [4:0] word_a;
    logic [4:0] word_b;
    logic [3:0] units;
    logic       en_a;
    logic       en_b;
    logic       det_en;
  } outputs_t;

  outputs_t   actual;
  outputs_t   expected;
  logic [4:0] steps      [0:255];
  logic [3:0] unit_words [0:255];
  logic [4:0] common     [0:15];
  logic [4:0] mid        [0:0];
  bit         covered    [0:3][0:255];
  int         failures = 0;
  int         checks   = 0;
  integer     seed     = 1;

  realtime    last_rise  = -1.0;
  realtime    last_reset = 0.0;

  assign actual = {word_a, word_b, units, en_a, en_b, det_en};

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------

  function automatic outputs_t reset_state();
    return '{mid[0], mid[0], ALL_UNITS, 1'b0, 1'b0, 1'b0};
  endfunction

  // 5-bit sums, as the table stores a negative c(k) modulo 32
  function automatic outputs_t model(input logic [7:0] c, input logic [1:0] t);
    logic [3:0] u    = unit_words[c];
    logic [4:0] base = mid[0] + common[u];
    outputs_t   next = '{base, base, u, 1'b1, 1'b1, 1'b1};
    case (t)
      2'b00: begin
        next.word_a = base + steps[c];
        next.word_b = base - steps[c];
        next.det_en = 1'b0;
      end
      2'b10: next.en_b = 1'b0;
      2'b11: next.en_a = 1'b0;
      default: ;
    endcase
    return next;
  endfunction

  // The model registers on the same edge as the decoder, so a mismatch seen
  // after that edge is an output that came a clock early or late.
  always @(posedge clk) begin
    last_rise = $realtime;
    if (rst_n === 1'b1) begin
      expected = model(code, test);
      // Icarus misreads $isunknown of a concatenation, so each input is tested alone
      if (!$isunknown(test) && !$isunknown(code)) covered[test][code] = 1'b1;
    end
  end

  always @(negedge rst_n) begin
    last_reset = $realtime;
    expected   = reset_state();
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN) $display("mismatch at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic check(input string when);
    checks++;
    if (actual.word_a !== expected.word_a)
      fail($sformatf("%s word_a %0d, expected %0d", when, actual.word_a, expected.word_a));
    if (actual.word_b !== expected.word_b)
      fail($sformatf("%s word_b %0d, expected %0d", when, actual.word_b, expected.word_b));
    if (actual.units !== expected.units)
      fail($sformatf("%s units %0d, expected %0d", when, actual.units, expected.units));
    if (actual.en_a !== expected.en_a)
      fail($sformatf("%s en_a %b, expected %b", when, actual.en_a, expected.en_a));
    if (actual.en_b !== expected.en_b)
      fail($sformatf("%s en_b %b, expected %b", when, actual.en_b, expected.en_b));
    if (actual.det_en !== expected.det_en)
      fail($sformatf("%s det_en %b, expected %b", when, actual.det_en, expected.det_en));
  endtask

  initial begin
    forever begin
      @(posedge clk);
      #(AFTER) check("after the edge");
      #(PERIOD - AFTER - BEFORE) check("before the edge");
    end
  end

  // an output may move only on a rising edge or as the reset is asserted
  always @(actual) begin
    if ($realtime != last_rise && $realtime != last_reset)
      fail($sformatf("outputs changed to %h between clock edges", actual));
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  task automatic apply(input logic [7:0] c, input logic [1:0] t);
    @(posedge clk);
    #(DRIVE);
    code = c;
    test = t;
  endtask

  initial begin
    string steps_file, units_file, common_file, mid_file;
    int    release_cycle;
    int    missed = 0;

    // tables from the model, each entry required
    if (!$value$plusargs("steps=%s", steps_file))   $fatal(1, "no +steps=FILE given");
    if (!$value$plusargs("units=%s", units_file))   $fatal(1, "no +units=FILE given");
    if (!$value$plusargs("common=%s", common_file)) $fatal(1, "no +common=FILE given");
    if (!$value$plusargs("mid=%s", mid_file))       $fatal(1, "no +mid=FILE given");
    for (int c = 0; c < 256; c++) begin
      steps[c]      = 'x;
      unit_words[c] = 'x;
    end
    for (int u = 0; u < 16; u++) common[u] = 'x;
    mid[0] = 'x;
    $readmemh(steps_file, steps);
    $readmemh(units_file, unit_words);
    $readmemh(common_file, common);
    $readmemh(mid_file, mid);
    for (int c = 0; c < 256; c++) begin
      if ($isunknown(steps[c]))      $fatal(1, "%s holds no step for code %0d", steps_file, c);
      if ($isunknown(unit_words[c])) $fatal(1, "%s holds no unit word for code %0d", units_file, c);
    end
    for (int u = 0; u < 16; u++)
      if ($isunknown(common[u])) $fatal(1, "%s holds no word for k = %0d", common_file, u + 1);
    if ($isunknown(mid[0])) $fatal(1, "%s holds no mid-scale word", mid_file);
    expected = reset_state();

    rst_n = 1'b0;
    code  = 8'd0;
    test  = 2'b00;
    repeat (2) @(posedge clk);
    #(DRIVE + 1.0) rst_n = 1'b1;

    // every code in every test state
    for (int t = 0; t < 4; t++)
      for (int c = 0; c < 256; c++)
        apply(c[7:0], t[1:0]);

    // fixed-seed random codes, asynchronous resets between edges
    release_cycle = -1;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      apply($random(seed), $random(seed));
      if (cycle % RESET_EVERY == RESET_EVERY / 2) begin
        #(2.3) rst_n = 1'b0;
        #(0.5) check("reset asserted");
        release_cycle = cycle + 1 + ($unsigned($random(seed)) % 3);
      end else if (cycle == release_cycle) begin
        #(4.0) rst_n = 1'b1;
      end
    end

    repeat (2) @(posedge clk);
    #(AFTER + 0.1);
    if (checks < 2 * (4 * 256 + RANDOM_CYCLES)) $fatal(1, "only %0d checks ran", checks);
    for (int t = 0; t < 4; t++)
      for (int c = 0; c < 256; c++)
        if (!covered[t][c]) missed++;
    if (missed > 0) $fatal(1, "%0d code and test pairs were never registered", missed);
    $display("%0d checks ran", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
