set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# test files run side by side, at most this many at once; the fft split test holds
# two ngspice runs of its own
set jobs 4
set folder [file join $root build tests all]
file delete -force $folder
file mkdir $folder

set paths [lsort [glob -directory tests *.test]]
set pending $paths
set running {}
set started [dict create]
set finished [dict create]
while {[llength $pending] > 0 || [llength $running] > 0} {
    while {[llength $pending] > 0 && [llength $running] < $jobs} {
        set pending [lassign $pending path]
        set name [file tail $path]
        dict set started $name [clock milliseconds]
        exec sh -c "'[info nameofexecutable]' '$path' > '$folder/$name.out' 2>&1; echo \$? > '$folder/$name.status'" &
        lappend running $path
    }
    after 500
    set still {}
    foreach path $running {
        set name [file tail $path]
        if {[file exists $folder/$name.status]} {
            dict set finished $name [clock milliseconds]
        } else {
            lappend still $path
        }
    }
    set running $still
}

set passed 0
set failed 0
set skipped 0
foreach path $paths {
    set name [file tail $path]
    puts "==== $name"
    set output [string trimright [read [set channel [open $folder/$name.out]]][close $channel]]
    set status [string trim [read [set channel [open $folder/$name.status]]][close $channel]]
    puts $output
    puts [format "%s: %.1f s" $name [expr {([dict get $finished $name] - [dict get $started $name]) / 1000.0}]]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
    if {$status ne "0" && $fail == 0} {
        puts "$name: exited with status $status after its tests, counted as one failure"
        incr failed
    }
}
if {$skipped > 0} {
    puts "tests: $skipped skipped, which counts as failed"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
