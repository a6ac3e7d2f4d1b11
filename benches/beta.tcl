lappend auto_path [file normalize [file join [file dirname [info script]] .. lib aursar]]
package require aursar::sizes
package require aursar::beta

# a failed check prints nothing on stdout, so no figure can pass
proc fail {message} {
    puts stderr "beta: $message"
    exit 1
}

if {[llength $argv] > 2} {
    fail "usage: beta.tcl ?RUN_LOG? ?SIZES?"
}
lassign $argv log sizes_path
if {$log eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no run log given and SIGNOFF_DIR is not set"
    }
    set log [file join $env(SIGNOFF_DIR) run.log]
}
if {$sizes_path eq ""} {
    set sizes_path [file join build size sar8.tcl]
}

# predictions
if {[catch {aursar::sizes::read $sizes_path} sizes]} {
    fail $sizes
}
if {[catch {
    aursar::sizes::need $sizes trim_bits
    set bits [dict get $sizes trim_bits]
    if {![string is integer -strict $bits] || $bits < 0 || $bits > 16} {
        error "trim_bits is not a whole number from 0 to 16: $bits"
    }
    set count [expr {1 << $bits}]
    set predicted [dict create]
    for {set code 0} {$code < $count} {incr code} {
        aursar::sizes::need $sizes beta_trim_$code
        dict set predicted $code [dict get $sizes beta_trim_$code]
    }
} message]} {
    fail "$sizes_path: $message"
}

# measurements
if {[catch {
    set channel [open $log r]
    set text [read $channel]
    close $channel
} message]} {
    fail "run log: $message"
}
if {[catch {aursar::beta::read_log $text $count} measured]} {
    fail "$log: $measured"
}

if {[catch {aursar::beta::compare $measured $predicted} result]} {
    fail "$sizes_path: $result"
}
dict for {code ratio} [dict get $result ratios] {
    puts stderr [format "beta: trim code %d measured %.6f predicted %.4f ratio %.5f" \
        $code [dict get $measured $code] [dict get $predicted $code] $ratio]
}
puts [format "beta_error_pct = %.2f" [dict get $result error_pct]]
exit 0
