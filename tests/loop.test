package require tcltest

namespace eval ::loop_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases loop]
    variable bench [file join $root benches loop.tcl]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::loopcheck

    set channel [open [file join $cases clean.txt] r]
    variable clean [read $channel]
    close $channel

    # the text with each old line replaced by its new one, or dropped for ""
    proc edit {text args} {
        set lines [split $text \n]
        foreach {old new} $args {
            set at [lsearch -all -exact $lines $old]
            if {[llength $at] != 1} {
                error "[llength $at] lines read \"$old\""
            }
            if {$new eq ""} {
                set lines [lreplace $lines $at $at]
            } else {
                lset lines $at $new
            }
        }
        return [join $lines \n]
    }

    # the code read at fall K replaced
    proc recode {text k code} {
        set lines {}
        foreach line [split $text \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 0] eq "fall" && [lindex $fields 1] == $k} {
                lset fields 4 $code
                set line [join $fields]
            }
            lappend lines $line
        }
        return [join $lines \n]
    }

    # the edge counts made to agree with the edge lines, as the deck prints them
    proc recount {text} {
        set lines [split $text \n]
        foreach name {clkc done} {
            set count [llength [lsearch -all -glob $lines "$name *"]]
            set at [lsearch -glob $lines "loop ${name}_edges *"]
            lset lines $at "loop ${name}_edges $count"
        }
        return [join $lines \n]
    }

    proc judged {text} {
        return [aursar::loopcheck::judge [aursar::loopcheck::read_log $text]]
    }

    # both figures and every reason given
    proc figures {text} {
        set result [judged $text]
        set reasons {}
        foreach conversion [dict get $result conversions] {
            lappend reasons {*}[dict get $conversion reasons]
        }
        return [list [dict get $result code_error_lsb] [dict get $result incomplete] $reasons]
    }

    proc field {result name} {
        return [lmap conversion [dict get $result conversions] {dict get $conversion $name}]
    }

    # exit code, figures on stdout, stdout and stderr
    proc bench {args} {
        variable bench
        close [file tempfile outputs]
        close [file tempfile errors]
        set status [catch {exec [info nameofexecutable] $bench {*}$args > $outputs 2> $errors} - options]
        set texts {}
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
            if {[regexp {^\s*(\w+)\s*=\s*(\S*)} $line -> name value]} {
                dict set figures $name $value
            }
        }
        return [list $exit $figures $output $message]
    }

    # the bench run on a log written to a temporary file
    proc bench_text {text} {
        set channel [file tempfile path]
        puts -nonewline $channel $text
        close $channel
        set outcome [bench $path]
        file delete $path
        return $outcome
    }

    # ideal code

    test ideal-threshold {0.0 LSB is the threshold between 127 and 128, 1.0 LSB the next} -body {
        lmap input {-1e-9 0.0 0.999999 1.0 -1.0 -1.000001} {aursar::loopcheck::ideal $input}
    } -result {127 128 128 129 127 126}

    test ideal-ends {inputs past either end read 0 and 255} -body {
        lmap input {-300.0 -128.0 -127.5 127.5 128.0 300.0} {aursar::loopcheck::ideal $input}
    } -result {0 0 0 255 255 255}

    # clean log

    test read-clean {the clean log gives its offset, nine bisection steps and its edges} -body {
        variable clean
        set log [aursar::loopcheck::read_log $clean]
        list [dict get $log bisection_range_lsb] [dict get $log offset_lsb] [dict get $log conversions] \
            [llength [dict get $log bisection]] [lindex [dict get $log falls] 6] \
            [llength [dict get $log rises]] [llength [dict get $log clkc]] [llength [dict get $log done]]
    } -result {1.0 0.01367188 13 9 {130000.0 0.01367188 127} 13 104 13}

    test judge-clean {every conversion of the clean log reads its ideal code and is done once} -body {
        variable clean
        set result [judged $clean]
        list [dict get $result code_error_lsb] [dict get $result incomplete] [field $result code] \
            [field $result ideal] [field $result done] [lsort -unique [field $result decisions]] \
            [lsort -unique [field $result done_ps]]
    } -result {0 0 {127 127 127 127 127 127 128 128 128 128 128 128 128} {127 127 127 127 127 127 128 128 128 128 128 128 128} {1 1 1 1 1 1 1 1 1 1 1 1 1} 8 7000.0}

    # Conversion 7 lies exactly on the offset. With the offset 0.0005 LSB higher
    # its input lies below the threshold, so the ideal is 127 and 128 is 1 LSB off,
    # while the sweep still reaches -0.3005 and +0.2995 LSB around the offset.
    test judge-offset {the offset is taken out of each input} -body {
        variable clean
        set result [judged [edit $clean "loop offset_lsb 1.367188e-02" "loop offset_lsb 1.417188e-02"]]
        list [dict get $result code_error_lsb] [lindex [field $result ideal] 6] [lindex [field $result code] 6]
    } -result {1 127 128}

    # code errors

    test code-at-limit {conversion 3 reads 128 for 127, 1 LSB off, which names no reason} -body {
        variable clean
        figures [recode $clean 4 128]
    } -result {1 0 {}}

    test code-past-limit {conversion 3 reads 129 for 127, 2 LSB off} -body {
        variable clean
        figures [recode $clean 4 129]
    } -result {2 0 {{conversion 3: code 129, ideal 127}}}

    test code-both-latches {conversion 7 reads 191, as when both latches of decision 7 set} -body {
        variable clean
        figures [recode $clean 8 191]
    } -result {63 0 {{conversion 7: code 191, ideal 128}}}

    test code-larger-last {errors of 2 then 5 LSB give 5} -body {
        variable clean
        figures [recode [recode $clean 4 129] 10 133]
    } -result {5 0 {{conversion 3: code 129, ideal 127} {conversion 9: code 133, ideal 128}}}

    test code-larger-first {errors of 5 then 2 LSB give 5} -body {
        variable clean
        figures [recode [recode $clean 4 122] 10 130]
    } -result {5 0 {{conversion 3: code 122, ideal 127} {conversion 9: code 130, ideal 128}}}

    # done

    test done-missing {conversion 5 without done is incomplete} -body {
        variable clean
        figures [recount [edit $clean "done 9.700000e+04" ""]]
    } -result {0 1 {{conversion 5: 0 done edges before the rising clk}}}

    test done-late {done of conversion 5 after its rising clk is incomplete} -body {
        variable clean
        figures [edit $clean "done 9.700000e+04" "done 1.005000e+05"]
    } -result {0 1 {{conversion 5: 0 done edges before the rising clk}}}

    test done-twice {two done edges in conversion 5 are incomplete} -body {
        variable clean
        figures [recount [edit $clean "done 9.700000e+04" "done 9.500000e+04\ndone 9.700000e+04"]]
    } -result {0 1 {{conversion 5: 2 done edges before the rising clk}}}

    test done-two-conversions {conversions 1 and 13 without done count twice} -body {
        variable clean
        lrange [figures [recount [edit $clean "done 1.700000e+04" "" "done 2.570000e+05" ""]]] 0 1
    } -result {0 2}

    test done-and-code {an incomplete conversion with a wrong code fails both figures} -body {
        variable clean
        figures [recode [recount [edit $clean "done 1.370000e+05" ""]] 8 191]
    } -result {63 1 {{conversion 7: code 191, ideal 128} {conversion 7: 0 done edges before the rising clk}}}

    # bad logs

    set lines [split $clean \n]
    set truncated [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]
    set one_sided $clean
    foreach middle {0 0.0078125 0.0117188} {
        set one_sided [edit $one_sided "bisect $middle -0.38" "bisect $middle 0.42"]
    }
    set no_bisection $clean
    foreach line [lsearch -all -inline -glob $lines "bisect *"] {
        set no_bisection [edit $no_bisection $line ""]
    }

    foreach {case text pattern} [list \
        empty "" {*no loop end line} \
        truncated $truncated {*no loop end line} \
        no-end [edit $clean "loop end" ""] {*no loop end line} \
        no-offset [edit $clean "loop offset_lsb 1.367188e-02" ""] {*no loop offset_lsb line} \
        no-range [edit $clean "loop bisection_range_lsb 1" ""] {*no loop bisection_range_lsb line} \
        no-conversions [edit $clean "loop conversions 13" ""] {*no loop conversions line} \
        offset-twice [edit $clean "loop conversions 13" "loop offset_lsb 0.01\nloop conversions 13"] {*offset_lsb is given twice} \
        unknown-loop [edit $clean "loop conversions 13" "loop conversion 13"] {*unreadable loop line} \
        garbled [edit $clean "fall 6 1.100000e+05 -3.632812e-02 127" "fall 6 1.100000e+05 -3.6328x2e-02 127"] \
            {*(fall 6 *): the input -3.6328x2e-02 is not a number} \
        nan-offset [edit $clean "loop offset_lsb 1.367188e-02" "loop offset_lsb nan"] {*the offset_lsb nan is not a number} \
        fields [edit $clean "rise 4 8.000000e+04" "rise 4"] {*a rise line has 2 fields, not 3} \
        bisect-fields [edit $clean "bisect 0.5 0.42" "bisect 0.5"] {*a bisect line has 2 fields, not 3} \
        fractional-code [edit $clean "fall 5 9.000000e+04 -8.632812e-02 127" "fall 5 9.000000e+04 -8.632812e-02 127.5"] \
            {*the code 127.5 is not a whole number} \
        code-256 [edit $clean "fall 5 9.000000e+04 -8.632812e-02 127" "fall 5 9.000000e+04 -8.632812e-02 256"] \
            {*the code 256 lies outside 0 to 255} \
        missing-fall [edit $clean "fall 9 1.700000e+05 1.136719e-01 128" ""] {*fall 10 where fall 9 was due} \
        few-rises [edit $clean "rise 13 2.600000e+05" ""] {*12 rise lines, not 13} \
        fall-back [edit $clean "fall 3 5.000000e+04 -1.863281e-01 127" "fall 3 2.900000e+04 -1.863281e-01 127"] \
            {*fall 3 at 29000.0 ps is not after the one at 30000.0 ps} \
        late-rise [edit $clean "rise 2 4.000000e+04" "rise 2 5.500000e+04"] \
            {*rise 2 at 55000.0 ps is not before fall 3 at 50000.0 ps} \
        after-end [edit $clean "loop end" "loop end\ndone 2.690000e+05"] {*comes after loop end} \
        no-done-count [edit $clean "loop done_edges 13" ""] {*no loop done_edges line} \
        no-clkc-count [edit $clean "loop clkc_edges 104" ""] {*no loop clkc_edges line} \
        lost-done [edit $clean "done 2.570000e+05" ""] {*12 done lines, not 13} \
        lost-clkc [edit $clean "clkc 256700.0" ""] {*103 clkc lines, not 104} \
        clkc-back [edit $clean "clkc 31300.0" "clkc 30300.0"] {*clkc at 30300.0 ps is not after the one at 30400.0 ps} \
        one-sided $one_sided {*saw 9 decisions of 1 and 0 of 0*} \
        no-bisection $no_bisection {*saw 0 decisions of 1 and 0 of 0*} \
        offset-outside [edit $clean "loop offset_lsb 1.367188e-02" "loop offset_lsb 1.0"] {*the offset 1.0 LSB lies outside*} \
        few-conversions [edit $clean "loop conversions 13" "loop conversions 12" \
            "fall 14 2.700000e+05 3.136719e-01 128" "" "rise 13 2.600000e+05" ""] {*12 conversions, fewer than 13} \
        narrow-sweep [edit $clean "loop offset_lsb 1.367188e-02" "loop offset_lsb 2.367188e-02"] \
            {*the inputs span -0.3100 to 0.2900 LSB around the offset*} \
    ] {
        test bad-$case "the $case log fails in the check and in the bench" -body {
            set failed [catch {judged $text} message]
            lassign [bench_text $text] exit figures output errors
            list $failed [string match $pattern $message] $exit $output [string match $pattern [string trim $errors]]
        } -result {1 1 1 {} 1}
    }

    # bench

    test bench-clean {the clean log prints its table and both figures, nothing on stderr} -body {
        variable cases
        lassign [bench [file join $cases clean.txt]] exit figures output errors
        set lines [split $output \n]
        list $exit $figures [llength $lines] [lindex $lines 0] [lindex $lines 7] $errors
    } -result [list 0 {code_error_lsb 0 incomplete 0} 16 \
        "conversion  input_lsb offset_lsb   relative  code ideal decisions done  done_ps" \
        "7              0.0137     0.0137     0.0000   128   128         8    1     7000" ""]

    test bench-faults {each reason goes to stderr and the figures to stdout} -body {
        variable clean
        lassign [bench_text [recode [recount [edit $clean "done 1.370000e+05" ""]] 8 191]] exit figures - errors
        list $exit $figures $errors
    } -result [list 0 {code_error_lsb 63 incomplete 1} \
        "loop: conversion 7: code 191, ideal 128\nloop: conversion 7: 0 done edges before the rising clk\n"]

    test bench-missing-log {a missing log fails with nothing on stdout} -body {
        variable cases
        lassign [bench [file join $cases no_such_run.log]] exit - output errors
        list $exit $output [string match "*no_such_run.log*" $errors]
    } -result {1 {} 1}

    test bench-signoff-dir {with no argument the bench reads run.log in SIGNOFF_DIR} -setup {
        variable cases
        set saved [array get ::env SIGNOFF_DIR]
        set folder [file join [temporaryDirectory] signoff_loop_run]
        file mkdir $folder
        file copy -force [file join $cases clean.txt] [file join $folder run.log]
        set ::env(SIGNOFF_DIR) $folder
    } -body {
        lassign [bench] exit figures
        list $exit $figures
    } -cleanup {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        file delete -force $folder
    } -result {0 {code_error_lsb 0 incomplete 0}}

    test bench-usage {two arguments are a usage error} -body {
        lassign [bench a b] exit - output errors
        list $exit $output [string match "usage:*" $errors]
    } -result {2 {} 1}

    cleanupTests
}
namespace delete ::loop_test
