# Rerun a pa_full run folder of signoff with the bias divider alone fed from
# its own source, and print its figures:
#   tclsh runs/output/efficiency/rerun.tcl FOLDER VARIANT vbias=VOLTS
# vcas moves while every other block stays on vdd. The copy works in
# build/efficiency/VARIANT and its printed lines go to stdout.

package require fileutil

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lassign $argv folder variant change
if {![regexp {^vbias=(\S+)$} $change -> volts] || ![file isfile [file join $folder run.sp]]} {
    puts stderr "usage: tclsh runs/output/efficiency/rerun.tcl FOLDER VARIANT vbias=VOLTS"
    exit 2
}

set work [file join $root build efficiency $variant]
file delete -force $work
file mkdir $work
file copy [file join $folder cells.spice] $work

set deck [fileutil::cat [file join $folder run.sp]]
if {[regsub -line {^vbias vdd_bias 0 \{vdd\}$} $deck "vbias vdd_bias 0 $volts" deck] != 1} {
    error "no bias source line in $folder/run.sp"
}
fileutil::writeFile [file join $work run.sp] $deck

cd $work
set env(PDK) ihp-sg13g2
set env(SPICE_USERINIT_DIR) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
    puts stderr "ngspice failed: $message"
    exit 1
}
cd $root
set env(SIGNOFF_DIR) $work
set figures [exec tclsh tcl/post.tcl pa_full]
foreach line [split [fileutil::cat [file join $work run.log]] \n] {
    if {[regexp {^(pvddpa_pos_mw|vcas_avg|peak_current_ma|drain_max)\s*=} $line]} {
        puts "$variant: [string trim $line]"
    }
}
foreach line [split $figures \n] {
    puts "$variant: $line"
}
