# The routed logic's figures from the flow's final database (run by flow/run.sh through ORFS's
# `make run`): the flow's 6_final.odb and 6_final.sdc, its extracted 6_final.spef, clocks propagated.
# Writes REPORTS_DIR/bbtx_flow_timing.rpt (time unit, clocks as applied and each clock's source pins,
# OpenSTA's check_setup of the constraints, each path group's worst setup and hold slack at each
# corner, the worst of both) and REPORTS_DIR/bbtx_flow_constraints.sdc (the constraints as applied,
# derates too), which flow/read_reports.py reads.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
set spef $::env(RESULTS_DIR)/6_final.spef
if { ![file exists $spef] } {
  error "report.tcl: no extracted parasitics at $spef"
}
read_spef $spef

set rpt $::env(REPORTS_DIR)/bbtx_flow_timing.rpt
set f [open $rpt w]
puts $f "# bbtx_logic: the routed logic's timing, by flow/report.tcl from 6_final.odb and .spef"
puts $f "units"
close $f
sta::redirect_file_append_begin $rpt
report_units
sta::redirect_file_end

set f [open $rpt a]
puts $f "clocks"
close $f
sta::redirect_file_append_begin $rpt
report_clock_properties
sta::redirect_file_end

# Each clock's source pins, one line a clock: its name, then its pins or ports.
set f [open $rpt a]
puts $f "clock sources"
foreach clk [all_clocks] {
  set names {}
  foreach src [get_property $clk sources] {
    lappend names [get_full_name $src]
  }
  puts $f "[get_name $clk] [join $names { }]"
}
close $f

# The constraints' own check: endpoints no clocked path or path delay reaches (unconstrained
# endpoints), register clock pins no clock reaches (unclocked) or two clocks reach, combinational
# loops, generated clocks with no clock at their source. Silent when it finds nothing; the closing
# line shows that it ran to its end.
set f [open $rpt a]
puts $f "check_setup"
close $f
sta::redirect_file_append_begin $rpt
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
sta::redirect_file_end
set f [open $rpt a]
puts $f "check_setup: done"
close $f

# Each corner alone (a scene of the session): every path group's worst slack, setup then hold.
foreach corner $::env(CORNERS) {
  foreach { check delay } { setup max hold min } {
    set f [open $rpt a]
    puts $f "$check $corner"
    close $f
    sta::redirect_file_append_begin $rpt
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
    sta::redirect_file_end
  }
}

# Both corners together, as the flow's own final report gives them.
set f [open $rpt a]
puts $f "worst"
close $f
sta::redirect_file_append_begin $rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
sta::redirect_file_end

write_sdc -no_timestamp $::env(REPORTS_DIR)/bbtx_flow_constraints.sdc
puts "report.tcl: wrote $rpt"
