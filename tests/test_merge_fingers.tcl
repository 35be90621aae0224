# Tests of the finger merge of the extracted slices row

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout merge_fingers.tcl]

proc merged {args} {
    lassign [merge_fingers $args] lines dropped
    list $lines $dropped
}

test merge-1.1 {two fingers on the same nets become one device with m = 2} -body {
    merged "X0 d g s b sg13_lv_nmos ad=1p as=1p w=2u l=0.13u" \
        "X1 d g s b sg13_lv_nmos ad=1p as=1p w=2u l=0.13u"
} -result {{{X0 d g s b sg13_lv_nmos ad=1p as=1p l=0.13u w=2u m=2}} 0}

test merge-1.2 {a finger with drain and source swapped joins, its diffusion swapped too} -body {
    merged "X0 mid g drain b sg13_hv_nmos ad=1p as=2p pd=3u ps=4u w=5u l=0.5u" \
        "X1 drain g mid b sg13_hv_nmos ad=2p as=1p pd=4u ps=3u w=5u l=0.5u"
} -result {{{X0 drain g mid b sg13_hv_nmos ad=2p as=1p l=0.5u pd=4u ps=3u w=5u m=2}} 0}

test merge-1.3 {a device with m keeps its count} -body {
    merged "X0 d g s b sg13_lv_pmos w=1u l=0.13u m=3" \
        "X1 d g s b sg13_lv_pmos w=1u l=0.13u"
} -result {{{X0 d g s b sg13_lv_pmos l=0.13u w=1u m=4}} 0}

test merge-1.4 {other sizes, nets or models stay apart, in their order} -body {
    lindex [merged "X0 d g s b sg13_lv_nmos w=1u l=0.13u" \
        "X1 d g s b sg13_lv_nmos w=2u l=0.13u" \
        "X2 d g2 s b sg13_lv_nmos w=1u l=0.13u" \
        "X3 d g s b sg13_lv_pmos w=1u l=0.13u"] 0
} -result {{X0 d g s b sg13_lv_nmos l=0.13u w=1u m=1} {X1 d g s b sg13_lv_nmos l=0.13u w=2u m=1} {X2 d g2 s b sg13_lv_nmos l=0.13u w=1u m=1} {X3 d g s b sg13_lv_pmos l=0.13u w=1u m=1}}

test merge-1.5 {a shorted dummy is left out and counted} -body {
    merged "X0 vss vss vss vss sg13_hv_nmos w=5u l=0.5u" \
        "X1 d g s vss sg13_hv_nmos w=5u l=0.5u"
} -result {{{X1 d g s vss sg13_hv_nmos l=0.5u w=5u m=1}} 1}

test merge-1.6 {capacitors, comments and subcircuit lines pass unchanged} -body {
    lindex [merged ".subckt slices a b" "* row" "C0 a b 1.5f" ".ends"] 0
} -result {{.subckt slices a b} {* row} {C0 a b 1.5f} .ends}

test merge-2.1 {a garbled parameter fails} -body {
    merge_fingers {"X0 d g s b sg13_lv_nmos w=1u l"}
} -returnCodes error -match glob -result {*cannot read "l"*}

test merge-2.2 {a bad m fails} -body {
    merge_fingers {"X0 d g s b sg13_lv_nmos w=1u m=two"}
} -returnCodes error -match glob -result {*m is "two"*}

cleanupTests
