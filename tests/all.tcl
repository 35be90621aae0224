# Runs every tests/test_*.tcl in its own tclsh and totals the results

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

foreach path [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    set name [file tail $path]
    set code [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output

    # A file that dies or never reaches its summary counts as one failure
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total file_passed file_skipped file_failed]} {
        puts "$name: no summary (exit code $code)"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "$name: ran no test"
        incr failed
    }
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
}

if {$passed + $failed == 0} {
    puts "no test files in $here"
    incr failed
}
if {$skipped > 0} {
    puts "$skipped skipped"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
