# Tests of the function bench's measuring windows against its code sequence

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A code's last ALI step comes at most 6 + 7 cycles after the sclk edge of
# its first sample (load edge at most 6 cycles, then seven steps), and the
# next code's tap 0 moves on its load edge, at least 3.5 cycles after the
# sclk edge of its first sample (sign edge at 2.5 cycles, one step before).
set settle_cycles 13
set next_cycles 3.5
set cycles_per_sample 8

# Samples from the sequence comment, one code each
proc deck_samples {text} {
    if {![regexp -line {^\* samples 0 to \d+: (.*)$} $text -> sequence]} {
        error "no sample sequence in the deck"
    }
    set samples {}
    set items [regexp -all -inline {\(([-0-9+]+),\s*([-0-9+]+)\)(?: x(\d+))?} $sequence]
    if {[llength $items] == 0} {
        error "unread sequence '$sequence'"
    }
    foreach {whole i q count} $items {
        if {$count eq ""} {
            set count 1
        }

        # 0+ and 0- are a zero magnitude with a sign
        set code [list [expr {int([string trimright $i +-])}] [expr {int([string trimright $q +-])}]]
        for {set k 0} {$k < $count} {incr k} {
            lappend samples $code
        }
    }
    return $samples
}

# Measuring windows as {name i q w0 w1}, w0 and w1 in carrier cycles
proc deck_windows {text} {
    set windows {}
    set open {}
    foreach line [split $text \n] {
        if {[regexp {^let w0 = 100p \+ (\d+)\*period} $line -> cycles]} {
            set open $cycles
        } elseif {[regexp {^let w1 = 100p \+ (\d+)\*period} $line -> cycles]} {
            set close $cycles
        } elseif {[regexp {^echo "(\w+) (-?\d+) (-?\d+) } $line -> name i q]} {
            lappend windows [list $name $i $q $open $close]
        }
    }
    return $windows
}

# Windows that open before their code has settled or close after the next
# code has started to move
proc early_or_late {text} {
    global settle_cycles next_cycles cycles_per_sample
    set samples [deck_samples $text]
    set misses {}
    foreach window [deck_windows $text] {
        lassign $window name i q w0 w1
        set sample [expr {int($w0 / $cycles_per_sample)}]
        if {[lindex $samples $sample] ne [list $i $q]} {
            error "$name: window opens in sample $sample, which is not ($i, $q)"
        }
        set first $sample
        while {$first > 0 && [lindex $samples [expr {$first - 1}]] eq [list $i $q]} {
            incr first -1
        }
        set next $sample
        while {$next < [llength $samples] && [lindex $samples $next] eq [list $i $q]} {
            incr next
        }
        if {$w0 < $first * $cycles_per_sample + $settle_cycles} {
            lappend misses "$name early"
        }
        if {$next < [llength $samples] && $w1 > $next * $cycles_per_sample + $next_cycles} {
            lappend misses "$name late"
        }
    }
    return $misses
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test function-deck-1.1 {the bench's windows see settled codes} -body {
    early_or_late [read_file [file join $root benches function.sp]]
} -result {}

test function-deck-1.2 {windows from the third cycle of the second sample open early} -body {
    early_or_late [read_file [file join $cases function_windows_early.sp]]
} -result {{cm4p11 early} {cm11m4 early} {c4m11 early} {c4p11 early}}

test function-deck-1.3 {a window past the next code's load edge is late} -body {
    set text [read_file [file join $root benches function.sp]]
    early_or_late [string map {"100p + 59*period" "100p + 61*period"} $text]
} -result {{cm4p11 late}}

test function-deck-1.4 {a deck without its sequence fails} -body {
    early_or_late "let w0 = 100p + 45*period\n"
} -returnCodes error -match glob -result {no sample sequence*}

cleanupTests
