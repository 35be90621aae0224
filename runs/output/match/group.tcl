# Mismatch on one device group of the slices:
#   tclsh runs/output/match/group.tcl group GROUP SEED [CORNER]
#   tclsh runs/output/match/group.tcl study CORNER SEED ...
#   tclsh runs/output/match/group.tcl variants
#
# GROUP is cascode, switch, modulator, all or none. The kit's MOS subcircuits
# draw mismatch only where mm_ok is 1, so the other groups get mm_ok = 0.
# Every run works in build/match; study and variants print one line a run.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
cd $root
set env(PDK) ihp-sg13g2
set env(SPICE_USERINIT_DIR) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One run; returns the folder that holds figures.txt
proc group_run {group seed corner {netlist build/netlist/slices.spice} {variant ""}} {
    global here root
    set flags [dict get {
        cascode {1 0 0} switch {0 1 0} modulator {0 0 1} all {1 1 1} none {0 0 0}
    } $group]
    lassign $flags cascode switch modulator
    set work [file join $root build match [join [concat $variant $group $corner $seed] _]]
    file mkdir $work

    # mm_ok on each device of the slice
    set lines {}
    foreach line [split [read_file $netlist] \n] {
        if {[regexp {^XM1 drain vcas mid } $line]} {
            append line " mm_ok=$cascode"
        } elseif {[regexp {^XM2 mid g vss } $line]} {
            append line " mm_ok=$switch"
        } elseif {[regexp {^XM[0-9]+ (a|a_mid|b|b_mid|g|g_mid) } $line]} {
            append line " mm_ok=$modulator"
        }
        lappend lines $line
    }
    write_file $work/slices.spice [join $lines \n]

    set bench [lrange [split [read_file benches/slices.sp] \n] 1 end]
    set bench [string map [list ".include spice/match.spice" ".include $root/spice/match.spice"] [join $bench \n]]
    write_file $work/run.sp [join [list \
        "slices with mismatch on the $group group, seed $seed" \
        ".include $here/header_${corner}_mm.sp" \
        ".option seed=$seed" \
        ".include $work/slices.spice" \
        ".include $root/build/netlist/bias.spice" \
        $bench] \n]

    cd $work
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1}]
    cd $root
    if {$failed} {
        error "ngspice failed in $work"
    }
    set env_saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $work
    set figures [exec tclsh tcl/post.tcl slices]
    array unset ::env SIGNOFF_DIR
    array set ::env $env_saved
    set count [regexp -all {mm_ok=1} [read_file $work/slices.spice]]
    write_file $work/figures.txt "$figures\ndevices_with_mismatch = $count\n"
    return $work
}

proc deviation {work} {
    regexp -line {^deviation_pct = (\S+)} [read_file $work/figures.txt] -> value
    return $value
}

set arguments [lassign $argv mode]
switch -- $mode {
    group {
        lassign $arguments group seed corner
        if {$corner eq ""} {
            set corner slow_hot
        }
        puts [read_file [group_run $group $seed $corner]/figures.txt]
    }
    study {
        set seeds [lassign $arguments corner]
        foreach group {cascode switch modulator} {
            foreach seed $seeds {
                puts "$group seed $seed: deviation_pct = [deviation [group_run $group $seed $corner]]"
            }
        }
    }
    variants {
        # modulator variants, each with mismatch on the modulator alone at slow_hot, seed 1
        file mkdir build/variants
        set netlist [read_file build/netlist/slices.spice]
        set edits {
            p6   {{^XM(9|10) g (a|b) vdd} w=3u w=6u}
            d4   {{^XM(9|10|11|12) } w=3u w=4u}
            d2   {{^XM(9|10|11|12) } w=3u w=2u}
            w15  {{^XM(1|3|5|7) (a|b) ck} w=2u w=1.5u}
            d2w3 {{^XM(9|10|11|12) } w=3u w=2u {^XM(1|3|5|7) (a|b) ck} w=2u w=3u}
            d2x4 {{^XM(9|10|11|12) } w=3u w=2u {^XM(2|4|6|8) } w=3u w=4u}
        }
        dict for {variant changes} $edits {
            set lines {}
            foreach line [split $netlist \n] {
                foreach {pattern from to} $changes {
                    if {[regexp $pattern $line]} {
                        set line [string map [list $from $to] $line]
                    }
                }
                lappend lines $line
            }
            set path build/variants/$variant.spice
            write_file $path [join $lines \n]
            puts "$variant: deviation_pct = [deviation [group_run modulator 1 slow_hot $path $variant]]"
        }
    }
    default {
        puts stderr "usage: tclsh runs/output/match/group.tcl group|study|variants ..."
        exit 2
    }
}
