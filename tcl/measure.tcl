# Waveform measurements for the nipali benches

package require Tcl 8.6

namespace eval measure {
    namespace export read_wrdata phasor amplitude phase_deg settled fit_gain \
        phasor_error_pct deviations_pct deviation_pct phasor_deviations_pct \
        steps_in_cycle number ideal_phasor wanted_offset load_dbm

    variable pi [expr {acos(-1.0)}]

    # Whole periods must fit the window to this fraction of a period
    variable period_slack 1e-3
}

# I/Q sense at the ports
#
# lo_q lags lo_i by a quarter period, and a positive Q code conducts in the
# window after the positive I one. Code (i, q) therefore comes out as the
# phasor i - jq against lo_i, v = i cos(wc t) + q sin(wc t), and a baseband
# tone i + jq = A exp(j 2 pi fbb t) lands at fc - fbb. Every measurement that
# needs an ideal output takes it from these two procedures.

namespace eval measure {
    variable sideband -1
}

proc measure::ideal_phasor {i q} {
    variable sideband
    number $i "ideal_phasor: i"
    number $q "ideal_phasor: q"
    return [list [expr {double($i)}] [expr {$sideband * double($q)}]]
}

# Offset of the wanted tone from the carrier for a baseband tone at fbb
proc measure::wanted_offset {fbb} {
    variable sideband
    return [expr {$sideband * [number $fbb "wanted_offset: fbb"]}]
}

# Power of a phasor's sine wave into a resistive load, in dBm
proc measure::load_dbm {phasor load} {
    number $load "load_dbm: load"
    if {$load <= 0} {
        error "load_dbm: load $load is not positive"
    }
    set amplitude [amplitude $phasor]
    if {$amplitude <= 0} {
        error "load_dbm: the phasor is zero"
    }
    return [expr {10.0 * log10($amplitude ** 2 / (2.0 * $load) / 1e-3)}]
}

# Numbers

proc measure::number {text what} {
    if {[regexp -nocase {^[-+]?nan$} $text]} {
        error "$what is NaN"
    }
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        error "$what is not a number: \"$text\""
    }
    set value [expr {double($text)}]
    if {$value != $value || abs($value) > 1e300} {
        error "$what is out of range: \"$text\""
    }
    return $value
}

# ngspice wrdata with wr_singlescale and wr_vecnames

proc measure::read_wrdata {path} {
    if {![file isfile $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "$path is empty"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path: the header must start with the column time, found \"[lindex $names 0]\""
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: repeated column name in the header"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            error "$path line $row: empty row"
        }
        if {[llength $fields] != $width} {
            error "$path line $row: [llength $fields] fields, the header has $width"
        }
        set values {}
        foreach field $fields name $names {
            lappend values [number $field "$path line $row column $name"]
        }
        set time [lindex $values 0]
        if {$row > 2 && $time <= $last} {
            error "$path line $row: time $time does not increase"
        }
        set last $time
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [lindex $values $i]
        }
    }
    if {$row < 3} {
        error "$path holds fewer than two rows"
    }

    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# Column of a record, with a clear message when it is absent

proc measure::column {record name} {
    if {![dict exists $record $name]} {
        error "no column $name (columns: [dict keys $record])"
    }
    return [dict get $record $name]
}

# Linear interpolation at time t, index i with time(i) <= t <= time(i+1)

proc measure::interpolate {time values i t} {
    set ta [lindex $time $i]
    set tb [lindex $time $i+1]
    set va [lindex $values $i]
    set vb [lindex $values $i+1]
    if {$tb == $ta} {
        return $va
    }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Fundamental phasor over [t0, t1]
#
# Returns {re im} with v(t) = re cos(wt) - im sin(wt) = amp cos(wt + phase),
# where t is the record's own time, so windows at different times share one
# phase reference. Trapezoidal rule on the record's own grid, with the window
# ends interpolated linearly.

proc measure::phasor {time values t0 t1 freq} {
    variable pi
    variable period_slack

    set count [llength $time]
    if {$count != [llength $values]} {
        error "phasor: [llength $values] values for $count times"
    }
    if {$count < 2} {
        error "phasor: fewer than two samples"
    }
    foreach name {t0 t1 freq} {
        number [set $name] "phasor: $name"
    }
    if {$freq <= 0} {
        error "phasor: frequency $freq is not positive"
    }
    set cycles [expr {($t1 - $t0) * $freq}]
    set whole [expr {round($cycles)}]
    if {$whole < 1 || abs($cycles - $whole) > $period_slack} {
        error "phasor: \[$t0, $t1\] holds [format %.4f $cycles] periods, not a whole number"
    }

    # Coverage, allowing rounding of the printed times
    set period [expr {1.0 / $freq}]
    set slack [expr {1e-6 * $period}]
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$t0 < $first - $slack || $t1 > $last + $slack} {
        error "phasor: the record covers \[$first, $last\], not \[$t0, $t1\]"
    }
    set t0 [expr {max($t0, $first)}]
    set t1 [expr {min($t1, $last)}]

    # Bracketing samples
    set lo 0
    while {$lo < $count - 2 && [lindex $time $lo+1] <= $t0} {
        incr lo
    }
    set hi $lo
    while {$hi < $count - 2 && [lindex $time $hi+1] < $t1} {
        incr hi
    }

    set times [list $t0]
    set samples [list [interpolate $time $values $lo $t0]]
    for {set i [expr {$lo + 1}]} {$i <= $hi} {incr i} {
        set t [lindex $time $i]
        if {$t > $t0 && $t < $t1} {
            lappend times $t
            lappend samples [lindex $values $i]
        }
    }
    lappend times $t1
    lappend samples [interpolate $time $values $hi $t1]

    set omega [expr {2.0 * $pi * $freq}]
    set sum_cos 0.0
    set sum_sin 0.0
    set ta [lindex $times 0]
    set va [lindex $samples 0]
    foreach tb [lrange $times 1 end] vb [lrange $samples 1 end] {
        set h [expr {$tb - $ta}]
        set sum_cos [expr {$sum_cos + 0.5 * $h * ($va * cos($omega * $ta) + $vb * cos($omega * $tb))}]
        set sum_sin [expr {$sum_sin + 0.5 * $h * ($va * sin($omega * $ta) + $vb * sin($omega * $tb))}]
        set ta $tb
        set va $vb
    }
    set span [expr {$t1 - $t0}]
    set re [expr {2.0 / $span * $sum_cos}]
    set im [expr {-2.0 / $span * $sum_sin}]
    if {$re != $re || $im != $im} {
        error "phasor: result is NaN"
    }
    return [list $re $im]
}

proc measure::amplitude {phasor} {
    lassign $phasor re im
    return [expr {hypot($re, $im)}]
}

proc measure::phase_deg {phasor} {
    variable pi
    lassign $phasor re im
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

# Settled record: consecutive per-cycle amplitudes agree
#
# Cycle k spans [t0 + k period, t0 + (k+1) period]. Two amplitudes agree when
# they differ by at most tolerance (a fraction) of the larger one.

proc measure::settled {time values t0 period ncycles tolerance} {
    number $period "settled: period"
    number $tolerance "settled: tolerance"
    if {![string is integer -strict $ncycles] || $ncycles < 2} {
        error "settled: needs two or more cycles, got \"$ncycles\""
    }
    if {$period <= 0 || $tolerance < 0} {
        error "settled: period and tolerance must be positive"
    }
    set freq [expr {1.0 / $period}]
    set amplitudes {}
    for {set k 0} {$k < $ncycles} {incr k} {
        set start [expr {$t0 + $k * $period}]
        lappend amplitudes [amplitude [phasor $time $values $start [expr {$start + $period}] $freq]]
    }
    foreach a [lrange $amplitudes 0 end-1] b [lrange $amplitudes 1 end] {
        if {abs($b - $a) > $tolerance * max(abs($a), abs($b))} {
            return 0
        }
    }
    return 1
}

# Phasor lists

proc measure::check_phasors {what phasors} {
    set k 0
    foreach phasor $phasors {
        if {[llength $phasor] != 2} {
            error "$what: entry $k is not a {re im} pair: \"$phasor\""
        }
        foreach part $phasor {
            number $part "$what: entry $k"
        }
        incr k
    }
}

# Complex gain g minimising the sum of |m_k - g i_k|^2

proc measure::fit_gain {ideal measured} {
    if {[llength $ideal] != [llength $measured]} {
        error "fit_gain: [llength $ideal] ideal and [llength $measured] measured phasors"
    }
    if {[llength $ideal] == 0} {
        error "fit_gain: no phasors"
    }
    check_phasors fit_gain $ideal
    check_phasors fit_gain $measured

    set num_re 0.0
    set num_im 0.0
    set power 0.0
    foreach i $ideal m $measured {
        lassign $i ire iim
        lassign $m mre mim
        # m times conj(i)
        set num_re [expr {$num_re + $mre * $ire + $mim * $iim}]
        set num_im [expr {$num_im + $mim * $ire - $mre * $iim}]
        set power [expr {$power + $ire * $ire + $iim * $iim}]
    }
    if {$power == 0} {
        error "fit_gain: every ideal phasor is zero"
    }
    return [list [expr {$num_re / $power}] [expr {$num_im / $power}]]
}

# Worst distance from the fitted gain times the ideal, in percent
#
# The distance is taken relative to the ideal scaled by the measured
# magnitude gain, sqrt(sum |m|^2 / sum |i|^2), not by the fitted gain. An
# exchanged I and Q path or one wrong sign mirrors the rotations of a code,
# and the fitted gain of a mirrored set is exactly zero, which would leave
# the figure undefined just where it must fail. Where the fit is good the
# two scales agree.

proc measure::phasor_error_pct {ideal measured} {
    if {[llength $ideal] < 2} {
        error "phasor_error_pct: needs two or more codes, since one code always fits"
    }
    lassign [fit_gain $ideal $measured] gre gim

    set ideal_power 0.0
    set measured_power 0.0
    foreach i $ideal m $measured {
        set ideal_power [expr {$ideal_power + [lindex $i 0] ** 2 + [lindex $i 1] ** 2}]
        set measured_power [expr {$measured_power + [lindex $m 0] ** 2 + [lindex $m 1] ** 2}]
    }
    if {$measured_power == 0} {
        error "phasor_error_pct: every measured phasor is zero"
    }
    set scale [expr {sqrt($measured_power / $ideal_power)}]

    set worst 0.0
    set k 0
    foreach i $ideal m $measured {
        lassign $i ire iim
        lassign $m mre mim
        set reference [expr {$scale * hypot($ire, $iim)}]
        if {$reference == 0} {
            error "phasor_error_pct: code $k is zero"
        }
        set fre [expr {$gre * $ire - $gim * $iim}]
        set fim [expr {$gre * $iim + $gim * $ire}]
        set distance [expr {hypot($mre - $fre, $mim - $fim) / $reference * 100.0}]
        set worst [expr {max($worst, $distance)}]
        incr k
    }
    return $worst
}

# Signed deviations from the mean, in percent of the mean

proc measure::deviations_pct {values} {
    if {[llength $values] < 2} {
        error "deviation_pct: needs two or more values"
    }
    set sum 0.0
    set k 0
    foreach value $values {
        set sum [expr {$sum + [number $value "deviation_pct: value $k"]}]
        incr k
    }
    set mean [expr {$sum / [llength $values]}]
    if {$mean == 0} {
        error "deviation_pct: the mean is zero"
    }
    set result {}
    foreach value $values {
        lappend result [expr {($value - $mean) / abs($mean) * 100.0}]
    }
    return $result
}

proc measure::deviation_pct {values} {
    set worst 0.0
    foreach deviation [deviations_pct $values] {
        set worst [expr {max($worst, abs($deviation))}]
    }
    return $worst
}

# Distance of each phasor from the mean phasor, in percent of the mean's magnitude

proc measure::phasor_deviations_pct {phasors} {
    if {[llength $phasors] < 2} {
        error "phasor_deviations_pct: needs two or more phasors"
    }
    check_phasors phasor_deviations_pct $phasors
    set sum_re 0.0
    set sum_im 0.0
    foreach phasor $phasors {
        lassign $phasor re im
        set sum_re [expr {$sum_re + $re}]
        set sum_im [expr {$sum_im + $im}]
    }
    set mean_re [expr {$sum_re / [llength $phasors]}]
    set mean_im [expr {$sum_im / [llength $phasors]}]
    set mean [expr {hypot($mean_re, $mean_im)}]
    if {$mean == 0} {
        error "phasor_deviations_pct: the mean phasor is zero"
    }
    set result {}
    foreach phasor $phasors {
        lassign $phasor re im
        lappend result [expr {hypot($re - $mean_re, $im - $mean_im) / $mean * 100.0}]
    }
    return $result
}

# Sub-switches that turn on in their own carrier cycle
#
# times holds the first turn-on of sub-switches 0..7, with nan (or an empty
# element) for one that never turned on. The cycle of a turn-on is counted
# from sub-switch 0's and rounded to the nearest whole period, so a constant
# clock-to-output delay does not matter. Sub-switch k counts only when it
# lands exactly k*stride cycles after sub-switch 0.

proc measure::steps_in_cycle {times period stride} {
    if {[llength $times] != 8} {
        error "steps_in_cycle: [llength $times] turn-on times, not 8"
    }
    number $period "steps_in_cycle: period"
    if {$period <= 0} {
        error "steps_in_cycle: period $period is not positive"
    }
    if {![string is integer -strict $stride] || $stride < 1} {
        error "steps_in_cycle: stride \"$stride\" is not a positive whole number"
    }

    set onsets {}
    set k 0
    foreach text $times {
        if {$text eq "" || [regexp -nocase {^[-+]?nan$} $text]} {
            lappend onsets {}
        } else {
            lappend onsets [number $text "steps_in_cycle: time $k"]
        }
        incr k
    }

    set reference [lindex $onsets 0]
    if {$reference eq ""} {
        return 0
    }
    set count 0
    set k 0
    foreach onset $onsets {
        if {$onset ne "" && round(($onset - $reference) / $period) == $k * $stride} {
            incr count
        }
        incr k
    }
    return $count
}

package provide measure 1.0
