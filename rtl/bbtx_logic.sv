// bbtx_logic: the training logic of bandboost-tx, its top level.
//
// Clocks. ckw_i (1.5625 GHz, period 640 ps) comes from the serialiser. The word clock clk_word_o
// (781.25 MHz, 1.28 ns) is ckw_i divided by two in this block (bbtx_clk_div), so the two domains are
// synchronous: each rising edge of clk_word_o follows a rising edge of ckw_i by one flop's
// clock-to-output delay (in the RTL; after the clock tree, the word registers' clock arrives later
// than ckw_i at the 32:16 stage by the divider and the word clock's tree, and the flow times that).
// The register bus, data_i and every code output belong to clk_word_o; d_o belongs to ckw_i and is
// launched on its rising edge. The word clock's net feeds clock pins and the clk_word_o port only:
// the 32:16 stage's select is the divider's phase flop, a ckw flop that holds the divider's state
// (bbtx_clk_div), so no clock is read as data. For static timing (flow/bbtx_logic.sdc): ckw_i at
// 0.64 ns, the word clock generated from it, divided by 2, at the divider flop's output pin (the
// divider's hierarchy is kept through synthesis so that the pin keeps its name), and a clock
// generated from the word clock at the clk_word_o port, the clock the switch's logic receives (the
// flow hangs the port on a leaf of the word tree, so that the switch sees each edge when the word
// registers do).
//
// Reset. rst_ni is asynchronous and active low; each domain releases it through its own
// synchroniser (two ckw_i edges, then two word-clock edges). Every output has a reset value. The
// divider takes its reset on ckw_i's edges, so a reset asserted at any time leaves no runt pulse
// on clk_word_o (every high and low phase lasts at least one ckw_i period); clk_word_o is low from
// the first rising edge of ckw_i that follows a falling one within the reset (unknown before it at
// power-up) for as long as the reset lasts. The registers that are written before anything reads
// them take no reset, so that they map onto plain flops: the sequencer's search counters and start
// codes (bbtx_seq) and the PRBS generators (bbtx_prbs); each module says what writes them first.
// Every register read on the bus, every output register (codes, strobes, d_o) and every state and
// flag keeps its asynchronous reset: the word clock stops during a reset, and a reset may come with
// no ckw edge at all, so an output without one would not take its reset value.
//
// Codes and strobes (all word-clock domain, CMOS to the analog blocks):
//   term_code_o  c0..c4, both terminations and the replica     reset 16
//   boost_code_o b0..b2                                       reset 0
//   trim*_o      t0..t4 of the four dcc_dly, phases 0..270     reset 16
//   pe_strobe_o  the UI detector's comparator strobe (phase_det at the pads), pe_i its latched output
//                (the detector has no select: the trim step's training patterns, sent by the word
//                source, choose what it reads)
//   cal_strobe_o the calibration comparator's strobe, cal_i its latched output
//   rep_en_o     the replica's power (on during termination calibration only)   reset 0
//   idle_o       electrical idle: the driver's tails off, terminations held      reset 1
//   half_o       the 12.5 Gb/s half-rate mode as applied (CTRL.half's flop in bbtx_regs; CMOS,
//                static between mode changes), for the analog blocks the mode powers down  reset 0
//
// The half-rate mode (CTRL.half, bbtx_regs' header): the same clocks and word interface, 16 data
// bits a 32-bit word (data_i[15:0], each sent twice on d_o), the trim step V0 alone (bbtx_seq);
// a change of mode retrains.

`timescale 1ns / 1ps
`default_nettype none

module bbtx_logic (
  input  logic        ckw_i,         // 1.5625 GHz from the serialiser
  input  logic        rst_ni,        // asynchronous, active low
  output logic        clk_word_o,    // 781.25 MHz word clock (ckw_i / 2)
  // register bus, word-clock domain
  input  logic        reg_we_i,
  input  logic        reg_re_i,
  input  logic [7:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  output logic [31:0] reg_rdata_o,
  // the switch's data, word-clock domain; bit 0 is sent first
  input  logic [31:0] data_i,
  // to the serialiser, ckw domain: d_o[0] = d0 leaves first
  output logic [15:0] d_o,
  // codes
  output logic [4:0]  term_code_o,
  output logic [2:0]  boost_code_o,
  output logic [4:0]  trim0_o,
  output logic [4:0]  trim90_o,
  output logic [4:0]  trim180_o,
  output logic [4:0]  trim270_o,
  // UI detector
  output logic        pe_strobe_o,
  input  logic        pe_i,
  // calibration
  output logic        cal_strobe_o,
  input  logic        cal_i,
  output logic        rep_en_o,
  // electrical idle
  output logic        idle_o,
  // the half-rate mode (1: 12.5 Gb/s), to the analog blocks' pin `half`
  output logic        half_o
);

  logic rst_ckw_n, rst_word_n;
  logic clk_word, word_phase;

  bbtx_rst_sync u_rst_ckw (
    .clk_i (ckw_i),
    .rst_ni(rst_ni),
    .rst_no(rst_ckw_n)
  );

  bbtx_clk_div u_clk_div (
    .ckw_i     (ckw_i),
    .rst_ni    (rst_ckw_n),
    .clk_word_o(clk_word),
    .phase_o   (word_phase)
  );

  bbtx_rst_sync u_rst_word (
    .clk_i (clk_word),
    .rst_ni(rst_ni),
    .rst_no(rst_word_n)
  );

  assign clk_word_o = clk_word;

  // ---- comparators into the word domain ----
  logic cal_sync, pe_sync;

  bbtx_sync #(.ResetValue(1'b0)) u_sync_cal (
    .clk_i (clk_word),
    .rst_ni(rst_word_n),
    .d_i   (cal_i),
    .q_o   (cal_sync)
  );

  bbtx_sync #(.ResetValue(1'b0)) u_sync_pe (
    .clk_i (clk_word),
    .rst_ni(rst_word_n),
    .d_i   (pe_i),
    .q_o   (pe_sync)
  );

  // ---- registers and sequencer ----
  logic        idle, start, term_skip, boost_valid, half;
  logic [1:0]  mode;
  logic [31:0] pattern;
  logic [2:0]  trim_skip;
  logic [2:0]  boost_reg;
  logic [7:0]  term_limit, trim_limit, rep_settle, pd_settle;
  logic [15:0] boost_limit;
  logic [3:0]  trim_rounds;
  logic [4:0]  seq_term, seq_trim0, seq_trim90, seq_trim180, seq_trim270;
  logic [2:0]  seq_boost;
  logic        busy, done;
  logic [4:0]  timeout;
  logic [31:0] cycles;
  logic [3:0]  state;
  logic [3:0]  train_pat;
  logic        train_en, inverse, pair;
  logic [1:0]  visit;
  logic [2:0]  turned;
  logic [5:0][4:0] turn;

  bbtx_regs u_regs (
    .clk_i          (clk_word),
    .rst_ni         (rst_word_n),
    .reg_we_i       (reg_we_i),
    .reg_re_i       (reg_re_i),
    .reg_addr_i     (reg_addr_i),
    .reg_wdata_i    (reg_wdata_i),
    .reg_rdata_o    (reg_rdata_o),
    .idle_o         (idle),
    .mode_o         (mode),
    .half_o         (half),
    .pattern_o      (pattern),
    .start_o        (start),
    .term_skip_o    (term_skip),
    .trim_skip_o    (trim_skip),
    .boost_code_o   (boost_reg),
    .boost_valid_o  (boost_valid),
    .term_limit_o   (term_limit),
    .trim_limit_o   (trim_limit),
    .boost_limit_o  (boost_limit),
    .rep_settle_o   (rep_settle),
    .pd_settle_o    (pd_settle),
    .trim_rounds_o  (trim_rounds),
    .seq_term_i     (seq_term),
    .seq_trim0_i    (seq_trim0),
    .seq_trim90_i   (seq_trim90),
    .seq_trim180_i  (seq_trim180),
    .seq_trim270_i  (seq_trim270),
    .seq_boost_i    (seq_boost),
    .busy_i         (busy),
    .done_i         (done),
    .timeout_i      (timeout),
    .cycles_i       (cycles),
    .state_i        (state),
    .pattern_i      (train_pat),
    .pattern_en_i   (train_en),
    .visit_i        (visit),
    .inverse_i      (inverse),
    .pair_i         (pair),
    .turned_i       (turned),
    .turn_i         (turn),
    .term_code_o    (term_code_o),
    .trim0_o        (trim0_o),
    .trim90_o       (trim90_o),
    .trim180_o      (trim180_o),
    .trim270_o      (trim270_o),
    .boost_applied_o(boost_code_o)
  );

  bbtx_seq u_seq (
    .clk_i         (clk_word),
    .rst_ni        (rst_word_n),
    .start_i       (start),
    .half_i        (half),
    .term_skip_i   (term_skip),
    .trim_skip_i   (trim_skip),
    .boost_code_i  (boost_reg),
    .boost_valid_i (boost_valid),
    .term_limit_i  (term_limit),
    .trim_limit_i  (trim_limit),
    .boost_limit_i (boost_limit),
    .rep_settle_i  (rep_settle),
    .pd_settle_i   (pd_settle),
    .trim_rounds_i (trim_rounds),
    .cal_i         (cal_sync),
    .pe_i          (pe_sync),
    .term_code_o   (seq_term),
    .trim0_o       (seq_trim0),
    .trim90_o      (seq_trim90),
    .trim180_o     (seq_trim180),
    .trim270_o     (seq_trim270),
    .boost_code_o  (seq_boost),
    .pattern_o     (train_pat),
    .pattern_en_o  (train_en),
    .cal_strobe_o  (cal_strobe_o),
    .pe_strobe_o   (pe_strobe_o),
    .rep_en_o      (rep_en_o),
    .busy_o        (busy),
    .done_o        (done),
    .timeout_o     (timeout),
    .cycles_o      (cycles),
    .state_o       (state),
    .visit_o       (visit),
    .inverse_o     (inverse),
    .pair_o        (pair),
    .turned_o      (turned),
    .turn_o        (turn)
  );

  assign idle_o = idle;
  assign half_o = half;

  // ---- words: source, then the 32:16 stage ----
  logic [31:0] word;

  bbtx_word_src u_word_src (
    .clk_i    (clk_word),
    .rst_ni   (rst_word_n),
    .mode_i   (mode),
    .half_i   (half),
    .idle_i   (idle),
    .data_i   (data_i),
    .pattern_i(pattern),
    .train_en_i (train_en),
    .train_pat_i(train_pat),
    .word_o   (word)
  );

  bbtx_ser32to16 u_ser (
    .ckw_i  (ckw_i),
    .rst_ni (rst_ckw_n),
    .phase_i(word_phase),
    .word_i (word),
    .d_o    (d_o)
  );

endmodule

`default_nettype wire
