read_db $env(FINAL_ODB)

# routing violations of the filled layout
drt::check_drc -output_file [file rootname $env(FINAL_ODB)]_drc.rpt
set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers eq "NULL"} {
    error "check_drc left no DRC marker category"
}
puts "drc_violations final [$markers getMarkerCount]"

# timing
define_corners slow fast
read_liberty -corner slow $env(SLOW_LIB)
read_liberty -corner fast $env(FAST_LIB)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(FINAL_SPEF)

foreach corner {slow fast} {
    puts "setup_slack_ns $corner [sta::worst_slack -max -scene $corner]"
    puts "hold_slack_ns $corner [sta::worst_slack -min -scene $corner]"
}
report_checks -path_delay min_max -scenes {slow fast} -fields {slew capacitance} -digits 3
