# ============================================================================
# check_routing.tcl    Antenna and unrouted-net count of the final layout
# ============================================================================

read_db $::env(FLOW_RESULTS)/6_final.odb

# ---------------------------------------------------------------- antennas

check_antennas -report_file $::env(FLOW_REPORTS)/flow_antennas.rpt

# ---------------------------------------------------------------- unrouted nets

# A signal net that joins two or more pins must carry a routed wire.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "unrouted nets: $unrouted"
