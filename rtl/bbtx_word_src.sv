// bbtx_word_src: the 32-bit word that the lane sends, by mode: data, PRBS7, PRBS31 or the loopback
// pattern; all zeros in electrical idle. Bit 0 of word_o is the first bit sent.
//
// Training input: while the sequencer's trim step runs (train_en_i) the word is its 4-bit pattern
// on every UI group, whatever the mode: bit 4m+k of the word is train_pat_i[k], UI k of the 4-UI
// period (d_{4m+k} -> q_k -> mux4's UI k). Electrical idle still wins (a training never runs in
// idle: bbtx_regs).
//
// The half-rate mode (half_i, CTRL.half: 12.5 Gb/s on the same clocks and word clock): each
// 32-bit word carries 16 bits, each sent twice, bit j of them in word bits 2j and 2j + 1 (so mux4's
// UIs 0 and 1 carry one bit and UIs 2 and 3 the next, and only the rises of ck0 and ck180 make
// data edges): data_i[15:0] (bits 31:16 unused), PRBS7 and PRBS31 16 new bits a word (bbtx_prbs at
// half rate: the same sequences at one bit an 80 ps UI), and the loopback pattern over two words,
// bits 15:0 then 31:16. The pattern's half (pat_hi_q) alternates word by word while the pattern is
// sent and is 0 otherwise, so the pattern starts with bits 15:0 whenever it starts or resumes. The
// trim step's training patterns are sent as in 25 Gb/s: V0's 1100 / 0011 is the mode's 10 / 01.
//
// Each PRBS generator runs only while its mode is selected (and the lane is not idle); otherwise it
// is held at its seed, so selecting a PRBS mode starts its sequence from the beginning. The
// generators take no reset (bbtx_prbs): idle_i is 1 from a reset until a register write, so each
// loads its seed at every word clock edge until then, and at least at the two edges that release
// the word domain's reset. The word register word_q keeps its asynchronous reset: the word clock
// does not run during a reset (bbtx_clk_div), and the 32:16 stage reads it at every ckw edge.

`timescale 1ns / 1ps
`default_nettype none

module bbtx_word_src (
  input  logic        clk_i,      // word clock, 781.25 MHz
  input  logic        rst_ni,
  input  logic [1:0]  mode_i,     // bbtx_pkg::Mode*
  input  logic        half_i,     // 1: the half-rate mode (16 bits a word, each sent twice)
  input  logic        idle_i,     // electrical idle: the word is all zeros
  input  logic [31:0] data_i,     // the switch's words (ModeData)
  input  logic [31:0] pattern_i,  // the loopback pattern register (ModePattern)
  input  logic        train_en_i, // the sequencer's trim step: send train_pat_i
  input  logic [3:0]  train_pat_i,
  output logic [31:0] word_o
);

  import bbtx_pkg::*;

  logic [31:0] prbs7_word, prbs31_word;
  logic [31:0] word_d, word_q;
  logic        pat_hi_q, pat_hi_d;   // the mode's loopback pattern: 1 sends bits 31:16
  logic        pat_sent;             // the loopback pattern is the word (not idle, no training pattern)

  // 16 bits, each twice: bit j in bits 2j and 2j + 1 (bit 0 first)
  function automatic logic [31:0] doubled(input logic [15:0] b);
    logic [31:0] w;
    for (int j = 0; j < 16; j++) begin
      w[2 * j]     = b[j];
      w[2 * j + 1] = b[j];
    end
    return w;
  endfunction

  bbtx_prbs #(
    .Degree   (7),
    .Tap      (6),
    .WordWidth(32),
    .Seed     (7'h7F)
  ) u_prbs7 (
    .clk_i (clk_i),
    .en_i  (mode_i == ModePrbs7 && !idle_i),
    .half_i(half_i),
    .word_o(prbs7_word)
  );

  bbtx_prbs #(
    .Degree   (31),
    .Tap      (28),
    .WordWidth(32),
    .Seed     (31'h7FFF_FFFF)
  ) u_prbs31 (
    .clk_i (clk_i),
    .en_i  (mode_i == ModePrbs31 && !idle_i),
    .half_i(half_i),
    .word_o(prbs31_word)
  );

  // the half-rate mode's words (each of 16 bits twice)
  logic [31:0] data_half, prbs7_half, prbs31_half, pattern_half;

  assign data_half    = doubled(data_i[15:0]);
  assign prbs7_half   = doubled(prbs7_word[15:0]);
  assign prbs31_half  = doubled(prbs31_word[15:0]);
  assign pattern_half = doubled(pat_hi_q ? pattern_i[31:16] : pattern_i[15:0]);
  assign pat_sent     = !idle_i && !train_en_i && mode_i == ModePattern;
  assign pat_hi_d     = half_i && pat_sent && !pat_hi_q;

  always_comb begin
    word_d = 32'h0000_0000;
    if (!idle_i && train_en_i) begin
      word_d = {8{train_pat_i}};
    end else if (!idle_i && !half_i) begin
      unique case (mode_i)
        ModeData:    word_d = data_i;
        ModePrbs7:   word_d = prbs7_word;
        ModePrbs31:  word_d = prbs31_word;
        ModePattern: word_d = pattern_i;
        default:     word_d = 32'h0000_0000;
      endcase
    end else if (!idle_i) begin
      unique case (mode_i)
        ModeData:    word_d = data_half;
        ModePrbs7:   word_d = prbs7_half;
        ModePrbs31:  word_d = prbs31_half;
        ModePattern: word_d = pattern_half;
        default:     word_d = 32'h0000_0000;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q   <= 32'h0000_0000;
      pat_hi_q <= 1'b0;
    end else begin
      word_q   <= word_d;
      pat_hi_q <= pat_hi_d;
    end
  end

  assign word_o = word_q;

endmodule

`default_nettype wire
