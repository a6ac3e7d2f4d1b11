package require tcltest

namespace eval ::lvs_klayout_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable work [file join $root build tests lvs_klayout]
    variable script [file join $root layout lvs_klayout.sh]
    variable comparator_gds [file join $root build gds sar8_comparator.gds]

    if {![info exists ::env(KLAYOUT_PATH)] && [info exists ::env(PDK_ROOT)]} {
        set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    }

    # exit code and last output line of a command
    proc run {args} {
        set code [catch {exec {*}$args 2>@1} output options]
        set status 0
        if {$code} {
            set error [dict get $options -errorcode]
            if {[lindex $error 0] eq "CHILDSTATUS"} {
                set status [lindex $error 2]
            } else {
                set status "error: $output"
            }
        }

        # exec adds its own line after the output of a failing child
        set lines [split [string trim $output] \n]
        if {[lindex $lines end] eq "child process exited abnormally"} {
            set lines [lrange $lines 0 end-1]
        }
        return [list $status [lindex $lines end]]
    }

    proc lvs {args} {
        variable script
        return [run bash $script {*}$args]
    }

    # pass or fail, the exit code, and whether the reason matches
    proc verdict {result {reason *}} {
        lassign $result status line
        if {![regexp {^lvs-klayout: (pass|fail) (.*)$} $line -> word rest]} {
            return [list unreadable $line]
        }
        return [list $word [expr {$status == 0 ? "exit 0" : "exit non-zero"}] [string match $reason $rest]]
    }

    proc read_text {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_text {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # a run folder copied from the passing ring case, then damaged
    proc damaged_run {name change} {
        variable work
        set copy [file join $work damaged $name]
        file delete -force $copy
        file mkdir [file dirname $copy]
        file copy [file join $work run_ring_pass] $copy
        apply [list {folder} $change] $copy
        return $copy
    }

    proc main_log {folder} {
        return [lindex [glob -directory $folder lvs_run_*.log] 0]
    }

    file delete -force $work
    file mkdir $work

    # layouts of the guard-ring cases, the clean one has a schematic in tests/cases
    variable cases [file join $work cases]
    variable drawn [run klayout -zz -r [file join $root tests cases guard_ring_cases.py] -rd out=$cases]
    variable ring_gds [file join $cases clean.gds]
    variable ring_cdl [file join $root tests cases lvs_klayout_ring_case.cdl]
    variable ring_wrong_cdl [file join $work ring_case_wrong_width.cdl]
    write_text $ring_wrong_cdl [regsub {(MP2 .* w=)1u} [read_text $ring_cdl] {\11.2u}]

    # comparator schematic netlist from xschem, and a copy with its first device one um wider
    file mkdir [file join $::env(HOME) .xschem]
    variable comparator_cdl [file join $work sar8_comparator.cdl]
    variable comparator_wrong_cdl [file join $work sar8_comparator_wrong_width.cdl]
    variable netlisted [run sh -c {cd "$1" && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschemrc \
        --tcl "set undo_type memory; set lvs_netlist 1" -o "$2" -N sar8_comparator.cdl \
        sar8_comparator/sar8_comparator.sch} sh [file join $root xschem] $work]
    variable widened 0
    if {[file exists $comparator_cdl]} {
        set text [read_text $comparator_cdl]
        if {[regexp -line -indices {^M\S* .* w=([0-9.]+)u} $text -> width]} {
            set wider [expr {[string range $text {*}$width] + 1}]u
            set text [string replace $text [lindex $width 0] [expr {[lindex $width 1] + 1}] $wider]
            set widened 1
        }
        write_text $comparator_wrong_cdl $text
    }

    test lvs_klayout-0.1 {the ring case layouts are drawn} -body {
        lindex $drawn 0
    } -result 0

    test lvs_klayout-0.2 {xschem writes the comparator netlist and one width is changed} -body {
        list [lindex $netlisted 0] $widened
    } -result {0 1}

    test lvs_klayout-1.1 {the ring case passes against its schematic} -body {
        verdict [lvs --cell guard_ring_case --gds $ring_gds --cdl $ring_cdl --run [file join $work run_ring_pass]]
    } -result {pass {exit 0} 1}

    test lvs_klayout-1.2 {the ring case with one pmos wider in the schematic fails} -body {
        verdict [lvs --cell guard_ring_case --gds $ring_gds --cdl $ring_wrong_cdl --run [file join $work run_ring_wrong]] \
            "*netlists do not match*"
    } -result {fail {exit non-zero} 1}

    test lvs_klayout-1.3 {the comparator layout exists} -body {
        file exists $comparator_gds
    } -result 1

    test lvs_klayout-1.4 {the comparator against a netlist with one device wider fails} -body {
        verdict [lvs --gds $comparator_gds --cdl $comparator_wrong_cdl --run [file join $work run_comparator_wrong]] \
            "*netlists do not match*"
    } -result {fail {exit non-zero} 1}

    test lvs_klayout-2.1 {a missing layout fails} -body {
        verdict [lvs --gds [file join $work missing.gds] --cdl $comparator_cdl --run [file join $work run_missing]] \
            "*missing or empty*"
    } -result {fail {exit non-zero} 1}

    test lvs_klayout-2.2 {a netlist without the cell fails} -body {
        set garbled [file join $work garbled.cdl]
        write_text $garbled "this is not a netlist\n"
        verdict [lvs --cell guard_ring_case --gds $ring_gds --cdl $garbled --run [file join $work run_garbled]] \
            "*has no .subckt*"
    } -result {fail {exit non-zero} 1}

    test lvs_klayout-3.1 {a passing run folder read again passes} -body {
        verdict [lvs --cell guard_ring_case --gds $ring_gds --cdl $ring_cdl --run [file join $work run_ring_pass] --read-only]
    } -result {pass {exit 0} 1}

    test lvs_klayout-3.2 {a missing database fails} -body {
        set folder [damaged_run no_lvsdb {file delete [file join $folder clean.lvsdb]}]
        verdict [lvs --cell guard_ring_case --gds $ring_gds --cdl $ring_cdl --run $folder --read-only] "*missing or empty*"
    } -result {fail {exit non-zero} 1}

    test lvs_klayout-3.3 {a database with a mismatched circuit fails though the Status says PASS} -body {
        set folder [damaged_run mismatched_circuit {
            set path [file join $folder clean.lvsdb]
            set channel [open $path r]
            set text [read $channel]
            close $channel
            set channel [open $path w]
            puts -nonewline $channel [regsub -line {^( X\(guard_ring_case GUARD_RING_CASE) 1$} $text {\1 X}]
            close $channel
        }]
        verdict [lvs --cell guard_ring_case --gds $ring_gds --cdl $ring_cdl --run $folder --read-only] "*not matched*"
    } -result {fail {exit non-zero} 1}

    test lvs_klayout-3.4 {an unreadable Status line fails} -body {
        set folder [damaged_run garbled_status {
            set path [lindex [glob -directory $folder lvs_run_*.log] 0]
            set channel [open $path r]
            set text [read $channel]
            close $channel
            set channel [open $path w]
            puts -nonewline $channel [regsub {(\| Status +\| )PASS} $text {\1pass?}]
            close $channel
        }]
        verdict [lvs --cell guard_ring_case --gds $ring_gds --cdl $ring_cdl --run $folder --read-only] "*cannot read Status line*"
    } -result {fail {exit non-zero} 1}

    test lvs_klayout-3.5 {a missing runner log fails} -body {
        set folder [damaged_run no_main_log {file delete {*}[glob -directory $folder lvs_run_*.log]}]
        verdict [lvs --cell guard_ring_case --gds $ring_gds --cdl $ring_cdl --run $folder --read-only] "*found 0*"
    } -result {fail {exit non-zero} 1}

    test lvs_klayout-3.6 {a KLayout log without the match verdict fails} -body {
        set folder [damaged_run no_verdict {
            set path [file join $folder clean.log]
            set channel [open $path r]
            set text [read $channel]
            close $channel
            set channel [open $path w]
            puts -nonewline $channel [string map {"Congratulations! Netlists match." ""} $text]
            close $channel
        }]
        verdict [lvs --cell guard_ring_case --gds $ring_gds --cdl $ring_cdl --run $folder --read-only] "*no match verdict*"
    } -result {fail {exit non-zero} 1}

    cleanupTests
}
namespace delete ::lvs_klayout_test
