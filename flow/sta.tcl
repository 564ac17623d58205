# ------------------------------------------------------------------------------
# sta.tcl  setup and hold slack of the routed decoder, one corner
# ------------------------------------------------------------------------------
foreach name {DECODER_ODB DECODER_SPEF DECODER_SDC DECODER_LIB} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "sta: $name is unset or unreadable"
        exit 1
    }
}

read_liberty $::env(DECODER_LIB)
read_db      $::env(DECODER_ODB)

set ::clock_tree_built 1
read_sdc  $::env(DECODER_SDC)
read_spef $::env(DECODER_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack [sta::worst_slack -max]"
puts "hold_slack [sta::worst_slack -min]"
