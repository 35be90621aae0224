# Tests of the real-number model and its characterisation reader

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tcl model.tcl]

# A characterisation as slice_char.sp prints it: every slice alike unless a
# slice index is given a scale, and two drain levels
proc characterisation {path {scaled {}} {scale 1.0} {drop {}}} {
    set channel [open $path w]
    puts $channel "vdd 1.2"
    puts $channel "vddpa 1"
    for {set index 0} {$index < 120} {incr index} {
        if {$index == $drop} {
            continue
        }
        set factor [expr {$index == $scaled ? $scale : 1.0}]
        puts $channel "on $index 0.1 [expr {$factor * 2.5e-4}]"
        puts $channel "limit $index 1 [expr {$factor * 7.5e-4}]"
    }
    foreach state {0 1} {
        foreach volts {0 2} capacitance {1e-12 2e-13} {
            for {set row 0} {$row < 15} {incr row} {
                puts $channel "cdrain $state $row $volts [expr {$capacitance - $state * 0.4 * $capacitance}]"
            }
            puts $channel "cout $volts 9.5e-13"
        }
    }
    close $channel
    return $path
}

# reading the characterisation

test read-1.1 {conductance, limit, drain table with the wire, and the shunt} -body {
    set result [model::read_characterisation [characterisation [file join $scratch char.txt]]]
    set drain [lmap point [concat [dict get $result drain] [dict get $result drain_on]] {
        lmap value $point {format %.4g $value}
    }]
    list [llength [dict get $result slices]] [lindex [dict get $result slices] 7] \
        $drain [dict get $result cout] [dict get $result vddpa]
} -result {120 {0.0025 0.00075} {{0 1.515e-11} {2 3.15e-12} {0 -4e-13} {2 -8e-14}} 9.5e-13 1.0}

test read-1.2 {a missing slice fails} -body {
    model::read_characterisation [characterisation [file join $scratch drop.txt] {} 1.0 57]
} -returnCodes error -match glob -result {*lacks slice 57}

test read-1.3 {a slice carrying no current fails} -body {
    model::read_characterisation [characterisation [file join $scratch dead.txt] 12 0.0]
} -returnCodes error -match glob -result {slice 12 carries no current*}

test read-1.4 {a garbled line fails} -body {
    set path [characterisation [file join $scratch garbled.txt]]
    set channel [open $path a]
    puts $channel "limit 3 1 7.5e-4x"
    close $channel
    model::read_characterisation $path
} -returnCodes error -match glob -result {*is not a number*}

test read-1.5 {a missing file fails} -body {
    model::read_characterisation [file join $scratch none.txt]
} -returnCodes error -match glob -result {no characterisation *}

# the match, from its netlist

test match-1.1 {the match's elements come from spice/match.spice} -body {
    dict map {name value} [model::match] {format %.4g $value}
} -result {lpri 9e-10 lsec 1.35e-09 kxf 0.75 qwind 10}

test match-1.2 {slice_char.sp measures the same shunt capacitor as the match holds} -body {
    set size {}
    foreach path {spice/match.spice benches/slice_char.sp} {
        set channel [open [file join $root $path] r]
        regexp -line {^xcout\s+\S+\s+\S+\s+cap_cmim\s+(w=\S+\s+l=\S+)} [read $channel] -> found
        close $channel
        lappend size $found
    }
    expr {[lindex $size 0] eq [lindex $size 1] ? "same" : $size}
} -result same

# The model against the match in the frequency domain
#
# With every slice held at its current limit the switch is a current source:
# a 50 % square wave of the array's total limit, whose fundamental drives the
# network linearly. Its output at the load follows from the impedances, and
# the mean primary current equals the mean switch current.

proc complex {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc magnitude {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

proc current_source_dbm {limit} {
    global pi carrier
    lassign [model::match] - lpri - lsec - kxf - qwind
    set w [expr {2 * $pi * $carrier}]
    set cdrain 3.5e-12
    set cout 9.5e-13
    set rload 50.0
    set m [expr {$kxf * sqrt($lpri * $lsec)}]
    set rpri [expr {$w * $lpri / $qwind}]
    set rsec [expr {$w * $lsec / $qwind}]
    set jwm [complex 0 [expr {$w * $m}]]
    set zout [divide [complex $rload] [complex 1 [expr {$w * $rload * $cout}]]]
    set zsec [add [add [complex $rsec] $zout] [complex 0 [expr {$w * $lsec}]]]
    set zpri [add [complex $rpri [expr {$w * $lpri}]] [multiply [complex -1] [divide [multiply $jwm $jwm] $zsec]]]
    set switch [complex [expr {2.0 * $limit / $pi}]]
    set primary [divide $switch [add [complex 1] [multiply [complex 0 [expr {$w * $cdrain}]] $zpri]]]
    set secondary [divide [multiply [complex -1] [multiply $jwm $primary]] $zsec]
    set vout [magnitude [multiply $zout $secondary]]
    expr {10 * log10($vout ** 2 / (2 * $rload) / 1e-3)}
}

set source_folder [file join $scratch source]
file mkdir $source_folder
set limited [dict create vdd 1.2 vddpa 1.0 cout 9.5e-13 drain {} \
    slices [lrepeat 120 {1.0 1e-6}]]
set source_settings {fs 300e6 lead_samples 40 record_samples 2 cdrain 3.5e-12 edge 0.002 steps 256 decimate 16}
set source_windows {{0.0 0.26} {0.24 0.5} {0.5 0.76} {0.74 1.0}}

test model-1.1 {held at its limit, the array's output matches the network's impedances} -body {
    set figures [model::run $source_folder source $source_settings $limited {{15 15}} $source_windows]
    set dbm [measure::load_dbm [model::last_phasor [dict get $figures record] 8] 50]
    format %.3f [expr {$dbm - [current_source_dbm [expr {120 * 1e-6}]]}]
} -match near -result {0.0 0.01}

test model-1.2 {held at its limit, vddpa delivers the mean switch current} -body {
    dict get [model::run $source_folder source $source_settings $limited {{15 15}} $source_windows] pdc_pa_mw
} -match near -result [list [expr {1e3 * 1.0 * 120 * 1e-6 * 0.5}] 0.0003]

test model-1.3 {one path alone conducts for its own window, a quarter of the cycle} -body {
    dict get [model::run $source_folder source $source_settings $limited {{15 0}} $source_windows] pdc_pa_mw
} -match near -result [list [expr {1e3 * 120 * 1e-6 * 0.26}] 0.0003]

# ALI: in a step from code 0 to one unit at 150 MHz the unit's eight slices
# turn on one every two carrier cycles, from the load edge in cycle 5. Held
# at their limit they add equal currents, so the output grows by equal
# amounts from one even cycle to the next (the odd cycles between show the
# tank still building up). Stepping every cycle or every four cycles breaks
# the equal increments.

proc step_level {record cycle} {
    global period carrier
    set start [expr {$cycle * $period}]
    measure::amplitude [measure::phasor [dict get $record time] [dict get $record v(rfout)] \
        $start [expr {$start + $period}] $carrier]
}

test model-2.1 {eight equal steps, one every two cycles, at 150 MHz} -body {
    set folder [file join $scratch steps]
    file mkdir $folder
    set settings {fs 150e6 lead_samples 1 record_samples 2 cdrain 3.5e-12 load_cycle 5}
    set figures [model::run $folder step $settings $limited {{0 0} {1 0}} $source_windows]
    set record [measure::read_wrdata [dict get $figures record]]
    set increments {}
    for {set cycle 6} {$cycle < 20} {incr cycle 2} {
        lappend increments [expr {[step_level $record [expr {$cycle + 2}]] - [step_level $record $cycle]}]
    }
    set mean [expr {[tcl::mathop::+ {*}$increments] / [llength $increments]}]
    list [llength $increments] \
        [expr {[tcl::mathfunc::max {*}[lmap step $increments {expr {abs($step / $mean - 1)}}]] < 0.03}] \
        [expr {[step_level $record 6] > 0.5 * $mean && [step_level $record 4] == 0}]
} -result {7 1 1}

# The same source in Icarus and in Verilator

test model-3.1 {Icarus and Verilator give the same record} -body {
    set folder [file join $scratch icarus]
    file mkdir $folder
    set figures [model::run $folder short {fs 300e6 lead_samples 2 record_samples 1 steps 64 decimate 8} \
        [dict replace $limited slices [lrepeat 120 {2.5e-3 7.5e-4}]] {{15 15}}]
    exec iverilog -g2012 -o [file join $folder model.vvp] [file join $root model nipali_model.sv]
    set parameters [file join $folder short.par]
    set channel [open $parameters r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder icarus.par] w]
    puts -nonewline $channel [string map [list short.txt icarus.txt] $text]
    close $channel
    set output [exec vvp -n [file join $folder model.vvp] +params=[file join $folder icarus.par]]
    regexp {pdc_pa_mw = (\S+)} $output -> icarus_mw
    set verilator [measure::read_wrdata [file join $folder short.txt]]
    set icarus [measure::read_wrdata [file join $folder icarus.txt]]
    list [expr {abs($icarus_mw - [dict get $figures pdc_pa_mw]) < 1e-6}] \
        [expr {[dict get $verilator v(rfout)] eq [dict get $icarus v(rfout)]}]
} -result {1 1}

file delete -force $scratch
cleanupTests
