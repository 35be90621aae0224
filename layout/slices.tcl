# Magic layout of slices: eight modulator and pa_slice pairs in a row
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slices.tcl

# Device sizes, as in xschem/modulator.sch and xschem/pa_slice.sch (total width, length, fingers)
set clock_n_w 3.0
set clock_p_w 2.0
set clock_l 0.13
set clock_nf 1
set data_n_w 6.0
set data_n_nf 2
set data_p_w 1.0
set data_l 0.13
set data_p_nf 1
set output_w 3.0
set output_l 0.13
set output_nf 2
set switch_w 5.0
set switch_l 0.3
set switch_nf 2
set cascode_w 60.0
set cascode_l 0.5
set cascode_nf 12

# Floorplan (um)
set slice_pitch 13.2
set slices 8
set columns {-4.0 -2.4 -0.8 0.8 2.4 4.2}
set rail_width 0.6
set ring_space 0.95
set rail_space 0.6
set row_space 3.6
set gds_file build/layout/slices.gds

# Drawing helpers

proc at {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

# A vertical wire of width 0.26 centred on x
proc wire {layer x y1 y2 {width 0.26}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Via cuts from metal1 up to metal$top in a column 0.2 wide, with landing metal
proc vias {x y1 y2 top {bottom 1}} {
    for {set level $bottom} {$level < $top} {incr level} {
        wire metal[expr {$level + 1}] $x [expr {$y1 - 0.05}] [expr {$y2 + 0.05}]
        wire via$level $x $y1 $y2 0.2
    }
}

# A via stack whose landing pads meet the minimum metal area
proc pad_vias {x y top {bottom 1}} {
    for {set level [expr {max($bottom, 2)}]} {$level < $top} {incr level} {
        if {$level % 2} {
            rect metal$level [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
        } else {
            wire metal$level $x [expr {$y - 0.3}] [expr {$y + 0.3}]
        }
    }
    rect metal$top [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    vias $x [expr {$y - 0.1}] [expr {$y + 0.1}] $top $bottom
}

# Devices

# Each device is generated once by the kit and placed by its origin. Finger
# strips sit at a pitch of l + 0.38 um; the diffusion centre lies 0.095 um
# from the origin, away from the gate contacts. A guard ring's contacts run
# 0.46 um inside the cell's bounding box, which also holds the ring's well.
proc device {kind model w l nf gate args} {
    global devices
    set finger [expr {$w / $nf}]
    set top [expr {$gate eq "top"}]
    set before [cellname list children slices]
    box values 0 0 0 0
    magic::gencell sg13g2::$model probe_$kind w $finger l $l nf $nf \
        topc $top botc [expr {!$top}] viasrc 0 viadrn 0 doports 0 {*}$args
    set cell [lindex [lmap child [cellname list children slices] {
        expr {$child in $before ? [continue] : $child}
    }] 0]
    select cell probe_$kind
    lassign [box values] x1 y1 x2 y2
    delete
    set pitch [expr {$l + 0.38}]
    set shift [expr {$top ? -0.095 : 0.095}]
    set strip [expr {$finger / 2 - 0.07}]
    set contact [expr {$finger / 2 + 0.22}]
    dict set devices $kind [dict create cell $cell nf $nf pitch $pitch \
        strip [list [expr {$shift - $strip}] [expr {$shift + $strip}]] \
        gate [expr {$top ? $shift + $contact : $shift - $contact}] \
        ring [list [expr {($x2 - $x1) / 2 - 0.46}] [expr {($y2 - $y1) / 2 - 0.46}]]]
}

proc place {kind name x y} {
    global devices
    box values 0 0 0 0
    getcell [dict get $devices $kind cell] child 0 0 parent ${x}um ${y}um
    identify $name
}

# Strip i of a device at x: its centre, and its bottom and top in y
proc strip_x {kind x i} {
    global devices
    set nf [dict get $devices $kind nf]
    expr {$x + ($i - $nf / 2.0) * [dict get $devices $kind pitch]}
}

proc strip_y {kind y end} {
    global devices
    expr {$y + [lindex [dict get $devices $kind strip] [expr {$end eq "top"}]]}
}

proc gate_y {kind y} {
    global devices
    expr {$y + [dict get $devices $kind gate]}
}

# Origin that puts the diffusion's top (nmos) or bottom (pmos) edge at edge
proc origin_y {kind edge} {
    global devices
    set strip [dict get $devices $kind strip]
    set half [expr {([lindex $strip 1] - [lindex $strip 0]) / 2 + 0.07}]
    set centre [expr {([lindex $strip 1] + [lindex $strip 0]) / 2}]
    if {[dict get $devices $kind gate] > 0} {
        return [expr {$edge - $half - $centre}]
    }
    return [expr {$edge + $half - $centre}]
}

# Build

load slices
box values 0 0 0 0

# The rings are pushed out because the kit's spacing on the side without gate
# contacts leaves the ring's pSD too close to the gates (pSD.j, pSD.j1).
device clock_n sg13_lv_nmos $clock_n_w $clock_l $clock_nf top viagate 0
device clock_p sg13_lv_pmos $clock_p_w $clock_l $clock_nf bottom viagate 0
device data_n sg13_lv_nmos $data_n_w $data_l $data_n_nf top viagate 0
device data_p sg13_lv_pmos $data_p_w $data_l $data_p_nf bottom viagate 0
device output_n sg13_lv_nmos $output_w $output_l $output_nf top viagate 0
device output_p sg13_lv_pmos $output_w $output_l $output_nf bottom viagate 0
device switch sg13_lv_nmos $switch_w $switch_l $switch_nf top guard 1 viagate 100 set_y_to_guard 0.45
device cascode sg13_hv_nmos $cascode_w $cascode_l $cascode_nf bottom guard 1 viagate 100 set_y_to_guard 0.45

# Heights from the cascode up: switch, vss rail, nmos row, gap, pmos row, vdd rail, ports
set cascode_y 0.0
set cascode_ring [expr {[lindex [dict get $devices cascode ring] 1] + 0.15}]
set switch_ring [expr {[lindex [dict get $devices switch ring] 1] + 0.15}]
set switch_y [expr {$cascode_y + $cascode_ring + $ring_space + $switch_ring}]
set vcas_rail [list [expr {$cascode_y - $cascode_ring - $rail_space - $rail_width}] \
    [expr {$cascode_y - $cascode_ring - $rail_space}]]
set vss_rail [list [expr {$switch_y + $switch_ring + $rail_space}] \
    [expr {$switch_y + $switch_ring + $rail_space + $rail_width}]]
set nmos_top [expr {[lindex $vss_rail 1] + $row_space}]
set pmos_bottom [expr {$nmos_top + $row_space}]
set pmos_height [expr {max($clock_p_w / $clock_nf, $data_p_w / $data_p_nf, $output_w / $output_nf)}]
set vdd_rail [list [expr {$pmos_bottom + $pmos_height + $rail_space}] \
    [expr {$pmos_bottom + $pmos_height + $rail_space + $rail_width}]]
set port_top [expr {[lindex $vdd_rail 1] + 0.8}]

# Modulator columns: clock and data gates of each input NAND, then the output NAND
set kinds {clock data clock data output output}
foreach kind {clock data output} {
    set row_n($kind) [origin_y ${kind}_n $nmos_top]
    set row_p($kind) [origin_y ${kind}_p $pmos_bottom]
}

# Gap tracks, from the pmos row down. The clocks are narrow Metal4 over the
# Metal3 tracks a and b, which keeps the load that every unit adds to a window
# spine low, and a and b run between them to cut the coupling between the spines.
set track(cki) [expr {$pmos_bottom - 0.9}]
set track(a) [expr {$pmos_bottom - 1.5}]
set track(b) [expr {$pmos_bottom - 2.1}]
set track(ckq) [expr {$pmos_bottom - 2.7}]

proc column_devices {s xc} {
    global columns kinds row_n row_p
    foreach offset $columns kind $kinds c {1 2 3 4 5 6} {
        set x [expr {$xc + $offset}]
        place ${kind}_n n${s}_$c $x $row_n($kind)
        place ${kind}_p p${s}_$c $x $row_p($kind)
    }
}

proc stack_devices {s xc} {
    global cascode_y switch_y columns devices
    place cascode c${s} $xc $cascode_y
    place switch w${s} [switch_x $xc] $switch_y
}

# The switch sits under the left drain strip of the output NAND, so g drops straight down
proc switch_x {xc} {
    global columns
    strip_x output_n [expr {$xc + [lindex $columns 4]}] 0
}

# Metal1 span of the gate wire of a column, wider where the nmos has two fingers
proc gate_span {kind} {
    global devices
    if {[dict get $devices ${kind}_n nf] > 1} {
        return {-0.385 0.65}
    }
    return {-0.2 0.4}
}

# Strips of the data nmos: drains on the series node, sources on vss
proc data_strips {} {
    global devices
    set nf [dict get $devices data_n nf]
    if {$nf == 1} {
        return {0 1}
    }
    set drains {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend [expr {$i % 2 ? "drains" : "sources"}] $i
    }
    return [list $drains $sources]
}

# Real slice wiring

proc slice_wiring {s xc k} {
    global columns kinds row_n row_p track vss_rail vdd_rail port_top
    global nmos_top pmos_bottom cascode_y switch_y vcas_rail devices

    set x [lmap offset $columns {expr {$xc + $offset}}]
    lassign $x x1 x2 x3 x4 x5 x6

    # gates: one metal1 wire from each nmos contact to the pmos contact above
    foreach xg $x kind $kinds {
        lassign [gate_span $kind] left right
        rect metal1 [expr {$xg + $left}] [expr {[gate_y ${kind}_n $row_n($kind)] - 0.08}] \
            [expr {$xg + $right}] [expr {[gate_y ${kind}_p $row_p($kind)] + 0.08}]
    }

    # input NANDs: a = nand(cki, di) in columns 1 and 2, b = nand(ckq, dq) in 3 and 4
    foreach {xc_clock xc_data clock net data} [list $x1 $x2 cki a di $x3 $x4 ckq b dq] {
        # tops of the nmos and bottoms of the pmos are aligned, so the shorter device sets the ends
        set n_low [expr {max([strip_y clock_n $row_n(clock) bottom], [strip_y data_n $row_n(data) bottom])}]
        set n_high [strip_y clock_n $row_n(clock) top]
        set p_low [strip_y clock_p $row_p(clock) bottom]

        # output node: both pmos drains and the top nmos drain
        set xa [strip_x clock_n $xc_clock 0]
        vias $xa [expr {$n_high - 0.45}] [expr {$n_high - 0.05}] 2
        vias $xa [expr {$p_low + 0.05}] [expr {$p_low + 0.45}] 2
        wire metal2 $xa [expr {$n_high - 0.5}] [expr {$p_low + 0.5}]
        set xb [strip_x data_p $xc_data 0]
        vias $xb [expr {$p_low + 0.05}] [expr {$p_low + 0.45}] 2
        wire metal2 $xb [expr {$track($net) - 0.3}] [expr {$p_low + 0.5}]
        pad_vias $xa $track($net) 3 2
        pad_vias $xb $track($net) 3 2

        # series node between the nmos pair, on the data nmos drain strips
        lassign [data_strips] drains sources
        set xm [strip_x clock_n $xc_clock 1]
        vias $xm [expr {$n_low + 0.05}] [expr {$n_low + 0.45}] 2
        foreach i $drains {
            vias [strip_x data_n $xc_data $i] [expr {$n_low + 0.05}] [expr {$n_low + 0.45}] 2
        }
        rect metal2 [expr {$xm - 0.13}] $n_low \
            [expr {[strip_x data_n $xc_data [lindex $drains end]] + 0.13}] [expr {$n_low + 0.5}]

        # supplies
        wire metal1 [strip_x clock_p $xc_clock 1] [strip_y clock_p $row_p(clock) top] [lindex $vdd_rail 0]
        wire metal1 [strip_x data_p $xc_data 1] [strip_y data_p $row_p(data) top] [lindex $vdd_rail 0]
        foreach i $sources {
            wire metal1 [strip_x data_n $xc_data $i] [lindex $vss_rail 1] [strip_y data_n $row_n(data) bottom]
        }

        # clock from its row track, data from its port above the vdd rail
        pad_vias [expr {$xc_clock + 0.255}] $track($clock) 4
        set yd [expr {[gate_y data_p $row_p(data)] - 0.45}]
        vias [expr {$xc_data + 0.255}] [expr {$yd - 0.1}] [expr {$yd + 0.1}] 2
        wire metal2 [expr {$xc_data + 0.255}] [expr {$yd - 0.15}] $port_top
        box values [at [expr {$xc_data + 0.125}]] [at [expr {$port_top - 0.4}]] \
            [at [expr {$xc_data + 0.385}]] [at $port_top]
        label ${data}\[$k\] c metal2
    }

    # output NAND: g = nand(a, b) in columns 5 and 6
    set yn $row_n(output)
    set yp $row_p(output)
    set n_low [strip_y output_n $yn bottom]
    set n_high [strip_y output_n $yn top]
    set p_low [strip_y output_p $yp bottom]
    set p_high [strip_y output_p $yp top]
    set last [dict get $devices output_n nf]

    # g: every pmos drain strip, and the outer strips of the top nmos
    set pmos_drains {}
    foreach xg [list $x5 $x6] {
        for {set i 0} {$i <= $last} {incr i 2} {
            lappend pmos_drains [strip_x output_p $xg $i]
        }
    }
    foreach xs $pmos_drains {
        vias $xs [expr {$p_low + 0.05}] [expr {$p_low + 0.45}] 2
    }
    rect metal2 [expr {[lindex $pmos_drains 0] - 0.13}] $p_low \
        [expr {[lindex $pmos_drains end] + 0.13}] [expr {$p_low + 0.5}]
    for {set i 0} {$i <= $last} {incr i 2} {
        vias [strip_x output_n $x5 $i] [expr {$n_high - 0.45}] [expr {$n_high - 0.05}] 2
    }
    rect metal2 [expr {[strip_x output_n $x5 0] - 0.13}] [expr {$n_high - 0.5}] \
        [expr {[strip_x output_n $x5 $last] + 0.13}] $n_high
    set xg [strip_x output_n $x5 0]
    wire metal2 $xg [expr {[gate_y switch $switch_y] - 0.15}] [expr {$p_low + 0.5}]

    # series node, and the bottom nmos sources to vss
    for {set i 1} {$i < $last} {incr i 2} {
        vias [strip_x output_n $x5 $i] [expr {$n_low + 0.05}] [expr {$n_low + 0.45}] 2
        vias [strip_x output_n $x6 $i] [expr {$n_low + 0.05}] [expr {$n_low + 0.45}] 2
    }
    rect metal2 [expr {[strip_x output_n $x5 1] - 0.13}] $n_low \
        [expr {[strip_x output_n $x6 [expr {$last - 1}]] + 0.13}] [expr {$n_low + 0.5}]
    for {set i 0} {$i <= $last} {incr i 2} {
        wire metal1 [strip_x output_n $x6 $i] [lindex $vss_rail 1] $n_low
    }
    for {set i 1} {$i < $last} {incr i 2} {
        foreach xg [list $x5 $x6] {
            wire metal1 [strip_x output_p $xg $i] $p_high [lindex $vdd_rail 0]
        }
    }

    # a and b from their tracks to the output NAND gates
    pad_vias [expr {$x5 + 0.51}] $track(a) 3
    pad_vias [expr {$x6 + 0.51}] $track(b) 3
    rect metal3 [expr {$x1 - 0.4}] [expr {$track(a) - 0.15}] [expr {$x5 + 0.8}] [expr {$track(a) + 0.15}]
    rect metal3 [expr {$x3 - 0.4}] [expr {$track(b) - 0.15}] [expr {$x6 + 0.8}] [expr {$track(b) + 0.15}]

    stack_wiring $xc
}

# Switch and cascode: g onto the switch gate, mid between them, drain up to the bus
proc stack_wiring {xc {dummy 0}} {
    global devices switch_y cascode_y vcas_rail vss_rail

    set xs [switch_x $xc]
    set nf [dict get $devices switch nf]
    lassign [dict get $devices switch ring] ring_x ring_y
    set low [strip_y switch $switch_y bottom]
    set high [strip_y switch $switch_y top]
    set yg [gate_y switch $switch_y]

    # switch gate contacts joined on metal2
    rect metal2 [expr {[strip_x switch $xs 0] + 0.1}] [expr {$yg - 0.15}] \
        [expr {[strip_x switch $xs $nf] - 0.1}] [expr {$yg + 0.15}]

    # outer strips are sources, tied across to the guard ring
    foreach i [list 0 $nf] side {-1 1} {
        set xo [strip_x switch $xs $i]
        rect metal1 $xo [expr {$switch_y - 0.2}] [expr {$xs + $side * ($ring_x + 0.08)}] [expr {$switch_y + 0.2}]
    }

    # guard rings to the vss rail
    rect metal1 [expr {$xs + 0.6}] [expr {$switch_y + $ring_y}] [expr {$xs + 1.2}] [lindex $vss_rail 0]
    lassign [dict get $devices cascode ring] cring_x cring_y
    rect metal1 [expr {$xs + 0.6}] [expr {$cascode_y + $cring_y}] [expr {$xs + 1.2}] [expr {$switch_y - $ring_y}]

    # switch drain (middle strips) down to the cascode sources
    set cnf [dict get $devices cascode nf]
    set clow [strip_y cascode $cascode_y bottom]
    set chigh [strip_y cascode $cascode_y top]
    set mid_y [expr {$chigh - 0.6}]
    for {set i 1} {$i < $nf} {incr i 2} {
        vias [strip_x switch $xs $i] [expr {$low + 0.05}] [expr {$low + 0.45}] 2
        wire metal2 [strip_x switch $xs $i] [expr {$mid_y - 0.05}] [expr {$low + 0.5}]
    }
    set first [expr {$dummy ? 0 : 1}]
    set step [expr {$dummy ? 1 : 2}]
    for {set i $first} {$i <= $cnf} {incr i $step} {
        vias [strip_x cascode $xc $i] [expr {$mid_y + 0.05}] [expr {$mid_y + 0.45}] 2
    }
    rect metal2 [expr {[strip_x cascode $xc $first] - 0.13}] $mid_y \
        [expr {[strip_x cascode $xc [expr {$cnf - $first}]] + 0.13}] [expr {$mid_y + 0.5}]

    # cascode gate contacts joined on metal2
    set ycg [gate_y cascode $cascode_y]
    rect metal2 [expr {[strip_x cascode $xc 0] + 0.2}] [expr {$ycg - 0.15}] \
        [expr {[strip_x cascode $xc $cnf] - 0.2}] [expr {$ycg + 0.15}]

    if {$dummy} {
        # every terminal to vss: gate bar up to the strip bar, switch gate up to the vss rail
        wire metal2 [strip_x cascode $xc 0.5] $ycg [expr {$mid_y + 0.25}]
        wire metal2 $xs [expr {$low + 0.25}] $yg
        wire metal2 $xs $yg [lindex $vss_rail 1]
        vias $xs [expr {[lindex $vss_rail 0] + 0.1}] [expr {[lindex $vss_rail 1] - 0.1}] 2
        return
    }

    # g from the modulator lands on the switch gate bar (drawn with the modulator)

    # cascode gates to vcas
    wire metal2 [strip_x cascode $xc 0.5] [lindex $vcas_rail 1] $ycg

    # cascode drains: a via column on every even strip up to the metal5 bus
    for {set i 0} {$i <= $cnf} {incr i 2} {
        vias [strip_x cascode $xc $i] [expr {$clow + 0.3}] [expr {$mid_y - 0.45}] 5
    }
}

# Dummy slice: the same devices with every terminal on a supply

proc dummy_wiring {xc} {
    global columns kinds row_n row_p vss_rail vdd_rail devices

    foreach offset $columns kind $kinds {
        set xg [expr {$xc + $offset}]
        set yn $row_n($kind)
        set yp $row_p($kind)
        for {set i 0} {$i <= [dict get $devices ${kind}_n nf]} {incr i} {
            wire metal1 [strip_x ${kind}_n $xg $i] [lindex $vss_rail 1] [strip_y ${kind}_n $yn bottom]
        }
        for {set i 0} {$i <= [dict get $devices ${kind}_p nf]} {incr i} {
            wire metal1 [strip_x ${kind}_p $xg $i] [strip_y ${kind}_p $yp top] [lindex $vdd_rail 0]
        }
        lassign [gate_span $kind] left right
        set left [expr {$xg + $left}]
        set right [expr {$xg + $right}]
        set xv [expr {[dict get $devices ${kind}_n nf] == 1 ? $xg + 0.255 : $xg + 0.51}]

        # nmos gate down to vss, pmos gate up to vdd, each through metal2
        set gn [gate_y ${kind}_n $yn]
        rect metal1 $left [expr {$gn - 0.08}] $right [expr {$gn + 0.7}]
        vias $xv [expr {$gn + 0.3}] [expr {$gn + 0.6}] 2
        wire metal2 $xv [lindex $vss_rail 0] [expr {$gn + 0.65}]
        vias $xv [expr {[lindex $vss_rail 0] + 0.1}] [expr {[lindex $vss_rail 1] - 0.1}] 2
        set gp [gate_y ${kind}_p $yp]
        rect metal1 $left [expr {$gp - 0.7}] $right [expr {$gp + 0.08}]
        vias $xv [expr {$gp - 0.6}] [expr {$gp - 0.3}] 2
        wire metal2 $xv [expr {$gp - 0.65}] [lindex $vdd_rail 1]
        vias $xv [expr {[lindex $vdd_rail 0] + 0.1}] [expr {[lindex $vdd_rail 1] - 0.1}] 2
    }
    stack_wiring $xc 1
}

# Row: dummy, slices 0 to 7 from left to right, dummy

for {set s 0} {$s < $slices + 2} {incr s} {
    set xc [expr {$s * $slice_pitch}]
    column_devices $s $xc
    stack_devices $s $xc
    if {$s == 0 || $s == $slices + 1} {
        dummy_wiring $xc
    } else {
        slice_wiring $s $xc [expr {$s - 1}]
    }
}

# Rails, tracks and bus along the row

set west [expr {-$slice_pitch / 2 + 0.3}]
set east [expr {($slices + 1.5) * $slice_pitch - 0.3}]
lassign [dict get $devices cascode ring] cring_x cring_y

rect metal1 $west [lindex $vss_rail 0] $east [lindex $vss_rail 1]
rect psc [expr {$west + 0.2}] [expr {[lindex $vss_rail 0] + 0.15}] [expr {$east - 0.2}] [expr {[lindex $vss_rail 1] - 0.15}]
rect metal1 $west [lindex $vdd_rail 0] $east [lindex $vdd_rail 1]
rect nsc [expr {$west + 0.6}] [expr {[lindex $vdd_rail 0] + 0.15}] [expr {$east - 0.6}] [expr {[lindex $vdd_rail 1] - 0.15}]
rect nwell $west [expr {$pmos_bottom - 0.4}] $east [expr {[lindex $vdd_rail 1] + 0.3}]
rect metal2 $west [lindex $vcas_rail 0] $east [lindex $vcas_rail 1]
# The clock tracks cover the real slices only, each over its whole width.
set clock_west [expr {$slice_pitch + [lindex $columns 0] - 1.0}]
set clock_east [expr {$slices * $slice_pitch + [lindex $columns end] + 1.0}]
foreach clock {cki ckq} {
    rect metal4 $clock_west [expr {$track($clock) - 0.1}] $clock_east [expr {$track($clock) + 0.1}]
}
rect metal5 $west [expr {$cascode_y - $cring_y + 0.2}] $east [expr {$cascode_y + 1.6}]

# Port labels

set middle [expr {($slices + 1) * $slice_pitch / 2}]
foreach {name layer y1 y2} [list \
        vss metal1 {*}$vss_rail \
        vdd metal1 {*}$vdd_rail \
        vcas metal2 {*}$vcas_rail \
        cki metal4 [expr {$track(cki) - 0.1}] [expr {$track(cki) + 0.1}] \
        ckq metal4 [expr {$track(ckq) - 0.1}] [expr {$track(ckq) + 0.1}] \
        drain metal5 [expr {$cascode_y - 1.0}] [expr {$cascode_y + 1.0}]] {
    box values [at $west] [at $y1] [at [expr {$west + 1.0}]] [at $y2]
    if {$name in {cki ckq}} {
        box values [at $clock_west] [at $y1] [at [expr {$clock_west + 1.0}]] [at $y2]
    }
    if {$name eq "drain"} {
        box values [at [expr {$middle - 1.0}]] [at $y1] [at [expr {$middle + 1.0}]] [at $y2]
    }
    label $name c $layer
}

# Write

select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "wrote $gds_file"
quit -noprompt
