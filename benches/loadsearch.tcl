# Load search on the model: output power, vddpa power and drain efficiency at
# full code against the match's primary and secondary and the stack width,
# written to loadsearch.csv in the run folder
#
# The stack width scales each slice's conductance and limit and the rows'
# drain capacitance, less the bus wire, from the one characterisation at
# this corner. The gate is held at the rail in the characterisation, so at a
# fixed length a wider stack carries proportionally more. The windows and
# gate edges come from the circuit on transistors at the present point,
# which also gives the comparison there.

set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here tcl model.tcl]

set folder [model::setting DIR]
set characterisation [model::characterise]
set circuit [model::circuit]
if {![dict get $circuit settled]} {
    error "transistors not settled at the present point, so there is nothing to compare"
}
set timing [dict create edge_rise [dict get $circuit edge_rise] edge_fall [dict get $circuit edge_fall]]
set windows [dict get $circuit windows]
set match [model::match]
set pi $measure::pi
set omega [expr {2.0 * $pi * $model::carrier}]

# Impedance at the drain at the carrier with vddpa as ground: the primary
# with the reflected secondary, in parallel with the array's drain
# capacitance at vddpa
proc drain_impedance {lpri lsec kxf qwind cout cdrain} {
    global omega
    set rload 50.0
    set m [expr {$kxf * sqrt($lpri * $lsec)}]
    set rpri [expr {$omega * $lpri / $qwind}]
    set rsec [expr {$omega * $lsec / $qwind}]

    # load in parallel with the shunt, then the secondary's own series impedance
    set d [expr {1.0 + ($omega * $rload * $cout) ** 2}]
    set zout_re [expr {$rload / $d}]
    set zout_im [expr {-$omega * $rload * $rload * $cout / $d}]
    set zsec_re [expr {$rsec + $zout_re}]
    set zsec_im [expr {$omega * $lsec + $zout_im}]

    # reflected: (omega m)^2 / zsec
    set mag [expr {$zsec_re ** 2 + $zsec_im ** 2}]
    set reflected [expr {($omega * $m) ** 2 / $mag}]
    set re [expr {$rpri + $reflected * $zsec_re}]
    set im [expr {$omega * $lpri - $reflected * $zsec_im}]

    # in parallel with the drain capacitance
    set mag [expr {$re ** 2 + $im ** 2}]
    set g [expr {$re / $mag}]
    set b [expr {-$im / $mag + $omega * $cdrain}]
    set mag [expr {$g ** 2 + $b ** 2}]
    list [expr {$g / $mag}] [expr {-$b / $mag}]
}

# drain capacitance at vddpa from a {volts farads} table
proc at_supply {table vddpa} {
    set previous [lindex $table 0]
    foreach point $table {
        if {[lindex $point 0] >= $vddpa} {
            lassign $previous x0 y0
            lassign $point x1 y1
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($vddpa - $x0) / ($x1 - $x0)}]
        }
        set previous $point
    }
    return [lindex $table end 1]
}

set channel [open [file join $folder loadsearch.csv] w]
puts $channel "corner,width_scale,lpri_nh,lsec_nh,r_drain_ohm,x_drain_ohm,pout_dbm,pdc_pa_mw,efficiency_pct"
set best {}
foreach scale {0.5 0.75 1.0 1.25} {
    set scaled $characterisation
    dict set scaled slices [lmap slice [dict get $characterisation slices] {
        list [expr {$scale * [lindex $slice 0]}] [expr {$scale * [lindex $slice 1]}]
    }]
    dict set scaled drain [lmap point [dict get $characterisation drain] {
        list [lindex $point 0] [expr {$scale * ([lindex $point 1] - $model::drain_wire) + $model::drain_wire}]
    }]
    foreach lpri {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.4} {
        foreach lsec {0.8 1.0 1.2 1.35 1.5 1.7 2.0 2.4} {
            set settings [dict merge $timing [dict create fs 300e6 lead_samples 8 record_samples 2 \
                lpri ${lpri}e-9 lsec ${lsec}e-9]]
            set figures [model::run $folder point $settings $scaled {{15 15}} $windows]
            set pout [measure::load_dbm [model::last_phasor [dict get $figures record] 8] 50]
            set pdc [dict get $figures pdc_pa_mw]
            set efficiency [expr {100.0 * 10 ** ($pout / 10.0) / $pdc}]
            lassign [drain_impedance ${lpri}e-9 ${lsec}e-9 [dict get $match kxf] [dict get $match qwind] \
                [dict get $characterisation cout] \
                [at_supply [dict get $scaled drain] [dict get $characterisation vddpa]]] r x
            puts $channel [format "%s,%.2f,%.2f,%.2f,%.2f,%.2f,%.3f,%.3f,%.2f" [model::setting CORNER] \
                $scale $lpri $lsec $r $x $pout $pdc $efficiency]
        }
    }
}
close $channel

# the present point, for the comparison with pa_full
set present [model::run $folder present [dict merge $timing [dict create fs 300e6 lead_samples 8 \
    record_samples 2]] $characterisation {{15 15}} $windows]
set pout [measure::load_dbm [model::last_phasor [dict get $present record] 8] 50]
model::say present_pout_dbm $pout
model::say present_pdc_pa_mw [dict get $present pdc_pa_mw]
model::say present_efficiency_pct [expr {100.0 * 10 ** ($pout / 10.0) / [dict get $present pdc_pa_mw]}]
model::say transistor_pout_dbm [dict get $circuit pout_dbm]
model::say transistor_pdc_pa_mw [dict get $circuit pdc_pa_mw]
model::say transistor_efficiency_pct [expr {100.0 * 10 ** ([dict get $circuit pout_dbm] / 10.0) \
    / [dict get $circuit pdc_pa_mw]}]
