# Replica spectrum of the model at both sample rates: the full-scale tone of
# the replicas bench, written to spectrum.csv in the run folder as the largest
# bin of each 8 (9.375 MHz), in dBc of the wanted tone

set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here tcl model.tcl]
source [file join $here tcl replicas.tcl]

set fbb 1.171875e6
set amplitude 15
set group 8

set folder [model::setting DIR]
set characterisation [model::characterise]

set channel [open [file join $folder spectrum.csv] w]
puts $channel "fs_mhz,offset_mhz,dbc"
foreach fs {150e6 300e6} load_cycle {5 4} {
    set samples [expr {round($fs / $fbb)}]
    set codes {}
    for {set n 0} {$n < $samples} {incr n} {
        set angle [expr {2.0 * $measure::pi * $n / $samples}]
        lappend codes [list [expr {round($amplitude * cos($angle))}] [expr {round($amplitude * sin($angle))}]]
    }
    set figures [model::run $folder tone [dict create fs $fs load_cycle $load_cycle \
        lead_samples $samples record_samples [expr {2 * $samples}]] $characterisation $codes]
    set record [measure::read_wrdata [dict get $figures record]]
    set amplitudes [replicas::spectrum [dict get $record time] [dict get $record v(rfout)] $fbb]
    set worst [replicas::worst_spur $model::carrier $fbb $fs $amplitudes]
    model::say worst_spur_[expr {round($fs / 1e6)}]_dbc [dict get $worst dbc]

    set carrier [expr {round($model::carrier / $fbb)}]
    set wanted [lindex $amplitudes [expr {$carrier + round([measure::wanted_offset $fbb] / $fbb)}]]
    set span [expr {8 * round($fs / $fbb) + $group}]
    for {set start [expr {$carrier - $span}]} {$start < $carrier + $span} {incr start $group} {
        set largest [tcl::mathfunc::max {*}[lrange $amplitudes $start [expr {$start + $group - 1}]] 1e-30]
        puts $channel [format "%.0f,%.4f,%.2f" [expr {$fs / 1e6}] \
            [expr {($start + ($group - 1) / 2.0 - $carrier) * $fbb / 1e6}] [expr {20.0 * log10($largest / $wanted)}]]
    }
}
close $channel
