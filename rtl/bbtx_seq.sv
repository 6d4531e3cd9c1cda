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
//   2. Delay trims from the UI detector at the pads (phase_det: pd_sense and cmp). Phase 0 is the
//      reference: its trim stays at mid-code 16. Edge k is the rising edge of phase 90k, where the
//      pads' UI k starts (mux4 starts UI k on the rise of ck(90k)); b_k is its time at the pad. The
//      detector reads the sign of the pads' mean over a 4-UI pattern, which the logic's own word
//      source sends on every UI group while this step runs (pattern_o, pattern_en_o: bit k of the
//      pattern is UI k, and bit 4m+k of every word is UI k). Three visits, each a pattern and its
//      inverse (written UI 0 first):
//        V0: 1100 and 0011, moving trim180           (the high time of 1100 is b2 - b0)
//        V1: 0110 and 1001, moving trim270           (b3 - b1)
//        V2: 1010 and 0101, moving trim90 and trim270 together, by the same code offset, so that
//            V1's difference stays                   (b1 - b0 + b3 - b2)
//      Each pattern's high time grows with its moved edge's code, so pe = 1 on the pattern, and
//      pe = 0 on its inverse, say "the moved edge is late". For each of the two patterns, in that
//      order, the search walks one code at a time from the present code (PdSettle cycles after
//      each change of code or pattern, pe_strobe_o, ResolveCycles, read pe) in the direction of
//      its first decision, as the termination search does, until the decision changes; it keeps
//      the turn code u, the lowest code at which the decision says "late". The inverse's search
//      starts where the pattern's stopped. Each u is the first code past its pattern's crossing
//      (u - 1 <= c < u for a crossing at c; u is 1 or more, as a search that stepped down to it
//      stood on u - 1), so the balance, the middle c* of the two crossings, lies in
//      [(u_p + u_i) / 2 - 1, (u_p + u_i) / 2). The visit's code is the whole code nearest it:
//        - u_p + u_i odd: code = (u_p + u_i) >> 1, exact (c* lies within half a code of it).
//        - u_p + u_i even, 2 m (a tie: c* in [m - 1, m), between m - 1 and m): two half-code
//          readings decide, the inverse's at u_i - 1/2, then the pattern's at u_p - 1/2, one
//          decision each (PdSettle word cycles after the change, as every decision). A "late" there
//          says that pattern's crossing lies in the lower half of its step (c < u - 1/2), "not
//          late" the upper half. With f = c - (u - 1) for each, c* = m - 1 + (f_p + f_i) / 2:
//            both upper (f_p, f_i >= 1/2): c* >= m - 1/2, code m, exact;
//            both lower (f_p, f_i < 1/2):  c* <  m - 1/2, code m - 1, exact;
//            mixed (one of each):          c* in [m - 3/4, m - 1/4): the readings cannot tell;
//                                          code m (the rule's former choice), |code - c*| < 3/4.
//          So |code - c*| < 3/4 of a code in every case (it was < 1 with every tie taken up), and
//          the code is the nearest whole code whenever the two readings agree.
//      A half-code reading: the moved trim alternates between two adjacent codes, u - 1 and u, on
//      successive word cycles (dith_q; the register holds u - 1 and the pin adds the dither, so
//      the trims stay 5 bits), while the pattern runs on every UI group. In V2's pair trim270
//      alternates with trim90, in step, both one code up in the same words. It is honest: the
//      dither is a real pattern on the real trim pins, and the detector reads what it always reads,
//      the mean of the pads' pattern over many words. pd_sense's two RC sections (poles near 4.0
//      and 1.5 ns against the 1.28 ns word) average the two codes' readings to their mean, and the
//      decision is settled as every other one (PdSettle, the same count). What the sections leave
//      of the dither at a strobe is a ripple of 1.2 / 0.6 / 2.6 % of half the two codes'
//      difference at tt / ss / ff (the network's values at each corner's scales, a computation,
//      not a simulation; the logic bench's tb models the ladder and fails a case whose ripple at a
//      strobe reaches the reading's distance from the comparator's offset). A reading the ripple
//      turns is one whose crossing lies within that fraction of a code of the half code, where
//      either half is as near.
//      The comparator's offset, the pads' and pd_sense's offsets and the driver's pulse-width
//      distortion shift the pattern's reading and
//      its inverse's alike, so they move the two crossings by equal amounts in opposite directions
//      and leave the middle. V2 moves trim90 (its lead code, whose codes the u's and the rails are)
//      and trim270 by the same step; it stops at a rail when either reaches one; its code moves
//      trim270 by what it moves trim90 (limited to 0..31). The three visits repeat TrimRounds
//      passes (each search from the codes the last left; the reset value is one pass). Order: V0
//      first (b2 alone), then V1 and V2, which halve each half period; V2's reading holds b2 and b0,
//      which V0 has set. The visits are decoupled in that order: V0 moves only b2; V1 sets b3 - b1,
//      which neither V0 nor V2 moves (V2 moves b1 and b3 together); V2 sets b1 + b3 with b2 fixed.
//      So one pass reaches the rule's codes, up to the unequal steps of phases 90 and 270 under
//      mismatch (a fraction of a step on b3 - b1 at a V2 move of a few codes); a second pass starts
//      its searches where V2 left the pair, nearer a rail, and a search that needs a turn past a
//      rail times out there (failure note 147).
//      Time-out, one a visit: TrimLimit decisions in one search with no change of decision. It ends
//      the visit and sets its flag (V0: trim180, V1: trim270, V2: trim90) and its trim goes to
//      mid-code 16; at V2's time-out trim270 goes back to its code at the visit's start moved by
//      what trim90 moves (16 less its start code), so V1's difference stays. A timed-out visit
//      is skipped in the later passes.
//      Overrides: a trim overridden in its register is not moved, and a visit whose moved trim is
//      overridden is skipped (no strobe): trim180 overridden skips V0; trim270 overridden skips V1,
//      and V2 then moves trim90 alone (as it does when V1 has timed out); trim90 overridden skips
//      V2 (V1 still sets trim270 against the overridden trim90, and V2 would undo that).
//   3. Boost code: the model's choice, written by software into BOOST with its valid bit. The step
//      applies it as soon as valid is set; time-out: BoostLimit word cycles without it, which sets
//      the boost flag and leaves code 0 (no boost). The register block clears valid at a start
//      when its code was the last training's (bbtx_regs, BOOST.valid), so a retraining waits here
//      for a new code.
//   Then done. A step whose codes are all overridden in their registers is skipped (no strobe).
//
// The half-rate mode (half_i, CTRL.half = 1: 12.5 Gb/s, each bit in two of mux4's UIs, d0 = d1 and
// d2 = d3 of each 4-UI group): the same three steps, with the trim step V0 alone. The mode's data
// edges come only from the rises of ck0 and ck180, so its two UIs are b2 - b0 and b0 + 160 ps - b2,
// and V0 (1100 / 0011, which in the mode is the bit pattern 10 / 01) sets trim180 against phase 0
// as in 25 Gb/s; each of its passes is V0 (TrimRounds passes of V0). V1 and V2 are skipped as
// a visit whose trim is overridden is (no strobe, no flag): in the mode the rises of ck90 and ck270
// only hand a bit to its repeat within mux4 (UI 1 repeats UI 0, UI 3 repeats UI 2), where the pad
// makes no edge, so there is nothing at the pad for the detector to read and no UI their codes
// set. trim90 and trim270 stay at mid-code 16 (or their overrides), where every start puts them:
// the corrector's nominal rise between its neighbours, with the trim's whole range on either side,
// so that a hand-over moved by the quadrature error still falls inside its UI pair. The termination
// step and the boost step are those of 25 Gb/s (the boost step waits for the model's code of the
// mode: bbtx_regs clears BOOST.valid at a start made by a change of mode). half_i holds through a
// training (bbtx_regs changes it only while the sequencer is idle and no start is pending).
//
// The turn codes of each visit's last two searches (0 until a search of this training turns) and
// the pattern in progress are read in the TRAIN, TURNA and TURNB registers (bbtx_regs).
//
// All counts are word cycles (1.28 ns) or comparator decisions.

`timescale 1ns / 1ps
`default_nettype none

module bbtx_seq (
  input  logic        clk_i,          // word clock, 781.25 MHz
  input  logic        rst_ni,
  input  logic        start_i,        // one-cycle pulse: start training (ignored while busy)
  input  logic        half_i,         // the half-rate mode: the trim step is V0 alone
  input  logic        term_skip_i,    // the termination code is overridden: no calibration
  input  logic [2:0]  trim_skip_i,    // bit k-1: trim k (phase 90k) is overridden, not trimmed
  input  logic [2:0]  boost_code_i,   // BOOST.code, the model's choice
  input  logic        boost_valid_i,  // BOOST.valid (or its override)
  input  logic [7:0]  term_limit_i,   // decisions
  input  logic [7:0]  trim_limit_i,   // decisions of one search
  input  logic [15:0] boost_limit_i,  // word cycles
  input  logic [7:0]  rep_settle_i,   // word cycles
  input  logic [7:0]  pd_settle_i,    // word cycles
  input  logic [3:0]  trim_rounds_i,  // passes over the three visits (0 counts as 1)
  input  logic        cal_i,          // synchronised calibration comparator
  input  logic        pe_i,           // synchronised phase-error comparator
  output logic [4:0]  term_code_o,
  output logic [4:0]  trim0_o,
  output logic [4:0]  trim90_o,
  output logic [4:0]  trim180_o,
  output logic [4:0]  trim270_o,
  output logic [2:0]  boost_code_o,
  output logic [3:0]  pattern_o,      // the training pattern, bit k = UI k
  output logic        pattern_en_o,   // 1: the word source sends pattern_o on every UI group
  output logic        cal_strobe_o,
  output logic        pe_strobe_o,
  output logic        rep_en_o,
  output logic        busy_o,
  output logic        done_o,
  output logic [4:0]  timeout_o,      // {boost, trim270, trim180, trim90, term}
  output logic [31:0] cycles_o,       // word cycles of the last training, start to done
  output logic [3:0]  state_o,
  output logic [1:0]  visit_o,        // the visit in progress (or last run)
  output logic        inverse_o,      // 1: the search of the visit's inverse pattern
  output logic        pair_o,         // 1: V2 moves trim270 with trim90
  output logic [2:0]  turned_o,       // bit v: both turn codes of visit v found in this training
  output logic [5:0][4:0] turn_o      // index 2v: visit v's pattern, 2v+1: its inverse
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
  logic [1:0]  visit_q, visit_d;    // visit of this pass, 0..2
  logic        inv_q, inv_d;        // 0: the visit's pattern, 1: its inverse
  logic        pair_q, pair_d;      // V2 moves trim270 with trim90
  logic [4:0]  lead0_q, lead0_d;    // the leading trim's code at the visit's start
  logic [4:0]  part0_q, part0_d;    // trim270's code at V2's start
  logic [5:0][4:0] turn_q, turn_d;  // turn codes, index 2v + inverse
  logic [2:0]  turned_q, turned_d;
  logic        half_q, half_d;      // a half-code reading of this visit in progress (its trims dither)
  logic        dith_q, dith_d;      // the dither's phase: 1 puts the dithered trims one code up
  logic        hup_q, hup_d;        // the inverse's half-code reading: its crossing in the upper half
  logic [3:0]  round_q, round_d;
  logic        to_term_q, to_term_d;    // time-out flags
  logic [2:0]  to_trim_q, to_trim_d;    // bit k-1: trim k (V0: 180, V1: 270, V2: 90)
  logic        to_boost_q, to_boost_d;
  logic        done_q, done_d;
  logic        rep_en_q, rep_en_d;
  logic        cal_strobe_q, cal_strobe_d;
  logic        pe_strobe_q, pe_strobe_d;
  logic [3:0]  pat_q, pat_d;
  logic        pat_en_q, pat_en_d;
  logic [31:0] cycles_q, cycles_d;

  // The trim each visit moves (its lead): V0 trim180, V1 trim270, V2 trim90.
  function automatic logic [1:0] visit_edge(input logic [1:0] visit);
    unique case (visit)
      2'd0:    return 2'd2;
      2'd1:    return 2'd3;
      default: return 2'd1;
    endcase
  endfunction

  // The visit's pattern (bit k = UI k), or its inverse.
  function automatic logic [3:0] visit_pattern(input logic [1:0] visit, input logic inv);
    logic [3:0] p;
    unique case (visit)
      2'd0:    p = PatV0;
      2'd1:    p = PatV1;
      default: p = PatV2;
    endcase
    return inv ? ~p : p;
  endfunction

  // Whether a visit runs, from the trims not overridden (skip, bit k-1 for trim k) and not timed
  // out (flags, the same bits): V0 needs trim180, V1 trim270, V2 trim90.
  function automatic logic [2:0] active_visits(input logic [2:0] skip, input logic [2:0] flags);
    logic [2:0] free;
    free = ~skip & ~flags;
    // {V2: trim90 (bit 0), V1: trim270 (bit 2), V0: trim180 (bit 1)}
    return ((free & 3'b001) << 2) | ((free & 3'b110) >> 1);
  endfunction

  // V2 moves trim270 with trim90 when trim270 is trained (not overridden, not timed out).
  function automatic logic trim270_free(input logic [2:0] skip, input logic [2:0] flags);
    return |(~skip & ~flags & 3'b100);
  endfunction

  // A trim's code by its index (a variable select, for the functions' callers in always_comb).
  function automatic logic [4:0] pick(input logic [3:0][4:0] trims, input logic [1:0] k);
    return trims[k];
  endfunction

  // The first active visit at or after `from`; 3 if none.
  function automatic logic [1:0] next_visit(input logic [2:0] from, input logic [2:0] active);
    logic [1:0] result;
    result = 2'd3;
    for (int v = 2; v >= 0; v--) begin
      if (active[v] && (v >= int'(from))) begin
        result = 2'(v);
      end
    end
    return result;
  endfunction

  // One decision of the tracking search, from the comparator (`late`: the code is too high).
  // While the decision keeps its direction the code steps on (and stays put at a rail); when it
  // changes, the search has found the crossing and keeps, of the two codes either side of it, the
  // one that reads "late" (the lowest code at which it does).
  logic [1:0] edge_cur;   // the leading trim of this visit
  logic [4:0] cur_code, part_code, step_next, step_final, mid_code;
  logic       late, want_up, step_found, rail_up, rail_dn, pair_now;
  logic [5:0] turn_sum;
  logic [4:0] tie_code, u_pat, u_inv;
  logic [5:0] mid_sum;
  logic       tie_odd;

  assign edge_cur   = visit_edge(visit_q);
  assign pair_now   = pair_q && (visit_q == 2'd2) && (state_q != StTermDecide);
  assign cur_code   = (state_q == StTermDecide) ? term_q : trim_q[edge_cur];
  assign part_code  = trim_q[3];
  assign late       = (state_q == StTermDecide) ? cal_i : (inv_q ? ~pe_i : pe_i);
  assign want_up    = ~late;
  assign step_found = ~first_q & (want_up != up_q);
  assign rail_up    = (cur_code == 5'd31) || (pair_now && part_code == 5'd31);
  assign rail_dn    = (cur_code == 5'd0) || (pair_now && part_code == 5'd0);
  assign step_next  = want_up ? (rail_up ? cur_code : cur_code + 5'd1)
                              : (rail_dn ? cur_code : cur_code - 5'd1);
  assign step_final = up_q ? cur_code : cur_code + 5'd1;
  // the visit's code: the middle of the two turn codes, (u_pattern + u_inverse) >> 1, when their sum
  // is odd; when it is even (2 m), m or m - 1 from the two half-code readings (tie_code)
  assign u_pat      = turn_q[{visit_q, 1'b0}];
  assign u_inv      = turn_q[{visit_q, 1'b1}];
  assign turn_sum   = {1'b0, u_pat} + {1'b0, u_inv};
  assign mid_sum    = {1'b0, u_pat} + {1'b0, step_final};
  assign mid_code   = mid_sum[5:1];
  assign tie_odd    = step_final[0] ^ u_pat[0];
  // both half-code readings lower: m - 1; both upper, or mixed: m
  assign tie_code   = (!hup_q && !want_up) ? turn_sum[5:1] - 5'd1 : turn_sum[5:1];

  // a code one up when `on` (held at 31: a half-code reading's lower code is at most 30, since its
  // upper code is a turn code that the search stood on, so the hold is never reached)
  function automatic logic [4:0] up_one(input logic [4:0] code, input logic on);
    return (on && code != 5'd31) ? code + 5'd1 : code;
  endfunction

  // trim270 moved by what trim90 moves (V2), limited to 0..31
  function automatic logic [4:0] moved_by(input logic [4:0] code, input logic [4:0] to, input logic [4:0] from);
    logic signed [6:0] x;
    x = $signed({2'b00, code}) + $signed({2'b00, to}) - $signed({2'b00, from});
    if (x < 0) return 5'd0;
    if (x > 31) return 5'd31;
    return 5'(x);
  endfunction

  logic [2:0] active;
  logic [1:0] nxt;
  logic       end_visit;
  // The trims the trim step does not move: those overridden, and in the half-rate mode trim90 and
  // trim270 (bit k-1: trim k), whose visits V2 and V1 are then skipped as an override skips them.
  logic [2:0] skip_now;

  assign skip_now = trim_skip_i | {half_i, 1'b0, half_i};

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
    inv_d        = inv_q;
    pair_d       = pair_q;
    lead0_d      = lead0_q;
    part0_d      = part0_q;
    turn_d       = turn_q;
    turned_d     = turned_q;
    half_d       = half_q;
    dith_d       = half_q ? ~dith_q : 1'b0;
    hup_d        = hup_q;
    round_d      = round_q;
    to_term_d    = to_term_q;
    to_trim_d    = to_trim_q;
    to_boost_d   = to_boost_q;
    done_d       = done_q;
    rep_en_d     = rep_en_q;
    pat_d        = pat_q;
    pat_en_d     = pat_en_q;
    cycles_d     = cycles_q;
    cal_strobe_d = 1'b0;
    pe_strobe_d  = 1'b0;
    active       = 3'b000;
    nxt          = 2'd3;
    end_visit    = 1'b0;

    if (state_q != StIdle) begin
      cycles_d = cycles_q + 32'd1;
    end

    unique case (state_q)
      StIdle: begin
        if (start_i) begin
          to_term_d  = 1'b0;
          to_trim_d  = 3'b000;
          to_boost_d = 1'b0;
          done_d     = 1'b0;
          cycles_d   = 32'd0;
          term_d     = TermMidCode;
          trim_d     = {4{TrimMidCode}};
          turned_d   = 3'b000;
          turn_d     = '0;
          first_d    = 1'b1;
          up_d       = 1'b0;
          tries_d    = 8'd0;
          cnt_d      = 16'd0;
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
          term_d    = TermMidCode;
          to_term_d = 1'b1;
          rep_en_d  = 1'b0;
          state_d   = StTrimFirst;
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
        inv_d   = 1'b0;
        active  = active_visits(skip_now, to_trim_q);
        nxt     = next_visit(3'd0, active);
        if (nxt != 2'd3) begin
          visit_d  = nxt;
          pair_d   = trim270_free(skip_now, to_trim_q);
          lead0_d  = pick(trim_q, visit_edge(nxt));
          part0_d  = pick(trim_q, 2'd3);
          pat_d    = visit_pattern(nxt, 1'b0);
          pat_en_d = 1'b1;
          state_d  = StTrimSettle;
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
        if (half_q && inv_q) begin
          // the inverse's half-code reading at u_i - 1/2: then the pattern's at u_p - 1/2
          hup_d   = want_up;
          trim_d[edge_cur] = u_pat - 5'd1;
          if (pair_now) begin
            trim_d[3] = moved_by(part_code, u_pat - 5'd1, cur_code);
          end
          inv_d   = 1'b0;
          pat_d   = visit_pattern(visit_q, 1'b0);
          state_d = StTrimSettle;
        end else if (half_q) begin
          // the pattern's half-code reading: the visit's code from the two (tie_code)
          half_d           = 1'b0;
          trim_d[edge_cur] = tie_code;
          if (pair_now) begin
            trim_d[3] = moved_by(part_code, tie_code, cur_code);
          end
          end_visit = 1'b1;
        end else if (!step_found && ({1'b0, tries_q} + 9'd1 < {1'b0, trim_limit_i})) begin
          // keep searching: the leading trim (and, in V2's pair, trim270 with it) steps
          trim_d[edge_cur] = step_next;
          if (pair_now) begin
            trim_d[3] = moved_by(part_code, step_next, cur_code);
          end
          up_d    = want_up;
          first_d = 1'b0;
          state_d = StTrimSettle;
        end else if (step_found && !inv_q) begin
          // the pattern's turn code; the inverse's search starts from here
          turn_d[{visit_q, 1'b0}] = step_final;
          inv_d   = 1'b1;
          first_d = 1'b1;
          tries_d = 8'd0;
          pat_d   = visit_pattern(visit_q, 1'b1);
          state_d = StTrimSettle;
        end else if (step_found) begin
          // both turn codes
          turn_d[{visit_q, 1'b1}] = step_final;
          turned_d[visit_q]       = 1'b1;
          if (tie_odd) begin
            // an odd sum: the visit's code is their middle, (u_p + u_i) >> 1
            trim_d[edge_cur] = mid_code;
            if (pair_now) begin
              trim_d[3] = moved_by(part_code, mid_code, cur_code);
            end
            end_visit = 1'b1;
          end else begin
            // an even sum, a tie: the inverse's half-code reading at u_i - 1/2 first (its pattern
            // is on), the trims dithering between u_i - 1 and u_i
            half_d           = 1'b1;
            trim_d[edge_cur] = step_final - 5'd1;
            if (pair_now) begin
              trim_d[3] = moved_by(part_code, step_final - 5'd1, cur_code);
            end
            first_d = 1'b1;
            state_d = StTrimSettle;
          end
        end else begin
          // time-out: the leading trim to mid-code 16; in V2's pair trim270 as trim90 moves
          trim_d[edge_cur] = TrimMidCode;
          if (pair_now) begin
            trim_d[3] = moved_by(part0_q, TrimMidCode, lead0_q);
          end
          to_trim_d[edge_cur - 2'd1] = 1'b1;
          end_visit = 1'b1;
        end
      end

      // ---- boost code ----
      StBoost: begin
        if (boost_valid_i) begin
          boost_d = boost_code_i;
          state_d = StDone;
        end else if (cnt_q >= boost_limit_i) begin
          boost_d    = BoostSafeCode;
          to_boost_d = 1'b1;
          state_d    = StDone;
        end else begin
          cnt_d = cnt_q + 16'd1;
        end
      end

      StDone: begin
        done_d  = 1'b1;
        state_d = StIdle;
      end

      default: begin
        state_d  = StIdle;
        rep_en_d = 1'b0;
        pat_en_d = 1'b0;
        pat_d    = 4'd0;
        half_d   = 1'b0;
      end
    endcase

    // a visit's end (its code, or its time-out): the next visit of this pass, or the first of the
    // next pass, or the boost step
    if (end_visit) begin
      first_d = 1'b1;
      tries_d = 8'd0;
      inv_d   = 1'b0;
      active  = active_visits(skip_now, to_trim_d);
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
        pair_d  = trim270_free(skip_now, to_trim_d);
        lead0_d = pick(trim_d, visit_edge(nxt));
        part0_d = pick(trim_d, 2'd3);
        pat_d   = visit_pattern(nxt, 1'b0);
        state_d = StTrimSettle;
      end else begin
        pat_en_d = 1'b0;
        pat_d    = 4'd0;
        state_d  = StBoost;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StIdle;
      term_q       <= TermMidCode;
      trim_q       <= {4{TrimMidCode}};
      boost_q      <= BoostSafeCode;
      visit_q      <= 2'd0;
      inv_q        <= 1'b0;
      pair_q       <= 1'b0;
      turn_q       <= '0;
      turned_q     <= 3'b000;
      half_q       <= 1'b0;
      dith_q       <= 1'b0;
      to_term_q    <= 1'b0;
      to_trim_q    <= 3'b000;
      to_boost_q   <= 1'b0;
      done_q       <= 1'b0;
      rep_en_q     <= 1'b0;
      cal_strobe_q <= 1'b0;
      pe_strobe_q  <= 1'b0;
      pat_q        <= 4'd0;
      pat_en_q     <= 1'b0;
      cycles_q     <= 32'd0;
    end else begin
      state_q      <= state_d;
      term_q       <= term_d;
      trim_q       <= trim_d;
      boost_q      <= boost_d;
      visit_q      <= visit_d;
      inv_q        <= inv_d;
      pair_q       <= pair_d;
      turn_q       <= turn_d;
      turned_q     <= turned_d;
      half_q       <= half_d;
      dith_q       <= dith_d;
      to_term_q    <= to_term_d;
      to_trim_q    <= to_trim_d;
      to_boost_q   <= to_boost_d;
      done_q       <= done_d;
      rep_en_q     <= rep_en_d;
      cal_strobe_q <= cal_strobe_d;
      pe_strobe_q  <= pe_strobe_d;
      pat_q        <= pat_d;
      pat_en_q     <= pat_en_d;
      cycles_q     <= cycles_d;
    end
  end

  // The searches' working registers take no reset: each is written before anything reads it, in
  // every training, so they map onto plain flops (no set/reset flop, no tie cell on its set pin).
  // The reset puts the sequencer in StIdle, which holds them and reads none of them, and the only
  // way out of StIdle is a start, which writes cnt (0), tries (0), first (1) and up (0). round is
  // read in StTrimDecide only, and every way into the trim searches passes StTrimFirst, which
  // writes it (0), as it writes cnt, tries and first again. up is read only through step_found and
  // step_final, in a decide state with first 0, and first is cleared only by a decision that writes
  // up. hup is read only at the pattern's half-code decision, and the inverse's, just before it,
  // writes it (half_q and dith_q, which reach the trim pins, keep the reset). lead0 and part0 are
  // read only at a visit's time-out and are written whenever a visit is
  // chosen (StTrimFirst, or the visit before's end in StTrimDecide). So after a reset at any time
  // no unknown or stale value of them reaches a decision or an output (the logic bench's reset
  // test counts unknown outputs; its mid-training reset case retrains after the reset). Every
  // register read on the bus, the codes, strobes, flags, the state and the turn codes keep the
  // asynchronous reset (their reset values are the register map's, bbtx_regs).
  always_ff @(posedge clk_i) begin
    cnt_q   <= cnt_d;
    tries_q <= tries_d;
    first_q <= first_d;
    up_q    <= up_d;
    lead0_q <= lead0_d;
    part0_q <= part0_d;
    round_q <= round_d;
    hup_q   <= hup_d;
  end

  assign term_code_o  = term_q;
  // The pins: the codes, and during a half-code reading the dithered trims (the leading trim, and in V2's
  // pair trim270 with it, in step) one code up in every other word cycle.
  logic [3:1] dith_k;
  assign dith_k[1] = half_q && dith_q && (edge_cur == 2'd1);
  assign dith_k[2] = half_q && dith_q && (edge_cur == 2'd2);
  assign dith_k[3] = half_q && dith_q && ((edge_cur == 2'd3) || pair_now);
  assign trim0_o      = trim_q[0];
  assign trim90_o     = up_one(trim_q[1], dith_k[1]);
  assign trim180_o    = up_one(trim_q[2], dith_k[2]);
  assign trim270_o    = up_one(trim_q[3], dith_k[3]);
  assign boost_code_o = boost_q;
  assign pattern_o    = pat_q;
  assign pattern_en_o = pat_en_q;
  assign cal_strobe_o = cal_strobe_q;
  assign pe_strobe_o  = pe_strobe_q;
  assign rep_en_o     = rep_en_q;
  assign busy_o       = (state_q != StIdle);
  assign done_o       = done_q;
  assign timeout_o    = {to_boost_q, to_trim_q, to_term_q};
  assign cycles_o     = cycles_q;
  assign state_o      = state_q;
  assign visit_o      = visit_q;
  assign inverse_o    = inv_q;
  assign pair_o       = pair_q;
  assign turned_o     = turned_q;
  assign turn_o       = turn_q;

endmodule

`default_nettype wire
