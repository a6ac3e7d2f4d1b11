package require tcltest

namespace eval ::sarloop_test {
    namespace import ::tcltest::*

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases sarloop]
    variable bench [file join $root benches linearity.tcl]
    variable unit 0.0026
    lappend ::auto_path [file join $root lib aursar]
    package require aursar::sarloop

    proc ideal {} {
        variable unit
        set weights [dict create]
        foreach side {p n} {
            foreach bit {6 5 4 3 2 1} {
                foreach half {h l} {
                    dict set weights $side $half $bit [expr {$unit * (1 << ($bit - 1))}]
                }
            }
            dict set weights $side h 0 $unit
        }
        return $weights
    }

    # one weight moved by a number of units
    proc changed {weights side half bit units} {
        variable unit
        dict set weights $side $half $bit [expr {[dict get $weights $side $half $bit] + $units * $unit}]
        return $weights
    }

    proc load {case} {
        variable cases
        set channel [open [file join $cases $case.txt] r]
        set text [read $channel]
        close $channel
        return [aursar::sarloop::read_weights $text]
    }

    proc within {value expected tolerance} {
        return [expr {abs($value - $expected) <= $tolerance}]
    }

    # exit code, figures on stdout, stdout and stderr
    proc bench {args} {
        variable bench
        close [file tempfile errors]
        set status [catch {exec [info nameofexecutable] $bench {*}$args 2> $errors} output options]
        set channel [open $errors r]
        set message [read $channel]
        close $channel
        file delete $errors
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

    # Sweep convert at 64 inputs per LSB and count each code. Returns the largest
    # gap between count times step and the width from the transitions, in steps,
    # and how often the code fell from one input to the next.
    proc sweep {weights} {
        set levels [aursar::sarloop::transitions $weights]
        set step [expr {[dict get [aursar::sarloop::linearity $weights] lsb] / 64.0}]
        set start [expr {[lindex $levels 0] - 2 * 64 * $step}]
        set points [expr {int(([lindex $levels end] - $start) / $step) + 2 * 64}]
        set counts [lrepeat 256 0]
        set previous 0
        set falls 0
        for {set i 0} {$i < $points} {incr i} {
            set code [aursar::sarloop::convert $weights [expr {$start + $i * $step}]]
            lset counts $code [expr {[lindex $counts $code] + 1}]
            if {$code < $previous} {
                incr falls
            }
            set previous $code
        }
        set gap 0.0
        for {set code 1} {$code < 255} {incr code} {
            set width [expr {[lindex $levels $code] - [lindex $levels $code-1]}]
            set gap [expr {max($gap, abs([lindex $counts $code] * $step - $width) / $step)}]
        }
        return [list $gap $falls]
    }

    # ideal weights

    test ideal-linearity {ideal weights give no DNL and no INL} -body {
        set result [aursar::sarloop::linearity [ideal]]
        list [within [dict get $result dnl_lsb] 0 1e-9] [within [dict get $result inl_lsb] 0 1e-9]
    } -result {1 1}

    # Steps of 64 u down to 2 u and a last one of u put a threshold at every
    # multiple of u, so one LSB is u and not 2 u.
    test ideal-transitions {T(c) lies at (c - 128) u and T(128) at zero} -body {
        variable unit
        set levels [aursar::sarloop::transitions [ideal]]
        set off 0
        for {set code 1} {$code < 256} {incr code} {
            if {![within [lindex $levels $code-1] [expr {($code - 128) * $unit}] 1e-12]} {
                incr off
            }
        }
        list [llength $levels] $off [expr {[lindex $levels 127] == 0}] \
            [within [dict get [aursar::sarloop::linearity [ideal]] lsb] $unit 1e-15]
    } -result {255 0 1 1}

    test ideal-convert {inputs half an LSB off each transition, and zero} -body {
        variable unit
        set codes {}
        foreach units {-200 -127.5 -126.5 -0.5 0 0.5 1.5 10.5 127.5 200} {
            lappend codes [aursar::sarloop::convert [ideal] [expr {$units * $unit}]]
        }
        set codes
    } -result {0 0 1 127 127 128 129 138 255 255}

    test ideal-log {the ideal log reads back as the ideal weights} -body {
        set weights [load ideal]
        set off 0
        foreach side {p n} {
            foreach half {h l} {
                foreach bit {6 5 4 3 2 1 0} {
                    if {$half eq "l" && $bit == 0} continue
                    if {![within [dict get $weights $side $half $bit] [dict get [ideal] $side $half $bit] 1e-15]} {
                        incr off
                    }
                }
            }
        }
        list $off [dict size [dict get $weights p]] [dict size [dict get $weights p l]]
    } -result {0 2 6}

    # Bit 3's h half on the p side has 4.25 units. It switches only after bit 4
    # came out 1, so T(c) moves up 0.25 u for every c with c mod 32 in 17 to 31.
    # T(1) = -127 u and T(255) = 127.25 u: the average width is 254.25 / 254 u.
    # Codes 16, 48, .., 240 are 1.25 u wide: DNL = 63.25 / 254.25 = 0.248771.
    # Codes 31, 63, .., 223 are 0.75 u wide: DNL = -63.75 / 254.25 = -0.250737.
    # INL(c) = 0.25 (254 s - (c - 1)) / 254.25, s = 1 where T(c) moved, peaks at
    # code 17 with 0.25 * 238 / 254.25 = 0.234022 and at code 240 with
    # -0.25 * 239 / 254.25 = -0.235005.
    test hand-built {one h half of bit 3 a quarter unit long} -body {
        set result [aursar::sarloop::linearity [load hand]]
        set dnl [dict get $result dnl]
        set inl [dict get $result inl]
        list [within [dict get $result dnl_lsb] [expr {63.75 / 254.25}] 1e-6] \
            [expr {[dict get $result dnl_code] % 32}] \
            [within [lindex $dnl [dict get $result dnl_code]-1] [expr {-63.75 / 254.25}] 1e-6] \
            [within [lindex $dnl 15] [expr {63.25 / 254.25}] 1e-6] \
            [within [dict get $result inl_lsb] [expr {0.25 * 239 / 254.25}] 1e-6] \
            [dict get $result inl_code] \
            [within [lindex $inl 239] [expr {-0.25 * 239 / 254.25}] 1e-6] \
            [within [lindex $inl 16] [expr {0.25 * 238 / 254.25}] 1e-6]
    } -result {1 31 1 1 1 240 1 1}

    # An extra half unit on a weight of bit k widens code 2^(k+1) first when the
    # weight switches after a 1 (p h, n l) and code 2^(k+1) - 1 when it switches
    # after a 0 (n h, p l).
    test weight-routing {each weight widens the codes of its own step} -body {
        set wide {}
        foreach side {p n} {
            foreach half {h l} {
                foreach bit {6 5 4 3 2 1 0} {
                    if {$half eq "l" && $bit == 0} continue
                    set dnl [dict get [aursar::sarloop::linearity [changed [ideal] $side $half $bit 0.5]] dnl]
                    set code [expr {[lsearch -exact [lmap value $dnl {expr {$value > 0.25}}] 1] + 1}]
                    set after_one [expr {"$side$half" in {ph nl}}]
                    lappend wide [expr {$code == (1 << ($bit + 1)) - !$after_one}]
                }
            }
        }
        list [llength $wide] [lsort -unique $wide]
    } -result {26 1}

    # With both l halves of bit 6 at 31 units the bit 6 step is 63 u either way,
    # so T(127) = T(128) = T(129) = 0 and codes 127 and 128 are empty.
    test msb-unit-short {the MSB a unit short gives a DNL of -1 LSB} -body {
        set result [aursar::sarloop::linearity [load msb_short]]
        set code [dict get $result dnl_code]
        list [within [dict get $result dnl_lsb] 1.0 1e-6] [expr {[dict get $result dnl_lsb] > 0.5}] \
            $code [within [lindex [dict get $result dnl] $code-1] -1.0 1e-6] \
            [within [lindex [dict get $result dnl] 127] -1.0 1e-6]
    } -result {1 1 127 1 1}

    # limits

    # An extra d units on the p side's h half of bit 6 gives DNL 253 d / (254 + d)
    # and INL 127 d / (254 + d), so INL = 127 / 253 DNL.
    test dnl-below-limit {DNL 0.49} -body {
        set result [aursar::sarloop::linearity [load dnl_049]]
        list [within [dict get $result dnl_lsb] 0.49 1e-6] [within [dict get $result inl_lsb] [expr {127 * 0.49 / 253}] 1e-6]
    } -result {1 1}

    test dnl-past-limit {DNL 0.51} -body {
        set result [aursar::sarloop::linearity [load dnl_051]]
        list [within [dict get $result dnl_lsb] 0.51 1e-6] [within [dict get $result inl_lsb] [expr {127 * 0.51 / 253}] 1e-6]
    } -result {1 1}

    test inl-below-limit {INL 0.99} -body {
        set result [aursar::sarloop::linearity [load inl_099]]
        list [within [dict get $result inl_lsb] 0.99 1e-6] [within [dict get $result dnl_lsb] [expr {253 * 0.99 / 127}] 1e-6]
    } -result {1 1}

    test inl-past-limit {INL 1.01} -body {
        set result [aursar::sarloop::linearity [load inl_101]]
        list [within [dict get $result inl_lsb] 1.01 1e-6] [within [dict get $result dnl_lsb] [expr {253 * 1.01 / 127}] 1e-6]
    } -result {1 1}

    # second calculation

    test sweep-hand {a sweep of the hand-built set gives the same code widths} -body {
        lassign [sweep [load hand]] gap falls
        list [expr {$gap <= 1.0}] $falls
    } -result {1 0}

    test sweep-random {a sweep of a random set gives the same code widths} -body {
        lassign [sweep [load random]] gap falls
        list [expr {$gap <= 1.0}] $falls
    } -result {1 0}

    test edges-random {convert changes code on each side of every transition} -body {
        variable unit
        set weights [load random]
        set off 0
        set code 1
        foreach level [aursar::sarloop::transitions $weights] {
            set below [aursar::sarloop::convert $weights [expr {$level - 1e-6 * $unit}]]
            set above [aursar::sarloop::convert $weights [expr {$level + 1e-6 * $unit}]]
            if {$below != $code - 1 || $above != $code} {
                incr off
            }
            incr code
        }
        set off
    } -result 0

    # worst value

    test worst-list {largest magnitude wins, the first of a tie} -body {
        list [aursar::sarloop::worst {0.2 0.5}] [aursar::sarloop::worst {0.5 0.2}] \
            [aursar::sarloop::worst {0.1 -0.3 0.2}] [aursar::sarloop::worst {-0.3 0.1 0.3}]
    } -result {{1 0.5} {0 0.5} {1 -0.3} {0 -0.3}}

    # An extra d units on the n side's h half of bit 6 widens code 127, on the p
    # side's code 128.
    test worst-small-first {a small peak at code 127 and a larger one at 128} -body {
        set weights [changed [changed [ideal] n h 6 0.2] p h 6 0.4]
        set result [aursar::sarloop::linearity $weights]
        list [dict get $result dnl_code] [expr {[lindex [dict get $result dnl] 127] > 0.39}]
    } -result {128 1}

    test worst-large-first {a large peak at code 127 and a smaller one at 128} -body {
        set weights [changed [changed [ideal] n h 6 0.4] p h 6 0.2]
        set result [aursar::sarloop::linearity $weights]
        list [dict get $result dnl_code] [expr {[lindex [dict get $result dnl] 126] > 0.39}]
    } -result {127 1}

    test worst-negative-later {a negative peak at code 128 larger than a positive one at 127} -body {
        set weights [changed [changed [ideal] n h 6 0.2] p h 6 -0.4]
        set result [aursar::sarloop::linearity $weights]
        list [dict get $result dnl_code] [expr {[lindex [dict get $result dnl] 127] < -0.39}] \
            [within [dict get $result dnl_lsb] [expr {-[lindex [dict get $result dnl] 127]}] 1e-15]
    } -result {128 1 1}

    test worst-negative-first {a negative peak at code 127 larger than a positive one at 128} -body {
        set weights [changed [changed [ideal] n h 6 -0.4] p h 6 0.2]
        set result [aursar::sarloop::linearity $weights]
        list [dict get $result dnl_code] [expr {[lindex [dict get $result dnl] 126] < -0.39}]
    } -result {127 1}

    # The mirror of the hand-built set has INL +0.235005 at code 16 before
    # -0.234022 at code 239.
    test worst-inl-mirror {the larger INL comes first in the mirrored set} -body {
        set result [aursar::sarloop::linearity [changed [ideal] n h 3 0.25]]
        list [dict get $result inl_code] [within [lindex [dict get $result inl] 15] [expr {0.25 * 239 / 254.25}] 1e-6] \
            [within [lindex [dict get $result inl] 238] [expr {-0.25 * 238 / 254.25}] 1e-6]
    } -result {16 1 1}

    # bad logs

    foreach {case pattern} {
        empty {*no weight*}
        no_weights {*no weight*}
        missing {*no weight_n_l_3}
        repeated {*weight_p_h_2 is given twice*}
        not_number {*weight_n_h_4 is not a number: abc*}
        zero {*weight_p_l_1 is not positive*}
        negative {*weight_n_h_0 is not positive*}
        nan {*weight_p_h_5 is not finite*}
        infinite {*weight_n_l_2 is not finite*}
        garbled {*unreadable weight line: weight_p_h_6 =*}
        unknown_side {*unknown weight weight_q_h_6*}
        unknown_bit {*unknown weight weight_p_h_7*}
        unknown_half {*unknown weight weight_p_l_0*}
    } {
        test bad-$case "the $case log fails in the reader and in the bench" -body {
            set failed [catch {load $case} message]
            lassign [bench [file join $cases $case.txt]] exit figures - errors
            list $failed [string match $pattern $message] $exit [dict size $figures] [string match $pattern [string trim $errors]]
        } -result {1 1 1 0 1}
    }

    # bench

    test bench-missing-log {a missing log fails with no figure} -body {
        lassign [bench [file join $cases no_such_run.log]] exit figures - errors
        list $exit [dict size $figures] [string match "*no_such_run.log*" $errors]
    } -result {1 0 1}

    test bench-good-log {a good log prints the two figures} -body {
        lassign [bench [file join $cases hand.txt]] exit - output errors
        list $exit $output $errors
    } -result [list 0 "dnl_lsb = 0.2507\ninl_lsb = 0.2350" ""]

    test bench-signoff-dir {with no argument the bench reads run.log in SIGNOFF_DIR} -setup {
        set saved [array get ::env SIGNOFF_DIR]
        set folder [file join [temporaryDirectory] signoff_run]
        file mkdir $folder
        file copy -force [file join $cases hand.txt] [file join $folder run.log]
        set ::env(SIGNOFF_DIR) $folder
    } -body {
        lassign [bench] exit - output
        list $exit $output
    } -cleanup {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        file delete -force $folder
    } -result [list 0 "dnl_lsb = 0.2507\ninl_lsb = 0.2350"]

    cleanupTests
}
namespace delete ::sarloop_test
