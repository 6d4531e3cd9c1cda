// bbtx_rst_sync: reset synchroniser: asserts at once with rst_ni, releases two clock edges after it.
//
// Every flop of a clock domain takes its asynchronous reset from this block's output, so that the
// release of the reset is synchronous to that domain's clock.

`timescale 1ns / 1ps
`default_nettype none

module bbtx_rst_sync (
  input  logic clk_i,
  input  logic rst_ni,
  output logic rst_no
);

  logic stage_q, out_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      stage_q <= 1'b0;
      out_q   <= 1'b0;
    end else begin
      stage_q <= 1'b1;
      out_q   <= stage_q;
    end
  end

  assign rst_no = out_q;

endmodule

`default_nettype wire
