#!/usr/bin/env tclsh
# Clamp release after a stress pulse

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] records.tcl]

set tool release

proc usage {} {
    records::fail release "usage: release.tcl ?-folder DIR? ?-end SECONDS? ?-tolerance VOLTS?"
}

# Take the options
set options [records::options [dict create -folder "" -end 132e-9 -tolerance 0.1] $argv usage]
set folder [records::folder $tool $options]
set end [dict get $options -end]
set tolerance [dict get $options -tolerance]
if {![records::is_number $end] || $end < 0} {
    records::fail $tool "the end of the pulse must be a time of at least 0 s, not '$end'"
}
if {![records::is_number $tolerance] || $tolerance <= 0} {
    records::fail $tool "the tolerance must be a positive number of volts, not '$tolerance'"
}

# Time from the end of the pulse after which the pad stays within the tolerance of its rest
proc release_time {times pad rest end tolerance path} {
    global tool
    if {[lindex $times end] <= $end} {
        records::fail $tool "$path ends at [lindex $times end] s, before the pulse ends at $end s"
    }
    if {abs([lindex $pad end] - $rest) > $tolerance} {
        records::fail $tool [format "%s ends with the pad at %.4g V, not within %.4g V of its rest at %.4g V" \
            $path [lindex $pad end] $tolerance $rest]
    }

    # Find the last sample outside the band
    set last -1
    set index 0
    foreach time $times value $pad {
        if {$time >= $end && abs($value - $rest) > $tolerance} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }

    # Interpolate where the pad enters the band for good
    set left [lindex $times $last]
    set right [lindex $times [expr {$last + 1}]]
    set low [lindex $pad $last]
    set high [lindex $pad [expr {$last + 1}]]
    set edge [expr {$low > $rest ? $rest + $tolerance : $rest - $tolerance}]
    set time [expr {$left + ($right - $left) * ($edge - $low) / ($high - $low)}]
    return [expr {$time - $end}]
}

# Read both polarities
set figures {}
set worst ""
foreach polarity {positive negative} {
    set path [file join $folder release_$polarity.txt]
    set record [records::load $tool $path]
    set times [records::vector $tool $record time $path]
    set pad [records::vector $tool $record v(pad) $path]

    # Take the rest from the operating point at the first sample
    set rest [lindex $pad 0]
    if {[lindex $times 0] >= $end} {
        records::fail $tool "$path starts at [lindex $times 0] s, after the pulse"
    }
    set microseconds [expr {1e6 * [release_time $times $pad $rest $end $tolerance $path]}]
    puts [format "release: %s pulse, pad rests at %.4g V and stays within %.4g V of it from %.4g us after the pulse" \
        $polarity $rest $tolerance $microseconds]
    lappend figures [format "release_%s_us = %.6g" $polarity $microseconds]
    if {$worst eq "" || $microseconds > $worst} {
        set worst $microseconds
    }
}

# Report, once both records have been read
foreach line $figures {
    puts $line
}
puts [format "release_us = %.6g" $worst]
