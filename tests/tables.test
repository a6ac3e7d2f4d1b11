package require tcltest

namespace eval ::tables_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases tables]
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::tables

    proc good {} {
        variable cases
        aursar::tables::forget
        return [aursar::tables::load $cases nmos tt 27]
    }

    proc garbled {corner} {
        variable cases
        aursar::tables::forget
        return [aursar::tables::load $cases nmos $corner 27]
    }

    # the value when it is within tolerance of the hand figure, else what came back
    proc near {value expected {tolerance 1e-12}} {
        if {abs($value - $expected) <= $tolerance} {
            return ok
        }
        return "got $value, expected $expected"
    }

    proc at {quantity l vsb vds vgs} {
        return [aursar::tables::lookup [good] $quantity $l $vsb $vds $vgs]
    }

    # fixture
    test fixture-header {the fixture header is the column list of a table} -body {
        set channel [open [file join $cases nmos_tt_27.tsv]]
        gets $channel
        set header [regexp -all -inline {\S+} [gets $channel]]
        close $channel
        expr {$header eq [regexp -all -inline {\S+} $aursar::tables::columns]}
    } -result 1

    test grid-axes {the grid of each axis comes back sorted} -body {
        dict get [good] grid
    } -result {l_um {0.13 0.5} vsb_v {0 0.5} vds_v {0.1 1.1} vgs_v {0 0.6 1.2}}

    # interpolation
    test lookup-grid-point {a grid point gives its row} -body {
        list [at id_a_um 0.13 0.5 1.1 0.6] [at id_a_um 0.5 0.5 1.1 0.6] [at ron_ohm_um 0.5 0 0.1 1.2]
    } -result {0.36 3.6 1002.2}

    test lookup-vgs-low {halfway in the lower vgs cell} -body {
        near [at id_a_um 0.13 0 0.1 0.3] 0.18
    } -result ok

    test lookup-vgs-high {halfway in the upper vgs cell, piecewise and not the square} -body {
        near [at id_a_um 0.13 0 0.1 0.9] 0.9
    } -result ok

    test lookup-vsb {a fifth of the vsb cell} -body {
        near [at gm_id 0.13 0.1 0.1 0] 1.0
    } -result ok

    test lookup-vds {a quarter of the vds cell} -body {
        near [at gds_id 0.5 0 0.35 1.2] 0.35
    } -result ok

    # at vsb 0.25, vds 0.6, vgs 0.3 the axes give 0.25, (0.01 + 1.21) / 2 = 0.61 and
    # (0 + 0.36) / 2 = 0.18; trilinear weights carry a sum and a product of one-axis
    # terms through unchanged
    test lookup-trilinear-sum {vsb + vds^2 + vgs^2 inside a cell} -body {
        near [at cgg_f_um 0.13 0.25 0.6 0.3] [expr {0.25 + 0.61 + 0.18}]
    } -result ok

    test lookup-trilinear-product {vsb vds^2 vgs^2 inside a cell} -body {
        near [at cgs_f_um 0.5 0.25 0.6 0.3] [expr {0.25 * 0.61 * 0.18}]
    } -result ok

    test lookup-trilinear-linear {a linear quantity is exact anywhere} -body {
        near [at ron_ohm_um 0.13 0.1 0.35 0.9] [expr {1000 + 10 + 3.5 + 0.9}] 1e-9
    } -result ok

    test lookup-length {the length picks its own rows} -body {
        list [at vth_v 0.13 0.2 0.7 0.5] [at vth_v 0.5 0.2 0.7 0.5]
    } -result {0.13 0.5}

    # grid edges
    foreach {axis low high} {vsb_v 0 0.5 vds_v 0.1 1.1 vgs_v 0 1.2} {
        foreach {side value} [list below [expr {$low - 1e-6}] above [expr {$high + 1e-6}]] {
            set point [dict create vsb_v 0.2 vds_v 0.6 vgs_v 0.6]
            dict set point $axis $value
            test edge-$axis-$side "$axis just $side the grid fails" -body {
                at id_a_um 0.13 {*}[dict values $point]
            } -returnCodes error -match glob -result "lookup of id_a_um: $axis = * lies outside the grid*"
        }
        foreach {side value} [list least $low greatest $high] {
            set point [dict create vsb_v 0.2 vds_v 0.6 vgs_v 0.6]
            dict set point $axis $value
            set vgs [dict get $point vgs_v]
            test edge-$axis-$side "$axis on its $side grid point passes" -body {
                near [at id_a_um 0.13 {*}[dict values $point]] [expr {$vgs * $vgs}]
            } -result ok
        }
    }

    test edge-length {a length off the grid fails} -body {
        at id_a_um 0.2 0 0.1 0
    } -returnCodes error -match glob -result {lookup of id_a_um: l_um = 0.2 is not a grid length*}

    test unknown-quantity {a quantity that no column holds fails} -body {
        at gm_over_id 0.13 0 0.1 0
    } -returnCodes error -match glob -result {lookup of gm_over_id: no such quantity*}

    test grid-column-quantity {a grid column is no quantity} -body {
        at vgs_v 0.13 0 0.1 0
    } -returnCodes error -match glob -result {lookup of vgs_v: no such quantity*}

    # garbled tables
    test garbled-header {a wrong header fails} -body {
        garbled header
    } -returnCodes error -match glob -result {*nmos_header_27.tsv has the header*gmid*}

    test garbled-short-row {a row with a missing field fails} -body {
        garbled short
    } -returnCodes error -match glob -result {*nmos_short_27.tsv, row 5: 15 fields, 16 expected}

    foreach word {abc nan inf} {
        test garbled-$word "'$word' in a row fails" -body {
            garbled $word
        } -returnCodes error -match glob -result "*nmos_${word}_27.tsv, row 3: '$word' is not a finite number"
    }

    test garbled-missing-row {a grid with a row short fails} -body {
        garbled missing
    } -returnCodes error -match glob -result {*nmos_missing_27.tsv has 23 rows where its grid needs 24}

    test garbled-order {rows out of order fail} -body {
        garbled order
    } -returnCodes error -match glob -result {*nmos_order_27.tsv, row 2: grid point * out of order}

    test garbled-empty-file {a file of a comment alone has no rows} -body {
        garbled empty
    } -returnCodes error -match glob -result {table *nmos_empty_27.tsv has no rows}

    test garbled-empty-text {empty text has no rows} -body {
        aursar::tables::parse {} empty
    } -returnCodes error -result {table empty has no rows}

    test load-missing-file {a missing table names its path} -body {
        garbled absent
    } -returnCodes error -result "table [file join $cases nmos_absent_27.tsv] cannot be read; build it with 'aursar tables'"

    test load-unknown-device {a device other than nmos and pmos fails} -body {
        aursar::tables::load $cases diode tt 27
    } -returnCodes error -result {no table for device diode}

    # greatest and least
    test greatest-first {the greater entry first} -body {
        aursar::tables::greatest {{{ss 125} 2.5} {{ff -40} 1.5}}
    } -result {{ss 125} 2.5}

    test greatest-second {the greater entry second} -body {
        aursar::tables::greatest {{{ff -40} 1.5} {{ss 125} 2.5}}
    } -result {{ss 125} 2.5}

    test greatest-equal {of equal entries the first wins} -body {
        aursar::tables::greatest {{a 1.0} {b 2.0} {c 2.0}}
    } -result {b 2.0}

    test greatest-empty {an empty list fails} -body {
        aursar::tables::greatest {}
    } -returnCodes error -result {nothing to choose the greatest of}

    test least-first {the lesser entry first} -body {
        aursar::tables::least {{settling 1e-11} {distortion 3e-11}}
    } -result {settling 1e-11}

    test least-second {the lesser entry second} -body {
        aursar::tables::least {{distortion 3e-11} {settling 1e-11}}
    } -result {settling 1e-11}

    test least-equal {of equal entries the first wins} -body {
        aursar::tables::least {{a 3} {b 1} {c 1}}
    } -result {b 1}

    test least-empty {an empty list fails} -body {
        aursar::tables::least {}
    } -returnCodes error -result {nothing to choose the least of}

    cleanupTests
}
namespace delete ::tables_test
