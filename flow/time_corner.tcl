# ============================================================================
# time_corner.tcl    Routed timing at one Liberty corner
# ============================================================================

set corner  $::env(FLOW_CORNER)
set liberty $::env(FLOW_LIBERTY)
set early   0.95
set late    1.05

read_liberty $liberty
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early $early
set_timing_derate -late  $late

puts "timing corner $corner liberty [file tail $liberty] derate $early $late"

# ---------------------------------------------------------------- checks

check_setup -verbose
if {$corner eq "slow"} {
    report_checks -path_delay max -group_path_count 5 -digits 3
} else {
    report_checks -path_delay min -group_path_count 5 -digits 3
}
