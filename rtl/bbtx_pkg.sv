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
  // The trim step's debug registers (read only, reset 0; the fields as in bbtx_regs.sv's map):
  //   TRAIN [3:0] pattern the word source sends (bit k = UI k), [4] pattern_en, [6:5] visit,
  //         [7] inverse, [8] pair (V2 moves trim270 with trim90), [12:10] turned (bit v: both of
  //         visit v's turn codes found in the last training)
  //   TURNA [4:0] V0 on 1100, [12:8] V0 on 0011, [20:16] V1 on 0110, [28:24] V1 on 1001
  //   TURNB [4:0] V2 on 1010, [12:8] V2 on 0101 (trim90's codes)
  localparam logic [7:0] AddrTrain   = 8'h30;  // the trim step in progress
  localparam logic [7:0] AddrTurnA   = 8'h34;  // turn codes of V0 and V1
  localparam logic [7:0] AddrTurnB   = 8'h38;  // turn codes of V2

  // ---- word sources (CTRL.mode) ----
  localparam logic [1:0] ModeData    = 2'd0;  // data_i, the switch's own words
  localparam logic [1:0] ModePrbs7   = 2'd1;  // x^7 + x^6 + 1, seed all ones
  localparam logic [1:0] ModePrbs31  = 2'd2;  // x^31 + x^28 + 1, seed all ones
  localparam logic [1:0] ModePattern = 2'd3;  // the 32-bit loopback pattern register, every word

  // ---- codes ----
  localparam logic [4:0] TermMidCode  = 5'd16;  // termination safe code (time-out) and reset value
  localparam logic [4:0] TrimMidCode  = 5'd16;  // delay-trim safe code (time-out) and reset value
  localparam logic [2:0] BoostSafeCode = 3'd0;  // boost safe code (time-out) and reset value: no boost

  // ---- the trim step's training patterns (bbtx_seq), bit k = UI k; each visit also sends the
  // inverse. Written UI 0 first: V0 1100, V1 0110, V2 1010.
  localparam logic [3:0] PatV0 = 4'b0011;  // 1100: UI 0 and 1 high, moves trim180
  localparam logic [3:0] PatV1 = 4'b0110;  // 0110: UI 1 and 2 high, moves trim270
  localparam logic [3:0] PatV2 = 4'b0101;  // 1010: UI 0 and 2 high, moves trim90 and trim270

  // ---- reset values of the limits (word cycles of 1.28 ns, or comparator decisions) ----
  localparam logic [7:0]  TermLimitDecisionsReset = 8'd48;     // the termination search
  localparam logic [7:0]  TrimLimitDecisionsReset = 8'd48;     // one search of a trim visit
  localparam logic [15:0] BoostLimitCyclesReset   = 16'd4096;  // waiting for the boost code
  localparam logic [7:0]  RepSettleCyclesReset    = 8'd16;     // a code change to a cal strobe
  localparam logic [7:0]  PdSettleCyclesReset     = 8'd64;     // a trim or pattern change to a pe strobe
  localparam logic [3:0]  TrimRoundsReset         = 4'd1;      // passes over the three visits (bbtx_seq)

  // Cycles from a strobe to the decision: the comparator resolves within the strobe's cycle, and
  // its output crosses a two-flop synchroniser.
  localparam int unsigned ResolveCycles = 4;

endpackage

`default_nettype wire
