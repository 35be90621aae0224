# Shared helpers of the bench post-processing tests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set post [file join $root tcl post.tcl]
source [file join $root tcl measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] post_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1.0)}]
set carrier 2.4e9
set period [expr {1.0 / $carrier}]

# One value within a tolerance
customMatch near near
proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}

# Jittered grid of about steps points a period, fixed seed
proc grid {start stop steps seed} {
    global period
    expr {srand($seed)}
    set times {}
    set t $start
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t + $period / $steps * (0.5 + rand())}]
    }
    lappend times $stop
    return $times
}

proc write_wrdata {path names args} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-17s $name}] {}]"
    set count [llength [lindex $args 0]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $args {
            append row [format " % .10e" [lindex $column $i]]
        }
        puts $channel "$row "
    }
    close $channel
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc folder {name} {
    global scratch
    set path [file join $scratch $name]
    file mkdir $path
    return $path
}

# Drop the last count rows of a wrdata record
proc truncate {path count} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    write_text $path [join [lrange $lines 0 end-$count] \n]\n
}

# post.tcl in a child process: {exit_code figures stderr}
proc run_post {bench directory {fs ""}} {
    global env post
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_DIR) $directory
    if {$fs ne ""} {
        set env(SIGNOFF_FS_MHZ) $fs
    }
    set errors [file join $directory post.err]
    set code [catch {exec [info nameofexecutable] $post {*}$bench 2> $errors} output]
    array unset env SIGNOFF_*
    array set env $saved
    set channel [open $errors r]
    set message [read $channel]
    close $channel
    set figures [dict create]
    if {$code == 0} {
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
    }
    return [list $code $figures $message]
}
