# Slice characterisation and the real-number model, for the model and replicas benches

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable binary [file join $root build model nipali_model]
    variable carrier 2.4e9

    # estimated wire load of the drain bus, as in front (spice/nipali.spice)
    variable drain_wire 150e-15
}

# Corner settings that signoff passes to a command bench

proc model::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set: run this through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# A run deck in the bench's folder: the deck's title line, the corner header
# and the netlist that signoff simulates, then the rest of the deck

proc model::run_deck {deck name} {
    variable root
    set channel [open [file join $root $deck] r]
    set lines [split [read $channel] \n]
    close $channel
    set folder [setting DIR]
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [setting HEADER]"
    puts $channel ".include [setting NETLIST]"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    return $path
}

# ngspice in batch from the bench's folder. A run that reports an error or
# leaves a failed measure is a failed run.

proc model::ngspice {deck} {
    set log [file rootname $deck].log
    set code [catch {exec ngspice -b $deck << "" > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$code} {
        error "ngspice failed on [file tail $deck]: $message"
    }
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\y} {(?m)^error:} {Timestep too small} {(?i)meas\S* .* failed}
            {simulation\(s\) aborted}} {
        if {[regexp -- $pattern $text line]} {
            error "ngspice on [file tail $deck]: \"$line\" (see [file tail $log])"
        }
    }
    return $text
}

# A deck of the project run from the bench's folder

proc model::simulate {deck name} {
    set path [run_deck $deck $name]
    set previous [pwd]
    cd [setting DIR]
    try {
        ngspice $path
    } finally {
        cd $previous
    }
}

# Every slice of fifteen rows: on-conductance, current limit, and the drain
# and output capacitances
#
# Returns a dict with vdd, vddpa, slices (a list of {gon ilim} in order
# 8r+k), drain (a list of {volts farads}, the fifteen rows' drain
# capacitance with the bus wire and every slice off), drain_on (what
# one slice adds when it conducts, {volts farads}) and cout (the match's
# shunt capacitor).

proc model::characterise {} {
    simulate benches/slice_char.sp slice_char.sp
    return [read_characterisation [file join [setting DIR] slice_char.txt]]
}

# The figures that slice_char.sp printed, as model::characterise returns them

proc model::read_characterisation {path} {
    variable drain_wire
    if {![file isfile $path]} {
        error "no characterisation $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set result [dict create]
    set slices [dict create]
    set drain [dict create]
    set drain_on [dict create]
    set drain_points 0
    set cout 0.0
    set cout_points 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            vdd - vddpa {
                dict set result [lindex $fields 0] [measure::number [lindex $fields 1] "[file tail $path] [lindex $fields 0]"]
            }
            on - limit {
                lassign $fields level index at current
                if {[llength $fields] != 4 || ![string is integer -strict $index] || $index < 0 || $index >= 120} {
                    error "[file tail $path]: bad line \"$line\""
                }
                set at [measure::number $at "[file tail $path] $level $index volts"]
                set current [measure::number $current "[file tail $path] $level $index current"]
                if {$current <= 0 || $at <= 0} {
                    error "slice $index carries no current at $at V: $current A"
                }
                dict set slices $index $level [expr {$level eq "on" ? $current / $at : $current}]
            }
            cdrain {
                if {[llength $fields] != 5 || [lindex $fields 1] ni {0 1}} {
                    error "[file tail $path]: bad line \"$line\""
                }
                lassign $fields - state row volts farads
                set volts [measure::number $volts "[file tail $path] cdrain $row volts"]
                set farads [measure::number $farads "[file tail $path] cdrain $row"]
                set table [expr {$state ? "drain_on" : "drain"}]
                if {![dict exists [set $table] $volts]} {
                    dict set $table $volts 0.0
                }
                dict set $table $volts [expr {[dict get [set $table] $volts] + $farads}]
                incr drain_points
            }
            cout {
                set cout [expr {$cout + [measure::number [lindex $fields 2] "[file tail $path] cout"]}]
                incr cout_points
            }
            default {
                error "[file tail $path]: unknown line \"$line\""
            }
        }
    }
    foreach key {vdd vddpa} {
        if {![dict exists $result $key]} {
            error "[file tail $path] has no $key line"
        }
    }
    if {$drain_points != 30 * [dict size $drain] || [dict size $drain] < 2
            || [lsort -real [dict keys $drain]] ne [lsort -real [dict keys $drain_on]]
            || $cout_points != 2 * [dict size $drain]} {
        error "[file tail $path] holds $drain_points drain capacitances at [dict size $drain] and\
            [dict size $drain_on] levels and $cout_points of the shunt"
    }

    set list {}
    for {set index 0} {$index < 120} {incr index} {
        if {![dict exists $slices $index on] || ![dict exists $slices $index limit]} {
            error "[file tail $path] lacks slice $index"
        }
        lappend list [list [dict get $slices $index on] [dict get $slices $index limit]]
    }
    dict set result slices $list

    # the fifteen rows in parallel, with the bus wire
    set table {}
    foreach volts [lsort -real [dict keys $drain]] {
        lappend table [list $volts [expr {[dict get $drain $volts] + $drain_wire}]]
    }
    dict set result drain $table

    # what a slice that conducts adds to its row, per slice, from slice 0 of
    # every row: its switch holds the switch-cascode node, which then no
    # longer follows the drain
    dict set result drain_on [lmap volts [lsort -real [dict keys $drain]] {
        list $volts [expr {([dict get $drain_on $volts] - [dict get $drain $volts]) / 15.0}]
    }]
    dict set result cout [expr {$cout / $cout_points}]
    return $result
}

# The match's elements, from its netlist

proc model::match {} {
    variable root
    set channel [open [file join $root spice match.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+(.*)$} $text -> line]} {
        error "spice/match.spice has no .param line"
    }
    set values [dict create]
    foreach item [regexp -all -inline {\S+=\S+} $line] {
        lassign [split $item =] name value
        dict set values $name $value
    }
    set result [dict create]
    foreach {name key} {lpri lpri_h lsec lsec_h kxf kxf_c qwind qwind} {
        if {![dict exists $values $key]} {
            error "spice/match.spice sets no $key"
        }
        dict set result $name [spice_number [dict get $values $key]]
    }
    return $result
}

proc model::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])$} $text -> mantissa suffix]} {
        return [expr {[measure::number $mantissa "value $text"] * [dict get $scales [string tolower $suffix]]}]
    }
    return [measure::number $text "value $text"]
}

# The circuit on transistors at full code (benches/model_full.sp): its output
# power and vddpa power, and the windows and gate edges that the model takes
#
# Returns a dict with pout_dbm, early_dbm (the cycles before), settled (1
# when the two agree within 0.05 dB), pdc_pa_mw, codes (each later code {i q} with
# {first_cycle last_cycle phasor}), windows (four {open close} in carrier
# cycles at the switch gate, W0 opening at 0), edge_rise and edge_fall (0 to
# 100 % of the gate's own swing, in carrier cycles) and timing, a dict of the
# measured times for the bench to print.

proc model::circuit {} {
    variable carrier
    set period [expr {1.0 / $carrier}]
    set folder [setting DIR]
    simulate benches/model_full.sp model_full.sp

    set segments [dict create]
    set channel [open [file join $folder model_full.seg] r]
    foreach line [split [string trim [read $channel]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set values [lmap value [lrange $fields 1 end] {
            measure::number $value "model_full.seg [lindex $fields 0]"
        }]
        if {[lindex $fields 0] eq "code"} {
            dict lappend segments codes $values
        } else {
            dict set segments [lindex $fields 0] $values
        }
    }
    close $channel
    foreach {key count} {span 4 windows 5 gate 9 pdc_pa_mw 1} {
        if {![dict exists $segments $key] || [llength [dict get $segments $key]] != $count} {
            error "model_full.seg has no $key line of $count values"
        }
    }
    lassign [dict get $segments span] t_early t0 t1
    lassign [dict get $segments windows] lo_rise w0_open w0_close w1_open w1_close
    lassign [dict get $segments gate] gate_low gate_high gate_rise gate_fall gate_peak vdd_level \
        gate_fall_high gate_fall_low gate_min

    set record [measure::read_wrdata [file join $folder model_full.txt]]
    set time [dict get $record time]
    set values [dict get $record v(rfout)]
    set pout [measure::load_dbm [measure::phasor $time $values $t0 $t1 $carrier] 50]

    # the later codes, each over its own whole cycles from 100 ps
    set codes {}
    if {[dict exists $segments codes]} {
        foreach code [dict get $segments codes] {
            if {[llength $code] != 4} {
                error "model_full.seg: a code line needs i, q and its first and last cycle"
            }
            lassign $code i q start end
            lappend codes [list [expr {int($i)}] [expr {int($q)}]] [list $start $end \
                [measure::phasor $time $values [expr {100e-12 + $start * $period}] \
                    [expr {100e-12 + $end * $period}] $carrier]]
        }
    }

    # The tank has settled when the cycles before the measured ones give the
    # same power within 0.05 dB. The window timing holds either way, so the
    # bench decides what an unsettled record voids.
    set early [measure::load_dbm [measure::phasor $time $values $t_early $t0 $carrier] 50]
    set settled [expr {abs($early - $pout) <= 0.05}]

    # Windows as the circuit times them at the switch gate. At full code the
    # gate pulse runs from the opening of W0 to the closing of W1, so the
    # modulator's delay is known for a rising and for a falling gate, and
    # every window at the gate is its input window with those delays on its
    # opening and its closing edge. A delay is less than a carrier cycle, so
    # the edges are paired within one.
    set rise_delay [expr {fmod($gate_rise - $w0_open + 2.0 * $period, $period)}]
    set fall_delay [expr {fmod($gate_fall - $w1_close + 2.0 * $period, $period)}]
    set w0_close_gate [expr {($w0_close + $fall_delay - $gate_rise) / $period}]
    set w1_open_gate [expr {fmod(($w1_open + $rise_delay - $gate_rise) / $period + 2.0, 1.0)}]
    set w1_close_gate [expr {$w1_open_gate + ($w1_close - $w1_open + $fall_delay - $rise_delay) / $period}]
    set edge_rise [expr {($gate_high - $gate_low) / 0.6 / $period}]
    set edge_fall [expr {($gate_fall_low - $gate_fall_high) / 0.6 / $period}]
    set windows [list [list 0.0 $w0_close_gate] [list $w1_open_gate $w1_close_gate] \
        [list 0.5 [expr {0.5 + $w0_close_gate}]] \
        [list [expr {$w1_open_gate + 0.5}] [expr {$w1_close_gate + 0.5}]]]

    dict create pout_dbm $pout early_dbm $early settled $settled \
        pdc_pa_mw [lindex [dict get $segments pdc_pa_mw] 0] codes $codes \
        windows $windows edge_rise $edge_rise edge_fall $edge_fall \
        timing [dict create \
            w0_width_ps [expr {$w0_close_gate * $period * 1e12}] \
            w1_width_ps [expr {($w1_close_gate - $w1_open_gate) * $period * 1e12}] \
            w1_start_deg [expr {$w1_open_gate * 360.0}] \
            gate_rise_ps [expr {$edge_rise * $period * 1e12}] \
            gate_fall_ps [expr {$edge_fall * $period * 1e12}] \
            gate_pulse_ps [expr {($gate_fall - $gate_rise) * 1e12}] \
            window_pulse_ps [expr {($w1_close - $w0_open) * 1e12}] \
            gate_peak_pct [expr {100.0 * $gate_peak / $vdd_level}] \
            gate_min_pct [expr {100.0 * $gate_min / $vdd_level}]]
}

# Run the model
#
# settings: a dict of the model's scalar parameters (fs, lead_samples, ...);
# slices: the characterisation from model::characterise, whose vddpa, cout
# and drain table are used unless settings names them; codes: a list of
# {i q}; windows: empty for the ideal 25 % windows, or four {open close} in
# carrier cycles. Writes NAME.par and NAME.txt in folder and returns the
# model's printed figures as a dict, with the record's path.

proc model::run {folder name settings characterisation codes {windows {}}} {
    variable binary
    if {![file executable $binary]} {
        error "no model binary $binary: run make"
    }
    set parameters [file join $folder $name.par]
    set record [file join $folder $name.txt]
    set all [dict merge [match] [dict create vddpa [dict get $characterisation vddpa] \
        cout [dict get $characterisation cout]] $settings]
    set channel [open $parameters w]
    dict for {key value} $all {
        puts $channel "$key $value"
    }
    puts $channel "output $record"
    if {![dict exists $settings cdrain]} {
        foreach point [dict get $characterisation drain] {
            puts $channel "cdrain_point [lindex $point 0] [lindex $point 1]"
        }
        if {[dict exists $characterisation drain_on]} {
            foreach point [dict get $characterisation drain_on] {
                puts $channel "cdrain_on_point [lindex $point 0] [lindex $point 1]"
            }
        }
    }
    set index 0
    foreach slice [dict get $characterisation slices] {
        puts $channel "slice $index [lindex $slice 0] [lindex $slice 1]"
        incr index
    }
    set index 0
    foreach window $windows {
        puts $channel "window $index [lindex $window 0] [lindex $window 1]"
        incr index
    }
    foreach code $codes {
        puts $channel "code [lindex $code 0] [lindex $code 1]"
    }
    close $channel

    if {[catch {exec $binary +params=$parameters} output]} {
        error "model failed on $name: $output"
    }
    set figures [dict create record $record]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key [measure::number $value "model $key"]
        }
    }
    if {![dict exists $figures pdc_pa_mw]} {
        error "model printed no pdc_pa_mw: $output"
    }
    return $figures
}

# Fundamental output phasor over the last cycles of a record, and its power

proc model::last_phasor {record cycles} {
    variable carrier
    set data [measure::read_wrdata $record]
    set time [dict get $data time]
    set values [dict get $data v(rfout)]
    set end [lindex $time end]
    set start [expr {$end - $cycles / $carrier}]
    return [measure::phasor $time $values $start $end $carrier]
}

# A figure for signoff, "name = value"

proc model::say {name value} {
    puts [format "%s = %.6g" $name $value]
}
