// clk_word_phases_tb: typed in, run by tests/test_clk_div.py. bbtx_logic as it ships, clocked by a
// 1.5625 GHz ckw (640 ps), with rst_ni asserted at arbitrary times: a power-up reset, then
// N_RESETS more, each at a time drawn from a fixed-seed generator (any ps within the ckw period)
// and held for 1 ps to 3 ckw periods. It times every high and every low phase of clk_word_o from
// the first time it is known, and prints
//   PHASE <start_ps> <level> <length_ps>   for each phase shorter than MIN_PHASE_PS (a runt)
//   UNKNOWN <t_ps>                         if clk_word_o goes unknown once it was known
//   RELEASE <k> <rising_edges>             rising edges of clk_word_o in the 40 ckw periods after
//                                          the k-th reset ends (a divider that stopped shows 0)
//   SUMMARY phases <n> shortest <ps> runts <n> unknown <n>
// and finishes. MIN_PHASE_PS is one ckw period: the divider changes only on ckw's rising edges.

`timescale 1ps / 1ps
`default_nettype none

module clk_word_phases_tb;

  localparam integer CKW_HALF_PS   = 320;
  localparam integer MIN_PHASE_PS  = 2 * CKW_HALF_PS;
  localparam integer N_RESETS      = 40;
  localparam integer RUN_PS        = 40 * 2 * CKW_HALF_PS;  // after each release

  logic ckw = 1'b0;
  logic rst_n = 1'b1;
  always #(CKW_HALF_PS) ckw = ~ckw;

  logic        clk_word;
  logic [31:0] reg_rdata;
  logic [15:0] d;
  logic [4:0]  term_code, trim0, trim90, trim180, trim270;
  logic [2:0]  boost_code;
  logic        pe_strobe, cal_strobe, rep_en, idle;

  bbtx_logic dut (
    .ckw_i       (ckw),
    .rst_ni      (rst_n),
    .clk_word_o  (clk_word),
    .reg_we_i    (1'b0),
    .reg_re_i    (1'b0),
    .reg_addr_i  (8'h00),
    .reg_wdata_i (32'h0),
    .reg_rdata_o (reg_rdata),
    .data_i      (32'h0),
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
    .idle_o      (idle)
  );

  // ---- every phase of clk_word_o ----
  integer phases = 0, runts = 0, unknown = 0, rises = 0;
  integer shortest = 1 << 30;
  logic   known = 1'b0;
  logic   level;
  time    since;

  always @(clk_word) begin
    if (clk_word === 1'b0 || clk_word === 1'b1) begin
      if (known && clk_word !== level) begin
        phases = phases + 1;
        if ($time - since < shortest) shortest = $time - since;
        if ($time - since < MIN_PHASE_PS) begin
          runts = runts + 1;
          $display("PHASE %0t %0d %0t", since, level, $time - since);
        end
      end
      if (!known || clk_word !== level) begin
        since = $time;
        level = clk_word;
      end
      if (clk_word === 1'b1) rises = rises + 1;
      known = 1'b1;
    end else if (known) begin
      unknown = unknown + 1;
      $display("UNKNOWN %0t", $time);
    end
  end

  // ---- resets at arbitrary times ----
  integer seed = 20261221;
  integer k, wait_ps, hold_ps, rises_before;

  initial begin
    #(137);
    rst_n = 1'b0;
    #(5000);
    rst_n = 1'b1;
    rises_before = rises;
    #(RUN_PS);
    $display("RELEASE 0 %0d", rises - rises_before);
    for (k = 1; k <= N_RESETS; k = k + 1) begin
      wait_ps = $unsigned($random(seed)) % (4 * CKW_HALF_PS);
      hold_ps = 1 + $unsigned($random(seed)) % (6 * CKW_HALF_PS);
      #(wait_ps);
      rst_n = 1'b0;
      #(hold_ps);
      rst_n = 1'b1;
      rises_before = rises;
      #(RUN_PS);
      $display("RELEASE %0d %0d", k, rises - rises_before);
    end
    $display("SUMMARY phases %0d shortest %0d runts %0d unknown %0d", phases, shortest, runts, unknown);
    $finish;
  end

endmodule

`default_nettype wire
