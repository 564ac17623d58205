# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair of the decoder after the clock tree
# ------------------------------------------------------------------------------
# The flow unsets SDC_FILE before this step, so the path comes as DECODER_SDC.
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)
repair_timing_helper
detailed_placement
