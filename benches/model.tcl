# model bench: the array at full code on transistors and on the model, from
# the slices characterised at the same corner

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl model.tcl]

set folder [model::setting DIR]
set characterisation [model::characterise]
set circuit [model::circuit]

# model: full code after a lead-in of eight samples
set figures [model::run $folder full [dict create fs 300e6 lead_samples 8 record_samples 2 \
    edge_rise [dict get $circuit edge_rise] edge_fall [dict get $circuit edge_fall]] \
    $characterisation {{15 15}} [dict get $circuit windows]]
set model_dbm [measure::load_dbm [model::last_phasor [dict get $figures record] 8] 50]
set transistor_dbm [dict get $circuit pout_dbm]

# The model's own figure needs only the circuit's timing. Every comparison
# with the transistors needs their record settled, and is left unprinted,
# so its rows read as not measured, when it is not.
model::say model_pout_dbm $model_dbm
if {![dict get $circuit settled]} {
    puts stderr "transistors not settled: [format %.3f [dict get $circuit early_dbm]] dBm before the\
        window, [format %.3f $transistor_dbm] dBm in it"
    exit 0
}

# (4, 11) and (2, 1) against (11, 4), as complex ratios on each side. The
# model holds each code from a lead-in of eight samples, and the phasors of
# its runs share one time origin.
proc ratio {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
set transistors [dict create]
set model [dict create]
dict for {code span} [dict get $circuit codes] {
    dict set transistors $code [lindex $span 2]
    set held [model::run $folder held [dict create fs 300e6 lead_samples 8 record_samples 2 \
        edge_rise [dict get $circuit edge_rise] edge_fall [dict get $circuit edge_fall]] \
        $characterisation [list $code] [dict get $circuit windows]]
    dict set model $code [model::last_phasor [dict get $held record] 4]
}
if {[lsort [dict keys $transistors]] ne [lsort {{11 4} {4 11} {2 1}}]} {
    error "model_full.seg names the codes [dict keys $transistors], not (11, 4), (4, 11) and (2, 1)"
}
set worst 0.0
foreach code {{4 11} {2 1}} name {4_11 2_1} {
    set measured [ratio [dict get $transistors $code] [dict get $transistors {11 4}]]
    set expected [ratio [dict get $model $code] [dict get $model {11 4}]]
    set error [expr {hypot([lindex $measured 0] - [lindex $expected 0], \
        [lindex $measured 1] - [lindex $expected 1]) / [measure::amplitude $expected] * 100.0}]
    set worst [expr {max($worst, $error)}]
    model::say code_${name}_ratio_transistors [measure::amplitude $measured]
    model::say code_${name}_ratio_model [measure::amplitude $expected]
    model::say code_${name}_angle_transistors_deg [measure::phase_deg $measured]
    model::say code_${name}_angle_model_deg [measure::phase_deg $expected]
}

model::say transistor_pout_dbm $transistor_dbm
model::say pout_error_db [expr {abs($model_dbm - $transistor_dbm)}]
model::say code_error_pct $worst
model::say transistor_pdc_pa_mw [dict get $circuit pdc_pa_mw]
model::say model_pdc_pa_mw [dict get $figures pdc_pa_mw]
dict for {name value} [dict get $circuit timing] {
    model::say $name $value
}
