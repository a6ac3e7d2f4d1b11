lappend auto_path [file normalize [file join [file dirname [info script]] .. lib aursar]]
package require aursar::thresholdcheck

if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "usage: threshold.tcl RUN_LOG (or SIGNOFF_DIR set)"
    exit 2
}

# stdout stays empty when the log cannot be judged, so neither figure can pass
if {[catch {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [aursar::thresholdcheck::judge [aursar::thresholdcheck::read_log $text]]
} message]} {
    puts stderr "threshold: $path: $message"
    exit 1
}

# one line per conversion, with no "=" so that no column reads as a figure; a
# bisection step that a latch of decision 7 ended shows its decision (1 for 128 or
# above) and when the latch passed 1.08 V, after the falling clk
puts [format "centre of the sweep %.4f uV" [dict get $result centre_uv]]
puts [format "%-10s %12s %12s %12s %5s %9s %4s %8s" conversion kind input_uv relative_nv code decisions done done_ps]
set k 0
foreach conversion [dict get $result conversions] {
    set kind [dict get $conversion kind]
    if {$kind eq "bisect"} {
        puts [format "%-10d %12s %12.4f %12s %5s %9s %4s %8s  decision %d at %.0f ps" $k $kind [dict get $conversion input_uv] \
            - - - - - [dict get $conversion decision] [dict get $conversion stop_ps]]
    } else {
        set relative [dict get $conversion relative_nv]
        set took [dict get $conversion done_ps]
        puts [format "%-10d %12s %12.4f %12s %5d %9d %4d %8s" $k $kind [dict get $conversion input_uv] \
            [expr {$relative eq "" ? "-" : [format %.1f $relative]}] [dict get $conversion code] \
            [dict get $conversion decisions] [dict get $conversion dones] [expr {$took < 0 ? "-" : [format %.0f $took]}]]
    }
    foreach reason [dict get $conversion reasons] {
        puts stderr "threshold: $reason"
    }
    incr k
}
puts "wrong_codes = [dict get $result wrong_codes]"
puts "incomplete = [dict get $result incomplete]"
exit 0
