# replicas bench: a full-scale complex tone on the model, with every slice of
# the array characterised with its own mismatch draw

set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here tcl model.tcl]
source [file join $here tcl replicas.tcl]

set fs 150e6
set fbb 1.171875e6
set amplitude 15

set folder [model::setting DIR]
set characterisation [model::characterise]

# One baseband period of sign-magnitude codes. The tone passes through a zero
# code at each crossing of either path, so the sign rule never acts on it.
set samples [expr {round($fs / $fbb)}]
set codes {}
for {set n 0} {$n < $samples} {incr n} {
    set angle [expr {2.0 * $measure::pi * $n / $samples}]
    lappend codes [list [expr {round($amplitude * cos($angle))}] [expr {round($amplitude * sin($angle))}]]
}

# a period of lead-in from rest, then two periods recorded
set figures [model::run $folder tone [dict create fs $fs load_cycle 5 \
    lead_samples $samples record_samples [expr {2 * $samples}]] $characterisation $codes]
set result [replicas::measure_file [dict get $figures record] $model::carrier $fbb $fs]

model::say worst_spur_dbc [dict get $result dbc]
model::say worst_k [dict get $result k]
model::say worst_sign [dict get $result sign]
model::say worst_offset_hz [dict get $result offset]
model::say pdc_pa_mw [dict get $figures pdc_pa_mw]
