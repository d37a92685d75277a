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

  localparam logic [4:0] MID_WORD = 5'd16;

  typedef struct packed {
    logic [4:0] word_a;
    logic [4:0] word_b;
    logic       en_a;
    logic       en_b;
    logic       det_en;
  } outputs_t;

  localparam outputs_t RESET_STATE = '{MID_WORD, MID_WORD, 1'b0, 1'b0, 1'b0};

  outputs_t   actual;
  outputs_t   expected = RESET_STATE;
  logic [3:0] steps [0:255];
  int         failures = 0;
  int         checks   = 0;
  integer     seed     = 1;

  realtime    last_rise  = -1.0;
  realtime    last_reset = 0.0;

  assign actual = {word_a, word_b, en_a, en_b, det_en};

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------

  function automatic outputs_t model(input logic [7:0] c, input logic [1:0] t);
    outputs_t next = '{MID_WORD, MID_WORD, 1'b1, 1'b1, 1'b1};
    case (t)
      2'b00: begin
        next.word_a = MID_WORD + steps[c];
        next.word_b = MID_WORD - steps[c];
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
    if (rst_n === 1'b1) expected = model(code, test);
  end

  always @(negedge rst_n) begin
    last_reset = $realtime;
    expected   = RESET_STATE;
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
    string steps_file;
    int    release_cycle;

    if (!$value$plusargs("steps=%s", steps_file)) $fatal(1, "no +steps=FILE given");
    for (int c = 0; c < 256; c++) steps[c] = 4'bx;
    $readmemh(steps_file, steps);
    for (int c = 0; c < 256; c++)
      if ($isunknown(steps[c])) $fatal(1, "%s holds no step for code %0d", steps_file, c);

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
    $display("%0d checks ran", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
