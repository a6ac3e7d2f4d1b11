package require tcltest

namespace eval ::threshold_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases threshold]
    variable bench [file join $root benches threshold.tcl]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::thresholdcheck

    set channel [open [file join $cases clean.txt] r]
    variable clean [read $channel]
    close $channel

    # the text with field FIELD of conversion K set to VALUE, fields counted from
    # the keyword
    proc change {text k field value} {
        set lines {}
        set found 0
        foreach line [split $text \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 0] in {bisect bisect_whole sweep} && [lindex $fields 1] == $k} {
                lset fields $field $value
                set line [join $fields]
                incr found
            }
            lappend lines $line
        }
        if {$found != 1} {
            error "$found lines hold conversion $k"
        }
        return [join $lines \n]
    }

    # a field of a conversion named by what it holds
    proc field {kind name} {
        set names [dict get {
            bisect {- k input decision stop}
            bisect_whole {- k input code decisions dones fall rise done}
            sweep {- k input relative code decisions dones fall rise done}
        } $kind]
        return [lsearch -exact $names $name]
    }

    proc judged {text} {
        return [aursar::thresholdcheck::judge [aursar::thresholdcheck::read_log $text]]
    }

    proc figures {text} {
        set result [judged $text]
        return [list [dict get $result wrong_codes] [dict get $result incomplete]]
    }

    proc drop {text pattern} {
        return [join [lsearch -all -inline -not -glob [split $text \n] $pattern] \n]
    }

    test clean {a clean log has no wrong code and no incomplete conversion} -body {
        figures $clean
    } -result {0 0}

    test codes_just_past {126 and 129 are wrong codes, on a whole bisection step and on a step of the sweep} -body {
        set text [change $clean 3 [field bisect_whole code] 129]
        set text [change $text 25 [field sweep code] 126]
        figures $text
    } -result {2 0}

    test codes_within {127 above the threshold and 128 below it are both right} -body {
        set text [change $clean 30 [field sweep code] 127]
        figures [change $text 20 [field sweep code] 128]
    } -result {0 0}

    test done_just_after {done 1 ps after the rising clk is incomplete, 1 ps before it is complete} -body {
        set text [change $clean 25 [field sweep done] 10001]
        figures [change $text 26 [field sweep done] 9999]
    } -result {0 1}

    test done_missing {a conversion without a done edge, or with two, is incomplete} -body {
        set text [change $clean 25 [field sweep dones] 0]
        set text [change $text 25 [field sweep done] -1]
        figures [change $text 3 [field bisect_whole dones] 2]
    } -result {0 2}

    test stopped_step_not_judged {a bisection step ended by a latch of decision 7 adds no wrong code and no incomplete conversion} -body {
        set result [judged $clean]
        set steps [lsearch -all -inline -index 1 [lmap conversion [dict get $result conversions] {list x [dict get $conversion kind]}] bisect]
        list [llength $steps] [figures $clean]
    } -result {19 {0 0}}

    test repeated_decision {a ninth rising clkc alone fails neither figure, and is named} -body {
        set result [judged [change $clean 26 [field sweep decisions] 9]]
        list [dict get $result wrong_codes] [dict get $result incomplete] [dict get [lindex [dict get $result conversions] 26] reasons]
    } -result {0 0 {{conversion 26: 9 rising edges of clkc}}}

    test counts_in_both_orders {one wrong code and one incomplete conversion count the same in either order} -body {
        set first [change [change $clean 21 [field sweep code] 129] 28 [field sweep done] 10500]
        set second [change [change $clean 28 [field sweep code] 129] 21 [field sweep done] 10500]
        list [figures $first] [figures $second]
    } -result {{1 1} {1 1}}

    test no_end {a log without its end line cannot be judged} -body {
        judged [drop $clean "threshold end"]
    } -returnCodes error -result {the log has no threshold end line}

    test no_centre {a log without the centre of the sweep cannot be judged} -body {
        judged [drop $clean "threshold centre_uv *"]
    } -returnCodes error -result {the log has no threshold centre_uv line}

    test lsb_of_the_sizes {a log whose LSB differs from the sizes' cannot be judged} -body {
        judged [string map {"threshold end" "threshold lsb_of_the_sizes_uv 6000\nthreshold end"} $clean]
    } -returnCodes error -match glob -result {line * unreadable threshold line}

    test garbled_code {a code that is not a number cannot be judged} -body {
        judged [change $clean 3 [field bisect_whole code] 12x]
    } -returnCodes error -match glob -result {line * the code 12x is not a number}

    test garbled_decision {a decision of 2 or one that is not a number cannot be judged} -body {
        list [catch {judged [change $clean 7 [field bisect decision] 2]} two] $two \
            [catch {judged [change $clean 7 [field bisect decision] x]} garbled] [string match "line * is not a number" $garbled]
    } -match glob -result {1 {line * the decision 2 is neither 0 nor 1} 1 1}

    test stop_before_fall {a step that stopped before the falling clk, or at it, cannot be judged} -body {
        list [catch {judged [change $clean 7 [field bisect stop] -1]} before] $before \
            [catch {judged [change $clean 7 [field bisect stop] 0]} at] [string match "line * 0* ps after the falling clk, not after it" $at] \
            [figures [change $clean 7 [field bisect stop] 0.5]]
    } -match glob -result {1 {line * stopped -1* ps after the falling clk, not after it} 1 1 {0 0}}

    test short_step_line {a bisection step with a field missing cannot be judged} -body {
        judged [change $clean 7 [field bisect stop] ""]
    } -returnCodes error -match glob -result {line * a bisect line has 4 fields, not 5}

    test short_line {a conversion line with a field missing cannot be judged} -body {
        judged [change $clean 28 [field sweep input] ""]
    } -returnCodes error -match glob -result {line * a sweep line has 9 fields, not 10}

    test missing_conversion {a conversion left out cannot be judged} -body {
        judged [drop $clean "sweep 27 *"]
    } -returnCodes error -match glob -result {line * conversion 28 where conversion 27 was due}

    test one_sided_bisection {a bisection that read only one side of the threshold bracketed nothing, on the stopped steps and the whole step alike} -body {
        set text $clean
        for {set k 0} {$k < 20} {incr k} {
            if {$k == 3} continue
            set text [change $text $k [field bisect decision] 1]
        }
        set high [list [catch {judged $text} message] $message]
        set text $clean
        for {set k 0} {$k < 20} {incr k} {
            if {$k == 3} {
                set text [change $text $k [field bisect_whole code] 127]
            } else {
                set text [change $text $k [field bisect decision] 0]
            }
        }
        lappend high [catch {judged $text} message] $message
    } -result {1 {the bisection read 0 decisions below the threshold and 20 above it, so it bracketed no threshold} 1 {the bisection read 20 decisions below the threshold and 0 above it, so it bracketed no threshold}}

    test whole_step_brackets {the one whole step's code alone brackets the threshold against nineteen stopped steps on the other side} -body {
        set text $clean
        for {set k 0} {$k < 20} {incr k} {
            if {$k == 3} continue
            set text [change $text $k [field bisect decision] 0]
        }
        figures $text
    } -result {0 0}

    test short_sweep {a sweep that stops 0.1 uV short of 0.5 uV above the threshold is refused} -body {
        judged [change $clean 30 [field sweep relative] 300]
    } -returnCodes error -result {the sweep spans -500.0 to 400.0 nV around the threshold, not -500 to +500 nV}

    test coarse_step {a last step of 101 nV in the sweep is refused, one of 100.4 nV is not} -body {
        set fine [figures [change $clean 30 [field sweep relative] 500.4]]
        list $fine [catch {judged [change $clean 30 [field sweep relative] 501]} message] $message
    } -result {{0 0} 1 {the sweep steps 101.0 nV from 400.0 nV, more than 100 nV}}

    test bench_prints_nothing_on_error {the bench script writes no figure for a log it cannot judge} -body {
        set path [makeFile [drop $clean "threshold end"] threshold_broken.txt]
        set status [catch {exec tclsh $bench $path} message]
        removeFile threshold_broken.txt
        list $status [string match "*=*" [lindex [split $message \n] 0]]
    } -result {1 0}

    test bench_prints_figures {the bench script prints both figures of a clean log} -body {
        set path [makeFile $clean threshold_clean.txt]
        set out [exec tclsh $bench $path]
        removeFile threshold_clean.txt
        lsearch -all -inline -glob [split $out \n] "*=*"
    } -result {{wrong_codes = 0} {incomplete = 0}}

    cleanupTests
}
namespace delete ::threshold_test
