# AM-AM and AM-PM of the model: held codes along I, along Q and on the
# diagonal, at both sample rates, written to amam.csv in the run folder, with
# the windows and gate edges of the circuit on transistors at this corner

set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here tcl model.tcl]

set folder [model::setting DIR]
set characterisation [model::characterise]
set circuit [model::circuit]

set channel [open [file join $folder amam.csv] w]
puts $channel "fs_mhz,direction,i,q,amplitude_v,pout_dbm,phase_deg,pdc_pa_mw"
set count 0
foreach fs {150e6 300e6} {
    foreach direction {i q diagonal} {
        for {set magnitude 1} {$magnitude <= 15} {incr magnitude} {
            switch -- $direction {
                i {set code [list $magnitude 0]}
                q {set code [list 0 $magnitude]}
                diagonal {set code [list $magnitude $magnitude]}
            }

            # from code 0 through one ALI ramp, then held for six samples
            set figures [model::run $folder amam [dict create fs $fs lead_samples 1 record_samples 7 \
                edge_rise [dict get $circuit edge_rise] edge_fall [dict get $circuit edge_fall]] \
                $characterisation [list {0 0} {*}[lrepeat 7 $code]] [dict get $circuit windows]]
            set phasor [model::last_phasor [dict get $figures record] 8]
            puts $channel [format "%.0f,%s,%d,%d,%.6f,%.4f,%.3f,%.4f" [expr {$fs / 1e6}] $direction {*}$code \
                [measure::amplitude $phasor] [measure::load_dbm $phasor 50] [measure::phase_deg $phasor] \
                [dict get $figures pdc_pa_mw]]
            incr count
        }
    }
}
close $channel
model::say codes $count
