foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(FLOW_NETLIST)
link_design controller
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# drivers whose nets reach nothing, which need no parasitics
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] ne "output"} continue
  set net [$pin net]
  if {$net ne "NULL"} {
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {[llength $loads] > 0 || [llength [get_ports -quiet -of_objects $net]] > 0} continue
  }
  puts "unloaded driver [get_full_name $pin]"
}
report_parasitic_annotation -report_unannotated

report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
