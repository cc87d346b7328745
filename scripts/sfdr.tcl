#!/usr/bin/env tclsh
# Spurious-free dynamic range of a coherent record

package require Tcl 8.6
package require math::fourier

proc fail {message} {
    puts stderr "sfdr: $message"
    exit 1
}

proc usage {} {
    fail "usage: sfdr.tcl ?-file PATH? ?-frequency HZ? ?-cycles N? ?-minimum_tone VOLTS? ?-spectrum PATH?"
}

# Take the options
set options [dict create -file "" -frequency 10e3 -cycles 8 -minimum_tone 0.5 -spectrum ""]
if {[llength $argv] % 2} {
    usage
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        usage
    }
    dict set options $key $value
}
set path [dict get $options -file]
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no -file given and SIGNOFF_DIR is not set"
    }
    set path [file join $env(SIGNOFF_DIR) sfdr_record.txt]
}
set frequency [dict get $options -frequency]
set cycles [dict get $options -cycles]
if {![string is double -strict $frequency] || $frequency <= 0} {
    fail "the tone frequency must be a positive number, not '$frequency'"
}
if {![string is integer -strict $cycles] || $cycles < 1} {
    fail "the cycle count must be a positive integer, not '$cycles'"
}
set minimum_tone [dict get $options -minimum_tone]
if {![string is double -strict $minimum_tone] || $minimum_tone < 0} {
    fail "the minimum tone amplitude must be a number of volts, not '$minimum_tone'"
}

# Read the time and value columns that wrdata wrote
if {![file readable $path]} {
    fail "cannot read the record $path"
}
set channel [open $path r]
set text [read $channel]
close $channel
set times {}
set values {}
set line_number 0
foreach line [split $text \n] {
    incr line_number
    if {[string trim $line] eq ""} {
        continue
    }
    if {[catch {llength $line} count] || $count != 2} {
        fail "$path line $line_number does not hold exactly a time and a value"
    }
    lassign $line time value
    foreach number [list $time $value] {
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $number] || !(abs($number) < 1e300)} {
            fail "$path line $line_number has '$number' where a number belongs"
        }
    }
    lappend times $time
    lappend values $value
}
set count [llength $times]
puts "sfdr: read $count samples from $path"
if {$count < 16} {
    fail "$path holds $count samples, too few for a spectrum"
}

# Check that the samples are uniform
set start [lindex $times 0]
set step [expr {([lindex $times end] - $start) / ($count - 1)}]
if {$step <= 0} {
    fail "the sample times in $path do not increase"
}
for {set index 1} {$index < $count} {incr index} {
    set expected [expr {$start + $index * $step}]
    if {abs([lindex $times $index] - $expected) > 1e-3 * $step} {
        fail "the samples in $path are not uniform near [lindex $times $index] s"
    }
}

# Keep exactly the requested periods
# A record from linearize includes its end point, which repeats the phase of
# the first sample, so only the samples before the end of the last period stay.
set length [expr {$cycles / $frequency}]
set kept [expr {int(floor(($length - 0.5 * $step) / $step)) + 1}]
if {$kept > $count} {
    fail "$path spans [expr {($count - 1) * $step}] s, shorter than $cycles periods of $frequency Hz"
}
if {abs($kept * $step - $length) > 1e-3 * $step} {
    fail "the step [expr {$step}] s does not divide $cycles periods of $frequency Hz, so the record is not coherent"
}
if {$kept & ($kept - 1)} {
    fail "$kept samples per record is not a power of two"
}
set values [lrange $values 0 [expr {$kept - 1}]]
puts "sfdr: $kept samples over $cycles periods, tone expected in bin $cycles"

# Transform and take the magnitude of each bin up to Nyquist
# The Nyquist bin has no mirror image, so it is halved to read as a
# tone of the same amplitude would in any other bin.
set spectrum [::math::fourier::dft $values]
set magnitudes {}
for {set bin 0} {$bin <= $kept / 2} {incr bin} {
    lassign [lindex $spectrum $bin] real imaginary
    set magnitude [expr {hypot($real, $imaginary)}]
    if {$bin == $kept / 2} {
        set magnitude [expr {$magnitude / 2.0}]
    }
    lappend magnitudes $magnitude
}

# Find the fundamental and the largest spur, DC excluded
set fundamental [lindex $magnitudes $cycles]
set spur 0.0
set spur_bin 0
for {set bin 1} {$bin < [llength $magnitudes]} {incr bin} {
    if {$bin == $cycles} {
        continue
    }
    set magnitude [lindex $magnitudes $bin]
    if {$magnitude > $spur} {
        set spur $magnitude
        set spur_bin $bin
    }
}
if {$fundamental <= $spur} {
    fail "bin $spur_bin is larger than the tone in bin $cycles, so the record does not hold the tone coherently"
}
# Refuse a tone that did not pass, such as the feedthrough of an open switch
set amplitude [expr {2.0 * $fundamental / $kept}]
if {$amplitude < $minimum_tone} {
    fail "the tone is [format %.4g $amplitude] V, below the $minimum_tone V that a connected channel passes"
}
if {$spur == 0.0} {
    fail "the spectrum has no spur above zero, so the record cannot be a simulated waveform"
}

# Write the spectrum relative to the tone, for the datasheet's plot
# A bin of exactly zero has no logarithm, so levels stop at -300 dBc.
set spectrum_path [dict get $options -spectrum]
if {$spectrum_path ne ""} {
    set lines [list "bin frequency_hz level_dbc"]
    for {set bin 1} {$bin < [llength $magnitudes]} {incr bin} {
        set level [expr {20.0 * log10(max([lindex $magnitudes $bin] / $fundamental, 1e-15))}]
        lappend lines [format "%d %.6e %.3f" $bin [expr {$bin / ($kept * $step)}] $level]
    }
    if {[catch {
        set channel [open $spectrum_path w]
        puts $channel [join $lines \n]
        close $channel
    } message]} {
        fail "cannot write the spectrum to $spectrum_path: $message"
    }
    puts "sfdr: wrote [expr {[llength $lines] - 1}] bins to $spectrum_path"
}

# Report
set ratio [expr {20.0 * log10($fundamental / $spur)}]
puts "sfdr: largest spur in bin $spur_bin, harmonic [expr {double($spur_bin) / $cycles}] of the tone"
puts [format "sfdr_db = %.3f" $ratio]
