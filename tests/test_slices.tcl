# Tests of post::slices, the slice deviation from the mean phasor

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The bench's own segments: three cycles a slice, the first two settling
set cycles 3
set settle 2

# A record of both passes. Each slice is a tone of its own amplitude and
# phase (degrees) on an offset with a second harmonic. In its settling cycles
# the tone slides from the previous slice's with a bump, so only the measured
# cycle holds the answer.
proc slices_case {name i_slices q_slices} {
    global period pi cycles settle
    set directory [folder $name]
    set lead 3
    set start_i [expr {(0.95 + $lead) * $period}]
    set start_q [expr {$start_i + (8 * $cycles + $lead) * $period}]
    set stop [expr {$start_q + 8 * $cycles * $period + 20e-12}]
    set times [grid 0 $stop 400 3]
    set values {}
    foreach t $times {
        set position_q [expr {($t - $start_q) / $period}]
        if {$position_q >= -$lead} {
            set slices $q_slices
            set position $position_q
        } else {
            set slices $i_slices
            set position [expr {($t - $start_i) / $period}]
        }
        set k [expr {min(int(floor($position / $cycles)), 7)}]
        if {$k < 0 && $slices eq $q_slices} {
            # the lead of the Q pass slides over from the last I slice
            lassign [lindex $i_slices 7] previous_amplitude previous_phase
            lassign [lindex $q_slices 7] amplitude phase
            set into [expr {($position + $lead) / $lead}]
            set amplitude [expr {$previous_amplitude + ($amplitude - $previous_amplitude) * $into}]
            set phase [expr {$previous_phase + ($phase - $previous_phase) * $into}]
        } elseif {$k < 0} {
            lassign [lindex $slices 7] amplitude phase
        } else {
            lassign [lindex $slices $k] amplitude phase
            set into [expr {($position - $k * $cycles) / $settle}]
            if {$into < 1} {
                lassign [lindex $slices [expr {($k + 7) % 8}]] previous_amplitude previous_phase
                set amplitude [expr {$previous_amplitude + ($amplitude - $previous_amplitude) * $into \
                    + 0.5 * $amplitude * sin($pi * $into)}]
                set phase [expr {$previous_phase + ($phase - $previous_phase) * $into + 30 * sin($pi * $into)}]
            }
        }
        set angle [expr {2 * $pi * 2.4e9 * $t}]
        lappend values [expr {2e-4 + $amplitude * cos($angle + $phase * $pi / 180) + 1e-4 * cos(2 * $angle)}]
    }
    write_wrdata [file join $directory slices.txt] {time i(vprobe)} $times $values
    write_text [file join $directory slices.seg] \
        [format "i %.6e %.7e %d %d\nq %.6e %.7e %d %d\n" $start_i $period $cycles $settle $start_q $period $cycles $settle]
    return $directory
}

# Expected deviations from the mean phasor, worked with complex numbers here
proc expected {slices} {
    global pi
    set sum_re 0.0
    set sum_im 0.0
    foreach slice $slices {
        lassign $slice amplitude phase
        set sum_re [expr {$sum_re + $amplitude * cos($phase * $pi / 180)}]
        set sum_im [expr {$sum_im + $amplitude * sin($phase * $pi / 180)}]
    }
    set mean_re [expr {$sum_re / 8}]
    set mean_im [expr {$sum_im / 8}]
    lmap slice $slices {
        lassign $slice amplitude phase
        expr {hypot($amplitude * cos($phase * $pi / 180) - $mean_re, $amplitude * sin($phase * $pi / 180) - $mean_im)
              / hypot($mean_re, $mean_im) * 100}
    }
}

proc late {picoseconds} {
    expr {-360.0 * 2.4e9 * $picoseconds * 1e-12}
}

# Amplitudes in amperes, phases in degrees: unequal in both passes
set i_slices {{3.40e-4 85.6} {3.43e-4 85.1} {3.38e-4 86.2} {3.41e-4 85.4}
              {3.36e-4 85.9} {3.42e-4 85.5} {3.39e-4 85.0} {3.40e-4 86.0}}
set q_slices {{3.30e-4 -9.5} {3.32e-4 -9.9} {3.28e-4 -9.2} {3.31e-4 -9.6}
              {3.29e-4 -9.4} {3.33e-4 -10.1} {3.30e-4 -9.5} {3.27e-4 -9.0}}

test slices-1.1 {each slice's distance from the mean phasor, both passes} -body {
    lassign [run_post slices [slices_case unequal $i_slices $q_slices]] code figures message
    if {$code} {
        return $message
    }
    set wrong {}
    foreach pass {i q} slices [list $i_slices $q_slices] {
        set k 0
        foreach value [expected $slices] {
            set got [dict get $figures slice${k}_${pass}_pct]
            if {abs($got - $value) > 0.01} {
                lappend wrong slice${k}_$pass $got $value
            }
            incr k
        }
        set worst [tcl::mathfunc::max {*}[expected $slices]]
        if {abs([dict get $figures deviation_${pass}_pct] - $worst) > 0.01} {
            lappend wrong deviation_$pass [dict get $figures deviation_${pass}_pct] $worst
        }
    }
    set wrong
} -result {}

# Worst of both passes, whichever pass holds it
test slices-1.2 {deviation_pct is the worse pass, in both orders} -body {
    set results {}
    foreach {name first second} [list q_worse $i_slices $q_slices i_worse $q_slices $i_slices] {
        lassign [run_post slices [slices_case $name $first $second]] code figures message
        lappend results [format %.2f [dict get $figures deviation_pct]]
    }
    set results
} -result [list [format %.2f [tcl::mathfunc::max {*}[expected $q_slices]]] \
               [format %.2f [tcl::mathfunc::max {*}[expected $q_slices]]]]

# A slice 2.9 ps late and 2.5 % weak. Its magnitude is 2.50 % below the mean
# magnitude, which a magnitude-only figure passes, but its phasor lies 4.69 %
# from the mean phasor.
set late_slices [list {1.000 20.32} {1.010 19.82} {0.995 20.12} [list 0.975 [expr {20 + [late 2.9]}]] \
    {1.005 20.42} {1.000 19.92} {0.995 20.22} {1.020 20.02}]

test slices-2.1 {a late and weak slice fails the 3 % row} -body {
    set scaled [lmap slice $late_slices {lassign $slice amplitude phase; list [expr {3.4e-4 * $amplitude}] $phase}]
    lassign [run_post slices [slices_case late $scaled $q_slices]] code figures message
    list [format %.2f [dict get $figures slice3_i_pct]] [format %.2f [dict get $figures deviation_i_pct]] \
        [format %.2f [measure::deviation_pct [lmap slice $late_slices {lindex $slice 0}]]]
} -result {4.69 4.69 2.50}

test slices-2.2 {equal slices read zero} -body {
    set equal [lrepeat 8 {3.4e-4 85.0}]
    lassign [run_post slices [slices_case equal $equal $equal]] code figures message
    dict get $figures deviation_pct
} -match near -result {0 0.01}

# Broken inputs

test slices-3.1 {missing waveform fails} -body {
    set directory [slices_case no_txt $i_slices $q_slices]
    file delete [file join $directory slices.txt]
    lassign [run_post slices $directory] code figures message
    list $code [string match "*no waveform file*slices.txt*" $message]
} -result {1 1}

test slices-3.2 {missing segment file fails} -body {
    set directory [slices_case no_seg $i_slices $q_slices]
    file delete [file join $directory slices.seg]
    lassign [run_post slices $directory] code figures message
    list $code [string match "*no file*slices.seg*" $message]
} -result {1 1}

test slices-3.3 {a missing pass fails} -body {
    set directory [slices_case one_pass $i_slices $q_slices]
    set channel [open [file join $directory slices.seg] r]
    set first [lindex [split [read $channel] \n] 0]
    close $channel
    write_text [file join $directory slices.seg] $first\n
    lassign [run_post slices $directory] code figures message
    list $code [string match "*no line for pass q*" $message]
} -result {1 1}

test slices-3.4 {settle not below cycles fails} -body {
    set directory [slices_case settle $i_slices $q_slices]
    write_text [file join $directory slices.seg] "i 1.6e-9 4.1666667e-10 3 3\nq 1.3e-8 4.1666667e-10 3 3\n"
    lindex [run_post slices $directory] 0
} -result 1

test slices-3.5 {a record cut before the last Q slice fails} -body {
    set directory [slices_case cut $i_slices $q_slices]
    truncate [file join $directory slices.txt] 150
    lassign [run_post slices $directory] code figures message
    list $code [string match "*pass q slice 7*covers*" $message]
} -result {1 1}

test slices-3.6 {two waveform columns fail} -body {
    set directory [folder two_columns]
    write_wrdata [file join $directory slices.txt] {time a b} {0 1e-9} {0 1} {0 1}
    write_text [file join $directory slices.seg] "i 0 1e-10 2 1\nq 0 1e-10 2 1\n"
    lassign [run_post slices $directory] code figures message
    list $code [string match "*one waveform*" $message]
} -result {1 1}

test slices-3.7 {a garbled segment line fails} -body {
    set directory [slices_case garbled $i_slices $q_slices]
    write_text [file join $directory slices.seg] "i 1.6e-9 4.1666667e-10 3\nq 1.3e-8 4.1666667e-10 3 2\n"
    lassign [run_post slices $directory] code figures message
    list $code [string match "*line 1: 4 fields, expected 5*" $message]
} -result {1 1}

if {![info exists env(KEEP_SCRATCH)]} { file delete -force $scratch }
cleanupTests
