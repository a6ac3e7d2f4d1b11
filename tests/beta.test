package require tcltest

namespace eval ::beta_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases beta]
    variable bench [file join $root benches beta.tcl]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::beta

    variable predicted [dict create 0 0.7662 1 0.7501 2 0.7347 3 0.7200 4 0.7059 5 0.6923 6 0.6791 7 0.6665]

    proc load {case {count 8}} {
        variable cases
        set channel [open [file join $cases $case.txt] r]
        set text [read $channel]
        close $channel
        return [aursar::beta::read_log $text $count]
    }

    # the predictions with the given codes scaled by their ratios
    proc scaled {args} {
        variable predicted
        set betas $predicted
        foreach {code ratio} $args {
            dict set betas $code [expr {[dict get $predicted $code] * $ratio}]
        }
        return $betas
    }

    proc within {value expected tolerance} {
        return [expr {abs($value - $expected) <= $tolerance}]
    }

    # exit code, figures on stdout, stdout and stderr
    proc bench {args} {
        variable bench
        close [file tempfile outputs]
        close [file tempfile errors]
        set status [catch {exec [info nameofexecutable] $bench {*}$args > $outputs 2> $errors} - options]
        foreach path [list $outputs $errors] {
            set channel [open $path r]
            lappend texts [read $channel]
            close $channel
            file delete $path
        }
        lassign $texts output message
        set output [string trimright $output \n]
        set exit 0
        if {$status} {
            set code [dict get $options -errorcode]
            set exit [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        }
        set figures [dict create]
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        return [list $exit $figures $output $message]
    }

    # good log

    test read-good {the good log gives the eight measured betas} -body {
        load good
    } -result {0 0.778265 1 0.761659 2 0.745786 3 0.730644 4 0.716128 5 0.702135 6 0.688561 7 0.675611}

    # The log puts 1/beta a fixed step below the prediction at every code, so the
    # ratio falls from code 0 to code 7. Code 0 gives
    # (0.778265 - 0.7662) / 0.7662 = 0.012065 / 0.7662 = 1.574654 %, code 7
    # (0.675611 - 0.6665) / 0.6665 = 0.009111 / 0.6665 = 1.366992 %.
    test compare-good {the good log is off by 1.574654 % at code 0} -body {
        variable predicted
        set result [aursar::beta::compare [load good] $predicted]
        list [within [dict get $result error_pct] [expr {100.0 * 0.012065 / 0.7662}] 1e-6] \
            [dict get $result worst_code] [dict size [dict get $result ratios]] \
            [within [dict get $result ratios 7] [expr {1.0 + 0.009111 / 0.6665}] 1e-9]
    } -result {1 0 8 1}

    test compare-equal {measured equal to predicted gives zero} -body {
        variable predicted
        set result [aursar::beta::compare $predicted $predicted]
        list [dict get $result error_pct] [dict get $result worst_code]
    } -result {0.0 0}

    # limits

    test limit-past {a ratio of 1.2501 gives 25.01} -body {
        variable predicted
        set result [aursar::beta::compare [scaled 4 1.2501] $predicted]
        list [within [dict get $result error_pct] 25.01 1e-6] [dict get $result worst_code]
    } -result {1 4}

    test limit-inside {a ratio of 1.2499 gives 24.99} -body {
        variable predicted
        set result [aursar::beta::compare [scaled 4 1.2499] $predicted]
        list [within [dict get $result error_pct] 24.99 1e-6] [dict get $result worst_code]
    } -result {1 4}

    test limit-below {a ratio of 0.7499 gives 25.01} -body {
        variable predicted
        set result [aursar::beta::compare [scaled 4 0.7499] $predicted]
        list [within [dict get $result error_pct] 25.01 1e-6] [dict get $result worst_code]
    } -result {1 4}

    # worst code

    test worst-small-first {5 % at code 2 and 10 % at code 5} -body {
        variable predicted
        set result [aursar::beta::compare [scaled 2 1.05 5 1.10] $predicted]
        list [within [dict get $result error_pct] 10 1e-6] [dict get $result worst_code]
    } -result {1 5}

    test worst-large-first {10 % at code 2 and 5 % at code 5} -body {
        variable predicted
        set result [aursar::beta::compare [scaled 2 1.10 5 1.05] $predicted]
        list [within [dict get $result error_pct] 10 1e-6] [dict get $result worst_code]
    } -result {1 2}

    test worst-negative-later {+5 % at code 2 and -10 % at code 5} -body {
        variable predicted
        set result [aursar::beta::compare [scaled 2 1.05 5 0.90] $predicted]
        list [within [dict get $result error_pct] 10 1e-6] [dict get $result worst_code] \
            [within [dict get $result ratios 5] 0.90 1e-9]
    } -result {1 5 1}

    test worst-negative-first {-10 % at code 2 and +5 % at code 5} -body {
        variable predicted
        set result [aursar::beta::compare [scaled 2 0.90 5 1.05] $predicted]
        list [within [dict get $result error_pct] 10 1e-6] [dict get $result worst_code]
    } -result {1 2}

    # 0.625 / 0.5 and 0.375 / 0.5 are exact, so both codes are off by 25 % exactly.
    test worst-tie {a tie of +25 % and -25 % goes to the lower code} -body {
        set halves {0 0.5 3 0.5 6 0.5}
        list [dict get [aursar::beta::compare {0 0.5 3 0.375 6 0.625} $halves] worst_code] \
            [dict get [aursar::beta::compare {6 0.375 3 0.625 0 0.5} $halves] worst_code]
    } -result {3 3}

    # bad comparisons

    test compare-no-prediction {a measured code without a prediction names the code} -body {
        variable predicted
        aursar::beta::compare $predicted [dict remove $predicted 6]
    } -returnCodes error -match glob -result {*no predicted beta for trim code 6}

    test compare-no-measurement {a predicted code without a measurement names the code} -body {
        variable predicted
        aursar::beta::compare [dict remove $predicted 3] $predicted
    } -returnCodes error -match glob -result {*no measured beta for trim code 3}

    test compare-zero-prediction {a predicted beta of zero names the code} -body {
        variable predicted
        aursar::beta::compare $predicted [dict replace $predicted 2 0]
    } -returnCodes error -match glob -result {*predicted beta of trim code 2 is not positive*}

    test compare-nothing {two empty sets fail} -body {
        aursar::beta::compare {} {}
    } -returnCodes error -match glob -result {*no trim code*}

    # bad logs

    foreach {case pattern} {
        empty {*no beta_trim line*}
        no_betas {*no beta_trim line*}
        missing {*no beta_trim_5}
        repeated {*beta_trim_2 is given twice*}
        outside {*beta_trim_8 lies outside the trim codes 0 to 7*}
        not_number {*beta_trim_4 is not a number: abc*}
        nan {*beta_trim_6 is not finite: nan*}
        infinite {*beta_trim_1 is not finite: inf*}
        zero {*beta_trim_1 is not positive: 0*}
        negative {*beta_trim_7 is not positive: -0.675607*}
        garbled {*unreadable beta line: beta_trim_3 =}
    } {
        test bad-$case "the $case log fails in the reader and in the bench" -body {
            set failed [catch {load $case} message]
            lassign [bench [file join $cases $case.txt] [file join $cases good.tcl]] exit figures output errors
            list $failed [string match $pattern $message] $exit [dict size $figures] $output \
                [string match $pattern [string trim $errors]]
        } -result {1 1 1 0 {} 1}
    }

    test read-fewer-codes {a log of eight codes read for four names code 4} -body {
        load good 4
    } -returnCodes error -match glob -result {*beta_trim_4 lies outside the trim codes 0 to 3*}

    test read-no-count {a count of zero fails} -body {
        aursar::beta::read_log "beta_trim_0 = 0.7" 0
    } -returnCodes error -match glob -result {*not a positive whole number: 0}

    # bench

    test bench-good {the good log prints the figure and a line per code} -body {
        lassign [bench [file join $cases good.txt] [file join $cases good.tcl]] exit - output errors
        list $exit $output [llength [split [string trim $errors] \n]] \
            [string match "*trim code 0 measured 0.778265 predicted 0.7662 ratio 1.01575*" $errors]
    } -result [list 0 "beta_error_pct = 1.57" 8 1]

    test bench-equal {measured equal to predicted prints 0.00} -body {
        lassign [bench [file join $cases equal.txt] [file join $cases good.tcl]] exit - output
        list $exit $output
    } -result [list 0 "beta_error_pct = 0.00"]

    foreach {case figure} {limit_past 25.01 limit_inside 24.99 limit_below 25.01} {
        test bench-$case "code 4 at the $case case prints $figure" -body {
            lassign [bench [file join $cases $case.txt] [file join $cases good.tcl]] exit - output
            list $exit $output
        } -result [list 0 "beta_error_pct = $figure"]
    }

    test bench-signoff-dir {with no argument the bench reads run.log in SIGNOFF_DIR} -setup {
        set saved [array get ::env SIGNOFF_DIR]
        set folder [file join [temporaryDirectory] signoff_run]
        file mkdir $folder
        file copy -force [file join $cases good.txt] [file join $folder run.log]
        set ::env(SIGNOFF_DIR) $folder
    } -body {
        lassign [bench] exit - output
        list $exit $output
    } -cleanup {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        file delete -force $folder
    } -result [list 0 "beta_error_pct = 1.57"]

    test bench-missing-log {a missing run log fails with no figure} -body {
        lassign [bench [file join $cases no_such_run.log] [file join $cases good.tcl]] exit figures output errors
        list $exit [dict size $figures] $output [string match "*no_such_run.log*" $errors]
    } -result {1 0 {} 1}

    test bench-missing-sizes {a missing sizes file fails with no figure} -body {
        lassign [bench [file join $cases good.txt] [file join $cases no_such_sizes.tcl]] exit figures output errors
        list $exit [dict size $figures] $output [string match "*no_such_sizes.tcl cannot be read*" $errors]
    } -result {1 0 {} 1}

    foreach {case pattern} {
        no_trim_bits {*no_trim_bits.tcl: sizes lack the key trim_bits*}
        no_beta_5 {*no_beta_5.tcl: sizes lack the key beta_trim_5*}
        zero_beta_2 {*predicted beta of trim code 2 is not positive*}
    } {
        test bench-sizes-$case "the $case sizes file fails with no figure" -body {
            lassign [bench [file join $cases good.txt] [file join $cases $case.tcl]] exit figures output errors
            list $exit [dict size $figures] $output [string match $pattern [string trim $errors]]
        } -result {1 0 {} 1}
    }

    test bench-too-many {three arguments fail with no figure} -body {
        lassign [bench a b c] exit figures output errors
        list $exit $output [string match "*usage*" $errors]
    } -result {1 {} 1}

    cleanupTests
}
namespace delete ::beta_test
