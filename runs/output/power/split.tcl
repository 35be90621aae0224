# Supply power by gate group: tclsh runs/output/power/split.tcl quadgen|modulator [CORNER]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
cd $root
set env(PDK) ihp-sg13g2
set env(SPICE_USERINIT_DIR) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

proc read_file {path} {
    if {![file isfile $path]} {
        error "split: no $path (make all writes the netlists)"
    }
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

# Lines of one subcircuit, from its .subckt line to its .ends
proc subcircuit {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $name " $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\.ends} $line]} {
                return $lines
            }
        }
    }
    error "split: no subcircuit $name"
}

# Replace the one line that matches pattern by the lines given
proc replace_line {lines pattern replacement} {
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] != 1} {
        error "split: [llength $found] lines match '$pattern' in the bench"
    }
    lreplace $lines $found $found {*}$replacement
}

# The bench deck with the corner, the kit's cells and our cells in front,
# and paths made absolute so that it runs in its own folder
proc bench_deck {title bench corner} {
    global root
    set header [read_file runs/header_$corner.sp]
    set body [lrange [split [read_file $bench] \n] 1 end]
    set body [string map [list \
        ".include benches/" ".include $root/benches/" \
        ".include spice/" ".include $root/spice/"] [join $body \n]]
    if {![regexp -line {^set num_threads=1$} $body]} {
        error "split: $bench does not set num_threads=1"
    }
    set kit $::env(PDK_ROOT)/ihp-sg13g2
    return [split [join [list $title [string trimright $header] \
        ".include $kit/libs.tech/ngspice/models/sg13g2_bondpad.lib" \
        ".option seed=1 rshunt=1e10" \
        ".include \"$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
        ".include cells.spice" \
        $body] \n] \n]
}

proc run_deck {work lines} {
    write_file $work/run.sp [join $lines \n]
    set start [clock seconds]
    cd $work
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1}]
    cd $::root
    set log [read_file $work/run.log]
    if {$failed || ![regexp -line {^split } $log]} {
        error "split: ngspice failed, see $work/run.log"
    }
    puts "split: ngspice took [expr {[clock seconds] - $start}] s"
    return $log
}

# Figures echoed as "split KEY VALUE ..."; a meas that failed left 1e99
proc echoed {log} {
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^split (\S+) (.+)$} $line -> key values]} {
            foreach value $values {
                if {![string is double -strict $value] || $value >= 1e98} {
                    error "split: no figure for $key"
                }
            }
            dict set figures $key $values
        }
    }
    return $figures
}

# meas lines that average a vector into name, checked afterwards
proc average {name vector from to} {
    list "let $name = 1e99" "meas tran $name avg $vector from=$from to=$to"
}

# The smaller of two currents each clipped at zero, the current that flows
# through pull-up and pull-down at once
proc crowbar {up down} {
    list "let up = ($up + abs($up))/2" \
        "let down = ($down + abs($down))/2" \
        "let cross = (up + down - abs(up - down))/2"
}

# quadgen: an ammeter in the vdd and in the vss pin of every gate

set quadgen_groups {
    splitter  {^(split|couple)_}
    mux_phase {^(select_(pos|neg)_(open|close)|merge|phase_small|phase_large)_}
    window    {^window_}
    spine     {^spine_}
    clock     {^(tap_|flop_clock$|gate_clock_|gate_ck[als]_|ck[als]_[0-9])}
    strobe    {^(sclk_n|sample|first|cycle1_flop|strobe_[0-9]|fsel_flop|fsel_n|load_(fast|slow|flop)|divider|divider_hold|divider_next)$}
    latch     {^latch_}
    sign      {^(sign_flop|select_pos|select_neg)_[iq]$}
}
set quadgen_parts {
    select      {^select_(pos|neg)_(open|close)_}
    merge       {^merge_}
    phase_small {^phase_small_}
    phase_large {^phase_large_}
    taps        {^(tap_|flop_clock$|gate_clock_)}
    gates       {^gate_ck[als]_}
    cka         {^cka_[0-9]}
    ckl_cks     {^ck[ls]_[0-9]}
}

proc split_quadgen {corner} {
    global root quadgen_groups quadgen_parts
    set work $root/build/split/quadgen
    file mkdir $work

    set netlist [read_file build/netlist/quadgen.spice]
    set original [subcircuit $netlist quadgen]
    set gates {}
    set lines {}
    foreach line $original {
        if {![regexp {^x(\S+)} $line -> gate]} {
            if {[regexp -nocase {^[a-z]} $line] && ![regexp -nocase {^\.(subckt|ends)} $line]} {
                error "split: quadgen holds '$line', which is no gate"
            }
            lappend lines $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set last [expr {[lindex [lsearch -all -not $words *=*] end] - 1}]
        set pins [lrange $words 1 $last]
        if {"vdd" ni $pins || "vss" ni $pins} {
            error "split: gate $gate has no vdd or vss pin"
        }
        set pins [lmap pin $pins {
            expr {$pin in {vdd vss} ? "${pin}_$gate" : $pin}
        }]
        lappend lines [join [concat [lindex $words 0] $pins [lrange $words $last+1 end]]] \
            "vp_$gate vdd vdd_$gate 0" "vn_$gate vss_$gate vss 0"
        lappend gates $gate
    }
    set cells [string map [list [join $original \n] [join $lines \n]] $netlist]
    foreach other {build/netlist/bias.spice build/netlist/ali_chain.spice build/layout/slices.spice} {
        append cells \n [read_file $other]
    }
    write_file $work/cells.spice $cells

    # every gate in one group, and the parts of a group
    set group_of {}
    foreach gate $gates {
        set matches [lmap {group pattern} $quadgen_groups {
            if {![regexp $pattern $gate]} continue
            set group
        }]
        if {[llength $matches] != 1} {
            error "split: gate $gate falls in [llength $matches] groups"
        }
        dict set group_of $gate [lindex $matches 0]
    }

    # ammeters between the spines and their loads
    set deck [bench_deck "quadgen split at $corner" benches/windows.sp $corner]
    set index [lsearch -regexp $deck {^xquadgen }]
    set words [regexp -all -inline {\S+} [lindex $deck $index]]
    if {[lrange $words 7 8] ne {cki ckq}} {
        error "split: the windows bench's quadgen does not drive cki and ckq"
    }
    set deck [lreplace $deck $index $index \
        [join [lreplace $words 7 8 cki_out ckq_out]] \
        "vspine_i cki_out cki 0" "vspine_q ckq_out ckq 0"]

    set saves {}
    foreach gate $gates {
        lappend saves "save i(v.xquadgen.vp_$gate) i(v.xquadgen.vn_$gate)"
    }
    lappend saves "save i(vspine_i) i(vspine_q)" run
    set deck [replace_line $deck {^run$} $saves]

    # bench: the windows bench's own interval; eight: one whole sample, with
    # the sign change
    set measures {}
    foreach {interval from to} {bench 2.6n 3.35n eight 2.6n 5.9333n} {
        lappend measures {*}[average supply i(vquadgen) $from $to] \
            "let out_i = (i(vspine_i) + abs(i(vspine_i)))/2" \
            "let out_q = (i(vspine_q) + abs(i(vspine_q)))/2" \
            {*}[average load_i out_i $from $to] {*}[average load_q out_q $from $to] \
            "echo \"split supply_$interval \$&supply \$&load_i \$&load_q\""
        foreach gate $gates {
            set up i(v.xquadgen.vp_$gate)
            lappend measures {*}[average pull_up $up $from $to] \
                {*}[crowbar $up i(v.xquadgen.vn_$gate)] \
                {*}[average through cross $from $to] \
                "echo \"split ${gate}_$interval \$&pull_up \$&through\""
        }
    }
    set deck [replace_line $deck {^\.endc$} [concat $measures .endc]]

    set figures [echoed [run_deck $work $deck]]

    # group sums of the pull-up currents, in mA
    array set sum {}
    foreach interval {bench eight} {
        lassign [dict get $figures supply_$interval] supply load_i load_q
        set sum(supply,$interval) [expr {-1e3*$supply}]
        set sum(load,$interval) [expr {1e3*($load_i + $load_q)}]
        foreach gate $gates {
            lassign [dict get $figures ${gate}_$interval] pull_up through
            set keys [list [dict get $group_of $gate]]
            foreach {part pattern} $quadgen_parts {
                if {[regexp $pattern $gate]} {
                    lappend keys $part
                }
            }
            foreach key $keys {
                add sum($key,$interval) [expr {1e3*$pull_up}]
                if {$interval eq "bench"} {
                    add sum($key,crowbar) [expr {1e3*$through}]
                }
            }
        }
    }

    set vdd [supply_voltage $corner]
    set rows {
        splitter    {LO splitters (split_*, couple_*)} 1
        mux_phase   {sign muxes and phase inverters} 1
        select      {  select NAND2s} 0
        merge       {  merge NAND2s} 0
        phase_small {  phase_small inverters} 0
        phase_large {  phase_large inverters} 0
        window      {window NAND2s} 1
        spine       {spine inverters} 1
        load        {  of which the charge of their load} 0
        clock       {chain clock taps, gates and drivers} 1
        taps        {  taps (tap_*, flop_clock, gate_clock_*)} 0
        gates       {  clock gates (gate_cka, gate_ckl, gate_cks)} 0
        cka         {  cka drivers} 0
        ckl_cks     {  ckl and cks drivers} 0
        strobe      {strobe flops and logic, load select, divider} 1
        latch       {enable latches} 1
        sign        {sign flops and select inverters} 1
        supply      {quadgen supply} 0
    }
    set table [list [format "  %-46s %8s  %9s   %s" group "bench mW" "eight mW" "crowbar, bench mW"]]
    foreach {key label with_crowbar} $rows {
        set line [format "  %-46s %8s  %9s" $label \
            [milliwatts $sum($key,bench) $vdd] [milliwatts $sum($key,eight) $vdd]]
        if {$with_crowbar} {
            append line [format "  %9s" [milliwatts $sum($key,crowbar) $vdd]]
        }
        lappend table $line
    }
    return [join $table \n]
}

# Two decimals, without a negative zero
proc two_decimals {value} {
    set text [format %.2f $value]
    if {$text eq "-0.00"} {
        return 0.00
    }
    return $text
}

# mA at the supply as mW
proc milliwatts {current vdd} {
    two_decimals [expr {$current*$vdd}]
}

proc add {name value} {
    upvar 1 $name total
    if {![info exists total]} {
        set total 0
    }
    set total [expr {$total + $value}]
}

proc supply_voltage {corner} {
    if {![regexp -line {^\.param vdd=(\S+)} [read_file runs/header_$corner.sp] -> vdd]} {
        error "split: no vdd in runs/header_$corner.sp"
    }
    return $vdd
}

# modulators: the supply pins of the extracted row's modulator devices on
# one ammeter per group; bulks stay on vdd and vss

set modulator_rails {
    win_i  vdd
    win_q  vdd
    dat_i  vdd
    dat_q  vdd
    out    vdd
    out    vss
    stack_i vss
    stack_q vss
}

# Group of a device line of the row and the rail it takes from, or ""
proc modulator_group {line} {
    if {![regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(n|p)mos} \
            $line -> drain gate source body type]} {
        return ""
    }
    set rail [expr {$type eq "p" ? "vdd" : "vss"}]
    if {$rail ni [list $drain $source]} {
        return ""
    }
    set gate [regsub {^.*\.} $gate ""]
    switch -regexp -- $gate {
        {^cki$} { set group win_i }
        {^ckq$} { set group win_q }
        {^di} { set group [expr {$type eq "p" ? "dat_i" : "stack_i"}] }
        {^dq} { set group [expr {$type eq "p" ? "dat_q" : "stack_q"}] }
        {^[ab]$} { set group out }
        default { return "" }
    }
    return [list $group $rail]
}

proc split_modulator {corner} {
    global root modulator_rails
    set work $root/build/split/modulator
    file mkdir $work

    set ports {}
    foreach {group rail} $modulator_rails {
        lappend ports ${rail}_$group
    }
    set netlist [read_file build/layout/slices.spice]
    set original [subcircuit $netlist slices]
    set lines {}
    set count {}
    foreach line $original {
        if {[regexp {^\.subckt slices } $line]} {
            set line "$line [join $ports]"
        } elseif {[set found [modulator_group $line]] ne ""} {
            lassign $found group rail
            set words [regexp -all -inline {\S+} $line]
            foreach position {1 3} {
                if {[lindex $words $position] eq $rail} {
                    lset words $position ${rail}_$group
                }
            }
            set line [join $words]
            dict incr count ${rail}_$group
        }
        lappend lines $line
    }
    foreach port $ports {
        if {![dict exists $count $port]} {
            error "split: no device of the row on $port"
        }
    }
    set cells [string map [list [join $original \n] [join $lines \n]] $netlist]
    foreach other {build/netlist/quadgen.spice build/netlist/bias.spice build/netlist/ali_chain.spice} {
        append cells \n [read_file $other]
    }
    write_file $work/cells.spice $cells

    set deck [bench_deck "modulator split at $corner" benches/pa_full.sp $corner]
    set index [lsearch -regexp $deck {^xslices }]
    set line [lindex $deck $index]
    if {![regsub { vdd_mod 0 slices } $line " vdd_mod 0 [join [lmap port $ports {string map {vdd_ vdd_mod_ vss_ vss_mod_} $port}]] slices " line]} {
        error "split: the pa_full bench's slices are not on vdd_mod"
    }
    set meters {}
    foreach {group rail} $modulator_rails {
        if {$rail eq "vdd"} {
            lappend meters "vp_$group vdd_mod vdd_mod_$group 0"
        } else {
            lappend meters "vn_$group vss_mod_$group 0 0"
        }
    }
    set deck [lreplace $deck $index $index $line {*}$meters]

    # With the split supplies KLU stopped at the first time point, so this
    # deck runs on ngspice's default solver.
    set deck [replace_line $deck {^\.options method=gear klu$} {".options method=gear"}]

    set currents [lmap {group rail} $modulator_rails {
        expr {$rail eq "vdd" ? "i(vp_$group)" : "i(vn_$group)"}
    }]
    set deck [replace_line $deck {^run$} [list "save [join $currents]" run]]

    set measures {}
    foreach sign {pos neg} {
        set from "\$&t0_$sign"
        set to "\$&t1_$sign"
        set echo "echo \"split $sign \$&pmod_${sign}_mw"
        foreach current $currents {
            set name [string map {( _ ) ""} $current]
            lappend measures {*}[average $name $current $from $to]
            append echo " \$&$name"
        }
        foreach {name up down} {
            nand_a {i(vp_win_i) + i(vp_dat_i)} i(vn_stack_i)
            nand_b {i(vp_win_q) + i(vp_dat_q)} i(vn_stack_q)
            nand_g i(vp_out) i(vn_out)
        } {
            lappend measures {*}[crowbar "($up)" $down] {*}[average $name cross $from $to]
            append echo " \$&$name"
        }
        lappend measures "$echo\""
    }
    # linearize leaves a plot that holds v(rfout) alone, so the figures are
    # taken ahead of it
    set deck [replace_line $deck {^linearize } [concat $measures [list [lsearch -inline -regexp $deck {^linearize }]]]]

    set figures [echoed [run_deck $work $deck]]

    set vdd [supply_voltage $corner]
    set columns {}
    foreach sign {pos neg} {
        set values [lassign [dict get $figures $sign] supply]
        set power {}
        foreach current $currents value [lrange $values 0 [llength $currents]-1] {
            dict set power $current [expr {1e3*$value*$vdd}]
        }
        lassign [lrange $values [llength $currents] end] nand_a nand_b nand_g
        dict set columns $sign [list \
            [two_decimals [dict get $power i(vp_win_i)]] \
            [two_decimals [dict get $power i(vp_win_q)]] \
            [two_decimals [expr {[dict get $power i(vp_dat_i)] + [dict get $power i(vp_dat_q)]}]] \
            [two_decimals [dict get $power i(vp_out)]] [two_decimals $supply] \
            [join [lmap current [list $nand_a $nand_b $nand_g] {
                two_decimals [expr {1e3*$current*$vdd}]
            }] ", "]]
    }
    set labels {
        {window pmos of NAND a (charge node a)}
        {window pmos of NAND b (charge node b)}
        {data pmos}
        {output NAND pmos (charge the switch gate g)}
        {modulator supply}
        {crowbar of NAND a, NAND b and the output NAND}
    }
    set table [list [format "  %-46s %13s %13s" group "positive mW" "negative mW"]]
    foreach label $labels positive [dict get $columns pos] negative [dict get $columns neg] {
        lappend table [format "  %-46s %13s %13s" $label $positive $negative]
    }
    return [join $table \n]
}

lassign $argv part corner
if {$corner eq ""} {
    set corner tt
}
if {$part ni {quadgen modulator}} {
    puts stderr "usage: tclsh runs/output/power/split.tcl quadgen|modulator \[CORNER\]"
    exit 2
}
set table [split_$part $corner]
file mkdir $root/build/split
write_file $root/build/split/${part}_split.txt "$table\n"
puts $table
