set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set skipped 0
foreach path [lsort [glob -directory tests *.test]] {
    set name [file tail $path]
    puts "==== $name"
    set started [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    puts [format "%s: %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
    if {$status && $fail == 0} {
        puts "$name: exited with an error after its tests, counted as one failure"
        incr failed
    }
}
if {$skipped > 0} {
    puts "tests: $skipped skipped, which counts as failed"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
