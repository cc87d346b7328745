# Flow figure tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root flow run.tcl]
source [file join $root tests common.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow_test_[pid]]
file mkdir $work

set known [file join $root tests cases flow_known]

proc read_case {name} {
    global known
    set channel [open [file join $known $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a report folder from the known case, with its text changed by a map
proc variant {name {slack_map {}} {route_map {}}} {
    set path [folder $name]
    foreach {file map} [list slack.log $slack_map 5_2_route.json $route_map] {
        set channel [open [file join $path $file] w]
        puts -nonewline $channel [string map $map [read_case $file]]
        close $channel
    }
    return $path
}

proc expect {name reports violations setup hold} {
    lassign [run_script -reports $reports] status output
    set got [list [figure $output route_violations] [figure $output setup_slack_ns] [figure $output hold_slack_ns]]
    if {$status != 0} {
        report $name 0 "exit $status: $output"
    } elseif {[lindex $got 0] ne $violations || [lindex $got 1] != $setup || [lindex $got 2] != $hold} {
        report $name 0 "got $got, expected $violations $setup $hold"
    } else {
        report $name 1
    }
}

# Known figures, setup worst at slow and hold worst at fast
expect known $known 6 12.5 0.25

# Corners swapped, so each worst lies at the other corner
expect corners_swapped [variant swapped {{slack slow} {slack fast} {slack fast} {slack slow}}] 6 12.5 0.25

# Worst at the cold and hot corners, which the slow and fast ones do not bound
expect cold_setup [variant cold {{cold setup 14.0000} {cold setup 11.0000}}] 6 11.0 0.25
expect hot_hold [variant hot {{hot hold 0.4000} {hot hold 0.1500}}] 6 12.5 0.15

# Negative slack keeps its sign and stays the worst
expect negative_setup [variant negative {{slow setup 12.5000} {slow setup -1.2500}}] 6 -1.25 0.25
expect negative_hold [variant negative_hold {{slow hold 1.5000} {slow hold -0.0500}}] 6 12.5 -0.05

# Inputs that must be refused
expect_refusal garbled_slack {not a slack} -reports [variant garbled {{fast hold 0.2500} {fast hold 0.25ns}}]
expect_refusal missing_corner {hold slack at fast 0 times} -reports [variant missing {{slack fast hold 0.2500} {}}]
expect_refusal repeated_corner {setup slack at slow 2 times} \
    -reports [variant repeated {{slack slow hold} "slack slow setup 20.0\nslack slow hold"}]
expect_refusal untimed {nothing was timed} -reports [variant untimed {{fast setup 30.2500} {fast setup 1e+30}}]
expect_refusal unrouted_garbled {unrouted nets once} -reports [variant unrouted {{nets unrouted 3} {nets unrouted three}}]
expect_refusal missing_metric {has no detailedroute__route__drc_errors} \
    -reports [variant metric {} {{"detailedroute__route__drc_errors": 2,} {}}]
expect_refusal garbled_metric {not a count} \
    -reports [variant metric_text {} {{"detailedroute__route__drc_errors": 2} {"detailedroute__route__drc_errors": "2x"}}]
expect_refusal garbled_json {cannot parse} -reports [variant json {} {{"detailedroute__antenna__violating__pins": 4} {"detailedroute__antenna__violating__pins": 4,,}}]
expect_refusal missing_folder {cannot read} -reports [file join $work absent]

file delete -force $work
