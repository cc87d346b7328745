# SFDR script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts sfdr.tcl]
source [file join $root tests common.tcl]
set cases [file join $root tests cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sfdr_test_[pid]]
file mkdir $work

set pi [expr {acos(-1.0)}]

# Write a record as wrdata does, with the end point of the last period
proc write_record {path args} {
    global pi
    set settings [dict merge {
        count 1024 cycles 8 frequency 10e3 start 100e-6 offset 1.5 tone 1.0 tone_bin 8
        spurs {} format "%.15e %.15e" endpoint 1
    } $args]
    dict with settings {}
    set step [expr {double($cycles) / $frequency / $count}]
    set last [expr {$endpoint ? $count : $count - 1}]
    set channel [open $path w]
    for {set index 0} {$index <= $last} {incr index} {
        set phase [expr {2.0 * $pi * $index / $count}]
        set value [expr {$offset + $tone * sin($tone_bin * $phase)}]
        foreach {bin amplitude} $spurs {
            set value [expr {$value + $amplitude * cos($bin * $phase + 0.3)}]
        }
        puts $channel [format $format [expr {$start + $index * $step}] $value]
    }
    close $channel
    return $path
}

proc figure {output} {
    if {[regexp -line {^sfdr_db = (\S+)$} $output -> value]} {
        return $value
    }
    return ""
}

# Check a figure against its known value
proc expect_figure {name expected args} {
    lassign [run_script {*}$args] status output
    set value [figure $output]
    if {$status != 0 || $value eq ""} {
        report $name 0 "exit $status, no figure: $output"
    } elseif {abs($value - $expected) > 0.01} {
        report $name 0 "sfdr_db $value, expected $expected"
    } else {
        report $name 1
    }
}

# Known third harmonic 80 dB below the tone
set path [write_record [file join $work third.txt] spurs {24 1e-4}]
expect_figure third_harmonic_80db 80.0 -file $path

# Known second harmonic 66 dB below, from SIGNOFF_DIR as the bench runs it
set folder [file join $work run]
file mkdir $folder
write_record [file join $folder sfdr_record.txt] spurs {16 5.011872336272722e-4}
set env(SIGNOFF_DIR) $folder
expect_figure second_harmonic_from_run_folder 66.0
unset env(SIGNOFF_DIR)

# Spur below the tone
set path [write_record [file join $work below.txt] spurs {3 3.1622776601683794e-4}]
expect_figure spur_below_tone 70.0 -file $path

# Unequal spurs, larger first
set path [write_record [file join $work larger_first.txt] spurs {16 3.1622776601683794e-4 24 5.623413251903491e-5}]
expect_figure larger_spur_first 70.0 -file $path

# Unequal spurs, larger second
set path [write_record [file join $work larger_second.txt] spurs {16 5.623413251903491e-5 24 3.1622776601683794e-4}]
expect_figure larger_spur_second 70.0 -file $path

# Spur at Nyquist reads as any other tone
# Only the cosine part of a Nyquist tone is sampled, so its amplitude is
# raised by the phase that write_record gives every spur.
set path [write_record [file join $work nyquist.txt] spurs [list 512 [expr {1e-4 / cos(0.3)}] 40 3e-5]]
expect_figure spur_at_nyquist 80.0 -file $path

# DC is excluded however large
set path [write_record [file join $work dc.txt] offset 30.0 spurs {24 1e-4}]
expect_figure large_dc_excluded 80.0 -file $path

# Record without the end point and with another cycle count
set path [write_record [file join $work sixteen.txt] cycles 16 tone_bin 16 endpoint 0 spurs {32 1e-4 48 1e-5}]
expect_figure sixteen_cycles_no_endpoint 80.0 -file $path -cycles 16

# Record at the precision that wrdata writes
set path [write_record [file join $work wrdata.txt] count 4096 format " %.8e  %.8e " spurs {24 1e-4}]
expect_figure wrdata_precision 80.0 -file $path

# Tone too small for a connected channel
set path [write_record [file join $work feedthrough.txt] tone 0.01 spurs {24 1e-7}]
expect_refusal feedthrough_only "below the 0.5 V" -file $path

# Same small tone accepted with a lower bound
expect_figure small_tone_with_lower_bound 100.0 -file $path -minimum_tone 0.001

# Tone in the wrong bin
set path [write_record [file join $work wrong_bin.txt] tone_bin 9 spurs {27 1e-4}]
expect_refusal tone_in_wrong_bin "larger than the tone" -file $path

# Record shorter than eight periods
set path [write_record [file join $work short.txt] count 512 cycles 4 tone_bin 8 spurs {24 1e-4}]
expect_refusal record_too_short "shorter than" -file $path

# Step that does not divide the record
set path [write_record [file join $work incoherent.txt] count 1000 spurs {24 1e-4}]
expect_refusal incoherent_step "coherent|power of two" -file $path

# Missing record
expect_refusal missing_file "cannot read" -file [file join $work absent.txt]

# Missing run folder
expect_refusal missing_run_folder "SIGNOFF_DIR"

# Empty record
set path [file join $work empty.txt]
close [open $path w]
expect_refusal empty_file "too few" -file $path

# Garbled record kept with the tests
expect_refusal garbled_file "line 6" -file [file join $cases sfdr_garbled.txt]

# Replace one line of a written record
proc replace_line {path index script} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines $index [apply [list {line} $script] [lindex $lines $index]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Record with one line cut short in the middle
set path [write_record [file join $work cut.txt] spurs {24 1e-4}]
replace_line $path 500 {string range $line 0 20}
expect_refusal line_cut_short "line 501" -file $path

# Value that is not a number
set path [write_record [file join $work nan.txt] spurs {24 1e-4}]
replace_line $path 700 {return "[lindex $line 0] nan"}
expect_refusal value_not_a_number "line 701" -file $path

# Samples that are not uniform
set path [write_record [file join $work uneven.txt] spurs {24 1e-4}]
replace_line $path 300 {
    lassign $line time value
    format "%.15e %s" [expr {$time + 4e-8}] $value
}
expect_refusal uneven_samples "not uniform" -file $path

# Level of each bin in a written spectrum, keyed by bin, with its frequency
proc read_spectrum {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set levels [dict create header [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lassign $line bin frequency level
        dict set levels $bin [list $frequency $level]
    }
    return $levels
}

# Spectrum of two known spurs, relative to the tone
set path [write_record [file join $work spectrum.txt] spurs {16 3.1622776601683794e-4 24 5.623413251903491e-5}]
set spectrum [file join $work spectrum_levels.txt]
lassign [run_script -file $path -spectrum $spectrum] status output
if {$status != 0 || ![file exists $spectrum]} {
    report spectrum_known_spurs 0 "exit $status, no spectrum: $output"
} else {
    set levels [read_spectrum $spectrum]
    set problems {}
    if {[dict get $levels header] ne "bin frequency_hz level_dbc"} {
        lappend problems "header '[dict get $levels header]'"
    }
    if {[dict size $levels] != 513} {
        lappend problems "[expr {[dict size $levels] - 1}] bins, not 512"
    }
    foreach {bin frequency level} {8 10e3 0.0 16 20e3 -70.0 24 30e3 -85.0 512 640e3 -300.0} {
        if {![dict exists $levels $bin]} {
            lappend problems "no bin $bin"
            continue
        }
        lassign [dict get $levels $bin] read_frequency read_level
        if {abs($read_frequency - $frequency) > 1e-3 * $frequency} {
            lappend problems "bin $bin at $read_frequency Hz, not $frequency Hz"
        }
        if {$level > -300.0 && abs($read_level - $level) > 0.01} {
            lappend problems "bin $bin at $read_level dBc, not $level dBc"
        }
        if {$level == -300.0 && $read_level > -200.0} {
            lappend problems "bin $bin at $read_level dBc, not far below every spur"
        }
    }
    report spectrum_known_spurs [expr {[llength $problems] == 0}] [join $problems ", "]
}

# Refused record leaves no spectrum behind
set path [write_record [file join $work wrong_bin_spectrum.txt] tone_bin 9 spurs {27 1e-4}]
set spectrum [file join $work refused_levels.txt]
expect_refusal spectrum_refused_record "larger than the tone" -file $path -spectrum $spectrum
report spectrum_refused_record_no_file [expr {![file exists $spectrum]}] "$spectrum was written"

# Spectrum that cannot be written
set path [write_record [file join $work unwritable.txt] spurs {24 1e-4}]
expect_refusal spectrum_unwritable "cannot write the spectrum" -file $path -spectrum [file join $work absent folder levels.txt]

file delete -force $work
