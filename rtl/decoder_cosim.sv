// ----------------------------------------------------------------------------
// decoder_cosim.sv  decoder with one input and one output vector
// ----------------------------------------------------------------------------

// d_cosim's port lists run most significant bit first, as in a concatenation.
// The output vector reads {en_a, en_b, det_en, word_a, word_b, units}.
`timescale 1ns/1ps

module decoder_cosim (
  input  logic [11:0] pins_in,
  output logic [16:0] pins_out
);

  logic [4:0] word_a, word_b;
  logic [3:0] units;
  logic       en_a, en_b, det_en;

  decoder core (
    .clk    (pins_in[11]),
    .rst_n  (pins_in[10]),
    .test   (pins_in[9:8]),
    .code   (pins_in[7:0]),
    .word_a (word_a),
    .word_b (word_b),
    .units  (units),
    .en_a   (en_a),
    .en_b   (en_b),
    .det_en (det_en)
  );

  assign pins_out = {en_a, en_b, det_en, word_a, word_b, units};

endmodule
