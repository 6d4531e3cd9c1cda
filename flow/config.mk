# ORFS design configuration of the logic's stock flow (asap7). Read by $FLOW_HOME's Makefile through
# DESIGN_CONFIG; flow/run.sh sets BBTX_ROOT (the repository) and WORK_HOME (the work folder).
export PLATFORM    = asap7
export DESIGN_NAME = bbtx_logic
export DESIGN_NICKNAME = bbtx_logic

# The package first: the other files import it.
BBTX_PKG := $(BBTX_ROOT)/rtl/bbtx_pkg.sv
export VERILOG_FILES = $(BBTX_PKG) $(filter-out $(BBTX_PKG),$(sort $(wildcard $(BBTX_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BBTX_ROOT)/flow/bbtx_logic.sdc
# The divider keeps its hierarchy, so that the word clock's pin keeps its name through synthesis:
# flow/bbtx_logic.sdc makes the word clock at u_clk_div's flop output by name (bbtx_clk_div.sv).
export SYNTH_KEEP_MODULES = bbtx_clk_div$$bbtx_logic.u_clk_div
# No hard half and full adders: the platform maps every adder and counter onto them as a ripple chain
# (the sequencer's 32-bit cycle counter took 28 half adders, 1.3 ns at the slow corner, over the
# 1.28 ns word period); left to ABC's delay mapping, the carry is built from gates.
export ADDER_MAP_FILE =

# Synthesis at the slow corner (the platform's default is the fast one); timing and repair at both.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.35

# Timing repair at both corners, with some room on hold. After the tree, flow/post_cts.tcl sources
# the SDC again (clocks propagated, clk_word_out added) and repairs; the stock repair is skipped.
export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BBTX_ROOT)/flow/post_cts.tcl
export BBTX_SDC = $(SDC_FILE)
export PRE_CTS_TCL = $(BBTX_ROOT)/flow/pre_cts.tcl

# ---- the flow's cost -----------------------------------------------------------------------------
# Detailed routing is most of the flow's CPU (CI run of 7a2142b: 937 of 1,327 CPU-s; pin access 75 s,
# then passes of 359, 362, 105 and 14 s). The logic is 2,725 cells and 2,888 nets (333 um^2 after
# synthesis, 44 % of it the 386 set/reset flops the asynchronous reset maps onto), about 8 times the
# cell area of the platform's own small example, and the router's first passes reroute every net
# whatever the count of violations, so their cost follows the design, not a setting. Tried alone
# (scratch runs of 2026-12-20 named run0b to runG2 below, 2 threads on a shared machine), none cut it:
# utilisation 45 % or 60 % (runB, runA: 789 and 847 violations after the first pass against 582, at
# 12 % less CPU for that pass, and a slower pin access); routing layers up to M5 only (runD: a
# stubborn last pass, 1,312 routing CPU-s against 1,090 in runC); one site of padding either side of
# every cell (runE: 599 violations, the same CPU). What goes are steps whose work nothing reads:
# together, 1,607 to 1,426 CPU-s and 1,012 to 911 s of wall for flow/run.sh (run0b, the settings
# before these, against runG2, run side by side), every figure the same (0 violations, setup and
# hold slack +0.0734 and +0.0214 ns, periods 1.28 and 0.64 ns, derate 5 %).
#
# With the divider's phase flop and the clk_word_o port on a leaf of the word tree (scratch run of
# 2026-12-21 named run1, flow/run.sh, 2 threads on a shared machine): 568 CPU-s and 341 s of wall for
# the whole flow, detailed routing 426 CPU-s with 508, 56, 14, 1, 1, 0 violations after its passes.
#
# The repair after global routing found nothing to repair (CI run of 7a2142b: no buffer, no resize,
# no setup or hold violation, no cell moved). With it skipped, no cell moves between the global
# route's pin access and detailed routing, and the router takes those access points (-no_pin_access)
# instead of computing them again: route step 1,162 to 1,058 CPU-s, with the same violations after
# each pass, 582, 58, 16, 0 (run0b against runG2). The timing at both corners with the derate is
# still judged on the routed, extracted design by flow/report.tcl, so a violation that the skipped
# repair would have fixed fails the flow's rows.
export SKIP_INCREMENTAL_REPAIR = 1
# The stock router arguments as the route log gives them (end iteration 64, a DRC report every 5
# passes), and the global route's access points. The two settings go together: a repair that moves
# cells after the global route would leave the router stale access points. These arguments replace
# the ones the flow builds: DETAILED_ROUTE_END_ITERATION and OR_SEED are not read while they are set.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
# The per-stage metric reports, floorplan to final, are read by nothing: flow/read_reports.py reads
# the route log, the DRC report and flow/report.tcl's reports (clock tree step 43 to 27 CPU-s, global
# placement 36 to 31, resizing 20 to 14, detailed placement 19 to 11: run0b against runG2).
export SKIP_REPORT_METRICS = 1
# The final report's static IR-drop analysis of VDD and VSS: no row reads it (final report step, with
# its metrics, 39 to 21 CPU-s: run0b against runG2).
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
