lappend auto_path [file normalize [file join [file dirname [info script]] .. lib aursar]]
package require aursar::logiccheck

# under signoff the corner's predicted conversion comes from the sizes file
set sizes ""
if {[llength $argv] == 1 || [llength $argv] == 3} {
    lassign $argv path sizes corner
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)] && [info exists env(SIGNOFF_CORNER)]} {
    set path [file join $env(SIGNOFF_DIR) run.log]
    set sizes [file join build size sar8.tcl]
    set corner $env(SIGNOFF_CORNER)
} else {
    puts stderr "usage: logic.tcl RUN_LOG ?SIZES CORNER? (or SIGNOFF_DIR and SIGNOFF_CORNER set)"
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

# the tool's prediction at the same corner; without it the row has no figure and fails
if {$sizes ne ""} {
    if {[catch {
        set channel [open $sizes r]
        set predicted [aursar::logiccheck::predicted_ns [read $channel] $corner]
        close $channel
        set error_pct [aursar::logiccheck::prediction_error_pct [dict get $result conversion_ps] $predicted]
    } message]} {
        puts stderr "logic: $sizes: $message"
        exit 1
    }
    puts [format "conversion_predicted_ps = %.1f" [expr {$predicted * 1e3}]]
    puts [format "conversion_error_pct = %.2f" $error_pct]
}
exit 0
