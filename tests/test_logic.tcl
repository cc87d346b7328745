# Select logic bench tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts logic.tcl]
source [file join $root tests common.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_test_[pid]]
file mkdir $work

# Run the bench script on stand-in testbenches from tests/cases
proc run_cases {name bench reset} {
    return [run_script -folder [folder $name] -bench tests/cases/$bench -reset tests/cases/$reset]
}

# Known counts, with unequal reset counts on the two views
lassign [run_cases known logic_bench_three.sv logic_reset_unequal.sv] status output
set failures [figure $output failures]
set unknowns [figure $output reset_unknowns]
if {$status != 0} {
    report known_counts 0 "exit $status: $output"
} elseif {$failures ne "3" || $unknowns ne "7"} {
    report known_counts 0 "failures '$failures' and reset_unknowns '$unknowns', expected 3 and 7"
} else {
    report known_counts 1
}

# Inputs that must be refused
set folder_count 0
foreach {name bench reset pattern} {
    garbled_count    logic_bench_garbled.sv    logic_reset_unequal.sv  {not a count}
    missing_count    logic_bench_silent.sv     logic_reset_unequal.sv  {printed 0 lines}
    repeated_count   logic_bench_twice.sv      logic_reset_unequal.sv  {printed 2 lines}
    unfinished       logic_bench_unfinished.sv logic_reset_unequal.sv  {before \$finish}
    fatal            logic_bench_fatal.sv      logic_reset_unequal.sv  {run the testbench failed}
    broken_source    logic_bench_broken.sv     logic_reset_unequal.sv  {compile the testbench failed}
    missing_reset    logic_bench_three.sv      logic_reset_silent.sv   {reset test on RTL printed 0 lines}
    missing_file     logic_bench_absent.sv     logic_reset_unequal.sv  {cannot read}
} {
    expect_refusal $name $pattern -folder [folder refused_[incr folder_count]] \
        -bench tests/cases/$bench -reset tests/cases/$reset
}

# Refuse a run without the kit
set saved [array get env PDK_ROOT]
unset -nocomplain env(PDK_ROOT)
expect_refusal missing_kit {PDK_ROOT is not set} -folder [folder no_kit]
array set env $saved

file delete -force $work
