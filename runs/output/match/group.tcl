# Mismatch on one device group of the slices:
#   tclsh runs/output/match/group.tcl group GROUP SEED CORNER [NETLIST]
#   tclsh runs/output/match/group.tcl study CORNER SEED ...
#   tclsh runs/output/match/group.tcl variant NAME CORNER GROUP SEED ... -- ROLE=W[/NG] ...
#   tclsh runs/output/match/group.tcl pulse|power NAME CORNER ROLE=W[/NG] ... [PARAM=VALUE ...]
#
# GROUP is cascode, switch, window, data, output, modulator, all, none or one
# role (window_n, output_p, ...). The
# kit's MOS subcircuits draw mismatch only where mm_ok is 1, so the devices of
# the other groups get mm_ok = 0. NETLIST defaults to the extracted row
# (build/layout/slices.spice); the schematic build/netlist/slices.spice works too.
# A variant resizes the devices of one role (window_n, data_p, output_p, ...)
# in a copy of the extracted row and clears their junction areas, so the kit
# computes them. pulse runs gate_pulse.sp and power runs full_code.sp on such a
# copy. Every run works in build/match and prints one line.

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

# Role of a device line, from its model and its gate net; "" for other lines
proc role {line} {
    if {![regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:n|p)mos)} \
            $line -> drain gate source body model]} {
        return ""
    }
    set gate [regsub {^.*\.} $gate ""]
    set type [expr {[string match *pmos $model] ? "p" : "n"}]
    if {$model eq "sg13_hv_nmos"} {
        return cascode
    }
    if {[regexp {^g\d*$} $gate]} {
        return switch
    }
    if {$gate in {cki ckq}} {
        return window_$type
    }
    if {[regexp {^d[iq]} $gate]} {
        return data_$type
    }
    if {$gate in {a b}} {
        return output_$type
    }
    return ""
}

proc in_group {role group} {
    switch -- $group {
        all { return [expr {$role ne ""}] }
        none { return 0 }
        modulator { return [regexp {^(window|data|output)_} $role] }
        cascode - switch { return [expr {$role eq $group}] }
        default { return [expr {$role eq $group || [string match ${group}_* $role]}] }
    }
}

# The corner header with the kit's mismatch libraries in place of the
# MOS, resistor, capacitor and HBT corners
proc mismatch_header {corner} {
    global root
    set lines {}
    foreach line [split [read_file $root/runs/header_$corner.sp] \n] {
        if {[regexp {^\.lib \S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib \S+$} $line]} {
            append line _mismatch
        }
        lappend lines $line
        if {[regexp {cornerDIO\.lib} $line]} {
            lappend lines ".option rshunt=1e10"
        }
    }
    if {[regexp -all {_mismatch} [join $lines]] != 5} {
        error "no mismatch libraries for corner $corner"
    }
    return [join $lines \n]
}

# One run; returns the folder that holds figures.txt
proc group_run {group seed corner {netlist build/layout/slices.spice} {variant ""}} {
    global here root
    set work [file join $root build match [join [concat $variant $group $corner $seed] _]]
    file mkdir $work

    # mm_ok on each device of the row
    set lines {}
    foreach line [split [read_file $netlist] \n] {
        set device_role [role $line]
        if {$device_role ne ""} {
            regsub {\s+mm_ok=\S+} $line "" line
            append line " mm_ok=[in_group $device_role $group]"
        }
        lappend lines $line
    }
    write_file $work/slices.spice [join $lines \n]

    write_file $work/header.sp [mismatch_header $corner]
    set bench [lrange [split [read_file benches/slices.sp] \n] 1 end]
    set bench [string map [list ".include spice/match.spice" ".include $root/spice/match.spice"] [join $bench \n]]
    write_file $work/run.sp [join [list \
        "slices with mismatch on the $group group, seed $seed" \
        ".include $work/header.sp" \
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

proc figure {work name} {
    if {![regexp -line "^$name = (\\S+)" [read_file $work/figures.txt] -> value]} {
        error "no $name in $work/figures.txt"
    }
    return $value
}

proc summary {work} {
    join [lmap name {deviation_i_pct deviation_q_pct deviation_pct} {
        format "%s = %.2f" $name [figure $work $name]
    }]
}

# Copy of the extracted row with the devices of some roles resized
proc variant_netlist {name sizes} {
    set lines {}
    foreach line [split [read_file build/layout/slices.spice] \n] {
        set device_role [role $line]
        if {[dict exists $sizes $device_role]} {
            lassign [split [dict get $sizes $device_role] /] width fingers
            regsub {\sw=\S+} $line " w=${width}u" line
            if {$fingers ne ""} {
                regsub {\sng=\S+} $line " ng=$fingers" line
            }
            foreach key {as ad ps pd} {
                regsub "\\s$key=\\S+" $line " $key=0" line
            }
        }
        lappend lines $line
    }
    file mkdir build/variants
    set path build/variants/$name.spice
    write_file $path [join $lines \n]
    return $path
}

set arguments [lassign $argv mode]
switch -- $mode {
    group {
        lassign $arguments group seed corner netlist
        if {$netlist eq ""} {
            set netlist build/layout/slices.spice
        }
        puts [read_file [group_run $group $seed $corner $netlist]/figures.txt]
    }
    study {
        set seeds [lassign $arguments corner]
        foreach group {cascode switch window data output} {
            foreach seed $seeds {
                puts "$group seed $seed: [summary [group_run $group $seed $corner]]"
            }
        }
    }
    variant {
        set split [lsearch $arguments --]
        set seeds [lassign [lrange $arguments 0 [expr {$split - 1}]] name corner group]
        set sizes {}
        foreach assignment [lrange $arguments [expr {$split + 1}] end] {
            lassign [split $assignment =] device_role size
            dict set sizes $device_role $size
        }
        set netlist [variant_netlist $name $sizes]
        foreach seed $seeds {
            puts "$name $corner $group seed $seed: [summary [group_run $group $seed $corner $netlist $name]]"
        }
    }
    pulse - power {
        # gate_pulse.sp or full_code.sp, no mismatch, on a resized copy of the row;
        # an assignment without a role (wadd=7p) becomes a parameter of the deck
        set assignments [lassign $arguments name corner]
        set sizes {}
        set parameters {}
        foreach assignment $assignments {
            lassign [split $assignment =] key value
            if {[regexp {^(cascode|switch|(window|data|output)_[np])$} $key]} {
                dict set sizes $key $value
            } else {
                append parameters ".param $key=$value\n"
            }
        }
        set netlist [variant_netlist $name $sizes]
        set deck_name [dict get {pulse gate_pulse power full_code} $mode]
        set work [file join $root build match ${mode}_${name}_$corner]
        file mkdir $work
        set deck [split [read_file $here/$deck_name.sp] \n]
        set deck [string map [list \
            ".include build/layout/slices.spice" ".include $root/$netlist" \
            ".include build/" ".include $root/build/" \
            ".include spice/" ".include $root/spice/"] [join [lrange $deck 1 end] \n]]
        regsub -line {^\.options } $deck "$parameters&" deck
        write_file $work/run.sp "$deck_name of $name\n[read_file $root/runs/header_$corner.sp]$deck"
        cd $work
        catch {exec ngspice -b run.sp > run.log 2>@1}
        cd $root
        set printed [read_file $work/run.log]
        if {![regexp -line {^\w+ = } $printed]} {
            error "$deck_name failed in $work"
        }
        # a gate that never reaches 90 % leaves its top figure out
        set figures {}
        foreach line [split $printed \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
                lappend figures "$key=[format %.4g $value]"
            }
        }
        puts "$name $corner [join $assignments]: [join $figures]"
    }
    default {
        puts stderr "usage: tclsh runs/output/match/group.tcl group|study|variant|pulse|power ..."
        exit 2
    }
}
