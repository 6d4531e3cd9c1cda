// bbtx_regs: the register block, on a simple synchronous bus in the word-clock domain.
//
// Bus: reg_we_i writes reg_wdata_i to reg_addr_i at a rising edge of the word clock; reg_re_i
// latches the addressed register into reg_rdata_o at the edge (read data one cycle after the
// request, held until the next read). Unknown addresses read 0 and ignore writes.
//
// Register map (byte address, bits, access, reset):
//   0x00 CTRL     [0] start      W   reads 0; writing 1 starts training (ignored while busy, and
//                                        ignored unless the same write leaves idle at 0)
//                 [1] idle       RW  1   electrical idle: driver off (idle_o), words all zero,
//                                        terminations held at their code; not set while busy (a
//                                        write during a training leaves it at 0)
//                 [5:4] mode     RW  0   0 data_i, 1 PRBS7, 2 PRBS31, 3 loopback pattern
//                 [8] half       RW  0   0 25 Gb/s, 1 the 12.5 Gb/s half-rate mode (half_o). Taken
//                                        only from a write with idle 0 while no training runs or
//                                        is starting; a write that changes it starts a training
//                                        in the new mode and clears BOOST.valid (the change of
//                                        mode rule below); otherwise it keeps its value
//   0x04 STATUS   [0] busy       R   0
//                 [1] done       R   0   the last training ran to its end (cleared by start)
//                 [2] to_term    R   0   time-out flags of the last training: termination,
//                 [3] to_trim90  R   0     trims of phases 90, 180, 270,
//                 [4] to_trim180 R   0
//                 [5] to_trim270 R   0
//                 [6] to_boost   R   0     boost code not written in time
//                 [11:8] state   R   0   the sequencer's state
//   0x08 TERM     [4:0] ovr_code RW  16  the code applied while ovr_en = 1
//                 [7] ovr_en     RW  0   1: the termination code is ovr_code and calibration is skipped
//                 [12:8] code    R   16  the code applied to c0..c4 (terminations and replica)
//   0x0C BOOST    [2:0] code     RW  0   the boost code the model chose
//                 [6] valid      RW  0   set with code: the sequencer's boost step applies it. A
//                                        code written before or during a training is that
//                                        training's: a start clears valid unless BOOST was written
//                                        after the last training ended, so a retraining waits for a
//                                        new code (or times out to code 0) and valid reads 0 until
//                                        it is written
//                 [7] ovr_en     RW  0   1: code is applied at once, whatever the sequencer
//                 [10:8] applied R   0   the code applied to b0..b2
//   0x10 TRIM0    [4:0] ovr_code RW  16  delay trim of phase 0 (the reference, which the sequencer
//                                        keeps at 16), as TERM
//   0x14 TRIM90   [7] ovr_en     RW  0   1: this trim is ovr_code and is not trimmed
//   0x18 TRIM180  [12:8] code    R   16  the code applied to the trim lines
//   0x1C TRIM270
//   0x20 PATTERN  [31:0]         RW  0   the loopback pattern, sent every word, bit 0 first (in
//                                        the half-rate mode over two words: bits 15:0, then 31:16)
//   0x24 TIMEOUT  [7:0] term     RW  48  decisions of the termination search
//                 [15:8] trim    RW  48  decisions of one search of a trim visit (each visit
//                                        searches twice: its pattern, then its inverse)
//                 [31:16] boost  RW  4096 word cycles the boost step waits for BOOST.valid
//   0x28 SETTLE   [7:0] rep      RW  16  word cycles from a code change (or replica on) to a cal strobe
//                 [15:8] pd      RW  64  word cycles from a trim or training-pattern change to a
//                                        pe strobe
//                 [19:16] rounds RW  1   passes over the three trim visits (0 counts as 1)
//   0x2C CYCLES   [31:0]         R   0   word cycles of the last training, start to done
//   0x30 TRAIN    [3:0] pattern  R   0   the training pattern the word source sends, bit k = UI k
//                                        (0011: 1100 written UI 0 first); 0 outside the trim step
//                 [4] pattern_en R   0   1: the trim step's pattern replaces the words (any mode)
//                 [6:5] visit    R   0   the visit in progress or last run: 0 V0 (trim180),
//                                        1 V1 (trim270), 2 V2 (trim90, with trim270 when pair)
//                 [7] inverse    R   0   1: the search of the visit's inverse pattern
//                 [8] pair       R   0   V2 moves trim270 with trim90 (0: trim270 overridden or
//                                        V1 timed out, V2 moves trim90 alone)
//                 [12:10] turned R   0   bit v: both turn codes of visit v found in the last
//                                        training (cleared by start)
//   0x34 TURNA    [4:0] v0_pat   R   0   turn codes (bbtx_seq: the lowest code read "late"), the
//                                        last of each search in the last training (0 until that
//                                        search turns; cleared by start): V0 on 1100 and on 0011,
//                 [12:8] v0_inv  R   0     trim180's codes; V1 on 0110 and on 1001, trim270's;
//                 [20:16] v1_pat R   0
//                 [28:24] v1_inv R   0
//   0x38 TURNB    [4:0] v2_pat   R   0   V2 on 1010 and on 0101 (trim90's codes)
//                 [12:8] v2_inv  R   0
//   The visit's code is (pattern's turn code + inverse's) >> 1 where their sum is odd; where it is
//   even, m or m - 1 from two half-code readings (bbtx_seq's rounding rule).
//
// The code outputs are registered: override muxes after the sequencer, one flop each.
//
// The half-rate mode (CTRL.half = 1): 12.5 Gb/s NRZ on the same 6.25 GHz quadrature clocks. The
// chip's word interface keeps its clock and width: a 32-bit word every 1.28 ns on the word clock
// (781.25 MHz, clk_word_o), of which data_i[15:0] are the mode's 16 bits, bit 0 sent first, each
// sent twice (d_o pairs 2j, 2j + 1 carry data bit j), and data_i[31:16] are not used. PRBS7 and
// PRBS31 send 16 new bits a word and the loopback pattern takes two words (bits 15:0, then 31:16)
// (bbtx_word_src). Why the word is doubled rather than the clocks slowed: the repeat in the
// logic's own word makes the mode with nothing else changed, so every clock (the bench's 6.25 GHz
// phases, ckw, the word clock), the serialiser, the 32:16 stage and the flow's clocks and delays
// (flow/bbtx_logic.sdc) stay as they are, and the mode's edges are the rises of ck0 and ck180 alone
// (mux4's UI pairs 0-1 and 2-3 each carry one bit). half_o, the mode as applied (this register's
// flop), tells the analog blocks the mode powers down; it is timed as the codes are (the SDC's
// code outputs).
//
// The change of mode rule. The codes of one mode are not the other's (trim180 and the boost code
// are trained for the mode's UIs and Nyquist frequency), so a change of mode retrains: a CTRL write
// whose half differs from the present one, with idle 0, while the sequencer is neither busy nor
// about to start (a start pending from the write before), sets half and starts a training in the
// new mode, as start does (with or without start in the same write), and at that start BOOST.valid
// is cleared whatever was written before, so that the training's boost step waits for the model's
// code of the new mode (or times out to code 0). A CTRL write under a training, or with idle 1,
// leaves half as it was (its other fields act as before): the mode never changes under a training,
// and never without one, so the codes applied are always trained in the mode applied (or
// overridden). Software changes the mode out of idle and then writes the mode's boost code when
// the sequencer waits for it (STATUS.state 10), as after any start.
//
// Training and electrical idle exclude each other: idle holds the terminations at their code, and a
// training moves them (the termination search) and the clock trims. A start is taken only from a
// CTRL write whose idle bit is 0, so no training starts in idle; and while the sequencer is busy a
// CTRL write cannot set idle, so idle never begins under a training (software sets it after done).

`timescale 1ns / 1ps
`default_nettype none

module bbtx_regs (
  input  logic        clk_i,          // word clock
  input  logic        rst_ni,
  // bus
  input  logic        reg_we_i,
  input  logic        reg_re_i,
  input  logic [7:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  output logic [31:0] reg_rdata_o,
  // to the word source
  output logic        idle_o,
  output logic [1:0]  mode_o,
  output logic        half_o,         // the half-rate mode as applied (to the word source, the
                                      // sequencer and the analog blocks' power-down)
  output logic [31:0] pattern_o,
  // to the sequencer
  output logic        start_o,
  output logic        term_skip_o,
  output logic [2:0]  trim_skip_o,    // bit k-1: trim k overridden
  output logic [2:0]  boost_code_o,
  output logic        boost_valid_o,
  output logic [7:0]  term_limit_o,
  output logic [7:0]  trim_limit_o,
  output logic [15:0] boost_limit_o,
  output logic [7:0]  rep_settle_o,
  output logic [7:0]  pd_settle_o,
  output logic [3:0]  trim_rounds_o,
  // from the sequencer
  input  logic [4:0]  seq_term_i,
  input  logic [4:0]  seq_trim0_i,
  input  logic [4:0]  seq_trim90_i,
  input  logic [4:0]  seq_trim180_i,
  input  logic [4:0]  seq_trim270_i,
  input  logic [2:0]  seq_boost_i,
  input  logic        busy_i,
  input  logic        done_i,
  input  logic [4:0]  timeout_i,
  input  logic [31:0] cycles_i,
  input  logic [3:0]  state_i,
  input  logic [3:0]  pattern_i,      // the trim step's pattern in progress
  input  logic        pattern_en_i,
  input  logic [1:0]  visit_i,
  input  logic        inverse_i,
  input  logic        pair_i,
  input  logic [2:0]  turned_i,
  input  logic [5:0][4:0] turn_i,     // index 2v: visit v's pattern, 2v+1: its inverse
  // the codes applied
  output logic [4:0]  term_code_o,
  output logic [4:0]  trim0_o,
  output logic [4:0]  trim90_o,
  output logic [4:0]  trim180_o,
  output logic [4:0]  trim270_o,
  output logic [2:0]  boost_applied_o
);

  import bbtx_pkg::*;

  logic        start_q;
  logic        idle_q;
  logic [1:0]  mode_q;
  logic        half_q;
  logic        half_start_q;    // the start pending is a change of mode's: it clears BOOST.valid
  logic        half_change;     // this CTRL write changes the mode (and starts a training)
  logic [4:0]  term_ovr_q;
  logic        term_ovr_en_q;
  logic [2:0]  boost_val_q;
  logic        boost_valid_q;
  logic        boost_taken_q;   // BOOST not written since a training was busy: its code spent
  logic        boost_ovr_en_q;
  logic [3:0][4:0] trim_ovr_q;
  logic [3:0]  trim_ovr_en_q;
  logic [31:0] pattern_q;
  logic [7:0]  term_limit_q, trim_limit_q;
  logic [15:0] boost_limit_q;
  logic [7:0]  rep_settle_q, pd_settle_q;
  logic [3:0]  rounds_q;
  logic [31:0] rdata_q, rdata_d;

  // applied codes (registered override muxes)
  logic [4:0]  term_out_q, term_out_d;
  logic [3:0][4:0] trim_out_q, trim_out_d;
  logic [2:0]  boost_out_q, boost_out_d;
  logic [3:0][4:0] seq_trim;

  logic wr_ctrl, wr_term, wr_boost, wr_pattern, wr_timeout, wr_settle;
  logic [3:0] wr_trim;

  assign wr_ctrl    = reg_we_i && (reg_addr_i == AddrCtrl);
  assign wr_term    = reg_we_i && (reg_addr_i == AddrTerm);
  assign wr_boost   = reg_we_i && (reg_addr_i == AddrBoost);
  assign wr_pattern = reg_we_i && (reg_addr_i == AddrPattern);
  assign wr_timeout = reg_we_i && (reg_addr_i == AddrTimeout);
  assign wr_settle  = reg_we_i && (reg_addr_i == AddrSettle);
  assign wr_trim[0] = reg_we_i && (reg_addr_i == AddrTrim0);
  assign wr_trim[1] = reg_we_i && (reg_addr_i == AddrTrim90);
  assign wr_trim[2] = reg_we_i && (reg_addr_i == AddrTrim180);
  assign wr_trim[3] = reg_we_i && (reg_addr_i == AddrTrim270);

  assign seq_trim = {seq_trim270_i, seq_trim180_i, seq_trim90_i, seq_trim0_i};

  assign term_out_d    = term_ovr_en_q ? term_ovr_q : seq_term_i;
  assign boost_out_d   = boost_ovr_en_q ? boost_val_q : seq_boost_i;
  assign trim_out_d[0] = trim_ovr_en_q[0] ? trim_ovr_q[0] : seq_trim[0];
  assign trim_out_d[1] = trim_ovr_en_q[1] ? trim_ovr_q[1] : seq_trim[1];
  assign trim_out_d[2] = trim_ovr_en_q[2] ? trim_ovr_q[2] : seq_trim[2];
  assign trim_out_d[3] = trim_ovr_en_q[3] ? trim_ovr_q[3] : seq_trim[3];

  // read-back words
  logic [31:0] rd_ctrl, rd_status, rd_term, rd_boost, rd_trim0, rd_trim90, rd_trim180, rd_trim270;
  logic [31:0] rd_timeout, rd_settle, rd_train, rd_turn0, rd_turn1;

  assign rd_ctrl    = {23'd0, half_q, 2'd0, mode_q, 2'd0, idle_q, 1'b0};
  assign rd_status  = {20'd0, state_i, 1'b0, timeout_i, done_i, busy_i};
  assign rd_term    = {19'd0, term_out_q, term_ovr_en_q, 2'd0, term_ovr_q};
  assign rd_boost   = {21'd0, boost_out_q, boost_ovr_en_q, boost_valid_q, 3'd0, boost_val_q};
  assign rd_trim0   = {19'd0, trim_out_q[0], trim_ovr_en_q[0], 2'd0, trim_ovr_q[0]};
  assign rd_trim90  = {19'd0, trim_out_q[1], trim_ovr_en_q[1], 2'd0, trim_ovr_q[1]};
  assign rd_trim180 = {19'd0, trim_out_q[2], trim_ovr_en_q[2], 2'd0, trim_ovr_q[2]};
  assign rd_trim270 = {19'd0, trim_out_q[3], trim_ovr_en_q[3], 2'd0, trim_ovr_q[3]};
  assign rd_timeout = {boost_limit_q, trim_limit_q, term_limit_q};
  assign rd_settle  = {12'd0, rounds_q, pd_settle_q, rep_settle_q};
  assign rd_train   = {19'd0, turned_i, 1'b0, pair_i, inverse_i, visit_i, pattern_en_i, pattern_i};
  assign rd_turn0   = {3'd0, turn_i[3], 3'd0, turn_i[2], 3'd0, turn_i[1], 3'd0, turn_i[0]};
  assign rd_turn1   = {19'd0, turn_i[5], 3'd0, turn_i[4]};

  always_comb begin
    rdata_d = 32'h0000_0000;
    unique case (reg_addr_i)
      AddrCtrl:    rdata_d = rd_ctrl;
      AddrStatus:  rdata_d = rd_status;
      AddrTerm:    rdata_d = rd_term;
      AddrBoost:   rdata_d = rd_boost;
      AddrTrim0:   rdata_d = rd_trim0;
      AddrTrim90:  rdata_d = rd_trim90;
      AddrTrim180: rdata_d = rd_trim180;
      AddrTrim270: rdata_d = rd_trim270;
      AddrPattern: rdata_d = pattern_q;
      AddrTimeout: rdata_d = rd_timeout;
      AddrSettle:  rdata_d = rd_settle;
      AddrCycles:  rdata_d = cycles_i;
      AddrTrain:   rdata_d = rd_train;
      AddrTurnA:   rdata_d = rd_turn0;
      AddrTurnB:   rdata_d = rd_turn1;
      default:     rdata_d = 32'h0000_0000;
    endcase
  end

  // a CTRL write that changes the mode: idle 0, no training running (busy_i) or pending (start_q)
  assign half_change = wr_ctrl && (reg_wdata_i[8] != half_q) && !reg_wdata_i[1] && !busy_i && !start_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q        <= 1'b0;
      half_start_q   <= 1'b0;
      idle_q         <= 1'b1;
      mode_q         <= ModeData;
      half_q         <= 1'b0;
      term_ovr_q     <= TermMidCode;
      term_ovr_en_q  <= 1'b0;
      boost_val_q    <= BoostSafeCode;
      boost_valid_q  <= 1'b0;
      boost_taken_q  <= 1'b0;
      boost_ovr_en_q <= 1'b0;
      trim_ovr_q     <= {4{TrimMidCode}};
      trim_ovr_en_q  <= 4'b0000;
      pattern_q      <= 32'h0000_0000;
      term_limit_q   <= TermLimitDecisionsReset;
      trim_limit_q   <= TrimLimitDecisionsReset;
      boost_limit_q  <= BoostLimitCyclesReset;
      rep_settle_q   <= RepSettleCyclesReset;
      pd_settle_q    <= PdSettleCyclesReset;
      rounds_q       <= TrimRoundsReset;
      rdata_q        <= 32'h0000_0000;
      term_out_q     <= TermMidCode;
      trim_out_q     <= {4{TrimMidCode}};
      boost_out_q    <= BoostSafeCode;
    end else begin
      start_q      <= (wr_ctrl && reg_wdata_i[0] && !reg_wdata_i[1]) || half_change;
      half_start_q <= half_change;
      if (wr_ctrl) begin
        idle_q <= reg_wdata_i[1];
        mode_q <= reg_wdata_i[5:4];
        if (half_change) half_q <= reg_wdata_i[8];
      end
      if (busy_i) begin
        idle_q <= 1'b0;  // no idle under a training (it started from idle 0; a write cannot set it)
      end
      if (wr_term) begin
        term_ovr_q    <= reg_wdata_i[4:0];
        term_ovr_en_q <= reg_wdata_i[7];
      end
      // BOOST.valid flags a code for one training. boost_taken_q: BOOST not written since the
      // last cycle a training was busy, so the code it holds was that training's (its boost step
      // applied it, or timed out without it). A start then clears valid; a BOOST write in the
      // start's own cycle wins, and a write between trainings is kept for the next, except at a
      // start made by a change of mode (half_start_q), which clears it: that code was the old mode's.
      boost_taken_q <= !wr_boost && (boost_taken_q || busy_i);
      if (start_o && (boost_taken_q || half_start_q) && !wr_boost) begin
        boost_valid_q <= 1'b0;
      end
      if (wr_boost) begin
        boost_val_q    <= reg_wdata_i[2:0];
        boost_valid_q  <= reg_wdata_i[6];
        boost_ovr_en_q <= reg_wdata_i[7];
      end
      for (int k = 0; k < 4; k++) begin
        if (wr_trim[k]) begin
          trim_ovr_q[k]    <= reg_wdata_i[4:0];
          trim_ovr_en_q[k] <= reg_wdata_i[7];
        end
      end
      if (wr_pattern) begin
        pattern_q <= reg_wdata_i;
      end
      if (wr_timeout) begin
        term_limit_q  <= reg_wdata_i[7:0];
        trim_limit_q  <= reg_wdata_i[15:8];
        boost_limit_q <= reg_wdata_i[31:16];
      end
      if (wr_settle) begin
        rep_settle_q <= reg_wdata_i[7:0];
        pd_settle_q  <= reg_wdata_i[15:8];
        rounds_q     <= reg_wdata_i[19:16];
      end
      if (reg_re_i) begin
        rdata_q <= rdata_d;
      end
      term_out_q  <= term_out_d;
      trim_out_q  <= trim_out_d;
      boost_out_q <= boost_out_d;
    end
  end

  assign reg_rdata_o     = rdata_q;
  assign idle_o          = idle_q;
  assign mode_o          = mode_q;
  assign half_o          = half_q;
  assign pattern_o       = pattern_q;
  assign start_o         = start_q && !busy_i;
  assign term_skip_o     = term_ovr_en_q;
  assign trim_skip_o     = trim_ovr_en_q[3:1];
  assign boost_code_o    = boost_val_q;
  assign boost_valid_o   = boost_valid_q || boost_ovr_en_q;
  assign term_limit_o    = term_limit_q;
  assign trim_limit_o    = trim_limit_q;
  assign boost_limit_o   = boost_limit_q;
  assign rep_settle_o    = rep_settle_q;
  assign pd_settle_o     = pd_settle_q;
  assign trim_rounds_o   = rounds_q;
  assign term_code_o     = term_out_q;
  assign trim0_o         = trim_out_q[0];
  assign trim90_o        = trim_out_q[1];
  assign trim180_o       = trim_out_q[2];
  assign trim270_o       = trim_out_q[3];
  assign boost_applied_o = boost_out_q;

endmodule

`default_nettype wire
