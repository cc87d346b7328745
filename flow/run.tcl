#!/usr/bin/env tclsh
# Select logic through the OpenROAD flow

package require Tcl 8.6
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set stages {synth floorplan place cts route finish}
set corners {slow cold fast hot}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc usage {} {
    fail "usage: run.tcl ?-work DIR? ?-reports DIR?"
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One whole number from the route metrics, which must be there
proc route_metric {metrics key path} {
    if {![dict exists $metrics $key]} {
        fail "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        fail "$path gives $key as '$value', not a count"
    }
    return $value
}

# Routing violations from the route metrics and the unrouted nets of the final database
proc route_violations {metrics_path slack_path} {
    if {[catch {json::json2dict [read_text $metrics_path]} metrics]} {
        fail "cannot parse $metrics_path: $metrics"
    }
    set drc [route_metric $metrics detailedroute__route__drc_errors $metrics_path]
    set antenna [route_metric $metrics detailedroute__antenna__violating__nets $metrics_path]
    set lines [regexp -all -inline -line {^nets unrouted .*$} [read_text $slack_path]]
    if {[llength $lines] != 1 || ![regexp {^nets unrouted (\d+)$} [lindex $lines 0] -> unrouted]} {
        fail "$slack_path does not give the unrouted nets once as a count"
    }
    puts "flow: $drc routing DRC errors, $antenna antenna nets, $unrouted unrouted nets"
    return [expr {$drc + $antenna + $unrouted}]
}

# Worst setup and hold slack over the corners, each read exactly once
proc worst_slacks {path} {
    global corners
    set text [read_text $path]
    set worst [dict create]
    foreach check {setup hold} {
        foreach corner $corners {
            set lines [regexp -all -inline -line "^slack $corner $check .*\$" $text]
            if {[llength $lines] != 1} {
                fail "$path gives the $check slack at $corner [llength $lines] times, not once"
            }
            set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
            if {![regexp "^slack $corner $check ($number)\$" [lindex $lines 0] -> slack]} {
                fail "$path gives '[lindex $lines 0]', not a slack"
            }
            if {abs($slack) >= 1e6} {
                fail "$path gives a $check slack of $slack ns at $corner, so nothing was timed"
            }
            puts "flow: $check slack $slack ns at $corner"
            if {![dict exists $worst $check] || $slack < [dict get $worst $check]} {
                dict set worst $check $slack
            }
        }
    }
    return $worst
}

# Take the options
if {[llength $argv] % 2} {
    usage
}
set options [dict create -work [file join $root build flow] -reports ""]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        usage
    }
    dict set options $key $value
}
set work [file normalize [dict get $options -work]]
set reports [dict get $options -reports]

if {$reports eq ""} {
    # Check the tools and the kit
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            fail "$name does not name a folder"
        }
    }
    foreach program {make yosys openroad klayout} {
        if {[auto_execok $program] eq ""} {
            fail "$program is not on the PATH"
        }
    }
    set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set slow_lib [file join $liberty sky130_fd_sc_hd__ss_100C_1v60.lib]
    set fast_lib [file join $liberty sky130_fd_sc_hd__ff_n40C_1v95.lib]
    set cold_lib [file join $liberty sky130_fd_sc_hd__ss_n40C_1v60.lib]
    set hot_lib [file join $liberty sky130_fd_sc_hd__ff_100C_1v95.lib]

    # Run the stock flow from a clean work folder, one stage at a time
    file delete -force $work
    file mkdir $work
    set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2]
    foreach stage $stages {
        puts "flow: $stage"
        flush stdout
        set start [clock seconds]
        if {[catch {exec {*}$make $stage >& [file join $work $stage.log]}]} {
            fail "stage $stage failed, see [file join $work $stage.log]"
        }
        puts "flow: $stage done in [expr {[clock seconds] - $start}] s"
    }

    # Time the finished design at every corner with the project's constraints
    set results [file join $work results sky130hd bg_select base]
    set reports [file join $work figures]
    file mkdir $reports
    file copy -force [file join $work logs sky130hd bg_select base 5_2_route.json] $reports
    puts "flow: slack at $corners"
    flush stdout
    set env(RESULTS) $results
    set env(SLOW_LIB) $slow_lib
    set env(FAST_LIB) $fast_lib
    set env(COLD_LIB) $cold_lib
    set env(HOT_LIB) $hot_lib
    set env(SDC) [file join $root flow constraint.sdc]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow slack.tcl] \
            >& [file join $reports slack.log]}]} {
        fail "the timing run failed, see [file join $reports slack.log]"
    }
}

# Read the figures
set violations [route_violations [file join $reports 5_2_route.json] [file join $reports slack.log]]
set worst [worst_slacks [file join $reports slack.log]]

# Report
puts "route_violations = $violations"
puts "setup_slack_ns = [dict get $worst setup]"
puts "hold_slack_ns = [dict get $worst hold]"
