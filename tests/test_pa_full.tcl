# Tests of post::pa_full, the output power at the fundamental and the efficiency

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Eight cycles of each sign around a zero gap. Each sign is a tone of its own
# amplitude (volts at rfout) with optional second and third harmonics.
proc pa_full_case {name positive negative {harmonics {0 0}} {load 50} {supplies {40.0 45.0 32.0 47.0}}} {
    global period pi
    set directory [folder $name]
    set t0_pos [expr {4 * $period}]
    set t1_pos [expr {12 * $period}]
    set t0_neg [expr {16 * $period}]
    set t1_neg [expr {24 * $period}]
    set times [grid 0 [expr {$t1_neg + 20e-12}] 400 7]
    lassign $harmonics second third
    set values {}
    foreach t $times {
        set angle [expr {2 * $pi * 2.4e9 * $t}]
        if {$t < 13 * $period} {
            set amplitude $positive
            set phase 0.3
        } elseif {$t < 15 * $period} {
            set amplitude 0.0
            set phase 0
        } else {
            set amplitude $negative
            set phase 2.1
        }
        lappend values [expr {$amplitude * (cos($angle + $phase) + $second * cos(2 * $angle) + $third * cos(3 * $angle + 1))}]
    }
    write_wrdata [file join $directory pa_full.txt] {time v(rfout)} $times $values
    lassign $supplies pvddpa_pos pvdd_pos pvddpa_neg pvdd_neg
    write_text [file join $directory pa_full.seg] [format "load %g\npos %.6e %.6e %g %g\nneg %.6e %.6e %g %g\n" \
        $load $t0_pos $t1_pos $pvddpa_pos $pvdd_pos $t0_neg $t1_neg $pvddpa_neg $pvdd_neg]
    return $directory
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        return none
    }
    format %.3f [dict get $figures $name]
}

# 0.7 V into 50 ohm is 4.9 mW, +6.902 dBm, and 0.6 V is 3.6 mW, +5.563 dBm.
test pa_full-1.1 {known tones: the weaker sign sets power, its own supply sets efficiency} -body {
    lassign [run_post pa_full [pa_full_case tones 0.7 0.6]] code figures message
    if {$code} {
        return $message
    }
    lmap name {pout_pos_dbm pout_neg_dbm pout_dbm efficiency_pct pdc_mw} {figure $figures $name}
} -result {6.902 5.563 5.563 11.250 85.000}

test pa_full-1.2 {the other order picks the other sign} -body {
    lassign [run_post pa_full [pa_full_case swapped 0.6 0.7 {0 0} 50 {32.0 47.0 40.0 45.0}]] code figures message
    lmap name {pout_dbm efficiency_pos_pct efficiency_neg_pct efficiency_pct pdc_pos_mw pdc_mw} {figure $figures $name}
} -result {5.563 11.250 12.250 11.250 79.000 85.000}

# Harmonics of 30 % and 20 % would add 1.5 dB if the total power were taken.
test pa_full-1.3 {harmonic power does not count} -body {
    lassign [run_post pa_full [pa_full_case harmonics 0.7 0.6 {0.3 0.2}]] code figures message
    lmap name {pout_pos_dbm pout_neg_dbm} {figure $figures $name}
} -result {6.902 5.563}

test pa_full-1.4 {the load line scales the power} -body {
    lassign [run_post pa_full [pa_full_case load_25 0.7 0.6 {0 0} 25]] code figures message
    figure $figures pout_pos_dbm
} -result 9.912

# Broken inputs

test pa_full-2.1 {a record cut before the end of the negative window fails} -body {
    set directory [pa_full_case cut 0.7 0.6]
    truncate [file join $directory pa_full.txt] 600
    lassign [run_post pa_full $directory] code figures message
    list $code [string match "*sign neg*covers*" $message]
} -result {1 1}

test pa_full-2.2 {missing waveform fails} -body {
    set directory [pa_full_case no_txt 0.7 0.6]
    file delete [file join $directory pa_full.txt]
    lassign [run_post pa_full $directory] code figures message
    list $code [string match "*no waveform file*pa_full.txt*" $message]
} -result {1 1}

test pa_full-2.3 {a missing sign fails} -body {
    set directory [pa_full_case one_sign 0.7 0.6]
    write_text [file join $directory pa_full.seg] "load 50\npos 1.666667e-09 5e-09 40.0 45.0\n"
    lassign [run_post pa_full $directory] code figures message
    list $code [string match "*no line for sign neg*" $message]
} -result {1 1}

test pa_full-2.4 {a missing load line fails} -body {
    set directory [pa_full_case no_load 0.7 0.6]
    write_text [file join $directory pa_full.seg] "pos 1.666667e-09 5e-09 40.0 45.0\nneg 6.666667e-09 1e-08 32.0 47.0\n"
    lassign [run_post pa_full $directory] code figures message
    list $code [string match "*no load line*" $message]
} -result {1 1}

test pa_full-2.5 {a window that is not whole periods fails} -body {
    set directory [pa_full_case part 0.7 0.6]
    write_text [file join $directory pa_full.seg] "load 50\npos 1.666667e-09 5.1e-09 40.0 45.0\nneg 6.666667e-09 1e-08 32.0 47.0\n"
    lassign [run_post pa_full $directory] code figures message
    list $code [string match "*sign pos*whole number*" $message]
} -result {1 1}

test pa_full-2.6 {a supply power of zero fails} -body {
    set directory [pa_full_case no_supply 0.7 0.6]
    write_text [file join $directory pa_full.seg] "load 50\npos 1.666667e-09 5e-09 0 45.0\nneg 6.666667e-09 1e-08 32.0 47.0\n"
    lindex [run_post pa_full $directory] 0
} -result 1

test pa_full-2.7 {a dead output fails} -body {
    lassign [run_post pa_full [pa_full_case dead 0.7 0.0]] code figures message
    list $code [string match "*sign neg: no output*" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
