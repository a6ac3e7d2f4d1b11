lappend auto_path [file normalize [file join [file dirname [info script]] .. lib aursar]]
package require aursar::fft

lassign $argv log corner limits
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/fft_check.tcl SIM_LOG CORNER LIMITS_TOML"
    exit 2
}
if {[catch {
    set text [read [set channel [open $log]]][close $channel]
    set toml [read [set channel [open $limits]]][close $channel]

    # the least SNDR of the specification's row
    if {![regexp {\[\[spec\]\]\s*\nname = "sndr"\n(?:[^\[]*\n)*?min = ([0-9.eE+-]+)} $toml -> least]} {
        error "$limits holds no sndr row with a min"
    }
    set sndr [aursar::fft::sim_figure $text fft $corner sndr_db]
    lassign [aursar::fft::sndr_verdict $sndr $least $corner] below verdict
} problem]} {
    puts stderr "fft check: $problem"
    exit 2
}
puts "fft check: $verdict"
exit $below
