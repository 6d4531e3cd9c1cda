// bbtx_ser32to16: the 32:16 stage. Each 32-bit word leaves as two 16-bit words on ckw, bits 15:0
// first (bit 0 of the 32-bit word is the first bit sent, and the serialiser sends d0 first).
//
// Timing (ckw period 640 ps, word period 1280 ps): phase_i is the divider's phase flop
// (bbtx_clk_div, phase_o), a ckw flop that holds the word clock's divider state, so it is high from
// the ckw edge that raises the word clock to the next ckw edge. It is data launched by ckw, not the
// word clock. The word register word_i changes just after that first edge; at the next ckw edge
// (phase_i high) this stage takes bits 15:0 of the new word, and at the one after (phase_i low) bits
// 31:16, before the word changes again. d_o is launched on the rising edge of ckw, as the
// serialiser expects.
//
// Reset: d_q takes none of its own. It follows the word register at every ckw edge, and the word
// register (bbtx_word_src) takes its asynchronous reset at once, to 0, and holds 0 until the lane
// leaves electrical idle after the reset: both halves of the word are then 0, whatever phase_i, so
// d_o reads 0 from the first rising ckw edge of a reset (ckw runs through a reset: it comes from the
// serialiser, and the divider takes its reset on its edges, bbtx_clk_div) until the first word
// after it, as with a reset of its own, which would only have cleared d_o up to one ckw period
// (640 ps) sooner. Sixteen plain flops, not the platform's set/reset flops with their tie cells.

`timescale 1ns / 1ps
`default_nettype none

module bbtx_ser32to16 (
  input  logic        ckw_i,    // 1.5625 GHz
  input  logic        phase_i,  // the divider's phase flop (ckw domain), high on a word's first half
  input  logic [31:0] word_i,   // word-clock domain
  output logic [15:0] d_o       // to the serialiser, d_o[0] = d0 leaves first
);

  logic [15:0] d_q, d_d;

  assign d_d = phase_i ? word_i[15:0] : word_i[31:16];

  always_ff @(posedge ckw_i) begin
    d_q <= d_d;
  end

  assign d_o = d_q;

endmodule

`default_nettype wire
