# final_figures.tcl: the routed block's figures, after the stock final report (OpenRCX
# parasitics read, clocks propagated), into REPORTS_DIR/6_figures.rpt as name = value:
#   setup_slack_ns   worst setup or recovery slack at slow (ss, 1.60 V, -40 C)
#   hold_slack_ns    worst hold or removal slack at fast (ff, 1.95 V, -40 C)
#   unrouted_nets    signal nets with two pins or more and no routed wire
#   logic_idd_ua     supply current at typ (tt, 1.80 V, 25 C) once DONE holds the code
# Power is total power over 1.8 V. OpenSTA's default activity (0.1 a cycle on every
# input, propagated) is no state the SAR is ever in. After DONE, clk runs at 5 MHz (its
# clock's own edges) and every input and register is still: the state in which the
# supply current row is measured. The activity of the search itself is not set (this
# OpenSTA ignores activities set on register outputs), so it is not reported.
# Sourced inside a procedure of the flow: the report file is a global.

set ::opabias_figures [open [file join $::env(REPORTS_DIR) 6_figures.rpt] w]
proc figure {name value} {
  puts $::opabias_figures [format "%s = %.4f" $name $value]
}

set slow [sta::find_scene slow]
set fast [sta::find_scene fast]
set typ [sta::find_scene typ]
figure setup_slack_ns [sta::time_sta_ui [sta::worst_slack_scene $slow max]]
figure hold_slack_ns [sta::time_sta_ui [sta::worst_slack_scene $fast min]]

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts $::opabias_figures "unrouted_nets = $unrouted"

# Total power at typ (design_power: total internal, switching, leakage, total; then
# each group), as a current at 1.8 V.
proc idd_ua {scene} {
  return [expr {[lindex [sta::design_power $scene] 3] / 1.8 * 1e6}]
}

set_power_activity -global -activity 0.0 -duty 0.5
set_power_activity -input -activity 0.0 -duty 0.5
report_power -scene typ > [file join $::env(REPORTS_DIR) 6_power_done.rpt]
figure logic_idd_ua [idd_ua $typ]

close $::opabias_figures
puts "final_figures: [file join $::env(REPORTS_DIR) 6_figures.rpt]"
