# Before the clock tree (ORFS PRE_CTS_TCL): the port buffer that placement put on clk_word_o, the
# forwarded word clock, goes. The tree builder takes a buffer on a clock net for a tree already
# built and leaves the whole word clock unbuffered (CTS-0105); without it, the port hangs on the
# tree's root net, the divider flop's output.
set bterm [[ord::get_db_block] findBTerm clk_word_o]
if { $bterm == "NULL" } {
  error "pre_cts.tcl: no port clk_word_o"
}
set drivers {}
foreach iterm [[$bterm getNet] getITerms] {
  if { [$iterm isOutputSignal] } {
    lappend drivers $iterm
  }
}
if { [llength $drivers] != 1 } {
  error "pre_cts.tcl: expected one driver on clk_word_o, found [llength $drivers]"
}
set port_inst [[lindex $drivers 0] getInst]
set master [[$port_inst getMaster] getName]
if { [string match BUF* $master] } {
  puts "pre_cts.tcl: removing the port buffer [$port_inst getName] ($master) on clk_word_o"
  remove_buffers [get_cells [$port_inst getName]]
} else {
  puts "pre_cts.tcl: clk_word_o is driven by [$port_inst getName] ($master), no port buffer"
}
