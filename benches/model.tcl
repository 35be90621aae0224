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

model::say transistor_pout_dbm $transistor_dbm
model::say model_pout_dbm $model_dbm
model::say pout_error_db [expr {abs($model_dbm - $transistor_dbm)}]
model::say transistor_pdc_pa_mw [dict get $circuit pdc_pa_mw]
model::say model_pdc_pa_mw [dict get $figures pdc_pa_mw]
dict for {name value} [dict get $circuit timing] {
    model::say $name $value
}
