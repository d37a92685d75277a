// ----------------------------------------------------------------------------
// decoder_reset.sv  unknown decoder outputs around reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module decoder_reset;

  `include "decoder_harness.svh"

  localparam int HELD_EDGES = 3;

  logic [16:0] outputs;

  int unknown = 0;
  int samples = 0;

  assign outputs = {word_a, word_b, units, en_a, en_b, det_en};

  // --------------------------------------------------------------------------
  // Unknown bits
  // --------------------------------------------------------------------------

  task automatic count(input string when);
    int found = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) found++;
    if (found > 0) $display("%0d unknown output bits %s (%b)", found, when, outputs);
    unknown += found;
    samples++;
  endtask

  task automatic count_after_edges(input int edges, input string when);
    repeat (edges) begin
      @(posedge clk);
      #(AFTER) count(when);
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    // held from time 0 with unknown inputs
    rst_n = 1'b0;
    code  = 8'bx;
    test  = 2'bx;
    count_after_edges(HELD_EDGES, "with reset held from time 0");

    // released with known inputs
    #(1.0);
    code = 8'd200;
    test = 2'b00;
    #(4.0) rst_n = 1'b1;
    count_after_edges(1, "at the first edge after release");
    count_after_edges(2, "after release");

    // asserted between edges, inputs unknown again
    #(2.0) rst_n = 1'b0;
    #(0.5);
    code = 8'bx;
    test = 2'bx;
    #(0.5) count("as reset is asserted between edges");
    count_after_edges(HELD_EDGES, "with reset held after unknown inputs");

    if (samples != 2 * HELD_EDGES + 4) $fatal(1, "only %0d samples taken", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
