#!/usr/bin/env tclsh
# Select logic bench

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] records.tcl]

set tool logic

proc usage {} {
    records::fail logic "usage: logic.tcl ?-folder DIR? ?-rtl FILE? ?-bench FILE? ?-reset FILE?"
}

# Run a command, keep its output in a log, and stop on a non-zero exit
proc run_logged {step log command} {
    global tool
    puts "logic: $step"
    flush stdout
    set status [catch {exec {*}$command 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        show [join [lrange [split $output \n] end-15 end] \n]
        records::fail $tool "$step failed, see $log"
    }
    return $output
}

# Take one count that a testbench printed, once, after running to its end
proc read_count {step output name} {
    global tool
    set lines [regexp -all -inline -line "^$name = .*\$" $output]
    if {[llength $lines] != 1} {
        records::fail $tool "$step printed [llength $lines] lines of '$name = N', not one"
    }
    if {![regexp "^$name = (\\d+)\$" [lindex $lines 0] -> count]} {
        records::fail $tool "$step printed '[lindex $lines 0]', not a count"
    }
    if {![regexp -line {\$finish called} $output]} {
        records::fail $tool "$step stopped before \$finish"
    }
    return [scan $count %d]
}

# Show what a testbench printed, less its own count lines
proc show {output} {
    foreach line [split $output \n] {
        if {$line ne "" && ![regexp {^\s*\w+ = } $line]} {
            puts "  $line"
        }
    }
}

# Take the options and the kit's files
set root [file normalize [file join [file dirname [info script]] ..]]
set options [records::options [dict create -folder "" -rtl rtl/bg_select.sv \
    -bench tb/bg_select_tb.sv -reset tb/bg_select_reset_tb.sv] $argv usage]
set folder [file normalize [records::folder $tool $options]]
file mkdir $folder
foreach key {-rtl -bench -reset} {
    set path [file normalize [file join $root [dict get $options $key]]]
    if {![file readable $path]} {
        records::fail $tool "cannot read $path"
    }
    dict set options $key $path
}
if {![info exists env(PDK_ROOT)]} {
    records::fail $tool "PDK_ROOT is not set"
}
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $cells lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set models [list [file join $cells verilog primitives.v] [file join $cells verilog sky130_fd_sc_hd.v]]
foreach path [list $liberty {*}$models] {
    if {![file readable $path]} {
        records::fail $tool "cannot read $path"
    }
}
foreach program {iverilog vvp yosys} {
    if {[auto_execok $program] eq ""} {
        records::fail $tool "$program is not on the PATH"
    }
}

# Run the self-checking testbench on the RTL
set bench_vvp [file join $folder bench.vvp]
run_logged "compile the testbench" [file join $folder bench_compile.log] \
    [list iverilog -g2012 -s bg_select_tb -o $bench_vvp [dict get $options -bench] [dict get $options -rtl]]
set output [run_logged "run the testbench" [file join $folder bench.log] [list vvp -n $bench_vvp]]
show $output
set failures [read_count "the testbench" $output failures]

# Map the RTL onto the kit's cells for the gate-level reset test
# Icarus resolves an unknown if-condition to the else branch in RTL, which
# can hide an unknown register. The kit's cell models propagate it.
set gates [file join $folder bg_select_gates.v]
run_logged "map the RTL onto sky130_fd_sc_hd" [file join $folder synthesis.log] \
    [list yosys -q -p "read_verilog -sv [dict get $options -rtl]; synth -top bg_select -flatten;\
        dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; write_verilog -noattr $gates"]

# Run the reset test on the RTL and on the mapped cells
set unknowns 0
foreach {view sources defines} [list RTL [list [dict get $options -rtl]] {} \
        gates [list $gates {*}$models] {-DFUNCTIONAL -DUNIT_DELAY=#1}] {
    set reset_vvp [file join $folder reset_$view.vvp]
    run_logged "compile the reset test on $view" [file join $folder reset_${view}_compile.log] \
        [list iverilog -g2012 {*}$defines -s bg_select_reset_tb -o $reset_vvp [dict get $options -reset] {*}$sources]
    set output [run_logged "run the reset test on $view" [file join $folder reset_$view.log] [list vvp -n $reset_vvp]]
    show $output
    set count [read_count "the reset test on $view" $output reset_unknowns]
    puts "logic: $count unknown output bits on $view"
    incr unknowns $count
}

# Report
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
