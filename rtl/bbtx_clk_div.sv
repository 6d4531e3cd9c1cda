// bbtx_clk_div: the 781.25 MHz word clock, ckw divided by two, and the 32:16 stage's phase.
//
// clk_word_o is the output of one flop clocked by ckw (div_q), so the two domains are synchronous:
// every rising edge of clk_word_o follows a rising edge of ckw by the flop's clock-to-output delay
// (in the RTL; the routed logic adds its clock tree). div_q drives clock pins and the clk_word_o
// port only: nothing in the logic reads it as data.
//
// Phase. low_q is a second flop in the ckw domain that holds the complement of div_q at every
// instant (same reset, same edges), so phase_o = ~low_q is high from the ckw edge that raises the
// word clock to the next ckw edge. The 32:16 stage selects on it (bbtx_ser32to16), so its select is
// data launched by ckw. div_q's own next state is computed from low_q too, so div_q's output net
// feeds clock pins and the port only: no clock net feeds a data pin. low_q stores the complement,
// not a copy: a copy would have div_q's next-state logic and synthesis would merge the two flops.
//
// Reset: no runt pulse. rst_ni (the ckw domain's reset, asserted at once and released on a ckw edge)
// is sampled by run_q on the falling edge of ckw; div_q and low_q take run_q as a synchronous reset
// on the rising edge (div_q's next state is run_q & low_q, low_q's its complement). Both change only
// on a rising edge of ckw, so every high and every low phase of clk_word_o lasts a whole number of
// ckw periods, at least one (640 ps, half a word period): a reset seen while div_q is high ends that
// high phase at the next rising edge, one ckw period after it began, as a running divider would,
// and div_q then stays low until the reset is released. Sampling on the falling edge leaves an
// assertion that comes at any time half a ckw period (320 ps) to settle in run_q before div_q reads
// it, and keeps the release where it was with an asynchronous reset: run_q rises on the falling
// edge after the ckw edge that releases rst_ni, and div_q first rises on the next rising edge, so
// the first word leaves on the same ckw edge after a reset as before. The cost: at power-up
// clk_word_o is unknown until the first rising ckw edge that follows a falling one within the reset
// (a bench that counts unknown outputs during a reset counts them after those edges).
//
// Static timing (flow/bbtx_logic.sdc): the word clock is a clock generated from ckw, divided by 2, at
// div_q's flop output pin, u_clk_div/clk_word_o$_DFF_P_/Q (synthesis names the flop after the port
// it drives). The flow keeps this module's hierarchy (SYNTH_KEEP_MODULES, flow/config.mk) so that
// the flop keeps that name through synthesis.

`timescale 1ns / 1ps
`default_nettype none

module bbtx_clk_div (
  input  logic ckw_i,       // 1.5625 GHz, from the serialiser
  input  logic rst_ni,      // the ckw domain's reset: asserted at once, released on a ckw edge
  output logic clk_word_o,  // 781.25 MHz, a clock: drives clock pins and the port only
  output logic phase_o      // equal to div_q, data in the ckw domain: the 32:16 stage's select
);

  logic run_q, div_q, low_q;

  // The reset sampled on ckw's falling edge, in the middle of div_q's phase; no reset of its own.
  always_ff @(negedge ckw_i) begin
    run_q <= rst_ni;
  end

  always_ff @(posedge ckw_i) begin
    div_q <= run_q & low_q;
    low_q <= ~(run_q & low_q);
  end

  assign clk_word_o = div_q;
  assign phase_o    = ~low_q;

endmodule

`default_nettype wire
