// ----------------------------------------------------------------------------
// decoder_harness.svh  clock, ports and decoder of the logic benches
// ----------------------------------------------------------------------------

localparam realtime PERIOD  = 10.0;
localparam realtime AFTER   = 1.0;
localparam realtime TIMEOUT = 100000.0;

logic       clk = 1'b0;
logic       rst_n;
logic [7:0] code;
logic [1:0] test;
logic [4:0] word_a, word_b;
logic [3:0] units;
logic       en_a, en_b, det_en;

decoder dut (.*);

always #(PERIOD / 2) clk = ~clk;

initial begin
  #(TIMEOUT);
  $fatal(1, "still running at %0.0f ns", TIMEOUT);
end
