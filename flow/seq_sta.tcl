# Maytrip sequencer timing at one corner
# One corner's Liberty only, the routed netlist, its extracted
# parasitics and the flow's constraints, with clocks propagated.
set corner $::env(SEQ_CORNER)
read_liberty $::env(SEQ_LIB)
read_verilog $::env(SEQ_NETLIST)
link_design maytrip_seq
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# Derate 5% early and late, as the constraints
set_timing_derate -early 0.95
set_timing_derate -late 1.05

read_spef $::env(SEQ_SPEF)
report_parasitic_annotation -report_unannotated

# Outputs that drive nothing (the tree's dummy loads) are the only
# drivers that may lack parasitics; the parser compares the two counts
set open_outputs 0
foreach pin [get_pins -hierarchical *] {
  if { [get_property $pin direction] != "output" } { continue }
  # An open pin's net reads as NULL
  set net [get_nets -quiet -of_objects $pin]
  if { [llength $net] == 0 || [catch { get_full_name $net }]
       || ([llength [get_pins -quiet -of_objects $net]] == 1
           && [llength [get_ports -quiet -of_objects $net]] == 0) } {
    incr open_outputs
  }
}
check_setup -verbose

report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures for the report parser
puts "sta_corner = $corner"
# worst_slack gives ns; the _cmd form beneath it gives seconds.
# %g keeps a value in the wrong unit visible to the parser.
puts "sta_setup_slack_ns = [format %.6g [worst_slack -max]]"
puts "sta_hold_slack_ns = [format %.6g [worst_slack -min]]"
puts "sta_open_outputs = $open_outputs"
puts "sta_done = 1"
