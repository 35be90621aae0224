# Output power and drain efficiency at each crossing, from the values.csv
# that signoff sim leaves: tclsh runs/efficiency/table.tcl VALUES.CSV

package require csv

lassign $argv path
if {$path eq "" || ![file isfile $path]} {
    puts stderr "usage: tclsh runs/efficiency/table.tcl VALUES.CSV"
    exit 2
}
set channel [open $path r]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "$path: unexpected header \"[lindex $lines 0]\""
    exit 1
}

set places {}
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] row where value
    if {$row ni {pout drain_efficiency}} {
        continue
    }
    if {![string is double -strict $value]} {
        puts stderr "$path: no number in \"$line\""
        exit 1
    }
    if {![regexp {^(\w+) temp=(\S+) vddpa=(\S+)$} $where -> corner temp vddpa]} {
        puts stderr "$path: unexpected place \"$where\""
        exit 1
    }
    set key [list $corner [expr {double($temp)}] [expr {double($vddpa)}]]
    if {$key ni $places} {
        lappend places $key
    }
    dict set figures $key $row $value
}
if {![llength $places]} {
    puts stderr "$path: no pout or drain_efficiency figure"
    exit 1
}

puts "| Corner | Temperature | vddpa | pout | Drain efficiency |"
puts "|---|---|---|---|---|"
foreach key [lsort -dictionary $places] {
    lassign $key corner temp vddpa
    foreach row {pout drain_efficiency} {
        if {![dict exists $figures $key $row]} {
            puts stderr "$path: no $row at $key"
            exit 1
        }
    }
    set pout [dict get $figures $key pout]
    set efficiency [dict get $figures $key drain_efficiency]
    set mark [expr {$efficiency < 20 ? " (missed)" : ""}]
    puts [format "| %s | %.0f C | %.2f V | %+.2f dBm | %.1f %%%s |" \
        $corner $temp $vddpa $pout $efficiency $mark]
}
