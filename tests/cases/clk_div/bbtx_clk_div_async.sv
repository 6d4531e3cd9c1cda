// bbtx_clk_div_async: typed in, a known-bad divider for tests/test_clk_div.py, not IP. The divider
// as it was before its reset was made synchronous: one flop reset asynchronously, so a reset that
// comes while clk_word_o is high cuts that high phase short. Same module name and ports as
// rtl/bbtx_clk_div.sv, to stand in for it; clk_word_phases_tb.sv must see runts with it.

`timescale 1ns / 1ps
`default_nettype none

module bbtx_clk_div (
  input  logic ckw_i,
  input  logic rst_ni,
  output logic clk_word_o,
  output logic phase_o
);

  logic div_q;

  always_ff @(posedge ckw_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_q <= 1'b0;
    end else begin
      div_q <= ~div_q;
    end
  end

  assign clk_word_o = div_q;
  assign phase_o    = div_q;

endmodule

`default_nettype wire
