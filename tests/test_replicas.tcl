# Tests of the replica measurement

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tcl replicas.tcl]

set fbb 1.171875e6
set fs 150e6
set per_period 32768
set step [expr {$period / 16}]

# v(rfout) of the tone i + jq = amplitude exp(j 2 pi fbb t) through the ALI
# staircase, 16 points a carrier cycle, from rest. Each sample moves from the
# previous code to its own in steps equal steps (1 is a plain hold), and
# q_sign -1 is a swapped Q sign bit. Returns {times values}.
proc staircase {periods rate steps {q_sign 1} {amplitude 0.6}} {
    global pi carrier fbb step
    set ratio [expr {round($rate / $fbb)}]
    set per_sample [expr {round(16 * $carrier / $rate)}]
    set per_step [expr {$per_sample / $steps}]
    set cosines [lmap p {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {cos(2 * $pi * $p / 16)}}]
    set sines [lmap p {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {sin(2 * $pi * $p / 16)}}]

    set values {}
    set point 0
    set last_i 0.0
    set last_q 0.0
    for {set n 0} {$n < $periods * $ratio} {incr n} {
        set code_i [expr {$amplitude * cos(2 * $pi * $n / $ratio)}]
        set code_q [expr {$q_sign * $amplitude * sin(2 * $pi * $n / $ratio)}]
        for {set k 1} {$k <= $steps} {incr k} {
            set envelope_i [expr {$last_i + ($code_i - $last_i) * $k / $steps}]
            set envelope_q [expr {$last_q + ($code_q - $last_q) * $k / $steps}]
            lassign [measure::ideal_phasor $envelope_i $envelope_q] re im
            for {set p 0} {$p < $per_step} {incr p} {
                set phase [expr {$point % 16}]
                lappend values [expr {$re * [lindex $cosines $phase] - $im * [lindex $sines $phase]}]
                incr point
            }
        }
        set last_i $code_i
        set last_q $code_q
    }
    set times {}
    for {set p 0} {$p < $point} {incr p} {
        lappend times [expr {$p * $step}]
    }
    return [list $times $values]
}

# Periods first..first+1 of a record
proc periods {record first} {
    global per_period
    lassign $record times values
    set start [expr {$first * $per_period}]
    set stop [expr {$start + 2 * $per_period - 1}]
    list [lrange $times $start $stop] [lrange $values $start $stop]
}

# Tones {dbc bins phase} added to values, bins counted from fc
proc add_tones {times values tones} {
    global pi carrier fbb
    foreach {dbc bins phase} $tones {
        set size [expr {0.6 * 10 ** ($dbc / 20.0)}]
        set freq [expr {$carrier + $bins * $fbb}]
        set values [lmap t $times v $values {expr {$v + $size * cos(2 * $pi * $freq * $t + $phase)}}]
    }
    return $values
}

proc write_record {path times values} {
    set channel [open $path w]
    puts $channel " time              v(rfout)"
    foreach t $times v $values {
        puts $channel [format " % .15e % .15e" $t $v]
    }
    close $channel
}

proc place {result} {
    global fbb
    list [dict get $result k] [dict get $result sign] [expr {round([dict get $result offset] / $fbb)}]
}

set wanted_bins [expr {round([measure::wanted_offset $fbb] / $fbb)}]

# Records, built once: three periods from rest, the last two kept

set ramp [staircase 3 $fs 8]
set settled [periods $ramp 1]
set started [periods $ramp 0]
set ramp_amplitudes [replicas::spectrum {*}$settled $fbb]

# spectrum

test spectrum-1.1 {tone and offset read their amplitudes on their bins} -body {
    lassign $settled times
    set values [lmap t $times {expr {0.1 + 0.25 * cos(2 * $pi * 2047 * $fbb * $t + 1.0)}}]
    set amplitudes [replicas::spectrum $times $values $fbb]
    list [llength $amplitudes] [format %.6f [lindex $amplitudes 0]] [format %.6f [lindex $amplitudes 2047]] \
        [format %.6f [lindex $amplitudes 2048]]
} -result {16385 0.100000 0.250000 0.000000}

test spectrum-1.2 {a record with both ends reads as the one without the last} -body {
    lassign $settled times values
    lappend times [expr {[lindex $times end] + $step}]
    lappend values [lindex $values 0]
    set amplitudes [replicas::spectrum $times $values $fbb]
    set bin [expr {2048 + 128 + $wanted_bins}]
    expr {abs([lindex $amplitudes $bin] - [lindex $ramp_amplitudes $bin]) < 1e-15}
} -result 1

test spectrum-2.1 {a record started from rest is not settled} -body {
    replicas::spectrum {*}$started $fbb
} -returnCodes error -match glob -result {*record not settled, the two periods differ by *}

test spectrum-2.2 {a truncated record fails} -body {
    lassign $settled times values
    replicas::spectrum [lrange $times 0 end-1000] [lrange $values 0 end-1000] $fbb
} -returnCodes error -match glob -result {*spans 1.969482 periods of 1/fbb, not two}

test spectrum-2.3 {a non-uniform grid fails} -body {
    lassign $settled times values
    lset times 20000 [expr {[lindex $times 20000] + 0.01 * $step}]
    replicas::spectrum $times $values $fbb
} -returnCodes error -match glob -result {*grid is not uniform, sample 20000 lies 0.01 of a step off}

test spectrum-2.4 {a period that is not a power of two fails} -body {
    set times {}
    set values {}
    for {set p 0} {$p < 2 * 24576} {incr p} {
        set t [expr {$p * $period / 12}]
        lappend times $t
        lappend values [expr {cos(2 * $pi * $carrier * $t)}]
    }
    replicas::spectrum $times $values $fbb
} -returnCodes error -match glob -result {*24576 samples a period is not a power of two}

test spectrum-2.5 {a record of another baseband frequency fails} -body {
    replicas::spectrum {*}$settled [expr {1.5 * $fbb}]
} -returnCodes error -match glob -result {*periods of 1/fbb, not two}

test spectrum-2.6 {a zero record fails} -body {
    lassign $settled times
    replicas::spectrum $times [lrepeat [llength $times] 0.0] $fbb
} -returnCodes error -match glob -result {*record is zero}

# worst_spur

test worst-1.1 {ideal eight-step ramp at 150 MHz: replica 1 near -84.2 dBc} -body {
    dict get [replicas::worst_spur $carrier $fbb $fs $ramp_amplitudes] dbc
} -match near -result {-84.2 1.0}

test worst-1.2 {the ideal ramp's worst spur is the image of the wanted tone at k = 1} -body {
    place [replicas::worst_spur $carrier $fbb $fs $ramp_amplitudes]
} -result [list 1 1 $wanted_bins]

set hold_amplitudes [replicas::spectrum {*}[periods [staircase 3 $fs 1] 1] $fbb]

test worst-1.3 {plain hold at 150 MHz: replica 1 near -42.1 dBc} -body {
    dict get [replicas::worst_spur $carrier $fbb $fs $hold_amplitudes] dbc
} -match near -result {-42.1 1.0}

test worst-1.4 {the plain hold's worst spur is the image of the wanted tone at k = 1} -body {
    place [replicas::worst_spur $carrier $fbb $fs $hold_amplitudes]
} -result [list 1 1 $wanted_bins]

test worst-1.5 {ideal ramp at 300 MHz: replica 1 near -96.3 dBc} -body {
    set amplitudes [replicas::spectrum {*}[periods [staircase 3 300e6 8] 1] $fbb]
    dict get [replicas::worst_spur $carrier $fbb 300e6 $amplitudes] dbc
} -match near -result {-96.3 1.0}

set half_amplitudes [replicas::spectrum {*}[periods [staircase 3 [expr {$fs / 2}] 8] 1] $fbb]

test worst-1.6 {ideal ramp at 75 MHz measured at 75 MHz: replica 1 near -72.2 dBc} -body {
    dict get [replicas::worst_spur $carrier $fbb [expr {$fs / 2}] $half_amplitudes] dbc
} -match near -result {-72.2 1.0}

foreach {name first second} {
    first_larger  -60 -66
    second_larger -66 -60
} {
    test worst-2.$name "added spurs, $name: the worst and its place follow" -body {
        lassign $settled times values
        set tones [list $first [expr {128 + 1}] 0.3 $second [expr {-3 * 128 - 2}] 1.1]
        set amplitudes [replicas::spectrum $times [add_tones $times $values $tones] $fbb]
        set result [replicas::worst_spur $carrier $fbb $fs $amplitudes]
        list [format %.1f [dict get $result dbc]] [place $result] [format %.6g [dict get $result frequency]]
    } -result [expr {$first > $second ? {-60.0 {1 1 1} 2.55117e+09} : {-60.0 {3 -1 -2} 1.94766e+09}}]
}

test worst-3.1 {a swapped Q sign bit fails the I/Q sense} -body {
    set amplitudes [replicas::spectrum {*}[periods [staircase 3 $fs 8 -1] 1] $fbb]
    replicas::worst_spur $carrier $fbb $fs $amplitudes
} -returnCodes error -match glob -result {*wrong I/Q sense*}

test worst-3.2 {a record made at 75 MHz measured as 150 MHz reads its staircase image at k = 4} -body {
    set result [replicas::worst_spur $carrier $fbb $fs $half_amplitudes]
    list [format %.0f [dict get $result dbc]] [dict get $result k]
} -result {-54 4}

test worst-3.3 {a record made at 150 MHz measured as 300 MHz reads far above its -96 dBc} -body {
    set result [replicas::worst_spur $carrier $fbb 300e6 $ramp_amplitudes]
    expr {[dict get $result dbc] > -70}
} -result 1

test worst-3.4 {fc that is not a whole multiple of fbb fails} -body {
    replicas::worst_spur [expr {$carrier + 0.5 * $fbb}] $fbb $fs $ramp_amplitudes
} -returnCodes error -match glob -result {*fc/fbb = 2048.500000 is not a whole number}

test worst-3.5 {fs that is not a whole multiple of fbb fails} -body {
    replicas::worst_spur $carrier $fbb 150.1e6 $ramp_amplitudes
} -returnCodes error -match glob -result {*fs/fbb = * is not a whole number}

test worst-3.6 {a replica beyond Nyquist fails} -body {
    replicas::worst_spur [expr {16000 * $fbb}] $fbb $fs $ramp_amplitudes
} -returnCodes error -match glob -result {*lies beyond Nyquist*}

test worst-3.7 {a replica below zero frequency fails} -body {
    replicas::worst_spur $carrier $fbb [expr {400 * $fbb}] $ramp_amplitudes
} -returnCodes error -match glob -result {*lies below zero}

test worst-3.8 {a spectrum without the wanted tone fails} -body {
    replicas::worst_spur $carrier $fbb $fs [lrepeat 16385 0.0]
} -returnCodes error -match glob -result {*no tone at fc*}

# measure_file

set ramp_file [file join [folder replicas] ramp.txt]
write_record $ramp_file {*}$settled

test file-1.1 {a wrdata record of the ideal ramp reads as its lists} -body {
    set result [replicas::measure_file $ramp_file $carrier $fbb $fs]
    expr {abs([dict get $result dbc] - [dict get [replicas::worst_spur $carrier $fbb $fs $ramp_amplitudes] dbc]) < 1e-6}
} -result 1

test file-2.1 {a missing file fails} -body {
    replicas::measure_file [file join $scratch replicas no_such.txt] $carrier $fbb $fs
} -returnCodes error -match glob -result {no waveform file *}

test file-2.2 {a garbled line fails} -body {
    set channel [open $ramp_file r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 40000 [string map {e- x-} [lindex $lines 40000]]
    set path [file join $scratch replicas garbled.txt]
    write_text $path [join $lines \n]
    replicas::measure_file $path $carrier $fbb $fs
} -returnCodes error -match glob -result {*line 40001 column * is not a number*}

test file-2.3 {a truncated file fails} -body {
    set path [file join $scratch replicas truncated.txt]
    file copy -force $ramp_file $path
    truncate $path 1000
    replicas::measure_file $path $carrier $fbb $fs
} -returnCodes error -match glob -result {*not two}

test file-2.4 {a file without v(rfout) fails} -body {
    set path [file join $scratch replicas other.txt]
    write_text $path " time v(out)\n 0.0 1.0\n 1.0e-12 2.0\n"
    replicas::measure_file $path $carrier $fbb $fs
} -returnCodes error -match glob -result {no column v(rfout)*}

file delete -force $scratch
cleanupTests
