#!/usr/bin/env tclsh
# Pulse sweep plot

package require Tcl 8.6

proc fail {message} {
    puts stderr "pulse_plot: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: pulse_plot.tcl RECORD.csv IMAGE.png"
}
lassign $argv record image

# Read the sweep record
if {![file readable $record]} {
    fail "cannot read $record"
}
set channel [open $record r]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "current_a,polarity,pad_peak_v,mux_peak_v,status,extracted_pad_peak_v,extracted_mux_peak_v,extracted_status"} {
    fail "$record does not start with the header of a pulse sweep"
}
set series [dict create]
set failed {}
set checks {}
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    lassign $fields current polarity pad muxin status extracted_pad extracted_muxin extracted_status
    if {[llength $fields] != 8 || ![string is double -strict $current] || $polarity ni {positive negative}} {
        fail "$record has the line '$line'"
    }
    foreach value [list $pad $muxin $extracted_pad $extracted_muxin] state [list $status $status $extracted_status $extracted_status] {
        if {$state eq "ok" && ![string is double -strict $value]} {
            fail "$record has the line '$line'"
        }
    }
    if {$status eq "ok"} {
        dict lappend series pad_$polarity [list $current $pad]
        dict lappend series muxin_$polarity [list $current $muxin]
    } else {
        lappend failed $current
    }
    if {$extracted_status eq "ok"} {
        lappend checks [list $current $extracted_pad #1f77b4] [list $current $extracted_muxin #d62728]
    } elseif {$extracted_status ne "not run"} {
        lappend failed $current
    }
}
if {[dict size $series] == 0} {
    fail "$record holds no point that ran"
}
puts "pulse_plot: [expr {[llength $lines] - 1}] points read from $record, [llength $failed] failed"

# Scale the axes
set width 640
set height 400
set left 70
set right 20
set top 40
set bottom 55
set x_top 2.0
set y_top 12.0
foreach points [dict values $series] {
    foreach point $points {
        set x_top [expr {max($x_top, ceil([lindex $point 0] * 2) / 2.0)}]
        set y_top [expr {max($y_top, ceil([lindex $point 1] / 2.0) * 2)}]
    }
}
proc px {x} {
    global left width right x_top
    format %.1f [expr {$left + ($width - $left - $right) * $x / $x_top}]
}
proc py {y} {
    global top height bottom y_top
    format %.1f [expr {$height - $bottom - ($height - $top - $bottom) * $y / $y_top}]
}

# Draw frame, grid and labels
set mvg [list "viewbox 0 0 $width $height" "push graphic-context" "fill white" "rectangle 0,0 $width,$height" "pop graphic-context"]
lappend mvg "push graphic-context" "fill none" "stroke #d0d0d0" "stroke-width 1"
for {set y 2} {$y < $y_top} {incr y 2} {
    lappend mvg "line [px 0],[py $y] [px $x_top],[py $y]"
}
lappend mvg "pop graphic-context" "push graphic-context" "fill none" "stroke black" "stroke-width 1"
lappend mvg "rectangle [px 0],[py $y_top] [px $x_top],[py 0]"
lappend mvg "pop graphic-context" "push graphic-context" "fill black" "font DejaVu-Sans" "font-size 12" "text-anchor middle"
for {set x 0.0} {$x <= $x_top + 1e-9} {set x [expr {$x + 0.5}]} {
    lappend mvg "text [px $x],[expr {[py 0] + 16}] '[format %.1f $x]'"
}
lappend mvg "text [px [expr {$x_top / 2}]],[expr {$height - 14}] 'Pulse current (A), 100 ns with 1 ns edges through 1.5 kOhm'"
lappend mvg "text-anchor end"
for {set y 0} {$y <= $y_top} {incr y 2} {
    lappend mvg "text [expr {[px 0] - 6}],[expr {[py $y] + 4}] '$y'"
}
lappend mvg "text-anchor middle" "font-size 14" "text [expr {$width / 2}],24 'Clamp model at tt (make pulse_sweep), peak voltage against pulse current'"
lappend mvg "font-size 12" "push graphic-context" "translate 20,[py [expr {$y_top / 2}]]" "rotate -90" "text 0,0 'Peak voltage magnitude (V)'" "pop graphic-context"
lappend mvg "pop graphic-context"

# Draw the limits of the specification
foreach limit {10.5 6.5} colour {#1f77b4 #d62728} label {{pad limit 10.5 V} {MUXIN limit 6.5 V}} {
    lappend mvg "push graphic-context" "fill none" "stroke $colour" "stroke-width 1" "stroke-dasharray 6 4" \
        "line [px 0],[py $limit] [px $x_top],[py $limit]" "pop graphic-context"
    lappend mvg "push graphic-context" "fill $colour" "font DejaVu-Sans" "font-size 11" "text-anchor end" \
        "text [expr {[px $x_top] - 4}],[expr {[py $limit] - 4}] '$label'" "pop graphic-context"
}

# Draw each series, negative polarity dashed
set legend 0
foreach name {pad_positive pad_negative muxin_positive muxin_negative} colour {#1f77b4 #1f77b4 #d62728 #d62728} \
    dashes {{} {3 3} {} {3 3}} label {{model pad, +} {model pad, -} {model MUXIN, +} {model MUXIN, -}} {
    if {![dict exists $series $name]} {
        continue
    }
    set coordinates {}
    foreach point [lsort -real -index 0 [dict get $series $name]] {
        lappend coordinates "[px [lindex $point 0]],[py [lindex $point 1]]"
    }
    set dash [expr {$dashes eq "" ? {} : [list "stroke-dasharray $dashes"]}]
    lappend mvg "push graphic-context" "fill none" "stroke $colour" "stroke-width 2" {*}$dash
    if {[llength $coordinates] > 1} {
        lappend mvg "polyline [join $coordinates]"
    }
    set key_y [expr {$top + 14 + 16 * $legend}]
    lappend mvg "line [expr {[px 0] + 12}],$key_y [expr {[px 0] + 42}],$key_y" "pop graphic-context"
    lappend mvg "push graphic-context" "fill black" "font DejaVu-Sans" "font-size 11" \
        "text [expr {[px 0] + 48}],[expr {$key_y + 4}] '$label'" "pop graphic-context"
    incr legend
}

# Mark the extracted checks as open circles
foreach point $checks {
    lassign $point current peak colour
    lappend mvg "push graphic-context" "fill none" "stroke $colour" "stroke-width 1.5" \
        "circle [px $current],[py $peak] [expr {[px $current] + 5}],[py $peak]" "pop graphic-context"
}
if {[llength $checks]} {
    set key_y [expr {$top + 14 + 16 * $legend}]
    lappend mvg "push graphic-context" "fill none" "stroke black" "stroke-width 1.5" \
        "circle [expr {[px 0] + 27}],$key_y [expr {[px 0] + 32}],$key_y" "pop graphic-context"
    lappend mvg "push graphic-context" "fill black" "font DejaVu-Sans" "font-size 11" \
        "text [expr {[px 0] + 48}],[expr {$key_y + 4}] 'extracted cell, either sign'" "pop graphic-context"
}

# Mark the points that failed on the axis
foreach current $failed {
    lappend mvg "push graphic-context" "fill none" "stroke black" "stroke-width 2" \
        "line [expr {[px $current] - 4}],[expr {[py 0] - 4}] [expr {[px $current] + 4}],[expr {[py 0] + 4}]" \
        "line [expr {[px $current] - 4}],[expr {[py 0] + 4}] [expr {[px $current] + 4}],[expr {[py 0] - 4}]" "pop graphic-context"
}

# Render with ImageMagick
set drawing [file rootname $image].mvg
set channel [open $drawing w]
puts $channel [join $mvg \n]
close $channel
if {[catch {exec convert mvg:$drawing -strip PNG8:$image} message]} {
    fail "convert could not render $drawing: $message"
}
file delete $drawing
puts "pulse_plot: wrote $image"
