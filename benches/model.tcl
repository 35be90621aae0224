# model bench: the array at full code on transistors and on the model, from
# the slices characterised at the same corner

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl model.tcl]

set folder [model::setting DIR]
set period [expr {1.0 / $model::carrier}]
set characterisation [model::characterise]

# transistors
set deck [model::run_deck benches/model_full.sp model_full.sp]
cd $folder
model::ngspice $deck

set segments [dict create]
set channel [open model_full.seg r]
foreach line [split [string trim [read $channel]] \n] {
    set fields [regexp -all -inline {\S+} $line]
    dict set segments [lindex $fields 0] [lmap value [lrange $fields 1 end] {
        measure::number $value "model_full.seg [lindex $fields 0]"
    }]
}
close $channel
foreach key {span windows gate pdc_pa_mw} {
    if {![dict exists $segments $key]} {
        error "model_full.seg has no $key line"
    }
}
lassign [dict get $segments span] t_early t0 t1
lassign [dict get $segments windows] lo_rise w0_open w0_close w1_open w1_close
lassign [dict get $segments gate] gate_low gate_high gate_rise gate_fall gate_peak vdd_level \
    gate_fall_high gate_fall_low

set record [measure::read_wrdata model_full.txt]
set time [dict get $record time]
set values [dict get $record v(rfout)]
set transistors [measure::phasor $time $values $t0 $t1 $model::carrier]
set transistor_dbm [measure::load_dbm $transistors 50]

# The tank must have settled: the four cycles before the measured eight give
# the same power within 0.05 dB
set early_dbm [measure::load_dbm [measure::phasor $time $values $t_early $t0 $model::carrier] 50]
if {abs($early_dbm - $transistor_dbm) > 0.05} {
    error "transistors not settled: [format %.3f $early_dbm] dBm before the window, [format %.3f $transistor_dbm] dBm in it"
}

# Windows as the circuit times them at the switch gate. At full code the
# gate pulse runs from the opening of W0 to the closing of W1, both through
# the modulator, and the inner edges are the window inputs' own, delayed by
# the modulator's mean delay. W0 opens at the start of the cycle, and each
# of the gate's edges runs from 0 to 100 % of its swing.
set delay [expr {$gate_rise - $w0_open}]
set w0_close_gate [expr {($w0_close + $delay - $gate_rise) / $period}]
set w1_open_gate [expr {fmod(($w1_open + $delay - $gate_rise) / $period + 2.0, 1.0)}]
set w1_close_gate [expr {$w1_open_gate + fmod(($gate_fall - $w1_open - $delay) / $period + 2.0, 1.0)}]
set edge_rise [expr {($gate_high - $gate_low) / 0.6 / $period}]
set edge_fall [expr {($gate_fall_low - $gate_fall_high) / 0.6 / $period}]
set windows [list [list 0.0 $w0_close_gate] [list $w1_open_gate $w1_close_gate] \
    [list 0.5 [expr {0.5 + $w0_close_gate}]] [list [expr {$w1_open_gate + 0.5}] [expr {$w1_close_gate + 0.5}]]]
set w0_width [expr {$w0_close_gate}]
set w1_width [expr {$w1_close_gate - $w1_open_gate}]
set w1_start $w1_open_gate

# model: full code after a lead-in of eight samples
set figures [model::run $folder full [dict create fs 300e6 lead_samples 8 record_samples 2 \
    edge_rise $edge_rise edge_fall $edge_fall] \
    $characterisation {{15 15}} $windows]
set model_dbm [measure::load_dbm [model::last_phasor [dict get $figures record] 8] 50]

model::say transistor_pout_dbm $transistor_dbm
model::say model_pout_dbm $model_dbm
model::say pout_error_db [expr {abs($model_dbm - $transistor_dbm)}]
model::say transistor_pdc_pa_mw [lindex [dict get $segments pdc_pa_mw] 0]
model::say model_pdc_pa_mw [dict get $figures pdc_pa_mw]
model::say w0_width_ps [expr {$w0_width * $period * 1e12}]
model::say w1_width_ps [expr {$w1_width * $period * 1e12}]
model::say w1_start_deg [expr {$w1_start * 360.0}]
model::say gate_rise_ps [expr {$edge_rise * $period * 1e12}]
model::say gate_fall_ps [expr {$edge_fall * $period * 1e12}]
model::say gate_pulse_ps [expr {($gate_fall - $gate_rise) * 1e12}]
model::say window_pulse_ps [expr {($w1_close - $w0_open) * 1e12}]
model::say gate_peak_pct [expr {100.0 * $gate_peak / $vdd_level}]
