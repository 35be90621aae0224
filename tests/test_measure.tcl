# Tests of the waveform measurements and the bench post-processing

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Every value within 1e-3
customMatch all_near all_near
proc all_near {expected actual} {
    foreach value $expected got $actual {
        if {![string is double -strict $got] || abs($got - $value) > 1e-3} {
            return 0
        }
    }
    return 1
}

# a cos(wt + phase) sampled on times, phase in degrees
proc tone {times amplitude phase {freq 2.4e9}} {
    global pi
    set values {}
    foreach t $times {
        lappend values [expr {$amplitude * cos(2 * $pi * $freq * $t + $phase * $pi / 180)}]
    }
    return $values
}

# Phasor of code i + jq through a complex gain
proc rotate {i q magnitude degrees} {
    global pi
    set angle [expr {$degrees * $pi / 180}]
    list [expr {$magnitude * ($i * cos($angle) - $q * sin($angle))}] \
        [expr {$magnitude * ($i * sin($angle) + $q * cos($angle))}]
}

# read_wrdata

set sine_case [file join $cases wrdata_sine.txt]

test read-1.1 {ngspice wrdata: header names and row count} -body {
    set record [measure::read_wrdata $sine_case]
    list [dict keys $record] [llength [dict get $record time]] \
        [lindex [dict get $record time] end] [lindex [dict get $record v(in)] 0]
} -result {{time v(rfout) v(in)} 133 1.25e-9 0.35}

test read-1.2 {missing file fails} -body {
    measure::read_wrdata [file join $scratch no_such.txt]
} -returnCodes error -match glob -result {no waveform file *}

set good " time              v(rfout)\n 0.0e+00  1.0e-01\n 1.0e-12  2.0e-01\n 2.0e-12  3.0e-01\n"

test read-1.3 {well-formed small record reads} -body {
    write_text [file join $scratch good.txt] $good
    measure::read_wrdata [file join $scratch good.txt]
} -result {time {0.0 1e-12 2e-12} v(rfout) {0.1 0.2 0.3}}

foreach {name text pattern} {
    garbled   " time v(rfout)\n 0.0e+00 1.0e-01\n 1.0e-12 2.0x-01\n 2.0e-12 3.0e-01\n" {*line 3 column v(rfout) is not a number*}
    empty_row " time v(rfout)\n 0.0e+00 1.0e-01\n\n 2.0e-12 3.0e-01\n"                  {*line 3: empty row*}
    short_row " time v(rfout)\n 0.0e+00 1.0e-01\n 1.0e-12 2.0e-01\n 2.0e-12\n"         {*line 4: 1 fields, the header has 2*}
    long_row  " time v(rfout)\n 0.0e+00 1.0e-01 5\n 1.0e-12 2.0e-01\n"                   {*line 2: 3 fields*}
    backwards " time v(rfout)\n 0.0e+00 1.0e-01\n 2.0e-12 2.0e-01\n 1.0e-12 3.0e-01\n" {*line 4: time * does not increase*}
    repeated  " time v(rfout)\n 0.0e+00 1.0e-01\n 1.0e-12 2.0e-01\n 1.0e-12 3.0e-01\n" {*line 4: time * does not increase*}
    nan       " time v(rfout)\n 0.0e+00 1.0e-01\n 1.0e-12 nan\n 2.0e-12 3.0e-01\n"     {*line 3 column v(rfout) is NaN*}
    no_time   " v(rfout) v(in)\n 0.0e+00 1.0e-01\n 1.0e-12 2.0e-01\n"                   {*must start with the column time*}
    one_row   " time v(rfout)\n 0.0e+00 1.0e-01\n"                                      {*fewer than two rows*}
    blank     ""                                                                         {*is empty}
} {
    test read-2.$name "read_wrdata fails on $name input" -body {
        set path [file join $scratch $name.txt]
        write_text $path $text
        measure::read_wrdata $path
    } -returnCodes error -match glob -result $pattern
}

# phasor

set times [grid 0 [expr {12 * $period}] 100 11]

test phasor-1.1 {amplitude 0.7 at 30 degrees on a jittered grid} -body {
    set phasor [measure::phasor $times [tone $times 0.7 30] [expr {2.37 * $period}] [expr {9.37 * $period}] $carrier]
    list [measure::amplitude $phasor] [measure::phase_deg $phasor]
} -match all_near -result {0.7 30}

test phasor-1.2 {a cosine reads 0 degrees and a sine -90 degrees} -body {
    set sine [lmap t $times {expr {sin(2 * $pi * $carrier * $t)}}]
    set cosine [tone $times 1.0 0]
    set window [list [expr {$period}] [expr {5 * $period}]]
    concat [measure::phasor $times $cosine {*}$window $carrier] \
        [measure::phasor $times $sine {*}$window $carrier]
} -match all_near -result {1.0 0.0 0.0 -1.0}

test phasor-1.3 {offset and second harmonic do not leak into the fundamental} -body {
    set values [lmap v [tone $times 0.7 -120] h [tone $times 0.3 45 4.8e9] {expr {0.4 + $v + $h}}]
    set phasor [measure::phasor $times $values [expr {3 * $period}] [expr {11 * $period}] $carrier]
    list [measure::amplitude $phasor] [measure::phase_deg $phasor]
} -match all_near -result {0.7 -120}

test phasor-1.4 {ngspice sine source at 30 degrees through a 50 ohm divider} -body {
    set record [measure::read_wrdata $sine_case]
    set phasor [measure::phasor [dict get $record time] [dict get $record v(rfout)] 0 [expr {3 * $period}] $carrier]
    list [format %.4f [measure::amplitude $phasor]] [format %.2f [measure::phase_deg $phasor]]
} -result {0.3500 -60.00}

test phasor-1.5 {window may start exactly on the first sample and end on the last} -body {
    measure::amplitude [measure::phasor $times [tone $times 0.5 10] 0 [expr {12 * $period}] $carrier]
} -match near -result {0.5 1e-3}

test phasor-2.1 {window that is not a whole number of periods fails} -body {
    measure::phasor $times [tone $times 0.7 30] 0 [expr {3.01 * $period}] $carrier
} -returnCodes error -match glob -result {*not a whole number*}

test phasor-2.2 {truncated waveform fails} -body {
    set cut [lrange $times 0 [expr {[llength $times] * 3 / 4}]]
    measure::phasor $cut [tone $cut 0.7 30] [expr {2 * $period}] [expr {11 * $period}] $carrier
} -returnCodes error -match glob -result {*the record covers*}

test phasor-2.3 {record that starts after the window fails} -body {
    set late [lrange $times 200 end]
    measure::phasor $late [tone $late 0.7 30] [expr {1 * $period}] [expr {5 * $period}] $carrier
} -returnCodes error -match glob -result {*the record covers*}

test phasor-2.4 {values shorter than times fail} -body {
    measure::phasor $times [lrange [tone $times 0.7 30] 1 end] 0 $period $carrier
} -returnCodes error -match glob -result {*values for*}

test phasor-2.5 {empty window fails} -body {
    measure::phasor $times [tone $times 0.7 30] $period $period $carrier
} -returnCodes error -match glob -result {*not a whole number*}

# settled

test settled-1.1 {steady tone is settled} -body {
    measure::settled $times [tone $times 0.7 30] $period $period 8 0.01
} -result 1

test settled-1.2 {record started from rest is not settled} -body {
    set values [lmap t $times v [tone $times 0.7 30] {expr {$v * (1 - exp(-$t / (4 * $period)))}}]
    measure::settled $times $values $period $period 8 0.01
} -result 0

test settled-2.1 {record too short for the cycles asked fails} -body {
    measure::settled $times [tone $times 0.7 30] $period $period 12 0.01
} -returnCodes error -match glob -result {*the record covers*}

# fit_gain and phasor_error_pct

set rotations {{11 4} {-4 11} {-11 -4} {4 -11}}
set both_codes {{11 4} {4 11} {-4 11} {-11 4} {-11 -4} {-4 -11} {4 -11} {11 -4}}

test fit-1.1 {gain 0.5 at 40 degrees is recovered} -body {
    set measured [lmap code $rotations {rotate {*}$code 0.5 40}]
    set gain [measure::fit_gain $rotations $measured]
    list [measure::amplitude $gain] [measure::phase_deg $gain]
} -match all_near -result {0.5 40}

test fit-2.1 {unequal lists fail} -body {
    measure::fit_gain $rotations [lrange $rotations 1 end]
} -returnCodes error -match glob -result {*4 ideal and 3 measured*}

test fit-2.2 {all-zero ideal fails} -body {
    measure::fit_gain {{0 0} {0 0}} {{1 0} {0 1}}
} -returnCodes error -match glob -result {*every ideal phasor is zero*}

test error-1.1 {exact rotations of (11, 4) read zero} -body {
    measure::phasor_error_pct $rotations [lmap code $rotations {rotate {*}$code 0.02 -35}]
} -match near -result {0 1e-9}

test error-1.2 {one code 5% high reads 3.7029% whichever place it has} -body {
    set results {}
    foreach place {0 3} {
        set measured [lmap code $rotations {rotate {*}$code 0.02 -35}]
        lset measured $place [lmap part [lindex $measured $place] {expr {1.05 * $part}}]
        lappend results [format %.4f [measure::phasor_error_pct $rotations $measured]]
    }
    set results
} -result {3.7029 3.7029}

test error-2.1 {exchanged I and Q paths read 100%} -body {
    set measured [lmap code $rotations {lassign $code i q; rotate $q $i 0.02 -35}]
    format %.2f [measure::phasor_error_pct $rotations $measured]
} -result 100.00

test error-2.2 {wrong sign in the I path reads 100%} -body {
    set measured [lmap code $rotations {lassign $code i q; rotate [expr {-$i}] $q 0.02 -35}]
    format %.2f [measure::phasor_error_pct $rotations $measured]
} -result 100.00

test error-2.3 {wrong sign in the Q path reads 100%} -body {
    set measured [lmap code $rotations {lassign $code i q; rotate $i [expr {-$q}] 0.02 -35}]
    format %.2f [measure::phasor_error_pct $rotations $measured]
} -result 100.00

test error-2.4 {saturated array: (11, 4) and (4, 11) alike at 45 degrees read 42.3%} -body {
    set measured [lmap code $both_codes {
        lassign $code i q
        rotate [expr {$i > 0 ? 1 : -1}] [expr {$q > 0 ? 1 : -1}] 0.1 -35
    }]
    format %.1f [measure::phasor_error_pct $both_codes $measured]
} -result 42.3

# The four rotations alone are an exact rotation of the saturated phasors
test error-2.5 {saturation is invisible to the four rotations of (11, 4) alone} -body {
    set measured [lmap code $rotations {
        lassign $code i q
        rotate [expr {$i > 0 ? 1 : -1}] [expr {$q > 0 ? 1 : -1}] 0.1 -35
    }]
    measure::phasor_error_pct $rotations $measured
} -match near -result {0 1e-9}

test error-3.1 {a single code fails} -body {
    measure::phasor_error_pct {{11 4}} {{0.2 0.1}}
} -returnCodes error -match glob -result {*two or more codes*}

test error-3.2 {a zero ideal code fails} -body {
    measure::phasor_error_pct {{11 4} {0 0}} {{0.2 0.1} {0.0 0.0}}
} -returnCodes error -match glob -result {*code 1 is zero*}

test error-3.4 {an all-zero output fails} -body {
    measure::phasor_error_pct $rotations {{0 0} {0 0} {0 0} {0 0}}
} -returnCodes error -match glob -result {*every measured phasor is zero*}

test error-3.3 {a NaN phasor fails} -body {
    measure::phasor_error_pct $rotations {{0.2 0.1} {nan 0.1} {0.2 0.1} {0.2 0.1}}
} -returnCodes error -match glob -result {*NaN*}

# deviation_pct

test deviation-1.1 {worst deviation is the low value, in both orders} -body {
    list [measure::deviation_pct {1.02 0.97 1.0 1.01}] [measure::deviation_pct {1.01 1.0 0.97 1.02}]
} -match all_near -result {3.0 3.0}

test deviation-1.2 {worst deviation is the high value, in both orders} -body {
    list [measure::deviation_pct {0.98 1.03 1.0 0.99}] [measure::deviation_pct {0.99 1.0 1.03 0.98}]
} -match all_near -result {3.0 3.0}

test deviation-1.3 {signed deviations keep their order and sign} -body {
    measure::deviations_pct {1.02 0.97 1.0 1.01}
} -match all_near -result {2.0 -3.0 0.0 1.0}

test deviation-1.4 {scale does not matter} -body {
    measure::deviation_pct {2e-3 2.1e-3 1.9e-3 2e-3}
} -match near -result {5.0 1e-9}

test deviation-2.1 {one value fails} -body {
    measure::deviation_pct {1.0}
} -returnCodes error -match glob -result {*two or more*}

test deviation-2.2 {zero mean fails} -body {
    measure::deviation_pct {1.0 -1.0}
} -returnCodes error -match glob -result {*mean is zero*}

test deviation-2.3 {NaN fails} -body {
    measure::deviation_pct {1.0 nan 1.0}
} -returnCodes error -match glob -result {*NaN*}


# post.tcl: function

# Each code for 8 periods, periods 3 to 7 measured, through a gain of 0.02 at
# -35 degrees, with the code at index scaled by 1.05
proc function_case {name codes high {frequency_line ""} {sense ports}} {
    global period pi
    set directory [folder $name]
    set times [grid 0 [expr {8 * [llength $codes] * $period}] 100 9]
    set values {}
    foreach t $times {
        set index [expr {min(int($t / $period) / 8, [llength $codes] - 1)}]
        lassign [lindex $codes $index] code_i code_q
        if {$sense eq "ports"} {
            lassign [measure::ideal_phasor $code_i $code_q] code_re code_im
        } else {
            # a transmitter of the other sense
            lassign [list $code_i $code_q] code_re code_im
        }
        lassign [rotate $code_re $code_im 0.02 -35] re im
        set scale [expr {$index == $high ? 1.05 : 1.0}]
        set angle [expr {2 * $pi * 2.4e9 * $t}]
        lappend values [expr {0.1 + $scale * ($re * cos($angle) - $im * sin($angle))}]
    }
    write_wrdata [file join $directory function.txt] {time v(rfout)} $times $values
    set text $frequency_line
    set index 0
    foreach code $codes label [lrange {a b c d e f g h} 0 [llength $codes]-1] {
        set t0 [expr {(8 * $index + 3) * $period}]
        set t1 [expr {(8 * $index + 7) * $period}]
        append text [format "%s %d %d %.6e %.6e\n" $label {*}$code $t0 $t1]
        incr index
    }
    write_text [file join $directory function.seg] $text
    return $directory
}

test post-function-1.1 {rotations of (11, 4) with one code 5% high} -body {
    lassign [run_post function [function_case function $rotations 2]] code figures message
    if {$code} {
        return $message
    }
    list [format %.2f [dict get $figures phasor_error_pct]] \
        [format %.4f [dict get $figures code_a_amp]] [format %.2f [dict get $figures code_a_deg]] \
        [format %.4f [dict get $figures code_c_amp]] [format %.2f [dict get $figures code_c_deg]]
} -result {3.70 0.2341 -54.98 0.2458 125.02}

test post-function-1.2 {a freq line with a SPICE suffix is read} -body {
    lassign [run_post function [function_case function_freq $rotations -1 "freq 2.4g\n"]] code figures message
    list $code [expr {[dict get $figures phasor_error_pct] < 0.01}]
} -result {0 1}

test post-function-1.3 {a wrong carrier frequency fails on the whole-period rule} -body {
    lassign [run_post function [function_case function_wrong $rotations -1 "freq 2.5e9\n"]] code figures message
    list $code [string match "*code a*whole number*" $message]
} -result {1 1}

test post-function-2.1 {garbled segment line fails} -body {
    set directory [function_case function_garbled $rotations -1]
    write_text [file join $directory function.seg] "a 11 4 1.25e-9\n"
    lassign [run_post function $directory] code figures message
    list $code [string match "*line 1: 4 fields*" $message]
} -result {1 1}

test post-function-2.2 {truncated waveform fails} -body {
    set directory [function_case function_cut $rotations -1]
    set path [file join $directory function.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    write_text $path [join [lrange $lines 0 end-150] \n]\n
    lassign [run_post function $directory] code figures message
    list $code [string match "*code d*covers*" $message]
} -result {1 1}

test post-function-2.3 {missing waveform fails} -body {
    set directory [function_case function_missing $rotations -1]
    file delete [file join $directory function.txt]
    lindex [run_post function $directory] 0
} -result 1

test post-function-2.4 {repeated label fails} -body {
    set directory [function_case function_repeat $rotations -1]
    write_text [file join $directory function.seg] \
        "a 11 4 1.25e-9 3.333333e-9\na -4 11 4.583333e-9 6.666667e-9\n"
    lindex [run_post function $directory] 0
} -result 1

# A fifth code set aside and paired with the first: seg line 5 is rewritten
# to (4, 11) whatever the waveform holds
proc function_pair_case {name codes} {
    set directory [function_case $name $codes -1]
    set path [file join $directory function.seg]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lassign [lindex $lines 4] label i q t0 t1
    lset lines 4 "$label 4 11 $t0 $t1 aside"
    lappend lines "pair a $label"
    write_text $path [join $lines \n]\n
    return $directory
}

test post-function-3.1 {(4, 11) aside and paired with (11, 4)} -body {
    lassign [run_post function [function_pair_case function_pair [concat $rotations {{4 11}}]]] code figures message
    if {$code} {
        return $message
    }
    list [expr {[dict get $figures phasor_error_pct] < 0.01}] \
        [format %.2f [dict get $figures pair_angle_deg]] [format %.4f [dict get $figures pair_ratio]]
} -result {1 50.03 1.0000}

test post-function-3.2 {a saturated array gives (4, 11) the phasor of (11, 4)} -body {
    lassign [run_post function [function_pair_case function_saturated [concat $rotations {{11 4}}]]] code figures message
    if {$code} {
        return $message
    }
    list [expr {abs([dict get $figures pair_angle_deg]) < 0.01}] [format %.4f [dict get $figures pair_ratio]]
} -result {1 1.0000}

test post-function-3.3 {an aside code stays out of the error figure} -body {
    lassign [run_post function [function_pair_case function_aside [concat $rotations {{-11 4}}]]] code figures message
    if {$code} {
        return $message
    }
    list [expr {[dict get $figures phasor_error_pct] < 0.01}] [expr {abs([dict get $figures pair_angle_deg]) > 100}]
} -result {1 1}

test post-function-3.4 {a pair naming an unknown code fails} -body {
    set directory [function_pair_case function_unknown [concat $rotations {{4 11}}]]
    set path [file join $directory function.seg]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    write_text $path [string map {"pair a e" "pair a z"} $text]
    lassign [run_post function $directory] code figures message
    list $code [string match "*unknown code \"z\"*" $message]
} -result {1 1}

test post-function-3.5 {a second pair line fails} -body {
    set directory [function_pair_case function_second [concat $rotations {{4 11}}]]
    set channel [open [file join $directory function.seg] a]
    puts $channel "pair a b"
    close $channel
    lassign [run_post function $directory] code figures message
    list $code [string match "*second pair*" $message]
} -result {1 1}

test post-function-4.1 {a transmitter of the other I/Q sense fails the rotations} -body {
    lassign [run_post function [function_case function_inverted $rotations -1 "" inverted]] code figures message
    if {$code} {
        return $message
    }
    expr {[dict get $figures phasor_error_pct] > 90}
} -result 1

# I/Q sense

test sense-1.1 {code (11, 4) is the phasor 11 - 4j} -body {
    measure::ideal_phasor 11 4
} -result {11.0 -4.0}

test sense-1.2 {a baseband tone lands at the wanted offset and not at its image} -body {
    # fbb = fc/16, so one baseband period holds 15 and 17 carrier periods
    set fbb [expr {$carrier / 16}]
    set span [expr {1.0 / $fbb}]
    set times [grid 0 $span 100 5]
    set values {}
    foreach t $times {
        set baseband [expr {2 * $pi * $fbb * $t}]
        lassign [measure::ideal_phasor [expr {cos($baseband)}] [expr {sin($baseband)}]] re im
        set angle [expr {2 * $pi * $carrier * $t}]
        lappend values [expr {$re * cos($angle) - $im * sin($angle)}]
    }
    set wanted [expr {$carrier + [measure::wanted_offset $fbb]}]
    set image [expr {$carrier - [measure::wanted_offset $fbb]}]
    list [format %.3f [measure::amplitude [measure::phasor $times $values 0 $span $wanted]]] \
        [format %.3f [measure::amplitude [measure::phasor $times $values 0 $span $image]]]
} -result {1.000 0.000}

test sense-2.1 {a garbled code fails} -body {
    measure::ideal_phasor 11 x
} -returnCodes error -match glob -result {*ideal_phasor: q*}

# post.tcl: top

# v(rfout) of a tone and its third harmonic over 12 periods, measured over periods 4 to 12
proc top_case {name amplitude third {window {4 12}}} {
    global period
    set directory [folder $name]
    set times [grid 0 [expr {12 * $period}] 80 3]
    set values [lmap t $times fundamental [tone $times $amplitude 40] harmonic [tone $times $third 10 7.2e9] {
        expr {$fundamental + $harmonic}
    }]
    write_wrdata [file join $directory top.txt] {time v(rfout)} $times $values
    lassign $window first last
    write_text [file join $directory top.seg] [format "%.6e %.6e\n" [expr {$first * $period}] [expr {$last * $period}]]
    return $directory
}

test post-top-1.1 {1 V into 50 ohm reads +10 dBm} -body {
    lassign [run_post top [top_case top_tone 1.0 0.0]] code figures message
    if {$code} {
        return $message
    }
    format %.3f [dict get $figures pout_dbm]
} -result 10.000

test post-top-1.2 {a third harmonic does not count} -body {
    lassign [run_post top [top_case top_harmonic 1.0 0.3]] code figures message
    if {$code} {
        return $message
    }
    format %.3f [dict get $figures pout_dbm]
} -result 10.000

test post-top-1.3 {twice the amplitude reads 6.02 dB more} -body {
    lassign [run_post top [top_case top_double 2.0 0.0]] code figures message
    if {$code} {
        return $message
    }
    format %.2f [dict get $figures pout_dbm]
} -result 16.02

test post-top-2.1 {a record that ends before the window fails} -body {
    lassign [run_post top [top_case top_cut 1.0 0.0 {4 13}]] code figures message
    list $code [string match "*covers*" $message]
} -result {1 1}

test post-top-2.2 {a window that is not whole periods fails} -body {
    lassign [run_post top [top_case top_partial 1.0 0.0 {4 11.5}]] code figures message
    list $code [string match "*whole number*" $message]
} -result {1 1}

test post-top-2.3 {a silent output fails} -body {
    lassign [run_post top [top_case top_silent 0.0 0.0]] code figures message
    list $code [string match "*zero*" $message]
} -result {1 1}

test post-top-2.4 {a missing segment file fails} -body {
    set directory [top_case top_noseg 1.0 0.0]
    file delete [file join $directory top.seg]
    lindex [run_post top $directory] 0
} -result 1

# post.tcl: usage

test post-usage-1.1 {unknown bench fails} -body {
    lindex [run_post nobench [folder usage]] 0
} -result 1

test post-usage-1.2 {unset SIGNOFF_DIR fails} -body {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set code [catch {exec [info nameofexecutable] $post slices 2>@1} output]
    array set env $saved
    list $code [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
