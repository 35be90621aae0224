# Run tune.sp at one corner with parameter overrides:
# tclsh runs/output/power/tune.tcl CORNER NAME [param=value ...]
#
# The deck for the run is written into build/tune, and only its printed
# figures are kept here as NAME.txt, headed by the corner and the overrides.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh runs/output/power/tune.tcl CORNER NAME \[param=value ...\]"
    exit 2
}
set overrides [lassign $argv corner name]
cd $root

set channel [open [file join $here tune.sp] r]
set deck [read $channel]
close $channel
set deck [string map [list header_CORNER header_$corner] $deck]
set parameters [join [lmap assignment $overrides {string cat ".param " $assignment}] \n]
if {$parameters ne ""} {
    regsub -line {^\.options method} $deck "$parameters\n&" deck
}
file mkdir build/tune
set run [file join build tune $name.sp]
set channel [open $run w]
puts -nonewline $channel $deck
close $channel

set env(PDK) ihp-sg13g2
set env(SPICE_USERINIT_DIR) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
set start [clock seconds]
if {[catch {exec ngspice -b $run 2>@1} printed]} {
    puts stderr "tune: ngspice failed on $run"
    exit 1
}
set kept [list "* tune.sp at $corner[expr {$overrides eq {} ? {} : ", with $overrides"}]"]
foreach line [split $printed \n] {
    if {[regexp {^[a-z_]+ += } $line] && ![regexp {from=|at=|targ=} $line]} {
        lappend kept $line
    }
}
lappend kept "wall_s = [expr {[clock seconds] - $start}]"
set channel [open [file join $here $name.txt] w]
puts $channel [join $kept \n]
close $channel
