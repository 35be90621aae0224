# Tests of the bench stimulus

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Both carriers side by side in one deck, and the largest difference of
# each output over 20 ns
proc carrier_difference {fs_mhz} {
    global root scratch
    set directory [file join $scratch carrier_$fs_mhz]
    file mkdir $directory
    set deck [file join $directory carrier.sp]
    set channel [open $deck w]
    puts $channel "carrier match at $fs_mhz MHz
.include [file join $root benches stimulus.spice]
.param vdd = 1.2
xpulse lo_i_p lo_q_p sclk_p 0 carrier fs_mhz=$fs_mhz
xbehavioral lo_i_b lo_q_b sclk_b 0 carrier_behavioral fs_mhz=$fs_mhz
.tran 1p 20n 0 0.5p
.control
run
let worst = 0
foreach node lo_i lo_q sclk
  let difference = vecmax(abs(v(\{\$node\}_p) - v(\{\$node\}_b)))
  if difference > worst
    let worst = difference
  end
end
meas tran rise_p when v(sclk_p)=0.6 rise=2
meas tran rise_b when v(sclk_b)=0.6 rise=2
print worst rise_p rise_b
.endc
.end"
    close $channel
    if {[catch {exec sh -c "cd '$directory' && ngspice -b carrier.sp" 2>@1} printed]} {
        return "ngspice: $printed"
    }
    foreach name {worst rise_p rise_b} {
        if {![regexp -line "^$name = (\\S+)" $printed -> $name]} {
            return "no $name in the ngspice output"
        }
    }
    if {$rise_p <= 0 || abs($rise_p - $rise_b) > 1e-15} {
        return "second sclk edge at $rise_p and $rise_b"
    }
    return [expr {$worst < 1e-9 ? "same" : "differ by $worst V"}]
}

test stimulus-1.1 {the behavioral carrier equals the pulse carrier at 150 MHz} -body {
    carrier_difference 150
} -result same

test stimulus-1.2 {the behavioral carrier equals the pulse carrier at 300 MHz} -body {
    carrier_difference 300
} -result same

file delete -force $scratch
cleanupTests
