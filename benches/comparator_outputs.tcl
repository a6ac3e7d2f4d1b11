lappend auto_path [file normalize [file join [file dirname [info script]] .. lib aursar]]
package require aursar::outputs

if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "usage: comparator_outputs.tcl RUN_LOG (or SIGNOFF_DIR set)"
    exit 2
}

# a run that cannot be read prints nothing on stdout, so no figure can pass
if {[catch {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [aursar::outputs::figures $text]
} message]} {
    puts stderr "comparator_outputs: $path: $message"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
