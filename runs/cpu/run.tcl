# Run one bench of runs/cpu/cpu.toml at one corner and keep its CPU and figures:
# tclsh runs/cpu/run.tcl [-keep] BENCH CORNER NAME [param=value ...]
#
# The run works in build/cpu/NAME. Its user and system time and the lines
# that the deck and its post-processing printed as "name = value" are added
# to runs/cpu/runs.txt under a line naming the run. -keep records a run that
# this script has already made in build/cpu/NAME, without running it again.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set keep 0
if {[lindex $argv 0] eq "-keep"} {
    set keep 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh runs/cpu/run.tcl \[-keep\] BENCH CORNER NAME \[param=value ...\]"
    exit 2
}
set parameters [lassign $argv bench corner name]
cd $root

set folder [file join build cpu $name]
set times [file join build cpu $name.time]
set output [file join build cpu $name.out]
set command [list /usr/bin/time -f "%U %S" -o $times \
    signoff sim runs/cpu/cpu.toml $bench --corner $corner --out $folder]
foreach assignment $parameters {
    if {![regexp {^\w+=\S+$} $assignment]} {
        puts stderr "run: bad parameter \"$assignment\""
        exit 2
    }
    lappend command --at $assignment
}

if {!$keep} {
    file delete -force $folder $times $output
    file mkdir [file dirname $folder]
    set code [catch {exec {*}$command 2>@1} printed]
    set channel [open $output w]
    puts $channel $printed
    close $channel
}
if {![file isfile $output] || ![file isfile $times]} {
    puts stderr "run: no finished run of $name in build/cpu"
    exit 1
}
set channel [open $output r]
set printed [read $channel]
close $channel
puts $printed

# signoff sim can exit non-zero when a row is missed, which is no failure of
# the run. An error or a run without its closing line is one. The bench's own
# line of figures is left out of the search, since it holds figure names.
set complaints 0
foreach line [split $printed \n] {
    if {[string match "$bench *" $line]} {
        continue
    }
    if {[regexp -nocase {error|fail|abort|time-?out|traceback|exit code} $line]} {
        incr complaints
    }
}
if {$complaints || ![regexp -line {^Not a sign-off\.} $printed]} {
    puts stderr "run: signoff sim failed for $name"
    exit 1
}

# user plus system seconds of signoff and its ngspice, on the last line
set channel [open $times r]
set lines [split [string trim [read $channel]] \n]
close $channel
set fields [regexp -all -inline {\S+} [lindex $lines end]]
if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
        || ![string is double -strict [lindex $fields 1]]} {
    puts stderr "run: no CPU time in $times"
    exit 1
}
set cpu [expr {([lindex $fields 0] + [lindex $fields 1]) / 60.0}]

# Figures are the print lines of the deck and the lines of the post-processing.
# A meas result pads its name with spaces and is left out.
set logs [concat [lsort [glob -nocomplain [file join $folder spec $bench * run.log]]] \
    [lsort [glob -nocomplain [file join $folder spec $bench * post.log]]]]
if {[llength $logs] == 0} {
    puts stderr "run: no logs under $folder/spec/$bench"
    exit 1
}
set kept {}
foreach log $logs {
    set channel [open $log r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\w+ = \S+$} $line]} {
            lappend kept $line
        }
    }
    close $channel
}
if {[llength $kept] == 0} {
    puts stderr "run: $name printed no figure"
    exit 1
}

set block [list "* $name: $bench at $corner[expr {$parameters eq {} ? {} : ", $parameters"}]"]
lappend block [format "cpu_min = %.2f" $cpu] {*}$kept ""
set channel [open [file join $here runs.txt] a]
puts $channel [join $block \n]
close $channel
