// bbtx_seq: the training sequencer. On start it runs, in order:
//
//   1. Termination calibration. The replica is powered (rep_en_o = 1) and its code searched from
//      mid-code 16: wait RepSettle cycles after each code change, strobe the comparator (cal_strobe_o,
//      one cycle), wait ResolveCycles, read cal. cal = 1 means vrep > vhalf: the replica's
//      resistance is below the reference, the code is too high. The search steps one code at a
//      time in the direction of the first decision until the decision changes; it keeps the lowest
//      code at which cal reads 1 (the replica carries half a unit leg more than the termination, so
//      that code is the termination's code nearest the reference). At a rail with no change it
//      strobes again. Time-out: TermLimit decisions with no change of decision; it sets the
//      termination flag and leaves mid-code 16. The replica is powered off after this step.
//   2. Delay trims from the phase-error comparator. Phase 0 is the reference and its trim stays at
//      mid-code 16 (only the three other edges set the four UI widths). Edge k is the rising edge
//      of phase 90k; UI k runs from edge k to edge k+1. Three visits, each asking the phase
//      detector (through sel_o = {s1, s0}) whether its first interval is the wider, and trimming
//      the edge between its two intervals:
//        sel 0: UI0+UI1 against UI2+UI3 (the two half periods)  -> edge 2, trim180
//        sel 1: UI0 against UI1                                 -> edge 1, trim90
//        sel 2: UI2 against UI3                                 -> edge 3, trim270
//        (sel 3: UI1+UI2 against UI3+UI0, not used by the sequencer)
//      The 180-degree edge first, then the two that halve each half period, so that the errors of
//      the three do not add up along the period. pe = 1 means the first interval is the wider:
//      the edge between them is late, its delay code too high. Each visit is the same search as
//      step 1 (PdSettle cycles after each change, pe_strobe_o, ResolveCycles, read pe) from the
//      trim's present code, keeping the lowest code at which pe reads 1; TrimRounds passes repeat
//      the three visits. A code step moves an edge by one delay step d, so a visit's difference
//      moves by 2d a code, and the lowest code reading 1 leaves it between 0 and 2d past balance
//      (d on average, of the same sign at every visit: about 1.5 d of UI spread from this alone).
//      For edges 1 and 3 the reference edge 0 moves too: its code is one higher (trim0_o = 17)
//      during their visits, which takes d off their difference, and the code kept is one below
//      the lowest code reading 1 there; with the reference back at 16 the difference is then
//      within d of balance either way (the nearest code, as rounding is to truncation). Edge 2's
//      difference, (UI0+UI1) - (UI2+UI3), moves by 2d for edge 0 as well and keeps the lowest code
//      reading 1. Where trim0 is overridden in its register (ref_fixed_i) the reference does not
//      move and edges 1 and 3 keep the lowest code reading 1. Time-out: TrimLimit decisions in one
//      visit with no change of decision; it sets that trim's flag, leaves it at mid-code 16, and
//      skips it after.
//   3. Boost code: the model's choice, written by software into BOOST with its valid bit. The step
//      applies it as soon as valid is set; time-out: BoostLimit word cycles without it, which sets
//      the boost flag and leaves code 0 (no boost). The register block clears valid at a start
//      when its code was the last training's (bbtx_regs, BOOST.valid), so a retraining waits here
//      for a new code.
//   Then done. A step whose code is overridden in its register is skipped (no strobe).
//
// All counts are word cycles (1.28 ns) or comparator decisions.

`timescale 1ns / 1ps
`default_nettype none

module bbtx_seq (
  input  logic        clk_i,          // word clock, 781.25 MHz
  input  logic        rst_ni,
  input  logic        start_i,        // one-cycle pulse: start training (ignored while busy)
  input  logic        term_skip_i,    // the termination code is overridden: no calibration
  input  logic [2:0]  trim_skip_i,    // bit k-1: trim k (phase 90k) is overridden, not trimmed
  input  logic        ref_fixed_i,    // trim0 is overridden: the reference edge does not move
  input  logic [2:0]  boost_code_i,   // BOOST.code, the model's choice
  input  logic        boost_valid_i,  // BOOST.valid (or its override)
  input  logic [7:0]  term_limit_i,   // decisions
  input  logic [7:0]  trim_limit_i,   // decisions a visit
  input  logic [15:0] boost_limit_i,  // word cycles
  input  logic [7:0]  rep_settle_i,   // word cycles
  input  logic [7:0]  pd_settle_i,    // word cycles
  input  logic [3:0]  trim_rounds_i,  // passes over the three trimmed edges (0 counts as 1)
  input  logic        cal_i,          // synchronised calibration comparator
  input  logic        pe_i,           // synchronised phase-error comparator
  output logic [4:0]  term_code_o,
  output logic [4:0]  trim0_o,
  output logic [4:0]  trim90_o,
  output logic [4:0]  trim180_o,
  output logic [4:0]  trim270_o,
  output logic [2:0]  boost_code_o,
  output logic [1:0]  sel_o,          // {s1, s0}
  output logic        cal_strobe_o,
  output logic        pe_strobe_o,
  output logic        rep_en_o,
  output logic        busy_o,
  output logic        done_o,
  output logic [4:0]  timeout_o,      // {boost, trim270, trim180, trim90, term}
  output logic [31:0] cycles_o,       // word cycles of the last training, start to done
  output logic [3:0]  state_o
);

  import bbtx_pkg::*;

  typedef enum logic [3:0] {
    StIdle        = 4'd0,
    StTermSettle  = 4'd1,
    StTermStrobe  = 4'd2,
    StTermResolve = 4'd3,
    StTermDecide  = 4'd4,
    StTrimFirst   = 4'd5,
    StTrimSettle  = 4'd6,
    StTrimStrobe  = 4'd7,
    StTrimResolve = 4'd8,
    StTrimDecide  = 4'd9,
    StBoost       = 4'd10,
    StDone        = 4'd11
  } state_e;

  state_e      state_q, state_d;
  logic [15:0] cnt_q, cnt_d;        // settle, resolve and boost-wait counter
  logic [7:0]  tries_q, tries_d;    // decisions in this search
  logic        first_q, first_d;    // no decision yet in this search
  logic        up_q, up_d;          // direction of this search
  logic [4:0]  term_q, term_d;
  logic [3:0][4:0] trim_q, trim_d;  // index k: phase 90k
  logic [2:0]  boost_q, boost_d;
  logic [1:0]  visit_q, visit_d;    // trim visit of this pass, 0..2 (edges 2, 1, 3)
  logic [3:0]  round_q, round_d;
  logic        to_term_q, to_term_d;    // time-out flags
  logic [2:0]  to_trim_q, to_trim_d;    // bit k-1: edge k
  logic        to_boost_q, to_boost_d;
  logic        done_q, done_d;
  logic        rep_en_q, rep_en_d;
  logic        cal_strobe_q, cal_strobe_d;
  logic        pe_strobe_q, pe_strobe_d;
  logic [1:0]  sel_q, sel_d;
  logic [31:0] cycles_q, cycles_d;
  logic        ref_up_q, ref_up_d;  // the reference edge one code up (the visits of edges 1 and 3)

  // The edge each visit trims: visit 0 the 180-degree edge (the two half periods), visit 1 the
  // 90-degree edge (UI 0 against UI 1), visit 2 the 270-degree edge (UI 2 against UI 3). The
  // select sel_o of a visit is its number.
  function automatic logic [1:0] visit_edge(input logic [1:0] visit);
    unique case (visit)
      2'd0:    return 2'd2;
      2'd1:    return 2'd1;
      default: return 2'd3;
    endcase
  endfunction

  // The first visit at or after `from` whose edge is still trimmed (bit e-1 of `active` for edge
  // e); 3 if none.
  function automatic logic [1:0] next_visit(input logic [2:0] from, input logic [2:0] active);
    logic [1:0] result;
    result = 2'd3;
    for (int v = 2; v >= 0; v--) begin
      if (active[visit_edge(2'(v)) - 2'd1] && (v >= int'(from))) begin
        result = 2'(v);
      end
    end
    return result;
  endfunction

  // One decision of the tracking search, from the comparator's 1 (`down`: the code is too high).
  // While the decision keeps its direction the code steps on (and stays put at a rail); when it
  // changes, the search has found the crossing and keeps, of the two codes either side of it, the
  // one that reads 1 (the lowest code at which the comparator reads 1).
  logic [1:0] edge_cur;  // the edge this visit trims
  logic [4:0] cur_code, step_next, step_final;
  logic       decide_down, want_up, step_found;

  assign edge_cur    = visit_edge(visit_q);
  assign cur_code    = (state_q == StTermDecide) ? term_q : trim_q[edge_cur];
  assign decide_down = (state_q == StTermDecide) ? cal_i : pe_i;
  assign want_up     = ~decide_down;
  assign step_found  = ~first_q & (want_up != up_q);
  assign step_next   = want_up ? ((cur_code == 5'd31) ? cur_code : cur_code + 5'd1)
                               : ((cur_code == 5'd0) ? cur_code : cur_code - 5'd1);
  assign step_final  = up_q ? cur_code : cur_code + 5'd1;
  // with the reference one code up, the code kept is one below (at 0 it stays 0)
  logic [4:0] trim_final;
  assign trim_final  = (ref_up_q && step_final != 5'd0) ? step_final - 5'd1 : step_final;

  logic [2:0] active;  // bit e-1: edge e still trimmed
  logic [1:0] nxt;

  always_comb begin
    state_d      = state_q;
    cnt_d        = cnt_q;
    tries_d      = tries_q;
    first_d      = first_q;
    up_d         = up_q;
    term_d       = term_q;
    trim_d       = trim_q;
    boost_d      = boost_q;
    visit_d      = visit_q;
    round_d      = round_q;
    to_term_d    = to_term_q;
    to_trim_d    = to_trim_q;
    to_boost_d   = to_boost_q;
    done_d       = done_q;
    rep_en_d     = rep_en_q;
    sel_d        = sel_q;
    cycles_d     = cycles_q;
    cal_strobe_d = 1'b0;
    pe_strobe_d  = 1'b0;
    active       = 3'b000;
    nxt          = 2'd3;

    if (state_q != StIdle) begin
      cycles_d = cycles_q + 32'd1;
    end

    unique case (state_q)
      StIdle: begin
        if (start_i) begin
          to_term_d  = 1'b0;
          to_trim_d  = 3'b000;
          to_boost_d = 1'b0;
          done_d    = 1'b0;
          cycles_d  = 32'd0;
          term_d    = TermMidCode;
          trim_d    = {4{TrimMidCode}};
          first_d   = 1'b1;
          up_d      = 1'b0;
          tries_d   = 8'd0;
          cnt_d     = 16'd0;
          if (!term_skip_i) begin
            rep_en_d = 1'b1;
            state_d  = StTermSettle;
          end else begin
            state_d  = StTrimFirst;
          end
        end
      end

      // ---- termination calibration ----
      StTermSettle: begin
        if (cnt_q >= {8'd0, rep_settle_i}) begin
          cnt_d   = 16'd0;
          state_d = StTermStrobe;
        end else begin
          cnt_d = cnt_q + 16'd1;
        end
      end
      StTermStrobe: begin
        cal_strobe_d = 1'b1;
        cnt_d        = 16'd0;
        state_d      = StTermResolve;
      end
      StTermResolve: begin
        if (cnt_q >= 16'(ResolveCycles - 1)) begin
          cnt_d   = 16'd0;
          state_d = StTermDecide;
        end else begin
          cnt_d = cnt_q + 16'd1;
        end
      end
      StTermDecide: begin
        tries_d = tries_q + 8'd1;
        cnt_d   = 16'd0;
        if (step_found) begin
          term_d   = step_final;
          rep_en_d = 1'b0;
          state_d  = StTrimFirst;
        end else if ({1'b0, tries_q} + 9'd1 >= {1'b0, term_limit_i}) begin
          term_d       = TermMidCode;
          to_term_d    = 1'b1;
          rep_en_d     = 1'b0;
          state_d      = StTrimFirst;
        end else begin
          term_d  = step_next;
          up_d    = want_up;
          first_d = 1'b0;
          state_d = StTermSettle;
        end
      end

      // ---- delay trims ----
      StTrimFirst: begin
        round_d = 4'd0;
        first_d = 1'b1;
        tries_d = 8'd0;
        cnt_d   = 16'd0;
        active  = ~trim_skip_i & ~to_trim_q;
        nxt     = next_visit(3'd0, active);
        if (nxt != 2'd3) begin
          visit_d = nxt;
          sel_d   = nxt;
          state_d = StTrimSettle;
        end else begin
          state_d = StBoost;
        end
      end
      StTrimSettle: begin
        if (cnt_q >= {8'd0, pd_settle_i}) begin
          cnt_d   = 16'd0;
          state_d = StTrimStrobe;
        end else begin
          cnt_d = cnt_q + 16'd1;
        end
      end
      StTrimStrobe: begin
        pe_strobe_d = 1'b1;
        cnt_d       = 16'd0;
        state_d     = StTrimResolve;
      end
      StTrimResolve: begin
        if (cnt_q >= 16'(ResolveCycles - 1)) begin
          cnt_d   = 16'd0;
          state_d = StTrimDecide;
        end else begin
          cnt_d = cnt_q + 16'd1;
        end
      end
      StTrimDecide: begin
        tries_d = tries_q + 8'd1;
        cnt_d   = 16'd0;
        if (!step_found && ({1'b0, tries_q} + 9'd1 < {1'b0, trim_limit_i})) begin
          // keep searching this visit's edge
          trim_d[edge_cur] = step_next;
          up_d           = want_up;
          first_d        = 1'b0;
          state_d        = StTrimSettle;
        end else begin
          if (step_found) begin
            trim_d[edge_cur] = trim_final;
          end else begin
            trim_d[edge_cur]            = TrimMidCode;
            to_trim_d[edge_cur - 2'd1] = 1'b1;
          end
          // the next edge of this pass, or the first of the next pass
          first_d = 1'b1;
          tries_d = 8'd0;
          active  = ~trim_skip_i & ~to_trim_d;
          nxt     = next_visit({1'b0, visit_q} + 3'd1, active);
          if (nxt == 2'd3) begin
            round_d = round_q + 4'd1;
            if (round_q + 4'd1 >= trim_rounds_i) begin
              nxt = 2'd3;
            end else begin
              nxt = next_visit(3'd0, active);
            end
          end
          if (nxt != 2'd3) begin
            visit_d = nxt;
            sel_d   = nxt;
            state_d = StTrimSettle;
          end else begin
            state_d = StBoost;
          end
        end
      end

      // ---- boost code ----
      StBoost: begin
        if (boost_valid_i) begin
          boost_d = boost_code_i;
          state_d = StDone;
        end else if (cnt_q >= boost_limit_i) begin
          boost_d      = BoostSafeCode;
          to_boost_d   = 1'b1;
          state_d      = StDone;
        end else begin
          cnt_d = cnt_q + 16'd1;
        end
      end

      StDone: begin
        done_d  = 1'b1;
        sel_d   = 2'd0;
        state_d = StIdle;
      end

      default: begin
        state_d  = StIdle;
        rep_en_d = 1'b0;
      end
    endcase

    // The reference edge is one code up while a visit of edge 1 or 3 searches.
    ref_up_d = ~ref_fixed_i && (visit_d != 2'd0) &&
               (state_d == StTrimSettle || state_d == StTrimStrobe ||
                state_d == StTrimResolve || state_d == StTrimDecide);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StIdle;
      cnt_q        <= 16'd0;
      tries_q      <= 8'd0;
      first_q      <= 1'b1;
      up_q         <= 1'b0;
      term_q       <= TermMidCode;
      trim_q       <= {4{TrimMidCode}};
      boost_q      <= BoostSafeCode;
      visit_q      <= 2'd0;
      round_q      <= 4'd0;
      to_term_q    <= 1'b0;
      to_trim_q    <= 3'b000;
      to_boost_q   <= 1'b0;
      done_q       <= 1'b0;
      rep_en_q     <= 1'b0;
      cal_strobe_q <= 1'b0;
      pe_strobe_q  <= 1'b0;
      sel_q        <= 2'd0;
      cycles_q     <= 32'd0;
      ref_up_q     <= 1'b0;
    end else begin
      state_q      <= state_d;
      cnt_q        <= cnt_d;
      tries_q      <= tries_d;
      first_q      <= first_d;
      up_q         <= up_d;
      term_q       <= term_d;
      trim_q       <= trim_d;
      boost_q      <= boost_d;
      visit_q      <= visit_d;
      round_q      <= round_d;
      to_term_q    <= to_term_d;
      to_trim_q    <= to_trim_d;
      to_boost_q   <= to_boost_d;
      done_q       <= done_d;
      rep_en_q     <= rep_en_d;
      cal_strobe_q <= cal_strobe_d;
      pe_strobe_q  <= pe_strobe_d;
      sel_q        <= sel_d;
      cycles_q     <= cycles_d;
      ref_up_q     <= ref_up_d;
    end
  end

  assign term_code_o  = term_q;
  assign trim0_o      = ref_up_q ? trim_q[0] + 5'd1 : trim_q[0];
  assign trim90_o     = trim_q[1];
  assign trim180_o    = trim_q[2];
  assign trim270_o    = trim_q[3];
  assign boost_code_o = boost_q;
  assign sel_o        = sel_q;
  assign cal_strobe_o = cal_strobe_q;
  assign pe_strobe_o  = pe_strobe_q;
  assign rep_en_o     = rep_en_q;
  assign busy_o       = (state_q != StIdle);
  assign done_o       = done_q;
  assign timeout_o    = {to_boost_q, to_trim_q, to_term_q};
  assign cycles_o     = cycles_q;
  assign state_o      = state_q;

endmodule

`default_nettype wire
