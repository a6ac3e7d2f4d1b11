package require tcltest

namespace eval ::noisefit_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases comparator_noise]
    variable post [file join $root benches comparator_noise.tcl]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::noisefit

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

    proc near {value expected tolerance} {
        return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
    }

    test normal-cdf {the distribution at one sigma} -body {
        format %.4f [aursar::noisefit::normal_cdf 1.0]
    } -result 0.8413

    test probit-inverts {the probit of the distribution returns its argument} -body {
        format %.4f [aursar::noisefit::probit [aursar::noisefit::normal_cdf -1.3]]
    } -result -1.3000

    test exact-sigma {shares drawn from 400 uV give 400 uV and 0.064 LSB} -body {
        lassign [post exact.txt] code figures
        list $code [near [dict get $figures noise_uv] 400 0.01] \
            [near [dict get $figures noise_lsb] 0.064 0.01] [near [dict get $figures offset_mv] 1.0 1e-6]
    } -result {0 1 1 1}

    test order-of-inputs {the inputs in falling order give the same sigma} -body {
        lassign [post exact.txt] - first
        lassign [post reversed.txt] code second
        list $code [near [dict get $second noise_uv] [dict get $first noise_uv] 1e-9]
    } -result {0 1}

    test three-points {three inputs inside the band are enough} -body {
        lassign [post three_points.txt] code figures
        list $code [near [dict get $figures noise_uv] 400 0.01]
    } -result {0 1}

    test two-points {two inputs inside the band fail and print no figure} -body {
        lassign [post two_points.txt] code figures output
        list $code [dict size $figures] [string match "*only 2 inputs*" $output]
    } -result {1 0 1}

    test band-low-edge {2 of 40 ones lies on the lower edge and counts} -body {
        lindex [post edge_in.txt] 0
    } -result 0

    test band-low-past {1 of 40 ones lies below the band and does not count} -body {
        lassign [post edge_out.txt] code figures output
        list $code [dict size $figures] [string match "*only 2 inputs*" $output]
    } -result {1 0 1}

    test band-high-edge {38 of 40 ones lies on the upper edge and counts} -body {
        lindex [post edge_high_in.txt] 0
    } -result 0

    test band-high-past {39 of 40 ones lies above the band and does not count} -body {
        lassign [post edge_high_out.txt] code figures output
        list $code [dict size $figures] [string match "*only 2 inputs*" $output]
    } -result {1 0 1}

    test falling-share {a share of ones that falls with the input fails} -body {
        lassign [post falling.txt] code figures output
        list $code [dict size $figures] [string match "*does not rise*" $output]
    } -result {1 0 1}

    test source-check-low {the source check at 0.86 of .noise passes} -body {
        lindex [post check_low.txt] 0
    } -result 0

    test source-check-past-low {the source check at 0.84 of .noise fails} -body {
        lassign [post check_past_low.txt] code figures output
        list $code [dict size $figures] [string match "*ratio 0.840*" $output]
    } -result {1 0 1}

    test source-check-high {the source check at 1.14 of .noise passes} -body {
        lindex [post check_high.txt] 0
    } -result 0

    test source-check-past-high {the source check at 1.16 of .noise fails} -body {
        lassign [post check_past_high.txt] code figures output
        list $code [dict size $figures] [string match "*ratio 1.160*" $output]
    } -result {1 0 1}

    test garbled-share {a garbled share line fails} -body {
        lassign [post garbled.txt] code figures output
        list $code [dict size $figures] [string match "*unreadable line*" $output]
    } -result {1 0 1}

    test no-offset {a run without its offset fails} -body {
        lassign [post no_offset.txt] code figures output
        list $code [dict size $figures] [string match "*no offset_v*" $output]
    } -result {1 0 1}

    test no-shares {a run without shares fails} -body {
        lassign [post no_shares.txt] code figures output
        list $code [dict size $figures] [string match "*no share*" $output]
    } -result {1 0 1}

    test empty-log {an empty run log fails} -body {
        lassign [post empty.txt] code figures
        list $code [dict size $figures]
    } -result {1 0}

    test offset-inside {an offset of 19.7 mV lies inside the bisection range of 20 mV} -body {
        lassign [post offset_inside.txt] code figures
        list $code [near [dict get $figures offset_mv] 19.7 1e-6]
    } -result {0 1}

    test offset-at-edge {an offset of 19.9 mV lies at the edge of the range and fails} -body {
        lassign [post offset_at_edge.txt] code figures output
        list $code [dict size $figures] [string match "*edge of the bisection range*" $output]
    } -result {1 0 1}

    test missing-log {a missing run log fails} -body {
        lassign [post no_such_run.txt] code figures
        list $code [dict size $figures]
    } -result {1 0}

    cleanupTests
}
namespace delete ::noisefit_test
