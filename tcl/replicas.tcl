# Sampling replicas of a complex baseband tone on the carrier

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval replicas {
    namespace export spectrum worst_spur measure_file

    variable pi [expr {acos(-1.0)}]

    # Grid and span tolerances, in steps of the grid
    variable grid_slack 1e-6
    variable span_slack 1e-2

    # Largest difference between the two periods, as a fraction of the peak
    variable settle_limit 1e-3

    # Replicas k = 1..orders, each scanned over +-width bins
    variable orders 7
    variable width 3
}

# Amplitude spectrum of the second of two baseband periods
#
# Takes the record's times and values and the baseband frequency. The record
# holds two periods of 1/fbb on a uniform grid, either with both ends (2M + 1
# samples) or without the last (2M), and M must be a power of two. Returns
# the peak amplitude of each bin j = 0..M/2, at frequency j fbb, from the
# second period. The times must be printed to 13 significant digits or more,
# because at 11 (ngspice's wrdata default) their rounding alone is a few 1e-6
# of a step in a microsecond record.

proc replicas::spectrum {time values fbb} {
    variable grid_slack
    variable span_slack
    variable settle_limit

    set fbb [measure::number $fbb "spectrum: fbb"]
    if {$fbb <= 0} {
        error "spectrum: fbb $fbb is not positive"
    }
    set count [llength $time]
    if {$count != [llength $values]} {
        error "spectrum: [llength $values] values for $count times"
    }
    if {$count < 4} {
        error "spectrum: $count samples are too few for two periods"
    }

    # Uniform grid
    set first [lindex $time 0]
    set step [expr {([lindex $time end] - $first) / ($count - 1)}]
    if {$step <= 0} {
        error "spectrum: time does not increase"
    }
    set worst 0.0
    set where 0
    set index 0
    foreach t $time {
        set off [expr {abs($t - $first - $index * $step) / $step}]
        if {$off > $worst} {
            set worst $off
            set where $index
        }
        incr index
    }
    if {$worst > $grid_slack} {
        error "spectrum: the grid is not uniform, sample $where lies [format %.3g $worst] of a step off"
    }

    # Two whole periods
    set span [expr {[lindex $time end] - $first}]
    set per_period [expr {$count / 2}]
    set expected [expr {$count % 2 ? 2.0 / $fbb : (2.0 - 1.0 / $per_period) / $fbb}]
    if {abs($span - $expected) > $span_slack * $step} {
        error "spectrum: the record spans [format %.6f [expr {($span + ($count % 2 ? 0 : $step)) * $fbb}]]\
            periods of 1/fbb, not two"
    }
    if {$per_period & ($per_period - 1)} {
        error "spectrum: $per_period samples a period is not a power of two"
    }

    # Settled record
    set peak 0.0
    foreach value [lrange $values 0 [expr {2 * $per_period - 1}]] {
        set peak [expr {max($peak, abs($value))}]
    }
    if {$peak == 0} {
        error "spectrum: the record is zero"
    }
    set difference 0.0
    set where 0
    set index 0
    foreach a [lrange $values 0 $per_period-1] b [lrange $values $per_period [expr {2 * $per_period - 1}]] {
        if {abs($b - $a) > $difference} {
            set difference [expr {abs($b - $a)}]
            set where $index
        }
        incr index
    }
    if {$difference > $settle_limit * $peak} {
        error "spectrum: record not settled, the two periods differ by [format %.4g $difference]\
            at sample $where, [format %.3g [expr {$difference / $peak}]] of the peak [format %.4g $peak]"
    }

    lassign [fft [lrange $values $per_period [expr {2 * $per_period - 1}]] [lrepeat $per_period 0.0]] re im
    set nyquist [expr {$per_period / 2}]
    set amplitudes [list [expr {abs([lindex $re 0]) / $per_period}]]
    for {set j 1} {$j < $nyquist} {incr j} {
        lappend amplitudes [expr {2.0 * hypot([lindex $re $j], [lindex $im $j]) / $per_period}]
    }
    lappend amplitudes [expr {abs([lindex $re $nyquist]) / $per_period}]
    return $amplitudes
}

# Radix-2 FFT
#
# Takes the real and imaginary parts, a power of two long, and returns the
# unscaled transform X(j) = sum x(n) exp(-j 2 pi j n / N) as {re im}.

proc replicas::fft {re im} {
    variable pi
    set count [llength $re]
    if {$count < 2 || ($count & ($count - 1))} {
        error "fft: $count points is not a power of two"
    }

    # Bit-reversed order
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
            set swap [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Twiddles
    set cosines {}
    set sines {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $count)}]
        lappend sines [expr {-sin(2.0 * $pi * $k / $count)}]
    }

    # Butterflies
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [lindex $cosines [expr {$k * $stride}]]
            set wi [lindex $sines [expr {$k * $stride}]]
            for {set a $k} {$a < $count} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Whole multiple of fbb

proc replicas::bins {frequency fbb what} {
    set ratio [expr {$frequency / $fbb}]
    if {abs($ratio - round($ratio)) > 1e-6} {
        error "worst_spur: $what/fbb = [format %.6f $ratio] is not a whole number"
    }
    return [expr {round($ratio)}]
}

# Worst spur near the sampling replicas, in dBc of the wanted tone
#
# Takes fc, fbb, fs and the amplitudes from spectrum (bin j at j fbb). Scans
# +-width bins around fc + s k fs for k = 1..orders and s = -1, +1. Returns a
# dict: dbc, k, sign, offset (Hz from fc + s k fs) and frequency of the worst
# bin. Fails when the tone at fc - wanted_offset is the larger one (wrong I/Q
# sense).

proc replicas::worst_spur {fc fbb fs amplitudes} {
    variable orders
    variable width

    foreach name {fc fbb fs} {
        set $name [measure::number [set $name] "worst_spur: $name"]
        if {[set $name] <= 0} {
            error "worst_spur: $name [set $name] is not positive"
        }
    }
    set carrier [bins $fc $fbb fc]
    set rate [bins $fs $fbb fs]
    set nyquist [expr {[llength $amplitudes] - 1}]
    if {$nyquist < 1} {
        error "worst_spur: the spectrum holds [llength $amplitudes] bins"
    }

    # Windows, checked whole before any is read
    set windows {}
    for {set k 1} {$k <= $orders} {incr k} {
        foreach sign {-1 1} {
            lappend windows replica $k $sign [expr {$carrier + $sign * $k * $rate}]
        }
    }
    foreach {kind k sign centre} $windows {
        if {$centre + $width > $nyquist} {
            error "worst_spur: [expr {($centre + $width) * $fbb}] Hz lies beyond Nyquist\
                ([expr {$nyquist * $fbb}] Hz of the record)"
        }
        if {$centre - $width < 0} {
            error "worst_spur: [expr {($centre - $width) * $fbb}] Hz lies below zero"
        }
    }

    # Wanted tone and I/Q sense
    set sense [expr {round([measure::wanted_offset $fbb] / $fbb)}]
    set wanted [lindex $amplitudes [expr {$carrier + $sense}]]
    set mirror [lindex $amplitudes [expr {$carrier - $sense}]]
    if {$wanted == 0} {
        error "worst_spur: no tone at fc [format %+g [expr {$sense * $fbb}]] Hz"
    }
    if {$mirror > $wanted} {
        error "worst_spur: wrong I/Q sense, the tone at fc [format %+g [expr {-$sense * $fbb}]] Hz\
            is [format %.2f [expr {20.0 * log10($mirror / $wanted)}]] dB above the wanted one\
            at fc [format %+g [expr {$sense * $fbb}]] Hz"
    }

    # Worst bin
    #
    # A record made at another rate than fs shows here too: its ALI staircase
    # leaves an image of the tone at eight times its own rate, at k = 4 for a
    # record made at fs/2 (about -54 dBc for an ideal ramp), far above the
    # interpolation images of a record made at fs.
    set replica -1.0
    foreach {kind k sign centre} $windows {
        for {set j [expr {int(ceil($centre - $width))}]} {$j <= $centre + $width} {incr j} {
            set amplitude [lindex $amplitudes $j]
            if {$amplitude > $replica} {
                set replica $amplitude
                set found [list $k $sign [expr {($j - $centre) * $fbb}] [expr {$j * $fbb}]]
            }
        }
    }

    lassign $found k sign offset frequency
    return [dict create \
        dbc [expr {20.0 * log10($replica / $wanted)}] \
        k $k sign $sign offset $offset frequency $frequency]
}

# Worst spur of a wrdata record of v(rfout)

proc replicas::measure_file {path fc fbb fs} {
    set record [measure::read_wrdata $path]
    set amplitudes [spectrum [measure::column $record time] [measure::column $record v(rfout)] $fbb]
    return [worst_spur $fc $fbb $fs $amplitudes]
}

package provide replicas 1.0
