lappend auto_path [file normalize [file join [file dirname [info script]] .. lib aursar]]
package require aursar::sarloop

if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "usage: linearity.tcl RUN_LOG (or SIGNOFF_DIR set)"
    exit 2
}

# a failed run prints nothing on stdout, so no figure can pass
if {[catch {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [aursar::sarloop::linearity [aursar::sarloop::read_weights $text]]
} message]} {
    puts stderr "linearity: $path: $message"
    exit 1
}
puts [format "dnl_lsb = %.4f" [dict get $result dnl_lsb]]
puts [format "inl_lsb = %.4f" [dict get $result inl_lsb]]
exit 0
