package require tcltest

namespace eval ::guard_ring_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root build tests guard_ring]
    variable cell guard_ring_case

    if {![info exists ::env(KLAYOUT_PATH)] && [info exists ::env(PDK_ROOT)]} {
        set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    }

    # exit code and last output line of a klayout script
    proc klayout_run {script args} {
        set command [list klayout -zz -r $script]
        foreach {name value} $args {
            lappend command -rd $name=$value
        }
        set code [catch {exec {*}$command 2>@1} output options]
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

    proc check {gds {name ""}} {
        variable root
        variable cell
        if {$name eq ""} {
            set name $cell
        }
        return [klayout_run [file join $root layout check_guard_ring.py] gds $gds cell $name]
    }

    proc check_case {case} {
        variable cases
        return [check [file join $cases $case.gds]]
    }

    # the verdict word and the exit code
    proc verdict {result} {
        lassign $result status line
        if {[regexp {^guard ring: (pass|fail)( |$)} $line -> word]} {
            return [list $word [expr {$status == 0 ? "exit 0" : "exit non-zero"}]]
        }
        return [list unreadable $line]
    }

    file delete -force $cases
    variable generated [klayout_run [file join $root tests cases guard_ring_cases.py] out $cases]

    test guard_ring-0.1 {the test layouts are drawn} -body {
        lindex $generated 0
    } -result 0

    test guard_ring-1.1 {a closed ring tied to vss around an nmos and a pmos passes} -body {
        verdict [check_case clean]
    } -result {pass {exit 0}}

    test guard_ring-1.2 {a contact gap just inside the limit passes} -body {
        verdict [check_case clean_gap_at_limit]
    } -result {pass {exit 0}}

    test guard_ring-1.3 {a vss label on Metal2 reached through Via1 passes} -body {
        verdict [check_case clean_vss_on_metal2]
    } -result {pass {exit 0}}

    test guard_ring-2.1 {a contact gap just past the limit fails} -body {
        lassign [check_case gap_past_limit] status line
        list [verdict [list $status $line]] [string match "*stretch without contact*" $line]
    } -result {{fail {exit non-zero}} 1}

    test guard_ring-2.2 {a side without contacts fails} -body {
        lassign [check_case side_without_contacts] status line
        list [verdict [list $status $line]] [string match "*no contacts on the left side*" $line]
    } -result {{fail {exit non-zero}} 1}

    test guard_ring-2.3 {a break in the ring Activ fails} -body {
        lassign [check_case activ_break] status line
        list [verdict [list $status $line]] [string match "*no closed p+ substrate ring*" $line]
    } -result {{fail {exit non-zero}} 1}

    test guard_ring-2.4 {a break in the ring Metal1 fails} -body {
        lassign [check_case metal_break] status line
        list [verdict [list $status $line]] [string match "*Metal1 over the ring is not a closed loop*" $line]
    } -result {{fail {exit non-zero}} 1}

    test guard_ring-2.5 {ring metal labelled another net fails} -body {
        lassign [check_case other_net] status line
        list [verdict [list $status $line]] [string match "*on net vdd, not vss*" $line]
    } -result {{fail {exit non-zero}} 1}

    test guard_ring-2.6 {a vss label not connected to the ring fails} -body {
        lassign [check_case vss_not_connected] status line
        list [verdict [list $status $line]] [string match "*reaches no vss label*" $line]
    } -result {{fail {exit non-zero}} 1}

    test guard_ring-2.7 {a device just outside the ring fails} -body {
        lassign [check_case device_outside] status line
        list [verdict [list $status $line]] [string match "*outside the ring*" $line]
    } -result {{fail {exit non-zero}} 1}

    test guard_ring-2.8 {a cell without a ring fails} -body {
        lassign [check_case no_ring] status line
        list [verdict [list $status $line]] [string match "*no closed p+ substrate ring*" $line]
    } -result {{fail {exit non-zero}} 1}

    test guard_ring-3.1 {an empty file fails} -body {
        verdict [check_case empty]
    } -result {fail {exit non-zero}}

    test guard_ring-3.2 {a garbled file fails} -body {
        lassign [check_case garbled] status line
        list [verdict [list $status $line]] [string match "*cannot read*" $line]
    } -result {{fail {exit non-zero}} 1}

    test guard_ring-3.3 {a missing file fails} -body {
        verdict [check_case missing]
    } -result {fail {exit non-zero}}

    test guard_ring-3.4 {a missing cell fails} -body {
        lassign [check [file join $cases clean.gds] no_such_cell] status line
        list [verdict [list $status $line]] [string match "*cell no_such_cell not in*" $line]
    } -result {{fail {exit non-zero}} 1}

    cleanupTests
}
namespace delete ::guard_ring_test
