lappend auto_path [file normalize [file join [file dirname [info script]] .. lib aursar]]
package require aursar::loopcheck

if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "usage: loop.tcl RUN_LOG (or SIGNOFF_DIR set)"
    exit 2
}

# stdout stays empty when the log cannot be judged, so neither figure can pass
if {[catch {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [aursar::loopcheck::judge [aursar::loopcheck::read_log $text]]
} message]} {
    puts stderr "loop: $path: $message"
    exit 1
}

# one line per conversion, with no "=" so that no column reads as a figure
set offset [dict get $result offset_lsb]
puts [format "%-10s %10s %10s %10s %5s %5s %9s %4s %8s" \
    conversion input_lsb offset_lsb relative code ideal decisions done done_ps]
set m 0
foreach conversion [dict get $result conversions] {
    incr m
    set input [dict get $conversion input_lsb]
    set took [dict get $conversion done_ps]
    puts [format "%-10d %10.4f %10.4f %10.4f %5d %5d %9d %4d %8s" $m $input $offset [expr {$input - $offset}] \
        [dict get $conversion code] [dict get $conversion ideal] [dict get $conversion decisions] \
        [dict get $conversion done] [expr {$took eq "" ? "-" : [format %.0f $took]}]]
    foreach reason [dict get $conversion reasons] {
        puts stderr "loop: $reason"
    }
}
puts "code_error_lsb = [dict get $result code_error_lsb]"
puts "incomplete = [dict get $result incomplete]"
exit 0
