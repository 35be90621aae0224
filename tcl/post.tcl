# Figures from the records a bench deck leaves in $SIGNOFF_DIR: tclsh tcl/post.tcl BENCH

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    variable folder
    variable carrier 2.4e9
}

# Segment files: one record a line, blank lines and # or * comments skipped.
# Returns a list of {line_number fields}.

proc post::records {name} {
    variable folder
    set path [file join $folder $name]
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} {
            continue
        }
        lappend result [list $number [regexp -all -inline {\S+} $line]]
    }
    if {[llength $result] == 0} {
        error "$path holds no records"
    }
    return $result
}

# Plain numbers, or with a SPICE scale suffix (5n, 2.4g, 1meg)

proc post::value {text what} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {[regexp -nocase {^(.*\d\.?)(meg|[fpnumkgt])$} $text -> mantissa suffix]} {
        set scale [dict get $scales [string tolower $suffix]]
        return [expr {[measure::number $mantissa $what] * $scale}]
    }
    return [measure::number $text $what]
}

proc post::fields {name number fields count} {
    if {[llength $fields] != $count} {
        error "$name line $number: [llength $fields] fields, expected $count"
    }
}

proc post::whole {text what} {
    if {![string is integer -strict $text] || $text < 0} {
        error "$what is not a whole number: \"$text\""
    }
    return $text
}

# The one waveform of a record besides time

proc post::waveform {name} {
    variable folder
    set record [measure::read_wrdata [file join $folder $name]]
    set names [lrange [dict keys $record] 1 end]
    if {[llength $names] != 1} {
        error "$name must hold time and one waveform, found: $names"
    }
    return [list [dict get $record time] [dict get $record [lindex $names 0]]]
}

proc post::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# slices
#
# slices.txt: wrdata of time and one waveform (the unit's drain current).
# slices.seg: one line "pass t_start period cycles settle" for each pass, i
# and q. In a pass, slice k is switched alone on that tap from
# t_start + k*cycles*period for cycles periods. Its first settle periods are
# skipped and the rest is measured. All segments share one time reference, so
# each slice is judged by the distance of its complex fundamental from the
# mean phasor of its pass.
#
#   wrdata slices.txt i(vprobe)
#   echo "i 1.65e-9 4.1666667e-10 4 1" > slices.seg
#   echo "q 1.6e-8 4.1666667e-10 4 1" >> slices.seg

proc post::slices {} {
    set passes [dict create]
    foreach record [records slices.seg] {
        lassign $record number line
        fields slices.seg $number $line 5
        lassign $line pass start period cycles settle
        if {$pass ni {i q} || [dict exists $passes $pass]} {
            error "slices.seg line $number: bad or repeated pass \"$pass\""
        }
        set start [value $start "slices.seg line $number t_start"]
        set period [value $period "slices.seg line $number period"]
        whole $cycles "slices.seg line $number cycles"
        whole $settle "slices.seg line $number settle"
        if {$period <= 0 || $settle >= $cycles} {
            error "slices.seg line $number: needs a positive period and settle below cycles"
        }
        dict set passes $pass [list $start $period $cycles $settle]
    }
    foreach pass {i q} {
        if {![dict exists $passes $pass]} {
            error "slices.seg has no line for pass $pass"
        }
    }

    lassign [waveform slices.txt] time values
    set worst 0.0
    foreach pass {i q} {
        lassign [dict get $passes $pass] start period cycles settle
        set phasors {}
        for {set k 0} {$k < 8} {incr k} {
            set t0 [expr {$start + ($k * $cycles + $settle) * $period}]
            set t1 [expr {$start + ($k + 1) * $cycles * $period}]
            if {[catch {measure::phasor $time $values $t0 $t1 [expr {1.0 / $period}]} phasor]} {
                error "pass $pass slice $k: $phasor"
            }
            lappend phasors $phasor
        }
        set deviations [measure::phasor_deviations_pct $phasors]
        set pass_worst [tcl::mathfunc::max {*}$deviations]
        set worst [expr {max($worst, $pass_worst)}]
        say deviation_${pass}_pct $pass_worst
        set k 0
        foreach deviation $deviations {
            say slice${k}_${pass}_pct $deviation
            incr k
        }
    }
    say deviation_pct $worst
}

# pa_full
#
# pa_full.txt: wrdata of time and v(rfout).
# pa_full.seg: a line "load R" with the load in ohm, and one line per sign,
# "pos t0 t1 pvddpa_mw pvdd_mw" and "neg ...", with a window of whole carrier
# periods and the mean power of each supply over it. The output power is that
# of the fundamental at the load, so harmonics do not count. The lower power
# and efficiency and the higher DC power of the two signs are the figures.
#
#   wrdata pa_full.txt v(rfout)
#   echo "load 50" > pa_full.seg
#   echo "pos 1.05e-8 1.38e-8 32.1 60.2" >> pa_full.seg
#   echo "neg 2.38e-8 2.72e-8 32.4 60.5" >> pa_full.seg

proc post::pa_full {} {
    variable carrier
    set load ""
    set signs [dict create]
    foreach record [records pa_full.seg] {
        lassign $record number line
        set key [lindex $line 0]
        if {$key eq "load"} {
            fields pa_full.seg $number $line 2
            if {$load ne ""} {
                error "pa_full.seg line $number: a second load line"
            }
            set load [value [lindex $line 1] "pa_full.seg line $number load"]
            if {$load <= 0} {
                error "pa_full.seg line $number: load $load is not positive"
            }
            continue
        }
        fields pa_full.seg $number $line 5
        if {$key ni {pos neg} || [dict exists $signs $key]} {
            error "pa_full.seg line $number: bad or repeated sign \"$key\""
        }
        set window {}
        foreach text [lrange $line 1 2] what {t0 t1} {
            lappend window [value $text "pa_full.seg line $number $what"]
        }
        set pvddpa [value [lindex $line 3] "pa_full.seg line $number pvddpa_mw"]
        set pvdd [value [lindex $line 4] "pa_full.seg line $number pvdd_mw"]
        if {$pvddpa <= 0 || $pvdd < 0} {
            error "pa_full.seg line $number: supply power must be positive"
        }
        dict set signs $key [list $window $pvddpa $pvdd]
    }
    if {$load eq ""} {
        error "pa_full.seg has no load line"
    }
    foreach sign {pos neg} {
        if {![dict exists $signs $sign]} {
            error "pa_full.seg has no line for sign $sign"
        }
    }

    lassign [waveform pa_full.txt] time values
    set pouts {}
    set efficiencies {}
    set pdcs {}
    foreach sign {pos neg} {
        lassign [dict get $signs $sign] window pvddpa pvdd
        if {[catch {measure::phasor $time $values {*}$window $carrier} phasor]} {
            error "sign $sign: $phasor"
        }
        set amplitude [measure::amplitude $phasor]
        if {$amplitude == 0} {
            error "sign $sign: no output at the carrier"
        }
        set pout_mw [expr {1e3 * $amplitude ** 2 / (2.0 * $load)}]
        set pout_dbm [expr {10.0 * log10($pout_mw)}]
        set efficiency [expr {100.0 * $pout_mw / $pvddpa}]
        set pdc [expr {$pvddpa + $pvdd}]
        say pout_${sign}_dbm $pout_dbm
        say efficiency_${sign}_pct $efficiency
        say pdc_${sign}_mw $pdc
        lappend pouts $pout_dbm
        lappend efficiencies $efficiency
        lappend pdcs $pdc
    }
    say pout_dbm [tcl::mathfunc::min {*}$pouts]
    say efficiency_pct [tcl::mathfunc::min {*}$efficiencies]
    say pdc_mw [tcl::mathfunc::max {*}$pdcs]
}

# function
#
# function.txt: wrdata of time and v(rfout).
# function.seg: one line "label i q t0 t1 [aside]" per code, with the ideal I
# and Q and a window of whole carrier periods, and an optional "freq F" line
# (2.4e9 if absent). Labels are letters, digits and underscores. Codes marked
# aside are measured but left out of phasor_error_pct. A line "pair A B"
# prints the angle from code A's phasor to code B's (pair_angle_deg, in the
# sense of the codes, so 50 degrees from (11, 4) to (4, 11)) and the ratio of
# their amplitudes (pair_ratio).
#
#   wrdata function.txt v(rfout)
#   echo "a 11 4 12.5n 15n" > function.seg
#   echo "b -4 11 22.5n 25n" >> function.seg
#   echo "c 4 11 32.5n 35n aside" >> function.seg
#   echo "pair a c" >> function.seg

proc post::function {} {
    variable carrier
    set freq $carrier
    set labels {}
    set ideal {}
    set windows {}
    set aside {}
    set pair {}
    foreach record [records function.seg] {
        lassign $record number line
        switch -- [lindex $line 0] {
            freq {
                fields function.seg $number $line 2
                set freq [value [lindex $line 1] "function.seg line $number freq"]
                continue
            }
            pair {
                fields function.seg $number $line 3
                if {$pair ne ""} {
                    error "function.seg line $number: a second pair line"
                }
                set pair [lrange $line 1 2]
                continue
            }
        }
        if {[llength $line] == 6 && [lindex $line 5] eq "aside"} {
            set line [lrange $line 0 4]
            lappend aside [lindex $line 0]
        }
        fields function.seg $number $line 5
        lassign $line label i q t0 t1
        if {![regexp {^\w+$} $label] || $label in $labels || $label in {freq pair}} {
            error "function.seg line $number: bad or repeated label \"$label\""
        }
        lappend labels $label
        lappend ideal [measure::ideal_phasor [value $i "function.seg line $number i"] \
            [value $q "function.seg line $number q"]]
        lappend windows [list [value $t0 "function.seg line $number t0"] \
            [value $t1 "function.seg line $number t1"]]
    }

    lassign [waveform function.txt] time values
    set measured [dict create]
    foreach label $labels window $windows {
        if {[catch {measure::phasor $time $values {*}$window $freq} phasor]} {
            error "code $label: $phasor"
        }
        dict set measured $label $phasor
    }

    set fitted_ideal {}
    set fitted_measured {}
    foreach label $labels code $ideal {
        if {$label ni $aside} {
            lappend fitted_ideal $code
            lappend fitted_measured [dict get $measured $label]
        }
    }
    if {[llength $fitted_ideal] < 2} {
        error "function.seg needs two or more codes that are not aside"
    }
    say phasor_error_pct [measure::phasor_error_pct $fitted_ideal $fitted_measured]

    if {$pair ne ""} {
        foreach label $pair {
            if {![dict exists $measured $label]} {
                error "function.seg: pair names an unknown code \"$label\""
            }
        }
        lassign $pair first second
        set first [dict get $measured $first]
        set second [dict get $measured $second]
        # back to the sense of the codes
        set angle [expr {$measure::sideband * ([measure::phase_deg $second] - [measure::phase_deg $first])}]
        set angle [expr {$angle - 360.0 * round($angle / 360.0)}]
        say pair_angle_deg $angle
        say pair_ratio [expr {[measure::amplitude $second] / [measure::amplitude $first]}]
    }
    foreach label $labels {
        set phasor [dict get $measured $label]
        say code_${label}_amp [measure::amplitude $phasor]
        say code_${label}_deg [measure::phase_deg $phasor]
    }
}

# ali_step
#
# ali_step.seg: one line per stepping path and step, "path stride period
# t0 ... t7", with path i or q, stride 2 at fs = 150 MHz and 1 at 300 MHz,
# and the turn-on time of sub-switches 0..7 (nan for one that never turned on
# or stopped pulsing). A path may have several lines, and the figure is the
# worst line. SIGNOFF_FS_MHZ must be set, because the stride is checked
# against it.
#
#   echo "i 2 4.1666667e-10 $s0 $s1 $s2 $s3 $s4 $s5 $s6 $s7" > ali_step.seg

proc post::ali_step {} {
    global env
    if {![info exists env(SIGNOFF_FS_MHZ)] || $env(SIGNOFF_FS_MHZ) eq ""} {
        error "SIGNOFF_FS_MHZ is not set, so the stride cannot be checked"
    }
    set fs [measure::number $env(SIGNOFF_FS_MHZ) "SIGNOFF_FS_MHZ"]
    if {$fs <= 0} {
        error "SIGNOFF_FS_MHZ is not positive: $fs"
    }
    set expected [expr {round(300.0 / $fs)}]

    set steps [dict create]
    foreach record [records ali_step.seg] {
        lassign $record number line
        fields ali_step.seg $number $line 11
        set times [lassign $line path stride period]
        if {$path ni {i q}} {
            error "ali_step.seg line $number: bad path \"$path\""
        }

        # A stride that disagrees with the row's fs would hide a dead divider
        if {$stride != $expected} {
            error "ali_step.seg line $number: stride $stride at fs = [format %g $fs] MHz, expected $expected"
        }

        set onsets {}
        foreach text $times {
            if {[regexp -nocase {^[-+]?nan$} $text]} {
                lappend onsets nan
            } else {
                lappend onsets [value $text "ali_step.seg line $number time"]
            }
        }
        set period [value $period "ali_step.seg line $number period"]
        if {[catch {measure::steps_in_cycle $onsets $period $stride} count]} {
            error "ali_step.seg line $number: $count"
        }
        if {![dict exists $steps $path] || $count < [dict get $steps $path]} {
            dict set steps $path $count
        }
    }
    foreach path {i q} {
        if {![dict exists $steps $path]} {
            error "ali_step.seg has no line for path $path"
        }
    }

    puts "steps_i = [dict get $steps i]"
    puts "steps_q = [dict get $steps q]"
    puts "steps_in_cycle = [expr {min([dict get $steps i], [dict get $steps q])}]"
}

# top
#
# top.txt: wrdata of time and v(rfout) across the 50 ohm load.
# top.seg: one line "t0 t1", a window of whole carrier periods.
#
#   wrdata top.txt v(rfout)
#   echo "6.8e-9 1.013e-8" > top.seg

proc post::top {} {
    variable carrier
    set records [records top.seg]
    if {[llength $records] != 1} {
        error "top.seg must hold one line"
    }
    lassign [lindex $records 0] number line
    fields top.seg $number $line 2
    lassign $line t0 t1
    set t0 [value $t0 "top.seg t0"]
    set t1 [value $t1 "top.seg t1"]
    lassign [waveform top.txt] time values
    set phasor [measure::phasor $time $values $t0 $t1 $carrier]
    say pout_dbm [measure::load_dbm $phasor 50.0]
}

# Main

proc post::main {arguments} {
    global env
    variable folder
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni {slices pa_full function ali_step top}} {
        error "usage: tclsh tcl/post.tcl slices|pa_full|function|ali_step|top"
    }
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
    [lindex $arguments 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {post::main $argv} message]} {
        puts stderr "post: $message"
        exit 1
    }
}
