// ----------------------------------------------------------------------------
// decoder.sv  compensation words, unit word and test modes
// ----------------------------------------------------------------------------

module decoder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] code,
  input  logic [1:0] test,
  output logic [4:0] word_a,
  output logic [4:0] word_b,
  output logic [3:0] units,
  output logic       en_a,
  output logic       en_b,
  output logic       det_en
);

  `include "decoder_table.svh"

  localparam logic [3:0] ALL_UNITS = 4'd15;

  localparam logic [1:0] NORMAL   = 2'b00;
  localparam logic [1:0] NULL     = 2'b01;
  localparam logic [1:0] A_ALONE  = 2'b10;
  localparam logic [1:0] B_ALONE  = 2'b11;

  // next state of the output rank
  logic [4:0] step, base;
  logic [4:0] next_word_a, next_word_b;
  logic [3:0] next_units;
  logic       next_en_a, next_en_b, next_det_en;

  // The sums wrap at 32 on purpose: the generator keeps every word a code
  // selects within 0 to 31, and a negative c(k) is stored modulo 32.
  always_comb begin
    step        = compensation_step(code);
    next_units  = unit_word(code);
    base        = MID_WORD + common_mode(next_units);
    next_word_a = base;
    next_word_b = base;
    next_en_a   = 1'b1;
    next_en_b   = 1'b1;
    next_det_en = 1'b1;

    case (test)
      NORMAL: begin
        next_word_a = base + step;
        next_word_b = base - step;
        next_det_en = 1'b0;
      end
      NULL:    ;
      A_ALONE: next_en_b = 1'b0;
      B_ALONE: next_en_a = 1'b0;
      default: ;
    endcase
  end

  // output rank
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_a <= MID_WORD;
      word_b <= MID_WORD;
      en_a   <= 1'b0;
      en_b   <= 1'b0;
      det_en <= 1'b0;
      units  <= ALL_UNITS;
    end else begin
      word_a <= next_word_a;
      word_b <= next_word_b;
      en_a   <= next_en_a;
      en_b   <= next_en_b;
      det_en <= next_det_en;
      units  <= next_units;
    end
  end

endmodule
