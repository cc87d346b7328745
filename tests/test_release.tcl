# Release measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts release.tcl]
source [file join $root tests common.tcl]
set cases [file join $root tests cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] release_test_[pid]]
file mkdir $work

# Write one polarity as wrdata does, with the pad given as a script of t
proc write_release {folder polarity pad {stop 6e-6}} {
    set channel [open [file join $folder release_$polarity.txt] w]
    puts $channel " time  pad  muxin  xdut.ga  xdut.gb  x"
    for {set step 0} {$step * 1e-9 <= $stop + 1e-15} {incr step} {
        set t [expr {$step * 1e-9}]
        set value [apply [list t $pad] $t]
        puts $channel [format " %.10e  %.10e  %.10e  %.10e  %.10e  %.10e" $t $value 0.0 0.0 0.0 0.0]
    }
    close $channel
}

# Pad at 3.6 V pulled to a given voltage after the pulse, then back with a time constant
proc recovery {low tau} {
    return "expr {\$t < 132e-9 ? 3.6 : 3.6 + ($low - 3.6) * exp(-(\$t - 132e-9) / $tau)}"
}

proc expect {name folder figures} {
    lassign [run_script -folder $folder] status output
    if {$status != 0} {
        report $name 0 "exit $status: $output"
        return
    }
    foreach {key expected} $figures {
        set value [figure $output $key]
        if {$value eq "" || abs($value - $expected) > 2e-3 * max(1.0, abs($expected))} {
            report $name 0 "$key is '$value', expected $expected"
            return
        }
    }
    report $name 1
}

# Exponential recoveries: 0.1 V is reached after tau ln(3 / 0.1) and tau ln(1 / 0.1)
set known [folder known]
write_release $known positive [recovery 0.6 0.5e-6]
write_release $known negative [recovery 2.6 0.3e-6]
expect known_recovery $known [list release_positive_us [expr {0.5 * log(30.0)}] \
    release_negative_us [expr {0.3 * log(10.0)}] release_us [expr {0.5 * log(30.0)}]]

# Slower release in the negative record
set swapped [folder swapped]
write_release $swapped positive [recovery 2.6 0.3e-6]
write_release $swapped negative [recovery 0.6 0.5e-6]
expect slower_negative $swapped [list release_negative_us [expr {0.5 * log(30.0)}] \
    release_us [expr {0.5 * log(30.0)}]]

# Recovery from above the rest
set above [folder above]
write_release $above positive [recovery 5.6 0.2e-6]
write_release $above negative [recovery 3.6 0.2e-6]
expect recovery_from_above $above [list release_positive_us [expr {0.2 * log(20.0)}] \
    release_negative_us 0 release_us [expr {0.2 * log(20.0)}]]

# Pulse end taken from the option
set late [folder late]
write_release $late positive {expr {$t > 0.2e-6 && $t < 1e-6 ? 9.0 : 3.6}}
write_release $late negative {expr {$t > 0.2e-6 && $t < 1e-6 ? -5.0 : 3.6}}
lassign [run_script -folder $late -end 0.5e-6] status output
set value [figure $output release_us]
report pulse_end_option [expr {$status == 0 && $value ne "" && abs($value - 0.5) < 0.01}] "exit $status, release_us '$value': $output"

# Pad that has not returned by the end of the record
set stuck [folder stuck]
write_release $stuck positive [recovery 0.6 0.5e-6]
write_release $stuck negative {expr {$t < 132e-9 ? 3.6 : 2.0}}
expect_refusal not_returned "not within 0.1 V" -folder $stuck

# Record that ends before the pulse does
set short [folder short]
write_release $short positive [recovery 0.6 0.5e-6] 100e-9
write_release $short negative [recovery 0.6 0.5e-6]
expect_refusal record_before_pulse_end "before the pulse ends" -folder $short

# Missing polarity
set missing [folder missing]
write_release $missing positive [recovery 0.6 0.5e-6]
expect_refusal missing_record "cannot read" -folder $missing

# Record without the pad
set nopad [folder nopad]
write_release $nopad positive [recovery 0.6 0.5e-6]
set channel [open [file join $nopad release_negative.txt] w]
puts $channel " time  muxin"
puts $channel " 0.0  0.0"
puts $channel " 1e-6  0.0"
close $channel
expect_refusal record_without_pad "no vector v\\(pad\\)" -folder $nopad

# Garbled record kept with the tests
set garbled [folder garbled]
write_release $garbled positive [recovery 0.6 0.5e-6]
file copy [file join $cases release_garbled.txt] [file join $garbled release_negative.txt]
expect_refusal garbled_record "line 4" -folder $garbled

# Bad options
expect_refusal negative_tolerance "tolerance" -folder $known -tolerance -0.1
expect_refusal missing_run_folder "SIGNOFF_DIR"

file delete -force $work
