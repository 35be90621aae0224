# Merge the parallel fingers of an extracted netlist into one device each:
# tclsh layout/merge_fingers.tcl IN OUT
#
# Magic writes every finger as a device of its own. Fingers with the same
# nets (drain and source in either order), model and sizes become one device
# of ng fingers, with the width and the diffusion areas and perimeters summed,
# and a device whose terminals are all on one net (a shorted dummy) is left
# out. Capacitors and every other line pass as they are. The count goes into
# ng and not m, because ngspice takes an instance's m in place of the m of
# each device inside, and the benches multiply held units with m.
#
# The extraction flattens a child's net x1/n to x1_n. It is written back as
# x1.n, so a bench reaches it by the schematic's path (v(xunit.xslices.xpa0.mid)).

proc schematic_net {net} {
    if {[regexp {^(x[a-z]+[0-9]+)_(.+)$} $net -> instance name]} {
        return $instance.$name
    }
    return $net
}

# A SPICE number with its scale suffix
proc spice_number {text name} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
        return [expr {$mantissa * $scale}]
    }
    error "device $name: \"$text\" is not a number"
}

proc merge_fingers {lines} {
    set order {}
    set devices [dict create]
    set output {}
    set dropped 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^c} [lindex $fields 0]] && [llength $fields] == 4} {
            lassign $fields name first second value
            lappend output [list line "$name [schematic_net $first] [schematic_net $second] $value"]
            continue
        }
        if {![regexp -nocase {^x} [lindex $fields 0]] || [llength $fields] < 6} {
            lappend output [list line $line]
            continue
        }
        lassign $fields name drain gate source bulk model
        lassign [lmap net [list $drain $gate $source $bulk] {schematic_net $net}] drain gate source bulk
        if {![regexp {^sg13_(lv|hv)_(n|p)mos$} $model]} {
            lappend output [list line $line]
            continue
        }
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }
        set parameters [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $field -> key value]} {
                error "device $name: cannot read \"$field\""
            }
            dict set parameters [string tolower $key] $value
        }
        if {[dict exists $parameters ng] || [dict exists $parameters nf]} {
            error "device $name: already has fingers"
        }
        set count 1
        if {[dict exists $parameters m]} {
            set count [dict get $parameters m]
            if {![string is integer -strict $count] || $count < 1} {
                error "device $name: m is \"$count\""
            }
            dict unset parameters m
        }

        # drain and source in a fixed order, with their diffusion
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            foreach {one other} {ad as pd ps} {
                if {[dict exists $parameters $one] && [dict exists $parameters $other]} {
                    set swap [dict get $parameters $one]
                    dict set parameters $one [dict get $parameters $other]
                    dict set parameters $other $swap
                }
            }
        }
        set key [list $drain $gate $source $bulk $model [lsort -stride 2 $parameters]]
        if {![dict exists $devices $key]} {
            dict set devices $key [list $name 0]
            lappend output [list device $key]
        }
        lassign [dict get $devices $key] first total
        dict set devices $key [list $first [expr {$total + $count}]]
    }

    set result {}
    foreach entry $output {
        lassign $entry kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        lassign $value drain gate source bulk model parameters
        lassign [dict get $devices $value] name total
        set text "$name $drain $gate $source $bulk $model"
        dict for {key parameter} $parameters {
            if {$key in {w ad as pd ps}} {
                set parameter [format %.6g [expr {[spice_number $parameter $name] * $total}]]
            }
            append text " $key=$parameter"
        }
        lappend result "$text ng=$total"
    }
    return [list $result $dropped]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl IN OUT"
        exit 2
    }
    lassign $argv source target
    set channel [open $source r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[catch {merge_fingers $lines} result]} {
        puts stderr "merge_fingers: $result"
        exit 1
    }
    lassign $result merged dropped
    set channel [open $target w]
    puts $channel [join $merged \n]
    close $channel
    set before [llength [lsearch -all -regexp $lines {^[xX]}]]
    set after [llength [lsearch -all -regexp $merged {^[xX]}]]
    puts "merge_fingers: $before devices in, $after out, $dropped shorted dummies left out"
}
