set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design sequencer
read_spef $results/6_final.spef

# no clock and no switching, with the block disabled
set_power_activity -global -density 0 -duty 0
set_power_activity -input -density 0 -duty 0
set_case_analysis 0 [get_ports en]

report_power -digits 6
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "leakage_nw = %.4f" [expr {$total * 1e9}]]
