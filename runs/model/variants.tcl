# Model variants against the transistors of the model bench, offline
#
#   tclsh runs/model/variants.tcl PREFIX
#
# Reruns the model on the parameter file (full.par) that the model bench wrote
# at each corner under build/PREFIX_CORNER/spec/model/CORNER, with lines of
# that file dropped or scaled, and prints the model's full-code power and
# vddpa power beside the transistors' from the same run's command.log.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl model.tcl]

set prefix [lindex $argv 0]
set variants {
    as_run {}
    linear_gate {drop gate_point}
    no_conducting_table {drop cdrain_on_point}
    linear_gate_no_conducting_table {drop {gate_point cdrain_on_point}}
    drain_x1.2 {scale cdrain_point 1.2}
}

foreach {name change} $variants {
    foreach corner {tt slow_cold slow_hot fast_cold} {
        set folder [file join build ${prefix}_$corner spec model $corner]
        set channel [open [file join $folder command.log] r]
        set log [read $channel]
        close $channel
        if {![regexp {transistor_pout_dbm = (\S+)} $log -> transistor]
                || ![regexp {transistor_pdc_pa_mw = (\S+)} $log -> transistor_pdc]} {
            error "$folder/command.log has no transistor figures"
        }

        set channel [open [file join $folder full.par] r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set kept {}
        foreach line $lines {
            set key [lindex $line 0]
            switch -- [lindex $change 0] {
                drop {
                    if {$key in [lindex $change 1]} continue
                }
                scale {
                    if {$key eq [lindex $change 1]} {
                        set line [lreplace $line 2 2 [expr {[lindex $line 2] * [lindex $change 2]}]]
                    }
                }
            }
            if {$key eq "output"} {
                set line "output [file join $folder variant.txt]"
            }
            lappend kept $line
        }
        set path [file join $folder variant.par]
        set channel [open $path w]
        puts $channel [join $kept \n]
        close $channel

        set output [exec $model::binary +params=$path]
        regexp {pdc_pa_mw = (\S+)} $output -> pdc
        set model [measure::load_dbm [model::last_phasor [file join $folder variant.txt] 8] 50]
        puts [format "%-32s %-10s model %6.2f dBm  transistors %6.2f dBm  error %+5.2f dB  vddpa %5.1f mW against %5.1f mW" \
            $name $corner $model $transistor [expr {$model - $transistor}] $pdc $transistor_pdc]
    }
}
