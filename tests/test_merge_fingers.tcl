# Tests of the finger merge of the extracted slices row

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout merge_fingers.tcl]

proc merged {args} {
    lassign [merge_fingers $args] lines dropped
    list $lines $dropped
}

test merge-1.1 {two fingers on the same nets become one device of two fingers} -body {
    merged "X0 d g s b sg13_lv_nmos ad=1p as=1p w=2u l=0.13u" \
        "X1 d g s b sg13_lv_nmos ad=1p as=1p w=2u l=0.13u"
} -result {{{X0 d g s b sg13_lv_nmos ad=2e-12 as=2e-12 l=0.13u w=4e-06 ng=2}} 0}

test merge-1.2 {a finger with drain and source swapped joins, its diffusion swapped too} -body {
    merged "X0 mid g drain b sg13_hv_nmos ad=1p as=2p pd=3u ps=4u w=5u l=0.5u" \
        "X1 drain g mid b sg13_hv_nmos ad=2p as=1p pd=4u ps=3u w=5u l=0.5u"
} -result {{{X0 drain g mid b sg13_hv_nmos ad=4e-12 as=2e-12 l=0.5u pd=8e-06 ps=6e-06 w=1e-05 ng=2}} 0}

test merge-1.3 {a device with m counts as that many fingers} -body {
    merged "X0 d g s b sg13_lv_pmos w=1u l=0.13u m=3" \
        "X1 d g s b sg13_lv_pmos w=1u l=0.13u"
} -result {{{X0 d g s b sg13_lv_pmos l=0.13u w=4e-06 ng=4}} 0}

test merge-1.4 {other sizes, nets or models stay apart, in their order} -body {
    lindex [merged "X0 d g s b sg13_lv_nmos w=1u l=0.13u" \
        "X1 d g s b sg13_lv_nmos w=2u l=0.13u" \
        "X2 d g2 s b sg13_lv_nmos w=1u l=0.13u" \
        "X3 d g s b sg13_lv_pmos w=1u l=0.13u"] 0
} -result {{X0 d g s b sg13_lv_nmos l=0.13u w=1e-06 ng=1} {X1 d g s b sg13_lv_nmos l=0.13u w=2e-06 ng=1} {X2 d g2 s b sg13_lv_nmos l=0.13u w=1e-06 ng=1} {X3 d g s b sg13_lv_pmos l=0.13u w=1e-06 ng=1}}

test merge-1.5 {a shorted dummy is left out and counted} -body {
    merged "X0 vss vss vss vss sg13_hv_nmos w=5u l=0.5u" \
        "X1 d g s vss sg13_hv_nmos w=5u l=0.5u"
} -result {{{X1 d g s vss sg13_hv_nmos l=0.5u w=5e-06 ng=1}} 1}

test merge-1.6 {capacitors, comments and subcircuit lines pass unchanged} -body {
    lindex [merged ".subckt slices a b" "* row" "C0 a b 1.5f" ".ends"] 0
} -result {{.subckt slices a b} {* row} {C0 a b 1.5f} .ends}

test merge-1.7 {a child's flattened net takes the schematic's path} -body {
    lindex [merged "X0 drain vcas xpa0_mid vss sg13_hv_nmos w=5u l=0.5u" "C1 xmod0_a_mid vss 0.2f"] 0
} -result {{X0 drain vcas xpa0.mid vss sg13_hv_nmos l=0.5u w=5e-06 ng=1} {C1 xmod0.a_mid vss 0.2f}}

test merge-2.1 {a garbled parameter fails} -body {
    merge_fingers {"X0 d g s b sg13_lv_nmos w=1u l"}
} -returnCodes error -match glob -result {*cannot read "l"*}

test merge-2.2 {a bad m fails} -body {
    merge_fingers {"X0 d g s b sg13_lv_nmos w=1u m=two"}
} -returnCodes error -match glob -result {*m is "two"*}

test merge-2.3 {a device that already has fingers fails} -body {
    merge_fingers {"X0 d g s b sg13_lv_nmos w=1u ng=2"}
} -returnCodes error -match glob -result {*already has fingers*}

test merge-2.4 {a width that is no number fails} -body {
    merge_fingers {"X0 d g s b sg13_lv_nmos w=wide"}
} -returnCodes error -match glob -result {*"wide" is not a number*}

cleanupTests
