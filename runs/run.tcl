# Run one design-run deck at some corners: tclsh runs/run.tcl DECK CORNER ...
#
# The deck holds no corner. Each run gets runs/header_CORNER.sp in front of
# it, works in build/runs/NAME_CORNER, and its printed lines are kept beside
# the deck as NAME_CORNER.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh runs/run.tcl DECK CORNER ..."
    exit 2
}
set deck [file normalize [lindex $argv 0]]
set name [file rootname [file tail $deck]]
set failed 0
cd $root
set env(PDK) ihp-sg13g2
set env(SPICE_USERINIT_DIR) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

foreach corner [lrange $argv 1 end] {
    set header [file join $root runs header_$corner.sp]
    if {![file isfile $header]} {
        puts stderr "run: no header for corner $corner"
        exit 2
    }
    set folder [file join $root build runs ${name}_$corner]
    file delete -force $folder
    file mkdir $folder

    # title line first, then the corner, then the rest of the deck
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $header r]
    set corner_lines [read $channel]
    close $channel
    set run [file join $folder run.sp]
    set channel [open $run w]
    puts $channel [lindex $lines 0]
    puts -nonewline $channel $corner_lines
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel

    # paths in the deck are from the project root
    set log [file join $folder run.log]
    set code [catch {exec ngspice -b $run > $log 2>@1} message]
    set channel [open $log r]
    set printed [read $channel]
    close $channel
    if {$code || [regexp -line {^Error|error:|failed} $printed]} {
        puts stderr "run: $name at $corner failed, see $log"
        incr failed
        continue
    }
    set kept {}
    foreach line [split $printed \n] {
        if {[regexp {^\s*[\w.()\[\]]+\s*=\s*\S} $line]} {
            lappend kept [string trim $line]
        }
    }
    set channel [open [file join [file dirname $deck] ${name}_$corner.txt] w]
    puts $channel "* printed by $name at $corner, tclsh runs/run.tcl"
    puts $channel [join $kept \n]
    close $channel
    puts "$name $corner: [llength $kept] figures"
}
exit [expr {$failed > 0}]
