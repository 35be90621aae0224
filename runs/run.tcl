# Run a design-run deck: tclsh runs/run.tcl DECK [-variant NAME] CORNER ... [PARAM=VALUE ...]
#
# The deck holds no corner. Each run gets runs/header_CORNER.sp after the
# title line and the PARAM=VALUE overrides ahead of its .control block, works
# in build/runs/NAME_VARIANT_CORNER, and keeps its printed lines beside the
# deck in NAME.txt, as a block headed "* VARIANT CORNER, overrides" whose
# lines begin "VARIANT CORNER: ". A rerun replaces its own block.

set root [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: tclsh runs/run.tcl DECK \[-variant NAME\] CORNER ... \[PARAM=VALUE ...\]"
set arguments [lassign $argv deck]
set name [file rootname [file tail $deck]]
set variant $name
if {[lindex $arguments 0] eq "-variant"} {
    set arguments [lassign $arguments - variant]
}
set corners {}
set overrides {}
foreach argument $arguments {
    if {[string match *=* $argument]} {
        lappend overrides $argument
    } else {
        lappend corners $argument
    }
}
if {$deck eq "" || $variant eq "" || ![llength $corners]} {
    puts stderr $usage
    exit 2
}
set deck [file normalize $deck]
set printout [file join [file dirname $deck] $name.txt]
cd $root
set env(PDK) ihp-sg13g2
set env(SPICE_USERINIT_DIR) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set lines [split [read_file $deck] \n]
if {[lsearch -regexp $lines {^\.include runs/header_}] >= 0} {
    puts stderr "run: $deck names its own corner"
    exit 2
}
set parameters [lmap override $overrides {string cat ".param " $override}]
set at [lsearch -regexp $lines {^\.control}]
if {$at < 0} {
    set at [lsearch -regexp $lines {^\.end\s*$}]
}
if {$at < 0} {
    puts stderr "run: $deck has neither .control nor .end"
    exit 2
}
set lines [linsert $lines $at {*}$parameters]

set failed 0
foreach corner $corners {
    set header [file join $root runs header_$corner.sp]
    if {![file isfile $header]} {
        puts stderr "run: no header for corner $corner"
        exit 2
    }
    set folder [file join $root build runs ${name}_${variant}_$corner]
    file delete -force $folder
    file mkdir $folder

    # title line first, then the corner, then the rest of the deck
    set run [file join $folder run.sp]
    set channel [open $run w]
    puts $channel [lindex $lines 0]
    puts -nonewline $channel [read_file $header]
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel

    # paths in the deck are from the project root
    set log [file join $folder run.log]
    set code [catch {exec ngspice -b $run > $log 2>@1} message]
    set printed [read_file $log]
    if {$code || [regexp -line {^Error|error:|failed} $printed]} {
        puts stderr "run: $name $variant at $corner failed, see $log"
        incr failed
        continue
    }
    set label "$variant $corner"
    set block [list "* $label[expr {[llength $overrides] ? ", [join $overrides]" : ""}]"]
    foreach line [split $printed \n] {
        if {[regexp {^\s*[\w.()\[\]]+\s*=\s*\S} $line]} {
            lappend block "$label: [string trim $line]"
        }
    }
    if {[llength $block] == 1} {
        puts stderr "run: $name $variant at $corner printed no figure, see $log"
        incr failed
        continue
    }

    # the other runs' blocks stay as they are
    set kept {}
    if {[file isfile $printout]} {
        foreach line [split [string trimright [read_file $printout] \n] \n] {
            if {[string first "* $label," $line] == 0 || $line eq "* $label"
                    || [string first "$label: " $line] == 0} {
                continue
            }
            lappend kept $line
        }
    }
    set channel [open $printout w]
    puts $channel [join [concat $kept $block] \n]
    close $channel
    puts "$name $variant $corner: [expr {[llength $block] - 1}] figures"
}
exit [expr {$failed > 0}]
