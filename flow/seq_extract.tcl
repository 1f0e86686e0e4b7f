# Maytrip sequencer parasitics at one RC corner
# The kit's flow gives one nominal rule set; the corner scales its
# resistance and capacitance together, about 11% from nominal.
read_db $::env(SEQ_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RULES)
set factor $::env(SEQ_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(SEQ_SPEF)
