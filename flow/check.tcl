read_db $::env(FLOW_RESULTS)/6_final.odb

# signal nets with more than one pin and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"

set antenna [check_antennas -report_file $::env(FLOW_REPORTS)/final_antennas.log]
puts "antenna_nets = $antenna"
