# Slack and routing of the finished select logic

# Read the slow and fast corners at both temperature ends
# The cells are slower cold than hot at 1.60 V, so the slow corner alone
# does not bound setup, nor the fast one hold.
define_corners slow cold fast hot
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner cold $::env(COLD_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner hot $::env(HOT_LIB)

# Read the routed design, its parasitics and the project's constraints
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Count the signal nets that connect pins but carry no wire
set block [ord::get_db_block]
set unrouted 0
set routed 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    } else {
        incr routed
    }
}
puts "nets routed $routed"
puts "nets unrouted $unrouted"

# Count the timed endpoints for the log
puts "endpoints timed [llength [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1]]"

# Report the worst slack of each corner
foreach corner {slow cold fast hot} {
    puts "slack $corner setup [format %.4f [worst_slack -corner $corner -max]]"
    puts "slack $corner hold [format %.4f [worst_slack -corner $corner -min]]"
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
