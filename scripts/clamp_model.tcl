#!/usr/bin/env tclsh
# Clamp model fit, agreement and pulse sweep

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here records.tcl]
source [file join $here clampfit.tcl]

set tool model

proc usage {} {
    records::fail model "usage: clamp_model.tcl fit ?-folder DIR? ?-header PATH? ?-netlist PATH?\n       clamp_model.tcl sweep ?-folder DIR? ?-header PATH? ?-netlist PATH? ?-from AMPERES? ?-to AMPERES? ?-step AMPERES? ?-extracted AMPERES,...? ?-record PATH?"
}

# Model parameters for the wiring between pairs of its nodes
set wiring_pairs {
    {pad x} cwpadx {x vss} cwxvss {pad vss} cwpadvss {pad ga} cwpadga {x ga} cwxga {vss gb} cwvssgb {x gb} cwxgb
    {muxin vss} cwmuxinvss {muxin gc} cwmuxingc {vss gd} cwvssgd {muxin y} cwmuxiny {y vss} cwyvss {y gc} cwygc {y gd} cwygd
}

# Write a deck from a template into its own run folder, run it and return the folder
proc run_deck {name template substitutions} {
    global folder root tool
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set channel [open [file join $root model $template] r]
    set text [string map $substitutions [read $channel]]
    close $channel
    if {[regexp {@[A-Z]+@} $text placeholder]} {
        error "the deck $template keeps the placeholder $placeholder"
    }
    set deck [file join $run $template]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # Run ngspice in the run folder and read its log for failures
    set log [file join $run [file rootname $template].log]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $run $deck >& $log} message]
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)\b|\merror:|simulation\(s\) aborted|timestep too small|no such vector|cannot open|could not find} $line]} {
            error "$name: ngspice reports '[string trim $line]' (see $log)"
        }
    }
    if {$status} {
        error "$name: ngspice stopped: $message (see $log)"
    }
    puts "$tool: $name ran"
    flush stdout
    return $run
}

# Values of the one row of a record that op or ac wrote
proc scalars {path names} {
    global tool
    set record [records::load $tool $path 1]
    set values [dict create]
    foreach name $names {
        set column [records::vector $tool $record $name $path]
        set value [lindex $column 0]
        if {[llength $column] != 1 || $value == 0} {
            error "$path gives no single value of $name"
        }
        dict set values $name $value
    }
    return $values
}

# Take the finger counts, finger card and wiring from the clamp netlist
proc read_netlist {path} {
    global wiring_pairs
    if {![file readable $path]} {
        error "cannot read the netlist $path"
    }
    set channel [open $path r]
    set lines [clampfit::subcircuit [read $channel] bg_clamp]
    close $channel
    lassign [clampfit::fingers $lines pad ga x] primary card
    lassign [clampfit::fingers $lines vss gb x] mirrored
    lassign [clampfit::fingers $lines muxin gc y] secondary secondary_card
    lassign [clampfit::fingers $lines vss gd y] secondary_mirrored
    if {$primary != $mirrored || $secondary != $secondary_mirrored} {
        error "the pairs are not alike: MA $primary, MB $mirrored, MC $secondary, MD $secondary_mirrored fingers"
    }
    regexp { w=(\S+) l=(\S+)} $card -> width length
    regexp { w=(\S+) l=(\S+)} $secondary_card -> secondary_width secondary_length
    if {$width != $secondary_width || $length != $secondary_length} {
        error "the secondary finger ($secondary_width/$secondary_length) differs from the primary one ($width/$length), and the model fits one finger for both"
    }
    return [dict create primary $primary secondary $secondary card $card wiring [clampfit::wiring $lines $wiring_pairs]]
}

# Measure the kit devices and fit one finger
proc characterise {netlist} {
    global header tool
    set run [run_deck devices devices.sp [list @HEADER@ $header @FINGER@ [dict get $netlist card]]]
    set parameters [scalars [file join $run resistors.txt] {rga rgb rgc rgd rx ry rs idrive}]
    set parameters [dict merge $parameters [scalars [file join $run capacitors.txt] {cca ccb ccc ccd coverlap cdrain}]]
    dict set parameters cjunction [expr {max(0.0, [dict get $parameters cdrain] - [dict get $parameters coverlap])}]
    dict unset parameters cdrain
    set ut [expr {1.380649e-23 * ($::env(SIGNOFF_TEMP) + 273.15) / 1.602176634e-19}]

    # Split the finger sweep into the forward channel, the reverse region and the bare diode.
    # With the gate 2 V under the well the channel is off, so the current is the diode's.
    # The reverse region keeps gates within 1.5 V under to 0.5 V over the well, as the
    # returning device of each pair sees under a stress.
    set path [file join $run finger.txt]
    set record [records::load $tool $path]
    set forward {}
    set reverse {}
    set bare {}
    foreach vg [records::vector $tool $record vg $path] vd [records::vector $tool $record vd $path] current [records::vector $tool $record id $path] {
        if {$vg >= 0.99 && $vd >= 0.19} {
            lappend forward [list $vg $vd $current]
        } elseif {$vg >= -1.51 && $vg <= 0.51 && $vd <= -0.39} {
            lappend reverse [list $vg $vd $current]
        }
        if {$vg <= -1.99 && $vd <= -0.29} {
            lappend bare [list [expr {-$vd}] [expr {-$current}]]
        }
    }
    lassign [clampfit::fit_channel $forward $ut] channel channel_error
    set diode [clampfit::fit_diode $bare $ut]
    set channel [clampfit::fit_body $channel $diode $reverse $ut]
    foreach name $clampfit::channel_names value $channel {
        dict set parameters $name $value
    }
    foreach name {isat ideality rbody} value $diode {
        dict set parameters $name $value
    }
    puts [format "$tool: channel fit rms error %.2f %% over %d points" [expr {100 * $channel_error}] [llength $forward]]

    # Integrate the gate current of the ramp into charge, every tenth sample
    set path [file join $run charge.txt]
    set record [records::load $tool $path]
    set times [records::vector $tool $record time $path]
    set gates [records::vector $tool $record vg $path]
    set currents [records::vector $tool $record ig $path]
    set charge 0.0
    set points {}
    set index 0
    foreach time [lrange $times 1 end] previous_time [lrange $times 0 end-1] current [lrange $currents 1 end] \
        previous_current [lrange $currents 0 end-1] vg [lrange $gates 1 end] {
        set charge [expr {$charge + 0.5 * ($current + $previous_current) * ($time - $previous_time)}]
        if {[incr index] % 10 == 0} {
            lappend points [list $vg $charge]
        }
    }
    lassign [clampfit::fit_charge $points [dict get $parameters coverlap]] charge_parameters charge_error
    foreach name $clampfit::charge_names value $charge_parameters {
        dict set parameters $name $value
    }
    puts [format "$tool: gate charge fit rms error %.3f fC over %d points" [expr {1e15 * $charge_error}] [llength $points]]
    dict set parameters primary [dict get $netlist primary]
    dict set parameters secondary [dict get $netlist secondary]
    return $parameters
}

# Slow current ramps: each trigger's I-V and the knee at 1 mA in each polarity
proc ramps {name clamp gates parameters} {
    global header netlist_path root tool
    lassign $gates gate_a gate_b
    set run [run_deck $name clamp_dc.sp [list @HEADER@ $header @NETLIST@ $netlist_path @ROOT@ $root @CLAMP@ $clamp \
        @GATEA@ $gate_a @GATEB@ $gate_b]]
    set path [file join $run clamp_dc.txt]
    set record [records::load $tool $path]
    set times [records::vector $tool $record time $path]
    set currents [records::vector $tool $record ipad $path]
    set pads [records::vector $tool $record vpad $path]
    set wells [records::vector $tool $record vx $path]
    set gates_a [records::vector $tool $record vga $path]
    set gates_b [records::vector $tool $record vgb $path]

    # Take each polarity from its half of the ramp, which changes sign at 400 us,
    # up to its largest current. The trigger is fitted from 1 mA up, because the
    # first steps of the negative ramp leave the trigger wells to settle for
    # longer than a step.
    set result [dict create]
    foreach polarity {positive negative} sign {1 -1} {
        set voltages {}
        set magnitudes {}
        set trigger {}
        set largest 0.0
        foreach time $times current $currents {
            if {($time < 400e-6) == ($sign > 0)} {
                set largest [expr {max($largest, $sign * $current)}]
            }
        }
        set rising 1
        foreach time $times current $currents pad $pads well $wells gate_a $gates_a gate_b $gates_b {
            if {($time < 400e-6) != ($sign > 0) || !$rising} {
                continue
            }
            if {$sign * $current >= $largest} {
                set rising 0
            }
            lappend voltages [expr {$sign * $pad}]
            lappend magnitudes [expr {$sign * $current}]
            if {$sign * $current >= 1e-3} {
                if {$sign > 0} {
                    lappend trigger [list [expr {$pad - $well}] [expr {($gate_a - $well) / [dict get $parameters rga]}]]
                } else {
                    lappend trigger [list [expr {-$well}] [expr {($gate_b - $well) / [dict get $parameters rgb]}]]
                }
            }
        }
        dict set result knee_$polarity [clampfit::crossing $voltages $magnitudes 1e-3]
        dict set result trigger_$polarity $trigger
    }
    return $result
}

# Stress pulse of one amplitude in volts behind 1.5 kOhm: peak pad, MUXIN and X
proc stress {name clamp amplitude} {
    global header netlist_path root tool
    set run [run_deck $name stress.sp [list @HEADER@ $header @NETLIST@ $netlist_path @ROOT@ $root @CLAMP@ $clamp @AMPLITUDE@ $amplitude]]
    set path [file join $run stress.txt]
    set record [records::load $tool $path]
    set peaks {}
    foreach name {vpad vmuxin vx} {
        lappend peaks [lindex [records::peak [records::vector $tool $record $name $path]] 0]
    }
    return $peaks
}

# Instance lines of the extracted clamp and of the model
set extracted_clamp "xdut pad muxin 0 x y ws sa sb bg_clamp\nxwells x y ws sa sb 0 bg_wells"
proc model_clamp {parameters} {
    set card ".model clampmodel bg_clamp_va"
    set count 0
    foreach name [lsort [dict keys $parameters]] {
        if {$count % 6 == 0} {
            append card "\n+"
        }
        append card " $name=[dict get $parameters $name]"
        incr count
    }
    return "ndut pad muxin 0 x clampmodel\n$card\n* Only the junction of X is outside the model, so the other wells are tied to VSS\nxwells x 0 0 0 0 0 bg_wells"
}

# Fit the whole model: kit devices, extracted ramps and the trigger of each side
proc fit_model {} {
    global netlist_path extracted_clamp tool
    set netlist [read_netlist $netlist_path]
    set parameters [characterise $netlist]
    dict for {name value} [dict get $netlist wiring] {
        if {$name ne "left"} {
            dict set parameters $name $value
        }
    }
    puts [format "$tool: wiring left out of the model %.1f fF" [expr {1e15 * [dict get $netlist wiring left]}]]

    set ramps [ramps ramps_extracted $extracted_clamp {xdut.ga xdut.gb} $parameters]
    foreach side {a b} polarity {positive negative} {
        lassign [clampfit::fit_trigger [dict get $ramps trigger_$polarity] [dict get $parameters idrive]] knee slope error
        dict set parameters knee$side $knee
        dict set parameters slope$side $slope
        puts [format "$tool: trigger %s fit rms error %.3f in ln(current)" [string toupper $side] $error]
    }
    return [list $parameters $ramps]
}

# Print the parameters under their names, with units
proc print_parameters {parameters} {
    set units {vt0 _v slope "" ispec _a theta _per_v lambda _per_v alpha _per_v vimpact _v vbody _v isat _a ideality ""
        rbody _ohm cjunction _f coverlap _f caccumulation _f cinversion _f vflat _v vinversion _v sflat _v sinversion _v
        cca _f ccb _f ccc _f ccd _f rga _ohm rgb _ohm rgc _ohm rgd _ohm rx _ohm ry _ohm rs _ohm idrive _a
        kneea _v kneeb _v slopea _v slopeb _v primary "" secondary ""}
    foreach name [lsort [dict keys $parameters]] {
        set unit [expr {[dict exists $units $name] ? [dict get $units $name] : "_f"}]
        puts [format "model_%s%s = %.6g" $name $unit [dict get $parameters $name]]
    }
}

# Fit, then compare the model with the extracted clamp under +1 A and -1 A
proc fit_command {} {
    global extracted_clamp tool
    lassign [fit_model] parameters ramps
    set model [model_clamp $parameters]
    set model_ramps [ramps ramps_model $model {ndut#ga ndut#gb} $parameters]

    set extracted_peaks [dict create]
    set model_peaks [dict create]
    set figures {}
    foreach polarity {positive negative} amplitude {1500 -1500} {
        lassign [stress stress_extracted_$polarity $extracted_clamp $amplitude] pad muxin well
        dict set extracted_peaks $polarity $pad
        lappend figures [format "pad_peak_extracted_%s_v = %.6g" $polarity $pad] [format "mux_peak_extracted_%s_v = %.6g" $polarity $muxin]
        lassign [stress stress_model_$polarity $model $amplitude] pad muxin well
        dict set model_peaks $polarity $pad
        lappend figures [format "pad_peak_model_%s_v = %.6g" $polarity $pad] [format "mux_peak_model_%s_v = %.6g" $polarity $muxin]
    }
    lassign [clampfit::peak_error $extracted_peaks $model_peaks] worst where

    print_parameters $parameters
    foreach polarity {positive negative} {
        puts [format "knee_extracted_%s_v = %.6g" $polarity [dict get $ramps knee_$polarity]]
        puts [format "knee_model_%s_v = %.6g" $polarity [dict get $model_ramps knee_$polarity]]
    }
    puts [join $figures \n]
    puts "$tool: larger difference of peak pad voltage in the $where polarity"
    puts [format "peak_error_v = %.6g" $worst]
}

# Fit, then run the model from the smallest to the largest current in each polarity,
# and the extracted clamp too at the currents listed in checked
proc sweep_command {from to step checked record} {
    global extracted_clamp tool
    lassign [fit_model] parameters
    set model [model_clamp $parameters]
    print_parameters $parameters

    set rows [list "current_a,polarity,pad_peak_v,mux_peak_v,status,extracted_pad_peak_v,extracted_mux_peak_v,extracted_status"]
    set failures 0
    set pads {}
    set muxins {}
    set count [expr {int(round(($to - $from) / $step)) + 1}]
    for {set index 0} {$index < $count} {incr index} {
        set current [expr {$from + $index * $step}]
        foreach polarity {positive negative} sign {1 -1} {
            set row [format "%.3f,%s" $current $polarity]
            set name [format "%s_%04.0fma" $polarity [expr {1000 * $current}]]
            foreach clamp [list $model $extracted_clamp] kind {model extracted} {
                if {$kind eq "extracted" && [format %.3f $current] ni $checked} {
                    append row ",,,not run"
                    continue
                }
                if {[catch {stress sweep_${kind}_$name $clamp [expr {$sign * 1500.0 * $current}]} result]} {
                    incr failures
                    append row ",,,failed: [string map {, ";" \n " "} $result]"
                    puts [format "$tool: %s %+.2f A failed: %s" $kind [expr {$sign * $current}] $result]
                    continue
                }
                lassign $result pad muxin
                append row [format ",%.4f,%.4f,ok" $pad $muxin]
                puts [format "$tool: %s %+.2f A, pad %.3f V, MUXIN %.3f V" $kind [expr {$sign * $current}] $pad $muxin]
                if {$kind eq "model"} {
                    lappend pads [list [expr {$sign * $current}] $pad]
                    lappend muxins [list [expr {$sign * $current}] $muxin]
                    puts [format "sweep_pad_peak_v = %.6g" $pad]
                    puts [format "sweep_mux_peak_v = %.6g" $muxin]
                } else {
                    puts [format "sweep_extracted_pad_peak_v = %.6g" $pad]
                }
            }
            lappend rows $row
        }
    }

    # Record every point, failures too
    set channel [open $record w]
    puts $channel [join $rows \n]
    close $channel
    puts "$tool: wrote [expr {[llength $rows] - 1}] points to $record"
    foreach points [list $pads $muxins] limit {10.5 6.5} label {pad MUXIN} {
        if {[llength $points] == 0} {
            continue
        }
        set first [clampfit::first_above $points $limit]
        if {[llength $first] == 0} {
            puts "$tool: no current of the sweep[expr {$failures ? " that ran" : ""}] takes the $label above $limit V"
        } else {
            puts [format "$tool: the %s first exceeds %.1f V at %+.2f A (%.3f V)" $label $limit {*}$first]
        }
    }
    if {$failures} {
        records::fail $tool "$failures points of the sweep failed, recorded in $record"
    }
}

# Take the command and its options
if {[llength $argv] < 1 || [llength $argv] % 2 == 0} {
    usage
}
set argv [lassign $argv command]
set options [records::options [dict create -folder "" -header "" -netlist "" -from 0.1 -to 2.0 -step 0.1 \
    -extracted "" -record doc/pulse_sweep.csv] $argv usage]
if {$command ni {fit sweep}} {
    usage
}
set folder [file normalize [records::folder $tool $options]]
foreach key {header netlist} variable {SIGNOFF_HEADER SIGNOFF_NETLIST} file {header.spice cells.spice} {
    set path [dict get $options -$key]
    if {$path eq ""} {
        set path [expr {[info exists env($variable)] ? $env($variable) : [file join $folder $file]}]
    }
    set ${key}_path [file normalize $path]
    if {![file readable [set ${key}_path]]} {
        records::fail $tool "cannot read the $key [set ${key}_path]"
    }
}
set header $header_path
if {![info exists env(SIGNOFF_TEMP)] || ![records::is_number $env(SIGNOFF_TEMP)]} {
    records::fail $tool "SIGNOFF_TEMP does not give the temperature of the corner"
}

if {[catch {
    if {$command eq "fit"} {
        fit_command
    } else {
        foreach key {-from -to -step} {
            if {![records::is_number [dict get $options $key]] || [dict get $options $key] <= 0} {
                error "$key must be a positive number of amperes, not '[dict get $options $key]'"
            }
        }
        set checked {}
        foreach current [split [dict get $options -extracted] ,] {
            if {![records::is_number $current] || $current <= 0} {
                error "-extracted takes currents in amperes with commas between them, not '[dict get $options -extracted]'"
            }
            lappend checked [format %.3f $current]
        }
        sweep_command [dict get $options -from] [dict get $options -to] [dict get $options -step] $checked \
            [file normalize [dict get $options -record]]
    }
} message]} {
    records::fail $tool $message
}
