// tb: the self-checking logic bench of bandboost-tx, around models of the analog blocks.
//
// One case a simulation. The case and its model come from case_params.svh, which
// benches/logic/logic_bench.py writes into the case's run folder at run time (iverilog -I that
// folder); the PRBS cases also read expected.hex, the words of the Python reference
// (bandboost.prbs), from the same folder. The bench calls nothing outside this file and the RTL.
//
// Models (all advanced once a ckw cycle, 640 ps):
//   replica + calibration comparator: vrep(code) and vhalf from the replica's DC table at the
//     corner (transistors, written into case_params.svh); both nodes follow their targets with a
//     first-order lag REP_TAU_NS, and fall to 0 V while the replica is off (rep_en_o = 0). At a
//     rising cal_strobe_o the latched output cal becomes (vrep - vhalf > CAL_OFFSET_V) a resolve
//     time later, and holds until the next strobe.
//   the corrector and the UI detector at the pads (bandboost.corrector.Corrector, its fields written
//     into case_params.svh): the tb reads the pattern from what the RTL sends. Every ckw cycle it
//     takes the 16-bit word on d_o; when the word is one 4-bit group repeated (bit 4m+k = UI k of
//     the 4-UI period) that group is the pattern P, otherwise there is no pattern (pat_ok 0). Each
//     boundary k crosses the pad as a rise at PAD_RISEk_PS + dlyk_ps(trim_k) - DLY_REFk_PS and as
//     a fall at PAD_FALLk_PS + the same (the delay tables are each phase's rise delay by code,
//     DLY_REFk_PS the table's value at the pad run's trim); P's high time H (ps a 160 ps period)
//     runs from the rise that starts each high run to the fall that ends it; the pads' mean is
//     DC_V + AMP_V (2 H / 160 - 1) and pd_sense's settled output SENSE_GAIN times it plus
//     SENSE_OFFSET_V (Corrector.detector_v). The detector node follows that settled reading, every
//     ckw cycle from the present trims, through pd_sense's two RC sections (PD_LADDER 1: the
//     ladder's exact step, PD_F and PD_G, its time scale set by PD_TAU_NS; logic_bench.
//     detector_ladder) or, in a planted case, one first-order lag PD_NODE_TAU_NS; with no pattern
//     it holds. At a rising pe_strobe_o the latched pe becomes (node > PD_CMP_OFFSET_V), the
//     comparator's input-referred offset; a strobe with no pattern on d_o decides x (check
//     pe_strobes_on_patterns). The reading the emulation decides on is the mean of the settled
//     reading over the last two word cycles (four ckw samples): the settled reading where the
//     trims hold, the mean of the two codes' readings during a half-code reading, where the trims
//     alternate word by word (a half-code strobe: the trims of the two words differ). Every strobe
//     must lie within 0.2 mV of it and, at whole codes, decide as it (pe_strobes_settled). At a
//     half-code strobe the node carries the dither's ripple: pe_half_decided fails the case where
//     the ripple |node - mean| reaches the mean's distance from the offset, or the decision is not
//     the mean's; half_code_dither checks that each dithered trim alternates between adjacent
//     codes, all in step; half_code_readings counts them, and V2's pair among them, against the
//     emulation. PD_HALF_WRONG 1 plants a comparator that decides the wrong way at half codes.
//     The boost step's wait (word cycles in the sequencer's state 10) is checked against
//     TIMEOUT.boost (boost_wait: limit + 1 at a time-out). Before a training the bench writes
//     the SETTLE register's detector field (PD_SETTLE_CYCLES, from PD_TAU_NS) and the TIMEOUT
//     register (TERM_LIMIT, TRIM_LIMIT, BOOST_LIMIT decisions and cycles). The tb splits the pe
//     strobes into searches (a run of strobes on one pattern: every search changes the pattern)
//     and the cal strobes of a training into its termination search; a search whose decision never
//     changed timed out, and must hold exactly its limit's count of decisions (check
//     timeouts_at_their_limit), one such search for each time-out flag of a trim or the term.
//   comparator timing: each comparator's output changes a resolve time after its strobe's rising
//     edge: 50 ps (CMP_TIMING 0), or (CMP_TIMING 1) in turn 200 ps before and 200 ps after the first
//     word-clock edge after the strobe's, and 150 ps before the third, the last edge whose sample
//     the sequencer's decision takes (ResolveCycles, bbtx_pkg): changes within a ckw period of
//     the edges that sample them. Every word-clock edge, the sequencer's comparator inputs must
//     be the pins through two flops of the word clock (the tb's own two-flop model of the pins):
//     the check comparators_synchronised.
//
// The half-rate mode (HALF 1, CTRL.half): each training starts with a CTRL write of half 1 (from
// the reset's 25 Gb/s a change of mode, which starts the training and clears BOOST.valid, so the
// mode's cases write the boost code when the sequencer asks); every training checks half_o and
// CTRL.half against its mode (half_applied). The mode's word cases override the termination,
// trim180 and the boost code first, so the training their CTRL write starts skips every step, and
// check the mode's words: the loopback pattern over two words, bits 15:0 first, PRBS7 and PRBS31
// from expected.hex (bandboost.prbs.doubled), data_i[15:0], each bit twice. The change-of-mode case
// (KindModeChange) trains in 25 Gb/s, then in the mode (EXP_M_*, use_expectations) by a CTRL write
// alone, then back, and checks the rule's other writes (under a training, with idle 1, just after
// a start).
//
// The detector case (KindDetector) sends the loopback pattern register's word and prints what the
// tb reads of it at the reset trims: the 4-UI pattern (-1 for none), its high time and the settled
// reading (tests/test_logic.py compares them with bandboost.corrector).
//
// Output, one line each, read by logic_bench.py (anything else is refused there):
//   CHECK <name> PASS|FAIL <detail>
//   FIGURE <name> <integer or real>
//   INFO <text>
//   SUMMARY checks <n> failures <n> unknown <n>
// The reset test counts every output bit that is X or Z while rst_ni is held low and again after
// its release (the count is `unknown` in SUMMARY).

`timescale 1ps / 1ps
`default_nettype none

module tb;

  `include "case_params.svh"

  localparam integer KindTrain    = 1;
  localparam integer KindIdle     = 2;
  localparam integer KindPattern  = 3;
  localparam integer KindPrbs7    = 4;
  localparam integer KindPrbs31   = 5;
  localparam integer KindOrder    = 6;
  localparam integer KindResetMid = 7;
  localparam integer KindRegs     = 8;
  localparam integer KindRetrain  = 9;
  localparam integer KindDetector = 10;
  localparam integer KindModeChange = 11;

  localparam integer CkwHalfPs    = 320;      // ckw 1.5625 GHz
  localparam real    PeriodPs     = 160.0;    // the 6.25 GHz clock phases
  localparam integer CapMax       = 8192;     // 16-bit words captured
  localparam integer WatchdogCkwCycles  = 3000000;  // ckw cycles before the bench gives up
  localparam integer PollMax      = 4000;     // STATUS polls before a training counts as hung

  // register addresses (the register map of bbtx_regs)
  localparam [7:0] ACtrl = 8'h00, AStatus = 8'h04, ATerm = 8'h08, ABoost = 8'h0C;
  localparam [7:0] ATrim0 = 8'h10, ATrim90 = 8'h14, ATrim180 = 8'h18, ATrim270 = 8'h1C;
  localparam [7:0] APattern = 8'h20, ATimeout = 8'h24, ASettle = 8'h28, ACycles = 8'h2C;
  localparam [7:0] ATrain = 8'h30, ATurnA = 8'h34, ATurnB = 8'h38;

  // ---- the design ----
  logic        ckw, rst_n;
  logic        clk_word;
  logic        reg_we, reg_re;
  logic [7:0]  reg_addr;
  logic [31:0] reg_wdata, reg_rdata;
  logic [31:0] data;
  logic [15:0] d;
  logic [4:0]  term_code, trim0, trim90, trim180, trim270;
  logic [2:0]  boost_code;
  logic        pe_strobe, pe, cal_strobe, cal, rep_en, idle, half;

  bbtx_logic dut (
    .ckw_i       (ckw),
    .rst_ni      (rst_n),
    .clk_word_o  (clk_word),
    .reg_we_i    (reg_we),
    .reg_re_i    (reg_re),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_rdata_o (reg_rdata),
    .data_i      (data),
    .d_o         (d),
    .term_code_o (term_code),
    .boost_code_o(boost_code),
    .trim0_o     (trim0),
    .trim90_o    (trim90),
    .trim180_o   (trim180),
    .trim270_o   (trim270),
    .pe_strobe_o (pe_strobe),
    .pe_i        (pe),
    .cal_strobe_o(cal_strobe),
    .cal_i       (cal),
    .rep_en_o    (rep_en),
    .idle_o      (idle),
    .half_o      (half)
  );

  initial ckw = 1'b0;
  always #(CkwHalfPs) ckw = ~ckw;

  // ---- bookkeeping ----
  integer checks = 0, failures = 0, unknown = 0;
  integer ckw_count = 0;
  integer word_cycle = 0;        // word cycles since the last start
  integer trace_fd = 0;

  task automatic check(input [8*48-1:0] name, input logic ok, input [8*96-1:0] detail);
    checks = checks + 1;
    if (ok === 1'b1) begin
      $display("CHECK %0s PASS %0s", name, detail);
    end else begin
      failures = failures + 1;
      $display("CHECK %0s FAIL %0s", name, detail);
    end
  endtask

  task automatic finish_bench;
    if (trace_fd != 0) $fclose(trace_fd);
    $display("SUMMARY checks %0d failures %0d unknown %0d", checks, failures, unknown);
    $finish;
  endtask

  always @(posedge ckw) begin
    ckw_count = ckw_count + 1;
    if (ckw_count > WatchdogCkwCycles) begin
      check("watchdog", 1'b0, "the case ran past its cycle limit");
      finish_bench();
    end
  end

  // word cycles the sequencer spent in its boost step (state 10, StBoost) in this training
  integer boost_wait_cycles = 0;
  always @(posedge clk_word) begin
    word_cycle = word_cycle + 1;
    if (dut.u_seq.state_o === 4'd10) boost_wait_cycles = boost_wait_cycles + 1;
  end

  // The time-outs: the strobes of each search (a run of pe strobes on one pattern, and a
  // training's cal strobes), and whether its decision ever changed.
  integer srch_n = 0, srch_first = -1;
  logic [3:0] srch_pat = 4'd0;
  logic srch_changed = 1'b0;
  integer cal_n = 0, cal_first = -1;
  logic cal_changed = 1'b0;
  integer trim_timeouts = 0, trim_timeouts_off = 0, term_timeouts = 0, term_timeouts_off = 0;
  integer trim_timeout_min = 1 << 30, trim_timeout_max = -1, term_timeout_decisions = -1;

  // ---- the replica and the calibration comparator ----
  real vrep_node = 0.0, vhalf_node = 0.0;
  real a_rep, a_pd;
  integer cal_strobes = 0, cal_strobes_off = 0, cal_strobes_unsettled = 0;

  // The comparators' resolve time (ps) from a strobe's rising edge: the n-th strobe's.
  function automatic integer resolve_ps(input integer n);
    if (CMP_TIMING == 0) return 50;
    case (n % 3)
      0: return 2 * CkwHalfPs * 2 - 200;       // 200 ps before the next word-clock edge
      1: return 2 * CkwHalfPs * 2 + 200;       // 200 ps after it
      default: return 3 * 2 * CkwHalfPs * 2 - 150;  // 150 ps before the third
    endcase
  endfunction

  initial begin
    a_rep = 1.0 - $exp(-2.0 * CkwHalfPs / (REP_TAU_NS * 1000.0));
    a_pd  = 1.0 - $exp(-2.0 * CkwHalfPs / (PD_NODE_TAU_NS * 1000.0));
  end

  function automatic real vrep_target(input logic [4:0] code, input logic en);
    if (en !== 1'b1 || (^code) === 1'bx) return 0.0;
    return vrep_v(code);
  endfunction

  function automatic real vhalf_target(input logic [4:0] code, input logic en);
    if (en !== 1'b1 || (^code) === 1'bx) return 0.0;
    return vhalf_v(code);
  endfunction

  always @(posedge ckw) begin
    vrep_node  = vrep_node + (vrep_target(term_code, rep_en) - vrep_node) * a_rep;
    vhalf_node = vhalf_node + (vhalf_target(term_code, rep_en) - vhalf_node) * a_rep;
  end

  function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  initial cal = 1'b0;
  always @(posedge cal_strobe) begin : cal_cmp
    logic decision;
    cal_strobes = cal_strobes + 1;
    if (rep_en !== 1'b1) cal_strobes_off = cal_strobes_off + 1;
    if (absr(vrep_node - vrep_target(term_code, rep_en)) > 0.2e-3 ||
        absr(vhalf_node - vhalf_target(term_code, rep_en)) > 0.2e-3) begin
      cal_strobes_unsettled = cal_strobes_unsettled + 1;
    end
    if (CAL_STUCK >= 0) decision = CAL_STUCK[0];
    else decision = (vrep_node - vhalf_node > CAL_OFFSET_V);
    cal_n = cal_n + 1;
    if (cal_first < 0) cal_first = decision;
    else if (decision !== cal_first[0]) cal_changed = 1'b1;
    cal <= #(resolve_ps(cal_strobes - 1)) decision;
    if (trace_fd != 0) $fdisplay(trace_fd, "%0d,cal,0,%0d,%0d", word_cycle, term_code, decision);
  end

  // ---- the corrector and the UI detector at the pads (bandboost.corrector.Corrector) ----
  real pd_node = 0.0;
  real pd_x1 = 0.0;              // the ladder's first section (PD_LADDER 1)
  real pd_target = 0.0;          // the settled reading of the present pattern at the present trims
  // The last four ckw samples (two word cycles) of the settled reading and of the trims, newest
  // first: their mean is the dithered mean where the trims alternate word by word, the settled
  // reading where they hold.
  real        tgt_hist [0:3];
  logic [19:0] trims_hist [0:3];
  real        pd_mean = 0.0;
  integer pe_half_strobes = 0, pe_half_ripple_bad = 0, pe_half_dither_bad = 0, pe_half_undecided = 0;
  integer pe_half_pairs = 0;     // half-code strobes with trim90 and trim270 dithering together
  real    pe_half_ripple_max = 0.0, pe_half_margin_min = 1.0, pe_half_ratio_min = 1.0e9;
  logic [3:0] pat_now = 4'd0;    // the 4-UI pattern on d_o (bit k = UI k)
  logic       pat_ok = 1'b0;     // d_o is one 4-bit group repeated
  integer pe_strobes = 0, pe_strobes_unsettled = 0, pe_strobes_no_pattern = 0;
  integer pe_strobes_undecided = 0;  // the node on the other side of the offset from the settled reading

  // Each boundary's crossing at the pad as a rise and as a fall at the present trims (ps). Plain
  // variables, not nested real functions: Icarus loses the value of an automatic real function
  // called twice in one expression.
  real rise_t [0:3];
  real fall_t [0:3];
  always @(trim0 or trim90 or trim180 or trim270) begin : edges
    real m0, m1, m2, m3;
    m0 = dly0_ps(trim0) - DLY_REF0_PS;
    m1 = dly1_ps(trim90) - DLY_REF1_PS;
    m2 = dly2_ps(trim180) - DLY_REF2_PS;
    m3 = dly3_ps(trim270) - DLY_REF3_PS;
    rise_t[0] = PAD_RISE0_PS + m0;
    rise_t[1] = PAD_RISE1_PS + m1;
    rise_t[2] = PAD_RISE2_PS + m2;
    rise_t[3] = PAD_RISE3_PS + m3;
    fall_t[0] = PAD_FALL0_PS + m0;
    fall_t[1] = PAD_FALL1_PS + m1;
    fall_t[2] = PAD_FALL2_PS + m2;
    fall_t[3] = PAD_FALL3_PS + m3;
  end

  // H, the pattern's high time a period (ps): each high run from the rise at its first UI's
  // boundary to the fall at the boundary after its last (Corrector.high_ps).
  real high_ps_now;
  task automatic high_time(input logic [3:0] p);
    integer k, j, e;
    real h;
    h = 0.0;
    if (p == 4'hF) h = PeriodPs;
    else if (p != 4'h0) begin
      for (k = 0; k < 4; k++) begin
        if (p[k] && !p[(k + 3) % 4]) begin
          j = k;
          while (p[(j + 1) % 4]) j = j + 1;
          e = (j + 1) % 4;
          h = h + fall_t[e] - rise_t[k];
          if (e <= k) h = h + PeriodPs;
        end
      end
    end
    high_ps_now = h;
  endtask

  // max - min of the four UI widths at the pad on 1010 at the present trims (Corrector.pad_widths_ps):
  // UI0 from boundary 0's rise to boundary 1's fall, UI1 to boundary 2's rise, and so on.
  function real ui_spread_ps;
    real u0, u1, u2, u3, lo, hi;
    u0 = fall_t[1] - rise_t[0];
    u1 = rise_t[2] - fall_t[1];
    u2 = fall_t[3] - rise_t[2];
    u3 = rise_t[0] + PeriodPs - fall_t[3];
    lo = u0;
    hi = u0;
    if (u1 < lo) lo = u1;
    if (u1 > hi) hi = u1;
    if (u2 < lo) lo = u2;
    if (u2 > hi) hi = u2;
    if (u3 < lo) lo = u3;
    if (u3 > hi) hi = u3;
    ui_spread_ps = hi - lo;
  endfunction

  // d_o, read each ckw cycle after its launch; the node approaches the settled reading: through
  // pd_sense's two RC sections (PD_LADDER 1: the ladder's exact step over one ckw cycle, PD_F and
  // PD_G from logic_bench.detector_ladder), or one first-order lag of PD_NODE_TAU_NS (PD_LADDER 0)
  always @(posedge ckw) begin : detector
    real x1, x2;
    #1;
    pat_ok  = ((^d) !== 1'bx) && (d === {4{d[3:0]}});
    pat_now = d[3:0];
    if (pat_ok && (^{trim0, trim90, trim180, trim270}) !== 1'bx) begin
      high_time(pat_now);
      pd_target = SENSE_GAIN * (DC_V + AMP_V * (2.0 * high_ps_now / PeriodPs - 1.0)) + SENSE_OFFSET_V;
      if (PD_LADDER != 0) begin
        x1 = PD_F11 * pd_x1 + PD_F12 * pd_node + PD_G1 * pd_target;
        x2 = PD_F21 * pd_x1 + PD_F22 * pd_node + PD_G2 * pd_target;
        pd_x1   = x1;
        pd_node = x2;
      end else begin
        pd_node = pd_node + (pd_target - pd_node) * a_pd;
      end
      for (integer i = 3; i > 0; i--) begin
        tgt_hist[i]   = tgt_hist[i - 1];
        trims_hist[i] = trims_hist[i - 1];
      end
      tgt_hist[0]   = pd_target;
      trims_hist[0] = {trim0, trim90, trim180, trim270};
      pd_mean = 0.25 * (tgt_hist[0] + tgt_hist[1] + tgt_hist[2] + tgt_hist[3]);
    end
  end

  // A half-code strobe: the trims of the last two word cycles differ. It must be the sequencer's
  // dither: the two newest samples (one word) equal, the two before them equal, and between the
  // two words each trim that moves moves by one code, all in the same direction, trim90 and
  // trim270 together where two move (V2's pair).
  function automatic logic dithered_now;
    return trims_hist[0] !== trims_hist[2] || trims_hist[1] !== trims_hist[3] || trims_hist[0] !== trims_hist[1];
  endfunction

  function automatic logic dither_is_sound;
    integer n_up, n_dn, dk;
    logic [4:0] a, b;
    if (trims_hist[0] !== trims_hist[1] || trims_hist[2] !== trims_hist[3]) return 1'b0;
    n_up = 0;
    n_dn = 0;
    for (integer k = 0; k < 4; k++) begin
      a  = trims_hist[0][5 * k +: 5];
      b  = trims_hist[2][5 * k +: 5];
      dk = int'(a) - int'(b);
      if (dk == 1) n_up = n_up + 1;
      else if (dk == -1) n_dn = n_dn + 1;
      else if (dk != 0) return 1'b0;
    end
    if (n_up > 0 && n_dn > 0) return 1'b0;
    if (n_up + n_dn == 1) return 1'b1;
    // two: trim90 (bits 14:10) and trim270 (bits 4:0), never trim0 or trim180
    return (n_up + n_dn == 2) && trims_hist[0][14:10] !== trims_hist[2][14:10] && trims_hist[0][4:0] !== trims_hist[2][4:0];
  endfunction

  task automatic close_trim_search;
    if (srch_n > 0 && !srch_changed) begin
      trim_timeouts = trim_timeouts + 1;
      if (srch_n != TRIM_LIMIT) trim_timeouts_off = trim_timeouts_off + 1;
      if (srch_n < trim_timeout_min) trim_timeout_min = srch_n;
      if (srch_n > trim_timeout_max) trim_timeout_max = srch_n;
    end
    srch_n = 0;
    srch_first = -1;
    srch_changed = 1'b0;
  endtask

  task automatic close_cal_search;
    if (cal_n > 0 && !cal_changed) begin
      term_timeouts = term_timeouts + 1;
      term_timeout_decisions = cal_n;
      if (cal_n != TERM_LIMIT) term_timeouts_off = term_timeouts_off + 1;
    end
    cal_n = 0;
    cal_first = -1;
    cal_changed = 1'b0;
  endtask

  task automatic clear_searches;
    srch_n = 0;
    srch_first = -1;
    srch_changed = 1'b0;
    cal_n = 0;
    cal_first = -1;
    cal_changed = 1'b0;
    trim_timeouts = 0;
    trim_timeouts_off = 0;
    term_timeouts = 0;
    term_timeouts_off = 0;
    trim_timeout_min = 1 << 30;
    trim_timeout_max = -1;
    term_timeout_decisions = -1;
    pe_half_strobes = 0;
    pe_half_ripple_bad = 0;
    pe_half_dither_bad = 0;
    pe_half_undecided = 0;
    pe_half_pairs = 0;
    pe_half_ripple_max = 0.0;
    pe_half_margin_min = 1.0;
    pe_half_ratio_min = 1.0e9;
    boost_wait_cycles = 0;
  endtask

  initial pe = 1'b0;
  always @(posedge pe_strobe) begin : pe_cmp
    logic decision;
    logic half;
    real ripple, margin;
    pe_strobes = pe_strobes + 1;
    half = 1'b0;
    if (!pat_ok) begin
      pe_strobes_no_pattern = pe_strobes_no_pattern + 1;
      decision = 1'bx;
    end else begin
      // the reading the emulation decides on: the settled reading, or at a half-code strobe the
      // mean of the two codes' readings (Corrector.detector_v)
      half = dithered_now();
      if (absr(pd_node - pd_mean) > 0.2e-3) pe_strobes_unsettled = pe_strobes_unsettled + 1;
      if (PD_STUCK >= 0) decision = PD_STUCK[0];
      else decision = (pd_node > PD_CMP_OFFSET_V);
      if (PD_HALF_WRONG != 0 && half) decision = ~decision;   // a planted comparator, wrong at half codes
      if (PD_STUCK < 0 && decision !== (pd_mean > PD_CMP_OFFSET_V)) begin
        if (half) pe_half_undecided = pe_half_undecided + 1;
        else pe_strobes_undecided = pe_strobes_undecided + 1;
      end
      if (half) begin
        // the ripple the dither leaves on the node against the mean's distance from the offset
        pe_half_strobes = pe_half_strobes + 1;
        if (!dither_is_sound()) pe_half_dither_bad = pe_half_dither_bad + 1;
        if (trims_hist[0][14:10] !== trims_hist[2][14:10] && trims_hist[0][4:0] !== trims_hist[2][4:0])
          pe_half_pairs = pe_half_pairs + 1;
        ripple = absr(pd_node - pd_mean);
        margin = absr(pd_mean - PD_CMP_OFFSET_V);
        if (ripple > pe_half_ripple_max) pe_half_ripple_max = ripple;
        if (margin < pe_half_margin_min) pe_half_margin_min = margin;
        if (ripple > 0.0 && margin / ripple < pe_half_ratio_min) pe_half_ratio_min = margin / ripple;
        if (ripple >= margin) pe_half_ripple_bad = pe_half_ripple_bad + 1;
      end
    end
    pe <= #(resolve_ps(pe_strobes - 1)) decision;
    if (half) begin
      // a half-code reading ends the search before it and is no search of its own
      close_trim_search();
    end else begin
      // a new search at each change of pattern
      if (srch_n > 0 && pat_now !== srch_pat) close_trim_search();
      srch_pat = pat_now;
      srch_n = srch_n + 1;
      if (srch_first < 0) srch_first = decision;
      else if (decision !== srch_first[0]) srch_changed = 1'b1;
    end
    if (trace_fd != 0) begin
      $fdisplay(trace_fd, "%0d,pe,%0d,%0d,%0d", word_cycle,
                (pat_now == 4'b0011 || pat_now == 4'b1100) ? 2 : (pat_now == 4'b0110 || pat_now == 4'b1001) ? 3 : 1,
                (pat_now == 4'b0011 || pat_now == 4'b1100) ? trim180 : (pat_now == 4'b0110 || pat_now == 4'b1001) ? trim270 : trim90,
                decision);
    end
  end

  // ---- the comparators into the sequencer: two flops of the word clock ----
  // The tb's own model of the pins through two flops on the rising word-clock edge, held at 0 while
  // the logic's word domain is in reset (its synchronised reset), against the sequencer's comparator
  // inputs, each edge just after its updates.
  logic cal_m = 1'b0, cal_s = 1'b0, pe_m = 1'b0, pe_s = 1'b0;
  integer sync_mismatches = 0, sync_edges = 0;
  always @(posedge clk_word or negedge dut.rst_word_n) begin
    if (!dut.rst_word_n) begin
      cal_m <= 1'b0;
      cal_s <= 1'b0;
      pe_m  <= 1'b0;
      pe_s  <= 1'b0;
    end else begin
      cal_m <= cal;
      cal_s <= cal_m;
      pe_m  <= pe;
      pe_s  <= pe_m;
    end
  end
  always @(posedge clk_word) begin
    #2;
    if (dut.rst_word_n === 1'b1) begin
      sync_edges = sync_edges + 1;
      if (dut.u_seq.cal_i !== cal_s || dut.u_seq.pe_i !== pe_s) sync_mismatches = sync_mismatches + 1;
    end
  end

  // ---- capture of the 16-bit words on ckw ----
  logic [15:0] cap [0:CapMax-1];
  integer cap_n = 0;
  logic   capturing = 1'b0;

  always @(posedge ckw) begin
    #1;
    if (capturing && cap_n < CapMax) begin
      cap[cap_n] = d;
      cap_n = cap_n + 1;
    end
  end

  // data_i: word n of the order case is {2n+1, 2n} (bits 31:16, 15:0)
  integer data_n = 1;
  always @(posedge clk_word) begin
    #5;
    data <= {data_n[14:0], 1'b1, data_n[14:0], 1'b0};
    data_n = data_n + 1;
  end

  // ---- the register bus, driven between word-clock edges ----
  task automatic reg_write(input [7:0] addr, input [31:0] wdata);
    @(negedge clk_word);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = wdata;
    @(negedge clk_word);
    reg_we    = 1'b0;
    reg_addr  = 8'h00;
    reg_wdata = 32'h0;
  endtask

  task automatic reg_read(input [7:0] addr, output [31:0] rdata);
    @(negedge clk_word);
    reg_re   = 1'b1;
    reg_addr = addr;
    @(negedge clk_word);
    reg_re   = 1'b0;
    reg_addr = 8'h00;
    rdata    = reg_rdata;
  endtask

  task automatic wait_word_cycles(input integer n);
    repeat (n) @(posedge clk_word);
  endtask

  // ---- the reset test ----
  function automatic integer unknown_bits;
    logic [81:0] outs;
    integer n;
    outs = {clk_word, reg_rdata, d, term_code, boost_code, trim0, trim90, trim180, trim270,
            pe_strobe, cal_strobe, rep_en, idle, half};
    n = 0;
    for (integer k = 0; k < 82; k++) begin
      if (outs[k] !== 1'b0 && outs[k] !== 1'b1) n = n + 1;
    end
    return n;
  endfunction

  task automatic check_reset_values(input [8*48-1:0] name);
    check(name, term_code === 5'd16 && trim0 === 5'd16 && trim90 === 5'd16 && trim180 === 5'd16 &&
          trim270 === 5'd16 && boost_code === 3'd0 && pe_strobe === 1'b0 &&
          cal_strobe === 1'b0 && rep_en === 1'b0 && idle === 1'b1 && half === 1'b0 && d === 16'h0 &&
          reg_rdata === 32'h0,
          "codes 16, trims 16, boost 0, strobes 0, replica off, idle 1, half 0, d 0");
  endtask

  // Hold rst_ni low for 10 ns, count unknown outputs during it (from 100 ps after the reset's first
  // rising ckw edge that follows a falling one) and 20 ckw cycles after release.
  // At power-up (power_up = 1) the outputs must be unknown before the reset: that shows the count
  // sees an X where there is one.
  task automatic apply_reset(input [8*48-1:0] name, input logic power_up);
    integer n_before, n_low, n_after;
    #(137);
    n_before = unknown_bits();
    if (power_up) begin
      check("reset_test_sees_unknowns", n_before > 0, "outputs unknown before the first reset");
    end
    rst_n = 1'b0;
    // clk_word_o takes the reset on ckw's edges (bbtx_clk_div: no runt), a falling then a rising one
    @(negedge ckw);
    @(posedge ckw);
    #(100);
    n_low = unknown_bits();
    #(10000);
    check_reset_values(name);
    @(negedge ckw);
    rst_n = 1'b1;
    repeat (20) @(posedge ckw);
    #(10);
    n_after = unknown_bits();
    unknown = unknown + n_low + n_after;
    $display("FIGURE %0s_unknown_before %0d", name, n_before);
    $display("FIGURE %0s_unknown_low %0d", name, n_low);
    $display("FIGURE %0s_unknown_released %0d", name, n_after);
  endtask

  // ---- training ----
  logic [31:0] status, rd;
  integer polls;
  integer pe_strobes_train = 0;   // pe strobes before this training's start

  // What software does with BOOST in the next training, and what it must end with: the case's
  // BOOST_WRITE, BOOST_CODE and EXP_FLAGS, changed between trainings by the retrain case.
  integer boost_write_now = BOOST_WRITE;
  integer boost_code_now  = BOOST_CODE;
  integer exp_flags_now   = EXP_FLAGS;
  // The mode of the next training (CTRL.half: 1 the half-rate mode) and what its training must
  // end with: the case's (HALF, EXP_*), or in the change-of-mode case, in the other mode, EXP_M_*
  // (use_expectations).
  integer half_now = HALF;
  integer start_bit_now = 1;     // 0: the training is started by the change of mode alone
  integer exp_trim90_now = EXP_TRIM90, exp_trim180_now = EXP_TRIM180, exp_trim270_now = EXP_TRIM270;
  integer exp_pe_now = EXP_PE_STROBES, exp_half_strobes_now = EXP_HALF_STROBES, exp_half_pairs_now = EXP_HALF_PAIRS;
  integer exp_turned_now = EXP_TURNED;
  integer exp_turn_now [0:5];
  initial begin
    exp_turn_now[0] = EXP_TURN0;
    exp_turn_now[1] = EXP_TURN1;
    exp_turn_now[2] = EXP_TURN2;
    exp_turn_now[3] = EXP_TURN3;
    exp_turn_now[4] = EXP_TURN4;
    exp_turn_now[5] = EXP_TURN5;
  end

  // alt 0: the case's own expectations (its mode HALF); alt 1: those of the other mode (EXP_M_*)
  task automatic use_expectations(input integer alt);
    if (alt == 0) begin
      half_now = HALF;
      exp_flags_now = EXP_FLAGS;
      exp_trim90_now = EXP_TRIM90;
      exp_trim180_now = EXP_TRIM180;
      exp_trim270_now = EXP_TRIM270;
      exp_pe_now = EXP_PE_STROBES;
      exp_half_strobes_now = EXP_HALF_STROBES;
      exp_half_pairs_now = EXP_HALF_PAIRS;
      exp_turned_now = EXP_TURNED;
      exp_turn_now[0] = EXP_TURN0;
      exp_turn_now[1] = EXP_TURN1;
      exp_turn_now[2] = EXP_TURN2;
      exp_turn_now[3] = EXP_TURN3;
      exp_turn_now[4] = EXP_TURN4;
      exp_turn_now[5] = EXP_TURN5;
    end else begin
      half_now = 1 - HALF;
      exp_flags_now = EXP_M_FLAGS;
      exp_trim90_now = EXP_M_TRIM90;
      exp_trim180_now = EXP_M_TRIM180;
      exp_trim270_now = EXP_M_TRIM270;
      exp_pe_now = EXP_M_PE_STROBES;
      exp_half_strobes_now = EXP_M_HALF_STROBES;
      exp_half_pairs_now = EXP_M_HALF_PAIRS;
      exp_turned_now = EXP_M_TURNED;
      exp_turn_now[0] = EXP_M_TURN0;
      exp_turn_now[1] = EXP_M_TURN1;
      exp_turn_now[2] = EXP_M_TURN2;
      exp_turn_now[3] = EXP_M_TURN3;
      exp_turn_now[4] = EXP_M_TURN4;
      exp_turn_now[5] = EXP_M_TURN5;
    end
  endtask
  // The retrain case also reads BOOST at every poll (watch_valid): valid must read 1 once the
  // training's code is written (before its start, or when the boost step waits) and 0 until then.
  logic   watch_valid = 1'b0;
  logic   boost_written;
  // The change-of-mode case: at the first poll that finds the training busy, a CTRL write with the
  // other mode (idle 0), which must leave half as it was (busy_flip_now; busy_flipped once done).
  logic   busy_flip_now = 1'b0, busy_flipped = 1'b0;
  integer valid_polls, valid_wrong, boost_wait_polls;
  logic [31:0] boost_rd;

  task automatic start_training(input logic write_boost_first);
    reg_write(ASettle, {12'd0, TRIM_ROUNDS[3:0], PD_SETTLE_CYCLES[7:0], 8'd16});  // rep as reset
    reg_write(ATimeout, {BOOST_LIMIT[15:0], TRIM_LIMIT[7:0], TERM_LIMIT[7:0]});
    if (TERM_OVERRIDE >= 0) reg_write(ATerm, {24'd0, 1'b1, 2'd0, TERM_OVERRIDE[4:0]});
    if (TRIM0_OVERRIDE >= 0) reg_write(ATrim0, {24'd0, 1'b1, 2'd0, TRIM0_OVERRIDE[4:0]});
    if (TRIM90_OVERRIDE >= 0) reg_write(ATrim90, {24'd0, 1'b1, 2'd0, TRIM90_OVERRIDE[4:0]});
    if (TRIM180_OVERRIDE >= 0) reg_write(ATrim180, {24'd0, 1'b1, 2'd0, TRIM180_OVERRIDE[4:0]});
    if (TRIM270_OVERRIDE >= 0) reg_write(ATrim270, {24'd0, 1'b1, 2'd0, TRIM270_OVERRIDE[4:0]});
    clear_searches();
    pe_strobes_train = pe_strobes;
    if (write_boost_first) reg_write(ABoost, {25'd0, 1'b1, 3'd0, boost_code_now[2:0]});
    word_cycle = 0;
    // start, out of idle (a start with idle 1 is refused), mode data, in the mode half_now (a write
    // that changes the mode starts the training with or without start: start_bit_now)
    reg_write(ACtrl, {23'd0, half_now[0], 7'd0, start_bit_now[0]});
  endtask

  // Poll STATUS until training ends; returns 0 if it never does.
  task automatic wait_done(output logic ended);
    ended = 1'b0;
    polls = 0;
    boost_written = (boost_write_now == 0);
    valid_polls = 0;
    valid_wrong = 0;
    boost_wait_polls = 0;
    wait_word_cycles(8);
    while (!ended && polls < PollMax) begin
      wait_word_cycles(32);
      reg_read(AStatus, status);
      polls = polls + 1;
      if (watch_valid) begin
        reg_read(ABoost, boost_rd);
        valid_polls = valid_polls + 1;
        if (boost_rd[6] !== boost_written) valid_wrong = valid_wrong + 1;
        if (status[11:8] == 4'd10 && status[0]) boost_wait_polls = boost_wait_polls + 1;
      end
      if (boost_write_now == 1 && !boost_written && status[11:8] == 4'd10 && status[0]) begin
        // the sequencer waits in its boost step: software writes the model's code now
        wait_word_cycles(100);
        reg_write(ABoost, {25'd0, 1'b1, 3'd0, boost_code_now[2:0]});
        boost_written = 1'b1;
      end
      if (busy_flip_now && !busy_flipped && status[0]) begin
        reg_write(ACtrl, {23'd0, ~half_now[0], 8'd0});   // the other mode, idle 0, under the training
        busy_flipped = 1'b1;
      end
      if (!status[0]) ended = 1'b1;
    end
  endtask

  function automatic logic near(input integer got, input integer want, input integer tol);
    return (got >= want - tol) && (got <= want + tol);
  endfunction

  // Train and check every code and flag against the case's expectations. The first training of a
  // case prints the figures under their own names (term_code, flags, ...); a later one (the retrain
  // case's) prints its boost code, flags and cycles under its tag.
  logic figures_printed = 1'b0;
  task automatic train_and_check(input [8*24-1:0] tag);
    logic ended;
    logic [4:0] flags;
    logic [31:0] term_r, boost_r, t0_r, t90_r, t180_r, t270_r, cycles_r, train_r, turn0_r, turn1_r;
    integer want, n_pe, n_trim_flags;
    logic turns_ok;
    start_training(boost_write_now == 0);
    wait_done(ended);
    close_trim_search();
    close_cal_search();
    n_pe = pe_strobes - pe_strobes_train;
    check("training_ends", ended, "STATUS.busy falls within the poll limit");
    reg_read(AStatus, status);
    reg_read(ATerm, term_r);
    reg_read(ABoost, boost_r);
    reg_read(ATrim0, t0_r);
    reg_read(ATrim90, t90_r);
    reg_read(ATrim180, t180_r);
    reg_read(ATrim270, t270_r);
    reg_read(ACycles, cycles_r);
    reg_read(ATrain, train_r);
    reg_read(ATurnA, turn0_r);
    reg_read(ATurnB, turn1_r);
    flags = status[6:2];
    n_trim_flags = flags[1] + flags[2] + flags[3];
    check("done", status[1] === 1'b1 && status[0] === 1'b0, "STATUS done 1, busy 0");
    reg_read(ACtrl, rd);
    check("half_applied", half === half_now[0] && rd[8] === half_now[0],
          "CTRL.half and half_o in the training's mode (1: the half-rate mode)");
    if (CHECK_CODES != 0) begin
      check("flags", flags === exp_flags_now[4:0], "time-out flags {boost,t270,t180,t90,term} as expected");
    end
    check("pins_match_registers", term_r[12:8] === term_code && boost_r[10:8] === boost_code &&
          t0_r[12:8] === trim0 && t90_r[12:8] === trim90 && t180_r[12:8] === trim180 &&
          t270_r[12:8] === trim270, "the applied codes read back as on the pins");
    check("replica_off_after", rep_en === 1'b0, "the replica is power-gated after calibration");
    check("no_strobe_replica_off", cal_strobes_off == 0, "no cal strobe while the replica is off");
    check("cal_strobes_settled", cal_strobes_unsettled == 0, "every cal strobe after the replica settled");
    check("pe_strobes_settled", pe_strobes_unsettled == 0 && pe_strobes_undecided == 0,
          "every pe strobe within 0.2 mV of its settled (or dithered mean) reading, whole codes deciding as it");
    check("half_code_dither", pe_half_dither_bad == 0,
          "at every half-code strobe each dithered trim alternates word by word between adjacent codes");
    if (CHECK_CODES != 0) begin
      check("pe_half_decided", pe_half_ripple_bad == 0 && pe_half_undecided == 0,
            "every half-code strobe decides as its dithered mean, the ripple below the mean's distance from the offset");
      check("half_code_readings", pe_half_strobes == exp_half_strobes_now && pe_half_pairs == exp_half_pairs_now,
            "the emulation's half-code readings, V2's pair dithering together where it moves together");
    end
    if (flags[4]) check("boost_wait", boost_wait_cycles == BOOST_LIMIT + 1,
                        "the boost step's time-out after its TIMEOUT.boost count (limit + 1 word cycles)");
    else check("boost_wait", boost_wait_cycles >= 1 && boost_wait_cycles <= BOOST_LIMIT,
               "the boost step took the code within its TIMEOUT.boost count");
    check("pe_strobes_on_patterns", pe_strobes_no_pattern == 0,
          "every pe strobe with one 4-UI pattern on d_o");
    check("pattern_off_after", train_r[4] === 1'b0 && train_r[3:0] === 4'd0,
          "the trim step's pattern released after the training (TRAIN.pattern_en 0)");
    check("timeouts_at_their_limit", trim_timeouts_off == 0 && term_timeouts_off == 0,
          "every search that timed out held exactly its limit's count of decisions");
    check("timeouts_one_a_flag", trim_timeouts == n_trim_flags && term_timeouts == flags[0],
          "one timed-out search for each trim's flag, and the term's");
    check("comparators_synchronised", sync_mismatches == 0 && sync_edges > 0,
          "the sequencer sees cal and pe through two word-clock flops");
    if (CHECK_CODES != 0) begin
      if (exp_flags_now[0]) check("term_code", term_code === 5'd16, "time-out leaves mid-code 16");
      else check("term_code", term_code === EXP_TERM[4:0], "the code the replica table and the offset predict");
      check("trim0_reference", trim0 === ((TRIM0_OVERRIDE >= 0) ? TRIM0_OVERRIDE[4:0] : 5'd16),
            "phase 0 is the reference at mid-code (or its override)");
      check("trim90", trim90 === exp_trim90_now[4:0], "the sequencer's rule on the model (the emulation)");
      check("trim180", trim180 === exp_trim180_now[4:0], "the sequencer's rule on the model (the emulation)");
      check("trim270", trim270 === exp_trim270_now[4:0], "the sequencer's rule on the model (the emulation)");
      check("pe_strobes", n_pe == exp_pe_now, "the decisions the emulation's walk takes");
      // each TURN field: the emulation's last turn code of that search, or 0 where none turned
      turns_ok = (train_r[12:10] === exp_turned_now[2:0]);
      turns_ok = turns_ok && turn0_r[4:0] === ((exp_turn_now[0] < 0) ? 5'd0 : 5'(exp_turn_now[0]));
      turns_ok = turns_ok && turn0_r[12:8] === ((exp_turn_now[1] < 0) ? 5'd0 : 5'(exp_turn_now[1]));
      turns_ok = turns_ok && turn0_r[20:16] === ((exp_turn_now[2] < 0) ? 5'd0 : 5'(exp_turn_now[2]));
      turns_ok = turns_ok && turn0_r[28:24] === ((exp_turn_now[3] < 0) ? 5'd0 : 5'(exp_turn_now[3]));
      turns_ok = turns_ok && turn1_r[4:0] === ((exp_turn_now[4] < 0) ? 5'd0 : 5'(exp_turn_now[4]));
      turns_ok = turns_ok && turn1_r[12:8] === ((exp_turn_now[5] < 0) ? 5'd0 : 5'(exp_turn_now[5]));
      check("turn_codes", turns_ok, "TRAIN.turned and the TURN registers as the emulation's walk");
      want = exp_flags_now[4] ? 0 : boost_code_now;
      check("boost_code", boost_code === want[2:0], "the model's code, or 0 on its time-out");
    end
    if (figures_printed) begin
      $display("FIGURE %0s_boost_code %0d", tag, boost_code);
      $display("FIGURE %0s_flags %0d", tag, flags);
      $display("FIGURE %0s_cycles %0d", tag, cycles_r);
      $display("FIGURE %0s_half %0d", tag, half);
      $display("FIGURE %0s_trim90 %0d", tag, trim90);
      $display("FIGURE %0s_trim180 %0d", tag, trim180);
      $display("FIGURE %0s_trim270 %0d", tag, trim270);
      $display("FIGURE %0s_pe_strobes %0d", tag, n_pe);
    end else begin
      figures_printed = 1'b1;
      $display("FIGURE term_code %0d", term_code);
      $display("FIGURE trim0 %0d", trim0);
      $display("FIGURE trim90 %0d", trim90);
      $display("FIGURE trim180 %0d", trim180);
      $display("FIGURE trim270 %0d", trim270);
      $display("FIGURE boost_code %0d", boost_code);
      $display("FIGURE flags %0d", flags);
      $display("FIGURE half %0d", half);
      $display("FIGURE flag_term %0d", flags[0]);
      $display("FIGURE flag_trim90 %0d", flags[1]);
      $display("FIGURE flag_trim180 %0d", flags[2]);
      $display("FIGURE flag_trim270 %0d", flags[3]);
      $display("FIGURE flag_boost %0d", flags[4]);
      $display("FIGURE cycles %0d", cycles_r);
      $display("FIGURE cal_strobes %0d", cal_strobes);
      $display("FIGURE pe_strobes %0d", pe_strobes);
      $display("FIGURE pe_strobes_training %0d", n_pe);
      $display("FIGURE pe_strobes_undecided %0d", pe_strobes_undecided);
      $display("FIGURE pe_half_strobes %0d", pe_half_strobes);
      $display("FIGURE pe_half_undecided %0d", pe_half_undecided);
      $display("FIGURE pe_half_pairs %0d", pe_half_pairs);
      $display("FIGURE pe_half_ripple_max_uv %0.4f", pe_half_ripple_max * 1.0e6);
      $display("FIGURE pe_half_margin_min_uv %0.4f", (pe_half_strobes > 0) ? pe_half_margin_min * 1.0e6 : 0.0);
      $display("FIGURE pe_half_margin_over_ripple_min %0.4f", (pe_half_strobes > 0 && pe_half_ratio_min < 1.0e9) ? pe_half_ratio_min : 0.0);
      $display("FIGURE boost_wait_cycles %0d", boost_wait_cycles);
      $display("FIGURE turn_v0_pattern %0d", turn0_r[4:0]);
      $display("FIGURE turn_v0_inverse %0d", turn0_r[12:8]);
      $display("FIGURE turn_v1_pattern %0d", turn0_r[20:16]);
      $display("FIGURE turn_v1_inverse %0d", turn0_r[28:24]);
      $display("FIGURE turn_v2_pattern %0d", turn1_r[4:0]);
      $display("FIGURE turn_v2_inverse %0d", turn1_r[12:8]);
      $display("FIGURE turned %0d", train_r[12:10]);
      $display("FIGURE trim_timeout_searches %0d", trim_timeouts);
      $display("FIGURE trim_timeout_decisions_min %0d", (trim_timeouts > 0) ? trim_timeout_min : 0);
      $display("FIGURE trim_timeout_decisions_max %0d", (trim_timeouts > 0) ? trim_timeout_max : 0);
      $display("FIGURE term_timeout_decisions %0d", (term_timeouts > 0) ? term_timeout_decisions : 0);
      $display("FIGURE sync_mismatches %0d", sync_mismatches);
      $display("FIGURE ui_spread_ps %0.4f", ui_spread_ps());
    end
  endtask

  // ---- word-stream checks ----
  // The first captured word that is not zero starts the stream (the lane was idle before).
  function automatic integer stream_start;
    for (integer i = 0; i < cap_n; i++) begin
      if (cap[i] !== 16'h0000) return i;
    end
    return -1;
  endfunction

  integer exp_words_n;
  logic [31:0] exp_words [0:4095];

  // the half-rate mode's word: 16 bits, each twice (bit j in bits 2j and 2j + 1)
  function automatic logic [31:0] doubled16(input logic [15:0] b);
    logic [31:0] w;
    for (integer j = 0; j < 16; j++) begin
      w[2 * j]     = b[j];
      w[2 * j + 1] = b[j];
    end
    return w;
  endfunction

  // the even bits of a word (the mode's 16 bits, where the word is doubled)
  function automatic logic [15:0] undoubled(input logic [31:0] w);
    logic [15:0] b;
    for (integer j = 0; j < 16; j++) b[j] = w[2 * j];
    return b;
  endfunction

  task automatic check_stream(input [8*24-1:0] name, input integer n_words, input integer kind);
    integer start, errors, bit_errors, i;
    logic [31:0] want;
    logic [15:0] got_lo, got_hi;
    logic [15:0] first16;
    start = stream_start();
    first16 = (start >= 0 && start + 1 < cap_n) ? undoubled({cap[start + 1], cap[start]}) : 16'h0000;
    check("stream_starts", start >= 0 && start < 40, "the new mode's first word within 20 word cycles");
    errors = 0;
    bit_errors = 0;
    if (start >= 0) begin
      for (i = 0; i < n_words; i++) begin
        case (kind)
          // in the half-rate mode (HALF) the pattern over two words, bits 15:0 first, each bit
          // twice; the data words' bits 15:0 ({n, 0} for word n), each bit twice
          KindPattern: want = (HALF != 0) ? doubled16((i % 2) ? PATTERN[31:16] : PATTERN[15:0]) : PATTERN;
          KindOrder:   want = (HALF != 0) ? doubled16({first16[15:1] + 15'(i), 1'b0})
                                          : {cap[start][15:1] + 15'(i), 1'b1, cap[start][15:1] + 15'(i), 1'b0};
          default:     want = exp_words[i];
        endcase
        if (start + 2 * i + 1 < cap_n) begin
          got_lo = cap[start + 2 * i];
          got_hi = cap[start + 2 * i + 1];
        end else begin
          got_lo = 16'hxxxx;
          got_hi = 16'hxxxx;
        end
        if ({got_hi, got_lo} !== want) errors = errors + 1;
        for (integer b = 0; b < 16; b++) begin
          if (got_lo[b] !== want[b]) bit_errors = bit_errors + 1;
          if (got_hi[b] !== want[b + 16]) bit_errors = bit_errors + 1;
        end
      end
    end else begin
      errors = n_words;
      bit_errors = 32 * n_words;
    end
    check(name, errors == 0 && start >= 0, (HALF != 0) ? "every word of the mode: 16 bits each twice, as two 16-bit words, bits 15:0 first"
                                                       : "every 32-bit word as two 16-bit words, bits 15:0 first");
    $display("FIGURE words_checked %0d", n_words);
    $display("FIGURE word_errors %0d", errors);
    $display("FIGURE bit_errors %0d", bit_errors);
  endtask

  // In the half-rate mode (HALF) the stream's CTRL write carries half 1, a change of mode, which
  // starts a training: with the termination, trim180 and boost overridden first it skips every
  // step (the mode skips V1 and V2) and sends no training pattern; it must end done, no flag.
  task automatic run_stream(input [31:0] ctrl, input integer n_words);
    logic [31:0] st, cr;
    if (HALF != 0) begin
      reg_write(ATerm, 32'h0000_0090);
      reg_write(ATrim180, 32'h0000_0090);
      reg_write(ABoost, 32'h0000_0080);
    end
    cap_n = 0;
    capturing = 1'b1;
    wait_word_cycles(4);
    reg_write(ACtrl, ctrl | ((HALF != 0) ? 32'h0000_0100 : 32'h0));
    wait_word_cycles(n_words + 24);
    capturing = 1'b0;
    if (HALF != 0) begin
      reg_read(AStatus, st);
      reg_read(ACtrl, cr);
      check("stream_in_the_mode", half === 1'b1 && cr[8] === 1'b1 && st[1:0] === 2'b10 && st[6:2] === 5'd0,
            "half_o and CTRL.half 1; the training the change of mode started done, no flag");
    end
  endtask

  // ---- register read-back ----
  task automatic check_reg(input [7:0] addr, input [31:0] mask, input [31:0] want,
                           input [8*48-1:0] name);
    logic [31:0] got;
    reg_read(addr, got);
    check(name, (got & mask) === (want & mask), "read-back");
  endtask

  // ---- the cases ----
  logic ended;
  integer i;

  initial begin
    rst_n     = 1'b1;   // power-up: flops unknown until the reset below
    reg_we    = 1'b0;
    reg_re    = 1'b0;
    reg_addr  = 8'h00;
    reg_wdata = 32'h0;
    data      = 32'h0;
    apply_reset("reset_values", 1'b1);

    case (CASE_KIND)
      KindTrain: begin
        trace_fd = $fopen("trace.csv", "w");
        $fdisplay(trace_fd, "# generated by benches/logic/tb.sv (logic bench, case trace); not committed");
        $fdisplay(trace_fd, "cycle,kind,edge,code,decision");
        train_and_check("train");
      end

      KindIdle: begin
        train_and_check("train");
        reg_write(APattern, PATTERN);
        reg_write(ACtrl, 32'h0000_0030 | {23'd0, half_now[0], 8'd0});  // out of idle, loopback pattern
        wait_word_cycles(16);
        check("active_out_of_idle", idle === 1'b0 && d !== 16'h0, "idle 0, words flowing");
        begin : hold
          logic [4:0] term_before;
          logic [2:0] boost_before;
          integer moved, nonzero;
          term_before  = term_code;
          boost_before = boost_code;
          reg_write(ACtrl, 32'h0000_0032 | {23'd0, half_now[0], 8'd0});  // electrical idle
          wait_word_cycles(4);
          moved = 0;
          nonzero = 0;
          for (i = 0; i < 200; i++) begin
            @(posedge ckw);
            #2;
            if (term_code !== term_before || boost_code !== boost_before) moved = moved + 1;
            if (d !== 16'h0) nonzero = nonzero + 1;
            if (idle !== 1'b1 || rep_en !== 1'b0 || cal_strobe !== 1'b0) moved = moved + 1;
          end
          check("idle_out", idle === 1'b1, "idle_o = 1: the driver is off");
          check("idle_holds_codes", moved == 0, "terminations held at the calibrated code, no strobe");
          check("idle_words_zero", nonzero == 0, "no data toggles into the serialiser in idle");
          // a start written with idle kept: refused (training and idle exclude each other)
          begin : refused
            integer busy_seen, strobes_before;
            busy_seen = 0;
            strobes_before = cal_strobes + pe_strobes;
            reg_write(ACtrl, 32'h0000_0033 | {23'd0, half_now[0], 8'd0});  // start, idle kept, loopback pattern
            for (i = 0; i < 40; i++) begin
              wait_word_cycles(4);
              reg_read(AStatus, status);
              if (status[0] !== 1'b0) busy_seen = busy_seen + 1;
            end
            check("idle_refuses_start", busy_seen == 0 && status[1] === 1'b1 &&
                  cal_strobes + pe_strobes == strobes_before && idle === 1'b1 && rep_en === 1'b0 &&
                  term_code === term_before, "a start with idle 1: not busy, done kept, no strobe, codes held");
            $display("FIGURE idle_start_busy_polls %0d", busy_seen);
          end
          reg_write(ACtrl, 32'h0000_0030 | {23'd0, half_now[0], 8'd0});
          wait_word_cycles(8);
          check("idle_left", idle === 1'b0 && d !== 16'h0 && term_code === term_before,
                "leaving idle: words flow again on the same code");
          // idle asked for under a training: not entered until it ends
          begin : deferred
            integer idle_seen, polls_busy;
            logic was_busy;
            idle_seen = 0;
            polls_busy = 0;
            was_busy = 1'b0;
            reg_write(ACtrl, 32'h0000_0031 | {23'd0, half_now[0], 8'd0});  // start, out of idle, loopback pattern
            wait_word_cycles(20);
            reg_write(ACtrl, 32'h0000_0032 | {23'd0, half_now[0], 8'd0});  // idle asked for while busy
            for (i = 0; i < PollMax && polls_busy >= 0; i++) begin
              repeat (16) begin
                @(posedge clk_word);
                #2;
                if (idle !== 1'b0) idle_seen = idle_seen + 1;
              end
              reg_read(AStatus, status);
              if (status[0] === 1'b1) begin
                polls_busy = polls_busy + 1;
                was_busy = 1'b1;
              end else begin
                polls_busy = -1;
              end
            end
            reg_read(ACtrl, rd);
            check("idle_not_under_training", was_busy && idle_seen == 0 && polls_busy == -1 && rd[1] === 1'b0,
                  "idle written while busy: not entered, reads 0, the training ends");
            reg_write(ACtrl, 32'h0000_0032 | {23'd0, half_now[0], 8'd0});
            wait_word_cycles(4);
            check("idle_after_training", idle === 1'b1, "idle written after done: entered");
          end
          $display("FIGURE idle_term_code %0d", term_code);
        end
      end

      KindPattern: begin
        reg_write(APattern, PATTERN);
        run_stream(32'h0000_0030, N_WORDS);
        check_stream("pattern", N_WORDS, KindPattern);
      end

      KindPrbs7, KindPrbs31: begin
        for (i = 0; i < 4096; i++) exp_words[i] = 32'h0;
        $readmemh("expected.hex", exp_words, 0, N_WORDS - 1);
        run_stream((CASE_KIND == KindPrbs7) ? 32'h0000_0010 : 32'h0000_0020, N_WORDS);
        check_stream((CASE_KIND == KindPrbs7) ? "prbs7" : "prbs31", N_WORDS, CASE_KIND);
      end

      KindOrder: begin
        run_stream(32'h0000_0000, N_WORDS);
        check_stream("order_32to16", N_WORDS, KindOrder);
      end

      KindResetMid: begin
        reg_write(ABoost, {25'd0, 1'b1, 3'd0, BOOST_CODE[2:0]});
        word_cycle = 0;
        reg_write(ACtrl, {23'd0, half_now[0], 8'd1});   // start, in the case's mode
        wait_word_cycles(RESET_AT_CYCLES);
        reg_read(AStatus, status);
        check("reset_mid_was_busy", status[0] === 1'b1, "training under way when reset comes");
        if (HALF != 0) check("reset_mid_in_the_mode", half === 1'b1, "half_o 1 under the mode's training");
        $display("FIGURE reset_at_state %0d", status[11:8]);
        apply_reset("reset_mid_values", 1'b0);
        reg_read(AStatus, status);
        check("reset_mid_status", status === 32'h0, "STATUS cleared: not busy, not done, no flag");
        reg_read(ACtrl, rd);
        check("reset_mid_half_cleared", rd[8] === 1'b0 && half === 1'b0, "CTRL.half and half_o reset to 0");
        cal_strobes = 0;
        cal_strobes_off = 0;
        cal_strobes_unsettled = 0;
        pe_strobes = 0;
        pe_strobes_unsettled = 0;
        train_and_check("retrain");
      end

      KindRetrain: begin : retrain
        // BOOST.valid belongs to one training (bbtx_regs). A training with its code written before
        // the start (BOOST_WRITE 0), then three retrainings on the same model, each checked as a
        // training is, with BOOST read at every poll: (1) no new write before the start: valid reads
        // 0 from the start, the boost step waits, and the code software then writes (another one)
        // is applied; (2) no write at all: valid stays 0, the boost step times out to code 0;
        // (3) a code written between trainings, before the start: kept, valid 1 throughout.
        integer first_code, second_code;
        first_code  = boost_code_now;
        second_code = (first_code + 3) % 8;
        if (second_code == 0) second_code = 1;
        train_and_check("train");
        reg_read(ABoost, rd);
        check("valid_after_training", rd[6] === 1'b1 && rd[10:8] === first_code[2:0],
              "BOOST.valid reads 1 after the training that applied its code");
        watch_valid = 1'b1;
        boost_write_now = 1;
        boost_code_now = second_code;
        train_and_check("retrain_asked");
        check("retrain_valid_clear_until_written", valid_polls > 0 && valid_wrong == 0 && boost_wait_polls > 0,
              "valid 0 from the start until the new code, the boost step waiting for it");
        reg_read(ABoost, rd);
        check("retrain_valid_after", rd[6] === 1'b1 && rd[10:8] === second_code[2:0],
              "the new code applied, valid 1");
        $display("FIGURE retrain_asked_valid_wrong_polls %0d", valid_wrong);
        $display("FIGURE retrain_asked_boost_wait_polls %0d", boost_wait_polls);
        boost_write_now = 2;
        exp_flags_now = EXP_FLAGS | 16;
        train_and_check("retrain_never");
        check("retrain_never_valid_clear", valid_polls > 0 && valid_wrong == 0 && boost_wait_polls > 0,
              "no code written: valid 0 throughout, the boost step waiting");
        reg_read(ABoost, rd);
        check("retrain_never_valid_after", rd[6] === 1'b0 && rd[10:8] === 3'd0,
              "the boost step timed out: valid 0, code 0");
        $display("FIGURE retrain_never_valid_wrong_polls %0d", valid_wrong);
        boost_write_now = 0;
        boost_code_now = first_code;
        exp_flags_now = EXP_FLAGS;
        train_and_check("retrain_written");
        check("retrain_written_valid_kept", valid_polls > 0 && valid_wrong == 0,
              "a code written before the start: valid 1 throughout");
        $display("FIGURE retrain_written_valid_wrong_polls %0d", valid_wrong);
      end

      KindModeChange: begin : mode_change
        // A change of mode retrains (bbtx_regs, the change of mode rule). A training in the case's
        // mode (HALF), then a CTRL write of the other mode alone (no start) after a BOOST write:
        // it starts a training in that mode, valid reads 0 from its start (the code written before
        // was the old mode's), the boost step waits for the code software then writes, and the
        // codes are that mode's (EXP_M_*); then a CTRL write back, which retrains in the case's
        // mode, with a CTRL write of the other mode under that training, which must change
        // nothing; then a write of the other mode with idle 1, which must leave half and start
        // nothing.
        integer code_a, code_b, code_c, busy_polls;
        code_a = boost_code_now;
        code_b = (code_a + 3) % 8;
        if (code_b == 0) code_b = 1;
        code_c = (code_a + 5) % 8;
        if (code_c == 0) code_c = 2;
        train_and_check("train");
        // to the other mode: a stale code written first
        reg_write(ABoost, {25'd0, 1'b1, 3'd0, code_a[2:0]});
        use_expectations(1);
        start_bit_now = 0;
        watch_valid = 1'b1;
        boost_write_now = 1;
        boost_code_now = code_b;
        train_and_check("to_other");
        check("to_other_valid_cleared", valid_polls > 0 && valid_wrong == 0 && boost_wait_polls > 0,
              "the change of mode cleared valid (a code written before it): the boost step waited");
        $display("FIGURE to_other_valid_wrong_polls %0d", valid_wrong);
        // back to the case's mode, with a write of the other mode under the training
        use_expectations(0);
        boost_code_now = code_c;
        busy_flip_now = 1'b1;
        busy_flipped = 1'b0;
        train_and_check("back");
        busy_flip_now = 1'b0;
        check("back_valid_cleared", valid_polls > 0 && valid_wrong == 0 && boost_wait_polls > 0,
              "the change back cleared valid: the boost step waited for the new code");
        check("back_write_under_training", busy_flipped === 1'b1,
              "a CTRL write of the other mode was made under the training");
        // after it: no training started by that write, half as it was
        busy_polls = 0;
        for (i = 0; i < 20; i++) begin
          wait_word_cycles(16);
          reg_read(AStatus, status);
          if (status[0] !== 1'b0) busy_polls = busy_polls + 1;
        end
        reg_read(ACtrl, rd);
        check("back_half_kept", busy_polls == 0 && rd[8] === half_now[0] && half === half_now[0] && status[1] === 1'b1,
              "the write under the training left half and started nothing");
        // the other mode with idle 1: half kept, no training; then out of idle in the same mode
        reg_write(ACtrl, {23'd0, ~half_now[0], 8'h02});
        busy_polls = 0;
        for (i = 0; i < 20; i++) begin
          wait_word_cycles(16);
          reg_read(AStatus, status);
          if (status[0] !== 1'b0) busy_polls = busy_polls + 1;
        end
        reg_read(ACtrl, rd);
        check("idle_write_half_kept", busy_polls == 0 && rd[8] === half_now[0] && half === half_now[0] &&
              rd[1] === 1'b1 && idle === 1'b1, "a write of the other mode with idle 1: idle entered, half kept, no training");
        reg_write(ACtrl, {23'd0, half_now[0], 8'h00});
        wait_word_cycles(4);
        check("idle_left_same_mode", idle === 1'b0 && half === half_now[0], "out of idle in the same mode");
        $display("FIGURE mode_change_busy_polls_after %0d", busy_polls);
        // a start, and on the next word-clock edge a CTRL write of the other mode (idle 0): the
        // start is pending, so the second write leaves half, and the training runs in the mode it
        // started in, to that mode's codes
        @(negedge clk_word);
        reg_we    = 1'b1;
        reg_addr  = ACtrl;
        reg_wdata = {23'd0, half_now[0], 8'h01};
        @(negedge clk_word);
        reg_wdata = {23'd0, ~half_now[0], 8'h00};
        @(negedge clk_word);
        reg_we    = 1'b0;
        reg_addr  = 8'h00;
        reg_wdata = 32'h0;
        boost_write_now = 1;
        boost_code_now = code_a;
        clear_searches();
        wait_done(ended);
        reg_read(ACtrl, rd);
        reg_read(AStatus, status);
        check("pending_start_half_kept", ended && rd[8] === half_now[0] && half === half_now[0] &&
              status[6:2] === 5'd0 && trim90 === exp_trim90_now[4:0] && trim180 === exp_trim180_now[4:0] &&
              trim270 === exp_trim270_now[4:0] && boost_code === code_a[2:0],
              "a write of the other mode just after a start: half kept, the training in its mode, to its codes");
        $display("FIGURE pending_start_trim90 %0d", trim90);
      end

      KindRegs: begin
        // reset values
        check_reg(ACtrl,    32'h0000_0133, 32'h0000_0002, "reset_ctrl");   // half 0: 25 Gb/s
        check_reg(AStatus,  32'hFFFF_FFFF, 32'h0000_0000, "reset_status");
        check_reg(ATerm,    32'h0000_1F9F, 32'h0000_1010, "reset_term");
        check_reg(ABoost,   32'h0000_07C7, 32'h0000_0000, "reset_boost");
        check_reg(ATrim0,   32'h0000_1F9F, 32'h0000_1010, "reset_trim0");
        check_reg(ATrim90,  32'h0000_1F9F, 32'h0000_1010, "reset_trim90");
        check_reg(ATrim180, 32'h0000_1F9F, 32'h0000_1010, "reset_trim180");
        check_reg(ATrim270, 32'h0000_1F9F, 32'h0000_1010, "reset_trim270");
        check_reg(APattern, 32'hFFFF_FFFF, 32'h0000_0000, "reset_pattern");
        check_reg(ATimeout, 32'hFFFF_FFFF, {16'd4096, 8'd48, 8'd48}, "reset_timeout");
        check_reg(ASettle,  32'h000F_FFFF, {12'd0, 4'd1, 8'd64, 8'd16}, "reset_settle");
        check_reg(ACycles,  32'hFFFF_FFFF, 32'h0000_0000, "reset_cycles");
        check_reg(8'h3C,    32'hFFFF_FFFF, 32'h0000_0000, "unmapped_reads_zero");
        // write and read back every RW field, two patterns each
        reg_write(APattern, 32'hA5C3_0F96);
        check_reg(APattern, 32'hFFFF_FFFF, 32'hA5C3_0F96, "rw_pattern_a");
        reg_write(APattern, 32'h5A3C_F069);
        check_reg(APattern, 32'hFFFF_FFFF, 32'h5A3C_F069, "rw_pattern_b");
        reg_write(ATimeout, 32'h1234_5678);
        check_reg(ATimeout, 32'hFFFF_FFFF, 32'h1234_5678, "rw_timeout");
        reg_write(ASettle, 32'h0003_2211);
        check_reg(ASettle, 32'h000F_FFFF, 32'h0003_2211, "rw_settle");
        reg_write(ACtrl, 32'h0000_0030);
        check_reg(ACtrl, 32'h0000_0033, 32'h0000_0030, "rw_ctrl");
        reg_write(ACtrl, 32'h0000_0012);
        check_reg(ACtrl, 32'h0000_0033, 32'h0000_0012, "rw_ctrl_b");
        // overrides drive the pins
        reg_write(ATerm, 32'h0000_0085);      // override 5
        reg_write(ATrim0, 32'h0000_0083);
        reg_write(ATrim90, 32'h0000_0089);
        reg_write(ATrim180, 32'h0000_009C);
        reg_write(ATrim270, 32'h0000_0081);
        reg_write(ABoost, 32'h0000_0086);     // override, code 6
        wait_word_cycles(3);
        check("override_pins", term_code === 5'd5 && trim0 === 5'd3 && trim90 === 5'd9 &&
              trim180 === 5'd28 && trim270 === 5'd1 && boost_code === 3'd6, "override values on the pins");
        check_reg(ATerm, 32'h0000_1F9F, 32'h0000_0585, "ovr_term_readback");
        check_reg(ABoost, 32'h0000_07C7, 32'h0000_0686, "ovr_boost_readback");
        check_reg(ATrim180, 32'h0000_1F9F, 32'h0000_1C9C, "ovr_trim180_readback");
        // a training with every code overridden strobes nothing and changes nothing
        reg_write(ATimeout, {16'd4096, 8'd48, 8'd48});
        reg_write(ASettle, {12'd0, 4'd2, 8'd64, 8'd16});
        reg_write(ACtrl, 32'h0000_0001);
        wait_done(ended);
        reg_read(AStatus, status);
        check("override_skips_training", ended && status[1] === 1'b1 && status[6:2] === 5'd0 &&
              cal_strobes == 0 && pe_strobes == 0 && rep_en === 1'b0, "done, no flag, no strobe");
        check("override_codes_held", term_code === 5'd5 && trim90 === 5'd9 && boost_code === 3'd6,
              "codes unchanged by the skipped steps");
        // overrides off: the sequencer's codes come back (mid-codes after a skipped training)
        reg_write(ATerm, 32'h0000_0010);
        reg_write(ATrim90, 32'h0000_0010);
        reg_write(ABoost, 32'h0000_0000);
        wait_word_cycles(3);
        check("override_released", term_code === 5'd16 && trim90 === 5'd16 && boost_code === 3'd6,
              "sequencer codes back; the boost the skipped step applied stays");
      end

      KindDetector: begin
        // the tb's reading of the pattern on d_o, from the loopback pattern register at the reset
        // trims: the pattern it takes (-1: none), its high time and the settled reading
        reg_write(APattern, PATTERN);
        reg_write(ACtrl, 32'h0000_0030);
        wait_word_cycles($rtoi(30.0 * PD_TAU_NS / 1.28) + 40);
        @(posedge ckw);
        #2;
        if (pat_ok) $display("FIGURE read_pattern %0d", pat_now);
        else $display("FIGURE read_pattern -1");
        if (pat_ok) begin
          $display("FIGURE read_high_ps %0.6f", high_ps_now);
          $display("FIGURE read_target_uv %0.3f", pd_target * 1.0e6);
          $display("FIGURE read_node_uv %0.3f", pd_node * 1.0e6);
        end
        check("detector_reads_d", (^d) !== 1'bx && (!pat_ok || absr(pd_node - pd_target) < 1.0e-6),
              "d_o known; with a pattern, the node settled on its reading");
      end

      default: begin
        check("case_kind", 1'b0, "unknown case kind");
      end
    endcase
    finish_bench();
  end

endmodule
