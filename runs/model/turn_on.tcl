# One carrier cycle of the drain and the primary current, transistors against the model
#
#   tclsh runs/model/turn_on.tcl FOLDER MODEL_RECORD
#
# FOLDER is a model bench run folder in which wave.sp (benches/model_full.sp
# with the rows' drains joined to the drain through vprobe, and wave.txt
# written with v(rfout) v(drain) i(vprobe) v(xrow_a.g0)) has run. MODEL_RECORD
# is the model's record of the bench's full.par with record_drain 1.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl measure.tcl]

lassign $argv folder model_record
set period [expr {1 / 2.4e9}]
set record [measure::read_wrdata [file join $folder wave.txt]]
set time [dict get $record time]
set drain [dict get $record v(drain)]
set probe [dict get $record i(vprobe)]
set gate [dict get $record v(xrow_a.g0)]

# phase 0 is the gate's 50 % rise in the measured span, two cycles on
set channel [open [file join $folder wave.seg] r]
regexp -line {^gate \S+ \S+ (\S+)} [read $channel] -> gate_rise
close $channel
set start [expr {$gate_rise + 2 * $period}]

set model [measure::read_wrdata $model_record]
set model_time [dict get $model time]
set model_drain [dict get $model v(drain)]
set model_primary [dict get $model i(primary)]
set model_switch [dict get $model i(switch)]
set model_start [expr {[lindex $model_time end] - 2 * $period}]
set step [expr {[lindex $model_time 1] - [lindex $model_time 0]}]

puts "phase  gate   tr_vd  tr_i1_ma | mo_vd  mo_i1_ma  mo_isw_ma"
for {set k 0} {$k < 32} {incr k} {
    set phase [expr {$k / 32.0}]
    set i [expr {int(($start + $phase * $period - [lindex $time 0]) / 1e-12 + 0.5)}]
    set j [expr {int(($model_start + $phase * $period - [lindex $model_time 0]) / $step + 0.5)}]

    # primary current: the array's plus the bus wire's 150 fF
    set slope [expr {([lindex $drain $i+1] - [lindex $drain $i-1]) / 2e-12}]
    set primary [expr {[lindex $probe $i] + 150e-15 * $slope}]
    puts [format "%.3f  %5.2f  %6.3f  %6.1f | %6.3f  %6.1f  %6.1f" $phase [lindex $gate $i] [lindex $drain $i] \
        [expr {1e3 * $primary}] [lindex $model_drain $j] [expr {1e3 * [lindex $model_primary $j]}] \
        [expr {1e3 * [lindex $model_switch $j]}]]
}
