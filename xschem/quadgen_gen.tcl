#!/usr/bin/env tclsh
# Writes xschem/quadgen.sch from the gate list below: tclsh xschem/quadgen_gen.tcl
# quadgen.sch is generated, so sizes and nets are changed here.

set here [file dirname [file normalize [info script]]]

# Pin offsets of the gate symbols
set pins(inv)      {a {-60 0} y {60 0} vdd {0 -80} vss {0 80}}
set pins(nand2)    {a {-60 -20} b {-60 20} y {60 0} vdd {0 -80} vss {0 80}}
set pins(nor2)     {a {-60 -20} b {-60 20} y {60 0} vdd {0 -80} vss {0 80}}
set pins(tinv)     {a {-60 0} en {-60 -40} enb {-60 40} y {60 0} vdd {0 -100} vss {0 100}}
set pins(tspc_dff) {d {-60 -20} ck {-60 20} q {60 0} vdd {0 -60} vss {0 60}}
set pins(tgate)    {a {-60 0} y {60 0} en {0 -60} enb {0 60} vdd {80 -40} vss {80 40}}

set lines {}
set label 0
array set netpins {}

proc emit {text} {
    global lines
    lappend lines $text
}

proc note {x y text {size 0.2}} {
    emit "T {$text} $x $y 0 0 $size $size {}"
}

# One gate: cell, name, position, sizes (wn wp ng, or {} for a flop),
# nets in the order of the cell's signal pins, and the reason for its size
proc gate {cell name x y sizes nets reason} {
    global pins netpins
    set attributes "name=x$name"
    if {$cell eq "tspc_dff"} {
        if {$sizes ne ""} {
            append attributes " s=$sizes"
        }
    } elseif {$cell eq "tgate"} {
        lassign $sizes wn wp
        append attributes " wn=${wn}u wp=${wp}u"
    } elseif {$sizes ne ""} {
        lassign $sizes wn wp ng
        append attributes " wn=${wn}u wp=${wp}u ng=$ng"
    }
    append attributes " m='m'"
    emit "C {$cell.sym} $x $y 0 0 {$attributes}"
    set signals [lsearch -all -inline -not -regexp [dict keys $pins($cell)] {^vdd$|^vss$}]
    foreach pin [concat $signals {vdd vss}] net [concat $nets {vdd vss}] {
        lassign [dict get $pins($cell) $pin] dx dy
        lappend netpins($net) [list [expr {$x + $dx}] [expr {$y + $dy}] [expr {$dx > 0}]]
    }
    if {$reason ne ""} {
        note [expr {$x - 60}] [expr {$y + 110}] $reason 0.16
    }
}

# A net of one output and one input on the same row is drawn as a wire,
# every other net as labels at its pins.
proc connect {} {
    global netpins label
    foreach net [lsort [array names netpins]] {
        set ends $netpins($net)
        if {[llength $ends] == 2 && $net ni {vdd vss}} {
            lassign $ends first second
            lassign $first x1 y1 out1
            lassign $second x2 y2 out2
            if {$y1 == $y2 && $out1 != $out2 && abs($x2 - $x1) <= 400} {
                emit "N $x1 $y1 $x2 $y2 {lab=$net}"
                emit "C {lab_wire.sym} [expr {($x1 + $x2) / 2}] $y1 0 0 {name=l[incr label] lab=$net}"
                continue
            }
        }
        foreach end $ends {
            lassign $end x y out
            set flip [expr {$out ? 2 : 0}]
            emit "C {lab_pin.sym} $x $y $flip 0 {name=l[incr label] lab=$net}"
        }
    }
}

# Sizes in um (wn wp fingers), L = 0.13 um throughout
# The window NAND2 and the spine run at a fanout near two, because a 104 ps
# pulse through a fanout of three came out as a runt at slow_hot. At the
# slow corners a slow falling edge turns a pmos on late, so every edge that
# closes a window came late and the windows grew to 150 to 180 ps. The muxes
# are sharpened for this, and the closing phase falls through a stronger nmos
# (runs/clocking/window_sizing, variant H).
set size(split_first)       {8 18 1}
set size(split_last)        {13 31 2}
set size(split_single)      {5 17 1}
set size(split_couple)      {2 4 1}
set size(select_gate)       {6 8 1}
set size(merge_gate)        {12 16 1}
set size(phase_small)       {14 28 2}
set size(phase_large)       {64 104 8}
set size(window)            {170 210 17}
set size(spine)             {210 480 42}
set size(tap_first)         {8 16 2}
set size(tap_clock)         {16 32 2}
set size(flop_clock)        {12 36 2}
set size(strobe_flop)       2
set size(select_pass)       {2 2}
set size(tap_second)        {14 28 2}
set size(gate)              {8 8 1}
set size(cka_1)             {6 12 1}
set size(cka_2)             {22 44 4}
set size(cka_3)             {64 128 12}
set size(ckl_1)             {6 12 1}
set size(ckl_2)             {6 12 1}
set size(ckl_3)             {18 36 3}
set size(cks)               {2 4 1}
set size(logic)             {3 6 1}
set size(logic_nor)         {4 12 1}
set size(latch_i)           {8 16 1}
set size(latch_q)           {8 16 1}
set size(latch_out)         {4 8 1}
set size(keeper)            {1 2 1}
set size(select)            {4 8 1}

# Ports
set y -200
foreach {kind port} {ipin lo_i ipin lo_q ipin sclk ipin fsel ipin sign_i ipin sign_q
                     opin ck_i opin ck_q opin cka_i opin cka_q opin ckl_i opin ckl_q
                     iopin vdd iopin vss} {
    emit "C {$kind.sym} -600 $y 0 0 {name=p[incr label] lab=$port}"
    incr y 40
}

# LO splitters
# t keeps the LO polarity after two inverters and c inverts it in one. A
# cross-coupled pair ties t and c together, so their edges cross at the same
# time at every corner and the window width does not depend on the split.
note 0 -300 "LO splitters: t keeps the LO polarity, c inverts it" 0.3
set y 0
foreach path {i q} {
    gate inv split_first_$path 0 $y $size(split_first) [list lo_$path lo_${path}_n] "t side, first stage"
    gate inv split_second_$path 300 $y $size(split_last) [list lo_${path}_n lo_${path}_t] "two muxes and a tap"
    gate inv split_single_$path 300 [expr {$y + 200}] $size(split_single) [list lo_$path lo_${path}_c] "c side, one stage, pmos sized so that c rises with t"
    gate inv couple_tc_$path 600 [expr {$y + 100}] $size(split_couple) [list lo_${path}_t lo_${path}_c] "aligns c to t"
    gate inv couple_ct_$path 600 [expr {$y + 300}] $size(split_couple) [list lo_${path}_c lo_${path}_t] "aligns t to c"
    incr y 450
}

# Sign selection on the 50% phases
# A mux is two levels of NAND2, whose pmos are 1.25 times the stacked nmos
# so that rise and fall match at every corner; a tristate mux rose 36 ps
# slower than it fell at slow_hot. The four phase paths are copies of one
# another up to the window NAND2, and the polarity of each phase is chosen
# at the splitter, whose t and c edges are tied together.
note 1000 -300 "sign selection: NAND2 muxes, 50% phases only" 0.3
set y 0
foreach {out pos neg sign} {
    open_i  lo_i_t lo_i_c i
    close_i lo_q_c lo_q_t i
    open_q  lo_q_t lo_q_c q
    close_q lo_i_t lo_i_c q
} {
    gate nand2 select_pos_$out 1000 $y $size(select_gate) [list $pos pos_$sign select_pos_$out] "passes for a positive sign, sharp edges into the merge"
    gate nand2 select_neg_$out 1000 [expr {$y + 250}] $size(select_gate) [list $neg neg_$sign select_neg_$out] "passes for a negative sign"
    set row [expr {$y + 125}]
    gate nand2 merge_$out 1350 $row $size(merge_gate) [list select_pos_$out select_neg_$out mux_$out] "merges the two, fanout near one so its fall is steep"
    gate inv phase_small_$out 1650 $row $size(phase_small) [list mux_$out phase_${out}_n] "taper of four"
    gate inv phase_large_$out 1950 $row $size(phase_large) [list phase_${out}_n phase_$out] "drives one window gate input, nmos wide so a closing phase falls fast"
    incr y 550
}

# Windows: the 25% pulse exists only between the window NAND2 and the spine
note 2950 -300 "windows: NAND2 of the two phases, then the spine driver" 0.3
set y 0
foreach {path spine} {i ck_i q ck_q} {
    gate nand2 window_$path 3000 $y $size(window) [list phase_open_$path phase_close_$path window_${path}_n] "opening phase on the input next to y"
    gate inv spine_$path 3300 $y $size(spine) [list window_${path}_n $spine] "120 window inputs and their wire, fanout of two, pmos wide so narrow windows reach the rail"
    incr y 1100
}

# Clock taps from the splitters
# Every splitter output drives one tap inverter, so all four see the same load.
# The strobe flops are clocked from lo_q_c, two stages ahead of k90, so that
# their outputs settle early in the low phase of k90 at slow_hot.
note 0 1000 "clock taps: k90 and k180 time the enable latches, ck90 and ck180 the gates" 0.3
gate inv tap_first_q 0 1100 $size(tap_clock) {lo_q_t k270} "one tap on each splitter output"
gate inv tap_second_q 300 1100 $size(tap_second) {k270 k90} "three gates and the latches"
gate inv tap_first_i 0 1300 $size(tap_clock) {lo_i_c k0} "one tap on each splitter output"
gate inv tap_second_i 300 1300 $size(tap_second) {k0 k180} "three gates and the latches"

gate inv flop_clock 0 1500 $size(flop_clock) {lo_q_c ck90} "seven flop clocks and the I gates; wide pmos against the slow fall of lo_q_c, so cka_i reaches the rail at slow_hot"
gate inv gate_clock_q 0 1700 $size(tap_clock) {lo_i_t ck180} "the Q gates, two stages ahead of k180"
gate inv gate_clock_load 300 1700 $size(tap_first) {ck180 ck180_n} "as the seven flop clocks on ck90"

# Chain clock gates: cka every enabled cycle, ckl on the load cycle, cks on the sign cycle
note 1000 2200 "chain clock gates and drivers, the ckl drivers are scaled to the same delay" 0.3
set y 2300
# The gates take the early clocks, so a chain clock edge comes about two
# stages earlier than k90 and k180 and the taps settle between the windows.
# The latches still switch on k270 and k0, before the enables move.
foreach {path clock} {i ck90 q ck180} {
    foreach kind {cka ckl} {
        gate nand2 gate_${kind}_$path 1000 $y $size(gate) [list $clock en${kind}_$path ${kind}_${path}_g] "like the other chain gate"
        gate inv ${kind}_1_$path 1300 $y $size(${kind}_1) [list ${kind}_${path}_g ${kind}_${path}_1] ""
        gate inv ${kind}_2_$path 1600 $y $size(${kind}_2) [list ${kind}_${path}_1 ${kind}_${path}_2] ""
        gate inv ${kind}_3_$path 1900 $y $size(${kind}_3) [list ${kind}_${path}_2 ${kind}_$path] [expr {$kind eq "cka" ? "105 flop clocks and wire" : "15 flop clocks and wire"}]
        incr y 250
    }
    gate nand2 gate_cks_$path 1000 $y $size(gate) [list [string map {ck k} $clock] encks_$path cks_${path}_g] "on k90 or k180, after its latch has closed"
    gate inv cks_1_$path 1300 $y $size(cks) [list cks_${path}_g cks_${path}_1] "delay, so the sign edge stays 2.5 cycles after sclk at fast_cold"
    gate inv cks_2_$path 1600 $y $size(cks) [list cks_${path}_1 cks_${path}_2] ""
    gate inv cks_3_$path 1900 $y $size(cks) [list cks_${path}_2 cks_$path] "one flop clock"
    incr y 300
}

# Sample clock detection and strobes, all flops on ck90
# The strobe flops are twice the chain flop and the load select is a pair of
# pass gates, so that a strobe passes its enable latch within the cycle at
# slow_hot, where the chain flop takes about 0.55 cycle from clock to output.
# r1 is sclk sampled once. cycle1 is high in the first cycle after sclk rose,
# and strobe_2 and strobe_3 shift it on, so each strobe lasts exactly one
# cycle. Every flop input is at most two gates from a flop output, which
# leaves the whole low phase of ck90 to the enable latches at slow_hot.
note 0 3740 "sclk detection, divider and strobes, flops on ck90" 0.3
gate inv sclk_n 0 3900 $size(logic) {sclk sclk_n} ""
gate tspc_dff sample 400 3900 $size(strobe_flop) {sclk ck90 r1} "sclk sampled"
gate nor2 first 800 3900 $size(logic_nor) {sclk_n r1 first_next} "sclk high, not yet sampled"
gate tspc_dff cycle1_flop 1200 3900 $size(strobe_flop) {first_next ck90 cycle1} "high in cycle 1"
gate tspc_dff strobe_2 1600 3900 $size(strobe_flop) {cycle1 ck90 sign_strobe} "cycle 2, sign edge"
gate tspc_dff strobe_3 2000 3900 $size(strobe_flop) {sign_strobe ck90 strobe3} "cycle 3"
gate tspc_dff fsel_flop 0 4200 $size(strobe_flop) {fsel ck90 fsel_r} "fsel retimed"
gate inv fsel_n 400 4200 $size(logic) {fsel_r fsel_rn} ""
gate tgate load_fast 900 4200 $size(select_pass) {sign_strobe load_next fsel_r fsel_rn} "passes the sign strobe at fsel = 1"
gate tgate load_slow 1300 4200 $size(select_pass) {strobe3 load_next fsel_rn fsel_r} "passes strobe 3 at fsel = 0"
gate tspc_dff load_flop 2000 4200 $size(strobe_flop) {load_next ck90 load} "cycle 3 at fsel = 1, 4 at fsel = 0"
gate nor2 divider_hold 800 4500 $size(logic_nor) {fsel_r cycle1 divider_hold} "neither fsel nor cycle 1"
gate nand2 divider_next 1200 4500 $size(logic) {enable divider_hold enable_next} "toggles unless held"
gate tspc_dff divider 1600 4500 $size(strobe_flop) {enable_next ck90 enable} "divide-by-two, set in cycle 2"

# Clock-gate latches, transparent while their gate clock is low, so that an
# enable never changes while its gate passes a pulse. They open on k270 and
# k0, which fall one stage before k90 and k180 rise. The Q latches take the
# I enables, which hold still from 90 to 270 degrees, around their own
# closing edge at 180 degrees.
note 2150 3740 "enable latches: I while k90 is low, Q while k180 is low, Q after I" 0.3
set y 3900
foreach {path open shut} {i k270 k90 q k0 k180} {
    foreach {input kind} {enable cka load ckl sign_strobe cks} {
        set output en${kind}_$path
        if {$path eq "q"} {
            set input en${kind}_i
        }
        gate tinv latch_in_$output 2150 $y $size(latch_$path) [list $input $open $shut ${output}_n] ""
        gate inv latch_out_$output 2450 $y $size(latch_out) [list ${output}_n $output] "drives one gate input, light so the latch settles in half a cycle"
        gate tinv latch_hold_$output 2750 $y $size(keeper) [list $output $shut $open ${output}_n] "keeper"
        incr y 250
    }
}

# Sign flops, one ALI step before the load edge
note 3200 3740 "sign flops and select buffers" 0.3
set y 3900
foreach path {i q} {
    gate tspc_dff sign_flop_$path 3200 $y {} [list sign_$path cks_$path sign_${path}_r] "clocked one step before ckl_$path"
    gate inv select_pos_$path 3500 $y $size(select) [list sign_${path}_r pos_$path] "enables of four muxes"
    gate inv select_neg_$path 3800 $y $size(select) [list pos_$path neg_$path] "enables of four muxes"
    incr y 250
}

connect

note -600 -400 "Drawn by xschem/quadgen_gen.tcl, edit the script and rerun it" 0.3

set channel [open [file join $here quadgen.sch] w]
puts $channel "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}"
puts $channel [join $lines \n]
close $channel
