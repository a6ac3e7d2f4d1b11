package require tcltest

namespace eval ::top_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tables [file join $root build tables]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::spec
    package require aursar::size
    package require aursar::sizes
    package require aursar::schematic

    variable spec [aursar::spec::read [file join $root specs sar8.tcl]]
    variable sizes [aursar::sizes::read [file join $root build size sar8.tcl]]

    proc failure {args} {
        if {[catch {uplevel 1 $args} message]} {
            return $message
        }
        return "no error"
    }

    # a conversion at one timing corner, as the logic's sizing gives it
    proc corner {name conversion_ns cycle_ns} {
        return [dict create name $name conversion_s [expr {$conversion_ns * 1e-9}] \
            cycle_s [lrepeat 7 [expr {$cycle_ns * 1e-9}]]]
    }

    # package droop against hand figures. Two decisions of 1 pC are drawn as 0.5 mA
    # over the 4 ns to the last one. With an inductor so large that the supply gives
    # nothing within a period, the droop at the last decision is their charge over C;
    # with a stiff package it is the current through the package's resistance.
    test droop-open-supply {a supply that gives nothing: the droop is the conversion's charge over C} -body {
        set droop [aursar::size::droop_v 0.0 1e3 100e-12 20e-9 {2e-9 4e-9} 1e-12 0.0]
        format %.4f [expr {$droop * 1e3}]
    } -result 20.0000

    test droop-stiff-supply {a package of 1 fH and 0.5 Ohm: the droop is the conversion's current times 0.5 Ohm} -body {
        set droop [aursar::size::droop_v 0.5 1e-15 100e-12 20e-9 {2e-9 4e-9} 1e-12 0.0]
        format %.4f [expr {$droop * 1e3}]
    } -result 0.2500

    test droop-decision-outside {a decision after half the period fails} -body {
        failure aursar::size::droop_v 0.5 1e-9 100e-12 20e-9 {2e-9 11e-9} 1e-12 0.0
    } -result {a decision at 1.1e-08 s lies outside the conversion}

    test package-step-lossless {an LC with no resistance keeps its energy over a period} -body {
        set l 1e-9
        set c 100e-12
        set state [aursar::size::package_step {1e-3 0.0} 0.0 $l $c [expr {2 * acos(-1) * sqrt($l * $c)}]]
        format %.6f [expr {[lindex $state 0] * 1e3}]
    } -result 1.000000

    # the decoupling of sar8's own charges, and the same with the droop limit just
    # on either side of the droop that the chosen capacitance gives
    proc sized {{changes {}} {corners {}}} {
        variable spec
        variable tables
        if {[llength $corners] == 0} {
            set corners [list [corner tt 7.3 0.89] [corner ss_hot 9.5 1.15] [corner ff_cold 5.7 0.69]]
        }
        return [aursar::size::decoupling [dict merge $spec $changes] $tables [dict create corners $corners]]
    }

    test decap-just-met {a droop limit just above the chosen droop keeps the capacitance} -body {
        set first [sized {}]
        set limit [expr {[dict get $first droop_v] * 1e3 + 1e-6}]
        set again [sized [dict create droop_mv $limit]]
        expr {[dict get $again capacitance_f] == [dict get $first capacitance_f]}
    } -result 1

    test decap-just-past {a droop limit just below the chosen droop takes more capacitance} -body {
        set first [sized {}]
        set limit [expr {[dict get $first droop_v] * 1e3 - 1e-6}]
        set again [sized [dict create droop_mv $limit]]
        expr {[dict get $again capacitance_f] > [dict get $first capacitance_f]}
    } -result 1

    test decap-worst-either-order {the worst corner is the one of larger droop, in either order} -body {
        set slow [corner slow 9.5 1.15]
        set fast [corner fast 5.7 0.69]
        set one [sized {} [list $slow $fast]]
        set two [sized {} [list $fast $slow]]
        set c [dict get $one capacitance_f]
        set q [dict get $one decision_q]
        set droops {}
        foreach entry [list $slow $fast] {
            set worst 0.0
            foreach factor {0.9 1.0 1.1} {
                set worst [expr {max($worst, [aursar::size::droop_v [dict get $spec package_r_ohm] [expr {[dict get $spec package_l_nh] * 1e-9}] \
                    [expr {$c * $factor}] 20e-9 [aursar::size::decision_times $entry] $q [expr {[dict get $spec return_charge_fc] * 1e-15}]])}]
            }
            lappend droops [dict get $entry name] $worst
        }
        set larger [expr {[dict get $droops slow] > [dict get $droops fast] ? "slow" : "fast"}]
        list [expr {$c == [dict get $two capacitance_f]}] [expr {[dict get $one worst_corner] eq $larger}] [expr {[dict get $two worst_corner] eq $larger}]
    } -result {1 1 1}

    test decap-no-corner {a logic with no timing corner fails} -body {
        failure aursar::size::decoupling $spec $tables [dict create corners {}]
    } -result {the logic gives no timing corner to place the decisions}

    test decap-out-of-reach {no capacitance up to 1 nF fails, naming droop_mv} -body {
        failure sized [dict create droop_mv 0.01]
    } -match glob -result {no decoupling up to 1000 pF holds the droop below droop_mv = 0.01 mV*}

    test decap-no-decision-charge {a return larger than the conversion fails} -body {
        failure sized [dict create conversion_charge_fc 1000 return_charge_fc 2000 comparator_charge_fc 0]
    } -match glob -result {conversion_charge_fc = 1000 leaves no charge for the decisions*}

    test decap-area {the drawn gate area holds the chosen capacitance at the least density} -body {
        set decap [sized {}]
        set drawn [expr {[dict get $decap m] * [dict get $decap w_um] * [dict get $decap l_um] * [dict get $decap density_f_um2]}]
        list [expr {$drawn >= [dict get $decap capacitance_f]}] [expr {$drawn < [dict get $decap capacitance_f] + [dict get $decap w_um] * [dict get $decap density_f_um2]}]
    } -result {1 1}

    # the top cell's generator
    test top-ports {the ports follow the architecture's table} -body {
        dict keys [aursar::schematic::top_ports $sizes]
    } -result {vinp vinn clk trim2 trim1 trim0 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vss}

    test instance-open-pin {an instance pin with no net fails} -body {
        set ::aursar::schematic::label 0
        failure aursar::schematic::instance sar8_switch/sar8_switch.sym xs \
            [aursar::schematic::block_sym {vin in clk in vout inout vdd inout vss inout}] {vin a clk b vout c vdd vdd} 0 0
    } -result {instance xs leaves its pin vss unconnected}

    test instance-unknown-pin {a net on a pin that the symbol lacks fails} -body {
        set ::aursar::schematic::label 0
        failure aursar::schematic::instance sar8_switch/sar8_switch.sym xs \
            [aursar::schematic::block_sym {vin in clk in vout inout vdd inout vss inout}] {vin a clk b vout c vdd vdd vss 0 sub 0} 0 0
    } -result {instance xs has no pin sub}

    test netlist-top {the netlist holds both switches, the array, the comparator, the logic and the decoupling} -body {
        set text [read [set channel [open [file join $root build netlist sar8.spice]]]][close $channel]
        set found {}
        foreach pattern [list {^xswp vinp clks topp vdd vss sar8_switch$} {^xswn vinn clks topn vdd vss sar8_switch$} \
            {^xcmp topp topn clkc outp outn vdd vss sar8_comparator$} {^xlogic clkin outp outn clkc clks } \
            {^xdac topp topn ph6 } "^XMDECAP vss vdd vss vss sg13_lv_nmos w=10u l=1u ng=5 m=[dict get $sizes decap_m]\$"] {
            lappend found [regexp -line -- $pattern $text]
        }
        set found
    } -result {1 1 1 1 1 1}

    test wiring-top {the wiring estimate of the top names every net of the logic's, inside xadc} -body {
        set logic [read [set channel [open [file join $root xschem sar8_logic sar8_logic_wiring.spice]]]][close $channel]
        set top [read [set channel [open [file join $root xschem sar8 sar8_wiring.spice]]]][close $channel]
        list [regexp -all -line {^Cwire} $logic] [regexp -all -line {^Cwire[0-9]+ xadc\.xlogic\.} $top]
    } -match glob -result {[1-9]* [1-9]*}

    test wiring-top-garbled {a line of the logic's estimate that is not a wiring capacitor fails} -body {
        rename ::aursar::schematic::logic_wiring ::top_test::saved_wiring
        proc ::aursar::schematic::logic_wiring {sizes} {
            return "* header\nCwire1 xlogic.a 0 {logic_wiring}\nR1 xlogic.b 0 1k\n"
        }
        set message [failure aursar::schematic::top_wiring $sizes]
        rename ::aursar::schematic::logic_wiring {}
        rename ::top_test::saved_wiring ::aursar::schematic::logic_wiring
        set message
    } -result {unexpected line in the logic's wiring estimate: R1 xlogic.b 0 1k}

    cleanupTests
}
namespace delete ::top_test
