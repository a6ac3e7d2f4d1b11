package require tcltest

namespace eval ::outputs_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases comparator_outputs]
    variable post [file join $root benches comparator_outputs.tcl]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::outputs

    # exit code, figures printed on stdout, and the message on stderr
    proc post {case} {
        variable cases
        variable post
        set code [catch {exec [info nameofexecutable] $post [file join $cases $case] 2>@1} output]
        set figures [dict create]
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        return [list $code $figures $output]
    }

    proc figure {case name} {
        lassign [post $case] code figures output
        if {$code} {
            error $output
        }
        return [dict get $figures $name]
    }

    proc fails {case pattern} {
        lassign [post $case] code figures output
        list $code [dict size $figures] [string match $pattern $output]
    }

    test clean-window {the edges lie where the loser's peak reaches vdd/2 inside their brackets} -body {
        lassign [post clean.txt] code figures
        list $code [dict get $figures window_low_mv] [dict get $figures window_high_mv] \
            [dict get $figures window_mv] [dict get $figures window_resolution_mv] \
            [dict get $figures offset_mv]
    } -result {0 -1.816 1.82 3.636 0.036 0.1}

    test clean-decision {the decision at 0.5 LSB is read from the run on each side} -body {
        list [figure clean.txt decision_pos_ps] [figure clean.txt decision_neg_ps]
    } -result {275.4 275.2}

    test clean-table {the table gives lag and loser time only where both outputs pass} -body {
        lassign [post clean.txt] code figures
        list [dict get $figures lag_plus_0p002_ps] [dict get $figures loser_high_minus_0p002_ps] \
            [dict get $figures swing_plus_0p5_ps] [dict exists $figures lag_plus_0p5_ps]
    } -result {0.5 788.5 490 0}

    test order-of-runs {the runs in reverse order give the same figures} -body {
        lassign [post clean.txt] - first
        lassign [post reversed.txt] code second
        list $code [expr {$first eq $second}]
    } -result {0 1}

    test lag-first {the larger lag in the first passing run is taken} -body {
        figure lag_first.txt lag_ps
    } -result 140

    test lag-second {the larger lag in the second passing run is taken} -body {
        figure lag_second.txt lag_ps
    } -result 140

    test loser-high-first {the longer loser time in the first passing run is taken} -body {
        figure high_first.txt loser_high_ps
    } -result 800

    test loser-high-second {the longer loser time in the second passing run is taken} -body {
        figure high_second.txt loser_high_ps
    } -result 800

    test reset-first {the longer reset in a first run is taken} -body {
        figure reset_first.txt reset_ps
    } -result 160

    test reset-second {the longer reset in a last run is taken} -body {
        figure reset_second.txt reset_ps
    } -result 160

    test inner-extra {a passing run inside the bracket leaves the edge where it is} -body {
        figure inner_extra.txt window_low_mv
    } -result -1.816

    test outer-extra {a failing run outside the bracket leaves the edge where it is} -body {
        figure outer_extra.txt window_low_mv
    } -result -1.816

    test no-inner {with no passing run on a side, the edge lies in the middle of the balance point and the nearest run} -body {
        figure no_inner.txt window_low_mv
    } -result -0.00625

    test peak-below-half {a passing run whose loser's peak lies below vdd/2 fails} -body {
        fails peak_below_half.txt "*do not bracket vdd/2*"
    } -result {1 0 1}

    test resolution-in {an edge bracketed to 0.049 mV passes} -body {
        figure resolution_in.txt window_resolution_mv
    } -result 0.049

    test resolution-past {an edge bracketed to 0.051 mV fails} -body {
        fails resolution_past.txt "*bracketed only to 0.0510 mV*"
    } -result {1 0 1}

    test balance-in {a balance residue of 0.99 % of the first point passes} -body {
        figure balance_in.txt offset_mv
    } -result 0.1

    test balance-past {a balance residue of 1.01 % of the first point fails} -body {
        fails balance_past.txt "*balance search stopped*"
    } -result {1 0 1}

    test balance-missing {a run without its balance point fails} -body {
        fails balance_missing.txt "*no balance_v*"
    } -result {1 0 1}

    test balance-failed {a balance search that failed fails} -body {
        fails balance_failed.txt "*balance search failed*"
    } -result {1 0 1}

    test wrong-winner {a run decided against the sign of its input fails} -body {
        fails wrong_winner.txt "*decided by outn*"
    } -result {1 0 1}

    test unresolved {a run whose outputs did not separate fails} -body {
        fails unresolved.txt "*did not separate*"
    } -result {1 0 1}

    test garbled {a run line with a field missing fails} -body {
        fails garbled.txt "*unreadable line*"
    } -result {1 0 1}

    test lag-without-both {a lag on a run where the loser stays low fails} -body {
        fails lag_without_both.txt "*unreadable line*"
    } -result {1 0 1}

    test pass-beyond-fail {both outputs passing beyond a run where they do not fails} -body {
        fails pass_beyond_fail.txt "*beyond an input of 1.85 mV*"
    } -result {1 0 1}

    test no-outer {a side without a run outside the window fails} -body {
        fails no_outer.txt "*positive side left both outputs apart*"
    } -result {1 0 1}

    test missing-level {a table without its run at 0.5 LSB fails} -body {
        fails missing_level.txt "*no run at 3.125 mV*"
    } -result {1 0 1}

    test no-count {a run log that ends before the count of runs fails} -body {
        fails no_count.txt "*no clocked_runs*"
    } -result {1 0 1}

    test count-mismatch {a count that differs from the run lines fails} -body {
        fails count_mismatch.txt "*printed 8 clocked runs and counted 9*"
    } -result {1 0 1}

    test empty-log {an empty run log fails} -body {
        lassign [post empty.txt] code figures
        list $code [dict size $figures]
    } -result {1 0}

    test missing-log {a missing run log fails} -body {
        lassign [post no_such_run.txt] code figures
        list $code [dict size $figures]
    } -result {1 0}

    test table-name {a table figure names its side and level} -body {
        list [aursar::outputs::table_name decision 1 0.002] [aursar::outputs::table_name swing -1 32]
    } -result {decision_plus_0p002_ps swing_minus_32_ps}

    cleanupTests
}
namespace delete ::outputs_test
