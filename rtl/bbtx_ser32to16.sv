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
// Reset: d_q keeps its asynchronous reset, though it only follows the word register (which the
// reset clears at once): without it d_o would stay unknown (at power-up) or hold the last data
// (a reset mid-stream) until the first rising ckw edge within the reset, and a reset can come and
// go with no ckw edge at all (the whole-lane deck's wrapper resets the logic before its first
// clock pulse, benches/lane_logic.sv). With it, d_o is 0 from the reset's start, clock or none.

`timescale 1ns / 1ps
`default_nettype none

module bbtx_ser32to16 (
  input  logic        ckw_i,    // 1.5625 GHz
  input  logic        rst_ni,   // synchronous to ckw_i on release
  input  logic        phase_i,  // the divider's phase flop (ckw domain), high on a word's first half
  input  logic [31:0] word_i,   // word-clock domain
  output logic [15:0] d_o       // to the serialiser, d_o[0] = d0 leaves first
);

  logic [15:0] d_q, d_d;

  assign d_d = phase_i ? word_i[15:0] : word_i[31:16];

  always_ff @(posedge ckw_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_q <= 16'h0000;
    end else begin
      d_q <= d_d;
    end
  end

  assign d_o = d_q;

endmodule

`default_nettype wire
