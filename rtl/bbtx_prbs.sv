// bbtx_prbs: a Fibonacci PRBS generator, WordWidth bits a cycle (PRBS7 and PRBS31 are instances).
//
// For x^Degree + x^Tap + 1 the stream obeys a[n] = a[n - Tap] XOR a[n - Degree]. The register holds
// the next Degree bits to be sent with the oldest in its top stage: the bit sent is state[Degree-1]
// and the stage shifts as state <= {state[Degree-2:0], state[Degree-1] ^ state[Tap-1]}. The first
// Degree bits of the stream are the seed, most significant bit first (the project's Python
// reference, bandboost.prbs, uses the same order and seeds). Bit 0 of word_o is the first bit
// sent; one word is WordWidth such steps.
//
// While en_i is low the register is held at the seed, so the first word after en_i rises starts
// the sequence from its beginning.
//
// The half-rate mode (half_i, CTRL.half): the register steps WordWidth / 2 times a cycle, so each
// word carries WordWidth / 2 new bits of the same stream, in word_o[WordWidth/2-1:0] (the first
// WordWidth / 2 bits of the full word, which are the same bits); the word source sends each twice.
// The bits above them are not used in the mode. A change of half_i keeps the stream where it is.
//
// No reset: the register takes the seed at every clock edge while en_i is low, and its user holds
// en_i low through a reset and at the first clock edges after it (bbtx_word_src: en_i needs the
// lane out of electrical idle, whose reset value is 1, and the word domain's reset is released two
// word-clock edges after rst_ni, bbtx_rst_sync). So the register holds the seed before en_i first
// rises after any reset, and its user reads no word of it while en_i is low. Each stage is a plain
// flop, not the platform's set/reset flop with a tie cell (the seed's ones would take its set pin).

`timescale 1ns / 1ps
`default_nettype none

module bbtx_prbs #(
  parameter int unsigned Degree    = 7,
  parameter int unsigned Tap       = 6,
  parameter int unsigned WordWidth = 32,
  parameter logic [Degree-1:0] Seed = {Degree{1'b1}}
) (
  input  logic                 clk_i,
  input  logic                 en_i,       // low at the first clock edge after every reset
  input  logic                 half_i,     // 1: WordWidth / 2 steps a cycle (the half-rate mode)
  output logic [WordWidth-1:0] word_o
);

  logic [Degree-1:0] state_q, state_d, state_next, state_half;

  // WordWidth steps of the register from `state`: {the register after WordWidth / 2 of them, the
  // register after all of them, the word sent}.
  function automatic logic [2*Degree+WordWidth-1:0] advance(input logic [Degree-1:0] state);
    logic [Degree-1:0]    walk, mid;
    logic [WordWidth-1:0] word;
    walk = state;
    mid  = state;
    word = '0;
    for (int unsigned k = 0; k < WordWidth; k++) begin
      if (k == WordWidth / 2) mid = walk;
      word[k] = walk[Degree-1];
      walk    = {walk[Degree-2:0], walk[Degree-1] ^ walk[Tap-1]};
    end
    return {mid, walk, word};
  endfunction

  assign {state_half, state_next, word_o} = advance(state_q);
  assign state_d = !en_i ? Seed : (half_i ? state_half : state_next);

  always_ff @(posedge clk_i) begin
    state_q <= state_d;
  end

endmodule

`default_nettype wire
