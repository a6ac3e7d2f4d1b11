lappend auto_path [file normalize [file join [file dirname [info script]] .. lib aursar]]
package require aursar::logiccheck

if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "usage: logic.tcl RUN_LOG (or SIGNOFF_DIR set)"
    exit 2
}

# stdout stays empty when the log cannot be judged, so neither figure can pass
if {[catch {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [aursar::logiccheck::judge [aursar::logiccheck::read_log $text]]
} message]} {
    puts stderr "logic: $path: $message"
    exit 1
}
foreach conversion [dict get $result conversions] {
    foreach reason [dict get $conversion reasons] {
        puts stderr "logic: $reason"
    }
}
puts "code_errors = [dict get $result code_errors]"
puts [format "settling_lsb = %.4f" [dict get $result settling_lsb]]
puts [format "conversion_ps = %.1f" [dict get $result conversion_ps]]
exit 0
