# Constraints of the logic (bbtx_logic) for the stock OpenROAD flow on asap7. Units: ps and fF.
#
# Clocks (bbtx_logic.sv, "Clocks"):
#   ckw          ckw_i, 1.5625 GHz from the serialiser, period 640 ps, at the port, with no source
#                latency (see d_o below). The 32:16 stage, the divider and its phase flop and d_o
#                belong to it.
#   clk_word     the word clock, 1280 ps: ckw divided by two by one flop of bbtx_clk_div, generated at
#                that flop's output pin, by name (u_clk_div/clk_word_o$_DFF_P_/Q; the flow keeps the
#                divider's hierarchy so that the name survives synthesis). The flop's output feeds
#                clock pins and the clk_word_o port only; no clock net feeds a data pin. Its latency
#                is propagated: ckw's tree to the divider, the flop's clock-to-output delay, then the
#                word tree. The register bus, data_i, cal_i, pe_i and every code and strobe belong
#                to it.
#   clk_word_out clk_word as it leaves at the clk_word_o port (generated from clk_word, divided by 1):
#                the clock the switch's logic receives. flow/post_cts.tcl hangs the port on a leaf of
#                the word tree, so it carries each edge when the word registers do.
# Clocks are ideal before the clock tree is built and propagated after it: flow/post_cts.tcl sets
# ::clock_tree_built to 1 and sources this file again, which then makes clk_word_out (the tree
# builder takes no second clock on the word clock's net) and refers the bus to the port's edge.
# Every port delay counts from its clock's edge at a pin the neighbour shares (ckw_i, the divider's
# output, the pin that drives clk_word_o), not from a register's arrival, so the trees and routes
# from that pin to the registers count against the budget, as they do on the chip.
#
# Port budgets, each from what sets it:
#   d_o        to the serialiser beside the logic, on ckw. Max 30 % of the ckw period (192 ps: the
#              serialiser's set-up and the short wire), min -20 ps (its hold: d_o may not move until
#              20 ps after the edge). Referred to ckw at the ckw_i port with no source latency
#              (no set_clock_latency -source): the serialiser's flops take their clock from the root
#              that drives ckw_i, and the edge is taken to reach them when it reaches ckw_i. So d_o's
#              margin is what is left after ckw_i's tree and route to the 32:16 stage's flops, their
#              clock-to-output delay and the route to the port; a serialiser whose flops see the
#              edge later than ckw_i gains set-up and loses hold by that difference.
#   codes      term_code_o, boost_code_o, trim*_o, rep_en_o, idle_o, half_o and both strobes go to
#              the analog blocks beside the logic (CMOS, 0 to vdd), which take no clock: max 25 % of
#              the word period for the wire and the blocks' input stage, min -20 ps. Referred to
#              clk_word at the divider, the word clock's root: the codes settle that long after its
#              edge there, the word tree counted against them.
#   bus        reg_*_i, data_i from the switch's logic, launched on the clock it receives; reg_rdata_o
#              back to it, sampled on that clock. Referred to the word clock's edge at the pin that
#              drives clk_word_o (after the tree: clk_word with -reference_pin on that pin, the
#              edges of clk_word_out; why not clk_word_out itself is said where it is set). Max 40 %
#              of the word period, min 25 ps (a neighbour's clock-to-output at the fast corner) in;
#              max 40 %, min -20 ps out. The switch's own clock tree is its part of those budgets.
#   async      rst_ni (asynchronous reset, released through bbtx_rst_sync) and the comparators'
#              latched outputs cal_i and pe_i (into bbtx_sync): they change at any time. Each keeps a
#              bound of a quarter word period from the port to its first flop, and no hold check.
#   clk_word_o the forwarded word clock: the source of clk_word_out, a clock, not data; only its load
#              is set. check_setup lists it as an unconstrained endpoint (no output delay ends
#              there), and flow/read_reports.py leaves such a generated clock's port out of that
#              count by name.

# A Tcl variable of the flow: 0 or unset before the tree, 1 after it (flow/post_cts.tcl).
if { ![info exists ::clock_tree_built] } {
  set ::clock_tree_built 0
}

set ckw_period_ps 640
set word_period_ps [expr { 2 * $ckw_period_ps }]

# ---- clocks ----------------------------------------------------------------------------------------
# Created once: flow/post_cts.tcl sources this file again in a session that holds them.
if { [llength [get_clocks -quiet ckw]] == 0 } {
  create_clock -name ckw -period $ckw_period_ps -waveform [list 0 [expr { $ckw_period_ps / 2 }]] \
    [get_ports ckw_i]

  # The divider flop's output: the flop drives clock pins and the clk_word_o port only
  # (bbtx_clk_div.sv), so the clock tree is built from it.
  set word_clock_pin [get_pins -quiet {u_clk_div/clk_word_o$_DFF_P_/Q}]
  if { [llength $word_clock_pin] != 1 } {
    error "bbtx_logic.sdc: no divider flop output u_clk_div/clk_word_o\$_DFF_P_/Q"
  }
  create_generated_clock -name clk_word -source [get_ports ckw_i] -divide_by 2 $word_clock_pin
}
# clk_word_out after the tree only: the tree builder refuses a second clock on the word clock's root
# net, which the clk_word_o port hangs on until flow/post_cts.tcl moves it (CTS-0114, "overlaps a
# previous clock"). Before the tree every clock is ideal and clk_word_o carries clk_word's edges.
if { $::clock_tree_built && [llength [get_clocks -quiet clk_word_out]] == 0 } {
  create_generated_clock -name clk_word_out -source [get_pins {u_clk_div/clk_word_o$_DFF_P_/Q}] \
    -master_clock clk_word -divide_by 1 [get_ports clk_word_o]
}

# The bench clocks' jitter and the serialiser's clock edges seen at ckw_i.
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]
set_input_transition 20 [get_ports ckw_i]

# ---- on-chip variation: 5 % early and late, cells and nets, data and clock paths --------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if { $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# ---- port groups --------------------------------------------------------------------------------------
set bus_in [get_ports {reg_we_i reg_re_i reg_addr_i[*] reg_wdata_i[*] data_i[*]}]
set bus_out [get_ports {reg_rdata_o[*]}]
set code_out [get_ports {term_code_o[*] boost_code_o[*] trim0_o[*] trim90_o[*] trim180_o[*] \
  trim270_o[*] rep_en_o idle_o half_o pe_strobe_o cal_strobe_o}]
set ser_out [get_ports {d_o[*]}]
set async_in [get_ports {rst_ni cal_i pe_i}]

# Drivers and loads: a neighbour's small buffer drives each input; each output drives a short wire
# and a gate of the next block.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $bus_in $async_in]
set_load 2.0 [concat $bus_out $code_out $ser_out [get_ports clk_word_o]]

# ---- port budgets -------------------------------------------------------------------------------------
set_output_delay -clock ckw -max [expr { 0.30 * $ckw_period_ps }] $ser_out
set_output_delay -clock ckw -min -20 $ser_out

set_output_delay -clock clk_word -max [expr { 0.25 * $word_period_ps }] $code_out
set_output_delay -clock clk_word -min -20 $code_out

# The bus counts from the word clock's edge as it leaves at clk_word_o. Before the tree that is
# clk_word's ideal edge. After it, the edge at the pin that drives the clk_word_o port (the leaf
# buffer flow/post_cts.tcl hangs the port on, ::bbtx_clk_word_o_driver): the same edge as
# clk_word_out, less the port's own few ps of wire, but on clk_word itself. OpenSTA credits no clock
# reconvergence pessimism between a register's clock and a clock generated at a port (0 ps, against
# 110 ps through this reference pin, in scratch runs of 2026-12-21 at the clock-tree step), and the
# flow's analysis times early clock paths far faster than late ones (clkbuf_0_ckw_i 20.3 against
# 36.9 ps in those runs): on clk_word_out every bus hold check would carry that difference over the
# whole shared clock path (about 200 ps), which no chip sees. A tool that credits it can use
# clk_word_out for the same budgets.
if { $::clock_tree_built } {
  if { ![info exists ::bbtx_clk_word_o_driver] } {
    error "bbtx_logic.sdc: after the tree, ::bbtx_clk_word_o_driver must name the pin driving clk_word_o"
  }
  set bus_ref [list -clock clk_word -reference_pin [get_pins $::bbtx_clk_word_o_driver]]
  unset_input_delay -clock clk_word $bus_in
  unset_output_delay -clock clk_word $bus_out
} else {
  set bus_ref [list -clock clk_word]
}
set_input_delay {*}$bus_ref -max [expr { 0.40 * $word_period_ps }] $bus_in
set_input_delay {*}$bus_ref -min 25 $bus_in
set_output_delay {*}$bus_ref -max [expr { 0.40 * $word_period_ps }] $bus_out
set_output_delay {*}$bus_ref -min -20 $bus_out

# Asynchronous inputs: rst_ni, cal_i and pe_i change at any time. A bound of a quarter word period
# from the port to the first flop, the clock's latency left out; no hold check on them. cal_i and pe_i
# answer the strobes the logic sends on the word clock (cal_strobe_o, pe_strobe_o), so their
# arrivals are given on clk_word (input delay 0; the comparators' resolution time is not bounded,
# which bbtx_sync absorbs): the bound then holds at their synchronisers' first flops as a timed
# path, not an unclocked one (check_setup's unconstrained endpoints).
set_input_delay -clock clk_word 0 [get_ports {cal_i pe_i}]
set_max_delay -ignore_clock_latency [expr { 0.25 * $word_period_ps }] -from $async_in
set_false_path -hold -from $async_in
