// bbtx_sync: two-flop synchroniser for a level from the analog side (a latched comparator output).
//
// The comparator outputs cal and pe change a fraction of a word cycle after their strobe, at a time
// set by the analog circuit, not by a clock edge: two flops bring them into the word-clock domain.

`timescale 1ns / 1ps
`default_nettype none

module bbtx_sync #(
  parameter logic ResetValue = 1'b0
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic q_o
);

  logic meta_q, sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meta_q <= ResetValue;
      sync_q <= ResetValue;
    end else begin
      meta_q <= d_i;
      sync_q <= meta_q;
    end
  end

  assign q_o = sync_q;

endmodule

`default_nettype wire
