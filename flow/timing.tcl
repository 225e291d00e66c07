# Worst setup and hold slack of the routed engine at one Liberty corner
foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# Derates come first, so that the SDC's mean clock arrival includes them.
set_timing_derate -early $::env(TIMING_DERATE_EARLY)
set_timing_derate -late $::env(TIMING_DERATE_LATE)

set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# The SDC's loads are timed wrongly until the parasitics are read again.
read_spef $::env(TIMING_SPEF)

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
