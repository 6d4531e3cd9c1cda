# After the clock tree (ORFS POST_CTS_TCL).
#
# 1. The forwarded word clock leaves from a leaf of the word tree. The tree builder leaves the
#    clk_word_o port on the tree's root net, the divider flop's output, so the switch's logic, which
#    launches the bus on clk_word_o, would see each edge a whole tree before the word registers that
#    take the bus (three buffers, 165 ps at the slow corner in a scratch run of 2026-12-21): with the
#    bus's 25 ps minimum input delay, a hold violation at every bus input (that run, the bus on
#    clk_word_out at the root: 219 endpoints, -224 ps at worst, still -46 ps after +27 % area of hold
#    buffers). The port moves to the leaf net whose buffer is nearest it, so that it carries the
#    edge when the word registers do; that buffer's output is the bus's reference pin
#    (flow/bbtx_logic.sdc; with it, no hold violation after the tree in the runs of 2026-12-21).
# 2. The SDC again with ::clock_tree_built set: the clocks propagated through the tree just built and
#    clk_word_out added at the clk_word_o port (flow/bbtx_logic.sdc). SDC_FILE is unset by this step,
#    so the flow passes the SDC's path as BBTX_SDC.
# 3. The timing repair that the stock CTS step was told to skip (it would repair without step 2),
#    and legal placement.
set block [ord::get_db_block]
set bterm [$block findBTerm clk_word_o]
if { $bterm == "NULL" } {
  error "post_cts.tcl: no port clk_word_o"
}
set port_xy [lrange [$bterm getFirstPinLocation] 1 2]
set root_net [$bterm getNet]
set leaf_nets {}
foreach clk_pin [get_pins -of_objects [all_registers -cells -clock clk_word] \
                   -filter "is_register_clock == 1"] {
  set net [get_full_name [get_nets -of_objects $clk_pin]]
  if { [lsearch -exact $leaf_nets $net] < 0 } {
    lappend leaf_nets $net
  }
}
set best_net ""
set best_distance 1e30
foreach net_name $leaf_nets {
  if { $net_name == [$root_net getName] } {
    error "post_cts.tcl: a word register hangs on the root net $net_name: no tree was built"
  }
  set net [$block findNet $net_name]
  if { $net == "NULL" } {
    error "post_cts.tcl: no net $net_name in the database"
  }
  set drivers {}
  foreach iterm [$net getITerms] {
    if { [$iterm isOutputSignal] } {
      lappend drivers $iterm
    }
  }
  if { [llength $drivers] != 1 } {
    error "post_cts.tcl: leaf net $net_name has [llength $drivers] drivers"
  }
  set inst [[lindex $drivers 0] getInst]
  if { ![string match BUF* [[$inst getMaster] getName]] } {
    error "post_cts.tcl: leaf net $net_name is driven by [[$inst getMaster] getName], not a buffer"
  }
  set xy [$inst getLocation]
  set distance [expr { abs([lindex $xy 0] - [lindex $port_xy 0]) + abs([lindex $xy 1] - [lindex $port_xy 1]) }]
  if { $distance < $best_distance } {
    set best_net $net_name
    set best_distance $distance
  }
}
if { $best_net == "" } {
  error "post_cts.tcl: no leaf net of the word clock"
}
set driver_iterm ""
foreach iterm [[$block findNet $best_net] getITerms] {
  if { [$iterm isOutputSignal] } {
    set driver_iterm $iterm
  }
}
disconnect_pin [$root_net getName] [get_ports clk_word_o]
connect_pin $best_net [get_ports clk_word_o]
# the bus's reference pin in the SDC: the word clock as it leaves at clk_word_o
set ::bbtx_clk_word_o_driver "[[$driver_iterm getInst] getName]/[[$driver_iterm getMTerm] getName]"
puts "post_cts.tcl: clk_word_o moved from [$root_net getName] to the leaf net $best_net\
  ([format %.1f [expr { $best_distance / double([$block getDbUnitsPerMicron]) }]] um from the port)"

set ::clock_tree_built 1
source $::env(BBTX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
