# Maytrip sequencer clock gate opened for supply connection
# global_connect skips dont-touch cells, and the tree builder cannot
# rewire one; each step that lifts it sets it again after.
unset_dont_touch [get_cells eval_gate]
