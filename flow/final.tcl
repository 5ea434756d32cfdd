# ============================================================================
# final.tcl : routed tsia_logic at one corner, slack and routing checks
# ============================================================================
# One Liberty corner a session, as sign-off times it. Environment:
# TSIA_CORNER, TSIA_LIBERTY, TSIA_SDC, TSIA_RESULTS (the flow's results).
puts "corner $::env(TSIA_CORNER)"
read_liberty $::env(TSIA_LIBERTY)
read_db      $::env(TSIA_RESULTS)/6_final.odb
report_units

# ---- Timing ----------------------------------------------------------------
# The SDC before the SPEF: a load set after the parasitics is timed wrongly.
set ::clock_tree_built 1
source   $::env(TSIA_SDC)
read_spef $::env(TSIA_RESULTS)/6_final.spef
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ---- Routing ---------------------------------------------------------------
# Signal nets with two or more terminals and no wire.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terms >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted nets $unrouted"
check_antennas -verbose
