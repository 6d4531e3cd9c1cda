// lane_logic: bench code, not IP. The whole-lane deck's wrapper of the shipped training logic
// (rtl/bbtx_logic.sv), run by ngspice's XSPICE d_cosim in Icarus (simulation "ivlng").
//
// What it does: it instantiates bbtx_logic as it ships, resets it, walks it through its reset on
// the bench's pre-roll clock, then clocks it by the lane's own word clock ckw (the serialiser's
// 1.5625 GHz output, from transistors, through an adc_bridge), and writes its CTRL register (0x00)
// with mode 1 (PRBS7) and idle 0, so that the logic sends PRBS7 from its own generator through its
// own 32:16 stage on d_o[15:0] (d_o[0] = d0 leaves the lane first). No training is started: the
// lane deck drives the codes and trims as bench levels.
//
// The pre-roll (bench only; the RTL is untouched): the logic sends its first word on the tenth
// rising edge of its clock after the reset (its reset synchroniser, its divider's first word-clock
// edges, its word synchroniser, the CTRL write, the word register and the 32:16 stage). On the
// lane's ckw alone that is nine periods of 640 ps of a lane that sends nothing. So the logic's clock
// is first the bench's pre-roll clock, PREROLL_PULSES (nine) short pulses after the reset, and then
// the lane's ckw, handed over while ckw is low (so that no edge is cut or made): ckw's next rise is
// the logic's tenth edge, and the first word leaves on it.
//
// Ports: one input vector and one output vector, as d_cosim wants them (ivlng maps a vector's
// most significant bit to the first node of its XSPICE list: the deck lists the pre-roll clock
// first and d15 first).
//   ck_i   in   2 bits: [1] the bench's pre-roll clock, [0] the lane's ckw, each through adc_bridge.
//               adc_bridge reports x between its two thresholds; each clock follows its bit only
//               when it is 0 or 1, so that an edge through the x band is one edge (Verilog counts
//               0->x and x->1 as two posedges).
//   d_o    out  16 bits: the logic's d_o, launched on the rising edge of its clock (the deck adds
//               the logic's clock-to-output delay in d_cosim and the edges in dac_bridge).
//
// Sequence (every step counted on the logic's own clocks, no absolute time but the reset pulse):
//   1. rst_ni falls at RESET_AT_PS (a definite 1 -> 0 edge once every process waits) and rises at
//      RESET_END_PS, before the pre-roll's first pulse; the logic releases it through its own
//      synchronisers (two clock edges, then two word-clock edges).
//   2. From the reset on, the bus writes CTRL = CTRL_PRBS7 and reads CTRL back on every word-clock
//      edge; the write stops at the first word-clock edge after the read-back shows mode 1 and
//      idle 0 (writing the same value again is harmless: bit 0, start, is 0).
//   3. After the pre-roll's ninth pulse has ended, the logic's clock is handed to ckw at the first
//      moment ckw is low (at once if it is low already).
//   4. The logic's word source starts PRBS7 from its seed on the next word, and the 32:16 stage puts
//      it on d_o, bits 15:0 of each 32-bit word first.
//
// The half-rate mode (+half, a plusarg of the vvp run: in d_cosim's sim_args after the .vvp file,
// and on the self-clocked check's command line): the CTRL write carries half = 1 too
// (CTRL_PRBS7 | CTRL_HALF), on the same word-clock edge as without it, so the first word leaves on
// the same ckw edge; the word source then sends PRBS7 at the mode's rate, 16 new bits a 32-bit
// word, each bit twice (d_o pairs 2j, 2j + 1 carry one bit: one bit an 80 ps UI at the pads). By the
// logic's change of mode rule (bbtx_regs) that write also starts a training in the mode. The
// wrapper lets it run and keeps it off the words: on the two word-clock edges after CTRL reads back
// it writes TRIM180 with its override (code 16), so the training's trim step (in the mode V0 alone)
// is skipped and never sends a training pattern, and BOOST with its override (code 0), so its boost
// step ends at once. The training's termination search, on the tied-low cal_i, runs meanwhile
// (RepSettle + ResolveCycles + 2 word cycles a decision, 48 decisions to its time-out: some 1.4 us,
// far past the lane's run, and both overrides land within four word cycles of the start, before its
// first decision). None of the logic's codes reaches the lane (the deck drives the codes and trims
// as bench levels), and a search sends no pattern of its own: d_o carries the mode's PRBS7 alone.
//
// Self-clocked check (run by benches/lane_deck.py, outside ngspice): with +selfclock the wrapper
// makes its own pre-roll pulses (the deck's timing) and its own 1.5625 GHz clock in place of ckw,
// prints each 16-bit word it sends as "WORD <edge> <hex>" on each rising edge of the logic's clock
// from the reset on (pre-roll edges included) for +words=N words, then "DONE" and finishes. The
// lane deck compares those words with the project's Python PRBS7 before any transistor runs.

`timescale 1ps / 1ps
`default_nettype none

module lane_logic (
  input  wire  [1:0]  ck_i,
  output logic [15:0] d_o
);

  localparam integer     RESET_AT_PS  = 1;
  localparam integer     RESET_END_PS = 20;
  localparam integer     CKW_HALF_PS  = 320;           // the self-clocked check's 1.5625 GHz
  // The pre-roll: nine pulses, as the deck's bench source makes them (benches/lane_deck.py PREROLL_*)
  localparam integer     PREROLL_PULSES   = 9;
  localparam integer     PREROLL_START_PS = 40;         // first rise, after RESET_END_PS
  localparam integer     PREROLL_PERIOD_PS = 20;
  localparam integer     PREROLL_HIGH_PS  = 10;
  localparam logic [7:0]  ADDR_CTRL   = 8'h00;
  localparam logic [31:0] CTRL_PRBS7  = 32'h0000_0010;  // start 0, idle 0, mode 1 (PRBS7)
  localparam logic [31:0] CTRL_HALF   = 32'h0000_0100;  // half 1: the 12.5 Gb/s half-rate mode (+half)
  localparam logic [7:0]  ADDR_TRIM180 = 8'h18;
  localparam logic [7:0]  ADDR_BOOST   = 8'h0C;
  localparam logic [31:0] TRIM180_OVR  = 32'h0000_0090;  // override on, code 16: V0 skipped (+half)
  localparam logic [31:0] BOOST_OVR    = 32'h0000_0080;  // override on, code 0: the boost step at once

  // ---- reset pulse ----
  logic rst_n;

  initial begin
    rst_n = 1'b1;
    #(RESET_AT_PS) rst_n = 1'b0;
    #(RESET_END_PS - RESET_AT_PS) rst_n = 1'b1;
  end

  // ---- the clocks: the lane's ckw and the bench's pre-roll, each holding its last level through x;
  //      or the check's own ----
  logic selfclock;
  logic halfmode;   // +half: the half-rate mode
  logic ck_self, ck_lane, ckw_main;
  logic pre_self, pre_lane, ck_pre;
  integer n_words;

  initial begin
    selfclock = $test$plusargs("selfclock");
    halfmode  = $test$plusargs("half");
    if (!$value$plusargs("words=%d", n_words)) n_words = 0;
    ck_self = 1'b0;
    ck_lane = 1'b0;
    pre_self = 1'b0;
    pre_lane = 1'b0;
    if (selfclock) forever #(CKW_HALF_PS) ck_self = ~ck_self;
  end

  initial begin
    if (selfclock) begin
      #(PREROLL_START_PS);
      repeat (PREROLL_PULSES) begin
        pre_self = 1'b1;
        #(PREROLL_HIGH_PS) pre_self = 1'b0;
        #(PREROLL_PERIOD_PS - PREROLL_HIGH_PS);
      end
    end
  end

  always @(ck_i) begin
    if (ck_i[0] === 1'b1) ck_lane = 1'b1;
    else if (ck_i[0] === 1'b0) ck_lane = 1'b0;
    if (ck_i[1] === 1'b1) pre_lane = 1'b1;
    else if (ck_i[1] === 1'b0) pre_lane = 1'b0;
  end

  assign ckw_main = selfclock ? ck_self : ck_lane;
  assign ck_pre = selfclock ? pre_self : pre_lane;

  // ---- the hand-over: the pre-roll's pulses after the reset, then ckw from a moment it is low ----
  logic handed;
  logic ckw;
  integer pre_pulses;

  initial begin
    handed = 1'b0;
    pre_pulses = 0;
  end

  always @(negedge ck_pre) begin
    if (rst_n === 1'b1 && !handed) pre_pulses = pre_pulses + 1;
  end

  always @(pre_pulses or ckw_main) begin
    if (!handed && pre_pulses >= PREROLL_PULSES && ckw_main === 1'b0) handed = 1'b1;
  end

  assign ckw = handed ? ckw_main : ck_pre;

  // ---- the logic, as shipped ----
  logic        clk_word;
  logic        reg_we, reg_re;
  logic [7:0]  reg_addr;
  logic [31:0] reg_wdata;
  logic [31:0] reg_rdata;
  logic [15:0] d;
  logic [4:0]  term_code, trim0, trim90, trim180, trim270;
  logic [2:0]  boost_code;
  logic        pe_strobe, cal_strobe, rep_en, idle, half;

  bbtx_logic dut (
    .ckw_i       (ckw),
    .rst_ni      (rst_n),
    .clk_word_o  (clk_word),
    .reg_we_i    (reg_we),
    .reg_re_i    (reg_re),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_rdata_o (reg_rdata),
    .data_i      (32'h0000_0000),
    .d_o         (d),
    .term_code_o (term_code),
    .boost_code_o(boost_code),
    .trim0_o     (trim0),
    .trim90_o    (trim90),
    .trim180_o   (trim180),
    .trim270_o   (trim270),
    .pe_strobe_o (pe_strobe),
    .pe_i        (1'b0),
    .cal_strobe_o(cal_strobe),
    .cal_i       (1'b0),
    .rep_en_o    (rep_en),
    .idle_o      (idle),
    .half_o      (half)
  );

  assign d_o = d;

  // ---- the bus: write CTRL until it reads back PRBS7, not idle (and half with +half); with +half
  //      then TRIM180's and BOOST's overrides, one word-clock edge each ----
  localparam logic [1:0] BusCtrl = 2'd0, BusTrim180 = 2'd1, BusBoost = 2'd2, BusDone = 2'd3;
  logic [1:0] bus_q;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      bus_q <= BusCtrl;
    end else begin
      unique case (bus_q)
        BusCtrl:    if (reg_rdata[5:4] == 2'd1 && reg_rdata[1] == 1'b0 && reg_rdata[8] == halfmode)
                      bus_q <= halfmode ? BusTrim180 : BusDone;
        BusTrim180: bus_q <= BusBoost;
        BusBoost:   bus_q <= BusDone;
        default:    bus_q <= BusDone;
      endcase
    end
  end

  assign reg_we    = (bus_q != BusDone);
  assign reg_re    = (bus_q == BusCtrl);
  assign reg_addr  = (bus_q == BusTrim180) ? ADDR_TRIM180 : (bus_q == BusBoost) ? ADDR_BOOST : ADDR_CTRL;
  assign reg_wdata = (bus_q == BusTrim180) ? TRIM180_OVR : (bus_q == BusBoost) ? BOOST_OVR
                   : (halfmode ? (CTRL_PRBS7 | CTRL_HALF) : CTRL_PRBS7);

  // ---- the self-clocked check's printout ----
  integer edges = 0, printed = 0;

  always @(posedge ckw) begin
    if (selfclock && rst_n === 1'b1) begin
      #1;  // after the edge's own updates
      edges = edges + 1;
      if (printed < n_words) begin
        $display("WORD %0d %04h", edges, d);
        printed = printed + 1;
      end else begin
        $display("DONE");
        $finish;
      end
    end
  end

endmodule
