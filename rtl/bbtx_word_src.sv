// bbtx_word_src: the 32-bit word that the lane sends, by mode: data, PRBS7, PRBS31 or the loopback
// pattern; all zeros in electrical idle. Bit 0 of word_o is the first bit sent.
//
// Training input: while the sequencer's trim step runs (train_en_i) the word is its 4-bit pattern
// on every UI group, whatever the mode: bit 4m+k of the word is train_pat_i[k], UI k of the 4-UI
// period (d_{4m+k} -> q_k -> mux4's UI k). Electrical idle still wins (a training never runs in
// idle: bbtx_regs).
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

  bbtx_prbs #(
    .Degree   (7),
    .Tap      (6),
    .WordWidth(32),
    .Seed     (7'h7F)
  ) u_prbs7 (
    .clk_i (clk_i),
    .en_i  (mode_i == ModePrbs7 && !idle_i),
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
    .word_o(prbs31_word)
  );

  always_comb begin
    word_d = 32'h0000_0000;
    if (!idle_i && train_en_i) begin
      word_d = {8{train_pat_i}};
    end else if (!idle_i) begin
      unique case (mode_i)
        ModeData:    word_d = data_i;
        ModePrbs7:   word_d = prbs7_word;
        ModePrbs31:  word_d = prbs31_word;
        ModePattern: word_d = pattern_i;
        default:     word_d = 32'h0000_0000;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= 32'h0000_0000;
    end else begin
      word_q <= word_d;
    end
  end

  assign word_o = word_q;

endmodule

`default_nettype wire
