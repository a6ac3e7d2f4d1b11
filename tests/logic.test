package require tcltest

namespace eval ::logic_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases logic]
    variable bench [file join $root benches logic.tcl]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::logiccheck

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

    # an amount added to one word of every clkc edge in [start, end)
    proc shift {text start end word amount} {
        set column [dict get {PH 2 PL 3 NH 4 NL 5} $word]
        set lines {}
        foreach line [split $text \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 0] eq "clkc" && [lindex $fields 1] >= $start && [lindex $fields 1] < $end} {
                lset fields $column [expr {[lindex $fields $column] + $amount}]
                set line [join $fields]
            }
            lappend lines $line
        }
        return [join $lines \n]
    }

    proc judged {text} {
        return [aursar::logiccheck::judge [aursar::logiccheck::read_log $text]]
    }

    # wrong conversions and every reason given
    proc faults {text} {
        set result [judged $text]
        set reasons {}
        foreach conversion [dict get $result conversions] {
            lappend reasons {*}[dict get $conversion reasons]
        }
        return [list [dict get $result code_errors] $reasons]
    }

    proc field {result name} {
        return [lmap conversion [dict get $result conversions] {dict get $conversion $name}]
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
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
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

    # ideal conversion

    test expected-sweep {vin c - 127.5 gives code c and its bits as decisions} -body {
        set off {}
        for {set c 0} {$c < 256} {incr c} {
            set ideal [aursar::logiccheck::expected [expr {$c - 127.5}] 0.25]
            if {[dict get $ideal code] != $c || [dict get $ideal held] != -1
                    || [join [dict get $ideal decisions] ""] ne [format %08b $c]} {
                lappend off $c
            }
        }
        set off
    } -result {}

    test expected-held {48 LSB leaves decision 4 open after 1, 0, 1} -body {
        aursar::logiccheck::expected 48.0 0.25
    } -result {code 176 held 4 decisions {1 0 1}}

    test expected-held-msb {zero input leaves the MSB open} -body {
        aursar::logiccheck::expected 0.0 0.25
    } -result {code 128 held 7 decisions {}}

    # The MSB leaves a residue of 0.24 or 0.26 LSB for decision 6 on either side.
    test expected-deadband-inside {a residue of 0.24 LSB is held} -body {
        list [aursar::logiccheck::expected 64.24 0.25] [aursar::logiccheck::expected -64.24 0.25]
    } -result {{code 192 held 6 decisions 1} {code 64 held 6 decisions 0}}

    test expected-deadband-past {residues of 0.26 LSB and exactly 0.25 LSB are decided} -body {
        list [aursar::logiccheck::expected 64.26 0.25] [aursar::logiccheck::expected -64.26 0.25] \
            [dict get [aursar::logiccheck::expected 64.25 0.25] held]
    } -result {{code 192 held -1 decisions {1 1 0 0 0 0 0 0}} {code 63 held -1 decisions {0 0 1 1 1 1 1 1}} -1}

    # driver words

    test states-tracking {no decision leaves the tracking state} -body {
        aursar::logiccheck::states {}
    } -result {{0 126 0 126}}

    test states-hand {code 0b10110101 decision by decision} -body {
        aursar::logiccheck::states {1 0 1 1 0 1 0 1}
    } -result {{0 126 0 126} {64 126 0 62} {64 94 32 62} {80 94 32 46} {88 94 32 38} {88 90 36 38} {90 90 36 36} {90 90 37 36} {90 90 37 36}}

    test states-held {the three decisions before a held decision 4} -body {
        aursar::logiccheck::states {1 0 1}
    } -result {{0 126 0 126} {64 126 0 62} {64 94 32 62} {80 94 32 46}}

    # clean log

    test read-clean {the clean log reads in every number form} -body {
        variable clean
        set log [aursar::logiccheck::read_log $clean]
        list [dict get $log deadband_lsb] [dict get $log conversions] [lindex [dict get $log falls] 1] \
            [llength [dict get $log rises]] [llength [dict get $log clkc]] \
            [lindex [dict get $log clkc] 19] [dict get $log done]
    } -result {0.25 3 {22000.0 53.5 176} 4 21 {47190.0 13 12 114 114} {28480.0 49125.5}}

    # Conversion 1 (48 LSB) holds decision 4, reads 176 and raises no done.
    # Conversion 2 (53.5 LSB) reads 181 and is done 28480 - 22000 = 6480 ps
    # after its fall, conversion 3 (-100.6 LSB) reads 27 after
    # 49125.5 - 42000 = 7125.5 ps.
    test judge-clean {the clean log has no wrong conversion and takes 7125.5 ps} -body {
        variable clean
        set result [judged $clean]
        list [dict get $result code_errors] [within [dict get $result conversion_ps] 7125.5 1e-9] \
            [field $result held] [field $result completed] [field $result conversion_ps] [field $result reasons]
    } -result {0 1 {4 -1 -1} {0 1 1} {{} 6480.0 7125.5} {{} {} {}}}

    test judge-longest-first {the longer conversion ahead of the shorter one} -body {
        variable clean
        set result [judged [edit $clean "done 4.912550e+04" "done 4.800000e+04"]]
        list [dict get $result code_errors] [dict get $result conversion_ps] [field $result completed]
    } -result {0 6480.0 {0 1 1}}

    # faults

    test fault-code-bit {bit 0 of one code wrong} -body {
        variable clean
        faults [edit $clean "fall 3 4.200000e+04 -1.006000e+02 181" "fall 3 4.200000e+04 -1.006000e+02 180"]
    } -result {1 {{conversion 2: code 180, expected 181}}}

    test fault-word-bit {bit 1 of one NL word wrong} -body {
        variable clean
        faults [edit $clean "clkc 45030 8 14 112 118" "clkc 45030 8 14 112 116"]
    } -result {1 {{conversion 3: clkc 5 NL 116, expected 118}}}

    # With one latch per decision a 0 from decision 7 never sets nh6, so NH
    # lacks 64 at every later edge of conversion 3.
    test fault-latch {a decided 0 leaves the N array unmoved} -body {
        variable clean
        lassign [faults [shift $clean 42500 62000 NH -64]] count reasons
        list $count [llength $reasons] [lindex $reasons 0]
    } -result {1 7 {conversion 3: clkc 2 NH 0, expected 64}}

    test fault-late-transfer {fall 3 still reads the code of conversion 1} -body {
        variable clean
        faults [edit $clean "fall 3 4.200000e+04 -1.006000e+02 181" "fall 3 4.200000e+04 -1.006000e+02 176"]
    } -result {1 {{conversion 2: code 176, expected 181}}}

    test fault-held-as-zero {the held decision 4 reads 0} -body {
        variable clean
        faults [edit $clean "fall 2 2.200000e+04 5.350000e+01 1.760000e+02" "fall 2 2.200000e+04 5.350000e+01 160"]
    } -result {1 {{conversion 1: code 160, expected 176}}}

    test fault-missing-clkc {one clkc edge of conversion 2 missing} -body {
        variable clean
        lassign [faults [edit $clean "clkc 25650 88 90 36 38" ""]] count reasons
        list $count [lindex $reasons 0] [lindex $reasons 1]
    } -result {1 {conversion 2: 7 clkc edges, expected 8} {conversion 2: clkc 6 PH 90, expected 88}}

    test fault-extra-clkc {a ninth clkc edge in conversion 3} -body {
        variable clean
        faults [edit $clean "clkc 62150 0 126 0 126" "clkc 48000 13 12 114 114\nclkc 62150 0 126 0 126"]
    } -result {1 {{conversion 3: 9 clkc edges, expected 8}}}

    test fault-late-done {done of conversion 2 after the rising clk} -body {
        variable clean
        set result [judged [edit $clean "done 2.848000e+04" "done 3.300000e+04"]]
        list [dict get $result code_errors] [dict get $result conversion_ps] [field $result completed] \
            [lindex [field $result reasons] 1]
    } -result {1 7125.5 {0 0 1} {{conversion 2: no done edge before the rising clk}}}

    test fault-done-held {a done edge while decision 4 is held} -body {
        variable clean
        faults [edit $clean "done 2.848000e+04" "done 5000\ndone 2.848000e+04"]
    } -result {1 {{conversion 1: done edge with decision 4 held}}}

    test fault-two-conversions {faults in conversions 1 and 3 count twice} -body {
        variable clean
        lindex [faults [edit $clean \
            "fall 2 2.200000e+04 5.350000e+01 1.760000e+02" "fall 2 2.200000e+04 5.350000e+01 160" \
            "clkc 45030 8 14 112 118" "clkc 45030 8 14 112 116"]] 0
    } -result 2

    test fault-one-conversion {two faults in conversion 2 count once} -body {
        variable clean
        faults [edit $clean \
            "fall 3 4.200000e+04 -1.006000e+02 181" "fall 3 4.200000e+04 -1.006000e+02 180" \
            "clkc 23550 64 94 32 62" "clkc 23550 64 94 32 60"]
    } -result {1 {{conversion 2: code 180, expected 181} {conversion 2: clkc 3 NL 60, expected 62}}}

    # bad logs

    foreach {case text pattern} [list \
        empty "" {*no logic end line} \
        no-end [edit $clean "logic end" ""] {*no logic end line} \
        no-deadband [edit $clean "logic deadband_lsb 2.500000e-01" ""] {*no logic deadband_lsb line} \
        garbled [edit $clean "fall 2 2.200000e+04 5.350000e+01 1.760000e+02" "fall 2 2.200000e+04 5.35x0e+01 1.760000e+02"] \
            {*line 10 (fall 2 *): the input 5.35x0e+01 is not a number} \
        fields [edit $clean "clkc 24250 80 94 32 46" "clkc 24250 80 94 32"] \
            {*line 24 (clkc 24250 80 94 32): a clkc line has 6 fields, not 5} \
        fractional-code [edit $clean "fall 3 4.200000e+04 -1.006000e+02 181" "fall 3 4.200000e+04 -1.006000e+02 181.5"] \
            {*the code 181.5 is not a whole number} \
        code-256 [edit $clean "fall 4 6.200000e+04 0.000000e+00 2.700000e+01" "fall 4 6.200000e+04 0.000000e+00 256"] \
            {*the code 256 lies outside 0 to 255} \
        few-falls [edit $clean "fall 4 6.200000e+04 0.000000e+00 2.700000e+01" ""] {*3 fall lines, not 4} \
        fall-order [edit $clean "fall 2 2.200000e+04 5.350000e+01 1.760000e+02" "fall 3 2.200000e+04 5.350000e+01 1.760000e+02"] \
            {*fall 3 where fall 2 was due} \
        clkc-back [edit $clean "clkc 23550 64 94 32 62" "clkc 22800 64 94 32 62"] \
            {*clkc at 22800.0 ps is not after the one at 22850.0 ps} \
        odd-word [edit $clean "clkc 45030 8 14 112 118" "clkc 45030 8 13 112 118"] {*PL 13 is odd*} \
        late-rise [edit $clean "rise 2 3.200000e+04" "rise 2 4.300000e+04"] \
            {*rise 2 at 43000.0 ps is not before fall 3 at 42000.0 ps} \
        none-completed [edit $clean "done 2.848000e+04" "" "done 4.912550e+04" ""] {*no conversion completed} \
    ] {
        test bad-$case "the $case log fails in the check and in the bench" -body {
            set failed [catch {judged $text} message]
            lassign [bench_text $text] exit figures output errors
            list $failed [string match $pattern $message] $exit $output [string match $pattern [string trim $errors]]
        } -result {1 1 1 {} 1}
    }

    # bench

    test bench-clean {the clean log prints both figures and nothing on stderr} -body {
        variable cases
        lassign [bench [file join $cases clean.txt]] exit - output errors
        list $exit $output $errors
    } -result [list 0 "code_errors = 0\nconversion_ps = 7125.5" ""]

    test bench-faults {each reason goes to stderr and the count to stdout} -body {
        variable clean
        lassign [bench_text [edit $clean "fall 3 4.200000e+04 -1.006000e+02 181" "fall 3 4.200000e+04 -1.006000e+02 180"]] \
            exit - output errors
        list $exit $output $errors
    } -result [list 0 "code_errors = 1\nconversion_ps = 7125.5" "logic: conversion 2: code 180, expected 181\n"]

    test bench-missing-log {a missing log fails with nothing on stdout} -body {
        variable cases
        lassign [bench [file join $cases no_such_run.log]] exit - output errors
        list $exit $output [string match "*no_such_run.log*" $errors]
    } -result {1 {} 1}

    test bench-signoff-dir {with no argument the bench reads run.log in SIGNOFF_DIR} -setup {
        variable cases
        set saved [array get ::env SIGNOFF_DIR]
        set folder [file join [temporaryDirectory] signoff_run]
        file mkdir $folder
        file copy -force [file join $cases clean.txt] [file join $folder run.log]
        set ::env(SIGNOFF_DIR) $folder
    } -body {
        lassign [bench] exit - output
        list $exit $output
    } -cleanup {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        file delete -force $folder
    } -result [list 0 "code_errors = 0\nconversion_ps = 7125.5"]

    test bench-usage {two arguments are a usage error} -body {
        lassign [bench a b] exit - output errors
        list $exit $output [string match "usage:*" $errors]
    } -result {2 {} 1}

    cleanupTests
}
namespace delete ::logic_test
