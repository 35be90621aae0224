# Tests of the ALI step count and the ali_step post-processing

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# steps_in_cycle

# First turn-ons of a ramp stepping every stride periods, with a delay
# that wanders by up to 0.3 of a period
proc ramp {stride {start 3.1e-9}} {
    global period
    expr {srand(5)}
    lmap k {0 1 2 3 4 5 6 7} {
        expr {$start + $k * $stride * $period + (rand() - 0.5) * 0.6 * $period}
    }
}

test steps-1.1 {correct 300 MHz ramp gives 8} -body {
    measure::steps_in_cycle [ramp 1] $period 1
} -result 8

test steps-1.2 {correct 150 MHz ramp gives 8} -body {
    measure::steps_in_cycle [ramp 2] $period 2
} -result 8

test steps-1.3 {dead divider: stride-1 ramp judged at 150 MHz gives 1} -body {
    measure::steps_in_cycle [ramp 1] $period 2
} -result 1

test steps-1.4 {150 MHz ramp judged at 300 MHz gives 1} -body {
    measure::steps_in_cycle [ramp 2] $period 1
} -result 1

test steps-1.5 {sub-switches 4 to 7 one cycle late give 4} -body {
    set times [ramp 1]
    for {set k 4} {$k < 8} {incr k} {
        lset times $k [expr {[lindex $times $k] + $period}]
    }
    measure::steps_in_cycle $times $period 1
} -result 4

test steps-1.6 {one sub-switch that never turned on is one miss} -body {
    set nan [lreplace [ramp 2] 5 5 nan]
    set empty [lreplace [ramp 2] 2 2 {}]
    list [measure::steps_in_cycle $nan $period 2] [measure::steps_in_cycle $empty $period 2]
} -result {7 7}

test steps-1.7 {sub-switch 0 that never turned on leaves nothing to count from} -body {
    measure::steps_in_cycle [lreplace [ramp 1] 0 0 NaN] $period 1
} -result 0

test steps-1.8 {turn-on rounds to the nearest period} -body {
    set times {0 1 2 3 4 5 6 7}
    set early [lmap k $times {expr {($k + ($k == 3 ? 0.45 : 0)) * $period}}]
    set late [lmap k $times {expr {($k + ($k == 3 ? 0.55 : 0)) * $period}}]
    list [measure::steps_in_cycle $early $period 1] [measure::steps_in_cycle $late $period 1]
} -result {8 7}

test steps-2.1 {seven times fail} -body {
    measure::steps_in_cycle [lrange [ramp 1] 0 6] $period 1
} -returnCodes error -match glob -result {*7 turn-on times, not 8*}

test steps-2.2 {garbled time fails} -body {
    measure::steps_in_cycle [lreplace [ramp 1] 3 3 3.1e-9x] $period 1
} -returnCodes error -match glob -result {*time 3 is not a number*}

test steps-2.3 {stride 0 fails} -body {
    measure::steps_in_cycle [ramp 1] $period 0
} -returnCodes error -match glob -result {*stride*}

# post.tcl: ali_step

proc ali_step_case {name text} {
    set directory [folder $name]
    write_text [file join $directory ali_step.seg] $text
    return $directory
}

test post-ali-1.1 {ramps with a missing sub-switch in Q} -body {
    set i [ramp 2]
    set q [lreplace [ramp 2] 6 6 nan]
    lassign [run_post ali_step [ali_step_case ali "i 2 4.1666667e-10 $i\nq 2 4.1666667e-10 $q\n"] 150] code figures message
    list $code $figures $message
} -result {0 {steps_i 8 steps_q 7 steps_in_cycle 7} {}}

test post-ali-1.2 {times with SPICE suffixes} -body {
    set text "q 1 416.66667p 2n 2.4167n 2.8333n 3.25n 3.6667n 4.0833n 4.5n 4.9167n\ni 1 4.1666667e-10 [ramp 1]\n"
    lassign [run_post ali_step [ali_step_case ali_suffix $text] 300] code figures message
    list $code $figures
} -result {0 {steps_i 8 steps_q 8 steps_in_cycle 8}}

test post-ali-2.1 {stride 1 at fs = 150 MHz fails} -body {
    set text "i 1 4.1666667e-10 [ramp 1]\nq 1 4.1666667e-10 [ramp 1]\n"
    lassign [run_post ali_step [ali_step_case ali_stride $text] 150] code figures message
    list $code [string match "*stride 1 at fs = 150 MHz*" $message]
} -result {1 1}

test post-ali-2.2 {missing Q line fails} -body {
    lassign [run_post ali_step [ali_step_case ali_no_q "i 2 4.1666667e-10 [ramp 2]\n"] 150] code figures message
    list $code [string match "*no line for path q*" $message]
} -result {1 1}

test post-ali-2.3 {seven times fail} -body {
    set text "i 2 4.1666667e-10 [lrange [ramp 2] 0 6]\nq 2 4.1666667e-10 [ramp 2]\n"
    lassign [run_post ali_step [ali_step_case ali_seven $text] 150] code figures message
    list $code [string match "*10 fields, expected 11*" $message]
} -result {1 1}

test post-ali-2.4 {missing segment file fails} -body {
    lindex [run_post ali_step [folder ali_none] 150] 0
} -result 1

test post-ali-2.5 {missing SIGNOFF_FS_MHZ fails instead of skipping the stride check} -body {
    set text "i 1 4.1666667e-10 [ramp 1]\nq 1 4.1666667e-10 [ramp 1]\n"
    lassign [run_post ali_step [ali_step_case ali_no_fs $text]] code figures message
    list $code [string match "*SIGNOFF_FS_MHZ is not set*" $message]
} -result {1 1}

test post-ali-2.6 {a path other than i or q fails} -body {
    set text "i 2 4.1666667e-10 [ramp 2]\nx 2 4.1666667e-10 [ramp 2]\nq 2 4.1666667e-10 [ramp 2]\n"
    lassign [run_post ali_step [ali_step_case ali_path $text] 150] code figures message
    list $code [string match "*bad path*" $message]
} -result {1 1}

test post-ali-1.3 {steps in both directions: the worst line of a path counts, in both orders} -body {
    set good [ramp 1]
    set late $good
    for {set k 5} {$k < 8} {incr k} {
        lset late $k [expr {[lindex $late $k] + $period}]
    }
    set results {}
    foreach {first second} [list $good $late $late $good] {
        set text "i 1 4.1666667e-10 $first\ni 1 4.1666667e-10 $second\nq 1 4.1666667e-10 $good\nq 1 4.1666667e-10 $good\n"
        lassign [run_post ali_step [ali_step_case ali_both $text] 300] code figures message
        lappend results $code [dict get $figures steps_in_cycle]
    }
    set results
} -result {0 5 0 5}

# ngspice writes the segment file that post.tcl reads

test post-deck-1.1 {ali_step.seg from an ngspice control block} -body {
    set directory [folder deck]
    file copy -force [file join $cases ali_step_seg.sp] $directory
    set code [catch {exec sh -c "cd '$directory' && ngspice -b ali_step_seg.sp" > [file join $directory ngspice.log] 2>@1} message]
    if {$code} {
        return "ngspice: $message"
    }
    lassign [run_post ali_step $directory 150] code figures message
    list $code $figures
} -result {0 {steps_i 7 steps_q 8 steps_in_cycle 7}}

test post-deck-1.2 {a gate that turns on and stops pulsing is not counted} -body {
    set directory [folder deck_pulses]
    file copy -force [file join $cases ali_step_pulses.sp] $directory
    set code [catch {exec sh -c "cd '$directory' && ngspice -b ali_step_pulses.sp" > [file join $directory ngspice.log] 2>@1} message]
    if {$code} {
        return "ngspice: $message"
    }
    lassign [run_post ali_step $directory 300] code figures message
    list $code $figures
} -result {0 {steps_i 8 steps_q 7 steps_in_cycle 7}}

file delete -force $scratch
cleanupTests
