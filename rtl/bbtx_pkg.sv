// bbtx_pkg: register map, modes and sequencer constants of the bandboost-tx training logic.
//
// Register bus: 32-bit registers at byte addresses (aligned to 4), on the word clock clk_word_o.
// The full map, with every field and its reset value, is in bbtx_regs.sv.

`timescale 1ns / 1ps
`default_nettype none

package bbtx_pkg;

  // ---- register addresses (byte addresses) ----
  localparam logic [7:0] AddrCtrl    = 8'h00;
  localparam logic [7:0] AddrStatus  = 8'h04;
  localparam logic [7:0] AddrTerm    = 8'h08;
  localparam logic [7:0] AddrBoost   = 8'h0C;
  localparam logic [7:0] AddrTrim0   = 8'h10;
  localparam logic [7:0] AddrTrim90  = 8'h14;
  localparam logic [7:0] AddrTrim180 = 8'h18;
  localparam logic [7:0] AddrTrim270 = 8'h1C;
  localparam logic [7:0] AddrPattern = 8'h20;
  localparam logic [7:0] AddrTimeout = 8'h24;
  localparam logic [7:0] AddrSettle  = 8'h28;
  localparam logic [7:0] AddrCycles  = 8'h2C;

  // ---- word sources (CTRL.mode) ----
  localparam logic [1:0] ModeData    = 2'd0;  // data_i, the switch's own words
  localparam logic [1:0] ModePrbs7   = 2'd1;  // x^7 + x^6 + 1, seed all ones
  localparam logic [1:0] ModePrbs31  = 2'd2;  // x^31 + x^28 + 1, seed all ones
  localparam logic [1:0] ModePattern = 2'd3;  // the 32-bit loopback pattern register, every word

  // ---- codes ----
  localparam logic [4:0] TermMidCode  = 5'd16;  // termination safe code (time-out) and reset value
  localparam logic [4:0] TrimMidCode  = 5'd16;  // delay-trim safe code (time-out) and reset value
  localparam logic [2:0] BoostSafeCode = 3'd0;  // boost safe code (time-out) and reset value: no boost

  // ---- reset values of the limits (word cycles of 1.28 ns, or comparator decisions) ----
  localparam logic [7:0]  TermLimitDecisionsReset = 8'd48;     // the termination search
  localparam logic [7:0]  TrimLimitDecisionsReset = 8'd48;     // one visit of one trim
  localparam logic [15:0] BoostLimitCyclesReset   = 16'd4096;  // waiting for the boost code
  localparam logic [7:0]  RepSettleCyclesReset    = 8'd16;     // a code change to a cal strobe
  localparam logic [7:0]  PdSettleCyclesReset     = 8'd64;     // a trim/select change to a pe strobe
  localparam logic [3:0]  TrimRoundsReset         = 4'd2;      // passes over the three trimmed edges

  // Cycles from a strobe to the decision: the comparator resolves within the strobe's cycle, and
  // its output crosses a two-flop synchroniser.
  localparam int unsigned ResolveCycles = 4;

endpackage

`default_nettype wire
