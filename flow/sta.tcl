# Routed sequencer at one Liberty corner
foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    error "$name is unset or names no file"
  }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The SPEF is read after the SDC, because a load set later is timed wrongly
# until the SPEF is read again.
read_spef $::env(FLOW_SPEF)

puts "== units"
report_units

puts "== checks"
check_setup -verbose

# Nets without loads (unused half-adder sums, the tree's dummy loads) carry no
# parasitics, so only drivers that reach a load are counted.
puts "== annotation"
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net eq "" || $net eq "NULL"} continue
  set loads [get_pins -quiet -of_objects $net -filter "direction==input"]
  if {[llength $loads] + [llength [get_ports -quiet -of_objects $net]] > 0} {
    puts "unannotated: $name"
    incr unannotated
  }
}
puts "unannotated loaded drivers $unannotated"

puts "== setup"
report_checks -path_delay max -format full_clock_expanded -digits 4
puts "== hold"
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
