# Maytrip sequencer repair after the clock tree
# The flow's own repair, run here once the clock gate is kept again.
source $::env(MAYTRIP_ROOT)/flow/keep_clock_gate.tcl
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
