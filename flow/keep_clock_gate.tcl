# Maytrip sequencer clock gate kept
# The platform lists sg13g2_lgcp_1 as dont-use, so the resizer would swap
# or drop it; EVAL must stay a latch-gated copy of STROBE.
set gate [get_cells eval_gate]
if { [llength $gate] != 1 } {
  error "clock gate eval_gate missing after synthesis"
}
set_dont_touch $gate
