# ----------------------------------------------------------------------------
# final_sta.tcl    Slack of the routed controller at one corner
# ----------------------------------------------------------------------------

# Reads LIBERTY, NETLIST, SPEF and SDC from the environment. Every step runs
# under catch so that a failed read ends the session with a non-zero status.

proc step {label script} {
  if {[catch {uplevel #0 $script} message]} {
    puts "final_sta: $label failed: $message"
    exit 1
  }
}

step liberty { read_liberty $::env(LIBERTY) }
step netlist { read_verilog $::env(NETLIST) }
step link    { link_design slicer_cal }
step spef    { read_spef $::env(SPEF) }

# The tree is built, so the port delays follow its mean arrival.
set ::clock_tree_built 1
step sdc     { source $::env(SDC) }
step clocks  { set_propagated_clock [all_clocks] }

puts "=== annotation"
step annotation { report_parasitic_annotation -report_unannotated }

puts "=== checks"
step checks { check_setup -verbose }

puts "=== setup"
step setup { report_worst_slack -max -digits 4 }

puts "=== hold"
step hold  { report_worst_slack -min -digits 4 }

puts "=== end"
exit 0
