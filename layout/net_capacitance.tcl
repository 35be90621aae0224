# Wiring capacitance of each port net, and of any net named after the file:
# tclsh layout/net_capacitance.tcl FILE [NET ...]
# A coupling capacitor counts on both of its nets.

set path [lindex $argv 0]
if {$path eq "" || ![file isfile $path]} {
    puts stderr "usage: tclsh layout/net_capacitance.tcl build/extracted/slices.spice"
    exit 1
}
set channel [open $path r]
set text [read $channel]
close $channel

# ports from the .subckt line, wiring from the Cw cards
if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports]} {
    puts stderr "$path holds no .subckt line"
    exit 1
}
set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
set found 0
set total {}
foreach line [split $text \n] {
    if {![regexp -nocase {^Cw\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpnum]?)} $line -> a b value scale]} {
        continue
    }
    set farads [expr {$value * ($scale eq "" ? 1 : [dict get $scales [string tolower $scale]])}]
    foreach net [list $a $b] {
        set sum [expr {[dict exists $total $net] ? [dict get $total $net] : 0.0}]
        dict set total $net [expr {$sum + $farads}]
    }
    incr found
}
if {$found == 0} {
    puts stderr "$path holds no wiring capacitor"
    exit 1
}

foreach port [concat $ports [lrange $argv 1 end]] {
    if {[dict exists $total $port]} {
        puts [format "%-8s %8.2f fF" $port [expr {[dict get $total $port] * 1e15}]]
    } else {
        puts [format "%-8s %8s" $port "none"]
    }
}
